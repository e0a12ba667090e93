# ==================================================================================================
# model/tables.py: the blocks' delay tables, measured with ngspice
# ==================================================================================================
import copy
import os
import re
import sys

import numpy as np
from scipy.interpolate import interp1d

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
if BENCHES not in sys.path:
    sys.path.append(BENCHES)      # after the project's root: benches/model.py is not this package

import common  # noqa: E402
from common import BenchError, crossings, read_wrdata  # noqa: E402
import linelib  # noqa: E402
from linelib import CLOCK_DRIVER, NCELL, RAMP, T_SETTLE, band_levels, first_cross  # noqa: E402

NBAND = 4
# The clock period of each band's line run: inside the band's lock range at the typical corner
# (architecture, "The DCDL cell": band 0 near 2 GHz, band 3 near 1 GHz).
T_BAND = [0.5e-9, 0.7e-9, 0.85e-9, 1.0e-9]
# Code 31's delay, upper bound at the slow corner (line bench: ss band 3 reaches 2.37 ns at code
# 29, 79 ps a cell); scaled by corner below. A launch that has not left the line by the code
# switch fails the run (no crossing), never a silent value.
D31_MAX = [0.8e-9, 1.6e-9, 2.3e-9, 3.0e-9]
D31_SCALE = {"ss": 1.0, "tt": 0.8, "ff": 0.65}
TMAX = "2p"          # largest step of the line runs (1 ps and 2 ps compared in doc/model.md)
# At ff the line runs take 1 ps: at 2 ps they aborted ("timestep too small") or not as OBUF's
# sizes moved by a few fins; 1 ps at ff is 1.5 ps of ss's slower edges (failure note
# model_tables_step)
TMAX_BY_PROCESS = {"ff": "1p"}
EDGE = 20e-12        # code sources' edges
FB_LOAD_FINS = 4     # SMP's fb input stand-in (benches/replica.py)
PATH_GHZ = 2.0       # TCTRL's run (its delays agree at 1 and 2 GHz: doc/tctrl_smp.md)
# The path run's window: from the cycle after reset's release (3 T) to the tracking step's second
# launch and decision edge (8.33 T at ss, the latest corner); the run ends 0.15 T after the window
# (ten cycles before: the same edges but the last launch and clk_sar, doc/model.md)
PATH_WINDOW = (3.0, 8.45)
PATH_END = 8.6
PATH_STEP = "1p"     # the run's step (2 ps aborted at ff: failure note model_tables_step)
# Newton's tolerances of the line and path runs (ngspice's defaults: reltol 1e-3, abstol 1e-12 A,
# vntol 1e-6 V): 12 % fewer iterations, every delay within 0.04 ps of the defaults' (doc/model.md)
NEWTON = "reltol=2e-3 abstol=1e-9 vntol=1e-5"
APERTURE_SPAN = 40e-12      # SMP's flip point is searched in +-40 ps of the decision edge
APERTURE_HALVINGS = 9       # 80 ps / 2^9: the flip point within an interval of 0.156 ps
WIRE = "{wire_ff*1e-15*c_spread}"


def line_tmax(corner):
    """The line runs' largest step at CORNER."""
    return TMAX_BY_PROCESS.get(corner.process, TMAX)


# ---------------------------------------------------------------- running and counting

_RUN = common.run_ngspice     # the plain runner; `counted` wraps it


class Ledger:
    """Runs of one measurement: (name, iterations, devices, seconds)."""

    def __init__(self, corner):
        self.corner = corner
        self.runs = []

    def run(self, corner, name, deck, allowed=()):
        """common.run_ngspice, which counts the run's device evaluations (benches/common.py) and
        writes them to NAME.cost in the run folder; the ledger keeps that count by name."""
        log, secs = _RUN(corner, name, deck, allowed)
        cost = dict(re.findall(r"^(\w+) = (\S+)$",
                               open(os.path.join(corner.dir, name + ".cost")).read(), re.M))
        self.runs.append((name, int(cost["iterations"]), int(cost["devices"]), secs))
        return log, secs

    def evals(self):
        return sum(i * d for _, i, d, _ in self.runs)


def at_supply(corner, vdd):
    """A copy of CORNER whose decks run at VDD (the header's .param vdd overridden)."""
    if vdd is None or abs(vdd - corner.vdd) < 1e-9:
        return corner
    c = copy.copy(corner)
    c.vdd = float(vdd)
    base = corner.includes

    def includes(*files):
        return base(*files) + f"\n.param vdd={c.vdd:.6g}"
    c.includes = includes
    return c


def has_subckt(corner, name):
    if not corner.netlist or not os.path.exists(corner.netlist):
        return False
    with open(corner.netlist) as fh:
        return any(ln.lower().startswith(f".subckt {name} ") for ln in fh)


# ---------------------------------------------------------------- 1. the line

TABLE_CELLS = ("dcdl_cell", "obuf", "spine", "replica", "rx", "tctrl", "smp")


