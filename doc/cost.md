# BOODLE datasheet: the cost of the benches (design review R13)

CI runs `signoff run signoff/boodle.toml` on a machine of two cores. The whole run is budgeted at
1,000 M device evaluations (about 80 minutes of two cores at 9.6 us an evaluation), and each
`loop` run at 125 M (project row `r13_loop_cost`). This chapter gives, bench by bench and corner by
corner, the count, the wall time it implies on CI, the `minutes` that signoff/boodle.toml allows,
and the run that made each figure.

## How a bench counts

A device evaluation is one Newton iteration of one BSIM-CMG instance (the kit's `N` devices).
ngspice counts its Newton iterations from the start of a session and clears the count only at
`reset` (further `tran` commands, `alter` and `destroy all` keep adding to it; checked on a
scratch deck: readings of 20131, 40262 and 60394 after three transients, 20131 after a `reset` and
a fourth). So `common.run_ngspice` writes `rusage totiter` and a mark line before each `reset` and
before `.endc` of every deck, and a run's iterations are the readings before the reset marks plus
the last reading before the end mark. Each iteration loads every device once, so a run's
evaluations are its iterations times the `N` instances of the deck once flattened
(`common.count_n_devices`, which follows `.include` files and the subcircuits). The flattening was
checked against ngspice's own expanded listing (`listing e`, instance lines whose name starts with
`n`): 6 and 6 for the rx deck, 1082 and 1082 for the loop deck. A run whose log holds no reading is
an error of the bench, never 0. Runs from threads (oe_runt, loop_behav) add up under a lock.
`common.main` prints after the bench's figures `device_evals_m` (all its runs) and `ngspice_runs`,
once: `loopdeck.report` no longer prints its own. logic_tb runs no ngspice and prints 0 and 0.

## Seconds an evaluation

Each run's ngspice seconds (the time from start to exit of the ngspice process, which
`common.main` prints as "# ngspice seconds") over its evaluations, on this machine: 8 cores shared
by five helpers, one thread a run, three of this work's runs at once and other helpers' beside
them. Over the 26 runs of more than 1 M evaluations in the table below:
7.8 to 11.9 us an evaluation, median 10.2 us, 10.6 us pooled (their seconds over their
evaluations); the heavier the load, the more (a scratch loop run with eight ngspice on the machine
took 12.7 us). The project's 9.6 us (signoff sim f16032f, tt, 1.0 GHz: 116.7 M in 1124 s) lies
within that range.

The CI estimate below takes 12 us an evaluation, the most measured on a run over 10 M (11.9 us) rounded up, and
one core a bench (signoff runs benches side by side on the two cores). `oe_runt` and `loop_behav`
run two ngspice at a time; `oe_runt`'s 8.2 minutes are for one core, and `loop_behav` costs no
BSIM-CMG evaluation.
A bench's `minutes` is at least three times that estimate, rounded up, and never under 5.

## Bench by bench

