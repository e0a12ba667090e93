# The whole loop aborts at ff: "timestep too small ... cause unrecorded"

**What failed.** The all-transistor loop at ff (0.735 V, -40 C), with rshunt=1e9 for its operating
point (docs/failures/loop_op_ff.md), aborted with "Timestep too small ... cause unrecorded" at a
point that moved with every option tried: 4.85, 5.39, 17.2 or 20.4 ns at 1.0 GHz (3 ps and 2.5 ps
largest steps), 7.2 ns at 2.0 GHz with 2 ps. At tt and ss the same deck runs through.

**What did not fix it.** `xmu=0.45` and `0.40` (a damped trapezoidal rule) and `method=gear` ran
through a 6 ns cut of the deck, and were first taken as the fix, but the full deck with xmu=0.45
still aborted later. Neither did adc_bridge hysteresis, minbreak, itl4=100, reltol 3e-3, other
abstol/vntol, slower dac_bridge edges, linear caps in place of the MOS caps, the devices' thermal
terminal tied to ground, a larger pad RC, KLU, or no operating-point iteration: each only moved
the abort between the same few points. A deck with the logic replaced by DC sources ran 22 ns, which
first pointed at the co-simulation; the co-simulation is incidental.

**Cause.** ngspice's local truncation-error test takes each device's charge tolerance as
reltol × max(|q|, chgtol), with chgtol = 1e-14 C by default. A node of this kit holds 0.1 to 3 fC,
so the floor always wins and the test never shortens a step: in the failing deck 90 % of the
steps were the 3 ps maximum, edges included, and one step moved a node of the replica's receiver
by 0.6 V. At ff and -40 C the edges are fastest and the gain highest; the Newton iterate of the next
step overshoots to where BSIM-CMG (OSDI, with no voltage limiting) returns NaN. A NaN never
converges, no node is blamed ("cause unrecorded"), and every retry at a smaller step starts from the
failed attempt's NaN, down to the least step.

**Fix.** `chgtol=1e-17` makes the truncation-error test act on these charges: on the failing deck
(ff, 1.0 GHz, 22 ns) the steps held at the maximum fell from 91 % to 23 %, the largest swing a step
on the logged nets from 0.56 to 0.16 V, and the deck ran through; the loop's codes and bands were
unchanged and the dl_out edges moved by about 1 ps. It costs 2.3 to 2.6 times the run time, so the
loop bench runs the cheap attempt first and reruns with chgtol=1e-17 only after an abort
(benches/loop.py, ATTEMPTS), counting both attempts' iterations in its cost (design review R13).
Open: at tt and ss the first attempt keeps the inert truncation-error test; its edge error
(about 1 ps on dl_out at ff) is within the static phase error's budget but is not yet measured at
those corners.

**Runs.** Scratch decks of the loop bench at ff, 1.0 GHz, 22 ns, one thread each:
/tmp/boodle-ffh r01-r03 (aborts at 5.39 and 20.4 ns; every BSIM-CMG instance NaN after the
abort), r04 and r05 (chgtol=1e-17: 22 ns, 769 and 788 s; the base deck reached 20.4 ns in about
300 s). Earlier attempts: /tmp/boodle-ff (A, B, D, X45, X40) and /tmp/boodle-ff2. The full ff loop
with the fix: `signoff sim signoff/boodle.toml loop --corner ff --at fin_ghz=F` (datasheet, loop
results).
