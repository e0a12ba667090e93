# The whole loop aborts at ff at the first dl_out edge

**What failed.** The all-transistor loop at ff (0.735 V, -40 C), 1.0 GHz. Without help the
operating point fails (docs/failures/loop_op_ff.md). When the transient is started anyway, with
`rshunt=1e9` (the operating point then converges) or with `uic` (no operating point), it aborts
with "Timestep too small ... cause unrecorded" (the Newton iteration diverges at any step) at
4.85 ns, where the first launched edge reaches dl_out: with a 3 ps maximum step, with `itl4=40`,
and at 17.2 ns with 2.5 ps.

**What is known.** A bisection over 7 ns (scratch, cells netlisted at 18:00, rshunt set): the deck
with any one block behavioural still aborted at the dl_out edge (4.81 ns with the behavioural
line, whose edge comes earlier); every block behavioural but RX alone (4 devices) aborted there
too; every block behavioural ran through. Without rshunt, on those cells, the operating point
converged and the all-transistor deck ran through 7 ns, but on the cells netlisted at 18:28 the
operating point fails again and `uic` aborts at 4.85 ns. So the abort follows the first dl_out
edge in every deck that holds a transistor and did not find its own operating point; the
mechanism (the co-simulation's bridge events, a floating node, a regenerative block caught
mid-transition) is not pinned down.

**Fix.** Damp the trapezoidal rule: `.option xmu=0.45` (ngspice's trapezoidal weighting; 0.5 is
the plain rule). On the failing deck (ff, 1.0 GHz, rshunt=1e9, cut at 6 ns): plain trap aborted at
4.85 ns, trap with adc_bridge hysteresis (0.3/0.7 vdd) aborted at the same point, `method=gear` ran
through, and trap with xmu 0.45 and 0.40 ran through (5926 and 6039 transient iterations). The
abort is a numerical one of the undamped trapezoidal rule (the ringing it allows on stiff
nodes at the cold corner), not a circuit fault; the loop bench now runs with xmu=0.45 at every
corner so that all corners share one integration method.

**Run.** /tmp/boodle-logic/bisect (bisect.py, allbehav.py, ab2.py) and /tmp/boodle-logic/mixed/
ff_1.0_3.0_None_rshunt1e9_8tx, ff_1.0_2.5_None_rshunt1e9_8tx, ff_1.0_3.0_None_rshunt1e9_itl440_8tx,
ff_1.0_3.0_None__8tx.
Fix runs: /tmp/boodle-ff (A: plain trap, B: hysteresis, D: gear, X45, X40: xmu), 6 ns each.
