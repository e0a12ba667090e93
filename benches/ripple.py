# ==================================================================================================
# benches/ripple.py: delay change under a supply ripple
# ==================================================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from common import BenchError, crossings, figure, main, read_wrdata, run_ngspice  # noqa: E402
from linelib import (CLOCK_DRIVER, NCELL, RAMP, T_SETTLE, band_levels, dcdl_ports,  # noqa: E402
                     first_cross, ldrv_ports, level)
from model import tables  # noqa: E402

WIRE = "{wire_ff*1e-15*c_spread}"
SRC_EDGE = 15e-12
TMAX = tables.TMAX          # the model's line step
N_PHASE = 8                 # points of the ripple period
HOLD = 2                    # cycles a point
STEP_EDGE = 50e-12          # supply move between points
STEP_LEAD = 0.15            # move's end before the launch, T
WARM = 3                    # OBUF passes the third launch


def plan(corner, full):
    """(source waveform, measured launches [(k, supply deviation, fall measured)], t_end).
    Launch k is the source's rising edge at T_SETTLE + k T."""
    T = 1e-9 / corner.param("fin_ghz")
    A = corner.param("ripple_mvpp") * 1e-3 / 2
    f = corner.param("ripple_mhz") * 1e6
    launch = lambda k: T_SETTLE + k * T
    if full:
        t0 = launch(WARM) - T / 2                     # sine start, low phase
        n = int(round(1 / (f * T)))                   # launches a ripple period
        meas = [(WARM + i, A * np.sin(2 * np.pi * f * (launch(WARM + i) - t0)), True)
                for i in range(n) if launch(WARM + i) < t0 + 1 / f]
        wave = f"sin(0 {A:.6g} {f:.6g} {t0:.6e} 0 0)"
        return wave, meas, launch(meas[-1][0]) + 2 * T
    pts, meas = [(0.0, 0.0)], []
    for j in range(N_PHASE):
        v = A * np.sin(2 * np.pi * j / N_PHASE)
        k0 = WARM + HOLD * j
        ts = launch(k0) - STEP_LEAD * T - STEP_EDGE   # move in the low phase
        if j:
            pts += [(ts, pts[-1][1]), (ts + STEP_EDGE, v)]
        # launch k0's rising edge flies on the level while its delay is under
        # (HOLD - STEP_LEAD) T - STEP_EDGE, its falling edge while under (HOLD - 1/2 - STEP_LEAD) T
        # - STEP_EDGE: 1.85 T and 1.35 T less 50 ps (edge_delays checks the supply over each flight)
        meas.append((k0, v, True))
    wave = "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"
    # end past the last fall at the spine
    return wave, meas, launch(meas[-1][0]) + 2 * T


def deck(corner, band, code, full):
    vdd = corner.vdd
    T = 1e-9 / corner.param("fin_ghz")
    wave, meas, t_end = plan(corner, full)
    v0, v1 = band_levels(band, vdd)
    L = [f"* ripple bench: line + LDRV + OBUF at band {band}, code {code}, "
         f"{corner.param('fin_ghz'):g} GHz, {corner.param('ripple_mvpp'):g} mV pp at "
         f"{corner.param('ripple_mhz'):g} MHz ({'sine, one period' if full else 'stepped'}), "
         f"corner {corner.name}",
         corner.includes("spice/dcdl.spice"), CLOCK_DRIVER,
         "Vss vss 0 0",
         # clean supply and the IP's rippled one
         level("cl", "vcl", vdd),
         level("dc", "vdc", vdd),
         f"Vrip vdd vdc {wave}",
         # the line's supply, named apart from the vdd parameter
         "Vdl vdd_line vdd 0",
         level("b0", "b0", v0), level("b1", "b1", v1),
         f"Cwb0 b0 vss {WIRE}", f"Cwb1 b1 vss {WIRE}",
         level("rst", "rst", 0.0), f"Cwrst rst vss {WIRE}"]
    for i in range(NCELL):                            # held code
        L += [level(f"sc{i}", f"sc{i}", vdd if i >= code else 0.0), f"Cwsc{i} sc{i} vss {WIRE}"]
    L += [f"Vck ck 0 pulse(0 {vdd:.6g} {T_SETTLE:.4g} {SRC_EDGE:.4g} {SRC_EDGE:.4g} "
          f"{T / 2 - SRC_EDGE:.6g} {T:.6g})",
          "Xdrv ck clk_edge vdd vss bench_ckdrv",
          f"Xldrv {ldrv_ports()} vdd vss ldrv",
          f"Xl clk_edge {dcdl_ports('sc', 'sb', 'rc')} b0 b1 dl_out vdd_line vss dcdl",
          # OBUF open, flops cleared first
          f"Voe oe 0 pwl(0 0 {RAMP:.4g} {vdd:.6g})",
          f"Vclr clr 0 pwl(0 0 {RAMP:.4g} {vdd:.6g} {T_SETTLE - 0.1e-9:.4g} {vdd:.6g} "
          f"{T_SETTLE - 0.08e-9:.4g} 0)",
          f"Cwoe oe vss {WIRE}", f"Cwclr clr vss {WIRE}",
          "Xob dl_out oe clr out vdd vss obuf", "Cload out vss {20e-15*c_spread}",
          "Xsp out sout vcl vss spine",
          f".option method=trap rshunt=1e9 {tables.NEWTON}",
          ".control",
          f"tran 0.5p {t_end:.6e} 0 {TMAX} uic",
          f"wrdata {os.path.join(corner.dir, 'ripple.dat')} v(ck) v(clk_edge) v(dl_out) v(out) "
          "v(sout) v(vdd)",
          ".endc", ".end", ""]
    return "\n".join(L), meas


