# ==================================================================================================
# plots/s2.py: the spine's pulses through an announced retune
# ==================================================================================================
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import numpy as np  # noqa: E402

import loopdeck  # noqa: E402
import s2  # noqa: E402
import plotlib  # noqa: E402
from common import ROOT, BenchError, save_plot, crossings  # noqa: E402


def main():
    ap = argparse.ArgumentParser(
        description="the spine's pulses through an announced retune (bench s2)")
    ap.add_argument("run")
    ap.add_argument("--fin", type=float, default=1.0)
    ap.add_argument("--vdd", type=float, default=0.665)
    ap.add_argument("--what", default="s2 bench, ss, 1.0 GHz, every block transistors")
    ap.add_argument("--retune-cycle", type=float, default=s2.RETUNE_K,
                    help="the run's retune_cycle (benches/s2.py)")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "plots", "s2_retune_ss_1g.png"))
    a = ap.parse_args()
    waves = plotlib.run_waves(a.run, "s2.dat", "s2", "plots/s2.py", [n for n, _ in loopdeck.VECTORS])
    plt = plotlib.pyplot()
    stim = loopdeck.Stimulus(a.fin, a.vdd, pin_retune=(a.retune_cycle, s2.RETUNE_HOLD,
                                                       s2.TRACK_CYCLES))
    try:
        res = loopdeck.measure(waves, stim, a.vdd)
    except BenchError as e:
        sys.exit(f"plots/s2.py: {e}")
    if not res.get("locked") or res.get("relock_cycles") is None:
        sys.exit("plots/s2.py: the run did not lock and relock")
    T, half = stim.T, a.vdd / 2
    flush = [s["t_cs"] for s in res["decisions"] if s["restart"] and s["t_cs"] > res["t_retune"]]
    lock_r = crossings(*waves["lock"], half, "rise")
    t_relock = lock_r[lock_r > res["t_retune_fall"]][0]
    t_rel = stim.t_release
    cyc = lambda t: (np.asarray(t) - t_rel) / T

    fig = plt.figure(figsize=(9, 6.6))
    gs = fig.add_gridspec(2, 2, height_ratios=[1.3, 1.6])
    ax0 = fig.add_subplot(gs[0, :])
    t, code = waves["code"]
    ax0.plot(cyc(t), code, color="C0", lw=1.2, label="code")
    ax0.plot(cyc(t), waves["band"][1] * 8, color="C3", lw=1.0, ls="--", label="band x 8")
    for i, (n, col) in enumerate((("retune", "C4"), ("lock", "C1"), ("oe", "C2"))):
        tt, v = waves[n]
        ax0.plot(cyc(tt), v / a.vdd * 3 - 5 - 4.5 * i, lw=1.0, color=col, label=n)
    ax0.set_ylim(-19, 42)
    ax0.set_ylabel("code; retune, lock, oe")
    ax0.set_xlabel("input cycles from rstn's release")
    ax0.legend(loc="upper right", fontsize=7, ncol=5)
    ax0.grid(alpha=0.3)
    for tx, lab in ((res["t_retune"], "retune"), (flush[0] if flush else None, "flush clk_sar"),
                    (t_relock, "relock")):
        if tx is not None:
            ax0.axvline(cyc(tx), color="k", ls=":", lw=0.8)
            ax0.annotate(lab, (cyc(tx), -18), fontsize=7, xytext=(3, 0), textcoords="offset points")

    spans = [(stim.t_write - 2 * T, (flush[0] if flush else stim.t_clear) + 2 * T, "gate shuts"),
             (t_relock, stim.t_end, "gate reopens")]
    for k, (t0, t1, title) in enumerate(spans):
        ax = fig.add_subplot(gs[1, k])
        for n, col in (("clk_out", "C7"), ("spine_out", "C0")):
            tt, v = waves[n]
            m = (tt >= t0) & (tt <= t1)
            ax.plot((tt[m] - t_rel) / T, v[m] / a.vdd * 100, color=col, lw=1.0, label=n)
        highs, lows = s2.pulses(*waves["spine_out"], a.vdd, t0)
        for p in highs + lows:
            if t0 <= p["start"] and p["start"] + p["width"] <= t1:
                pct = p["width"] / T * 100
                ax.annotate(f"{pct:.1f}", (cyc(p["start"] + p["width"] / 2),
                                           108 if p["high"] else -8), fontsize=6, ha="center",
                            color="C3" if pct < 45 else "k")
        ax.axhline(90, color="C3", lw=0.6, ls=":")
        ax.axhline(50, color="0.5", lw=0.6, ls=":")
        ax.set_ylim(-12, 118)
        ax.set_title(title + ": spine widths, % of T (high above, low below, red < 45)",
                     fontsize=8)
        ax.set_xlabel("input cycles from rstn's release")
        if k == 0:
            ax.set_ylabel("% of vdd")
            ax.legend(loc="lower left", fontsize=7)
        ax.grid(alpha=0.3)
    fig.suptitle(f"BOODLE, an announced retune (retune_pin {s2.RETUNE_HOLD} cycles): {a.what}\n"
                 f"relock {res['relock_cycles']:.2f} cycles from retune's fall", fontsize=10)
    save_plot(fig, a.out, f"{a.run}/s2.dat", "plots/s2.py")


if __name__ == "__main__":
    main()
