"""loop: the whole loop on transistors, the logic co-simulated (specification rows lock_cycles,
lock_periods, static_phase_error, power; design review R13 for its run time).

Every analog block is transistors: the leaf cells in $SIGNOFF_NETLIST (rx, tctrl, smp, ldrv,
dcdl_cell, obuf, replica, spine) and the 32-cell line in spice/dcdl.spice, wired by
spice/boodle_core.spice; the bench fails when any of them is missing. The stimulus and every
measurement are loopdeck's (release, acquisition, 11 tracking steps, a phase step of 10 % of T,
8 more steps: 85 input cycles at fin_ghz, default 1.0).

Prints lock_cycles (only when the loop locks; the bench fails when it never does), lock_periods,
phase_error_pct, power_uw, track_failures, each decision's margin, wall_s, sim_iterations,
devices and device_evals_m (iterations x devices / 1e6: the run's cost as a count).
The transient runs with a 3 ps largest step: 4 ps aborted ("timestep too small"); 3 ps took
112 k Newton iterations where 2 ps took 151 k (scratch runs at tt, 1.0 GHz) and keeps more than
150 steps a cycle at 2 GHz. OPTIONS: rshunt=1e9 gives every node a 1 GOhm path to ground, without
which the ff operating point has no solution (docs/failures/loop_op_ff.md; a 0.5 fF node's time
constant through it is 0.5 us, a thousand periods); xmu=0.45 damps the trapezoidal rule slightly.

CHGTOL: ngspice's truncation-error test floors each device's charge at chgtol, 1e-14 C by
default, above the 0.1-3 fC that a node of this kit holds, so with the default the test never
shortens a step; at ff one 3 ps step then moves a node by up to 0.6 V, the Newton iterate lands
where BSIM-CMG returns NaN and the run aborts ("timestep too small", docs/failures/loop_ff_newton.md).
chgtol=1e-16, below the nodes' charges, makes the test act; the ff loop then runs through at both
frequencies (attempt 2 of the former rerun ladder in the CI of 60ce961). The bench runs every
corner with it: a rerun after an abort left an ngspice error in the bench's output, which voids the
run (docs/failures/loop_rerun_void.md). 1e-17 took 3.4 times the default's device evaluations in a
full run at ss, 2.0 GHz. The bench prints `tmax_ps` and `chgtol_c`.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import BenchError, main  # noqa: E402
import loopdeck  # noqa: E402

# largest step 3 ps; chgtol 1e-16 C below this kit's node charges (see CHGTOL above)
TMAX_PS = 3.0
CHGTOL = 1e-16
OPTIONS = f"rshunt=1e9 xmu=0.45 chgtol={CHGTOL:g}"


def body(corner):
    fin = corner.param("fin_ghz", 1.0)
    if not corner.netlist:
        raise BenchError("no cell netlist ($SIGNOFF_NETLIST): the loop bench runs on transistors")
    choice = {b: "tx" for b in loopdeck.BLOCKS}
    waves, stim, info = loopdeck.simulate(corner, fin, choice, "loop", netlist=corner.netlist,
                                          tmax_ps=TMAX_PS, options=OPTIONS)
    res = loopdeck.measure(waves, stim, corner.vdd)
    print(f"tmax_ps = {TMAX_PS}")
    print(f"chgtol_c = {CHGTOL:g}")
    loopdeck.report(res, info, stim)


if __name__ == "__main__":
    main(body)
