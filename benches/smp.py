# ==================================================================================================
# benches/smp.py: the sampler alone
# ==================================================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as cm  # noqa: E402

EDGE = 15e-12
T0 = 200e-12          # aperture runs' decision edge
T_RST = 80e-12        # aperture runs' rst_dff fall
VALID = 100e-12       # early's budget
HALVINGS = 15         # to 2.4 fs
# step run: acting truncation-error test, trtol 1, 2 ps cap
STEP_OPTIONS = "chgtol=1e-16 trtol=1"
STEP_TMAX = "2p"


def deck_head(corner, title):
    return [f"* smp bench: {title}", corner.includes(),
            f"Vdd vdd 0 {corner.vdd}", "Vss vss 0 0",
            ".subckt smp_load a vdd vss", "Nn y a vss vss nmos_lvt l=20n nfin=1",
            "Np y a vdd vdd pmos_lvt l=20n nfin=1", ".ends"]


def aperture_run(corner, skews, tag, t_end=T0 + 150e-12):
    """Early (final value) and early's rise time after T0, for fb at T0 + s, s in skews."""
    vdd, e, wire = corner.vdd, EDGE / 2, "{wire_ff*1e-15*c_spread}"
    L = deck_head(corner, f"aperture {tag}")
    L += [f"Ven en 0 {vdd}", f"Vrst rst 0 pwl(0 {vdd} {T_RST - e:.6e} {vdd} {T_RST + e:.6e} 0)",
          f"Cw_en en 0 {wire}", f"Cw_rst rst 0 {wire}"]
    for i, s in enumerate(skews):
        tf = T0 + s
        L += [f"Vfb{i} fb{i} 0 pwl(0 0 {tf - e:.9e} 0 {tf + e:.9e} {vdd})",
              f"Vsr{i} sr{i} 0 pwl(0 {vdd} {T0 - e:.9e} {vdd} {T0 + e:.9e} 0)",
              f"Cw_fb{i} fb{i} 0 {wire}", f"Cw_sr{i} sr{i} 0 {wire}",
              f"X{i} fb{i} en sr{i} rst e{i} vdd vss smp", f"Xl{i} e{i} vdd vss smp_load"]
    dat = os.path.join(corner.dir, f"{tag}.dat")
    L += [".option method=trap rshunt=1e9", f".tran 0.1p {t_end:.6e} 0 0.5p", ".control", "run",
          f"wrdata {dat} " + " ".join(f"v(e{i})" for i in range(len(skews))), ".endc", ".end"]
    cm.run_ngspice(corner, tag, "\n".join(L) + "\n")
    w = cm.read_wrdata(dat, [f"e{i}" for i in range(len(skews))])
    out = []
    for i in range(len(skews)):
        t, v = w[f"e{i}"]
        if 0.1 * vdd < v[-1] < 0.9 * vdd:
            raise cm.BenchError(f"{tag}: early unresolved ({v[-1]:.3f} V) at the run's end, "
                                f"{(t_end - T0) * 1e12:.0f} ps after the decision edge")
        final = v[-1] > vdd / 2
        r = cm.crossings(t, v, vdd / 2, "rise")
        r = r[r > T0 - 50e-12]
        out.append({"early": final, "t": (r[-1] - T0) if len(r) and final else np.nan})
    return out


def find_flip(corner, halvings=HALVINGS, tag="aperture", span=40e-12):
    """The interval (lo, hi) holding the skew at which the decision flips."""
    lo, hi = -span, span
    r = aperture_run(corner, [lo, hi], f"{tag}_ends")
    if not r[0]["early"] or r[1]["early"]:
        raise cm.BenchError(f"no flip between {lo * 1e12:.3f} and {hi * 1e12:.3f} ps: "
                            f"{[x['early'] for x in r]}")
    for it in range(halvings):
        mid = (lo + hi) / 2
        if aperture_run(corner, [mid], f"{tag}{it}")[0]["early"]:
            lo = mid
        else:
            hi = mid
    return lo, hi


