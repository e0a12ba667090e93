# ==================================================================================================
# benches/loop.py: the whole loop on transistors, logic co-simulated
# ==================================================================================================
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
