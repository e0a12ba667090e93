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
run two ngspice at a time; `oe_runt`'s 40 minutes are for one core, and `loop_behav` costs no
BSIM-CMG evaluation.
A bench's `minutes` is at least three times that estimate, rounded up, and never under 5.

## Bench by bench

"signoff sim" is `signoff sim signoff/boodle.toml BENCH --corner C [--at k=v] -j 1 --out
build/signoff/sim_TAG` on branch `cost`, 2026-12-21, at the time given; the benches this work did
not change ran as in 89bd4bb (their own code; common.py's count added), the loop, line_mm and
oe_runt at the commit named. The points are the ones `signoff run` makes: each row's corners and
`at` values (signoff's checks/spec.py, `points`). "est." marks a count not measured here, with how
it was estimated. CI wall = count x 12 us on one core; `minutes` (signoff/boodle.toml) is at least
three times the bench's largest.

| bench | point | M evaluations | ngspice runs | CI wall | minutes | run |
|---|---|---|---|---|---|---|
| dcdl_cell | tt / ss / ff | 2.16 / 2.23 / 2.12 | 1 each | 27 s | 5 | signoff sim 08:35 / 08:36 / 08:36 |
| line | tt / ss / ff | 37.6 / 38.9 / 37.1 | 3 each | 7.8 min | 24 | signoff sim 09:48 / 10:12 / 10:12 |
| line_mm | ss / ff | 75.9 / 93.4 | 62 each | 18.7 min | 57 | signoff sim 09:12 / 09:50 (f8ae80a) |
| line_mm | tt | est. 85 | 62 | | | not run here: between ss and ff |
| glitch | ss | 40.6 | 1 | 8.1 min | 27 | signoff sim 09:39 |
| glitch | tt, band 1 | 43.3 | 1 | 8.7 min | | signoff sim 10:03 |
| rx | tt / ss / ff, 2.0 GHz | 0.055 / 0.056 / 0.055 | 1 each | 1 s | 5 | signoff sim 08:36 |
| tctrl | tt, 1.0 / 2.0 GHz | 35.7 / 19.9 | 1 each | 7.1 min | 22 | signoff sim 09:54 / 10:00 |
| tctrl | ss, 1.0 GHz | 36.4 | 1 | 7.3 min | | signoff sim 10:12 |
| tctrl | ss 2.0 GHz, ff 1.0 / 2.0 GHz | est. 19.9, 35.7 / 19.9 | 1 each | | | not run here: tt's (the other benches moved by under 6 % between corners) |
| smp | tt / ss / ff | 13.6 / 14.4 / 14.0 | 10 each | 2.9 min | 9 | signoff sim 08:36 / 08:39 / 08:42 |
| startup | tt / ss / ff | 18.8 / 19.2 / 18.8 | 1 each | 3.8 min | 12 | signoff sim 08:44 / 08:48 / 09:37 |
| obuf | tt / ss / ff, 2.0 GHz | 3.95 / 4.07 / 3.93 | 2 each | 49 s | 5 | signoff sim 09:25 / 09:25 / 09:26 |
| oe_runt | ss | est. 200 | 90 | 40 min | 120 | not run here (its attempt aborted, docs/failures/oe_runt_trtol.md): the decks' sizes, 4128 devices in each of 4 sweep decks (43 cases), 96 in each of 84 bisection runs, 84 in 2 edge runs, times T/500 steps at 2.45 iterations a step (the edge runs' measured rate: 3916 iterations for 1600 steps): 140 + 59 + 0.7 M. signoff sim d3b5906 took 13 minutes with two ngspice at a time |
| replica | tt / ss / ff, 2.0 GHz | 19.3 / 20.3 / 19.8 | 1 each | 4.1 min | 13 | signoff sim 09:26 / 09:30 / 09:33 |
| loop_behav | (no corner) | 0 (behavioural blocks: no N device) | 4 | 22 s (two ngspice at a time) | 5 | signoff sim 10:11 |
| logic_tb | (no corner) | 0 | 0 | 1 s | 5 | signoff sim 09:56 |
| model | ss (tables at 0.665 V and, for R8, band 1 and the path at 0.735 V) | 24.29 | 18 | 4.9 min (+1.7 min of the model in Python) | 20 | signoff sim 14:09 (b7f4d9f) |
| model | tt / ff | 16.60 / 15.87 | 15 each | 3.3 / 3.2 min | | signoff sim 14:17 / 14:13 (b7f4d9f) |
| logic | ss | 18.01 (the tables) | 15 | 3.6 min (+1.5 min of cocotb) | 16 | signoff sim 14:12 (b7f4d9f) |
| logic | tt / ff | est. 16.60 / 15.87 | 15 each | | | not run here: the same `tables.measure` call as the model bench's tables at that corner |
| loop | tt, 1.0 GHz | 194.9 | 1 | 39 min | 139 | signoff sim 09:09 (f8ae80a) |
| loop | tt, 2.0 GHz | 132.5 | 1 | 26 min | | signoff sim 09:44 (f8ae80a) |
| loop | ss, 1.0 GHz | 148.7 | 1 | 30 min | | signoff sim 73adc50 (the merged design; lead's run) |
| loop | ss, 2.0 GHz | 101.6 | 1 | 20 min | | signoff sim 08:52 (ea25705; at ss the deck of f8ae80a) |
| loop | ff, 1.0 GHz | 226.4 | 1 | 45 min | | signoff sim 09:10 (f8ae80a) |
| loop | ff, 2.0 GHz | 176.6 | 1 | 35 min | | signoff sim 73adc50 (the merged design; lead's run) |

### The total

| part | M evaluations | of which measured here |
|---|---|---|
| loop, six runs (tt, ss, ff at 1.0 and 2.0 GHz) | 980 | 980 (six runs; ss 1.0 and ff 2.0 GHz in signoff sim 73adc50) |
| line_mm, three corners | 254 | 169 (ss, ff) |
| oe_runt, ss | 200 | 0 (estimate) |
| tctrl, six runs | 168 | 92 (tt, ss 1.0 GHz) |
| line, three corners | 114 | 114 |
| glitch, two runs | 84 | 84 |
| replica, startup, smp, obuf, dcdl_cell, rx, three corners each | 177 | 177 |
| loop_behav, logic_tb | 0 | 0 |
| **benches that exist now** | **1,978** | |
| `model`, three corners (the tables; at ss also R8's at 0.735 V) | 57 | 57 (b7f4d9f; 90 budgeted before) |
| `logic`, three corners (the tables; cocotb runs no ngspice) | 50 | 18.01 (ss; tt and ff are the model's tables at those corners; 90 budgeted before) |
| **whole run** | **2,085** | limit 1,000 |

**The whole run does not fit 1,000 M.** At 12 us an evaluation it is about 7.0 hours of one core,
3.5 hours of two. The loop alone (981 M) is about the budget; at the loop's earlier
settings it was 1,221 M (sign-off run c137e6d). What each lever gave here: the loop about a fifth
(figures held), line_mm about half (figures held), oe_runt nothing (its attempt aborted), the
model's tables about 0.3 (figures held; 16-18 M a measurement, not the 10 M asked for the loop's
use of them). Levers
not taken, each a decision for the project: a looser test in the loop (trtol 4: 0.59 of
c137e6d, about 720 M for six runs, but ss's phase error moved 0.35 % of T and tt 1.0 GHz failed
`loop_tracks`), fewer loop points than six (the rows ask for tt, ss and ff at both frequencies),
fewer `oe_runt` cases than R2's ±20 ps in 2 ps steps, or a CI machine with more cores.

## What changed, and what the figures did

### loop (benches/loop.py)

The window (85 input cycles) is the least the specification's measurements need, so the cost was
taken out of the steps. Sign-off run c137e6d ran the truncation-error test at trtol 1 (what XSPICE
forces in a deck with A devices) with chgtol=1e-16 and a 3 ps largest step. Now: trtol 2
(`set xtrtol=2`), a 30 ps largest step, and start-up breakpoints every 5 ps over the first 300 ps.
Looser tests cost less and were tried first; each moved a figure or aborted
(docs/failures/loop_cost_trtol.md):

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

### line_mm (benches/line_mm.py, linelib.ramp_points)

Kept: 30 seeded samples a corner and the nominal line, two transients a band and sample, all four
bands, the same measurements. Changed: the truncation-error test acts (chgtol=1e-16) with a 20 ps
largest step, where every step was 2 ps; the supply and the static levels ramp in ten pieces (a
breakpoint every 10 ps), without which the first steps of an acting test failed at 0.24 V
(docs/failures/line_mm_ramp.md); the nominal line's transients are sized by band (1.2 to 3.9 ns
after the first edge, where each was 3.9 ns), and the samples' pass transients run to 1.15 times
the nominal delay at code 31 (1.3 before).

Same seeds, before and after, ff (scratch runs of the bench's decks, build/scratch/lm_base and
lm_new2, 2026-12-21): 6.05 and 6.10 M evaluations a sample before, 3.02 and 3.01 M after (seeds 1
and 2; the nominal line 12.29 M before, 3.42 M after). Every step of every band moved by at most
0.028 LSB (rms 0.004 to 0.013 LSB a band); the samples' largest steps 1.1076 / 1.1279 LSB before,
1.1282 / 1.1271 after; smallest 0.8339 / 0.8856 before, 0.8297 / 0.8874 after.

Whole bench, ss (`signoff sim signoff/boodle.toml line_mm --corner ss`, branch cost at f8ae80a,
09:12): max_step_lsb 1.219, min_step_lsb 0.790, step_sigma_lsb 0.0573, worst sample 26, band 1,
code 10, 30 samples, 75.9 M evaluations in 700 s; before (docs/line.md, "Mismatch", the same cell,
a scratch stand-in of the bench): 1.21, 0.77, 0.057, worst sample 30, band 0, code 21, 37 minutes.
Whole bench, ff (signoff sim 09:50, f8ae80a): max_step_lsb 1.206, min_step_lsb 0.814,
step_sigma_lsb 0.0564, worst sample 30, band 0, code 21, 93.4 M evaluations in 989 s; before
(docs/line.md): 1.20, 0.81, 0.053, worst sample 26, band 1, code 10, 27 minutes; before by count,
from the same seeds' scratch runs: about 194 M (12.3 M for the nominal line and 6.05 to 6.10 M for
each of 30 samples). At both corners the figures stay where they were (largest step within 0.01
LSB, smallest within 0.02 LSB); the count fell to about half.

### oe_runt (unchanged)

An acting test (chgtol=1e-16, 20 ps largest step) aborted the first bisection run at ss, at trtol 7
and at trtol 2 (docs/failures/oe_runt_trtol.md). The bench stays as it was: T/500 steps, 172
cases, two ngspice at a time. Its figures are those of signoff sim d3b5906 (docs/rx_obuf.md:
54.3 % of T, 101.8 % of vdd, 0 of 172 cases bad).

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
2026-12-21). ff's before is docs/model.md's (signoff sim de63c3d for the model's figures,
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
| table, ff (0.1 ps, the bench's log) | as docs/model.md | every entry of docs/model.md's ff row the same to 0.1 ps but line b3 code 29 1328.0 (1328.1), rx 10.90 (10.89), decision 8.31 (8.32); aperture -0.08 | model, ff |
| relock_cycles / relock_unannounced_cycles / r6_phase_error_pct, ff | 26.84 / 6236 / 2.19 (de63c3d) | 26.836 / 6235.9 / 2.1913 | model, ff |
| logic, ss: table_device_evals_m | 25.08 | **18.006** | logic, ss |
| logic, ss: tests, failures, lock, retune, R1, R3, R5, S4 figures | 153, 0; lock 26.4 cycles, 0.8667-0.9616 periods; retune 26.242, T3 25.92; R1 2.047 us, 28.501; R3 26.481 / 25.953; R5 18.19 pclk, 28.5; S4 1000 / 0 / 0 | the same but lock_periods_max 0.9615 | logic, ss |
| logic, ss: r3_model_relock / r3_model_diff_cycles | 26.83 / 0.34882 | 26.83 / 0.34884 | logic, ss |

## Not done

- Counts not measured here (estimated in the table, with how): loop at ss 1.0 GHz and ff 2.0 GHz
  with the new settings, line_mm at tt, tctrl at ss 2.0 GHz and ff, oe_runt. The machine's share (three ngspice at once) and the deadline left no room.
- No `signoff run` of the whole: the lead runs CI.
- oe_runt is not cut (docs/failures/oe_runt_trtol.md); tctrl (168 M), line (114 M), glitch (84 M)
  and replica (59 M) were not looked at for cuts; their `minutes` follow their counts.
- `minutes` for a bench run here at one corner only take that corner's count; a corner that costs
  more than 3 times as much would time out (none seen: corners differ by under 6 %).
- The model's tables (model/tables.py): logic at tt and ff not run after the change (their count is
  the model bench's tables at those corners); R8's 0.735 V line run takes its stop from the bound
  (a period later than it could; the 0.665 V table's band-1 delay would do); not cut further: the
  aperture runs' 450 ps (benches/smp.py's default end), the path's first three cycles
  (benches/replica.py's TCTRL stimulus) and the code-0 run's two warm-up launches.
