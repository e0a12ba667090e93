"""loop: the whole loop on transistors, the logic co-simulated (specification rows lock_cycles,
lock_periods, static_phase_error, power; design review R13 for its run time).

Every analog block is transistors: the leaf cells in $SIGNOFF_NETLIST (rx, tctrl, smp, ldrv,
dcdl_cell, obuf, replica, spine) and the 32-cell line in spice/dcdl.spice, wired by
spice/boodle_core.spice; the bench fails when any of them is missing. The stimulus and every
measurement are loopdeck's (release, acquisition, 11 tracking steps, a phase step of 10 % of T,
8 more steps: 85 input cycles at fin_ghz, default 1.0), the least the specification's
measurements need.

Prints lock_cycles (only when the loop locks; the bench fails when it never does), lock_periods,
phase_error_pct, power_uw, track_failures, each decision's margin, wall_s, sim_iterations
(transient), devices, the settings below, and, through common.main, device_evals_m (all the run's
Newton iterations x the deck's 1082 BSIM-CMG instances / 1e6, and the model table's runs: design
review R13's count, row r13_loop_cost) and ngspice_runs.

Then model_error_pct (specification; design review R12; benches/agreement.py): this corner's
table measured with the clock running (model/tables.py, the band the loop tracks in), the model
started from the transistor state at the phase step (band, code, the dither's phase), the same
stimulus, the rms over the 8 decisions after the step of the margins' difference in % of the
step; both decision sequences side by side; the step moved within one LSB in the model in 8
positions, model_error_sweep_worst_pct and model_error_sweep_best_pct; model_table_evals_m.

OPTIONS: rshunt=1e9 gives every node a 1 GOhm path to ground, without which the ff operating
point has no solution (doc/failures/loop_op_ff.md; a 0.5 fF node's time constant through it is
0.5 us, a thousand periods); xmu=0.45 damps the trapezoidal rule slightly.

COST (doc/logic_loop.md, "The loop's simulation settings"; doc/cost.md). The run's cost is
its Newton iterations, and those follow ngspice's truncation-error test:
  - chgtol=1e-16 at every corner. The test floors each device's charge at chgtol, 1e-14 C by
    default, above the 0.1-3 fC that a node of this kit holds, so with the default the test never
    shortens a step; at ff a 3 ps step then moves a node by up to 0.6 V, the Newton iterate lands
    where BSIM-CMG returns NaN and the run aborts (doc/failures/loop_ff_newton.md). 1e-16 makes the
    test act on every node. 3e-16 at tt and ff (0.76 and 0.72 of the cost) held every judged
    figure at 1.0 and 2.0 GHz, but design review U10 found the ff loop aborting with it at about
    half of the off-grid frequencies tried, and 5e-16 had aborted at tt and ff on the grid: 3e-16
    was at the edge. `make offgrid` runs five off-grid frequencies a corner
    (doc/failures/loop_offgrid_abort.md; doc/failures/loop_cost_trtol.md, "chgtol"). Counts at
    1e-16, 1.0 / 2.0 GHz: tt 196.1 / 133.0 M, ss 148.7 / 100.9 M, ff 229.5 / 176.6 M; off the
    grid at ff 189.8 to 216.0 M (doc/cost.md, loop).
  - trtol 2 (set xtrtol=2). XSPICE forces trtol to 1 in any deck with A devices, the tightest test,
    which doubled the iterations (sign-off run c137e6d: 285.8 M at ff, 1.0 GHz). Looser tests cost
    less but moved the figures (trtol 4: ss 2.0 GHz phase error 1.91 % against 2.26 %; tt 1.0 GHz
    four tracking failures at a code within 1 ps of the period), and 7 (ngspice's default) aborted
    at ff in its first 5 ns (doc/failures/loop_cost_trtol.md).
  - a largest step of 30 ps: the test sets the steps; the cap only bounds the quiet stretches.
  - start-up breakpoints (loopdeck.START): every 5 ps over the first 300 ps, without which tt, whose
    operating point ends in source stepping, aborted 80 ps in with trtol 3 or 4 (2 ran through
    its start without them; they stay as margin).
A rerun after an abort is not allowed: it leaves an ngspice error in the bench's output, which
voids the run (doc/failures/loop_rerun_void.md); an abort is an error of the bench.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import BenchError, crossings, figure, main  # noqa: E402
import agreement  # noqa: E402
import loopdeck  # noqa: E402
from model import tables  # noqa: E402

# The transient's cost levers (see COST above; doc/logic_loop.md, "The loop's simulation settings")
TMAX_PS = 30.0     # largest step: the truncation-error test sets the steps, this only caps them
# largest step with `--at src_edge_ps`: at 30 ps a 60 ps edge aborted at tt and ss (a 15 ps step
# across the pad's falling edge; doc/failures/u9_input_edge.md); 10 ps ran through at tt
TMAX_EDGE_PS = 5.0
# C, the charge floor of the truncation-error test, below this kit's 0.1-3 fC node charges so
# that the test acts on every node (COST above). 1e-16 at every corner: 3e-16 at ff aborted at
# off-grid frequencies (design review U10; doc/failures/loop_offgrid_abort.md). `--at chgtol=C`
# sets another value for a margin run; signoff run never sets it.
CHGTOL = {"tt": 1e-16, "ss": 1e-16, "ff": 1e-16}
# trtol, which XSPICE forces to 1 in a deck with A devices, restored to 2 by ngspice's xtrtol.
# Looser tests cost less but move the figures: with 4, ss at 2.0 GHz read 1.91 % phase error
# against 2.26 % at trtol 1, and tt at 1.0 GHz locked a code higher, at a code whose margin
# (about 1 ps) SMP judged against its sign four times (doc/failures/loop_cost_trtol.md); 7,
# ngspice's default, aborted at ff in the first 5 ns and at tt 0.13 ns in.
XTRTOL = {"tt": 2, "ss": 2, "ff": 2}
OPTIONS = "rshunt=1e9 xmu=0.45"


def body(corner):
    fin = corner.param("fin_ghz", 1.0)
    if not corner.netlist:
        raise BenchError("no cell netlist ($SIGNOFF_NETLIST): the loop bench runs on transistors")
    choice = {b: "tx" for b in loopdeck.BLOCKS}
    if corner.process not in XTRTOL:
        raise BenchError(f"no trtol set for process {corner.process} (benches/loop.py, XTRTOL)")
    trtol = XTRTOL[corner.process]
    if corner.process not in CHGTOL:
        raise BenchError(f"no chgtol set for process {corner.process} (benches/loop.py, CHGTOL)")
    chgtol = corner.param("chgtol", CHGTOL[corner.process])
    stim = input_edge(corner, fin)
    tmax = TMAX_EDGE_PS if corner.param("src_edge_ps", 0.0) else TMAX_PS
    waves, stim, info = loopdeck.simulate(corner, fin, choice, "loop", netlist=corner.netlist,
                                          tmax_ps=tmax, trtol=trtol,
                                          options=f"{OPTIONS} chgtol={chgtol:g}",
                                          extra=loopdeck.START, stim=stim)
    res = loopdeck.measure(waves, stim, corner.vdd)
    print(f"tmax_ps = {tmax:g}")
    print(f"chgtol_c = {chgtol:g}")
    print(f"xtrtol = {trtol:g}")
    print(f"src_ramp_ps = {stim.src_edge * 1e12:.4g}")
    loopdeck.report(res, info, stim)
    pad_edges(waves, res, corner.vdd)
    model_agreement(corner, waves, stim, res)


def input_edge(corner, fin):
    """The stimulus; `--at src_edge_ps=E` sets the pad's 20-80 % edge (default: loopdeck.SRC_EDGE
    at the source, 0-100 %)."""
    stim = loopdeck.Stimulus(fin, corner.vdd)
    edge = corner.param("src_edge_ps", 0.0)
    if edge:
        tau = loopdeck.PAD_R * corner.r_spread * (loopdeck.PAD_C + corner.wire_ff * 1e-15) \
            * corner.c_spread
        stim.src_edge = loopdeck.source_ramp(edge * 1e-12, tau)
        if stim.src_edge > stim.T / 4:
            raise BenchError(f"a {stim.src_edge * 1e12:.1f} ps source ramp leaves no flat top "
                             f"at {fin} GHz")
    return stim


def pad_edges(waves, res, vdd):
    """pad_edge_ps / pad_edge_fall_ps: 20-80 % at the pad (RX's input), mean over the window."""
    w0, w1 = res["window"][:2]
    t, v = waves["pad"]
    out = {}
    for edge, a, b in (("rise", 0.2, 0.8), ("fall", 0.8, 0.2)):
        ta = crossings(t, v, a * vdd, edge)
        tb = crossings(t, v, b * vdd, edge)
        ta = ta[(ta >= w0) & (ta < w1)]
        d = [tb[tb > x][0] - x for x in ta if len(tb[tb > x])]
        if len(d) < 10:
            raise BenchError(f"pad: {len(d)} {edge} edges measured in the window")
        out[edge] = float(np.mean(d))
    figure("pad_edge_ps", out["rise"] * 1e12, "ps")
    figure("pad_edge_fall_ps", out["fall"] * 1e12, "ps")


def model_agreement(corner, waves, stim, res):
    """`model_error_pct` (benches/agreement.py): the model from the transistor state at the
    phase step, on this corner's table, against the 8 transistor decisions after it; R12's sweep
    of the step within one LSB.

    The table is measured here (nothing is cached) for the one band the loop tracks in: tracking
    moves the code by one within the band and never leaves it, so the other bands' line runs
    would add evaluations that no decision reads. Its runs count into device_evals_m."""
    after = res["after_step"]
    track = [s for s in res["decisions"] if s["n"] > res["verify_step"] and s["t_dec"] is not None]
    if len(after) < agreement.N_DECISIONS:
        raise BenchError(f"{len(after)} tracking decisions after the phase step, expected "
                         f"{agreement.N_DECISIONS}")
    band = after[0]["band"]
    tab = tables.measure(corner, bands=[band])
    figure("model_table_evals_m", tab["device_evals"] / 1e6, "M")
    last, run = agreement.dither_phase(track, track.index(after[0]))
    tx = agreement.tx_decisions(after[:agreement.N_DECISIONS], waves, stim, corner.vdd)
    T = stim.T * 1e12
    step = loopdeck.PHASE_STEP * T
    agreement.compare("", tab, T, tx, step, last, run, step_ps=step, sweep=8)


if __name__ == "__main__":
    main(body)
