# The whole loop aborts at ff: "timestep too small ... cause unrecorded"

**What failed.** The all-transistor loop at ff (0.735 V, -40 C), with rshunt=1e9 for its operating
point (doc/failures/loop_op_ff.md), aborted with "Timestep too small ... cause unrecorded" at a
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

**Fix.** Make the truncation-error test act on these charges with a smaller chgtol. On the
failing deck (ff, 1.0 GHz, 22 ns) chgtol=1e-17 cut the steps held at the maximum from 91 % to 23 %
and the largest swing a step on the logged nets from 0.56 to 0.16 V (1e-16: 40 %, 0.27 V); both
ran through, 1e-16 in 385 s and 1e-17 in 788 s, where the default reached 20.4 ns in about 300 s.
The loop's codes and bands were unchanged and the dl_out edges moved by about 1 ps. The loop bench
runs the cheap attempt first and reruns after an abort only, first with chgtol=1e-16, then with
1e-17 (benches/loop.py, ATTEMPTS), counting every attempt's iterations in its cost. The whole ff
loop then locks: 26.18 cycles, 1.006 periods, 0.55 % phase error at 1.0 GHz (2254 s); 26.37
cycles, 0.987 periods, 1.24 % at 2.0 GHz (1812 s), the second attempt in both. Its cost, 335 M and
263 M device evaluations, is over the 125 M of design review R13's row, which stays on the pending
list at ff.

**What the default costs in accuracy at tt and ss.** The first attempt, kept at tt and ss for its
cost, has the inert test. Full runs with chgtol=1e-17 from the start moved the figures by little:
tt 1.0 GHz lock 26.191 cycles against 26.19, phase error 1.79 % against 1.88 %, at 415 M
evaluations and 3534 s; ss 2.0 GHz lock 26.408 against 26.407, phase error 2.30 % against 2.07 %,
at 217 M evaluations against 64 M.

**Runs.** Scratch decks of the loop bench at ff, 1.0 GHz, 22 ns, one thread each:
/tmp/boodle-ffh r01-r03 (aborts at 5.39 and 20.4 ns; every BSIM-CMG instance NaN after the
abort), r04 and r05 (chgtol=1e-17: 22 ns, 769 and 788 s; the base deck reached 20.4 ns in about
300 s). Earlier attempts: /tmp/boodle-ff (A, B, D, X45, X40) and /tmp/boodle-ff2. r07 and r08: chgtol=1e-16 at 1.0 GHz (3 ps, 385 s) and
2.0 GHz (2 ps, 785 s). The full loops: `signoff sim signoff/boodle.toml loop --corner C --at
fin_ghz=F` on clean clones with the bench's ladder (ff, both frequencies) and with chgtol=1e-17 from
the start (tt 1.0 GHz, ss 2.0 GHz, scratch edits of ATTEMPTS), 2026-12-20; the datasheet's loop
results list them.

**Later.** The rerun after an abort left ngspice's abort in the bench's output, which voids the
run; the loop bench now runs chgtol=1e-16 from the start at every corner (failure note
loop_rerun_void; sign-off run c137e6d: ff 26.18 / 26.37 cycles at 285.8 / 230.1 M evaluations).