def step_run(corner, T):
    """Four steps (acquisition and tracking, early and late): early against the truth."""
    vdd, e, wire = corner.vdd, EDGE / 2, "{wire_ff*1e-15*c_spread}"
    ts = T                        # a settling cycle first

    def pwl(pts):
        out = []
        for a, x0, x1 in pts:
            out += [f"{a - e:.9e} {x0}", f"{a + e:.9e} {x1}"]
        return "pwl(" + " ".join(out) + ")"
    L = deck_head(corner, f"one step at {1e-9 / T:.3g} GHz")
    # rst_dff
    L += [f"Vrst rst 0 pwl(0 {vdd} {ts - e:.9e} {vdd} {ts + e:.9e} 0 "
          f"{ts + 2.5 * T - e:.9e} 0 {ts + 2.5 * T + e:.9e} {vdd} {ts + 3 * T - e:.9e} {vdd} "
          f"{ts + 3 * T + e:.9e} 0)", f"Cw_rst rst 0 {wire}"]
    cases = []
    for mode in ("acq", "trk"):
        for truth, skew in ((1, -20e-12), (0, 20e-12)):
            i = len(cases)
            cases.append((mode, truth))
            if mode == "acq":
                en = pwl([(ts, 0, vdd), (ts + 2.5 * T, vdd, 0)])
                sr = pwl([(ts, 0, vdd), (ts + T, vdd, 0)])
                fbs = [ts + T + skew]
            else:
                en = pwl([(ts + 0.5 * T, 0, vdd), (ts + 1.5 * T, vdd, 0)])
                sr = pwl([(ts + 0.5 * T, 0, vdd), (ts + T, vdd, 0)])
                fbs = [ts + k * T + skew for k in range(-1, 4)]
            fb = pwl([x for f in fbs for x in ((f, 0, vdd), (f + T / 2, vdd, 0))])
            L += [f"Ven{i} en{i} 0 {en}", f"Vsr{i} sr{i} 0 {sr}", f"Vfb{i} fb{i} 0 {fb}",
                  f"Cw_en{i} en{i} 0 {wire}", f"Cw_sr{i} sr{i} 0 {wire}", f"Cw_fb{i} fb{i} 0 {wire}",
                  f"Vdd{i} vdd{i} 0 {vdd}",
                  f"X{i} fb{i} en{i} sr{i} rst e{i} vdd{i} vss smp", f"Xl{i} e{i} vdd vss smp_load"]
    dat = os.path.join(corner.dir, "step.dat")
    t_end = ts + 3.6 * T
    L += [f".option method=trap rshunt=1e9 {STEP_OPTIONS}", f".tran 0.5p {t_end:.6e} 0 {STEP_TMAX}",
          ".control", "run",
          f"wrdata {dat} " + " ".join(f"v(e{i})" for i in range(len(cases)))
          + " " + " ".join(f"i(Vdd{i})" for i in range(len(cases))), ".endc", ".end"]
    cm.run_ngspice(corner, "step", "\n".join(L) + "\n")
    w = cm.read_wrdata(dat, [f"e{i}" for i in range(len(cases))] + [f"i{i}" for i in range(len(cases))])
    # tracking step power
    ti, ii = w[f"i{cases.index(('trk', 1))}"]
    sel = (ti >= ts) & (ti <= ts + 3 * T)
    power = -np.trapezoid(ii[sel], ti[sel]) / (ti[sel][-1] - ti[sel][0]) * vdd * 1e6
    errors, holds = 0, []
    t_dec, t_sar, t_c1 = ts + T, ts + 2.5 * T, ts + 3 * T
    for i, (mode, truth) in enumerate(cases):
        t, v = w[f"e{i}"]
        seg = (t >= t_dec + VALID) & (t <= t_c1)
        good = (v[seg] > 0.9 * vdd).all() if truth else (v[seg] < 0.1 * vdd).all()
        before = cm.crossings(t[(t > ts) & (t < t_c1)], v[(t > ts) & (t < t_c1)], vdd / 2, "both")
        n_expect = 1 if truth else 0
        if not good or len(before) != n_expect:
            errors += 1
            print(f"# step {mode} truth {truth}: early wrong or glitching "
                  f"({len(before)} crossings before the next C1)")
        if truth:
            f = cm.crossings(t[t > t_sar], v[t > t_sar], vdd / 2, "fall")
            if not len(f):
                raise cm.BenchError(f"step {mode}: early never leaves its value after clk_sar")
            holds.append(f[0] - t_sar)
    return errors, min(holds), power


def body(corner):
    fin = corner.param("fin_ghz", 2.0)
    T = 1e-9 / fin
    lo, hi = find_flip(corner)
    flip = (lo + hi) / 2
    print(f"# flip point between {lo * 1e12:.4f} and {hi * 1e12:.4f} ps")
    ds = np.array([20e-12, 1e-12, 1e-13, 1e-14, 1e-15])
    r = aperture_run(corner, flip - ds, "resolution", t_end=T0 + 200e-12)
    if not all(x["early"] for x in r) or any(np.isnan(x["t"]) for x in r):
        raise cm.BenchError("resolution runs: early did not rise on the early side")
    t = np.array([x["t"] for x in r])
    for d, x in zip(ds, t):
        print(f"# fb {d * 1e12:g} ps before the flip point: early {x * 1e12:.1f} ps after the decision edge")
    tau = np.polyfit(-np.log(ds[2:]), t[2:], 1)[0]
    errors, hold, power = step_run(corner, T)
    cm.figure("aperture_ps", flip * 1e12)
    cm.figure("early_valid_ps", t[1] * 1e12)
    cm.figure("early_valid_20ps_ps", t[0] * 1e12)
    cm.figure("tau_ps", tau * 1e12)
    cm.figure("early_hold_ps", hold * 1e12)
    cm.figure("early_hold_margin_ps", (hold - T / 2) * 1e12)
    cm.figure("early_errors", errors)
    cm.figure("power_uw", power)


if __name__ == "__main__":
    cm.main(body)
