# The model's line runs move with a longer step: the largest step stays 2 ps

**What failed.** To cut the cost of the model's tables (model/tables.py, design review R13), band
0's line run at ss was run with ngspice's truncation-error test acting (`chgtol=1e-16`, trtol 7,
the supply ramped in ten pieces so that the start-up does not abort) and a longer largest step.
Scratch runs of `tables.line_deck(corner, 0)` at ss (build/scratch/ss1, branch cost-model at
b7247fa's parent, 2026-12-21 13:25), against the base's run (signoff sim model at ss, 51245c2):

| setting | iterations | code 31 (ps) | replica (ps) | entry0 (ps) |
|---|---|---|---|---|
| base: test inert, 2 ps largest step | 4983 | 588.87 | 92.50 | 31.85 |
| test acting, 2 ps | 5011 | 588.86 | 92.50 | 31.85 |
| test acting, 4 ps | 3147 | 594.57 (+5.70) | 93.74 (+1.24) | 32.05 |
| test acting, 10 ps | 3247 | 598.10 (+9.23) | 93.90 (+1.40) | 32.58 |
| the first run without the ramp's pieces, 10 ps | aborted at 84 ps | | | |

**Cause.** At 2 ps the test already allows every step (5011 iterations against 4983): the cap is
the largest step. The line's delays are not converged in the step (doc/model.md: 1 ps gives 2.2 ps
less than 2 ps at code 31, tt), so any longer step moves every code by ps, far beyond the 0.5 ps
that the table may move. A run with the clock running has an edge in the line at every instant,
so there is no quiet stretch for a longer step to gain on either.

**Fix.** The largest step stays 2 ps with the test inert. The line's cost was cut by time instead
(each band's run stops at its measured launch's fb; code 0 in one run for all bands) and by
Newton's tolerances (reltol 2e-3, abstol 1e-9, vntol 1e-5: 4401 iterations, code 31 within
0.03 ps). doc/model.md, "Cost".

