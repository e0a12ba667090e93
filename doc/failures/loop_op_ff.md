# The whole loop had no operating point at ff

**What failed.** The all-transistor loop deck at ff (0.735 V, -40 C), 1.0 GHz, on the cells
netlisted at 17:00: dynamic gmin stepping, true gmin stepping and source stepping all failed, every
node was nan and the transient never started. At tt and ss the same deck found its operating point
after the warning "singular matrix: check node ...nc2#di" (the internal drain node of the line's
band MOS capacitor, whose drain, source and bulk are one net) and gmin stepping.

**Cause.** Nodes whose only DC path is through devices that are off (the MOS capacitors' internal
nodes, nodes between stacked off devices); cold, they leak too little for the Newton iteration.

**Fix.** `rshunt=1e9` in the loop bench, now that the transient's abort has its own fix
(loop_ff_newton: chgtol=1e-17 after a first abort). A 1 GOhm path to ground moves a 0.5 fF dynamic node by under 1 mV
in 500 ps, so it changes no circuit behaviour; a DC path inside each floating cell remains the
better fix and is left open for the cells' owners.

**First try.** `rshunt=1e9` (1 GOhm from every node to ground) gave an operating point, but the
transient then aborted at the first dl_out edge (doc/failures/loop_ff_newton.md), so the option
was dropped. On the cells netlisted at 18:00 the ff operating point converged without it; on those
of 18:28 it fails again. Open: the fix belongs in the cell that floats (a DC path for its node),
not in the deck. loopdeck accepts the operating point's singular-matrix and gmin-stepping notes
only when the last stepping before the transient completed, and never during the transient.

**Run.** Scratch driver with the loop bench's deck: /tmp/boodle-logic/mixed/ff_1.0_3.0_None__8tx
(no operating point), op_rshunt9.sp (converged), /tmp/boodle-logic/bisect (ff without rshunt
ran on the 18:00 cells), /tmp/boodle-logic/mixed/ff_1.0_3.0_None__8tx (18:49, no operating point).
