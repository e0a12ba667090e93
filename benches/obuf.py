# ==================================================================================================
# benches/obuf.py: the output buffer with its retimed enable
# ==================================================================================================
import os

import numpy as np

from common import BenchError, crossings, figure, main, read_wrdata, run_ngspice

SRC_EDGE_PS = 15.0
CLR_PS = 60.0           # "at once" for oe_clr
WIRE = "{wire_ff*1e-15*c_spread}"


def has_subckt(corner, name):
    """True when the cells given to the bench hold NAME."""
    if not corner.netlist or not os.path.exists(corner.netlist):
        return False
    with open(corner.netlist) as fh:
        return any(line.lower().startswith(f".subckt {name} ") for line in fh)


class Line:
    """How `in` (dl_out) is driven: through the line's last two cells at code 1."""
    band = 0

    @classmethod
    def setup(cls, corner):
        if not has_subckt(corner, "dcdl_cell"):
            raise BenchError("dcdl_cell is not in this bench's cells: dl_out must come from "
                             "the line's own cells")
        cls.band = int(corner.param("band", 0))
        return "the line's last two cells (dcdl_cell, code 1, band %d)" % cls.band


def line_out(src, node, supply, tag=""):
    """`node` (dl_out) driven from the ideal source SRC through the line's last cells; rises with SRC."""
    b0 = "{vdd}" if Line.band & 1 else "0"
    b1 = "{vdd}" if Line.band & 2 else "0"
    return f"""Vlb0{tag} lb0{tag} 0 {b0}
Vlb1{tag} lb1{tag} 0 {b1}
Xlc1{tag} {src} 0 {supply} 0 0 lb0{tag} lb1{tag} ld1{tag} {supply} 0 dcdl_cell
Xlc0{tag} 0 ld1{tag} 0 {supply} 0 lb0{tag} lb1{tag} {node} {supply} 0 dcdl_cell"""


def in_source(name, node, T, delay=0.0):
    """Ideal source for the line cells' input: rising at k T + delay (in follows it)."""
    tr = SRC_EDGE_PS * 1e-12
    # two inversions: the source has in's polarity
    return (f"{name} {node} 0 pulse(0 {{vdd}} {delay:.6g} {tr:.6g} {tr:.6g} "
            f"{T / 2 - tr:.6g} {T:.6g})")


def pwl(name, node, points, tr=SRC_EDGE_PS * 1e-12):
    """An ideal logic source from (time, level) steps; levels 0/1, edges of tr centred on time."""
    pts = [(0.0, points[0][1])]
    level = points[0][1]
    for tm, lv in points[1:]:
        if lv == level:
            continue
        pts.append((tm - tr / 2, level))
        pts.append((tm + tr / 2, lv))
        level = lv
    body = " ".join(f"{a:.6g} {{{b}*vdd}}" for a, b in pts)
    return f"{name} {node} 0 pwl({body})"


def pulses(t, v, vdd, t_from=0.0, t_to=None):
    """Every excursion of V above 0.1 vdd: (start, width at vdd/2 or 0, peak), whole ones only."""
    t_to = t[-1] if t_to is None else t_to
    lo = 0.1 * vdd
    above = v > lo
    edges = np.nonzero(above[1:] != above[:-1])[0] + 1
    starts = [i for i in edges if above[i]]
    ends = [i for i in edges if not above[i]]
    out = []
    for s in starts:
        e = [x for x in ends if x > s]
        if not e:
            continue            # cut by the run's end
        e = e[0]
        if t[s] < t_from or t[s] > t_to:
            continue
        seg_t, seg_v = t[s - 1:e + 1], v[s - 1:e + 1]
        peak = float(seg_v.max())
        r = crossings(seg_t, seg_v, vdd / 2, "rise")
        f = crossings(seg_t, seg_v, vdd / 2, "fall")
        width = (f[-1] - r[0]) if len(r) and len(f) else 0.0
        out.append((t[s], width, peak))
    return out


def in_edges(corner, T, tag="pre"):
    """How late `in` crosses vdd/2 after the source: (d_r, d_f) with in rising at k T + d_r and
    falling at k T + T/2 + d_f. A short run of the line's drive with a shut OBUF on it."""
    data = os.path.join(corner.dir, tag + ".dat")
    deck = f"""* in's edges, T = {T * 1e9:.3f} ns
{corner.includes()}
Vb vb 0 {{vdd}}
{in_source("Vsrc", "src", T)}
{line_out("src", "in", "vb")}
Vclr clr 0 {{vdd}}
Xobuf in 0 clr out vb 0 obuf
Cload out 0 {{20e-15*c_spread}}
.option method=trap rshunt=1e9 gminsteps=0
.tran {T / 500:.6g} {3.2 * T:.6g}
.control
run
wrdata {data} v(in)
.endc
.end
"""
    run_ngspice(corner, f"{tag}_{int(round(T * 1e12))}", deck)
    t, v = read_wrdata(data, ["in"])["in"]
    r = crossings(t, v, corner.vdd / 2, "rise")
    f = crossings(t, v, corner.vdd / 2, "fall")
    r = r[(r > 0.9 * T) & (r < 1.9 * T)]
    f = f[(f > 1.4 * T) & (f < 2.4 * T)]
    if len(r) != 1 or len(f) != 1:
        raise BenchError("the line's drive does not give one pulse at in per cycle")
    return r[0] - T, f[0] - 1.5 * T


