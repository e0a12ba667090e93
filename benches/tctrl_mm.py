# ==================================================================================================
# benches/tctrl_mm.py: TCTRL's decision-edge matching under seeded mismatch
# ==================================================================================================
import os
import re

import numpy as np

import common as cm
from tctrl import CHGTOL, EDGE, LOGIC, TMAX_PS, TRTOL, load_instances, load_subckt

SAMPLES = 30
K_RELEASE = 0          # rstn rises at the falling ck of cycle 0 (low across one rising ck)
KINDS = ("acquisition", "tracking")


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


# ---- deck ----

def cell_subckt(netlist):
    m = re.search(r"^\.subckt tctrl .*?^\.ends\b.*?$", netlist, re.M | re.S | re.I)
    if not m:
        raise cm.BenchError("no .subckt tctrl in $SIGNOFF_NETLIST")
    return m.group(0)


def mismatched(cell, name, rng, sigma_v):
    """CELL renamed NAME with delvtrand drawn on every device line; returns (text, devices)."""
    lines, n = [], 0
    for ln in cell.splitlines():
        if ln.lower().startswith(".subckt tctrl "):
            ln = re.sub(r"(?i)^\.subckt tctrl ", f".subckt {name} ", ln)
        elif ln[:1] in "Nn":
            n += 1
            if sigma_v > 0:
                ln = f"{ln} delvtrand={rng.normal(0.0, sigma_v):.6g}"
        lines.append(ln)
    return "\n".join(lines), n


def deck(corner, cell_text, name, T, t_end, data):
    vdd, e = corner.vdd, EDGE / 2
    wire = "{wire_ff*1e-15*c_spread}"
    t_rel = T / 2 + K_RELEASE * T + T / 2
    t_trk = T / 2 + (K_RELEASE + 5) * T + T / 2 + LOGIC * T
    return f"""* tctrl_mm sample {name}: {corner.name}, {1e-9 / T:g} GHz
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


def body(corner):
    fin = corner.param("fin_ghz", 2.0)
    T = 1e-9 / fin
    n_samples = int(corner.param("mm_samples", SAMPLES))
    seed0 = int(corner.seed) if corner.seed else 1
    sigma_v = corner.vt_sigma_mv * 1e-3
    cell = cell_subckt(open(corner.netlist).read())
    tck = lambda k: T / 2 + k * T

    # release flush in cycle K + 2; step 1 (acquisition) from K + 3, step 2 (tracking) from K + 6
    cause = {"acquisition": [tck(K_RELEASE + 4)], "tracking": [tck(K_RELEASE + 7)]}
    t_end = tck(K_RELEASE + 7) + 0.25 * T
    diffs = {k: [] for k in KINDS}
    for s in range(n_samples + 1):
        rng = np.random.default_rng(seed0 * 1000 + s)
        name = f"tctrl_m{s}"
        text, ndev = mismatched(cell, name, rng, sigma_v if s else 0.0)
        data = os.path.join(corner.dir, f"mm{s}.dat")
        cm.run_ngspice(corner, f"mm{s}", deck(corner, text, name, T, t_end, data))
        w = cm.read_wrdata(data, ["ck", "clk_edge", "sample_range"])
        h = corner.vdd / 2
        ck_rise = cm.crossings(*w["ck"], h, "rise")
        launches = cm.crossings(*w["clk_edge"], h, "rise")
        decisions = cm.crossings(*w["sample_range"], h, "fall")
        row = []
        for k in KINDS:
            d = step_diffs(ck_rise, launches, decisions, cause[k], T)
            row.append(d[0])
            if s:
                diffs[k].append(d[0])
        print(f"# sample {s}: " + ", ".join(f"{k} {x * 1e12:+.3f} ps" for k, x in zip(KINDS, row)))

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
    cm.figure("samples", n_samples)
    cm.figure("devices_with_delvtrand", ndev)
    print(f"# worst kind: {worst}; {n_samples} samples + the nominal cell, sigma "
          f"{corner.vt_sigma_mv:g} mV on each of TCTRL's {ndev} devices, seed {seed0}")


if __name__ == "__main__":
    cm.main(body)
