# ==================================================================================================
# benches/loop_mm.py: the transistor loop under one seeded mismatch draw
# ==================================================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from common import BenchError, figure, main, run_ngspice  # noqa: E402
import loop  # noqa: E402
import loopdeck  # noqa: E402
import static_mm as S  # noqa: E402

# cells static_mm does not measure: ngspice's agauss, one value per expanded instance
LINE_CELLS = ("ldrv", "dcdl_cell")


def mismatched_netlist(text, k, seed0, sigma_v, line=True):
    """The leaf cells with delvtrand on every device: static_mm's draw K on the blocks it measures,
    agauss on the line's cells (LINE); K < 0 leaves every cell nominal"""
    if k < 0:
        return text
    cells = {c: S.cell_subckt(text, c) for c in S.MEASURED}
    vals = S.draw_values(cells, seed0, k, sigma_v)
    for c in S.MEASURED:
        text = text.replace(cells[c], S.with_delvt(cells[c], c, c, vals[c]))
    for c in LINE_CELLS if line else ():
        sub = S.cell_subckt(text, c)
        drawn = "\n".join(f"{ln} delvtrand={{agauss(0,{sigma_v:g},1)}}" if ln[:1] in "Nn" else ln
                          for ln in sub.splitlines())
        text = text.replace(sub, drawn)
    return text


def seeded(seed):
    """run_ngspice with the draw's .option seed ahead of the header's (ngspice keeps the first)"""
    def run(corner, name, deck, allowed=()):
        title, rest = deck.split("\n", 1)
        return run_ngspice(corner, name, f"{title}\n.option seed={seed}\n{rest}", allowed)
    return run


def body(corner):
    fin = corner.param("fin_ghz", 2.0)
    k = int(corner.param("mm_draw"))          # -1: every cell nominal
    line = bool(corner.param("mm_line", 1))    # 0: the line's cells nominal
    seed0 = int(corner.seed) if corner.seed else 1
    if not corner.netlist:
        raise BenchError("no cell netlist ($SIGNOFF_NETLIST): the loop runs on transistors")
    path = os.path.join(corner.dir, "cells_mm.spice")
    with open(path, "w") as fh:
        fh.write(mismatched_netlist(open(corner.netlist).read(), k, seed0,
                                    corner.vt_sigma_mv * 1e-3, line))
    seed = seed0 * 1000 + k + 1
    loopdeck.run_ngspice = seeded(seed)
    trtol = loop.XTRTOL[corner.process]
    chgtol = loop.CHGTOL[corner.process]
    choice = {b: "tx" for b in loopdeck.BLOCKS}
    waves, stim, info = loopdeck.simulate(corner, fin, choice, "loop", netlist=path,
                                          tmax_ps=loop.TMAX_PS, trtol=trtol,
                                          options=f"{loop.OPTIONS} chgtol={chgtol:g}",
                                          extra=loopdeck.START)
    res = loopdeck.measure(waves, stim, corner.vdd)
    print(f"# draw {k}: " + ("every cell nominal" if k < 0 else
          f"static_mm's values on {', '.join(S.MEASURED)}; "
          + (f"agauss on {', '.join(LINE_CELLS)} with seed {seed}" if line else
             f"{', '.join(LINE_CELLS)} nominal") + f"; sigma {corner.vt_sigma_mv:g} mV"))
    figure("mm_line", int(line))
    figure("mm_draw", k)
    figure("phase_error_signed_pct", res["phase_error_mean_ps"] / (stim.T * 1e12) * 100, "%")
    loopdeck.report(res, info, stim)


if __name__ == "__main__":
    main(body)