def bench(corner):
    driver = Line.setup(corner)
    fin = corner.param("fin_ghz", 2.0)
    T = 1e-9 / fin
    vdd = corner.vdd
    tstop = 29.5 * T
    data = os.path.join(corner.dir, "obuf.dat")
    e_r, e_f = in_edges(corner, T)
    hi_w = T / 2 + e_f - e_r                     # in's high time

    def high(k, frac):                           # into in's k-th high phase
        return k * T + e_r + frac * hi_w

    def low(k, frac):                            # into the low phase after it
        return k * T + e_r + hi_w + frac * (T - hi_w)
    oe = pwl("Voe", "oe", [(0, 0), (high(4, 0.4), 1), (high(12, 0.4), 0), (low(16, 0.5), 1)])
    clr = pwl("Vclr", "clr", [(0, 1), (low(1, 0.5), 0), (high(22, 0.5), 1), (low(24, 0.3), 0)])
    deck = f"""* obuf bench, {fin} GHz
{corner.includes()}
Vob vob 0 {{vdd}}
Vb vb 0 {{vdd}}
Vsp vsp 0 {{vdd}}
{in_source("Vsrc", "src", T)}
{line_out("src", "in", "vb")}
{oe}
{clr}
Coe oe 0 {WIRE}
Cclr clr 0 {WIRE}
Xobuf in oe clr out vob 0 obuf
Cload out 0 {{20e-15*c_spread}}
Xspine out sout vsp 0 spine
.option method=trap rshunt=1e9 gminsteps=0
.tran 1p {tstop:.6g}
.control
run
wrdata {data} v(in) v(out) v(sout) v(clr) i(vob)
.endc
.end
"""
    run_ngspice(corner, "obuf", deck)
    w = read_wrdata(data, ["in", "out", "sout", "clr", "iob"])
    t = w["in"][0]
    vin, vout, vso, vclr = w["in"][1], w["out"][1], w["sout"][1], w["clr"][1]
    h = vdd / 2
    in_r = crossings(t, vin, h, "rise"); in_f = crossings(t, vin, h, "fall")
    o_r = crossings(t, vout, h, "rise"); o_f = crossings(t, vout, h, "fall")
    so_r = crossings(t, vso, h, "rise")

    def delay(a, b, lo, hi):
        a = a[(a > lo) & (a < hi)]
        d = []
        for x in a:
            later = b[b > x]
            if not len(later):
                raise BenchError("an edge at in has no edge at out after it")
            d.append(later[0] - x)
        if not d:
            raise BenchError("no edge in the measured window")
        return np.array(d)

    lo, hi = 7.9 * T, 11.9 * T
    d_r = delay(in_r, o_r, lo, hi)
    d_f = delay(in_f, o_f, lo, hi)
    d_sp = delay(o_r, so_r, lo, hi)
    ta = in_r[in_r > lo][0]
    tb = ta + 3 * T
    m = (t >= ta) & (t <= tb)
    p_ob = -np.trapezoid(w["iob"][1][m], t[m]) / (tb - ta) * vdd
    highs = delay(o_r, o_f, lo, hi)

    # --- the gate ---
    ok = True
    in_width = np.median([p[1] for p in pulses(t, vin, vdd)])
    got = pulses(t, vout, vdd)
    expect = list(range(6, 14)) + list(range(19, 22)) + [27, 28]
    cut_k = 22
    seen = []
    for start, width, peak in got:
        before = in_r[in_r < start + 0.1 * T]        # its in pulse
        k = int(np.floor((before[-1] - e_r) / T + 0.5)) if len(before) else -1
        if k == cut_k:
            continue
        seen.append(k)
        if k not in expect:
            print(f"# gate: unexpected pulse at {start * 1e12:.1f} ps (cycle {k})")
            ok = False
        elif width < 0.45 * T or peak < 0.9 * vdd:
            print(f"# gate: pulse of cycle {k} is {width * 1e12:.1f} ps wide "
                  f"(in {in_width * 1e12:.1f} ps), peak {peak / vdd * 100:.1f} % of vdd")
            ok = False
    missing = sorted(set(expect) - set(seen))
    if missing:
        print(f"# gate: missing pulses in cycles {missing}")
        ok = False
    c_r = crossings(t, vclr, h, "rise")
    c_r = c_r[c_r > 20 * T]
    if not len(c_r):
        raise BenchError("oe_clr never rises in the clear test")
    if np.interp(c_r[0], t, vout) < h:
        raise BenchError("out is not high when oe_clr rises: the clear test missed its pulse")
    of = o_f[o_f > c_r[0]]
    t_clr = of[0] - c_r[0] if len(of) else np.inf
    if t_clr > CLR_PS * 1e-12:
        print(f"# gate: out fell {t_clr * 1e12:.1f} ps after oe_clr (limit {CLR_PS} ps)")
        ok = False
    # out held low while oe_clr is high
    t_end = low(24, 0.3)
    below = np.nonzero((t > c_r[0]) & (t < t_end) & (vout < 0.1 * vdd))[0]
    if len(below):
        print(f"# gate: out below 10 % of vdd {(t[below[0]] - c_r[0]) * 1e12:.1f} ps after oe_clr")
    m = (t > c_r[0] + CLR_PS * 1e-12) & (t < t_end)
    if np.any(vout[m] > 0.1 * vdd):
        print("# gate: out above 10 % of vdd while oe_clr was high, CLR_PS or more after it")
        ok = False

    figure("obuf_delay_ps", np.mean(d_r) * 1e12)
    figure("obuf_delay_fall_ps", np.mean(d_f) * 1e12)
    figure("obuf_power_uw", p_ob * 1e6)
    figure("obuf_gate_ok", 1 if ok else 0)
    figure("obuf_clr_ps", t_clr * 1e12)
    figure("spine_delay_ps", np.mean(d_sp) * 1e12)
    figure("out_duty_pct", np.mean(highs) / T * 100)
    print(f"# fin {fin} GHz; in driven by {driver}; "
          f"{len(got)} pulses at out, in's width {in_width * 1e12:.1f} ps")


if __name__ == "__main__":
    main(bench)
