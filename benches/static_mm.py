# ==================================================================================================
# benches/static_mm.py: static phase error under seeded mismatch
# ==================================================================================================
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)          # before benches/: benches/model.py is not the model package
import common as cm  # noqa: E402
import modellib as M  # noqa: E402
import smp  # noqa: E402
from model import tables  # noqa: E402
from rx import ck_load, pad_network, pad_source  # noqa: E402
from tctrl import CHGTOL, EDGE, LOGIC, TMAX_PS, TRTOL, load_instances, load_subckt  # noqa: E402

SAMPLES = 30
K_RELEASE = 0          # rstn rises at the falling ck of cycle 0 (low across one rising ck)
KINDS = ("acquisition", "tracking")
# the blocks drawn, in drawing order (TCTRL first: its values are the former tctrl_mm bench's)
MEASURED = ("tctrl", "rx", "smp", "obuf", "spine", "replica")
NO_LOCK_PCT = 50.0     # a draw the model does not lock: its phase anywhere within half a period
RX_CYCLES = 4          # RX deck: the last two source rises measured
AP_SPAN = 6e-12        # SMP: flip searched in +-6 ps of the table's aperture
AP_HALVINGS = 6        # 12 ps / 2^6: within 0.19 ps
AP_T0 = 120e-12        # SMP deck: decision edge
AP_TRST = 40e-12       # SMP deck: rst_dff falls
AP_END = 100e-12       # SMP deck: run ends this long after the decision edge
OB_WARM = 2            # OBUF deck: launches before the measured ones (OBUF's retimed enable)
OB_T1 = 100e-12        # OBUF deck: first launch
OB_HIGH = 200e-12      # OBUF deck: dl_out high (spine and fb rise within it)
OB_LOW = 150e-12       # OBUF deck: past fb's fall (124 ps at ss, band 3)
OB_WARM_HIGH = 80e-12


# ---- draws ----

def cell_subckt(netlist, cell):
    m = re.search(rf"^\.subckt {cell} .*?^\.ends\b.*?$", netlist, re.M | re.S | re.I)
    if not m:
        raise cm.BenchError(f"no .subckt {cell} in $SIGNOFF_NETLIST")
    return m.group(0)


def device_count(text):
    return sum(1 for ln in text.splitlines() if ln[:1] in "Nn")


def draw_values(cells, seed0, k, sigma_v):
    """{cell: delvtrand (V) of each device line} of draw K (0-based), one generator a draw"""
    rng = np.random.default_rng(seed0 * 1000 + k + 1)
    return {c: rng.normal(0.0, sigma_v, device_count(cells[c])) for c in MEASURED}


def with_delvt(text, cell, name, values):
    """Subcircuit CELL renamed NAME with VALUES (None: nominal) on its device lines, in order"""
    if values is not None and device_count(text) != len(values):
        raise cm.BenchError(f"{cell}: {device_count(text)} devices, {len(values)} values")
    lines, i = [], 0
    for ln in text.splitlines():
        if ln.lower().startswith(f".subckt {cell} "):
            ln = re.sub(rf"(?i)^\.subckt {cell} ", f".subckt {name} ", ln)
        elif ln.lower().startswith(".ends"):
            ln = f".ends {name}"
        elif ln[:1] in "Nn":
            if values is not None:
                ln = f"{ln} delvtrand={values[i]:.6g}"
            i += 1
        lines.append(ln)
    return "\n".join(lines)


def copies(cells, cell, draws):
    """Nominal copy {cell}_m0, then {cell}_m1.. for each draw"""
    out = [with_delvt(cells[cell], cell, f"{cell}_m0", None)]
    out += [with_delvt(cells[cell], cell, f"{cell}_m{s + 1}", d[cell]) for s, d in enumerate(draws)]
    return "\n".join(out)


# ---- measurement ----