def checked_ledger(c, why):
    """A Ledger for corner C's runs, after checking that every cell the tables measure is in its
    netlist (WHY says what needs them)."""
    for cell in TABLE_CELLS:
        if not has_subckt(c, cell):
            raise BenchError(f"{cell} is not in this bench's cells ($SIGNOFF_NETLIST): {why}")
    return Ledger(c)


def pwl_step(name, node, v0, v1, t, vdd):
    """A level ramping up with the supply to V0, then stepping to V1 at T (edge EDGE)."""
    a = v0 * vdd
    b = v1 * vdd
    if v0 == v1:
        return f"V{name} {node} 0 pwl(0 0 {RAMP:.4g} {a:.6g})"
    return (f"V{name} {node} 0 pwl(0 0 {RAMP:.4g} {a:.6g} {t:.6e} {a:.6g} "
            f"{t + EDGE:.6e} {b:.6g})")


# Code 31's delay in band b over band 0's (the tables at ss and tt of 46c1feb: 2.097 / 3.177 /
# 4.281 and 2.067 / 3.144 / 4.236), for the time after which a run may stop (line_plan)
R_BAND = [1.0, 2.08, 3.16, 4.26]


def line_plan(corner, b, d31_0=None, d31_est=None):
    """Times of band B's line run: period, the measured launch, the time after which the run
    stops at the measured launch's fb, and the transient's own end.

    The run stops at the first time point after T_STOP at which fb is above 90 % of vdd
    (line_control). fb pulses once a launch, T apart; the measured (second) launch's pulse is the
    first to rise after the first launch's pulse has fallen, which it does by T/2 plus the falling
    delays' excess (under 0.05 T past t_l1 - T/2 + d31, every band and corner). So T_STOP = t_l1 +
    d31 - 0.15 T lies between the two pulses for any estimate of d31 within -0.3 T .. +0.15 T of
    the true one; an estimate above that stops the run a period later (at the next launch's fb:
    the data still hold the measured launch), one below it fails (no crossing). The estimate is
    band 0's measured code-31 delay D31_0 times R_BAND (within 2 %), or, for band 0 and when band 0
    was not measured, the bound D31_MAX (at or above the delay). T_MAX, the transient's end if it
    never stops, lies past the bound and the replica.

    D31_EST, when given, replaces the estimate (the retry of a band slower than planned,
    line_retry_d31); T_MAX then lies past the larger of the bound and twice the estimate."""
    T = T_BAND[b]
    bound = D31_MAX[b] * D31_SCALE.get(corner.process, 1.0)
    d31 = bound if d31_0 is None or b == 0 else R_BAND[b] * d31_0
    if d31_est is not None:
        d31 = d31_est
        bound = max(bound, 2.0 * d31_est)
    t_l1 = T_SETTLE + T                          # the measured launch
    t_stop = t_l1 + d31 - 0.15 * T
    t_max = t_l1 + bound + 0.2e-9
    return T, t_l1, t_stop, t_max


def line_retry_d31(corner, b):
    """Band B's code-31 delay from the first launch of a run that missed its measured launch, in
    s, or None when that launch did not reach dl_out either.

    A band slower than line_plan's estimate stops its run at the first launch's fb (line_plan),
    before the measured launch has crossed; the first launch's delay is then in the data, and the
    band is run again with it as the estimate (measure)."""
    path = os.path.join(corner.dir, f"mline{b}.dat")
    if not os.path.exists(path):
        return None
    nodes = linelib.line_nodes("xl")
    w = read_wrdata(path, ["clk_edge"] + nodes + ["fb"])
    h = corner.vdd / 2
    ce = crossings(*w["clk_edge"], h, "rise")
    ce = ce[ce > T_SETTLE - 0.1 * T_BAND[b]]
    if len(ce) == 0:
        return None
    t = ce[0]
    for n in nodes:
        c = crossings(*w[n], h, "rise")
        c = c[c > t]
        if len(c) == 0:
            return None
        t = c[0]
    return float(t - ce[0])


T_CLOCK = "Bt_now t_now 0 V = time * 1e9"   # the time in ns on a node of its own (line_control)


def line_control(corner, t_stop, t_max, dat, vecs):
    """.control lines of a line run that ends at the measured launch's fb (line_plan).

    ngspice's `stop when` with two conditions (both must hold) interrupts the transient at the
    first time point where they do; the run is not resumed (a resumed run restarts its step and,
    at ff, aborted: failure note model_tables_step), so every step before the stop is the one a
    run to T_MAX takes. The time condition reads node t_now (a B source, v = time in ns, on its
    own node: T_CLOCK), since `stop when time > x` puts a breakpoint at x, where the step
    restarts (it moved the replica delay by up to 0.17 ps at tt)."""
    return [f"stop when v(t_now) > {t_stop * 1e9:.6f} when v(fb) > {0.9 * corner.vdd:.6g}",
            f"tran 0.5p {t_max:.6e} 0 {line_tmax(corner)} uic",
            f"wrdata {dat} {vecs}"]


