# ==================================================================================================
# plots/tctrl.py: TCTRL's outputs from a tctrl run
# ==================================================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import common as cm  # noqa: E402
import tctrl  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
        cm.ROOT, "build", "signoff", "boodle.sim.tctrl", "spec", "tctrl", "tt_fin_ghz_2.0")
    sig = ["ck", "retune"] + tctrl.OUTS
    w = cm.read_wrdata(os.path.join(run, "tctrl.dat"), ["ck"] + tctrl.OUTS + ["idd"])
    T = 500e-12
    kinds, mode, ev = tctrl.plan(T)
    t = lambda k: T / 2 + k * T
    r = ev["retunes"]
    wins = [("release, acquisition steps 1-2", 5, 15),
            ("tracking, short retune (3 cycles) in C3", r[0]["h1"] - 4, r[0]["step1"] + 2),
            ("retune held 20 cycles, tracking", r[4]["h1"] - 4, r[4]["step1"] + 2),
            ("retune held 20 cycles, acquisition", r[5]["h1"] - 4, r[5]["step1"] + 2)]

    def retune_wave(tt):
        v = sum(((tt >= x["on"]) & (tt < x["off"])) * 0.7 for x in r)
        return v
    fig, axes = plt.subplots(2, 2, figsize=(13, 8.5), sharey=True)
    for ax, (title, k0, k1) in zip(axes.flat, wins):
        for j, s in enumerate(sig):
            tt, v = w["ck"] if s == "retune" else w[s]
            if s == "retune":
                v = retune_wave(tt)
            sel = (tt >= t(k0)) & (tt <= t(k1))
            off = (len(sig) - 1 - j) * 1.0
            ax.plot((tt[sel] - t(k0)) * 1e9, v[sel] / 0.7 * 0.8 + off, lw=0.8)
        for k in range(k0, k1):
            ax.axvline((t(k) - t(k0)) * 1e9, color="0.85", lw=0.5, zorder=0)
            ax.text((t(k) - t(k0) + T / 2) * 1e9, len(sig) - 0.1, kinds.get(k, ""),
                    ha="center", fontsize=6 if k1 - k0 > 14 else 7)
        ax.set_title(title, fontsize=9)
        ax.set_xlabel(f"ns from cycle {k0}")
    for ax in axes[:, 0]:
        ax.set_yticks([(len(sig) - 1 - j) + 0.4 for j in range(len(sig))])
        ax.set_yticklabels(sig, fontsize=8)
    fig.suptitle("TCTRL transistor outputs, tctrl bench, tt, 2 GHz (cycle kinds on top; retune as "
                 "driven)", fontsize=10)
    fig.tight_layout()
    out = os.path.join(cm.ROOT, "doc", "plots", "tctrl_timing.png")
    fig.savefig(out, dpi=72)
    print(f"wrote {out} ({os.path.getsize(out) // 1024} kB)")


if __name__ == "__main__":
    main()