"signoff sim" is `signoff sim signoff/boodle.toml BENCH --corner C [--at k=v] -j 1 --out
build/sim_TAG`, 2026-12-21, on the branch and at the commit or time given (branches cost-line,
cost-tctrl, cost-oe, cost-small, cost-model and loop-c3 each cut one group of benches from 51245c2;
their merge is the tree this chapter describes). The points are the ones `signoff run` makes: each row's corners and
`at` values (signoff's checks/spec.py, `points`). "est." marks a count not measured here, with how
it was estimated. CI wall = count x 12 us on one core; `minutes` (signoff/boodle.toml) is at least
three times the bench's largest.

| bench | point | M evaluations | ngspice runs | CI wall | minutes | run |
|---|---|---|---|---|---|---|
| dcdl_cell | tt / ss / ff | 1.52 / 1.66 / 1.43 | 1 each | 20 s | 5 | signoff sim d59e972 (branch cost-line) |
| line | tt / ss / ff | 16.68 / 20.39 / 14.63 | 3 each | 4.1 min | 13 | signoff sim b4261fb (branch cost-line) |
| line_mm | ss / ff | 58.19 / 76.25 | 62 each | 15.3 min | 46 | signoff sim b4261fb (branch cost-line) |
| line_mm | tt | 67.65 | 62 | | | signoff sim b4261fb (branch cost-line) |
| glitch | ss | 26.22 | 1 | 5.2 min | 18 | signoff sim 377802f (branch cost-line) |
| glitch | tt, band 1 | 29.58 | 1 | 5.9 min | | signoff sim 377802f (branch cost-line) |
| rx | tt / ss / ff, 2.0 GHz | 0.055 / 0.056 / 0.055 | 1 each | 1 s | 5 | signoff sim 08:36 |
| tctrl | tt, 1.0 / 2.0 GHz | 18.3 / 15.5 | 1 each | 3.7 / 3.1 min | 13 | signoff sim, branch cost-tctrl at 3b59a8e, 14:08 / 14:10 |
| tctrl | ss, 1.0 / 2.0 GHz | 16.2 / 13.5 | 1 each | 3.2 / 2.7 min | | signoff sim, cost-tctrl at 3b59a8e, 14:06 / 14:09 |
| tctrl | ff, 1.0 / 2.0 GHz | 20.1 / 17.3 | 1 each | 4.0 / 3.5 min | | signoff sim, cost-tctrl, the deck of 3b59a8e, 14:04 / 14:01 |
| smp | tt / ss / ff | 3.49 / 3.71 / 3.60 | 18 each | 45 s | 5 | signoff sim df1b7f4 (branch cost-small), 13:38-13:39 |
| startup | tt / ss / ff | 6.94 / 6.10 / 9.54 | 1 each | 1.9 min | 6 | signoff sim df1b7f4 (branch cost-small), 13:36-13:38 |
| obuf | tt / ss / ff, 2.0 GHz | 3.95 / 4.07 / 3.93 | 2 each | 49 s | 5 | signoff sim 09:25 / 09:25 / 09:26 |
| oe_runt | ss | 40.75 | 122 | 8.2 min | 25 | signoff sim, branch cost-oe, the bench of 9b84caa, 13:42 (120 s wall, two ngspice at a time); before, at 51245c2: 225.55 M in 90 runs (13:08) |
| replica | tt / ss / ff, 2.0 GHz | 6.93 / 7.15 / 6.89 | 2 each | 1.4 min | 5 | signoff sim, branch cost-oe, the bench of 26c2de2, 14:05 / 14:05 / 14:07; before, at 51245c2: 19.48 / 20.33 / 19.69 M in 1 run each |
| loop_behav | (no corner) | 0 (behavioural blocks: no N device) | 4 | 22 s (two ngspice at a time) | 5 | signoff sim 10:11 |
| logic_tb | (no corner) | 0 | 0 | 1 s | 5 | signoff sim 09:56 |
| flow_loads | tt / ss / ff | 3.34 / 3.49 / 3.30 | 1 each | 42 s | 5 | signoff sim 66d15e2 |
| flow | (no corner) | 0 (OpenROAD's flow, its KLayout DRC and STA; no ngspice) | 0 | 16.0 min on 2 cores (the DRC deck 9.3 min of it) | 45 | signoff sim da43d1e (make flow; doc/flow.md) |
| model | ss (tables at 0.665 V and, for R8, band 1 and the path at 0.735 V) | 24.29 | 18 | 4.9 min (+1.7 min of the model in Python) | 20 | signoff sim 14:09 (b7f4d9f) |
| model | tt / ff | 16.60 / 15.87 | 15 each | 3.3 / 3.2 min | | signoff sim 14:17 / 14:13 (b7f4d9f) |
| logic | ss | 18.01 (the tables) | 15 | 3.6 min (+1.5 min of cocotb) | 16 | signoff sim 14:12 (b7f4d9f) |
| logic | tt | 16.40 (the tables) | 15 | 3.3 min (+1.1 min of cocotb) | | signoff sim, branch integ after the merges (e3b4c3d and the cost branches), 14:31 |
| logic | ff | 15.68 (the tables) | 15 | 3.1 min | | CI 878e187 (`.ci/run` on a clean clone of 878e187) |
| bringup | tt / ss / ff | 16.63 / 18.06 / 15.92 (the tables) | 16 each | 3.6 min at ss (+21 s of cocotb) | 12 | signoff sim 389c78f, bringup, each corner (section below) |
| loop | tt, 1.0 GHz | 196.1 | 1 | 39 min | 145 | signoff sim 51245c2, 12:57 (chgtol 1e-16, as now at every corner since design review U10; section "Then the charge floor back to 1e-16" below) |
| loop | tt, 2.0 GHz | 139.98 (the run and its table) | 14 | 28 min | | signoff sim 1035981, 2026-12-22 (chgtol 1e-16) |
| loop | ss, 1.0 GHz | 148.7 | 1 | 30 min | | signoff sim 73adc50 (the merged design; chgtol 1e-16) |
| loop | ss, 2.0 GHz | 100.94 | 1 | 20 min | | signoff sim 51245c2, 12:34 (chgtol 1e-16) |
| loop | ff, 1.0 GHz | 229.5 | 1 | 46 min | | signoff sim 51245c2 (chgtol 1e-16) |
| loop | ff, 2.0 GHz | 176.6 | 1 | 35 min | | chgtol 1e-16 (the chgtol table below) |
| loop | ff, 1.133 / 1.333 / 1.533 GHz (make offgrid's points; not CI) | 205.2 / 216.0 / 189.8 (the transistor runs; the model table aborted after them) | 1 + the table | 41 / 43 / 38 min | | signoff sim 1035981, 2026-12-22 (doc/failures/loop_offgrid_abort.md) |

### The total

Counted by CI 8e38930 (`.ci/run` on a clean clone of 8e38930, 2026-12-21): every bench's
`device_evals_m` summed over its points. The benches added by the issue of the model agreement
(the loop's tables, s5, s2, ripple) have their sections below.

| part | M evaluations (CI 8e38930) |
|---|---|
| loop, six runs (tt, ss, ff at 1.0 and 2.0 GHz): the transistor runs and the tracked band's table | 840.0 (the tables 45.6) |
| s5, ss 2.0 GHz (one whole-loop run, 196 cycles, and its tables) | 261.2 |
| line_mm, three corners | 202.1 |
| tctrl, six runs | 100.9 |
| s2, ss 1.0 GHz (one whole-loop run) | 97.0 |
| line, glitch, dcdl_cell | 112.1 |
| model, three corners | 56.9 |
| logic, three corners (the tables; cocotb runs no ngspice) | 50.6 |
| oe_runt, ss | 40.8 |
| ripple, ss | 20.6 |
| startup, replica, obuf, smp, rx, three corners each | 66.5 |
| loop_behav, logic_tb | 0 |
| **whole run** | **1,848.6** (limit 1,000) |

Before this issue's benches (CI 878e187): 1,422.8 M.

The benches that issue 8 added, counted in the release run of c81fe97 (`signoff run
signoff/boodle.toml --release`, before the flow's merge; the other benches' counts there equal
CI 8e38930's to the digits above, the loop's six runs 839.99 M):

| part | M evaluations | run |
|---|---|---|
| bringup, three corners (the model's tables) | 50.6 | the release run of c81fe97 |
| tctrl_mm, ss (31 runs) | 43.8 | the same |
| jitter, ss 1.0 GHz | 27.6 | the same |
| tctrl_cases, ss | 25.3 | the same |
| flow_loads, three corners (not in `signoff run`: no row reads it) | 10.1 | signoff sim 66d15e2 |
| flow | 0 (16.0 minutes of two cores, 9.3 of them the KLayout deck) | signoff sim da43d1e (doc/flow.md) |
| **whole run** | **about 1,996** (CI ef6fbd8: 1,996.4 M; flow_loads has no row, so `signoff run` does not run it) | |

**On a two-core machine with CI's ngspice.** A clean-clone `.ci/run` of d4133c6 with the stock
build took 164 core-minutes for 1,848.6 M (kit notes), 5.3 us an evaluation. At that rate the
whole run is about 176 core-minutes of ngspice and 23 of the flow (two cores for 7 minutes, one
for the deck's 9.3), about 100 minutes of a two-core machine if the benches pack without a gap,
against the 100-minute target, with no margin (CI ef6fbd8 itself took 2,772 s on 8 cores); the loop's 1.0 GHz runs (28 to 33 minutes each at that rate) and
s5 (23 minutes) are the longest, and the flow holds both cores while it routes.

**The whole run does not fit 1,000 M.** At 12 us an evaluation it is about 6.2 hours of one core,
3.1 hours of two: over CI's 120 minutes on a two-core machine (CI 8e38930 took 4,238 s of spec on
8 cores, shared with the doubled-wire-load run). Before this issue's benches it was 1,422.8 M, and
about 2,360 M at 51245c2 (tctrl about 370 M and oe_runt 225.55 M there, not the 168 M and 200 M the
earlier table gave). What each cut gave, every judged figure held (sections below): oe_runt and
tctrl to a fifth and a quarter, replica, smp and startup to a third or less, line to a half,
glitch, line_mm and the model's tables by a quarter to a third, the loop by a fifth (its charge
floor at tt and ff). The loop's six transistor runs alone are 794 M (840 M with the model's tables): the loop tracks with an edge always in
the line, at 2.2 to 2.6 M evaluations a simulated ns at the settings that hold its figures, over an
85-cycle window that the specification's measurements need, so its 1.0 GHz runs cannot come under
125 M (doc/failures/loop_cost_trtol.md, "chgtol"), and the rest of the run would have to fit in
about 160 M, s5 (261 M) and s2 (97 M) included. Levers not taken, each a decision for the project: fewer loop points than six (the
rows ask for tt, ss and ff at both frequencies), a looser test in the loop that moves its figures,
or a CI machine with more cores.

### The order

The project CI of the stop that ended with 4a031bf (issue 13's work) did not finish in CI's 7,200 s:
its spec check had ended (its `goals` line was printed) and the faults check was still running.
A clean-clone `.ci/run` of 75ff0ff (FARM_NGSPICE=0, 8 cores, nothing else running; the benches
running listed every 30 s; stopped by hand in its faults check) showed why:

- signoff starts a bench's points in the order of the first row that needs each point: the
  included files' rows before the configuration's own, and not in the order of the `[[bench]]`
  entries. The locked file's rows start the six loop points first, then model, line, line_mm,
  ripple, jitter, logic (tt), bringup (tt) and the flow, on the two slots the loop leaves; s5,
  whose rows are the project's, started 36 minutes after the spec check began, and the flow 35.
- With eight ngspice at once the stock build ran 12 to 13 us an evaluation (the loop at ff
  2.0 GHz: 188.9 M in 2,427 s). The six loop points took 1,490 to 3,230 s, s5 3,599 s (271.3 M),
  s2 1,547 s. The points' wall times add up to 30,513 s (2,241.6 M evaluations), about 64
  minutes of eight slots before the flow.
- The flow, beside seven ngspice runs, passed its bench's 45 minutes (its KLayout deck had run
  21 of them), so flow_setup, flow_hold and flow_drc gave no value; signoff's patience gives such
  a bench three times its `minutes`, and the spec check ended after 5,722 s, when s5 did.
- The faults check then ran its faults side by side: the flow of code_outputs_hold and the model
  at ss of clk_sar_driver_long started together.

A file of the project's rows included before the locked one did not move them ahead: a
clean-clone `.ci/run` of f807a60, which had s5's rows and a flow row in such a file, started the
six loop points and two model points first again (stopped by hand after two minutes). In a
scratch configuration with no locked file, the first included file's rows did come first.

What changed:

- s5 runs a point for each start (`s5_offset` +3 and -3, one row each): each point is one
  transistor run from release to lock, the MODE 3 write to R + s5_offset, the MODE 0 write after
  the walk, and the 8 decisions that follow, about half the single run's length, so that the two
  run side by side once the locked file's points have started. Before, one run took both starts
  in turn (271.3 M, 3,599 s). The split runs' counts and figures are in section "s5's split" below.
- The rows of s5, s2, tctrl_mm and tctrl_cases come first among the configuration's own rows.
- The flow's `minutes` is 120.
- `clk_sar_driver_long` names `r6_phase_error`, judged at ss alone, which the slip moves from
  1.869 to 50 % (doc/faults.md, section 3.2): its rerun is the model bench at ss, 24.25 M, in
  place of 65.71 M at three corners.
- `code_outputs_hold`, the layout fault, has `release = true`: `signoff run --release` runs it,
  CI's `signoff run` does not (pending `code_outputs_hold_release`). Its whole flow would come
  after the spec check, alone at the end of the run, for 16 minutes or more.

### s5's split

`signoff sim signoff/boodle.toml s5 --corner ss --at fin_ghz=2.0 --at s5_offset=3,-3 -j 2` with
the s5.py of ad2ad2c (2026-12-22, the two points side by side, nothing else on the machine for
their first 25 minutes):

| point | M evaluations | table M | transistor run wall | lock_cycles | start code | model_error_pct |
|---|---|---|---|---|---|---|
| s5_offset +3 | 155.33 | 13.02 | 1,914 s | 26.624 | 23 | high 27.385 % |
| s5_offset -3 | 159.58 | 13.02 | 1,945 s | 26.621 | 17 | low 69.663 % |
| the single run before (CI 75ff0ff, stopped in its faults check) | 271.34 | | 3,599 s beside seven runs | | | high 27.754 %, low 69.462 % |

Both figures moved, by -0.37 and +0.20 points of the 3-LSB start: the low start now walks from
the lock code, not from R + 3, and each run's APB writes put their own breakpoints into the
transient. Both rows were missed before and are missed now, by the flow's late code outputs
(pending `boodle:spec:s5_start_high`). Each point is over the 150 M that the issue "Static phase
error and dither as a user meets them" asks of a bench: the lock (26.6 cycles), the walk and the
8 decisions are in each. Both are under it since the cut of section "The 2-core estimate"
(145.09 and 149.25 M, every figure the same).

## The 2-core estimate with CI's ngspice (issue 15, part 5)

"CI 3833841" is the last clean-clone `.ci/run` (clean clone of 3833841, FARM_NGSPICE=0, 8 cores,
38.2 minutes; its output folder build/signoff/boodle and its console log). `benches/cost_estimate.py
RUN --us-per-eval U` reads such a folder: each point's count and Python time from its
command.log, its start and end from its files' times, the start order, and the estimate.

### The counts of CI 3833841

The spec check counted 2,395.7 M evaluations: the loop's six points 1,048.9 M, the rest
1,346.9 M; the faults check 40.9 M. The table below is by bench, with s5 at the counts of its cut
(next section); slot time is one core's time at 5.62 us an evaluation with the bench's Python and
cocotb time (cost_estimate on CI 3833841 with s5's two counts replaced,
/work/runs/cost/estimate_s5cut_5.62.txt).

| bench | points | M evaluations | 2-core slot time (min) |
|---|---|---|---|
| loop | 6 | 1,048.9 | 98.3 |
| s5 (cut; CI 3833841: 314.9) | 2 | 294.3 | 27.6 |
| line_mm | 3 | 202.1 | 19.0 |
| glitch_band | 2 | 110.5 | 10.4 |
| tctrl | 6 | 100.8 | 9.5 |
| s2 | 1 | 97.4 | 9.1 |
| model | 3 | 65.7 | 8.7 |
| logic | 3 | 59.5 | 13.6 (8.1 of it Python and cocotb) |
| bringup | 3 | 59.5 | 6.4 |
| glitch | 2 | 55.8 | 5.2 |
| line | 3 | 50.2 | 4.7 |
| tctrl_mm | 1 | 43.8 | 4.1 |
| oe_runt | 1 | 42.0 | 3.9 |
| jitter, tctrl_cases, startup, replica, ripple | 9 | 117.1 | 11.1 |
| obuf, smp, dcdl_cell, rx | 12 | 27.6 | 2.5 |
| flow | 1 | 0 | 32.0 (both cores, 16.0 min) |
| loop_behav, logic_tb | 2 | 0 | 1.2 |

No point but the loop's is over 150 M since the s5 cut (s5's were 155.33 and 159.58 M).

### The order

CI 3833841's points started in this order of benches (first point of each, from the points'
files): loop model line line_mm ripple jitter logic bringup flow s5 s2 glitch_band tctrl_mm
tctrl_cases rx obuf oe_runt replica dcdl_cell glitch loop_behav logic_tb tctrl smp startup. That is
the order of the first row that needs each bench, the locked file's rows first, to the bench; the
`[[bench]]` entries' order (dcdl_cell line line_mm glitch rx tctrl ...) is not used. So reordering
the `[[bench]]` entries moves nothing (section "The order" above found the same on 75ff0ff). On two
slots the order hardly matters: in signoff's order the spec check ends 0.9 minutes after the slots'
total time over two (134.6 against 133.7 minutes); longest first would end at 140.9, because the
flow then waits for both slots early.

### Seconds an evaluation, two stock runs at once

Two stock runs side by side (FARM_NGSPICE=0, `-j 1` each, their own folders under
/work/runs/cost, 2026-12-22 from 21:59:57 UTC), on this 8-core machine with 2 to 4 ngspice runs of
other work beside them (load 6 to 8): `make sim` (the loop, tt, 1.0 GHz) and `signoff sim s5
--corner ss --at fin_ghz=2.0 --at s5_offset=-3` (s5 as at 3833841). Then the cut s5 at both
offsets, side by side the same way (22:37 UTC).

| run | M evaluations | wall (s) | us an evaluation | CI 3833841 (8 at once) |
|---|---|---|---|---|
| loop, tt, 1.0 GHz (`make sim`) | 207.625 | 1,109.8 | 5.35 | 1,248.2 s, 6.01 us |
| s5, ss, -3 (3833841) | 159.578 | 897.1 | 5.62 | 1,062.4 s, 6.66 us |
| s5, ss, +3 (cut, af9343c) | 145.094 | 773.9 | 5.33 | |
| s5, ss, -3 (cut, af9343c) | 149.253 | 797.2 | 5.34 | |

The estimate takes 5.62 us, the largest of the four; the other three give 5.33 to 5.35 us. Every
printed figure of the stock runs equals CI 3833841's (s5 at -3 before the cut: the whole log but
its seconds) and, for the cut s5, the fast build's. The fast build on the cut s5 points (side by
side, 22:22 UTC) gave 5.01 and 5.15 us: on this machine the stock build is not five times
slower.

### The estimate

cost_estimate list-schedules the spec check's points in signoff's start order onto two slots at
5.62 us an evaluation, adds each point's Python and cocotb time (its log's wall time less its
ngspice seconds; a behavioural bench's ngspice seconds as CI measured them), gives the flow both
slots for 16.0 minutes (alone on 2 cores, doc/flow.md), and schedules the faults check's points
after it the same way.

| counts | spec check | faults check | whole `signoff run` on 2 cores |
|---|---|---|---|
| CI 3833841 | 135.6 min | 4.6 min | **140.2 min** |
| CI 3833841, s5 cut (145.09 / 149.25 M) | 134.6 min | 4.6 min | **139.2 min** |
| the same at 5.35 us | 129.4 min | 4.5 min | 133.9 min |
| the same at 5.62 us, the flow's KLayout deck (9.3 of its 16 min) on one core | 130.1 min | 4.6 min | 134.7 min |

Of the spec check's 267.3 slot-minutes, ngspice is 223.5 (the loop's six points 98.3), Python
and cocotb 11.8, the flow 32.0. The target is 100 minutes: the estimate misses it by about 39
minutes, 78 slot-minutes, some 840 M evaluations at 5.62 us. u7's static_mm (at most 150 M) in
place of tctrl_mm (43.8 M) would add up to 5.0 minutes.

### Levers and attempts (no judged figure moved, no row gone)