def _line_netlist(corner, title, ck, band_src, code):
    """The deck's lines up to .control: the line, its clock driver and its loads on dl_out (OBUF
    open with 20 fF and the spine behind it, the replica with SMP's fb stand-in), the code CODE
    held by sources at LDRV's levels (scode_bar = !scode, rcode[i] = scode[i-1], rcode[0] =
    rst_dcdl = 0)."""
    vdd = corner.vdd
    L = [title, corner.includes("spice/dcdl.spice"), CLOCK_DRIVER,
         linelib.level("dd", "vdd", vdd), "Vss vss 0 0", "Vdl vdd_line vdd 0"] + band_src + [
         f"Cwb0 b0 vss {WIRE}", f"Cwb1 b1 vss {WIRE}", ck,
         "Xdrv ck clk_edge vdd vss bench_ckdrv"]
    for i in range(NCELL):
        sc = 1 if i >= code else 0
        rc = 0 if i == 0 else (1 if i - 1 >= code else 0)
        L += [pwl_step(f"sc{i}", f"sc{i}", sc, sc, 0, vdd),
              pwl_step(f"sb{i}", f"sb{i}", 1 - sc, 1 - sc, 0, vdd),
              pwl_step(f"rc{i}", f"rc{i}", rc, rc, 0, vdd),
              f"Cwsc{i} sc{i} vss {WIRE}", f"Cwsb{i} sb{i} vss {WIRE}", f"Cwrc{i} rc{i} vss {WIRE}"]
    L += [f"Xl clk_edge {linelib.dcdl_ports('sc', 'sb', 'rc')} b0 b1 dl_out vdd_line vss dcdl",
          # OBUF open (oe high; oe_clr clears its retiming flops until the first launch)
          f"Voe oe 0 pwl(0 0 {RAMP:.4g} {vdd:.6g})",
          f"Vclr clr 0 pwl(0 0 {RAMP:.4g} {vdd:.6g} {T_SETTLE - 0.1e-9:.4g} {vdd:.6g} "
          f"{T_SETTLE - 0.08e-9:.4g} 0)",
          f"Cwoe oe vss {WIRE}", f"Cwclr clr vss {WIRE}",
          "Xob dl_out oe clr out vdd vss obuf", "Cload out vss {20e-15*c_spread}",
          "Xsp out sout vdd vss spine",
          "Vtr1 trim1 0 0", "Vtr0 trim0 0 0", "Xrep dl_out trim1 trim0 fb vdd vss replica",
          f"Nfbp fbl fb vdd vdd pmos_lvt l=20n nfin={FB_LOAD_FINS // 2}",
          f"Nfbn fbl fb vss vss nmos_lvt l=20n nfin={FB_LOAD_FINS // 2}",
          f"Cfbl fbl vss {WIRE}", T_CLOCK,
          f".option method=trap rshunt=1e9 {NEWTON}"]
    return L


def line_deck(corner, b, d31_0=None, d31_est=None):
    """Band B at code 31, the clock running at T_b from T_SETTLE (the measured launch the second);
    D31_0: band 0's code-31 delay at this corner and supply, when measured; D31_EST: the retry's
    estimate (line_plan)."""
    vdd = corner.vdd
    T, t_l1, t_stop, t_max = line_plan(corner, b, d31_0, d31_est)
    v0, v1 = band_levels(b, vdd)
    L = _line_netlist(
        corner, f"* model tables: the line, band {b}, code 31, clock running at {1e-9 / T:.3g} GHz, "
        f"corner {corner.name}, vdd {vdd:.4g}",
        f"Vck ck 0 pulse(0 {vdd:.6g} {T_SETTLE:.4g} 15p 15p {T / 2 - 15e-12:.4g} {T:.4g})",
        [f"Vb0 b0 0 pwl(0 0 {RAMP:.4g} {v0:.6g})", f"Vb1 b1 0 pwl(0 0 {RAMP:.4g} {v1:.6g})"],
        NCELL - 1)
    vecs = ("v(clk_edge) " + " ".join(f"v({n})" for n in linelib.line_nodes("xl")) + " v(fb)")
    L += [".control"] + line_control(corner, t_stop, t_max,
                                     os.path.join(corner.dir, f"mline{b}.dat"), vecs) + [
        ".endc", ".end", ""]
    return "\n".join(L)


# Code 0 (cell 0's entry, OBUF and the spine behind dl_out): one run for the bands asked, code 0
# held, the band levels moved between launches while clk_edge is low. Each band's launch comes
# C0_GAP after its levels move, its clock pulse lasts as long as that band's own runs' (T_b / 2)
# but at most C0_HIGH (past every crossing measured: fb at 0.18 ns after the launch at ss, band 3),
# and the next band's levels move C0_TAIL after the pulse's fall (its fall has left the replica).
C0_GAP = 0.15e-9
C0_HIGH = 0.25e-9
C0_TAIL = 0.25e-9
C0_MEASURE = 0.22e-9      # the run stops this long after the last band's launch
C0_WARM = 2               # short launches before the first measured one (OBUF's retimed enable)
C0_WARM_HIGH = 0.1e-9
C0_WARM_TAIL = 0.25e-9
C0_RETRY_STRETCH = 4      # the retry's window over the plan's: a replica up to about 0.7 ns late


