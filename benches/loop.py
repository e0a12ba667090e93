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

ATTEMPTS: at ff the first attempt aborts ("timestep too small ... cause unrecorded",
docs/failures/loop_ff_newton.md). ngspice's truncation-error test floors each device's charge at
chgtol, 1e-14 C by default, above the 0.1-3 fC that a node of this kit holds, so the test never
shortens a step; at ff one 3 ps step moves a node by up to 0.6 V and the Newton iterate lands where
BSIM-CMG returns NaN. chgtol=1e-16 makes the test act (scratch decks at ff, 22 ns: 385 s
against about 300 s for 20 ns with the default); 1e-17, the fallback, took 2.6 times the default's
time there and 3.4 times its device evaluations in a full run at ss, 2.0 GHz. The bench runs the
cheap attempt first and, after an abort only, the next; it prints `attempt`, `tmax_ps`
and `chgtol_c` of the run that finished, and counts the iterations of every attempt in
`sim_iterations` and `device_evals_m`.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import BenchError, main  # noqa: E402
import loopdeck  # noqa: E402

BASE = "rshunt=1e9 xmu=0.45"
# (largest step in ps, chgtol in C; None is ngspice's default of 1e-14)
ATTEMPTS = ((3.0, None), (3.0, 1e-16), (3.0, 1e-17))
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
    for n, (tmax, chgtol) in enumerate(ATTEMPTS, 1):
        options = BASE + (f" chgtol={chgtol:g}" if chgtol else "")
        try:
            waves, stim, info = loopdeck.simulate(corner, fin, choice, "loop",
                                                  netlist=corner.netlist, tmax_ps=tmax,
                                                  options=options)
            break
        except BenchError as e:
            if ABORT not in str(e).lower():
                raise
            spent += iterations_in_log(corner, "loop")
            print(f"# attempt {n} ({tmax} ps, {options}) aborted: {e}")
    else:
        raise BenchError(f"the transient aborted in every attempt {ATTEMPTS}")
    info["iterations"] += spent
    res = loopdeck.measure(waves, stim, corner.vdd)
    print(f"attempt = {n}")
    print(f"tmax_ps = {tmax}")
    print(f"chgtol_c = {chgtol or 1e-14:g}")
    loopdeck.report(res, info, stim)


if __name__ == "__main__":
    main(body)