1. **s5, taken.** Each point measured its table as two `tables.measure` calls, band 1 (the band
   search's first read) and band 0 (the lock band), so the path ran twice and band 1 had a code-0
   run that no decision reads (the search reads codes 1 to 31). Now the path and SMP's aperture
   run once, each band's line when the band search first reads it, and code 0 for the lock band
   alone: 13.02 to 9.25 M, the band-0 table's decks the same byte for byte. And the run ends T/2
   after the source edge that clk_sar of the 8th decision after the release follows (54.63 ns,
   was 56.97: one spare step and decision 37, which no figure reads). `signoff sim
   signoff/boodle.toml s5 --corner ss --at fin_ghz=2.0 --at s5_offset=3` and `=-3`, fast build
   (af9343c's s5.py,
   /work/runs/cost/s5cut_fast_3 and _-3): 145.09 and 149.25 M (155.33 and 159.58 in CI 3833841),
   122,984 and 126,047 transient iterations (was 130,443 and 134,336); every printed line the same
   as CI 3833841's but the costs and decision 37: lock_cycles 26.6238 / 26.6208, r_model 20,
   r_transistors 19, start codes 23 / 17, model_error_pct_high 27.3854 %, model_error_pct_low
   69.663 %. The same two points with CI's stock build (/work/runs/cost/s5cut_stock_3 and _-3)
   printed the same lines to the digit. Whole run: 20.6 M less, 1.0 minute.
2. **The order, no change.** Computed above: signoff's order is within 0.9 minutes of the slots'
   total over two; no order of the points can take more than that off.
3. **What is left of the rest, measured against the gap.** After attempt 1 the points other than
   the loop's are 1,326.3 M. To reach 100 minutes they would have to come to about 490 M, 63 %
   less each, with the loop's six points as they are. The largest candidates and why each was not
   taken:
   - model, logic and bringup each measure the same table at each corner (16.49 / 18.01 / 24.95 M
     at tt / ss / ff in all three, CI 3833841): sharing one would save 119 M, 5.6 minutes, but
     benches share no results (the issue's rule for static_mm, and model/tables.py's "nothing is
     cached").
   - s5's first CTRL write lands at the first pclk rise after its wanted time (15.42 ns, pclk
     97.3 MHz from t = 0), and write 2 two pclk cycles later, then 13 steps: a pclk phase that put
     write 1 about 4 ns earlier would take some 7 % off each point (est. from the points' 2.5 M a
     simulated ns), but it moves the APB timing and with it the figures.
   - line_mm (202.1 M), tctrl (100.8 M over six points), glitch and line were cut before (sections
     below): their further steps moved a figure or aborted (failure notes line_mm_one_transient,
     tctrl_cost_steps, glitch_step_control); their points are their rows' corners and frequencies.
   - s2 (97.4 M) ends three tracking steps after its relock (seven whole pulses after the gate
     reopens, section "s2"); ending sooner would judge fewer pulses. Not tried.
   The best figure is 139.2 minutes (134.7 with the flow's deck on one core, 133.9 at 5.35 us).

## What changed, and what the figures did

### loop (benches/loop.py)

The window (85 input cycles) is the least the specification's measurements need, so the cost was
taken out of the steps. Sign-off run c137e6d ran the truncation-error test at trtol 1 (what XSPICE
forces in a deck with A devices) with chgtol=1e-16 and a 3 ps largest step. Now: trtol 2
(`set xtrtol=2`), a 30 ps largest step, and start-up breakpoints every 5 ps over the first 300 ps.
Looser tests cost less and were tried first; each moved a figure or aborted
(doc/failures/loop_cost_trtol.md):

| setting | point | M evaluations | lock_cycles | lock_periods | phase_error_pct | power_uw | track_failures | run |
|---|---|---|---|---|---|---|---|---|
| trtol 1, 3 ps (before) | ss, 2.0 GHz | 124.9 | 26.41 | 0.981 | 2.26 | 129.6 | 0 | sign-off run c137e6d |
| trtol 4, 30 ps | ss, 2.0 GHz | 79.1 | 26.409 | 0.985 | 1.91 | 130.2 | 0 | signoff sim, branch cost between 89bd4bb and f301518, 08:32 |
| **trtol 2, 30 ps, start-up breakpoints** | ss, 2.0 GHz | **101.6** | **26.410** | **0.982** | **2.15** | **129.8** | **0** | signoff sim, branch cost at ea25705 (loop.py as in f8ae80a at ss), 08:52 |
| trtol 1, 3 ps (before) | tt, 1.0 GHz | 241.2 | 26.19 | 0.982 | 1.90 | 153.4 | 0 | sign-off run c137e6d |
| trtol 4, 30 ps, breakpoints | tt, 1.0 GHz | 139.7 | 26.194 | 0.995 | 0.66 | 155.4 | **4** | signoff sim, branch cost at f301518, 08:40 |
| **trtol 2, 30 ps, breakpoints** | tt, 1.0 GHz | **194.9** | **26.193** | **0.980** | **2.10** | **153.5** | **0** | signoff sim, branch cost at f8ae80a, 09:09 |
| trtol 1, 3 ps (before) | tt, 2.0 GHz | 161.9 | 26.38 | 1.008 | 0.69 | 190.5 | 0 | sign-off run c137e6d |
| **trtol 2, 30 ps, breakpoints** | tt, 2.0 GHz | **132.5** | **26.385** | **1.008** | **0.64** | **190.6** | **0** | signoff sim, branch cost at f8ae80a, 09:44 |
| trtol 1, 3 ps (before) | ff, 1.0 GHz | 285.8 | 26.18 | 1.005 | 0.55 | 237.0 | 0 | sign-off run c137e6d |
| trtol 4, 30 ps | ff, 1.0 GHz | 167.4 | 26.183 | 1.003 | 0.30 | 237.3 | 0 | scratch f1 (the bench's deck, own folder), 07:48 |
| trtol 3, 30 ps | ff, 1.0 GHz | 189.3 | 26.184 | 1.003 | 0.33 | 237.3 | 0 | scratch f2, 07:48 |
| **trtol 2, 30 ps, breakpoints** | ff, 1.0 GHz | **226.4** | **26.185** | **1.004** | **0.44** | **237.1** | **0** | signoff sim, branch cost at f8ae80a, 09:10 |

At ss, 2.0 GHz (a point at which the specification judges the static phase error) the chosen setting keeps lock within 0.001 cycle (26.410 against 26.41) and the
phase error within 0.11 % of T (2.15 % against 2.26 %; the bound set for this work was 0.1 cycle
and 0.3 %), with the same lock code (band 0, code 20) and no tracking failure. trtol 4 moved the
phase error by 0.35 % of T, and at tt, 1.0 GHz it locked a code higher, at a code that lay within
1 ps of the period, which SMP then judged against its sign: four tracking failures.

**Then the charge floor (chgtol), at tt and ff only.** chgtol 3e-16 in place of 1e-16 relaxes the
test on the smallest nodes only (doc/failures/loop_cost_trtol.md, "chgtol"). Same decks
otherwise; before: the runs in the table above and signoff sim 51245c2 (tt 1.0 GHz 12:57, ss
2.0 GHz 12:34); after: signoff sim on branch loop-c3 (51245c2 with chgtol 3e-16), 2026-12-21.

| point | M evaluations | lock_cycles | lock_periods | phase_error_pct | power_uw | track_failures |
|---|---|---|---|---|---|---|
| tt 1.0 GHz, 1e-16 / 3e-16 | 196.1 / **149.2** | 26.192 / 26.195 | 0.980 / 0.979 | 2.10 / 2.16 | 153.5 / 153.7 | 0 / 0 |
| tt 2.0 GHz, 1e-16 / 3e-16 | 133.0 / **95.5** | 26.385 / 26.390 | 1.008 / 1.008 | 0.64 / 0.64 | 190.6 / 191.0 | 0 / 0 |
| ff 1.0 GHz, 1e-16 / 3e-16 | 229.5 / **174.5** | 26.185 / 26.184 | 1.004 / 1.004 | 0.44 / 0.39 | 237.1 / 237.4 | 0 / 0 |
| ff 2.0 GHz, trtol 1 (c137e6d) / 3e-16 | 176.6 (1e-16) / **125.6** | 26.37 / 26.369 | 0.987 / 0.987 | 1.24 / 1.33 | 255.0 / 255.6 | 0 / 0 |
| ss 2.0 GHz, 1e-16 / 3e-16 (not taken) | 100.9 / 72.9 | 26.412 / 26.413 | 0.982 / 0.987 | 2.15 / **1.73** | 129.9 / 130.3 | 0 / 0 |

At tt 1.0 GHz every decision is the same, and code 21's margin (the code that lies within about
1 ps of the period) moved from -1.2 to -1.7 ps to 0.0 to -0.9 ps. At ss 2.0 GHz the static phase
error, which the specification judges at ss, moved 0.42 % of T (0.53 % from trtol 1): over the
0.3 % this work may move it, so ss keeps 1e-16 (benches/loop.py, CHGTOL).

**Then the charge floor back to 1e-16 at tt and ff (design review U10; doc/failures/loop_offgrid_abort.md).**
With 3e-16 the review saw the ff loop abort at about half of the off-grid frequencies it tried:
the floor sat at the edge of abort, and a grid point that runs through says nothing of the
frequencies between. Every corner now runs 1e-16 (benches/loop.py, CHGTOL). What the loop's runs
cost with it (transistor run plus the tracked band's table; the table adds 6.8 to 8.4 M):

| point | M evaluations, 3e-16 | M evaluations, 1e-16 | run (1e-16) |
|---|---|---|---|
| tt, 1.0 / 2.0 GHz | 149.2 / 95.5 | 196.1 / 133.0 | signoff sim 51245c2 (the table above) |
| tt, 2.0 GHz, this tree | | 139.98 (129.7 the transistor run, 7.42 the table) | signoff sim 1035981, 2026-12-22 (1710 s) |
| tt, 1.933 GHz (off the grid) | not run | 143.77 (133.5 the transistor run, 7.42 the table) | signoff sim 1035981, 2026-12-22 (1794 s of ngspice) |
| ss, 1.0 / 2.0 GHz | (1e-16 already) | 148.7 / 100.9 | signoff sim 73adc50 / 51245c2 |
| ff, 1.0 / 2.0 GHz | 174.5 / 125.6 | 229.5 / 176.6 | the table above |
| ff, 1.133 / 1.333 / 1.533 GHz | not run in full | 205.2 / 216.0 / 189.8 | signoff sim 1035981 (transistor runs; 2937 / 3069 / 2754 s) |
| ff, 1.933 GHz | not run in full | 190.30 (180.5 the transistor run, 7.31 the table) | signoff sim 1035981 (2600 s the transistor run) |

The row `r13_loop_cost` (125 M), met at 3e-16 at tt 2.0 GHz (95.5 M and the table) and ss
2.0 GHz only, is now met at ss 2.0 GHz only: tt 2.0 GHz reads 139.98 M on this tree. The six CI
points: 984.8 M of transistor runs where they were 794 M (+190.8 M, 1.24 times), about
1,031 M with the tables; the whole run about 2,187 M where CI ef6fbd8 counted 1,996.4 M (est.: the
grid points' counts above are from 51245c2's runs, not re-run on this tree). The longest loop run,
ff 1.0 GHz, is about 46 minutes at 12 us an evaluation (48 with its table), so the bench's
`minutes` is 145. `make offgrid` (not CI) runs 15 points: at these rates about 200 M at each ff
point, 150 to 200 M at tt and 100 to 150 M at ss (est.), some 2,500 M in all, about 3.5 hours of
three cores on this machine.

### line_mm (benches/line_mm.py, linelib.ramp_points)

Kept: 30 seeded samples a corner and the nominal line, two transients a band and sample, all four
bands, the same measurements. Changed: the truncation-error test acts (chgtol=1e-16) with a 20 ps
largest step, where every step was 2 ps; the supply and the static levels ramp in ten pieces (a
breakpoint every 10 ps), without which the first steps of an acting test failed at 0.24 V
(doc/failures/line_mm_ramp.md); the nominal line's transients are sized by band (1.2 to 3.9 ns
after the first edge, where each was 3.9 ns), and the samples' pass transients run to 1.15 times
the nominal delay at code 31 (1.3 before).

Same seeds, before and after, ff (scratch runs of the bench's decks, build/scratch/lm_base and
lm_new2, 2026-12-21): 6.05 and 6.10 M evaluations a sample before, 3.02 and 3.01 M after (seeds 1
and 2; the nominal line 12.29 M before, 3.42 M after). Every step of every band moved by at most
0.028 LSB (rms 0.004 to 0.013 LSB a band); the samples' largest steps 1.1076 / 1.1279 LSB before,
1.1282 / 1.1271 after; smallest 0.8339 / 0.8856 before, 0.8297 / 0.8874 after.

Whole bench, ss (`signoff sim signoff/boodle.toml line_mm --corner ss`, branch cost at f8ae80a,
09:12): max_step_lsb 1.219, min_step_lsb 0.790, step_sigma_lsb 0.0573, worst sample 26, band 1,
code 10, 30 samples, 75.9 M evaluations in 700 s; before (doc/line.md, "Mismatch", the same cell,
a scratch stand-in of the bench): 1.21, 0.77, 0.057, worst sample 30, band 0, code 21, 37 minutes.
Whole bench, ff (signoff sim 09:50, f8ae80a): max_step_lsb 1.206, min_step_lsb 0.814,
step_sigma_lsb 0.0564, worst sample 30, band 0, code 21, 93.4 M evaluations in 989 s; before
(doc/line.md): 1.20, 0.81, 0.053, worst sample 26, band 1, code 10, 27 minutes; before by count,
from the same seeds' scratch runs: about 194 M (12.3 M for the nominal line and 6.05 to 6.10 M for
each of 30 samples). At both corners the figures stay where they were (largest step within 0.01
LSB, smallest within 0.02 LSB); the count fell to about half.

### The line's benches (branch cost-line): line_mm, line, glitch, dcdl_cell

| bench | runs | M before (base 51245c2) | M after | target asked |
|---|---|---|---|---|
| line_mm | tt, ss, ff | 254 (tt estimated 85) | 202.1 (67.65, 58.19, 76.25) | 75 |
| line | tt, ss, ff | 114.2 | 51.7 (16.68, 20.39, 14.63) | 24 |
| glitch | ss band 0, tt band 1 | 83.9 | 55.8 (26.22, 29.58) | 20 |
| dcdl_cell | tt, ss, ff | 6.5 | 4.6 (1.52, 1.66, 1.43) | |
| **group** | | **459** | **314** | **about 120** |

The target is not reached. What bounds each bench, measured here:

- line_mm: three quarters of a sample's Newton iterations are the pass edges themselves, about
  25 iterations a cell and band for every one of the 516 devices; a looser truncation-error test
  (chgtol 3e-16) aborted at ff at the clock driver's edge; one transient a sample instead of eight
  saved nothing (the clears between edges cost what the ramps did; doc/failures/
  line_mm_one_transient.md). Taken: a static start instead of the supply's ramp (15 %), and pass
  transients that stop past their last crossing (4 %).
- line: A's and B's delays are judged to 1 ps (b3_c24_ps is 1973 ps at ss) and 0.2 % of T; their
  fixed 1 ps steps are the accuracy the figures were made with. An acting test at chgtol 1e-16
  lengthens a line's delay by 3 %, at 1e-17 by 0.7 % (doc/failures/glitch_step_control.md), 2 ps
  steps by 0.3 %: each would move b3_c24_ps by 5 to 60 ps. Taken: only the measured edge, shorter
  transients that stop past their last crossing, a static start, and an acting test in the reset
  transient (55 %).
- glitch: the clock runs through the whole transient, so an edge is in the line at every instant
  and an acting test gains little; chgtol 1e-17 (a third) keeps the powers within 0.3 %; 1e-16 would
  give 14 M but moved the line's power by 1.1 % and its delay by 10 ps.

### line_mm, second cut (benches/line_mm.py; branch cost-line)

Kept: 30 seeded samples a corner and the nominal line, eight transients a sample (entry and pass
in each of four bands), the acting test (chgtol 1e-16, 20 ps largest step), the transients'
lengths. Changed: every transient starts from the line's static state with clk_edge low (uic with
.ic: every cell's x, pm and pr at vdd, every dout low; the supply and the static levels at their
values from t = 0) and launches its edge at 150 ps, where the supply ramped from 0 in ten pieces
and the edge came at 300 ps. Scratch runs at ff (samples 0 to 2): the ramp and its settling took
222 of a sample's 5857 Newton iterations, eight times; the static start about 100. Sample 1: 4947
iterations, was 5857. The run folder now keeps every step of every sample and band
(line_mm_steps.csv). One transient a sample (the ramp once, the line cleared by rcode between
edges) cost as much as eight and was not taken (doc/failures/line_mm_one_transient.md). Then
(b4261fb) each pass transient stops at the first step past dl_out's crossing, its last measured
one (ngspice `stop`; the length from the nominal line caps it): every step the same to the last
digit (ff, every figure as at 51c955f), the count 3.6 % lower at ff.

