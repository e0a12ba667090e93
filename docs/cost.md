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
| tctrl | tt, 1.0 / 2.0 GHz | 18.3 / 15.5 | 1 each | 3.7 / 3.1 min | 13 | signoff sim, branch cost-tctrl at 3b59a8e, 14:08 / 14:10 |
| tctrl | ss, 1.0 / 2.0 GHz | 16.2 / 13.5 | 1 each | 3.2 / 2.7 min | | signoff sim, cost-tctrl at 3b59a8e, 14:06 / 14:09 |
| tctrl | ff, 1.0 / 2.0 GHz | 20.1 / 17.3 | 1 each | 4.0 / 3.5 min | | signoff sim, cost-tctrl, the deck of 3b59a8e, 14:04 / 14:01 |
| smp | tt / ss / ff | 13.6 / 14.4 / 14.0 | 10 each | 2.9 min | 9 | signoff sim 08:36 / 08:39 / 08:42 |
| startup | tt / ss / ff | 18.8 / 19.2 / 18.8 | 1 each | 3.8 min | 12 | signoff sim 08:44 / 08:48 / 09:37 |
| obuf | tt / ss / ff, 2.0 GHz | 3.95 / 4.07 / 3.93 | 2 each | 49 s | 5 | signoff sim 09:25 / 09:25 / 09:26 |
| oe_runt | ss | est. 200 | 90 | 40 min | 120 | not run here (its attempt aborted, docs/failures/oe_runt_trtol.md): the decks' sizes, 4128 devices in each of 4 sweep decks (43 cases), 96 in each of 84 bisection runs, 84 in 2 edge runs, times T/500 steps at 2.45 iterations a step (the edge runs' measured rate: 3916 iterations for 1600 steps): 140 + 59 + 0.7 M. signoff sim d3b5906 took 13 minutes with two ngspice at a time |
| replica | tt / ss / ff, 2.0 GHz | 19.3 / 20.3 / 19.8 | 1 each | 4.1 min | 13 | signoff sim 09:26 / 09:30 / 09:33 |
| loop_behav | (no corner) | 0 (behavioural blocks: no N device) | 4 | 22 s (two ngspice at a time) | 5 | signoff sim 10:11 |
| logic_tb | (no corner) | 0 | 0 | 1 s | 5 | signoff sim 09:56 |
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
| tctrl, six runs | 101 | 101 (six runs, branch cost-tctrl; about 370 before, section "tctrl") |
| line, three corners | 114 | 114 |
| glitch, two runs | 84 | 84 |
| replica, startup, smp, obuf, dcdl_cell, rx, three corners each | 177 | 177 |
| loop_behav, logic_tb | 0 | 0 |
| **benches that exist now** | **1,978** | |
| budget: `model` at 3 corners, 30 M each | 90 | |
| budget: `logic` at 3 corners, 30 M each (cocotb against the Python model: no ngspice is expected, the budget is kept as asked) | 90 | |
| **whole run** | **2,158** | limit 1,000 |

**The whole run does not fit 1,000 M.** At 12 us an evaluation it is about 7.2 hours of one core,
3.6 hours of two. The loop alone (981 M) is about the budget; at the loop's earlier
settings it was 1,221 M (sign-off run c137e6d). What each lever gave here: the loop about a fifth
(figures held), line_mm about half (figures held), oe_runt nothing (its attempt aborted). Levers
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

### tctrl (benches/tctrl.py)

**Before.** The bench at this branch's base (51245c2: 147 cycles, every step 1 ps with ngspice's
default chgtol, under which the truncation-error test never acts) cost 79.8 / 44.3 M at ss and
79.0 / 43.5 M at tt (1.0 / 2.0 GHz), about 370 M for the six runs with ff taken as tt (not run).
The table's former 168 M (tt 35.7 / 19.9, ss 36.4 M) was measured on the bench before the held
flush (three retunes, fewer cycles; docs/failures/tctrl_retune_row_held.md) and no longer held.

**What changed** (the bench's docstring, COST; plan()):
- The steps: chgtol=1e-16 (below the 0.1-3 fC of this kit's nodes, so the test acts), trtol 1
  (the tightest test), at most 10 ps a step. Looser tests aborted (trtol 2 and 7, chgtol 3e-16
  and 1e-15), and so did a 100 ps cap at trtol 1 (ss 1.0 GHz ran at 12.5 M, ff 2.0 GHz aborted at
  10.5 ns), so the margin is small (docs/failures/tctrl_cost_steps.md). A 5 ps cap (d54c308,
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
| ff, 1.0 GHz | before (docs/tctrl_smp.md, c2ab903) | not counted | 9.11 | -0.14 | 25.1 | 14.3 | 0 | 0 |
| ff, 1.0 GHz | after (3b59a8e's deck) | **20.08** | 9.055 | -0.141 | 25.003 | 14.313 | 0 | 0 |
| ff, 2.0 GHz | before (docs/tctrl_smp.md, c2ab903) | not counted | 9.11 | -0.15 | 25.1 | 28.5 | 0 | 0 |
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
+1.80, 47.3 and 22.8 in docs/tctrl_smp.md (c2ab903).

**Count.** 101 M for the six runs (16.2 + 13.5 + 18.3 + 15.5 + 20.1 + 17.3) against about 370 M,
the largest 20.1 M (ff, 1.0 GHz: 4.0 minutes of one core at 12 us): `minutes` 13. This is twice
the 50 M asked. With the 5 ps cap, 65 % (ss 1.0 GHz) and 40 % (tt 2.0 GHz) of the points were
quiet steps at the cap; the rest follow the transitions after each ck edge at the tightest test.
Longer caps and looser tests are what would take it further, and each aborted a run (the failure
note); the sequence keeps every case a row judges, the two retunes held 20 cycles (42 of its 111
cycles) included. Not taken: fewer tracking steps (power over 2 or 3 of them would read 0.3 to
0.4 % above the 5 steps' average, estimated from the per-step averages of the tt runs at 5 ps),
an earlier release (2 cycles).

### oe_runt (unchanged)

An acting test (chgtol=1e-16, 20 ps largest step) aborted the first bisection run at ss, at trtol 7
and at trtol 2 (docs/failures/oe_runt_trtol.md). The bench stays as it was: T/500 steps, 172
cases, two ngspice at a time. Its figures are those of signoff sim d3b5906 (docs/rx_obuf.md:
54.3 % of T, 101.8 % of vdd, 0 of 172 cases bad).

## Not done

- Counts not measured here (estimated in the table, with how): loop at ss 1.0 GHz and ff 2.0 GHz
  with the new settings, line_mm at tt, oe_runt. The machine's share (three ngspice at once) and the deadline left no room.
- No `signoff run` of the whole: the lead runs CI.
- oe_runt is not cut (docs/failures/oe_runt_trtol.md); line (114 M), glitch (84 M)
  and replica (59 M) were not looked at for cuts; their `minutes` follow their counts.
- `minutes` for a bench run here at one corner only take that corner's count; a corner that costs
  more than 3 times as much would time out (none seen: corners differ by under 6 %).
