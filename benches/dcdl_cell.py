# ==================================================================================================
# benches/dcdl_cell.py: the line cell's pass and entry delays
# ==================================================================================================
import os

import numpy as np

from common import STOP_NOTE, BenchError, figure, main, read_wrdata, run_ngspice
from linelib import (CLOCK_DRIVER, T_SETTLE, TMAX_LINE_ONLY, band_alter, band_sources,
                     first_cross, level)

NCHAIN = 9             # entry, passes, one load
MEASURE = range(2, 7)  # measured pass cells
C_OTHER_CELLS = 23 * 0.25e-15   # the other 23 cells' clk_edge load
# per-band cap: ss's last crossing plus 5 % and 30 ps
TSTOP = [1.61e-9, 1.80e-9, 1.99e-9, 2.18e-9]
T_FALL = T_SETTLE + 1e-9 + 15e-12       # bench clock's fall


def deck(c):
    vdd = c.vdd
    L = [f"* dcdl_cell bench, corner {c.name}", c.includes(), CLOCK_DRIVER,
         level("dd", "vdd", vdd), "Vss vss 0 0", level("hi", "hi", vdd)] + band_sources(vdd) + [
         # bench clock, 1 ns high
         f"Vck ck 0 pulse(0 {vdd} {T_SETTLE:.4g} 15p 15p 1n 4n)",
         "Xdrv ck clk_edge vdd vss bench_ckdrv",
         f"Cck clk_edge vss {C_OTHER_CELLS:.4g}"]
    top = NCHAIN - 1
    L.append(f"X{top} clk_edge vss hi vss vss b0 b1 d{top} vdd vss dcdl_cell")
    for i in range(top - 1, -1, -1):
        L.append(f"X{i} clk_edge d{i+1} vss hi vss b0 b1 d{i} vdd vss dcdl_cell")
    L.append("Xload clk_edge d0 vss hi vss b0 b1 dload vdd vss dcdl_cell")
    vecs = "v(clk_edge) " + " ".join(f"v(d{i})" for i in range(top, -1, -1))
    L += [".option method=trap", ".control"]
    for b in range(4):
        L += ["delete all", f"stop when v(d0) < {vdd / 2:.6g} when time > {T_FALL:.4g}"]
        # the cap doubles at doubled wire loads (-D wire=2), whose slower edges it would cut
        # (doc/failures/wire2x_bench_windows.md); the stop still ends each band at d0's crossing
        L += band_alter(b, vdd) + [f"tran 0.5p {TSTOP[b] * c.wire_factor:.4g} 0 {TMAX_LINE_ONLY} uic",
                                   f"wrdata band{b}.dat {vecs}", "destroy all"]
    L += [".endc", ".end", ""]
    return "\n".join(L)


def body(c):
    log, secs = run_ngspice(c, "dcdl_cell", deck(c), allowed=STOP_NOTE)
    half = c.vdd / 2
    names = ["clk_edge"] + [f"d{i}" for i in range(NCHAIN - 1, -1, -1)]
    res = {}
    for b in range(4):
        path = os.path.join(c.dir, f"band{b}.dat")
        if not os.path.exists(path):
            raise BenchError(f"band {b}: no waveform written")
        w = read_wrdata(path, names)
        out = {}
        for edge in ("rise", "fall"):
            t0 = first_cross(*w["clk_edge"], half, edge, after=T_SETTLE / 2, name="clk_edge")
            tc = {i: first_cross(*w[f"d{i}"], half, edge, after=t0, name=f"band {b} d{i}")
                  for i in range(NCHAIN)}
            out["entry_" + edge] = tc[NCHAIN - 1] - t0
            out["pass_" + edge] = float(np.mean([tc[i] - tc[i + 1] for i in MEASURE]))
        res[b] = out
    ps = 1e12
    for b in range(4):
        r = res[b]
        figure(f"d_pass_b{b}_ps", (r["pass_rise"] + r["pass_fall"]) / 2 * ps)
        figure(f"d_entry_b{b}_ps", (r["entry_rise"] + r["entry_fall"]) / 2 * ps)
    for b in range(4):
        r = res[b]
        figure(f"d_pass_b{b}_rise_ps", r["pass_rise"] * ps)
        figure(f"d_pass_b{b}_fall_ps", r["pass_fall"] * ps)
        figure(f"d_entry_b{b}_rise_ps", r["entry_rise"] * ps)
        figure(f"d_entry_b{b}_fall_ps", r["entry_fall"] * ps)
    dp = {b: (res[b]["pass_rise"] + res[b]["pass_fall"]) / 2 for b in range(4)}
    de = {b: (res[b]["entry_rise"] + res[b]["entry_fall"]) / 2 for b in range(4)}
    figure("lsb0_ps", dp[0] * ps)
    figure("unit_ps", (dp[3] - dp[0]) / 3 * ps)
    figure("line_b3_c24_ps", (de[3] + 24 * dp[3]) * ps)
    for b in (1, 2, 3):
        figure(f"ratio_b{b}_b0", dp[b] / dp[0])
    print(f"# one ngspice session, four bands: {secs:.1f} s")


if __name__ == "__main__":
    main(body)