| figure | before, ff | after, ff | before, ss | after, ss |
|---|---|---|---|---|
| max_step_lsb | 1.206 | 1.2081 | 1.219 | 1.2144 |
| min_step_lsb | 0.814 | 0.8267 | 0.790 | 0.8038 |
| samples | 30 | 30 | 30 | 30 |
| step_sigma_lsb | 0.0564 | 0.0557 | 0.0573 | 0.0565 |
| worst (sample, band, code) | 30, 0, 21 | 26, 1, 10 | 26, 1, 10 | 26, 1, 10 |
| M evaluations | 93.4 | 76.25 (79.09 before the stop) | 75.9 | 58.19 (61.08 before the stop) |

Runs: before: signoff sim at f8ae80a (branch cost, 09:50 and 09:12; the bench, linelib, common.py
and the cell as at 51245c2, this branch's base); after: signoff sim at 51c955f, build/sim_new_lmm_ff
and sim_new_lmm_ss, and at b4261fb, build/sim_new3_lmm_ff and sim_new3_lmm_ss, 2026-12-21; the same seeds (SIGNOFF_SEED as signoff gives it, 1000 x seed +
sample). Both figures stay within 0.02 LSB (largest step within 0.005, smallest within 0.014).
Per step, against the same seeds' scratch runs before (ff, samples 0 to 2): rms 0.005 to 0.017
LSB a band, at most 0.034; the acting test's step choice follows the start, so every step moves
by about that much, as it did when the test was made to act (0.028 at most).
At tt (signoff sim 51c955f, build/sim_new_lmm_tt, 70.45 M; b4261fb, build/sim_new3_lmm_tt, 67.65 M,
the same figures): 1.2216 and 0.7688 LSB, step sigma 0.0552, worst sample 26, band 1, code 10; no run of the bench at tt with the acting test exists from
before (doc/line.md's tt row, 1.21 and 0.79, came from 2 ps steps and a ramp: not compared).

### line (benches/line.py; branch cost-line)

Kept: the three sessions, all four bands, every rising-edge measurement, and the fixed 1 ps steps
of A (pass) and B (entry), whose delays the rows judge to 1 ps and 0.2 % of T. Changed:

- A no longer measures the falling edge (no row judges it; the cell bench, dcdl_cell, keeps both
  edges of a cell), so its transient in band b stops at the first step past fb's rising crossing
  (ngspice `stop when v(fb) > vdd/2 when time > 150 ps`; the log's "doAnalyses: pause requested"
  is expected there), capped at the slow corner's length with 5 % and 30 ps to spare (fb 0.70,
  1.35, 1.99 and 2.64 ns after the launch at ss: caps 0.93 to 2.97 ns), where the transients ran
  1.8 to 4.2 ns for the falling edge. B's transients end 0.15 ns after the launch (the last cell
  enters 0.10 ns after it at ss), where they ran to 0.85 ns.
- A and B start from the line's static state with clk_edge low (uic with .ic: every cell's x, pm
  and pr at vdd, every dout low, LDRV's outputs at code 31; the supply and levels at their values
  from t = 0) and launch at 150 ps, where the supply ramped from 0 and the edge came at 300 ps.
- C (reset), which measures no line delay, runs with an acting truncation-error test (chgtol
  1e-17, 20 ps largest step, the supply ramped in ten pieces), where every step was 1 ps.

The figures `b3_c24_fall_ps` and `lsb0_fall_ps` and the falling columns of line_table.csv and
line_codes.csv are gone (plots/tuning.py reads `delay_rise` only). An acting test was not tried for A
and B: on the glitch bench's line, at line_mm's chgtol, it lengthened the line's delay by 3 %
(doc/failures/glitch_step_control.md). A's cost follows the corner's delays (fixed steps).

| figure | before, ss | after, ss | before, tt | after, tt |
|---|---|---|---|---|
| cover_margin_pct | 17.5596 | 17.548 | 19.1043 | 19.0994 |
| band_overlap_pct | 88.1328 | 88.1398 | 88.3784 | 88.3792 |
| b3_c24_ps | 1972.95 | 1972.87 | 1426.99 | 1427.01 |
| lsb0_ps | 17.9638 | 17.964 | 13.1145 | 13.1145 |
| cover_final_out | 0 | 0 | 0 | 0 |
| rst_clears | 1 | 1 | 1 | 1 |
| ldrv_settle_rst_ps | 24.4331 | 24.6963 | 18.4449 | 18.5853 |
| ldrv_settle_scode_ps | 22.8375 | 23.1753 | 17.5914 | 17.7206 |
| rst_clear_ps (not judged) | 91.5 | 91.14 | 70.5 | 68.37 |
| M evaluations (A + B + C) | 38.92 (26.0 + 5.5 + 7.4) | 20.39 (16.7 + 2.1 + 1.5) | 37.63 | 16.68 |

