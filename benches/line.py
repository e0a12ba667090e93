# ==================================================================================================
# benches/line.py: the 32-cell line with LDRV and the replica
# ==================================================================================================
import os

import numpy as np

from common import STOP_NOTE, BenchError, figure, main, read_wrdata, run_ngspice
from linelib import (CLOCK_DRIVER, LOCK_HI, LOCK_LO, NCELL, T_SETTLE, TMAX, LineTable, band_alter,
                     band_levels, band_sources, cover, dcdl_ports, first_cross, ldrv_ports, level,
                     line_nodes, overlap, static_ic)

PLAN_REPLICA = {"ff": 95e-12, "tt": 125e-12, "ss": 170e-12}
W_PASS = 0.6e-9                          # pass run's clk_edge pulse
# Transient lengths: A and B keep fixed 1 ps steps, so a transient costs its length. Both start
# from the static state and launch at T_EDGE. A ends once ss's code-31 edge has left the replica,
# plus 5 % and 30 ps; B once every cell has entered.
T_EDGE = 150e-12
TSTOP_PASS = [t - T_SETTLE + T_EDGE for t in (1.08e-9, 1.76e-9, 2.43e-9, 3.12e-9)]
TSTOP_ENTRY = 0.45e-9 - T_SETTLE + T_EDGE
# C (reset) measures no delay, so its truncation-error test acts; an acting test needs the supply
# to ramp in ten pieces (doc/failures/line_mm_ramp.md).
OPTIONS_RESET = "chgtol=1e-17"
TMAX_RESET = "20p"
RS_RESET = 10
WIRE = "{wire_ff*1e-15*c_spread}"


def header(c, has_replica, title, rs=1, static=False):
    if static:
        sup = [f"Vdd vdd 0 {c.vdd}", "Vb0 b0 0 0", "Vb1 b1 0 0", f"Cwb0 b0 vss {WIRE}",
               f"Cwb1 b1 vss {WIRE}"]
    else:
        sup = [level("dd", "vdd", c.vdd, rs)] + band_sources(c.vdd, segments=rs)
    L = [f"* line bench, {title}, corner {c.name}", c.includes("spice/dcdl.spice"), CLOCK_DRIVER,
         "Vss vss 0 0",
         # the line's supply, named apart from the vdd parameter
         "Vdl vdd_line vdd 0"] + sup
    if has_replica:
        L += ["Vtrim1 trim1 0 0", "Vtrim0 trim0 0 0",
              "Xrep dl_out trim1 trim0 fb vdd vss replica"]
    return L


def scode_sources(c, code, extra=None, rs=1, static=False):
    """scode[i] = 1 for i >= code (bench sources stand for the logic's flops), with wire loads."""
    L = []
    for i in range(NCELL):
        if extra and i in extra:
            L.append(f"Vsc{i} sc{i} 0 {extra[i]}")
        else:
            lv = c.vdd if i >= code else 0.0
            L.append(f"Vsc{i} sc{i} 0 {lv}" if static else level(f"sc{i}", f"sc{i}", lv, rs))
        L.append(f"Cwsc{i} sc{i} vss {WIRE}")
    return L


def band_block(c, b, tran, files, rs=1, static=False):
    if static:
        v0, v1 = band_levels(b, c.vdd)
        alt = [f"alter @vb0[dc] = {v0}", f"alter @vb1[dc] = {v1}"]
    else:
        alt = band_alter(b, c.vdd, rs)
    return alt + [tran] + files + ["destroy all"]


def deck_pass(c, has_replica):
    L = header(c, has_replica, "A: pass delays", static=True)
    L += scode_sources(c, NCELL - 1, static=True)
    L += ["Vrst rst 0 0", f"Cwrst rst vss {WIRE}",
          f"Vck ck 0 pulse(0 {c.vdd} {T_EDGE:.4g} 15p 15p {W_PASS:.4g} 10n)",
          "Xdrv ck clk_edge vdd vss bench_ckdrv",
          f"Xldrv {ldrv_ports()} vdd vss ldrv",
          f"Xl clk_edge {dcdl_ports('sc', 'sb', 'rc')} b0 b1 dl_out vdd_line vss dcdl"]
    vecs = "v(clk_edge) " + " ".join(f"v({n})" for n in line_nodes("xl"))
    if has_replica:
        vecs += " v(fb)"
    L += static_ic(c.vdd, True) + [".option method=trap", ".control"]
    # Stop past the last measured crossing. The cap doubles at doubled wire loads, whose slow
    # edges would leave the replica past it (doc/failures/wire2x_bench_windows.md).
    last = "fb" if has_replica else "dl_out"
    for b in range(4):
        tstop = TSTOP_PASS[b] * c.wire_factor
        L += ["delete all", f"stop when v({last}) > {c.vdd / 2:.6g} when time > {T_EDGE:.4g}"]
        L += band_block(c, b, f"tran 0.5p {tstop:.4g} 0 {TMAX} uic",
                        [f"wrdata pass{b}.dat {vecs}"], static=True)
    L += [".endc", ".end", ""]
    return "\n".join(L)