def code0_plan(bands, wire=1, stretch=1):
    """[(band, launch time, high time, measured)], and the run's end. Two short launches of the
    first band come first: OBUF passes its third pulse only (its enable is retimed by two falling
    edges of dl_out after oe_clr), as in the line runs, where the code-0 launch was the third or
    a later one. WIRE, the run's wire-load factor (Corner.wire_factor), stretches the measured
    launches' high time, tail and end: at doubled wire loads fb at ss, band 3 came after C0_MEASURE
    (doc/failures/wire2x_bench_windows.md); at 1x the plan is as before. STRETCH (the retry of a
    run whose crossings missed the window, C0_RETRY_STRETCH) multiplies the same times, and each
    measured launch's high time is then no longer held to its band's T_b / 2."""
    out, t = [], T_SETTLE
    for j in range(C0_WARM):
        out.append((bands[0], t, C0_WARM_HIGH, False))
        t = t + C0_WARM_HIGH + 15e-12 + C0_WARM_TAIL
    k = wire * stretch
    for b in bands:
        w = C0_HIGH * k if stretch > 1 else min(T_BAND[b] / 2 - 15e-12, C0_HIGH * k)
        out.append((b, t, w, True))
        t = t + w + 15e-12 + C0_TAIL * k + C0_GAP
    return out, out[-1][1] + C0_MEASURE * k


def code0_deck(corner, bands, stretch=1):
    vdd = corner.vdd
    plan, t_end = code0_plan(bands, corner.wire_factor, stretch)
    ck = [(0.0, 0.0)]
    bl = {0: [(0.0, 0.0)], 1: [(0.0, 0.0)]}
    prev = None
    for j, (b, t, w, _) in enumerate(plan):
        ck += [(t, 0.0), (t + 15e-12, vdd), (t + 15e-12 + w, vdd), (t + 30e-12 + w, 0.0)]
        lv = band_levels(b, vdd)
        for k in (0, 1):
            if j == 0:
                bl[k].append((RAMP, lv[k]))
            elif b != prev:
                s = t - C0_GAP
                bl[k] += [(s, bl[k][-1][1]), (s + EDGE, lv[k])]
        prev = b
    pwl = lambda pts: "pwl(" + " ".join(f"{a:.6e} {v:.6g}" for a, v in pts) + ")"
    L = _line_netlist(
        corner, f"* model tables: the line at code 0, bands {list(bands)}, corner {corner.name}, "
        f"vdd {vdd:.4g}", f"Vck ck 0 {pwl(ck)}",
        [f"Vb0 b0 0 {pwl(bl[0])}", f"Vb1 b1 0 {pwl(bl[1])}"], 0)
    hi_t = t_end + 60e-12     # the transient's own end, past the stop
    L += [".control", f"stop when time > {t_end:.6e}",
          f"tran 0.5p {hi_t:.6e} 0 {line_tmax(corner)} uic",
          f"wrdata {os.path.join(corner.dir, 'mcode0.dat')} v(clk_edge) v(dl_out) v(fb) v(out) v(sout)",
          ".endc", ".end", ""]
    return "\n".join(L)


def code0_read(corner, bands, stretch=1):
    """{band: (entry0, replica behind code 0, OBUF, spine)} in s."""
    plan, t_end = code0_plan(bands, corner.wire_factor, stretch)
    w = read_wrdata(os.path.join(corner.dir, "mcode0.dat"), ["clk_edge", "dl_out", "fb", "out", "sout"])
    h = corner.vdd / 2
    out = {}
    for b, t, wdt, measured in plan:
        if not measured:
            continue
        tb = first_cross(*w["clk_edge"], h, "rise", after=t - 50e-12, name=f"code 0, band {b}: clk_edge")
        if tb > t + 50e-12:
            raise BenchError(f"code 0, band {b}: the launch is not where the plan puts it")
        td = first_cross(*w["dl_out"], h, "rise", after=tb, name=f"code 0, band {b}: dl_out")
        to = first_cross(*w["out"], h, "rise", after=td, name=f"code 0, band {b}: OBUF out")
        ts = first_cross(*w["sout"], h, "rise", after=to, name=f"code 0, band {b}: spine out")
        tf = first_cross(*w["fb"], h, "rise", after=td, name=f"code 0, band {b}: fb")
        if max(ts, tf) > t + 15e-12 + wdt:
            raise BenchError(f"code 0, band {b}: a crossing came after the clock's fall")
        out[b] = (td - tb, tf - td, to - td, ts - to)
    return out