Runs: before, ss: signoff sim at 51245c2 (the branch's base), build/sim_base_line_ss; before, tt:
scratch run of 51245c2's line.py (the same SIGNOFF_ variables and cells, build/scratch/lb_tt);
after: signoff sim at b4261fb, build/sim_new3_line (ss, ff) and build/sim_new3_line_tt (tt); 2026-12-21. The
margins move by at most 0.012 % of T, the delays by at most 0.08 ps, LDRV's settling by at most
0.34 ps (C's acting test). The cuts one by one (signoff sim, ss / tt): the falling edge, shorter
transients and C's acting test, 52731c1: 23.40 / 23.72 M, A's and B's figures the same to every
printed digit; the static start, ef95836: 21.54 / 21.83 M; the stop, b4261fb: every figure the
same as at ef95836 (ff: 21.83 M before the stop, 14.63 M after, cover_margin_pct 19.3478,
band_overlap_pct 88.0178, b3_c24_ps 1105.96, lsb0_ps 9.93881 in both).

### glitch (benches/glitch.py; branch cost-line)

Kept: one transient, sixteen steps at eight phases, the same windows, the power over the same 33
cycles. Changed: the truncation-error test acts (chgtol 1e-17) with a 10 ps largest step, where
every step was 1 ps (2 ps aborted at ss at a clock edge; chgtol 1e-16, line_mm's, lengthened the
line's delay by 10 ps: doc/failures/glitch_step_control.md); the supply and the static levels
ramp in ten pieces; the transient is 35 input cycles (36 before): the last step's second window
ends D + T/2 after its clk_edge rise, and the power's window is now named (33 cycles from the
second reference cycle, what len(t_ck) - 3 gave before); a step whose two windows are not both in
the transient is an error of the bench.

| figure | before, ss band 0 | after, ss band 0 | before, tt band 1 | after, tt band 1 |
|---|---|---|---|---|
| extra_edges | 0 | 0 | 0 | 0 |
| missing_edges | 0 | 0 | 0 | 0 |
| extra / missing, low half | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| hazard_phases | 0 | 0 | 0 | 0 |
| line_power_uw | 51.8662 | 51.9912 | 116.982 | 117.075 |
| ldrv_power_uw | 1.00445 | 1.00622 | 0.411442 | 0.412748 |
| line_delay_ps (not judged) | 295.932 | 297.799 | 445.388 | 444.760 |
| min_high_ps / min_low_ps (not judged) | 225.57 / 219.69 | 225.47 / 219.98 | 192.44 / 234.71 | 192.43 / 234.29 |
| step_pulse_loss_ps (not judged) | 29.97 | 29.54 | 41.00 | 41.68 |
| M evaluations | 40.65 | 26.22 | 43.27 | 29.58 |

Runs: before: signoff sim at 51245c2 (`--at band=0`, the point of rows r9 at ss, and `--at
band=1` at tt), build/sim_base_glitch_ss and sim_base_glitch_tt1; after: signoff sim at 377802f,
build/sim_new_glitch_ss and sim_new_glitch_tt1; 2026-12-21. The judged figures (edge counts at ss,
the powers at tt band 1) hold: the line's power within 0.25 %, LDRV's within 0.32 %. The line's
delay at ss came out 1.9 ps longer (0.6 % of it; no row judges it).

### dcdl_cell (benches/dcdl_cell.py; branch cost-line)

Each band's transient ends once the slow corner's falling edge has left the chain (the last
crossing at 1.52 to 2.06 ns at ss) with 5 % and 30 ps to spare: 1.61 to 2.18 ns, where each was
2.6 ns; then (d59e972) it stops at the first step past d0's falling crossing (ngspice `stop`),
with those lengths as caps: signoff sim tt / ss / ff 1.52 / 1.66 / 1.43 M, every figure the same
to the last printed digit as at b8c1cca (build/sim_new2_dcdl). The steps stay 2 ps, so every figure is the same to the last printed digit: at ss, scratch
runs of 51245c2's bench and of the new one (build/scratch/dc_ss and dc_ss_new: lsb0_ps 18.0216,
line_b3_c24_ps 1975.54, unit_ps 20.347 in both), 2.23 M evaluations before, 1.76 M after; at ff, a
scratch run of 51245c2's bench (build/scratch/dc_ff) and signoff sim at b8c1cca
(build/sim_new_dcdl_ff: lsb0_ps 10.0936, line_b3_c24_ps 1136.5, unit_ps 11.8263 in both; every
figure the same), 2.12 M before, 1.65 M after.

### oe_runt (unchanged)

### tctrl (benches/tctrl.py)

**Before.** The bench at this branch's base (51245c2: 147 cycles, every step 1 ps with ngspice's
default chgtol, under which the truncation-error test never acts) cost 79.8 / 44.3 M at ss and
79.0 / 43.5 M at tt (1.0 / 2.0 GHz), about 370 M for the six runs with ff taken as tt (not run).
The table's former 168 M (tt 35.7 / 19.9, ss 36.4 M) was measured on the bench before the held
flush (three retunes, fewer cycles; doc/failures/tctrl_retune_row_held.md) and no longer held.