def crossing_delay(edge, ck_rise):
    """EDGE minus the last ck rising crossing at or before it."""
    earlier = ck_rise[ck_rise <= edge]
    if not len(earlier):
        raise cm.BenchError(f"no ck edge before the edge at {edge * 1e9:.4f} ns")
    return edge - earlier[-1]


def step_diffs(ck_rise, launches, decisions, cause, T):
    """Decision-edge delay minus launch delay for each rising ck in CAUSE (the decision's ck).

    The decision is the one sample_range fall within a quarter period after its ck; the launch the
    one clk_edge rise within a quarter period after the ck a period before. Anything else fails."""
    out = []
    for tc in cause:
        dec = decisions[(decisions > tc - 0.05 * T) & (decisions < tc + 0.25 * T)]
        lau = launches[(launches > tc - 1.05 * T) & (launches < tc - 0.75 * T)]
        if len(dec) != 1 or len(lau) != 1:
            raise cm.BenchError(f"step at {tc * 1e9:.4f} ns: {len(dec)} decision edges, "
                                f"{len(lau)} launches")
        out.append(crossing_delay(dec[0], ck_rise) - crossing_delay(lau[0], ck_rise))
    return np.array(out)


def three_sigma(values):
    """Mean, sigma (n - 1) and max(|mu + 3 sigma|, |mu - 3 sigma|) of at least two finite values."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or len(v) < 2 or not np.all(np.isfinite(v)):
        raise cm.BenchError(f"three_sigma: {len(np.atleast_1d(v))} values, finite ones needed")
    mu, sigma = float(np.mean(v)), float(np.std(v, ddof=1))
    return mu, sigma, max(abs(mu + 3 * sigma), abs(mu - 3 * sigma))


def worst_kind(stats):
    """The kind whose three-sigma figure is largest, from {kind: (mu, sigma, figure)}."""
    if not stats:
        raise cm.BenchError("no kind of step measured")
    return max(stats, key=lambda k: stats[k][2])


def after(edges, t):
    later = edges[edges > t]
    if not len(later):
        raise cm.BenchError(f"no edge after {t * 1e9:.4f} ns")
    return later[0]


# ---- TCTRL: one run a draw (launch, decision edge, sr_match) ----

def tctrl_deck(corner, cell_text, name, T, t_end, data):
    vdd, e = corner.vdd, EDGE / 2
    wire = "{wire_ff*1e-15*c_spread}"
    t_rel = T / 2 + K_RELEASE * T + T / 2
    t_trk = T / 2 + (K_RELEASE + 5) * T + T / 2 + LOGIC * T
    return f"""* static_mm: TCTRL {name}, {corner.name}, {1e-9 / T:g} GHz
{corner.includes()}
{cell_text}
{load_subckt(wire)}Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Vck ck 0 pulse(0 {vdd} {T / 2 - e:.6e} {EDGE} {EDGE} {T / 2 - EDGE:.6e} {T:.6e})
Vrstn rstn 0 pwl(0 0 {t_rel - e:.6e} 0 {t_rel + e:.6e} {vdd})
Vret retune 0 0
Vtrk track 0 pwl(0 0 {t_trk - e:.6e} 0 {t_trk + e:.6e} {vdd})
Cw_ck ck 0 {wire}
Cw_rstn rstn 0 {wire}
Cw_retune retune 0 {wire}
Cw_track track 0 {wire}
Xdut ck rstn retune track clk_edge sample_range smp_en rst_dcdl rst_dff clk_sar restart vdd 0 {name}
{load_instances('0')}.option method=trap rshunt=1e9 chgtol={CHGTOL:g} trtol={TRTOL:g}
.tran 1p {t_end:.6e} 0 {TMAX_PS:g}p
.control
run
wrdata {data} v(ck) v(clk_edge) v(sample_range)
.endc
.end
"""


def tctrl_runs(corner, cells, draws, T):
    """Per instance (nominal first): launch and decision-edge medians (s), and the step diffs"""
    tck = lambda k: T / 2 + k * T
    # release flush in cycle K + 2; step 1 (acquisition) from K + 3, step 2 (tracking) from K + 6
    cause = {"acquisition": [tck(K_RELEASE + 4)], "tracking": [tck(K_RELEASE + 7)]}
    t_end = tck(K_RELEASE + 7) + 0.25 * T
    out = []
    for s in range(len(draws) + 1):
        name = f"tctrl_m{s}"
        text = with_delvt(cells["tctrl"], "tctrl", name, draws[s - 1]["tctrl"] if s else None)
        data = os.path.join(corner.dir, f"mm{s}.dat")
        cm.run_ngspice(corner, f"mm{s}", tctrl_deck(corner, text, name, T, t_end, data))
        w = cm.read_wrdata(data, ["ck", "clk_edge", "sample_range"])
        h = corner.vdd / 2
        ck_rise = cm.crossings(*w["ck"], h, "rise")
        launches = cm.crossings(*w["clk_edge"], h, "rise")
        decisions = cm.crossings(*w["sample_range"], h, "fall")
        diffs = {k: step_diffs(ck_rise, launches, decisions, cause[k], T)[0] for k in KINDS}
        launch = np.median([crossing_delay(x, ck_rise) for x in launches if x > ck_rise[0]])
        decide = np.median([crossing_delay(x, ck_rise) for x in decisions if x > ck_rise[0]])
        print(f"# sample {s}: " + ", ".join(f"{k} {diffs[k] * 1e12:+.3f} ps" for k in KINDS)
              + f"; launch {launch * 1e12:.3f} ps, decision edge {decide * 1e12:.3f} ps")
        out.append({"launch": launch, "decide": decide, "diffs": diffs})
    return out


def sr_match(runs, n_dev, seed0, vt_sigma_mv):
    """sr_match_mismatch's figures from the draws' TCTRL runs (the former tctrl_mm's)"""
    diffs = {k: [r["diffs"][k] for r in runs[1:]] for k in KINDS}
    stats = {k: three_sigma(np.array(diffs[k]) * 1e12) for k in KINDS}
    for k in KINDS:
        mu, sigma, fig = stats[k]
        print(f"# {k}: mean {mu:+.3f} ps, sigma {sigma:.3f} ps, worst sample "
              f"{max(diffs[k], key=abs) * 1e12:+.3f} ps")
        cm.figure(f"{k[:3]}_mean_ps", mu)
        cm.figure(f"{k[:3]}_sigma_ps", sigma)
        cm.figure(f"{k[:3]}_3sigma_ps", fig)
    worst = worst_kind(stats)
    cm.figure("sr_mm_mean_ps", stats[worst][0])
    cm.figure("sr_mm_sigma_ps", stats[worst][1])
    cm.figure("sr_mm_3sigma_ps", stats[worst][2])
    cm.figure("samples", len(runs) - 1)
    print(f"# worst kind: {worst}; {len(runs) - 1} samples + the nominal cell, sigma "
          f"{vt_sigma_mv:g} mV on each of TCTRL's {n_dev} devices, seed {seed0}")


# ---- RX: every draw in one deck ----

def rx_run(corner, cells, draws, T):
    """rx (s) of each instance: source rising crossing to ck rising crossing, median"""
    n = len(draws) + 1
    L = [f"* static_mm: RX, nominal and {n - 1} draws, {corner.name}", corner.includes(),
         copies(cells, "rx", draws), f"Vrx vrx 0 {corner.vdd}", f"Vb vb 0 {corner.vdd}",
         pad_source("Vsrc", "src", T, vdd=f"{corner.vdd:.6g}", delay=0.2 * T)]
    for s in range(n):
        L += [pad_network("src", f"pad{s}", f"_{s}"), f"Xrx{s} pad{s} ck{s} vrx 0 rx_m{s}",
              ck_load(f"ck{s}", "vb", f"_{s}")]
    data = os.path.join(corner.dir, "mm_rx.dat")
    L += [".option method=trap gminsteps=0", f".tran 1p {RX_CYCLES * T:.6e}", ".control", "run",
          f"wrdata {data} v(src) " + " ".join(f"v(ck{s})" for s in range(n)), ".endc", ".end", ""]
    cm.run_ngspice(corner, "mm_rx", "\n".join(L))
    w = cm.read_wrdata(data, ["src"] + [f"ck{s}" for s in range(n)])
    h = corner.vdd / 2
    src = cm.crossings(*w["src"], h, "rise")[-2:]
    out = []
    for s in range(n):
        ck = cm.crossings(*w[f"ck{s}"], h, "rise")
        out.append(float(np.median([after(ck, x) - x for x in src])))
    return out


# ---- SMP: every draw in one deck a halving ----

def smp_run(corner, cell_text, skew, tag):
    """Early (its final value) of the sampler smp_m0, fb at AP_T0 + SKEW, the decision edge at AP_T0"""
    vdd, e, wire = corner.vdd, smp.EDGE / 2, "{wire_ff*1e-15*c_spread}"
    tf = AP_T0 + skew
    data = os.path.join(corner.dir, f"{tag}.dat")
    L = smp.deck_head(corner, f"static_mm {tag}") + [
        cell_text, f"Ven en 0 {vdd}",
        f"Vrst rst 0 pwl(0 {vdd} {AP_TRST - e:.6e} {vdd} {AP_TRST + e:.6e} 0)",
        f"Vsr sr 0 pwl(0 {vdd} {AP_T0 - e:.9e} {vdd} {AP_T0 + e:.9e} 0)",
        f"Vfb fb 0 pwl(0 0 {tf - e:.9e} 0 {tf + e:.9e} {vdd})",
        f"Cw_en en 0 {wire}", f"Cw_rst rst 0 {wire}", f"Cw_sr sr 0 {wire}", f"Cw_fb fb 0 {wire}",
        "X0 fb en sr rst e vdd vss smp_m0", "Xl e vdd vss smp_load",
        ".option method=trap rshunt=1e9", f".tran 0.1p {AP_T0 + AP_END:.6e} 0 0.5p", ".control",
        "run", f"wrdata {data} v(e)", ".endc", ".end", ""]
    cm.run_ngspice(corner, tag, "\n".join(L))
    v = cm.read_wrdata(data, ["e"])["e"][1][-1]
    if 0.1 * vdd < v < 0.9 * vdd:
        # within the flop's unresolved span of its flip point: counted by its sign
        print(f"# {tag}: unresolved ({v:.3f} V) at {skew * 1e12:+.3f} ps")
    return v > vdd / 2


def smp_flips(corner, cells, draws, centre):
    """Flip point (s) of each instance: bisection in CENTRE +- AP_SPAN, one sampler a run (a deck
    of every draw took 3.3 times the evaluations: each sampler's edges refine the common step)"""
    out = []
    for s in range(len(draws) + 1):
        # the round's one sampler is instance 0 of its deck
        text = with_delvt(cells["smp"], "smp", "smp_m0", draws[s - 1]["smp"] if s else None)

        def early(x, tag):
            return smp_run(corner, text, x, tag)
        lo, hi = centre - AP_SPAN, centre + AP_SPAN
        seen_early = seen_late = False
        for it in range(AP_HALVINGS):
            mid = 0.5 * (lo + hi)
            if early(mid, f"mm_ap{s}_{it}"):
                lo, seen_early = mid, True
            else:
                hi, seen_late = mid, True
        # an end never crossed is checked: early at the lower end, late at the upper
        if not seen_early and not early(lo, f"mm_ap{s}_lo"):
            raise cm.BenchError(f"SMP instance {s}: flip below {lo * 1e12:.2f} ps")
        if not seen_late and early(hi, f"mm_ap{s}_hi"):
            raise cm.BenchError(f"SMP instance {s}: flip above {hi * 1e12:.2f} ps")
        out.append(0.5 * (lo + hi))
    return out


# ---- OBUF, the spine and the replica: every draw in one deck ----

def dl_ramps(corner, bands):
    """dl_out's 20-80 % rise time (s) at each band's code-0 launch of the table's run"""
    plan, _ = tables.code0_plan(bands, corner.wire_factor)
    w = cm.read_wrdata(os.path.join(corner.dir, "mcode0.dat"),
                       ["clk_edge", "dl_out", "fb", "out", "sout"])
    t, v = w["dl_out"]
    out = {}
    for b, t_l, _, measured in plan:
        if measured:
            r20 = after(cm.crossings(t, v, 0.2 * corner.vdd, "rise"), t_l)
            out[b] = after(cm.crossings(t, v, 0.8 * corner.vdd, "rise"), r20) - r20
    return out


def obuf_run(corner, cells, draws, ramps):
    """{band: [(obuf, spine, replica) of each instance]} (s), dl_out an ideal ramp a band"""
    n, vdd, wire = len(draws) + 1, corner.vdd, "{wire_ff*1e-15*c_spread}"
    bands = sorted(ramps)
    pts, t, meas = [(0.0, 0.0)], OB_T1, {}
    edges = [(None, 15e-12 / 0.6, OB_WARM_HIGH)] * OB_WARM + [(b, ramps[b] / 0.6, OB_HIGH)
                                                               for b in bands]
    for b, tr, high in edges:
        pts += [(t, 0.0), (t + tr, vdd), (t + tr + high, vdd), (t + 2 * tr + high, 0.0)]
        if b is not None:
            meas[b] = t + tr / 2                       # dl_out's 50 % crossing
        t += 2 * tr + high + OB_LOW
    pwl = "pwl(" + " ".join(f"{a:.6e} {x:.6g}" for a, x in pts) + ")"
    L = [f"* static_mm: OBUF, spine, replica, nominal and {n - 1} draws, {corner.name}",
         corner.includes()] + [copies(cells, c, draws) for c in ("obuf", "spine", "replica")]
    L += [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vdl dl 0 {pwl}", f"Voe oe 0 {vdd}",
          f"Vclr clr 0 pwl(0 {vdd} {OB_T1 - 40e-12:.6e} {vdd} {OB_T1 - 20e-12:.6e} 0)",
          "Vtr1 trim1 0 0", "Vtr0 trim0 0 0", f"Cw_oe oe vss {wire}", f"Cw_clr clr vss {wire}"]
    for s in range(n):
        L += [f"Xob{s} dl oe clr out{s} vdd vss obuf_m{s}", f"Cload{s} out{s} vss {{20e-15*c_spread}}",
              f"Xsp{s} out{s} sout{s} vdd vss spine_m{s}",
              f"Xrep{s} dl trim1 trim0 fb{s} vdd vss replica_m{s}",
              f"Nfbp{s} fbl{s} fb{s} vdd vdd pmos_lvt l=20n nfin={tables.FB_LOAD_FINS // 2}",
              f"Nfbn{s} fbl{s} fb{s} vss vss nmos_lvt l=20n nfin={tables.FB_LOAD_FINS // 2}",
              f"Cfbl{s} fbl{s} vss {wire}"]
    data = os.path.join(corner.dir, "mm_obuf.dat")
    vec = [f"v(out{s}) v(sout{s}) v(fb{s})" for s in range(n)]
    L += [f".option method=trap rshunt=1e9 {tables.NEWTON}",
          f".tran 0.5p {t:.6e} 0 {tables.line_tmax(corner)}", ".control", "run",
          f"wrdata {data} " + " ".join(vec), ".endc", ".end", ""]
    cm.run_ngspice(corner, "mm_obuf", "\n".join(L))
    names = [f"{x}{s}" for s in range(n) for x in ("out", "sout", "fb")]
    w = cm.read_wrdata(data, names)
    h = vdd / 2
    X = {m: cm.crossings(*w[m], h, "rise") for m in names}
    out = {}
    for b in bands:
        td, row = meas[b], []
        for s in range(n):
            to = after(X[f"out{s}"], td)
            ts, tf = after(X[f"sout{s}"], to), after(X[f"fb{s}"], td)
            if max(ts, tf) > td + OB_HIGH:
                raise cm.BenchError(f"OBUF deck, band {b}, instance {s}: an edge after dl_out's fall")
            row.append((to - td, ts - to, tf - td))
        out[b] = row
    return out


# ---- the draws' tables ----

def draw_table(nom, d):
    """The nominal table with a draw's slots: each slot the table's plus the draw's change
    (delays in ps); the offset derived as tables.assemble derives it"""
    t = dict(nom)
    for k in ("rx_ps", "launch_ps", "decide_ps", "aperture_ps"):
        t[k] = nom[k] + d[k]
    for k in ("obuf_ps", "spine_ps", "replica_ps"):
        t[k] = np.asarray(nom[k], float) + d[k]
    t["offset_ps"] = tables.offset_ps(t)
    return t


def model_error(tab, f):
    e, band, r, _ = M.static_phase(tab, f)
    return (float(e), band, r) if np.isfinite(e) else (NO_LOCK_PCT, None, None)


def body(corner):
    fin = corner.param("fin_ghz", 2.0)
    T = 1e-9 / fin
    n_samples = int(corner.param("mm_samples", SAMPLES))
    seed0 = int(corner.seed) if corner.seed else 1
    sigma_v = corner.vt_sigma_mv * 1e-3
    text = open(corner.netlist).read()
    cells = {c: cell_subckt(text, c) for c in MEASURED}
    draws = [draw_values(cells, seed0, k, sigma_v) for k in range(n_samples)]

    nom = tables.measure(corner)
    tables.save(nom, os.path.join(corner.dir, "static_mm_table.json"))
    for ln in tables.summary(nom):
        print("# table: " + ln)
    print(f"# table: {nom['device_evals'] / 1e6:.2f} M evaluations")
    ev0 = cm.LEDGER.evals

    tc = tctrl_runs(corner, cells, draws, T)
    sr_match(tc, device_count(cells["tctrl"]), seed0, corner.vt_sigma_mv)
    ev1 = cm.LEDGER.evals
    rx = rx_run(corner, cells, draws, T)
    ev2 = cm.LEDGER.evals
    ap = smp_flips(corner, cells, draws, nom["aperture_ps"] * 1e-12)
    ev3 = cm.LEDGER.evals
    ob = obuf_run(corner, cells, draws, dl_ramps(corner, nom["bands"]))
    ev4 = cm.LEDGER.evals
    print(f"# evaluations (M): table {ev0 / 1e6:.2f}, TCTRL {(ev1 - ev0) / 1e6:.2f}, RX "
          f"{(ev2 - ev1) / 1e6:.2f}, SMP {(ev3 - ev2) / 1e6:.2f}, OBUF/spine/replica "
          f"{(ev4 - ev3) / 1e6:.2f}")
    print(f"# nominal instances less the table (ps): rx {(rx[0] * 1e12 - nom['rx_ps']):+.3f}, "
          f"aperture {(ap[0] * 1e12 - nom['aperture_ps']):+.3f}, obuf/spine/replica by band "
          + "; ".join(f"{(ob[b][0][0] * 1e12 - nom['obuf_ps'][b]):+.2f}/"
                      f"{(ob[b][0][1] * 1e12 - nom['spine_ps'][b]):+.2f}/"
                      f"{(ob[b][0][2] * 1e12 - nom['replica_ps'][b]):+.2f}" for b in sorted(ob)))

    (e_w, f_w, b_w, r_w), (d_w, fd, bd, rd) = M.worst_over_range(nom)
    print(f"# nominal table, 1.000-2.000 GHz in 1 MHz steps: worst static error {e_w:+.3f} % at "
          f"{f_w:.3f} GHz (band {b_w}, R {r_w}); worst dither {d_w:.3f} % at {fd:.3f} GHz "
          f"(band {bd}, R {rd})")
    freqs = {"1p0": 1.0, "2p0": 2.0, "worst": f_w}
    errs = {k: [] for k in freqs}
    rows = []
    for k in range(n_samples):
        s = k + 1
        d = {"rx_ps": (rx[s] - rx[0]) * 1e12,
             "launch_ps": (tc[s]["launch"] - tc[0]["launch"]) * 1e12,
             "decide_ps": (tc[s]["decide"] - tc[0]["decide"]) * 1e12,
             "aperture_ps": (ap[s] - ap[0]) * 1e12}
        for j, key in enumerate(("obuf_ps", "spine_ps", "replica_ps")):
            d[key] = np.array([(ob[b][s][j] - ob[b][0][j]) * 1e12 if b in ob else 0.0
                               for b in range(tables.NBAND)])
        tab = draw_table(nom, d)
        res = {name: model_error(tab, f) for name, f in freqs.items()}
        for name in freqs:
            errs[name].append(res[name][0])
        rows.append((k, d, res))
        print(f"# draw {k}: rx {d['rx_ps']:+.2f}, launch {d['launch_ps']:+.2f}, decision edge "
              f"{d['decide_ps']:+.2f}, aperture {d['aperture_ps']:+.2f}, obuf "
              + "/".join(f"{x:+.2f}" for x in d["obuf_ps"]) + ", spine "
              + "/".join(f"{x:+.2f}" for x in d["spine_ps"]) + ", replica "
              + "/".join(f"{x:+.2f}" for x in d["replica_ps"]) + " ps; error "
              + ", ".join(f"{name} {res[name][0]:+.3f} % (band {res[name][1]}, R {res[name][2]})"
                          for name in freqs))
    write_draws(os.path.join(corner.dir, "static_mm_draws.csv"), rows, freqs)
    for name, f in freqs.items():
        e0 = model_error(nom, f)
        mu, sigma, fig = three_sigma(errs[name])
        print(f"# {name} ({f:.3f} GHz): nominal {e0[0]:+.3f} %, mean {mu:+.3f} %, sigma "
              f"{sigma:.3f} %, worst draw {max(errs[name], key=abs):+.3f} %")
        cm.figure(f"static_mm_{name}_pct", fig, "%")
        cm.figure(f"static_mm_{name}_mean_pct", mu, "%")
        cm.figure(f"static_mm_{name}_sigma_pct", sigma, "%")
    cm.figure("worst_f_ghz", f_w, "GHz")
    cm.figure("devices_with_delvtrand", sum(device_count(cells[c]) for c in MEASURED))
    print(f"# {n_samples} draws, sigma {corner.vt_sigma_mv:g} mV on each device of "
          + ", ".join(f"{c} ({device_count(cells[c])})" for c in MEASURED) + f", seed {seed0}")


def write_draws(path, rows, freqs):
    with open(path, "w") as fh:
        fh.write("draw,rx_ps,launch_ps,decide_ps,aperture_ps,"
                 + ",".join(f"{k}{b}" for k in ("obuf_ps", "spine_ps", "replica_ps")
                            for b in range(tables.NBAND))
                 + "," + ",".join(f"err_{n}_pct,band_{n},r_{n}" for n in freqs) + "\n")
        for k, d, res in rows:
            vals = [d["rx_ps"], d["launch_ps"], d["decide_ps"], d["aperture_ps"]]
            vals += [x for key in ("obuf_ps", "spine_ps", "replica_ps") for x in d[key]]
            fh.write(f"{k}," + ",".join(f"{x:.4f}" for x in vals) + ","
                     + ",".join(f"{res[n][0]:.4f},{res[n][1]},{res[n][2]}" for n in freqs) + "\n")


if __name__ == "__main__":
    cm.main(body)