**Two more attempts, at ff.** (1) The input path (`mpath`, 234 devices) at a 2 ps step instead of
1 ps: 5836 against about 11000 iterations at ss, every delay within 0.17 ps there, but at ff it
aborted ("Timestep too small; time = 2.155e-09 ... trouble with node pad"; scratch runs of
`tables.path_deck` at ff, build/scratch/ff3, 2026-12-21 13:52, with and without the looser Newton
tolerances; at 1 ps it ran both ways). The path runs at 1 ps. (2) The line runs first stopped
themselves with three pauses of ngspice's `stop when` and `resume` between them (signoff sim
model at ss and tt, 46c1feb): each `resume` restarts the step (ngspice sets the run up again:
"Doing analysis at TEMP" in the log), which moved delays measured across a pause, the replica
by up to 0.26 ps at tt (band 0: the second pause fell 2 ps before the measured launch left the
line), and at ff band 3 aborted 180 ps after a resume ("Timestep too small; time = 2.781e-09 ...
trouble with node xdrv.mid", signoff sim model at ff, 46c1feb). The runs now stop once, at a
time estimated from band 0's measured delay (model/tables.py, line_plan), and are never resumed.
A single `stop when time > x when v(fb) > ...` then still moved the replica delay, by up to 0.17 ps
at tt (band 1: 70.69 against 70.87 ps; signoff sim model at tt, f950620): ngspice puts a
breakpoint at x, where the step restarts (the data show steps of 0.095, 0.19, 0.38 ps ... after
x), 0.1 ns before the measured launch left the line. The time is now read from a node of its own
(`Bt_now t_now 0 V = time * 1e9`, no device, no breakpoint) and the stop is `v(t_now) > x`:
band 1 at tt gave 70.854 ps, the value of a run that does not stop (scratch run, b7f4d9f).

**At ff: the line runs' largest step 1 ps (design review U10; pending `model_ff_step_fragile`).**
With OBUF's duty-balanced gate back (ec52c7c), `signoff sim signoff/boodle.toml model --corner ff
-j 1` aborted in `mcode0` ("Timestep too small; time = 3.12e-09, timestep = 2.5e-24: trouble with
node xl.x0.x"; the four `mline` runs ran). The step that fails is cut to 2.5e-24 s and Newton
still does not converge: the run lands on a state from which no step goes on, and where it lands
depends on where the 2 ps points fall, hence the chance in obuf_duty_skew.md. Scratch runs of that
mcode0 deck (2026-12-22, /tmp/obuf/s1), one setting changed each:

| setting | result |
|---|---|
| as built: trap, 2 ps, reltol 2e-3, abstol 1e-9, vntol 1e-5 | aborted at 3.12 ns (xl.x0.x), 6088 iterations |
| ngspice's default Newton tolerances | aborted at 3.12 ns (xdrv.mid) |
| itl4=40 (Newton's limit a step) | aborted at 3.12 ns, the same 6088 iterations |
| trap damped, xmu 0.49 / 0.45 | aborted sooner: 2.445 ns / 1.108 ns (xdrv.mid); band 0's mline0 aborted at 0.686 ns with 0.45 |
| gear, 2 ps | ran (4856 iterations), but band 0's code 31 at 334.86 ps against trap's 329.67 (2 ps) and 326.90 (1 ps): gear's damping moves the delays by 5 ps |
| trap, 1 ps | ran |

**Fix.** The line runs (`mline<b>`, `mcode0`) take a 1 ps largest step at ff, 2 ps at tt and ss
(`tables.line_tmax`). ff's edges are about 0.65 times ss's (`D31_SCALE`), so 1 ps at ff is a finer
step against the edges than ss's 2 ps; 2 ps at ff was the coarsest of the three. Margin, on the
final cells (OBUF 956ffb3's gate, the spine stand-in's pre-drivers at 9 P fins): the ff table decks
of `signoff sim ... model --corner ff` at 8c9fe2f rerun on scratch copies of its cells with OBUF's
gate NMOS (in + en) at the sizes that aborted before, and band 0 and code 0 at 0.5 ps (/tmp/obuf/var,
2026-12-22 04:20-04:36):

| OBUF gate NMOS, step | runs | band 0 code 31 | band 3 code 31 | replica b0 | OBUF b0 / b3 | spine b0 | iterations |
|---|---|---|---|---|---|---|---|
| 20 + 28 (as built), 1 ps | 5 of 5 ran | 326.90 | 1417.36 | 51.15 | 11.54 / 14.21 | 21.58 | 33970 |
| 16 + 28, 1 ps | 5 of 5 ran | 326.72 | 1417.15 | 51.06 | 12.09 / 16.05 | 21.61 | 33950 |
| 20 + 24, 1 ps | 5 of 5 ran | 326.90 | 1417.36 | 51.15 | 11.77 / 14.69 | 21.60 | 33968 |
| 20 + 32, 1 ps | 5 of 5 ran | 326.90 | 1417.36 | 51.15 | 11.36 / 13.86 | 21.57 | 33967 |
| 20 + 28, 0.5 ps (mline0, mcode0) | 2 of 2 ran | 326.17 | | 50.94 | 11.51 / 14.21 | 21.50 | 23367 |

Every variant runs and its figures move smoothly with OBUF's sizes (OBUF's own delay only; the line
within 0.2 ps); 0.5 ps moves code 31 by 0.73 ps (0.2 %), the replica by 0.21 ps and OBUF and the
spine by 0.08 ps or less, where 2 ps moved code 31 by 2.8 ps. The model bench at ff: every row met,
24.95 M evaluations (15.87 M at 2 ps; `model_cost` 32 M), `signoff sim signoff/boodle.toml model
--corner ff -j 1` at 8c9fe2f. tt and ss keep 2 ps, so their cost is unchanged.