def line_read(corner, b):
    """Band B's run: pass[32] (cell 31's entry in its place), the replica, the falling edges, and
    the first launch's code-31 delay for comparison (s)."""
    T, t_l1, _, _ = line_plan(corner, b)
    nodes = linelib.line_nodes("xl")                     # cell 31 .. 1, dl_out
    names = ["clk_edge"] + nodes + ["fb"]
    w = read_wrdata(os.path.join(corner.dir, f"mline{b}.dat"), names)
    h = corner.vdd / 2

    def chain(t_launch, edge="rise"):
        t, out = t_launch, []
        for n in nodes:
            t = first_cross(*w[n], h, edge, after=t, name=f"band {b} {n} ({edge})")
            out.append(t)
        return np.array(out)
    ce = crossings(*w["clk_edge"], h, "rise")
    ce0 = ce[ce > T_SETTLE - 0.1 * T]
    if len(ce0) < 2:
        raise BenchError(f"band {b}: fewer than two launches at clk_edge")
    t0, t1 = ce0[0], ce0[1]
    if t1 > t_l1 + 0.3 * T:
        raise BenchError(f"band {b}: the second launch is not where the plan puts it")
    x1 = chain(t1)
    x0 = chain(t0)
    p = np.zeros(NCELL)                                  # index = cell
    p[NCELL - 1] = x1[0] - t1                            # cell 31: entry
    for j in range(1, NCELL):
        p[NCELL - 1 - j] = x1[j] - x1[j - 1]
    t_fb = first_cross(*w["fb"], h, "rise", after=x1[-1], name=f"band {b} fb")
    # falling edges: the first pulse's fall (it leaves the line before the second launch does)
    t0f = first_cross(*w["clk_edge"], h, "fall", after=t0, name=f"band {b} clk_edge fall")
    x0f = chain(t0f, "fall")
    pf = np.zeros(NCELL)
    pf[NCELL - 1] = x0f[0] - t0f
    for j in range(1, NCELL):
        pf[NCELL - 1 - j] = x0f[j] - x0f[j - 1]
    t_fbf = first_cross(*w["fb"], h, "fall", after=x0f[-1], name=f"band {b} fb fall")
    if t_fbf > t_fb:
        raise BenchError(f"band {b}: the first pulse's fb fall came after the measured launch's fb")
    return {"pass": p, "replica": t_fb - x1[-1], "first31": x0[-1] - t0, "second31": x1[-1] - t1,
            "pass_fall": pf, "entry0_fall": np.nan, "replica_fall": t_fbf - x0f[-1]}


# ---------------------------------------------------------------- 2. the input path

def path_deck(corner):
    from replica import tctrl_part
    from rx import pad_network, pad_source
    T = 1e-9 / PATH_GHZ
    return f"""* model tables: pad, RX and TCTRL at {PATH_GHZ} GHz, {PATH_END} cycles, corner {corner.name}, vdd {corner.vdd:.4g}
{corner.includes()}
Vmain vmain 0 {corner.vdd:.6g}
Vb vb 0 {corner.vdd:.6g}
{pad_source("Vsrc", "src", T, vdd=f"{corner.vdd:.6g}", delay=0.25 * T)}
{pad_network("src", "pad")}
Xrx pad ck vmain 0 rx
{tctrl_part(corner, T)}
.option method=trap rshunt=1e9 gminsteps=0 {NEWTON}
.control
tran {PATH_STEP} {PATH_END * T:.6g}
wrdata {os.path.join(corner.dir, 'mpath.dat')} v(src) v(ck) v(clk_edge) v(sample_range) v(clk_sar)
.endc
.end
"""


def path_read(corner):
    T = 1e-9 / PATH_GHZ
    w = read_wrdata(os.path.join(corner.dir, "mpath.dat"), ["src", "ck", "ce", "sr", "cs"])
    h = corner.vdd / 2
    t0, t1 = PATH_WINDOW[0] * T, PATH_WINDOW[1] * T

    def X(n, e):
        return crossings(*w[n], h, e)
    src, ckr = X("src", "rise"), X("ck", "rise")
    src = src[(src > t0) & (src < t1)]
    rx = [ckr[ckr > s][0] - s for s in src if np.any(ckr > s)]

    def after_ck(edges):
        edges = edges[(edges > t0) & (edges < t1)]
        return [e - ckr[ckr < e][-1] for e in edges if np.any(ckr < e)]
    launch = after_ck(X("ce", "rise"))
    decide = after_ck(X("sr", "fall"))
    ckf = X("ck", "fall")
    cs = X("cs", "rise")
    cs = [e - ckf[ckf < e][-1] for e in cs[(cs > t0) & (cs < t1)] if np.any(ckf < e)]
    if len(rx) < 3 or len(launch) < 3 or len(decide) < 2 or len(cs) < 1:
        raise BenchError(f"path run: too few edges (rx {len(rx)}, launches {len(launch)}, "
                         f"decision edges {len(decide)})")
    # medians: the run's one launch in the cycle where its `track` source rises (mid-cycle, a
    # stimulus artefact of benches/replica.py's set-up) comes 9 ps late at tt
    return {"rx": float(np.median(rx)), "launch": float(np.median(launch)),
            "launch_range": (min(launch), max(launch)),
            "decide": float(np.median(decide)), "decide_range": (min(decide), max(decide)),
            "clk_sar": float(np.median(cs))}


# ---------------------------------------------------------------- 3. SMP's aperture

