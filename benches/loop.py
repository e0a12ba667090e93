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
The transient's largest step is the first of TMAX_PS that runs through: 4 ps aborted ("timestep
too small"); 3 ps took 112 k Newton iterations where 2 ps took 151 k (3.5 and 3.3 a timepoint, on
32 k and 46 k timepoints; scratch runs at tt, 1.0 GHz) and keeps more than 150 steps a cycle at
2 GHz. At ff the 3 ps transient aborted ("timestep too small ... cause unrecorded") at a point
that moved with every option tried (docs/failures/loop_ff_newton.md), while 2 ps ran through: an
abort is therefore rerun at the next, finer step, and the bench prints `tmax_ps` (the step that
ran) and counts the iterations of every attempt in `sim_iterations` and `device_evals_m`.
OPTIONS: rshunt=1e9 gives every node a 1 GOhm path to ground, without which the ff operating
point has no solution (docs/failures/loop_op_ff.md; a 0.5 fF node's time constant through it is
0.5 us, a thousand periods); xmu=0.45 damps the trapezoidal rule slightly (docs/failures/
loop_ff_newton.md).
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import BenchError, main  # noqa: E402
import loopdeck  # noqa: E402

TMAX_PS = (3.0, 2.0, 1.5)
OPTIONS = "rshunt=1e9 xmu=0.45"
ABORT = "timestep too small"


def iterations_in_log(corner, name):
    """Transient iterations an aborted run spent, from its log (ngspice prints them on abort)."""
    path = os.path.join(corner.dir, name + ".log")
    m = re.search(r"Transient iterations\s*=\s*(\d+)", open(path, errors="replace").read())
    if not m:
        raise BenchError(f"{path}: an aborted run without its iteration count")
    return int(m.group(1))


def body(corner):
    fin = corner.param("fin_ghz", 1.0)
    if not corner.netlist:
        raise BenchError("no cell netlist ($SIGNOFF_NETLIST): the loop bench runs on transistors")
    choice = {b: "tx" for b in loopdeck.BLOCKS}
    spent = 0
    for tmax in TMAX_PS:
        try:
            waves, stim, info = loopdeck.simulate(corner, fin, choice, "loop",
                                                  netlist=corner.netlist, tmax_ps=tmax,
                                                  options=OPTIONS)
            break
        except BenchError as e:
            if ABORT not in str(e).lower():
                raise
            spent += iterations_in_log(corner, "loop")
            print(f"# the transient aborted at a {tmax} ps maximum step: {e}")
    else:
        raise BenchError(f"the transient aborted at every maximum step {TMAX_PS} ps")
    info["iterations"] += spent
    res = loopdeck.measure(waves, stim, corner.vdd)
    print(f"tmax_ps = {tmax}")
    loopdeck.report(res, info, stim)


if __name__ == "__main__":
    main(body)
