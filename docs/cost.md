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
| dcdl_cell | tt / ss / ff | 1.52 / 1.66 / 1.43 | 1 each | 20 s | 5 | signoff sim d59e972 (branch cost-line) |
| line | tt / ss / ff | 16.68 / 20.39 / 14.63 | 3 each | 4.1 min | 13 | signoff sim b4261fb (branch cost-line) |
| line_mm | ss / ff | 58.19 / 76.25 | 62 each | 15.3 min | 46 | signoff sim b4261fb (branch cost-line) |
| line_mm | tt | 67.65 | 62 | | | signoff sim b4261fb (branch cost-line) |
| glitch | ss | 26.22 | 1 | 5.2 min | 18 | signoff sim 377802f (branch cost-line) |
| glitch | tt, band 1 | 29.58 | 1 | 5.9 min | | signoff sim 377802f (branch cost-line) |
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
| line_mm, three corners | 202 | 202 (branch cost-line; 254 before, of which 85 estimated) |
| oe_runt, ss | 200 | 0 (estimate) |
| tctrl, six runs | 168 | 92 (tt, ss 1.0 GHz) |
| line, three corners | 52 | 52 (branch cost-line; 114 before) |
| glitch, two runs | 56 | 56 (branch cost-line; 84 before) |
| replica, startup, smp, obuf, dcdl_cell, rx, three corners each | 176 | 176 (dcdl_cell 4.6, was 6.5: branch cost-line) |
| loop_behav, logic_tb | 0 | 0 |
| **benches that exist now** | **1,833** | |
| budget: `model` at 3 corners, 30 M each | 90 | |
| budget: `logic` at 3 corners, 30 M each (cocotb against the Python model: no ngspice is expected, the budget is kept as asked) | 90 | |
| **whole run** | **2,013** | limit 1,000 |

**The whole run does not fit 1,000 M.** At 12 us an evaluation it is about 6.7 hours of one core,
3.4 hours of two. The loop alone (981 M) is about the budget; at the loop's earlier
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
  saved nothing (the clears between edges cost what the ramps did; docs/failures/
  line_mm_one_transient.md). Taken: a static start instead of the supply's ramp (15 %), and pass
  transients that stop past their last crossing (4 %).
- line: A's and B's delays are judged to 1 ps (b3_c24_ps is 1973 ps at ss) and 0.2 % of T; their
  fixed 1 ps steps are the accuracy the figures were made with. An acting test at chgtol 1e-16
  lengthens a line's delay by 3 %, at 1e-17 by 0.7 % (docs/failures/glitch_step_control.md), 2 ps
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
edges) cost as much as eight and was not taken (docs/failures/line_mm_one_transient.md). Then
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
before (docs/line.md's tt row, 1.21 and 0.79, came from 2 ps steps and a ramp: not compared).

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
line_codes.csv are gone (plot_tuning reads `delay_rise` only). An acting test was not tried for A
and B: on the glitch bench's line, at line_mm's chgtol, it lengthened the line's delay by 3 %
(docs/failures/glitch_step_control.md). A's cost follows the corner's delays (fixed steps).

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
line's delay by 10 ps: docs/failures/glitch_step_control.md); the supply and the static levels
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

An acting test (chgtol=1e-16, 20 ps largest step) aborted the first bisection run at ss, at trtol 7
and at trtol 2 (docs/failures/oe_runt_trtol.md). The bench stays as it was: T/500 steps, 172
cases, two ngspice at a time. Its figures are those of signoff sim d3b5906 (docs/rx_obuf.md:
54.3 % of T, 101.8 % of vdd, 0 of 172 cases bad).

## Not done

- Counts not measured here (estimated in the table, with how): loop at ss 1.0 GHz and ff 2.0 GHz
  with the new settings, tctrl at ss 2.0 GHz and ff, oe_runt. The machine's share (three ngspice at once) and the deadline left no room.
- No `signoff run` of the whole: the lead runs CI.
- oe_runt is not cut (docs/failures/oe_runt_trtol.md); tctrl (168 M) and replica (59 M) were not
  looked at for cuts; their `minutes` follow their counts. line, glitch and dcdl_cell: see their
  sections (branch cost-line).
- The line's benches (branch cost-line) went from 459 M to 314 M over their runs, not to the
  120 M asked: see "The line's benches" above.
- `minutes` for a bench run here at one corner only take that corner's count; a corner that costs
  more than 3 times as much would time out (none seen: corners differ by under 6 %).