def deck_entry(c, has_replica):
    L = header(c, has_replica, "B: entry delays", static=True)
    L += [f"Vhi hi 0 {c.vdd}",
          f"Vck ck 0 pulse(0 {c.vdd} {T_EDGE:.4g} 15p 15p 300p 10n)",
          "Xdrv ck clk_edge vdd vss bench_ckdrv",
          f"Xl clk_edge {' '.join(['hi'] * NCELL)} {' '.join(['vss'] * NCELL)} "
          f"{' '.join(['vss'] * NCELL)} b0 b1 dl_out vdd_line vss dcdl"]
    vecs = "v(clk_edge) " + " ".join(f"v({n})" for n in line_nodes("xl"))
    L += static_ic(c.vdd, False) + [".option method=trap", ".control"]
    for b in range(4):
        L += band_block(c, b, f"tran 0.5p {TSTOP_ENTRY:.4g} 0 {TMAX} uic",
                        [f"wrdata entry{b}.dat {vecs}"], static=True)
    L += [".endc", ".end", ""]
    return "\n".join(L)


# reset run timing, 1 GHz
T_RST = 1.0e-9
T_LAUNCH = T_SETTLE
T_RST_ON = T_LAUNCH + T_RST
T_RST_OFF = T_RST_ON + T_RST
T_SC_UP = T_RST_OFF + T_RST + 0.2e-9
T_SC_DN = T_SC_UP + 0.3e-9
T_END_RST = T_SC_DN + 0.3e-9
EDGE = 20e-12


def deck_reset(c, has_replica):
    v = c.vdd
    L = header(c, has_replica, "C: reset", RS_RESET)
    L += scode_sources(c, NCELL - 1, extra={
        15: f"pwl(0 0 {T_SC_UP:.5g} 0 {T_SC_UP + EDGE:.5g} {v} {T_SC_DN:.5g} {v} "
            f"{T_SC_DN + EDGE:.5g} 0)"}, rs=RS_RESET)
    L += [f"Vrst rst 0 pwl(0 0 {T_RST_ON:.5g} 0 {T_RST_ON + EDGE:.5g} {v} {T_RST_OFF:.5g} {v} "
          f"{T_RST_OFF + EDGE:.5g} 0)", f"Cwrst rst vss {WIRE}",
          f"Vck ck 0 pulse(0 {v} {T_LAUNCH:.4g} 15p 15p {T_RST / 2:.4g} 10n)",
          "Xdrv ck clk_edge vdd vss bench_ckdrv",
          f"Xldrv {ldrv_ports()} vdd vss ldrv",
          f"Xl clk_edge {dcdl_ports('sc', 'sb', 'rc')} b0 b1 dl_out vdd_line vss dcdl"]
    vecs = ("v(clk_edge) v(rst) v(sc15) " + " ".join(f"v({n})" for n in line_nodes("xl")) + " "
            + " ".join(f"v(sb{i})" for i in range(NCELL)) + " "
            + " ".join(f"v(rc{i})" for i in range(NCELL)))
    L += [f".option method=trap {OPTIONS_RESET}", ".control"]
    L += band_block(c, 3, f"tran 0.5p {T_END_RST:.5g} 0 {TMAX_RESET} uic",
                    [f"wrdata reset.dat {vecs}"], RS_RESET)
    L += [".endc", ".end", ""]
    return "\n".join(L)


def node_times(w, names, half, edge, t0, what):
    return np.array([first_cross(*w[n], half, edge, after=t0, name=f"{what} {n}") for n in names])


