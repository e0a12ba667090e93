"""TCTRL's outputs from a tctrl bench run -> docs/plots/tctrl_timing.png.

Reads the run folder that `signoff sim signoff/boodle.toml tctrl --corner tt` leaves
(build/signoff/boodle.sim.tctrl/spec/tctrl/tt/tctrl.dat, 2 GHz) and draws three windows of it:
the release and acquisition steps 1-2, tracking steps into the first retune, and the third
retune (in acquisition, after a C3). Usage: python3 benches/plot_tctrl.py [run folder]
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as cm  # noqa: E402
import tctrl  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
        cm.ROOT, "build", "signoff", "boodle.sim.tctrl", "spec", "tctrl", "tt")
    names = ["ck"] + tctrl.OUTS + ["idd"]
    w = cm.read_wrdata(os.path.join(run, "tctrl.dat"), names)
    T = 500e-12
    kinds, mode, ev = tctrl.plan(T)
    t = lambda k: T / 2 + k * T
    wins = [("release, acquisition steps 1-2", 5, 15),
            ("tracking, retune in C3 (H1 H2 F), acquisition", 44, 54),
            ("retune in acquisition after C3", 59, 68)]
    sig = ["ck"] + tctrl.OUTS
    fig, axes = plt.subplots(1, 3, figsize=(12, 5.2), sharey=True)
    for ax, (title, k0, k1) in zip(axes, wins):
        for j, s in enumerate(sig):
            tt, v = w[s]
            sel = (tt >= t(k0)) & (tt <= t(k1))
            off = (len(sig) - 1 - j) * 1.0
            ax.plot((tt[sel] - t(k0)) * 1e9, v[sel] / 0.7 * 0.8 + off, lw=0.8)
        for k in range(k0, k1):
            ax.axvline((t(k) - t(k0)) * 1e9, color="0.85", lw=0.5, zorder=0)
            ax.text((t(k) - t(k0) + T / 2) * 1e9, len(sig) - 0.1, kinds.get(k, ""),
                    ha="center", fontsize=7)
        ax.set_title(title, fontsize=9)
        ax.set_xlabel(f"ns from cycle {k0}")
    axes[0].set_yticks([(len(sig) - 1 - j) + 0.4 for j in range(len(sig))])
    axes[0].set_yticklabels(sig, fontsize=8)
    fig.suptitle("TCTRL transistor outputs, tctrl bench, tt, 2 GHz (cycle kinds on top)", fontsize=10)
    fig.tight_layout()
    out = os.path.join(cm.ROOT, "docs", "plots", "tctrl_timing.png")
    fig.savefig(out, dpi=80)
    print(f"wrote {out} ({os.path.getsize(out) // 1024} kB)")


if __name__ == "__main__":
    main()
