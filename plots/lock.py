# ==================================================================================================
# plots/lock.py: the lock transient of a loop run
# ==================================================================================================
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import numpy as np  # noqa: E402

import loopdeck  # noqa: E402
from common import ROOT, BenchError, crossings, save_plot, read_wrdata  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description="BOODLE's lock transient from a loop run folder")
    ap.add_argument("run")
    ap.add_argument("--name", default="loop")
    ap.add_argument("--fin", type=float, default=1.0)
    ap.add_argument("--vdd", type=float, default=0.7)
    ap.add_argument("--retune", action="store_true",
                    help="a register retune run (loopdeck.Stimulus retune=True)")
    ap.add_argument("--what", default="loop bench, tt, 1.0 GHz, every block transistors")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "plots", "lock_tt_1g.png"))
    a = ap.parse_args()
    dat = os.path.join(a.run, a.name + ".dat")
    if not os.path.exists(dat):
        sys.exit(f"plot_lock: {dat} missing: run the loop bench first")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = read_wrdata(dat, [n for n, _ in loopdeck.VECTORS])
    # run kind: retune rising after lock
    half = a.vdd / 2
    lock_r = crossings(*waves["lock"], half)
    rt_r = crossings(*waves["retune"], half)
    rt_after = rt_r[rt_r > lock_r[0]] if len(lock_r) else rt_r
    if len(rt_after) and not a.retune:
        sys.exit(f"plot_lock: {dat}: retune rises at {rt_after[0] * 1e9:.3f} ns, after lock: a "
                 "retune run. Pass --retune for a register retune run (loopdeck, retune=True); a "
                 "pin retune run (bench s2) is plotted by benches/plot_s2.py")
    if a.retune and not len(rt_after):
        sys.exit(f"plot_lock: {dat}: --retune given, but retune never rises after lock")
    stim = loopdeck.Stimulus(a.fin, a.vdd, retune=a.retune)
    try:
        res = loopdeck.measure(waves, stim, a.vdd)
    except BenchError as e:
        sys.exit(f"plot_lock: {e}")
    T = stim.T
    t_rel = stim.t_release
    cyc = lambda t: (np.asarray(t) - t_rel) / T

    fig, ax = plt.subplots(3, 1, figsize=(9, 7.2), sharex=True,
                           gridspec_kw={"height_ratios": [2.2, 1.2, 1.8]})
    t, code = waves["code"]
    _, band = waves["band"]
    ax[0].plot(cyc(t), code, color="C0", lw=1.2, label="code (scode)")
    ax[0].set_ylabel("code")
    ax[0].set_ylim(-1, 33)
    ax[0].set_yticks([0, 2, 8, 16, 24, 29, 31])
    ax[0].grid(alpha=0.3)
    ax0b = ax[0].twinx()
    ax0b.plot(cyc(t), band, color="C3", lw=1.2, ls="--", label="band")
    ax0b.set_ylim(-0.2, 3.4)
    ax0b.set_yticks([0, 1, 2, 3])
    ax0b.set_ylabel("band", color="C3")
    h0, l0 = ax[0].get_legend_handles_labels()
    h1, l1 = ax0b.get_legend_handles_labels()
    ax[0].legend(h0 + h1, l0 + l1, loc="lower right", fontsize=8)

    for i, (n, lab) in enumerate((("lock", "lock"), ("track", "track"), ("oe", "oe"),
                                  ("range_err", "range_err"))):
        tt, v = waves[n]
        ax[1].plot(cyc(tt), v / a.vdd * 0.8 + 1.1 * (3 - i), lw=1.1, label=lab)
        ax[1].text(0.5, 1.1 * (3 - i) + 0.25, lab, fontsize=8)
    ax[1].set_yticks([])
    ax[1].set_ylabel("logic outputs")

    steps = [s for s in res["decisions"] if s["margin_ps"] is not None]
    xs = [cyc(s["t_dec"]) for s in steps]
    ms = [s["margin_ps"] for s in steps]
    cols = ["C2" if s["early"] else "C1" for s in steps]
    ax[2].bar(xs, ms, width=1.2, color=cols)
    for s in res["decisions"]:
        if s["t_dec"] is not None and s["margin_ps"] is None:
            ax[2].plot(cyc(s["t_dec"]), 0, "x", color="C1")
    ax[2].axhline(0, color="k", lw=0.6)
    ax[2].set_ylabel("decision margin (ps)\nearly green, late orange")
    lim = max(60.0, min(250.0, max(abs(m) for m in ms) * 1.1)) if ms else 60.0
    ax[2].set_ylim(-lim, lim)
    ax[2].grid(alpha=0.3)
    ax[2].set_xlabel("input cycles from rstn's release")
    ax[2].set_xlim(-1.5, cyc(stim.t_end) + 0.5)
    for k in range(3):
        if res.get("locked"):
            ax[k].axvline(cyc(res["t_lock"]), color="k", ls=":", lw=0.8)
        if stim.k_step is not None:
            ax[k].axvline(cyc(stim.rise(stim.k_step)), color="C4", ls=":", lw=0.8)
        if stim.retune:
            for tx in (res["t_retune"], res["t_retune_fall"]):
                ax[k].axvline(cyc(tx), color="C4", ls=":", lw=0.8)
    if res.get("locked"):
        ax[0].annotate(f"lock {res['lock_cycles']:.1f} cycles", (cyc(res["t_lock"]), 30),
                       fontsize=8, xytext=(4, 0), textcoords="offset points")
    if stim.k_step is not None:
        ax[0].annotate("input phase +10 % T", (cyc(stim.rise(stim.k_step)), 30), fontsize=8,
                       xytext=(4, -12), textcoords="offset points", color="C4")
    if stim.retune:
        ax[0].annotate("retune high", (cyc(res["t_retune"]), 30), fontsize=8,
                       xytext=(4, -12), textcoords="offset points", color="C4")
    summary = ""
    if res.get("locked") and "phase_error_pct" in res:
        summary = (f"lock_cycles {res['lock_cycles']:.2f}, lock_periods {res['lock_periods']:.3f}, "
                   f"phase error {res['phase_error_pct']:.2f} % of T, "
                   f"track_failures {res['track_failures']}")
    elif stim.retune and res.get("relock_cycles") is not None:
        summary = (f"lock_cycles {res['lock_cycles']:.2f}, relock_cycles "
                   f"{res['relock_cycles']:.2f} from retune's fall, relock_track_failures "
                   f"{res['relock_track_failures']}")
    fig.suptitle(f"BOODLE lock transient: {a.what}\n{summary}", fontsize=10)
    save_plot(fig, a.out, f"{a.run}/{a.name}.dat", "plots/lock.py")


if __name__ == "__main__":
    main()