def measure_pass(c, has_replica):
    """Pass delays [band][cell] of the rising edge, and the replica delays."""
    names = ["clk_edge"] + line_nodes("xl") + (["fb"] if has_replica else [])
    half = c.vdd / 2
    out = {"rise": {}, "replica": {}}
    for b in range(4):
        w = read_wrdata(os.path.join(c.dir, f"pass{b}.dat"), names)
        t0 = first_cross(*w["clk_edge"], half, "rise", after=T_EDGE / 2, name="clk_edge")
        t = node_times(w, line_nodes("xl"), half, "rise", t0, f"pass band {b}")  # cell 31 .. 0
        # pass delays, cells 30 .. 0
        p = np.zeros(NCELL)
        for j in range(1, NCELL):
            i = NCELL - 1 - j
            p[i] = t[j] - t[j - 1]
        p[NCELL - 1] = np.nan
        out["rise"][b] = p
        if has_replica:
            tfb = first_cross(*w["fb"], half, "rise", after=t[-1], name=f"band {b} fb")
            out["replica"][b] = tfb - t[-1]
    return out


def measure_entry(c):
    names = ["clk_edge"] + line_nodes("xl")
    half = c.vdd / 2
    out = {"rise": {}}
    for b in range(4):
        w = read_wrdata(os.path.join(c.dir, f"entry{b}.dat"), names)
        t0 = first_cross(*w["clk_edge"], half, "rise", after=T_EDGE / 2, name="clk_edge")
        t = node_times(w, line_nodes("xl"), half, "rise", t0, f"entry band {b}")
        out["rise"][b] = (t - t0)[::-1]        # by cell number
    return out


def measure_reset(c):
    """rst_clears, the clearing time, LDRV settling after rst_dcdl and after scode[15]."""
    lnodes = line_nodes("xl")
    names = (["clk_edge", "rst", "sc15"] + lnodes + [f"sb{i}" for i in range(NCELL)]
             + [f"rc{i}" for i in range(NCELL)])
    w = read_wrdata(os.path.join(c.dir, "reset.dat"), names)
    v = c.vdd
    half, lo, hi = v / 2, 0.1 * v, 0.9 * v
    t_rst_up = first_cross(*w["rst"], half, "rise", name="rst_dcdl")
    t_rst_dn = first_cross(*w["rst"], half, "fall", after=t_rst_up, name="rst_dcdl")
    t_launch = first_cross(*w["clk_edge"], half, "rise", after=T_SETTLE / 2, name="clk_edge")
    # edge still in the line at rst_dcdl
    t, vo = w["dl_out"]
    if np.any(vo[(t > t_launch) & (t < t_rst_up)] > half):
        raise BenchError("reset test: the launched edge left the line before rst_dcdl rose; "
                         "the test needs an edge in flight")
    carried = 0
    for n in lnodes:
        t, vn = w[n]
        if np.any(vn[(t > t_launch) & (t < t_rst_up)] > half):
            carried += 1
    if carried == 0:
        raise BenchError("reset test: no cell carried the edge before rst_dcdl")
    # clearing time
    t_clear = t_rst_up
    for n in lnodes:
        t, vn = w[n]
        sel = (t > t_rst_up) & (t < t_rst_dn)
        above = t[sel][vn[sel] > lo]
        if len(above):
            t_clear = max(t_clear, float(above[-1]))
    cleared = t_clear < t_rst_up + T_RST
    # nothing out after the release
    t, vo = w["dl_out"]
    quiet = not np.any(vo[(t > t_rst_up) & (t < T_SC_UP)] > half)
    stayed_low = all(not np.any(w[n][1][(w[n][0] > t_clear) & (w[n][0] < T_SC_UP)] > half)
                     for n in lnodes)

    def settle(sig, level, edge, t_from):
        return first_cross(*w[sig], level, edge, after=t_from, name=sig) - t_from

    # LDRV settling
    up = max([settle(f"sb{i}", lo, "fall", t_rst_up) for i in range(NCELL - 1)]
             + [settle(f"rc{i}", hi, "rise", t_rst_up) for i in range(NCELL)])
    dn = max([settle(f"sb{i}", hi, "rise", t_rst_dn) for i in range(NCELL - 1)]
             + [settle(f"rc{i}", lo, "fall", t_rst_dn) for i in range(NCELL)])
    t_sc_up = first_cross(*w["sc15"], half, "rise", name="scode[15]")
    t_sc_dn = first_cross(*w["sc15"], half, "fall", after=t_sc_up, name="scode[15]")
    sc = max(settle("sb15", lo, "fall", t_sc_up), settle("rc16", hi, "rise", t_sc_up),
             settle("sb15", hi, "rise", t_sc_dn), settle("rc16", lo, "fall", t_sc_dn))
    return {"clears": 1 if (cleared and quiet and stayed_low) else 0,
            "clear_s": t_clear - t_rst_up, "carried": carried,
            "ldrv_rst_s": max(up, dn), "ldrv_scode_s": sc}