**What changed** (the bench's COST and plan(); doc/tctrl_smp.md, "Timing"):
- The steps: chgtol=1e-16 (below the 0.1-3 fC of this kit's nodes, so the test acts), trtol 1
  (the tightest test), at most 10 ps a step. Looser tests aborted (trtol 2 and 7, chgtol 3e-16
  and 1e-15), and so did a 100 ps cap at trtol 1 (ss 1.0 GHz ran at 12.5 M, ff 2.0 GHz aborted at
  10.5 ns), so the margin is small (doc/failures/tctrl_cost_steps.md). A 5 ps cap (d54c308,
  274d0a7) ran at every point too, at 119 M for the six runs.
- The loads' stand-ins: each load inverter's output, which was open, carries a wire's load
  (`{wire_ff*1e-15*c_spread}`), as the output of every such gate does in the IP. The open output
  of smp_en's 1-fin load fell 0.46 V within the 1.9 ps step before one of the aborts. What the
  block drives, the loads' gates, is unchanged; their outputs now turn as a loaded gate's do.
- The sequence: 111 cycles where there were 147. Kept: reset and release, acquisition's step 1
  after the release flush and one step after a C3 (steps 3 to 8 repeated step 2: TCTRL keeps no
  count of steps), the 5 tracking steps over which power_uw is averaged, the six retunes with
  their phases and lengths (three 3-cycle levels, the one-shot, two held 20 cycles), and step 1
  after each. Dropped: the steps between cases (one before the one-shot, one acquisition and two
  tracking steps before the held retune in tracking, one between the held retunes, the last
  step); each retune's step 1 now also carries the next retune's rise.

**Figures, before and after.** Before: signoff sim at the base commit 51245c2 (a copy of the tree,
build/sim_base_*), 13:19 (ss 1.0), 13:27 (ss 2.0), 13:32 (tt 2.0), 13:42 (tt 1.0). After: signoff
sim on branch cost-tctrl as in the table above. Same corners and `at` values, no random input.

| point | run | M evaluations | clk_edge_delay_ps | sr_match_signed_ps | clk_sar_after_ck_fall_ps | power_uw | protocol_errors | held_flush_errors |
|---|---|---|---|---|---|---|---|---|
| ss, 1.0 GHz | before (51245c2) | 79.78 | 13.478 | +0.746 | 39.122 | 10.435 | 0 | 0 |
| ss, 1.0 GHz | after (3b59a8e) | **16.16** | 13.418 | +0.813 | 38.922 | 10.445 | 0 | 0 |
| ss, 2.0 GHz | before (51245c2) | 44.35 | 13.505 | +0.746 | 39.394 | 20.247 | 0 | 0 |
| ss, 2.0 GHz | after (3b59a8e) | **13.46** | 13.443 | +0.799 | 39.191 | 20.280 | 0 | 0 |
| tt, 1.0 GHz | before (51245c2) | 79.01 | 10.906 | +0.247 | 30.862 | 11.642 | 0 | 0 |
| tt, 1.0 GHz | after (3b59a8e) | **18.31** | 10.872 | +0.239 | 30.737 | 11.657 | 0 | 0 |
| tt, 2.0 GHz | before (51245c2) | 43.50 | 10.906 | +0.247 | 30.895 | 23.109 | 0 | 0 |
| tt, 2.0 GHz | after (3b59a8e) | **15.53** | 10.873 | +0.239 | 30.770 | 23.142 | 0 | 0 |
| ff, 1.0 GHz | before (doc/tctrl_smp.md, c2ab903) | not counted | 9.11 | -0.14 | 25.1 | 14.3 | 0 | 0 |
| ff, 1.0 GHz | after (3b59a8e's deck) | **20.08** | 9.055 | -0.141 | 25.003 | 14.313 | 0 | 0 |
| ff, 2.0 GHz | before (doc/tctrl_smp.md, c2ab903) | not counted | 9.11 | -0.15 | 25.1 | 28.5 | 0 | 0 |
| ff, 2.0 GHz | after (3b59a8e's deck) | **17.31** | 9.053 | -0.138 | 25.021 | 28.472 | 0 | 0 |

The retune figures read the same at every point before and after: retune_to_flush_cycles 3.45,
retune_fall_to_step1_cycles 2.45, retune_fall_to_step1_min_cycles 2.15, retune_to_step1_cycles
5.45 (each retune rises and falls at the same phase of its cycle as before). Delays moved by at
most 0.21 ps (clk_sar, earlier at every point), clk_edge by 0.03 to 0.06 ps, the signed decision
edge match by 0.07 ps at most, power by 0.16 % at most: each within its simulation noise (1 ps
for delays). The 5 ps cap read within 0.03 ps and 0.1 % of these. Every row's judgement is as before, tctrl_retune (5.45 against 5, on the pending list)
included. The doubled wire loads (ss, 2.0 GHz, `--at wire_ff=0.3`, no row's point; signoff sim at
3b59a8e, 14:11) ran too, at 13.8 M: clk_edge_delay_ps 14.031, sr_match_signed_ps +1.818,
clk_sar_after_ck_fall_ps 47.05, power_uw 22.85, no protocol or held-flush error, against 14.08,
+1.80, 47.3 and 22.8 in doc/tctrl_smp.md (c2ab903).

**Count.** 101 M for the six runs (16.2 + 13.5 + 18.3 + 15.5 + 20.1 + 17.3) against about 370 M,
the largest 20.1 M (ff, 1.0 GHz: 4.0 minutes of one core at 12 us): `minutes` 13. This is twice
the 50 M asked. With the 5 ps cap, 65 % (ss 1.0 GHz) and 40 % (tt 2.0 GHz) of the points were
quiet steps at the cap; the rest follow the transitions after each ck edge at the tightest test.
Longer caps and looser tests are what would take it further, and each aborted a run (the failure
note); the sequence keeps every case a row judges, the two retunes held 20 cycles (42 of its 111
cycles) included. Not taken: fewer tracking steps (power over 2 or 3 of them would read 0.3 to
0.4 % above the 5 steps' average, estimated from the per-step averages of the tt runs at 5 ps),
an earlier release (2 cycles).

### oe_runt (benches/oe_runt.py)

Measured first at the base (51245c2, ss): 225.55 M evaluations in 90 runs, not the 200 M
estimated, 1130 s of wall with two ngspice at a time. Most of it was the 4 sweep decks (43 cases,
4128 devices, T/500 steps: 40 to 43 M each) and the 84 bisection runs (0.7 M each), which were not
cases themselves.

Which cases the rows need (doc/rx_obuf.md, "Runt pulses when oe races dl_out"): far from the first flop's decision
point a case is a plain open or close with the pulses of every other such case, so only the
neighbourhood of the flip point can give a narrower or lower pulse. Kept: both periods, both
directions, `oe` within ±20 ps of both edges of `in`, the metastable case. Changed:

- cases: every 4 ps from -20 to +20 ps around in's falling edge (11), -20, 0 and +20 ps around its
  rising edge (3), and a bisection in the 4 ps bracket the falling cases give, whose 16 steps are
  whole cases (to 6.1e-17 s; the last is the metastable case): 30 a period and direction, 120 in
  all (was 172);
- each case in its own deck (96 devices), so that bracket, bisection and metastable case share a
  deck and its steps;
- the race at cycle 2 (was 3), with oe_clr released at 0.3 T (was 1.3 T), so that the second flop
  holds 1 a whole period before a closing race, as at cycle 3 before: a period less a case;
- steps: the truncation-error test acts (chgtol=1e-16, trtol 2, 10 ps largest step) where every
  step was T/500 (1 ps at 0.5 ns, 2 ps at 1 ns).

Two attempts before it moved a figure or lost the flip (trtol 7 with 5 ps steps: a pulse's peak
read 0.4 % of vdd low; 16 cases to a deck: the bisection found no flip), doc/failures/
oe_runt_peak_steps.md.

| point | figure | before | after |
|---|---|---|---|
| ss | min_pulse_pct | 54.373 | 54.379 |
| ss | min_high_pct | 101.871 | 101.813 |
| ss | oe_runt_bad / oe_runt_cases | 0 / 172 | 0 / 120 |
| ss | flip points, 0.5 ns open / close, 1 ns open / close (ps, printed) | -4.709 / +3.841, -4.669 / +3.801 | -4.579 / +4.171, -4.499 / +4.011 |
| ss | M evaluations / ngspice runs / wall | 225.55 / 90 / 1130 s | 40.75 / 122 / 120 s |
| tt | min_pulse_pct | 53.046 | 53.060 |
| tt | min_high_pct | 102.257 | 102.188 |
| tt | oe_runt_bad / oe_runt_cases | 0 / 172 | 0 / 120 |
| tt | flip points, as above (ps) | -3.439 / +3.131, -3.440 / +3.090 | -3.299 / +3.171, -3.390 / +3.030 |
| tt | M evaluations / ngspice runs / wall | 218.86 / 90 / 887 s | 44.85 / 122 / 123 s |

Runs: before, `signoff sim signoff/boodle.toml oe_runt --corner C -j 1` at 51245c2 (ss 13:08 in this
worktree, tt 13:48 in a copy of 51245c2); after, the same command with the bench of 9b84caa (ss
13:42, tt 14:03; ss again at 2f936b0, 14:10, to the same digits). The narrowest pulse stays within
0.02 % of T and the lowest peak within 0.07 % of vdd, with no bad case; ss is the rows' only corner
(tt and ff cost more, 44.85 M and 50.98 M, signoff sim at 2f936b0 for ff, 14:13, but no row runs
them; ff: 52.271 % of T, 102.38 % of vdd, 0 of 120 bad, no run at the base). The flip points moved
by up to 0.33 ps: the printed point is that of the bench's own deck and steps, and the metastable
case runs in that deck.

### replica (benches/replica.py)

Kept: the main path and the trim-00 replica on the real blocks in one deck, fixed 1 ps steps, uic
(an acting test moved the replica's delay by up to 0.66 ps: doc/failures/replica_step_control.md).
Changed (doc/rx_obuf.md, the replica section):

- the replicas at trim 01, 10 and 11, each with its own copy of the line's last cells and an OBUF,
  went to a deck of their own, 2.7 periods long (their OBUFs released at 0.3 T, in's rising edge
  at 2.21 T measured); the two decks share only ideal sources. The main deck holds 372 devices,
  the trim deck 378 (were 750 in one deck);
- the main deck runs 9.4 periods (was 17): its window is 3 T to 8.4 T, with TCTRL's decision
  edges at 5.33 T (acquisition) and 8.33 T (tracking); before, 3 T to 16 T with two more tracking
  edges. d_sr is the mean of the decision edges, so it moves by the weight of the acquisition edge
  (0.25 ps below the tracking ones at ss): 0.06 ps at ss, 0.04 ps at tt and ff.

| point | figure | before | after |
|---|---|---|---|
| ss | replica_error_pct | 0.1423 | 0.1559 |
| ss | replica_power_uw | 16.249 | 16.249 |
| ss | replica_delay_ps / main_path_ps | 93.052 / 92.340 | 93.053 / 92.273 |
| ss | t_rx / d_sr / t_obuf / t_spine (ps) | 16.461 / 14.466 / 25.383 / 36.030 | 16.456 / 14.403 / 25.384 / 36.031 |
| ss | trim steps 01 / 11 / 10 (ps) | 3.404 / -2.086 / -4.481 | 3.407 / -2.083 / -4.479 |
| ss | M evaluations / ngspice runs | 20.33 / 1 | 7.15 / 2 |
| tt | replica_error_pct | 0.0150 | 0.0097 |
| tt | replica_power_uw | 17.014 | 17.014 |
| tt | replica_delay_ps / main_path_ps | 68.068 / 68.143 | 68.066 / 68.115 |
| tt | t_rx / d_sr / t_obuf / t_spine (ps) | 13.221 / 10.707 / 17.489 / 26.726 | 13.231 / 10.667 / 17.488 / 26.729 |
| tt | trim steps 01 / 11 / 10 (ps) | 2.154 / -1.178 / -2.720 | 2.153 / -1.179 / -2.722 |
| tt | M evaluations / ngspice runs | 19.48 / 1 | 6.93 / 2 |
| ff | replica_error_pct | 0.0951 | 0.0902 |
| ff | replica_power_uw | 19.515 | 19.515 |
| ff | replica_delay_ps / main_path_ps | 51.890 / 52.365 | 51.886 / 52.337 |
| ff | t_rx / d_sr / t_obuf / t_spine (ps) | 10.887 / 8.352 / 12.495 / 20.631 | 10.892 / 8.315 / 12.494 / 20.636 |
| ff | trim steps 01 / 11 / 10 (ps) | 1.414 / -0.658 / -1.738 | 1.420 / -0.651 / -1.732 |
| ff | M evaluations / ngspice runs | 19.69 / 1 | 6.89 / 2 |

Runs: `signoff sim signoff/boodle.toml replica --corner C --at fin_ghz=2.0 -j 1`, before at
51245c2 (ss and tt 13:30, ff 14:07 in a copy of 51245c2), after with the bench of 26c2de2 (ss and
tt 14:05, ff 14:07). The error stays within 0.014 % of T (0.07 ps) and the power to the digit.

### smp (benches/smp.py)

Kept: every figure that a row judges (aperture_ps, early_valid_ps, early_hold_margin_ps,
early_errors, power_uw), early_valid_20ps_ps and tau_ps, and the fine fixed steps (0.5 ps cap,
the default chgtol) of the aperture and resolution runs: an acting truncation-error test there
moved the flip point by 24 fs and tau_ps by a quarter, or failed the bench
(doc/failures/smp_bench_step_control.md). Changed:

- the aperture bisection runs one sampler a run: a run at -40 and +40 ps (the flip must lie
  between), then 15 halvings, to the same 2.4 fs interval that five runs of nine samplers gave
  (17 sampler-runs against 45);
- each aperture run ends 150 ps after the decision edge (450 ps before: the slowest decision,
  1 fs from the flip point at ss, settles 87 ps after it; a sampler still between 10 % and 90 %
  of vdd at the end is now an error of the bench), the resolution run 200 ps after it (500);
- the one-step run has an acting test (chgtol=1e-16, trtol 1, 2 ps cap; before: the default
  chgtol and a 1 ps cap). At tt trtol 2 cost 8 % less and read power_uw 2.3689 (0.25 % over
  before), trtol 7 with a 5 ps cap 36 % less and moved early_hold_ps by 0.38 ps at ss (scratch
  runs build/sim_smp_ss_s7, build/scratch/step_p1);
- the metastable window (meta_window_fs) is no longer measured: no row judges it, it is not in
  the specification, at 0.8 to 1.2 fs it lay within the 2.4 fs interval that locates the flip
  point itself, and its runs (three of nine samplers at ss, 5.1 M of 14.4 M) were a third of the
  bench.

Before: `signoff sim signoff/boodle.toml smp --corner C -j 1` at 51245c2 (this branch's base,
2026-12-21 13:10 ss, 13:23 tt, 13:29 ff). After: the same at df1b7f4 (13:38 to 13:39). No seed
bears on the bench (no mismatch).

| figure | corner | before | after |
|---|---|---|---|
| aperture_ps | ss / tt / ff | -0.72632 / -0.26001 / -0.057373 | -0.72632 / -0.26001 / -0.057373 |
| early_valid_ps | ss / tt / ff | 47.274 / 34.174 / 25.769 | 47.274 / 34.174 / 25.769 |
| early_valid_20ps_ps | ss / tt / ff | 26.53 / 14.531 / 6.4466 | 26.53 / 14.531 / 6.4466 |
| tau_ps | ss / tt / ff | 6.5662 / 3.308 / 3.1117 | 6.5662 / 3.308 / 3.1117 |
| early_hold_ps | ss / tt / ff | 274.40 / 268.57 / 264.59 | 274.47 / 268.56 / 264.59 |
| early_hold_margin_ps | ss / tt / ff | 24.402 / 18.571 / 14.592 | 24.466 / 18.564 / 14.587 |
| early_errors | ss / tt / ff | 0 / 0 / 0 | 0 / 0 / 0 |
| power_uw (row at tt) | ss / tt / ff | 2.2794 / 2.3631 / 2.6454 | 2.2802 / 2.3661 / 2.6526 |
| meta_window_fs | ss / tt / ff | 0.94 / 0.76 / 1.16 | not measured |
| device_evals_m | ss / tt / ff | 14.384 / 13.617 / 13.950 | 3.710 / 3.491 / 3.598 |
| ngspice_runs | each | 10 | 18 |
| ngspice seconds | ss / tt / ff | 100 / 78 / 75 | 19 / 18 / 18 |

The aperture, resolution and tau figures are the same to every printed digit (the flip point
lies in the same 2.4 fs interval); early_hold_ps moves by at most 0.07 ps and power_uw by 0.13 %
at tt (the row's corner, limit 10 uW), 0.27 % at ff.

### startup (benches/startup.py)

Kept: the four cases (early and late, SMP's storage at 0 and 1 at power-up), a TCTRL for each
case (each SMP loads and kicks back on its own TCTRL's nets: SMP's power-up state moves
rst_dff's first edge by 1.5 ps, and the decision it holds moves rst_dff's edge after step 1 by
0.8 ps), the stimulus and the reads.
Changed: the transient ends 0.5 T after step 1's decision edge plus the 40 ps clock tree
(5.79 ns at 2 GHz, 6.75 ns before): the first decision counts only within 0.3 T of that edge, so
no later edge can change startup_wrong. The step control is the loop bench's: chgtol=1e-16,
trtol 2 (`set xtrtol`), a 30 ps largest step, breakpoints every 5 ps over the first 300 ps
(before: the default chgtol, trtol 1, a 1 ps cap); at ff trtol 2 aborted 0.78 ns after the
release and ff keeps trtol 1 (doc/failures/startup_ff_trtol.md). One TCTRL driving the four SMPs
through copies of its outputs (2.43 M at ss) moved rst_dff's edges in the copied cases by up to
1.5 ps and was not taken.

Before: `signoff sim signoff/boodle.toml startup --corner C -j 1` at 51245c2 (ss 13:13, tt
13:27, ff 13:41). After: the same at df1b7f4 (13:36 to 13:38). No seed bears on the bench.
"Edges" are every crossing of vdd/2 by clk_sar, restart, early and rst_dff in every case up to
5.79 ns, before against after (build/scratch/st_cmp.py on the two runs' startup.dat).

| figure | corner | before | after |
|---|---|---|---|
| startup_cases | ss / tt / ff | 4 / 4 / 4 | 4 / 4 / 4 |
| startup_wrong | ss / tt / ff | 0 / 0 / 0 | 0 / 0 / 0 |
| first decision read (clk_sar, ns; early) | ss / tt / ff | 5.539; 1 1 0 0 / 5.531; 1 1 0 0 / 5.525; 1 1 0 0 | 5.539; 1 1 0 0 / 5.531; 1 1 0 0 / 5.525; 1 1 0 0 |
| largest edge move | ss / tt / ff | | 0.56 ps / 0.82 ps (early's rise in the release flush) / 0.93 ps (the same edge) |
| device_evals_m | ss / tt / ff | 19.812 / 19.562 / 19.308 | 6.103 / 6.936 / 9.536 |
| ngspice seconds | ss / tt / ff | 164 / 128 / 145 | 41 / 45 / 61 |

### rx (unchanged)

0.056 M evaluations a corner (`signoff sim signoff/boodle.toml rx --corner ss`, branch
cost-small before df1b7f4, 13:28: 0.0557 M): left as it is.

### model and logic: the model's tables (model/tables.py; benches/model.py, benches/logic.py)

Both benches call `tables.measure(corner)` once (the model bench at ss also measures band 1 and the
path at 0.735 V for R8's ramp); the logic bench's ngspice cost is that call's. The next work puts
the same call in every `loop` run, so it was cut by how it measures, never by what (the four bands
at code 31 with the clock running, code 0 behind every band, the path, SMP's aperture):

- **SMP's aperture**: one sampler a run, nine halvings of ±40 ps (9 runs of 54 devices), where three
  runs of nine samplers (486 devices) made the same search; the dyadic skews are the same, so the
  interval and the aperture are too (-0.703 ps at ss, -0.234 at tt, both ways). 4.05 to 1.26 M at ss.
- **The path**: 8.6 cycles where 10 ran (the window keeps the same edges but the tracking step's
  last launch and clk_sar). 3.03 to 2.50 M at ss. A 2 ps step (1.37 M) aborted at ff.
- **The line**: each band's code-31 run stops at the measured launch's fb (ngspice's `stop when`
  on fb and on a node that carries the time, once, never resumed), where it went on to a code
  switch placed by the slowest corner's delay bound and half a period past a code-0 launch; code 0
  (cell 0's entry, OBUF, the spine, the replica behind code 0) in one run for the bands measured,
  after two warm-up launches (OBUF's retimed enable); Newton's tolerances reltol 2e-3, abstol 1e-9,
  vntol 1e-5 in the line and path runs. At ss, 28940 iterations of 622 devices (18.00 M) to
  17877 at code 31 and 5023 at code 0 (14.24 M). R8's single band at 0.735 V has no band 0 to
  estimate its stop from and takes its bound: it stops a period later (4094 iterations against
  3846 for band 1 at 0.665 V).
- **Not a lever here**: the largest step. The line's delays move with it (4 ps: +5.7 ps at code
  31 in band 0; with the truncation-error test acting, 2 ps gains nothing), and a run with the clock
  running has an edge in the line at every instant (failure note `model_tables_step`). So each
  band's code-31 traversal at 2 ps, with a period of warm-up before it, is the floor: about
  11.1 M of the 18.01 M at ss. The target of about 10 M a measurement is not reached: the four
  traversals alone (about 6.2 ns at ss, about 3.4 Newton iterations a 2 ps step, 622 devices)
  are about 6.6 M. What would go further changes what is measured, and was not taken: measuring
  the first launch (no warm-up period; every code-31 delay moves by up to 0.27 ps at ss, band 3,
  from the base run's own data), or fewer bands a measurement.

Before and after, the same seeds (`signoff sim signoff/boodle.toml BENCH --corner C -j 1`; before at
the branch's base 51245c2: model ss 13:15, logic ss 13:27, model tt 13:38; after at b7f4d9f: model ss 14:09, logic ss 14:12, model ff 14:13, model tt 14:17;
2026-12-21). ff's before is doc/model.md's (signoff sim de63c3d for the model's figures,
b651192 for the table, 0.1 ps):

| figure | before | after | run |
|---|---|---|---|
| tables' evaluations, ss (one supply) | 25.08 M | **18.01 M** | model, ss |
| model device_evals_m, ss (with R8's 0.735 V tables) | 31.88 M | **24.29 M** | model, ss |
| every table entry the model uses, ss: largest move | | 0.065 ps (line_ps) | model, ss |
| R8's 0.735 V table, ss (bench log, 0.1 ps) | line b1 codes 2/24/29 112.9/882.7/1057.5, replica 86.9, rx 15.42, launch 12.61, decision 12.89, offset -0.43 | 112.9/882.6/1057.5, 86.9, 15.44, 12.62, 12.89, -0.44 | model, ss |
| relock_cycles / relock_unannounced_cycles / r1_wrong_lock_cycles, ss | 26.875 / 7278.8 / 5028 | 26.875 / 7278.8 / 5028 | model, ss |
| r3 / r1 / r4 / r8 failures, wrong locks, losses, ss | all 0 | all 0 | model, ss |
| r6_phase_error_pct / r6_target_margin_pct, ss | 2.0364 / 25.879 | 2.0358 / 25.873 | model, ss |
| tables' evaluations, tt | 23.19 M | **16.60 M** | model, tt |
| every table entry, tt: largest move | | 0.049 ps (line_ps) | model, tt |
| relock_cycles / relock_unannounced_cycles / r6_phase_error_pct, tt | 26.854 / 7092.9 / 1.5137 | 26.854 / 7092.9 / 1.5139 | model, tt |
| tables' evaluations, ff | 22.89 M (b651192) | **15.87 M** | model, ff |
| table, ff (0.1 ps, the bench's log) | as doc/model.md | every entry of doc/model.md's ff row the same to 0.1 ps but line b3 code 29 1328.0 (1328.1), rx 10.90 (10.89), decision 8.31 (8.32); aperture -0.08 | model, ff |
| relock_cycles / relock_unannounced_cycles / r6_phase_error_pct, ff | 26.84 / 6236 / 2.19 (de63c3d) | 26.836 / 6235.9 / 2.1913 | model, ff |
| logic, ss: table_device_evals_m | 25.08 | **18.006** | logic, ss |
| logic, ss: tests, failures, lock, retune, R1, R3, R5, S4 figures | 153, 0; lock 26.4 cycles, 0.8667-0.9616 periods; retune 26.242, T3 25.92; R1 2.047 us, 28.501; R3 26.481 / 25.953; R5 18.19 pclk, 28.5; S4 1000 / 0 / 0 | the same but lock_periods_max 0.9615 | logic, ss |
| logic, ss: r3_model_relock / r3_model_diff_cycles | 26.83 / 0.34882 | 26.83 / 0.34884 | logic, ss |

**At ff, 1 ps (design review U10).** The line runs at ff aborted at 2 ps on small changes of
OBUF (failure note `model_tables_step`, "At ff"), so at ff they take a 1 ps largest step
(`tables.line_tmax`); tt and ss keep 2 ps and their counts. `signoff sim signoff/boodle.toml model
--corner C -j 1` at 8c9fe2f (2026-12-22): ff 24.95 M (the line 25421 iterations at code 31 and
8549 at code 0, 623 devices: 21.16 M, where 2 ps took 12.13 M), tt 16.49 M, ss 24.25 M; every
row met, `model_cost` 32 M at each corner. The other benches that measure tables at ff (loop,
logic, bringup, s5) pay about 9 M more there; logic and bringup at ff were not rerun.

### model and loop: the tracking modes and the dither (branch modes, issue 7 part 2)

- **loop**: `loopdeck.measure()` computes the dither and the period jump from the waveforms it
  already reads (the window's 30 skews); no vector, node or run added, so a loop run's count is
  unchanged (r13_loop_cost stays as it was).
- **model**: the tracking-mode figures (`modes()` in benches/model.py) run the model only, on the
  table the bench measured: no ngspice run, 0 device evaluations added. 5 modes x 2 frequencies,
  each a 74-step dither run and 14 drift runs (mostly under 1 µs of model time): 13 s of Python a
  corner (scratch driver on the tables of CI run 2f992f8: 12.9, 13.5 and 13.4 s at tt, ss, ff),
  against the bench's 84 s of model runs at ss. `signoff sim signoff/boodle.toml model --corner ss` at cb6a5cb: device_evals_m 24.3423
  (CI 2f992f8: 24.3423), the modes 12 s of the bench's 339.8 s wall.

## The model against the transistors (branch agree: benches/agreement.py, loop.py, s5.py)

The loop bench now measures the model's table after its transistor run (model/tables.py, the one
band the loop tracks in: line, code 0, path and aperture runs) and runs the model from the state
at the phase step (`model_error_pct`, doc/logic_loop.md); the S5 bench is new. Same counting
(common.run_ngspice); "signoff sim" as above, 2026-12-21, on branch agree.

| bench | point | M evaluations | ngspice runs | CI wall | minutes | run |
|---|---|---|---|---|---|---|
| loop | ss, 2.0 GHz | 107.68 (100.94 the loop, unchanged; 6.75 the table, band 0) | 14 | 21.5 min | 105 | signoff sim 9a5f2e1 (1288 s wall on the shared machine) |
| loop | tt, 1.0 GHz | 157.26 (149.24 the loop, unchanged; 8.02 the table, band 2) | 14 | 31.5 min | | signoff sim e0273fb (1720 s wall) |
| loop | the other four points | est. + 7.3 to 8.4 each (the table of the tracked band, measured by a scratch driver on the CI run's headers and cells: 7.63 M at ss 1.0 GHz (band 1), 7.42 M at tt 2.0 GHz (band 1), 8.41 M at ff 1.0 GHz (band 3), 7.33 M at ff 2.0 GHz (band 1)) | | | | not run with the bench |
| s5 | ss, 2.0 GHz (its only point) | 261.15 (248.09 the loop run, 196 cycles; 13.06 the tables, bands 1 and 0) | 17 | 52.2 min | 160 | signoff sim e0273fb (2868 s wall) |

What this adds to the whole run: about 46 M for the loop's six tables and 261 M for S5, about 307
M over the 1,424 M above (limit 1,000 M, already missed). The loop's row `r13_loop_cost` (125 M) is
met at ss 2.0 GHz with the table (107.68 M); at the points where it was missed it is missed by the
table's count more (tt 1.0 GHz: 157.26 M). S5's transistor run is 2.3 loop runs at ss 2.0 GHz: the four CTRL writes need
two pclk cycles each (20.6 ns, 41 input cycles at 2.0 GHz) where the walk and the 8 decisions need
5 to 8 steps; the pclk's frequency is the specification's (100 MHz), so the bench keeps it.

## s2 (benches/s2.py): an announced retune on the transistor loop

One run, ss, 1.0 GHz (rows `s2_min_pulse`, `s2_min_high`; no other point): the loop bench's deck
and settings (trtol 2, 30 ps largest step, start-up breakpoints, chgtol 1e-16 at ss), 1,090
BSIM-CMG instances (printed as `devices`; the pin's source adds none), 73.8 ns simulated: release and lock (26.2 cycles), one tracking step, `retune_pin`
held 6 cycles, the held flush, reacquisition (relock 26.15 cycles from retune's fall) and three
tracking steps. Against the loop bench's 85 cycles it leaves out the phase step and its window; the
hold is 6 cycles, not the register run's 200 ns (about 200 cycles, some 200 M more).

| bench | point | M evaluations | ngspice runs | CI wall | minutes | run |
|---|---|---|---|---|---|---|
| s2 | ss, 1.0 GHz | 97.05 | 1 | 19.4 min | 60 | signoff sim 92c8b71 (branch s2), 17:05, 1112 s (11.5 us an evaluation, with five other ngspice on the machine) |
| s2 (not a sign-off point) | ss, 1.0 GHz, retune_cycle 33.4 | 101.29 | 1 | 20.3 min | | signoff sim 0874d06 (branch s2), 17:32, 1120 s (11.1 us) |

87,097 transient iterations, 1.31 M evaluations a simulated ns (the loop bench: 2.2 to 2.6 in
tracking; the held flush and the acquisitions, with the line mostly empty, cost less). With it the
whole run is about 1,521 M (1,424 + 97). Not tried: a shorter start (the loop must lock first on
transistors: 26 of the 74 cycles), fewer tracking steps after the relock (the gate reopens in the
first, 3.3 ns after the relock; three give seven whole pulses after it).

### Issue 7, cell_dc_paths and obuf_duty_ss (branch cells)

No cell changed (OBUF's re-sizing was reverted: doc/failures/obuf_duty_skew.md); the loop deck
keeps its 1082 N instances. The rx bench dropped `rshunt` (572d63b): `signoff sim
signoff/boodle.toml rx --corner C -j 1`, 0.0554 / 0.0557 / 0.0543 M at tt / ss / ff (0.055 /
0.056 / 0.055 before; ff 0.0549 at 2f992f8), `minutes` unchanged. The new row `obuf_duty` reads
obuf's existing figure and costs no run.

## ripple (benches/ripple.py; issue 7)

Not in the table and total above (which describe the tree before this bench). Counted by
`common.run_ngspice` as every bench is; signoff run makes one point (ss, 2.0 GHz, 20 mV pp at
10 MHz: the locked row's).

| part | runs | iterations x devices | M evaluations | run |
|---|---|---|---|---|
| lock search: path | 1 | 10705 x 234 | 2.50 | signoff sim 384babe, ripple, ss |
| lock search: SMP's aperture (bracket and nine halvings) | 10 | 19690 x 54, 2288 x 108 | 1.31 | the same |
| lock search: line, band 1 then band 0 (code 31, clock running) | 2 | 4065 + 2649 x 622 | 4.18 | the same |
| ripple run, stepped (8 points, 9.8 ns) | 1 | 16376 x 772 | 12.64 | the same |
| **bench, ss** | 14 | | **20.63** (95 s of ngspice; 163 s at ed4bc0b on a busier machine) | the same |
| bench, ss, wire_ff = 0.3 | 14 | | 20.11 | signoff sim 384babe, ripple, ss, `--at wire_ff=0.3` |
| reference: the sine over one ripple period (200 cycles), not in signoff run | 14 | 171844 x 772 for the ripple run | 140.66 (132.66 the ripple run; 674 s of ngspice, 1311 s in the e8204d8 run of the same deck) | signoff sim f5ed18b, ripple, ss, `--at ripple_full=1` |

CI wall at 12 us: 4.1 minutes; `minutes = 85` in signoff/boodle.toml is three times the reference
run's 28 minutes, so that `--at ripple_full=1` runs through signoff too (the bench's own estimate
alone would give 13). The whole signoff run grows by 20.6 M. The stepped stimulus is a seventh of
the sine's run and gives the same figure within 0.0093 % of T (doc/line.md, "Supply ripple").
Levers not taken: four points of the sine in place of eight (0, +A, 0, -A: the extremes only;
est. 5 M less from the run's 1.29 M a simulated ns over 8 fewer cycles, but no check of the
delay's shape against the sine), and the line bench's way of finding the code (a table of its own
without the decision edge's offset; not counted here, and at ss it gives code 20 where the loop's
search gives F = 19: doc/line.md).

## jitter (benches/jitter.py; issue 8)

Not in the table and total above (which describe the tree before this bench). Counted by
`common.run_ngspice` as every bench is; signoff run makes one point (ss, 1.0 GHz: the locked
rows'). Run: signoff sim 4bb825d, jitter, ss, `--at fin_ghz=1.0` (`-j 1`), 2026-12-21.

| part | runs | iterations x devices | M evaluations |
|---|---|---|---|
| lock search: path | 1 | 10705 x 234 | 2.50 |
| lock search: SMP's aperture (bracket and nine halvings) | 10 | | 1.31 |
| lock search: line, band 1 then band 0 (code 31, clock running) | 2 | 4065 + 2649 x 622 | 4.18 |
| path transient (pad to OBUF, 7.6 ns at a 1 ps largest step) | 1 | 21586 x 850 | 18.35 |
| the 51 frozen stages: op with the nodes held, op and .noise | 2 | 4 + 260 x 544 | 0.14 |
| chain probe: transient, op, .noise | 3 | 5704 x 196, 4 + 105 x 200 | 1.14 |
| **bench, ss, 1.0 GHz** | 19 | | **27.62** (144 s of ngspice) |

CI wall at 12 us: 5.5 minutes; `minutes = 17` in signoff/boodle.toml. The whole signoff run grows
by 27.6 M. The path transient is two thirds of it: TCTRL is released 1.75 cycles after power-up and
the measured edge is the pad's seventh, so that the line has carried the clock for two cycles.
Not tried: measuring the first launch after the release (4.5 cycles, about 30 % less), whose line
has not carried an edge before.

## The doubled-wire-load variant (`make wire2x`; not CI)

`make wire2x` runs the whole sign-off a second time with every wire load doubled (`signoff run
signoff/boodle.toml -D wire=2`, doc/datasheet.md, "Doubled wire loads"); CI runs only the 1x
configuration, so none of this is in the 1,000 M budget above. The runs made so far, one bench and
corner each (`signoff sim signoff/boodle.toml BENCH --corner C -D wire=2 -j 1`, 2026-12-21, the
commits doc/wire_loads.md names), against the same points of CI run 2f992f8 at 1x:

| bench | point | M evaluations at 2x | at 1x (CI 2f992f8) | 2x / 1x |
|---|---|---|---|---|
| dcdl_cell | tt / ss / ff | 1.567 / 1.722 / 1.473 | 1.521 / 1.658 / 1.435 | 1.03 / 1.04 / 1.03 |
| line | tt / ss / ff | 17.79 / 21.84 / 15.24 | 16.68 / 20.39 / 14.63 | 1.07 / 1.07 / 1.04 |
| line_mm | tt / ss / ff | 76.06 / 68.75 / 81.21 | 67.65 / 58.19 / 76.25 | 1.12 / 1.18 / 1.07 |
| glitch | ss / tt, band 1 | 23.04 / 28.91 | 26.22 / 29.58 | 0.88 / 0.98 |
| rx | tt / ss / ff, 2.0 GHz | 0.055 / 0.056 / 0.055 | 0.055 / 0.056 / 0.055 | 1.00 |
| obuf | tt / ss / ff, 2.0 GHz | 3.985 / 4.178 / 3.919 | 3.946 / 4.074 / 3.931 | 1.01 / 1.03 / 1.00 |
| replica | tt / ss / ff, 2.0 GHz | 7.011 / 7.182 / 6.836 | 6.927 / 7.151 / 6.888 | 1.01 / 1.00 / 0.99 |
| smp | tt / ss / ff | 3.559 / 3.827 / 3.689 | 3.491 / 3.710 / 3.598 | 1.02 / 1.03 / 1.03 |
| startup | tt / ss / ff | 7.079 / 6.589 / 9.572 | 6.936 / 6.103 / 9.536 | 1.02 / 1.08 / 1.00 |
| tctrl | tt, 1.0 / 2.0 GHz | 18.48 / 15.66 | 18.31 / 15.53 | 1.01 / 1.01 |
| tctrl | ss, 1.0 / 2.0 GHz | 16.58 / 13.78 | 16.16 / 13.46 | 1.03 / 1.02 |
| tctrl | ff, 1.0 / 2.0 GHz | 20.17 / 17.33 | 20.08 / 17.31 | 1.00 / 1.00 |
| model | tt / ss / ff | 17.58 / 25.79 / 16.81 | 16.63 / 24.34 / 15.92 | 1.06 / 1.06 / 1.06 |
| loop | ss, 1.0 / 2.0 GHz | 142.50 / 96.73 | 148.65 / 100.94 | 0.96 / 0.96 |
| loop | tt, 2.0 GHz | 92.47 | 95.53 | 0.97 |

Over these 38 runs: 899.1 M at 2x against 883.5 M at 1x (1.02). The slower edges add time points
where a step control acts (line_mm's mismatch runs most, 18 %); the loop and glitch decks, whose
steps the test sets, took fewer (2 to 12 %), and the loop weighs most. Estimate of the whole 2x run (est.: the
1x total of 1,424 M times 1.00 to 1.03): 1,420 to 1,470 M, some 2.4 hours of two cores at 12 us. Its `minutes`
are the 1x ones, three times the 1x estimate or more: the largest ratio measured (line_mm, 1.18: 18 minutes of its 46 at 12 us) stays inside
them.

## tctrl_mm and tctrl_cases (benches/tctrl_mm.py, benches/tctrl_cases.py; branch tctrl)

Both benches run at ss only (their rows' corner), 2.0 GHz, with the tctrl bench's step control
(chgtol 1e-16, trtol 1, at most 10 ps a step).

| bench | point | M evaluations | ngspice runs | CI wall | minutes | run |
|---|---|---|---|---|---|---|
| tctrl_mm | ss, 2.0 GHz | 43.78 | 31 | 8.8 min | 27 | signoff sim 19bbb01 |
| tctrl_cases | ss, 2.0 GHz | 25.33 | 61 | 5.1 min | 21 | signoff sim 0d08f77 |
| tctrl_cases | tt / ff, 2.0 GHz (not signoff run's points) | 32.23 / 33.66 | 63 / 62 | | | signoff sim 0d08f77 |
| rx | tt / ss / ff, 2.0 GHz (60-fin stand-in) | 0.0555 / 0.0563 / 0.0551 | 1 each | 1 s | 5 | signoff sim b33fb84 |

- tctrl_mm: 31 runs of 7.75 cycles (the nominal cell and 30 samples), about 1.41 M each: reset
  released at the first falling ck, the release flush, one acquisition and one tracking step,
  each of which gives a decision edge. The acquisition step alone (4.75 cycles) would cost about
  40 % less; the two steps differ by at most 0.034 ps in a sample, but the row judges both.
- tctrl_cases: short 25 cycles, held_release 16, refall 37, the metastable case one run to the
  save point (5.25 cycles), 13 bisection runs of 0.7 cycle and a last run of 11 cycles, the clock
  stop 10 cycles before it, 40 segments of the stop (about 2000 iterations each 100 ns at 100 ps
  steps) and the return twice (8 and 14 cycles after the stop's last cycle). A stop segment that
  aborts at 100 ps steps is run again at 10 ps (about 5,000 iterations for 25 ns); its aborted run
  is counted too. At ff one segment did (33.66 M), at tt two (32.23 M), at ss none.
- Together they add 69.1 M to the whole run's count (T1).

## The long transistor cases (r1_tran, r8_tran; signoff/boodle-long.toml, not CI)

Two whole-loop runs of the design review that `signoff run signoff/boodle.toml` does not run
(doc/transistor_cases.md); they count in no CI budget. Estimates by count, from the loop's 2.2 to
2.6 M evaluations a simulated ns in tracking:

| bench | point | simulated | est. M evaluations | minutes | est. at 12 us | run |
|---|---|---|---|---|---|---|
| r1_tran | ss, 1.0 -> 2.0 GHz | 1.25 us | 2,700 to 3,300 | 700 | 540 to 660 min | 3d694ca, 22:50 UTC: ended with its session after about 2 h 20 min, no count |
| r8_tran | ss, 1.39 GHz | 2.07 us | 4,500 to 5,400 | 1100 | 900 to 1,080 min | 3d694ca, 22:57 UTC, and bd8f669, 01:11 UTC: both stopped for the clean-clone CI, no count |

A 40 ns cut of r1_tran's deck (start, acquisition, four tracking steps; a scratch copy run by hand)
took 58.0 M evaluations (53,213 iterations x 1,090 devices, 1.45 M a simulated ns) in 348 s: 6.0 us
an evaluation with eight ngspice on the machine's eight cores. At that rate r1_tran takes about 4.5
to 5.5 hours and r8_tran 7.5 to 9 hours.

## Not done

- Every count is measured. CI 878e187 (the merge, clean clone, empty HOME) measured every bench
  again: the loop's six and the other benches' counts the same, the model's and logic's tables
  0.8 to 1.2 % lower than the branch runs (model 16.40 / 24.10 / 15.68 M at tt / ss / ff).
- Since the review mend after CI 878e187, the model's tables take SMP's aperture with the smp bench's own
  search (benches/smp.py, find_flip), whose bracket run adds one run of two samplers: 0.25 M a table
  measurement (signoff sim model at ss: 24.34 M against 24.10 M in CI 878e187, every figure the same).
- The loop's six counts come from four branches' runs of the same deck settings (the table names
  each); the merged tree changes only the co-simulated logic (a retry after a slowed acquisition,
  which a constant input never takes) and the benches around it.
- `minutes` for a bench run here at one corner only take that corner's count; a corner that costs
  more than 3 times as much would time out (none seen: corners differ by under 6 %).
- The model's tables (model/tables.py): logic at tt and ff not run after the change (their count is
  the model bench's tables at those corners); R8's 0.735 V line run takes its stop from the bound
  (a period later than it could; the 0.665 V table's band-1 delay would do); not cut further: the
  aperture runs' 450 ps (benches/smp.py's default end), the path's first three cycles
  (benches/replica.py's TCTRL stimulus) and the code-0 run's two warm-up launches.

## bringup (benches/bringup.py; issue 8, part 3)

Not in the total above. The bench measures the corner's delay table once (`model.tables.measure`,
every band: its cases run from 0.3 to 2.2 GHz) and runs the C++ bring-up code under cocotb, which
runs no ngspice. The table is the same measurement as the `logic` bench's; benches share no
results, so each measures its own.

| corner | M evaluations | ngspice runs | ngspice s | cocotb s | run |
|---|---|---|---|---|---|
| tt | 16.634 | 16 | 97.9 | 20.3 | signoff sim 389c78f, bringup, tt |
| ss | 18.059 | 16 | 89.5 | 20.3 | signoff sim 389c78f, bringup, ss |
| ff | 15.921 | 16 | 73.4 | 14.4 | signoff sim 389c78f, bringup, ff |

The three corners add 50.6 M to the whole run (the same counts at 83ad6bf, with 22 cases, and at
b5f1f0c). `minutes` = 12: 18.06 M at 12 us is 3.6 minutes, and 21 s of cocotb, three times that
rounded up.
