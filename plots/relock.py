# ==================================================================================================
# plots/relock.py: two frequency steps on the model
# ==================================================================================================
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import blocks as B  # noqa: E402
from model import loop as L  # noqa: E402
from model import tables  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description="two frequency steps on the edge-by-edge model")
    ap.add_argument("table")
    ap.add_argument("--what", default="")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "plots", "relock_ss.png"))
    a = ap.parse_args()
    tab = tables.load(a.table)
    f1, f2 = 1.0, 2.0
    T2 = 1000.0 / f2
    tp = 1e4
    # announced step
    t_rise = 7 * tp + 3000.0
    t_fall = t_rise + 4 * tp
    r = L.simulate(tab, [(0.0, f1), (t_rise + 2 * tp, f2)], t_fall + 60 * T2,
                   retune=[(t_rise, t_fall)], pclk_phase=3000.0)
    fig, ax = plt.subplots(1, 2, figsize=(10, 3.6))
    d = r["decisions"]
    x = [(t - t_fall) / T2 for t, *_ in d]
    ax[0].step(x, [k for _, _, b, k, *_ in d], where="post", label="code")
    ax[0].step(x, [8 * b for _, _, b, k, *_ in d], where="post", label="band x 8")
    ax[0].axvspan((t_rise - t_fall) / T2, 0, color="0.85", label="retune high")
    locks = [(t - t_fall) / T2 for t, k, _ in r["events"] if k == "lock"]
    for xl in locks:
        ax[0].axvline(xl, color="g", ls="--")
    relock = [xl for xl in locks if xl > 0]
    ax[0].set_title(f"announced {f1} -> {f2} GHz: lock {relock[0]:.2f} cycles after retune falls"
                    if relock else "announced: no relock", fontsize=9)
    ax[0].set_xlabel(f"input cycles of {f2} GHz from retune's fall")
    ax[0].set_ylabel("code, band x 8")
    ax[0].set_xlim(-15, 40)
    ax[0].legend(fontsize=7, loc="lower left")
    # unannounced
    t_step = 2 * L.WINDOW * tp + 50e3 + 0.3 * L.WINDOW * tp
    r = L.simulate(tab, [(0.0, f1), (t_step, f2)], t_step + 2.5 * L.WINDOW * tp)
    d = [x for x in r["decisions"] if x[0] > t_step - 2e5]
    us = [(t - t_step) / 1e6 for t, *_ in d]
    per = [B.loop_delay_ps(tab, b, k) / T for t, s, b, k, e, m, T, lk in d]
    lk = [1.0 if x[7] else 0.0 for x in d]
    ax[1].plot(us, per, lw=0.8, label="loop delay / T")
    ax[1].step(us, lk, where="post", color="g", lw=0.8, label="lock")
    for t, k, dd in r["events"]:
        if k == "freq_restart" and t > t_step:
            ax[1].axvline((t - t_step) / 1e6, color="r", ls="--", lw=0.8, label="monitor restart")
    ax[1].axhspan(0.5, 1.5, color="0.9")
    ax[1].set_title(f"unannounced {f1} -> {f2} GHz (R1): lock held at 2 T until the monitor",
                    fontsize=9)
    ax[1].set_xlabel("us from the step")
    ax[1].legend(fontsize=7, loc="upper right")
    fig.suptitle("edge-by-edge model on the measured table" + (f": {a.what}" if a.what else ""),
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
