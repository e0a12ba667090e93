# ==================================================================================================
# benches/glitch.py: a tracking step through the running line
# ==================================================================================================
import os

import numpy as np

from common import BenchError, crossings, figure, main, read_wrdata, run_ngspice
from linelib import (CLOCK_DRIVER, NCELL, T_SETTLE, band_sources, dcdl_ports, ldrv_ports, level,
                     ramp_points)

CODE = 15                 # code before the first step
NPHASE = 8
EDGE = 20e-12             # logic flop edge
WIRE = "{wire_ff*1e-15*c_spread}"
# Step control: chgtol below the cells' node charges makes the truncation-error test act. 1e-16
# lengthened the line's delay by 10 ps against 1 ps steps, 1e-17 by 1.9 ps
# (doc/failures/glitch_step_control.md).
OPTIONS = "chgtol=1e-17"
TMAX = "10p"
RAMP_SEGMENTS = 10
POWER_CYCLES = 33         # power window


def schedule(T):
    """Step events: (time, rising scode[15]?, phase index); 2 reference cycles, then 16 steps."""
    t_ck0 = T_SETTLE          # first clock rise
    ev = []
    for j in range(2 * NPHASE):
        up = j % 2 == 1       # odd j: 16 -> 15
        ph = (j // 2) % NPHASE
        n = 2 + 2 * j         # the step's input cycle
        ev.append((t_ck0 + n * T + ph * T / NPHASE, up, ph, n))
    # the last step's second window ends D + T/2 after its clk_edge rise (D the line's delay, under
    # a cycle at 2 GHz in bands 0 and 1): one cycle after the last step's cycle, and one more
    ncyc = 2 + 2 * len(ev) + 1
    return ev, ncyc


def deck(c, T, ev, ncyc, band):
    v = c.vdd
    # scode[15] through the schedule
    pts = ramp_points(v, RAMP_SEGMENTS).split()
    lvl = v
    for t, up, _, _ in ev:
        t0 = t - EDGE / 2
        pts += [f"{t0:.6g}", f"{lvl}"]
        lvl = v if up else 0.0
        pts += [f"{t0 + EDGE:.6g}", f"{lvl}"]
    L = [f"* glitch bench, corner {c.name}", c.includes("spice/dcdl.spice"), CLOCK_DRIVER,
         level("dd", "vdd", v, RAMP_SEGMENTS), "Vss vss 0 0",
         "Vdl vdd_line vdd 0",            # the line's supply, named apart from vdd
         "Vdr vdd_ldrv vdd 0",            # LDRV's supply
         "Vrst rst 0 0", f"Cwrst rst vss {WIRE}"]
    L += band_sources(v, band=band, segments=RAMP_SEGMENTS)
    for i in range(NCELL):
        if i == CODE:
            L.append(f"Vsc{i} sc{i} 0 pwl({' '.join(pts)})")
        else:
            L.append(level(f"sc{i}", f"sc{i}", v if i >= CODE else 0.0, RAMP_SEGMENTS))
        L.append(f"Cwsc{i} sc{i} vss {WIRE}")
    tstop = T_SETTLE + ncyc * T
    L += [f"Vck ck 0 pulse(0 {v} {T_SETTLE:.5g} 15p 15p {T / 2 - 15e-12:.5g} {T:.5g})",
          "Xdrv ck clk_edge vdd vss bench_ckdrv",
          f"Xldrv {ldrv_ports()} vdd_ldrv vss ldrv",
          f"Xl clk_edge {dcdl_ports('sc', 'sb', 'rc')} b0 b1 dl_out vdd_line vss dcdl"]
    L += [f".option method=trap {OPTIONS}", ".control",
          f"tran 0.5p {tstop:.6g} 0 {TMAX} uic",
          "wrdata glitch.dat v(clk_edge) v(sc15) v(dl_out) i(vdl) i(vdr)",
          ".endc", ".end", ""]
    return "\n".join(L), tstop


def body(c):
    f = c.param("fin_ghz", 2.0) * 1e9
    T = 1.0 / f
    band = int(c.param("band", 0))
    ev, ncyc = schedule(T)
    text, tstop = deck(c, T, ev, ncyc, band)
    _, secs = run_ngspice(c, "glitch", text)
    path = os.path.join(c.dir, "glitch.dat")
    if not os.path.exists(path):
        raise BenchError("no waveform written")
    w = read_wrdata(path, ["clk_edge", "sc15", "dl_out", "idl", "idr"])
    half = c.vdd / 2
    t_ck = crossings(*w["clk_edge"], half, "rise")
    t_ck = t_ck[t_ck > T_SETTLE / 2]
    if len(t_ck) < ncyc - 1:
        raise BenchError(f"clk_edge: {len(t_ck)} rising edges, expected {ncyc - 1} or more")
    t_out, vo = w["dl_out"]
    rise = crossings(t_out, vo, half, "rise")
    fall = crossings(t_out, vo, half, "fall")
    rise, fall = rise[rise > T_SETTLE / 2], fall[fall > T_SETTLE / 2]
    # line delay, reference cycles
    ref = [r - t_ck[n] for n in (0, 1) for r in rise if t_ck[n] < r < t_ck[n] + T]
    if len(ref) != 2:
        raise BenchError(f"reference cycles: {len(ref)} output edges, expected 2")
    D = float(np.mean(ref))
    counts = []
    for n in range(len(t_ck)):
        lo, hi = t_ck[n] + D - T / 2, t_ck[n] + D + T / 2
        if hi > t_out[-1]:
            break
        counts.append(int(np.sum((rise >= lo) & (rise < hi))))
    counts = np.array(counts)
    extra = int(np.max(np.maximum(counts - 1, 0)))
    missing = int(np.sum(counts == 0))
    # each step's two windows
    low_extra, low_missing, hazard = 0, 0, 0
    t_sc = np.sort(np.concatenate([crossings(*w["sc15"], half, "rise"),
                                   crossings(*w["sc15"], half, "fall")]))
    t_sc = t_sc[t_sc > T_SETTLE / 2]
    if len(t_sc) != len(ev):
        raise BenchError(f"scode[15]: {len(t_sc)} steps seen, {len(ev)} scheduled")
    for (t_ev, up, ph, n), ts in zip(ev, t_sc):
        # the bit's cycle and phase
        k = int(np.searchsorted(t_ck, ts) - 1)
        frac = (ts - t_ck[k]) / T
        if k + 2 > len(counts):
            raise BenchError(f"step at {ts * 1e9:.3f} ns: its two windows are not both in the "
                             f"transient ({len(counts)} windows counted)")
        cyc = counts[k:k + 2]
        e = int(np.max(np.maximum(cyc - 1, 0)))
        m = int(np.sum(cyc == 0))
        low = frac >= 0.5          # bit moves while clk_edge is low
        if low:
            low_extra = max(low_extra, e)
            low_missing += m
        if not up and (e or m):
            hazard |= 1 << ph
        print(f"# step {'16->15' if up else '15->16'} at {frac:.3f} T after clk_edge rose: "
              f"edges in its two windows {[int(x) for x in cyc]}")
    # dl_out pulse widths
    ev_all = np.sort(np.concatenate([rise, fall]))
    rset = set(rise.tolist())
    widths = [(a, b - a, a in rset) for a, b in zip(ev_all[:-1], ev_all[1:])]
    t_first_step = ev[0][0]
    ref_hi = [wd for a, wd, hi in widths if hi and a < t_first_step]
    ref_lo = [wd for a, wd, hi in widths if not hi and a < t_first_step]
    st_hi = [wd for a, wd, hi in widths if hi and a >= t_first_step]
    st_lo = [wd for a, wd, hi in widths if not hi and a >= t_first_step]
    if not (ref_hi and ref_lo and st_hi and st_lo):
        raise BenchError("dl_out: too few pulses to measure their widths")
    tt, idl = w["idl"]
    _, idr = w["idr"]
    if len(t_ck) < POWER_CYCLES + 2:
        raise BenchError(f"clk_edge: {len(t_ck)} rising edges, the power needs {POWER_CYCLES + 2}")
    sel = (tt >= t_ck[1]) & (tt <= t_ck[1] + POWER_CYCLES * T)
    def mean(y):
        x, y = tt[sel], y[sel]
        return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2 / (x[-1] - x[0]))
    p_line = -c.vdd * mean(idl)
    p_ldrv = -c.vdd * mean(idr)
    figure("extra_edges", extra)
    figure("missing_edges", missing)
    figure("extra_edges_low", low_extra)
    figure("missing_edges_low", low_missing)
    figure("hazard_phases", hazard)
    figure("cycles_counted", len(counts))
    figure("line_delay_ps", D * 1e12)
    figure("ref_high_ps", float(np.mean(ref_hi)) * 1e12)
    figure("ref_low_ps", float(np.mean(ref_lo)) * 1e12)
    figure("min_high_ps", min(st_hi) * 1e12)
    figure("min_low_ps", min(st_lo) * 1e12)
    loss = max(np.mean(ref_hi) - min(st_hi), np.mean(ref_lo) - min(st_lo))
    figure("step_pulse_loss_ps", loss * 1e12)
    figure("line_power_uw", p_line * 1e6)
    figure("ldrv_power_uw", p_ldrv * 1e6)
    print(f"# band {band}, code {CODE}/{CODE + 1}, {f / 1e9:.2f} GHz; one transient of "
          f"{tstop * 1e9:.2f} ns: {secs:.1f} s")


if __name__ == "__main__":
    main(body)