def aperture(corner):
    """Flip point (s) of SMP: benches/smp.py's find_flip (its bracket run at +-APERTURE_SPAN, then
    APERTURE_HALVINGS halvings, one sampler a run), the middle of the interval it leaves.

    The skews are the dyadic points that the three nine-skew rounds used before (80 ps / 8^3 =
    80 ps / 2^9), so the interval found is the same one, 0.156 ps wide, and its middle is the
    aperture (within 0.08 ps of the flip). A sampler's decision does not depend on the others in
    its deck (each has its own fb and sample_range sources; en and rst are ideal), so one sampler
    a run decides as it did among nine."""
    import smp
    lo, hi = smp.find_flip(corner, APERTURE_HALVINGS, tag="maperture", span=APERTURE_SPAN)
    return 0.5 * (lo + hi)


# ---------------------------------------------------------------- the table

def measure(corner, vdd=None, bands=None, aperture_from=None):
    """Measure every table at CORNER (benches.common.Corner), at its supply or at VDD.

    BANDS (default all four) limits the line runs to those bands; the others' entries are NaN
    (R8's second supply needs only the band that the loop tracks in). APERTURE_FROM, a table,
    lends its SMP aperture instead of measuring it again (R8's second supply: the aperture is an
    offset under 1 ps at every corner, doc/model.md).

    Returns a dict of numpy arrays and floats, delays in ps:
      corner, vdd, temp
      line_ps[4][32]   clk_edge rising -> dl_out rising at band b, code k (clock running)
      pass_ps[4][32], entry_ps[4] (cells 1-31), entry0_ps[4] (cell 0)
      line_fall_ps[4][32], pass_fall_ps, entry_fall_ps   the same for falling edges (the
                       first pulse's fall), codes 1-31; line_fall_ps[b][0] is NaN
      replica_ps[4]    dl_out -> fb, rising, behind band b;  replica_fall_ps[4]: falling
      obuf_ps[4], spine_ps[4]   dl_out -> OBUF out -> spine output, rising, band b
      rx_ps            pad source -> ck;  launch_ps: ck -> clk_edge;  decide_ps: ck -> decision edge
      clk_sar_ps       falling ck -> clk_sar rising
      aperture_ps      SMP: early when fb < decision edge + aperture
      offset_ps        decide - launch + aperture
      first_launch_ps[4]  code 31's delay for the run's first launch (the clock not yet running)
      device_evals, runs
    """
    c = at_supply(corner, vdd)
    led = checked_ledger(c, "the model's tables are measured on every block")
    saved = common.run_ngspice
    common.run_ngspice = led.run          # smp.aperture_run calls common.run_ngspice
    try:
        bands = list(range(NBAND)) if bands is None else sorted(set(bands))
        lines = []
        d31_0 = None
        for b in range(NBAND):
            if b in bands:
                led.run(c, f"mline{b}", line_deck(c, b, d31_0), common.STOP_NOTE)
                try:
                    lines.append(line_read(c, b))
                except BenchError as e:
                    # slower than planned: once more with the first launch's delay (line_plan)
                    est = line_retry_d31(c, b)
                    if est is None:
                        raise
                    print(f"# table: band {b} run again, slower than planned ({e}); "
                          f"first launch's code-31 delay {est * 1e12:.1f} ps")
                    led.run(c, f"mline{b}r", line_deck(c, b, d31_0, est), common.STOP_NOTE)
                    lines.append(line_read(c, b))
                if b == 0:
                    d31_0 = lines[0]["second31"]
            else:
                lines.append(None)
        led.run(c, "mcode0", code0_deck(c, bands), common.STOP_NOTE)
        try:
            c0 = code0_read(c, bands)
        except BenchError as e:
            # a crossing past the plan's window: once more in a window C0_RETRY_STRETCH as long
            print(f"# table: code 0 run again in a window {C0_RETRY_STRETCH}x as long ({e})")
            led.run(c, "mcode0r", code0_deck(c, bands, C0_RETRY_STRETCH), common.STOP_NOTE)
            c0 = code0_read(c, bands, C0_RETRY_STRETCH)
        for b, (e0, rep0, ob, sp) in c0.items():
            lines[b].update({"entry0": e0, "replica_c0": rep0, "obuf": ob, "spine": sp})
        led.run(c, "mpath", path_deck(c))
        path = path_read(c)
        ap = aperture(c) if aperture_from is None else aperture_from["aperture_ps"] / 1e12
    finally:
        common.run_ngspice = saved
    return assemble(c, bands, lines, path, ap, aperture_from is None, led)