def write_tables(c, tab_r, pas, ent, rep):
    with open(os.path.join(c.dir, "line_table.csv"), "w") as fh:
        fh.write(f"# line bench, corner {c.name}: per-cell delays in ps (pass: din -> dout; "
                 "entry: clk_edge -> dout), rising edges\n"
                 "band,cell,pass_rise,entry_rise\n")
        for b in range(4):
            for i in range(NCELL):
                fh.write(f"{b},{i},{pas['rise'][b][i]*1e12:.3f},{ent['rise'][b][i]*1e12:.3f}\n")
    with open(os.path.join(c.dir, "line_codes.csv"), "w") as fh:
        fh.write(f"# line bench, corner {c.name}: delay(code, band) = entry(code) + "
                 "pass(code-1 .. 0), ps, rising edges; replica delay per band\n"
                 "corner,band,code,delay_rise,replica\n")
        for b in range(4):
            for k in range(NCELL):
                fh.write(f"{c.name},{b},{k},{tab_r.delay(k, b)*1e12:.3f},"
                         f"{rep[b]*1e12:.3f}\n")


def body(c):
    has_replica = bool(c.netlist) and os.path.exists(c.netlist) and \
        ".subckt replica " in open(c.netlist).read().lower()
    secs = {}
    _, secs["A"] = run_ngspice(c, "line_pass", deck_pass(c, has_replica), allowed=STOP_NOTE)
    _, secs["B"] = run_ngspice(c, "line_entry", deck_entry(c, has_replica))
    _, secs["C"] = run_ngspice(c, "line_reset", deck_reset(c, has_replica))
    pas = measure_pass(c, has_replica)
    ent = measure_entry(c)
    rst = measure_reset(c)
    if has_replica:
        rep = pas["replica"]
    else:
        if c.name not in PLAN_REPLICA:
            raise BenchError(f"no replica netlist and no plan replica delay for corner {c.name}")
        rep = {b: PLAN_REPLICA[c.name] for b in range(4)}
    # cell 31's pass entry pads the table
    for b in range(4):
        pas["rise"][b][NCELL - 1] = 0.0
    tab_r = LineTable(pas["rise"], ent["rise"])
    write_tables(c, tab_r, pas, ent, rep)

    margin, rows, out = cover(tab_r, rep)
    ps = 1e12
    figure("cover_margin_pct", margin)
    figure("band_overlap_pct", overlap(tab_r))
    figure("b3_c24_ps", tab_r.delay(24, 3) * ps)
    span = LOCK_HI - LOCK_LO
    figure("lsb0_ps", (tab_r.delay(LOCK_HI, 0) - tab_r.delay(LOCK_LO, 0)) / span * ps)
    figure("rst_clears", rst["clears"])
    figure("replica_measured", 1 if has_replica else 0)
    for b in range(4):
        figure(f"replica_b{b}_ps", rep[b] * ps)
    figure("cover_final_out", out)
    worst = min(rows, key=lambda r: r[4])
    figure("cover_worst_ghz", worst[0] / 1e9)
    for f_ghz in (1.0, 2.0):
        r = min(rows, key=lambda r: abs(r[0] - f_ghz * 1e9))
        figure(f"band_{f_ghz:.0f}g", r[2])
        figure(f"code_{f_ghz:.0f}g", r[3])
    for b in range(4):
        figure(f"d_b{b}_c{LOCK_LO}_ps", tab_r.delay(LOCK_LO, b) * ps)
        figure(f"d_b{b}_c{LOCK_HI}_ps", tab_r.delay(LOCK_HI, b) * ps)
        st = tab_r.steps(b)
        figure(f"step_b{b}_min_ps", float(np.min(st)) * ps)
        figure(f"step_b{b}_max_ps", float(np.max(st)) * ps)
    figure("rst_clear_ps", rst["clear_s"] * ps)
    figure("rst_cells_carrying", rst["carried"])
    figure("ldrv_settle_rst_ps", rst["ldrv_rst_s"] * ps)
    figure("ldrv_settle_scode_ps", rst["ldrv_scode_s"] * ps)
    print("# time per session: " + ", ".join(f"{k} {v:.1f} s" for k, v in secs.items())
          + " (A: 4 pass transients, B: 4 entry transients, C: 1 reset transient)")
    if not has_replica:
        print("# replica: no netlist in this run; the plan's delay stands in "
              "(replica_measured = 0)")


if __name__ == "__main__":
    main(body)
