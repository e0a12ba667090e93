# ==================================================================================================
# benches/loop.py: the whole loop on transistors, logic co-simulated
# ==================================================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import BenchError, figure, main  # noqa: E402
import agreement  # noqa: E402
import loopdeck  # noqa: E402
from model import tables  # noqa: E402

# The transient's cost levers (see COST above; doc/logic_loop.md, "The loop's simulation settings")
TMAX_PS = 30.0     # largest step: the truncation-error test sets the steps, this only caps them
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
    waves, stim, info = loopdeck.simulate(corner, fin, choice, "loop", netlist=corner.netlist,
                                          tmax_ps=TMAX_PS, trtol=trtol,
                                          options=f"{OPTIONS} chgtol={chgtol:g}",
                                          extra=loopdeck.START)
    res = loopdeck.measure(waves, stim, corner.vdd)
    print(f"tmax_ps = {TMAX_PS:g}")
    print(f"chgtol_c = {chgtol:g}")
    print(f"xtrtol = {trtol:g}")
    loopdeck.report(res, info, stim)
    model_agreement(corner, waves, stim, res)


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