def assemble(c, bands, lines, path, ap, aperture_measured, led):
    """The table (measure's dict) from the runs' readings: LINES[b] line_read's dict with code 0's
    entries (entry0, replica_c0, obuf, spine), None for a band not measured; PATH path_read's;
    AP the aperture (s); LED the runs' Ledger."""
    ps = 1e12
    nan = {"pass": np.full(NCELL, np.nan), "entry0": np.nan, "replica": np.nan,
           "replica_c0": np.nan, "obuf": np.nan, "spine": np.nan, "first31": np.nan,
           "second31": np.nan, "pass_fall": np.full(NCELL, np.nan), "entry0_fall": np.nan,
           "replica_fall": np.nan}
    lines = [ln if ln is not None else nan for ln in lines]
    pass_ = np.array([ln["pass"] for ln in lines]) * ps
    entry = pass_[:, NCELL - 1].copy()
    entry0 = np.array([ln["entry0"] for ln in lines]) * ps
    pass_[:, NCELL - 1] = 0.0                # cell 31 never passes (din = 0)
    line = np.zeros((NBAND, NCELL))
    for b in range(NBAND):
        line[b, 0] = entry0[b]
        for k in range(1, NCELL):
            line[b, k] = entry[b] + pass_[b, :k].sum()
    pass_f = np.array([ln["pass_fall"] for ln in lines]) * ps
    entry_f = pass_f[:, NCELL - 1].copy()
    entry0_f = np.array([ln["entry0_fall"] for ln in lines]) * ps
    pass_f[:, NCELL - 1] = 0.0
    line_f = np.zeros((NBAND, NCELL))
    for b in range(NBAND):
        line_f[b, 0] = entry0_f[b]
        for k in range(1, NCELL):
            line_f[b, k] = entry_f[b] + pass_f[b, :k].sum()
    tab = {
        "corner": c.name, "vdd": c.vdd, "temp": c.temp, "bands": bands,
        "line_ps": line, "pass_ps": pass_, "entry_ps": entry, "entry0_ps": entry0,
        "line_fall_ps": line_f, "pass_fall_ps": pass_f, "entry_fall_ps": entry_f,
        "entry0_fall_ps": entry0_f,
        "replica_fall_ps": np.array([ln["replica_fall"] for ln in lines]) * ps,
        "replica_ps": np.array([ln["replica"] for ln in lines]) * ps,
        "replica_c0_ps": np.array([ln["replica_c0"] for ln in lines]) * ps,
        "obuf_ps": np.array([ln["obuf"] for ln in lines]) * ps,
        "spine_ps": np.array([ln["spine"] for ln in lines]) * ps,
        "first_launch_ps": np.array([ln["first31"] for ln in lines]) * ps,
        "second_launch_ps": np.array([ln["second31"] for ln in lines]) * ps,
        "rx_ps": path["rx"] * ps, "launch_ps": path["launch"] * ps,
        "decide_ps": path["decide"] * ps, "clk_sar_ps": path["clk_sar"] * ps,
        "launch_range_ps": tuple(x * ps for x in path["launch_range"]),
        "decide_range_ps": tuple(x * ps for x in path["decide_range"]),
        "aperture_ps": ap * ps, "aperture_measured": aperture_measured,
        "t_band_ps": np.array(T_BAND) * ps,
        "device_evals": led.evals(), "runs": list(led.runs),
    }
    tab["offset_ps"] = offset_ps(tab)
    return tab


def offset_ps(tab):
    """decide - launch + aperture: the launch cancels at lock"""
    return tab["decide_ps"] - tab["launch_ps"] + tab["aperture_ps"]


def lock_search(corner, period_ps):
    """The band and code that the loop locks to at PERIOD_PS (ps) on this corner: the model's band
    search and SAR (model.blocks.acquire) on a table that holds only the bands the search reads.

    The path run (offset: decision edge less launch) and SMP's aperture are measured first; then
    acquire runs on the table, and the first band its decisions read that has no line run yet is
    measured (line_deck, line_read: code 31, the clock running) and acquire runs again, until every
    decision read a measured band (band 1, then band 0 or 2, then at most the band above). No code-0
    run: the search reads codes 1 to 31 (the SAR's least trial is code 1), and code 0's entries stay
    NaN. A decision on a NaN entry is a bench error, never a silent late.

    Returns (band, R, F, decisions, tab): decisions as blocks.acquire gives them, (band, code,
    early), and each one's margin in tab["search_margins_ps"]."""
    from model import blocks
    c = corner
    led = checked_ledger(c, "the lock search measures the line, the replica and the input path")
    saved = common.run_ngspice
    common.run_ngspice = led.run          # smp.aperture_run calls common.run_ngspice
    lines = [None] * NBAND
    none = {"entry0": np.nan, "replica_c0": np.nan, "obuf": np.nan, "spine": np.nan}
    try:
        led.run(c, "mpath", path_deck(c))
        path = path_read(c)
        ap = aperture(c)
        for _ in range(NBAND + 1):
            measured = [b for b in range(NBAND) if lines[b] is not None]
            tab = assemble(c, measured, lines, path, ap, True, led)
            band, r, f, dec = blocks.acquire(tab, period_ps)
            missing = [b for b, _, _ in dec if lines[b] is None]
            if not missing:
                break
            b = missing[0]
            d31_0 = lines[0]["second31"] if lines[0] is not None else None
            led.run(c, f"mline{b}", line_deck(c, b, d31_0), common.STOP_NOTE)
            lines[b] = dict(line_read(c, b), **none)
        else:
            raise BenchError("lock search: the band search did not settle on measured bands")
    finally:
        common.run_ngspice = saved
    margins = [blocks.margin_ps(tab, period_ps, b, k) for b, k, _ in dec]
    if not np.all(np.isfinite(margins)):
        raise BenchError(f"lock search: a decision read an entry that was not measured: {dec}")
    tab["search_margins_ps"] = margins
    return band, r, f, dec, tab