def edge_delays(corner, meas, edge, full):
    """For each measured launch: (supply deviation, source -> spine output, clk_edge -> dl_out,
    dl_out -> out) in s, EDGE 'rise' or 'fall' (the falling edge half a period later)."""
    T = 1e-9 / corner.param("fin_ghz")
    w = read_wrdata(os.path.join(corner.dir, "ripple.dat"),
                    ["ck", "clk_edge", "dl_out", "out", "sout", "vdd"])
    h = corner.vdd / 2
    src = crossings(*w["ck"], h, edge)
    rows = []
    for k, dv, fall_ok in meas:
        if edge == "fall" and not fall_ok:
            continue
        t_nom = T_SETTLE + k * T + (T / 2 if edge == "fall" else 0.0)
        s = src[np.abs(src - t_nom - SRC_EDGE / 2) < 0.1 * T]
        if len(s) != 1:
            raise BenchError(f"launch {k} ({edge}): no source crossing where the plan puts it")
        s = float(s[0])
        tc = first_cross(*w["clk_edge"], h, edge, after=s, name=f"launch {k} clk_edge")
        td = first_cross(*w["dl_out"], h, edge, after=tc, name=f"launch {k} dl_out")
        to = first_cross(*w["out"], h, edge, after=td, name=f"launch {k} out")
        ts = first_cross(*w["sout"], h, edge, after=to, name=f"launch {k} spine output")
        if tc - s > 0.5 * T or td - tc > T:
            raise BenchError(f"launch {k} ({edge}): clk_edge or dl_out came a cycle late")
        # the supply over the edge's flight: the planned level (stepped), or within what the
        # sine moves in that time (full)
        tv, vv = w["vdd"]
        dev = vv[(tv >= s) & (tv <= ts)] - corner.vdd
        # (dv is the sine at the rising launch, T_SETTLE + k T, the falling edge's too)
        tol = 1e-6 + (2 * np.pi * corner.param("ripple_mhz") * 1e6
                      * corner.param("ripple_mvpp") * 1e-3 / 2 * (ts - T_SETTLE - k * T)
                      if full else 0.0)
        if dev.size == 0 or np.max(np.abs(dev - dv)) > tol:
            raise BenchError(f"launch {k} ({edge}): the supply left its level during the edge's "
                             f"flight ({np.max(np.abs(dev - dv)) * 1e3:.4f} mV)")
        rows.append((dv, ts - s, td - tc, to - td))
    return np.array(rows)


def slope(x, y):
    return float(np.polyfit(x, y, 1)[0])


def body(c):
    fin = c.param("fin_ghz")
    T = 1e-9 / fin
    full = c.param("ripple_full", 0.0) > 0
    # 1. lock code
    band, r, F, dec, tab = tables.lock_search(c, T * 1e12)
    print(f"# lock search at {fin:g} GHz, corner {c.name}, vdd {c.vdd:.4g} V (model.blocks.acquire "
          f"on this bench's tables; bands measured {tab['bands']}, offset {tab['offset_ps']:.2f} ps)")
    for (b, k, e), m in zip(dec, tab["search_margins_ps"]):
        print(f"#   band {b} code {k:2d}: {'early' if e else 'late '}  margin {m:+.2f} ps")
    print(f"# lock: band {band}, R {r}, F {F}; the line frozen at F "
          f"(line {tab['line_ps'][band][F]:.1f} ps + replica {tab['replica_ps'][band]:.1f} ps "
          f"against T {T * 1e12:.1f} ps)")
    if not (2 <= F <= 29):
        raise BenchError(f"the search ended outside the lockable codes (band {band}, F {F})")
    figure("lock_band", band)
    figure("lock_code", F)
    figure("lock_r", r)
    # 2. ripple run
    text, meas = deck(c, band, F, full)
    run_ngspice(c, "ripple", text)
    ps = 1e12
    rise = edge_delays(c, meas, "rise", full)
    fall = edge_delays(c, meas, "fall", full)
    mv = rise[:, 0] * 1e3
    print(f"# {len(rise)} rising edges measured ({'sine over one ripple period' if full else f'{N_PHASE} points of the ripple period, one launch each'})")
    print("#   supply mV   delay ps   line ps   OBUF ps")
    for dv, d, dl, do in rise:
        print(f"#   {dv * 1e3:+8.3f}  {d * ps:9.3f}  {dl * ps:8.3f}  {do * ps:8.3f}")
    print(f"# {len(fall)} falling edges: supply mV, delay ps")
    for dv, d, _, _ in fall:
        print(f"#   {dv * 1e3:+8.3f}  {d * ps:9.3f}")
    pp = (rise[:, 1].max() - rise[:, 1].min())
    figure("delay_change_pct", pp / T * 100, "% of T")
    figure("delay_change_ps", pp * ps, "ps")
    figure("delay_ps", rise[:, 1].mean() * ps, "ps")
    figure("sens_ps_per_mv", slope(mv, rise[:, 1] * ps), "ps/mV")
    figure("line_sens_ps_per_mv", slope(mv, rise[:, 2] * ps), "ps/mV")
    figure("obuf_sens_ps_per_mv", slope(mv, rise[:, 3] * ps), "ps/mV")
    figure("fall_change_pct", (fall[:, 1].max() - fall[:, 1].min()) / T * 100, "% of T")


if __name__ == "__main__":
    main(body)
