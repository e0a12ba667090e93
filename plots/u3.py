# ==================================================================================================
# plots/u3.py: a manual band change while tracking
# ==================================================================================================
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import numpy as np  # noqa: E402

import glitch_band  # noqa: E402
import plotlib  # noqa: E402
from common import ROOT, crossings, save_plot  # noqa: E402
from s2 import pulses  # noqa: E402


def main():
    ap = argparse.ArgumentParser(
        description="a manual band change while tracking (bench glitch_band)")
    ap.add_argument("run")
    ap.add_argument("--fin", type=float, required=True)
    ap.add_argument("--vdd", type=float, default=0.665)
    ap.add_argument("--what", default="glitch_band")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "plots", "u3_band_change.png"))
    a = ap.parse_args()
    w = plotlib.run_waves(a.run, "glitch_band.dat", "glitch_band", "plots/u3.py", [n for n, _ in glitch_band.VECTORS])
    plt = plotlib.pyplot()
    T, v, half = 1e-9 / a.fin, a.vdd, a.vdd / 2
    ns = lambda t: np.asarray(t) * 1e9
    fig, ax = plt.subplots(2, 1, figsize=(9, 5.6), sharex=True,
                           gridspec_kw={"height_ratios": [1.0, 1.7]})
    rows = [("oe", "C2"), ("track", "C4"), ("b0", "C3"), ("b1", "C1"), ("en", "k")]
    for i, (n, col) in enumerate(rows):
        t, y = w[n]
        ax[0].plot(ns(t), y / v * 0.8 + 1.1 * (len(rows) - 1 - i), color=col, lw=1.0)
        ax[0].annotate(n if n != "en" else "OBUF en", (ns(t[0]), 1.1 * (len(rows) - 1 - i) + 0.2),
                       fontsize=7, color=col)
    ax[0].set_yticks([])
    ax[0].set_title(a.what, fontsize=8)
    for n, col, off in (("dl_out", "0.55", 1.25), ("spine_out", "C0", 0.0)):
        t, y = w[n]
        ax[1].plot(ns(t), y / v + off, color=col, lw=0.9, label=n)
    t, y = w["spine_out"]
    highs, lows = pulses(t, y, v, 0.0)
    for p in highs + lows:
        pct = p["width"] / T * 100
        x = ns(p["start"] + p["width"] / 2)
        ax[1].annotate(f"{pct:.1f}", (x, 1.06 if p["high"] else -0.14), fontsize=5.5, ha="center",
                       color="red" if pct < 45 else "0.2")
    for n, lab in (("oe", "oe"), ("b0", "band"), ("b1", "band"), ("track", "track")):
        for tx in crossings(*w[n], half, "both"):
            for x in ax:
                x.axvline(ns(tx), color="0.6", ls=":", lw=0.7)
    ax[1].set_ylim(-0.3, 2.45)
    ax[1].set_yticks([0, 1, 1.25, 2.25])
    ax[1].set_yticklabels(["0", "vdd", "0", "vdd"])
    ax[1].set_xlabel("ns")
    ax[1].legend(loc="upper left", fontsize=7, ncol=2)
    save_plot(fig, a.out, os.path.join(a.run, "glitch_band.dat"), "plots/u3.py")


if __name__ == "__main__":
    main()