def scaled(tab, factor):
    """The table with the line and the replica slower by FACTOR (R8's drift: 0.85 .. 1.15)."""
    t = dict(tab)
    t["line_ps"] = tab["line_ps"] * factor
    t["replica_ps"] = tab["replica_ps"] * factor
    return t


INTERPOLATED = ("line_ps", "line_fall_ps", "replica_ps", "replica_fall_ps", "obuf_ps", "spine_ps", "rx_ps", "launch_ps",
                "decide_ps", "aperture_ps", "offset_ps", "clk_sar_ps")


def supply_interpolator(tabs):
    """Tables measured at one corner and several supplies (R8: 0.665 and 0.735 V at ss) as a
    function of vdd: every delay linear in vdd between the measured supplies,

        d(v) = d(v_i) + (v - v_i) (d(v_i+1) - d(v_i)) / (v_i+1 - v_i),

    held at the end values outside them. Returns f(vdd) -> table."""
    tabs = sorted(tabs, key=lambda t: t["vdd"])
    v = np.array([t["vdd"] for t in tabs])
    if len(v) < 2 or np.any(np.diff(v) <= 0):
        raise ValueError("supply_interpolator needs tables at two or more distinct supplies")
    fits = {k: interp1d(v, np.stack([np.asarray(t[k], float) for t in tabs]), axis=0,
                        bounds_error=False, fill_value=(np.asarray(tabs[0][k], float),
                                                        np.asarray(tabs[-1][k], float)))
            for k in INTERPOLATED}

    def at(vdd):
        t = dict(tabs[0])
        for k, f in fits.items():
            x = f(vdd)
            t[k] = x if np.ndim(x) else float(x)
        t["vdd"] = float(vdd)
        return t
    return at


def summary(tab):
    """Lines describing the table, for a bench's log."""
    f = lambda a: " ".join(f"{x:.1f}" for x in a)
    out = [f"corner {tab['corner']}, vdd {tab['vdd']:.4g} V, temp {tab['temp']:g} C",
           f"entry (cells 1-31) by band: {f(tab['entry_ps'])} ps; cell 0: {f(tab['entry0_ps'])}",
           "pass (cells 1-30 mean) by band: "
           + f(tab["pass_ps"][:, 1:NCELL - 1].mean(axis=1)) + "; cell 0: " + f(tab["pass_ps"][:, 0]),
           "line at codes 2, 24, 29 by band: " + "; ".join(
               f"{tab['line_ps'][b, 2]:.1f}, {tab['line_ps'][b, 24]:.1f}, {tab['line_ps'][b, 29]:.1f}"
               for b in range(NBAND)),
           f"replica by band: {f(tab['replica_ps'])} ps (code 0: {f(tab['replica_c0_ps'])}); "
           f"falling: {f(tab['replica_fall_ps'])}",
           "falling edges, line at codes 2, 24, 29 by band: " + "; ".join(
               f"{tab['line_fall_ps'][b, 2]:.1f}, {tab['line_fall_ps'][b, 24]:.1f}, "
               f"{tab['line_fall_ps'][b, 29]:.1f}" for b in range(NBAND)),
           f"obuf by band: {f(tab['obuf_ps'])}; spine: {f(tab['spine_ps'])}",
           f"rx {tab['rx_ps']:.2f}, launch {tab['launch_ps']:.2f}, decision edge "
           f"{tab['decide_ps']:.2f}, aperture {tab['aperture_ps']:.2f}, offset {tab['offset_ps']:.2f} ps",
           "code 31, first launch less the running one: " + f(
               tab["first_launch_ps"] - tab["second_launch_ps"]) + " ps",
           f"device evaluations {tab['device_evals'] / 1e6:.2f} M: " + ", ".join(
               f"{n} {i} it x {d} dev" for n, i, d, _ in tab["runs"])]
    return out


def save(tab, path):
    """Write TAB as JSON (a run's record for its plots; benches never read one back)."""
    import json

    def conv(x):
        if isinstance(x, np.ndarray):
            return x.tolist()
        if isinstance(x, (np.floating, np.integer)):
            return x.item()
        if isinstance(x, (list, tuple)):
            return [conv(y) for y in x]
        return x
    with open(path, "w") as fh:
        json.dump({k: conv(v) for k, v in tab.items()}, fh, indent=1)


def load(path):
    """A table written by save(), arrays as numpy arrays."""
    import json
    with open(path) as fh:
        tab = json.load(fh)
    for k in ("line_ps", "pass_ps", "entry_ps", "entry0_ps", "replica_ps", "replica_c0_ps",
              "line_fall_ps", "pass_fall_ps", "entry_fall_ps", "entry0_fall_ps", "replica_fall_ps",
              "obuf_ps", "spine_ps", "first_launch_ps", "second_launch_ps", "t_band_ps"):
        if k in tab:
            tab[k] = np.array(tab[k], float)
    return tab
