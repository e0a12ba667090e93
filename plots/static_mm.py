# ==================================================================================================
# plots/static_mm.py: static_mm's draws -> doc/plots/static_mm.png
# ==================================================================================================
import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import common as cm  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINTS = (("1p0", "1.0 GHz"), ("2p0", "2.0 GHz"), ("worst", "worst frequency"))
LIMIT = 6.0


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
        cm.ROOT, "build", "signoff", "boodle.sim.static_mm", "spec", "static_mm", "ss_fin_ghz_2.0")
    path = os.path.join(run, "static_mm_draws.csv")
    label = sys.argv[2] if len(sys.argv) > 2 else path     # the run's name at the foot
    rows = list(csv.DictReader(open(path)))
    if len(rows) < 2:
        sys.exit(f"static_mm.py: {len(rows)} draws in {path}")
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    for i, (key, label) in enumerate(POINTS):
        e = np.array([float(r[f"err_{key}_pct"]) for r in rows])
        mu, s = e.mean(), e.std(ddof=1)
        x = i + np.linspace(-0.15, 0.15, len(e))
        ax.plot(x, e, "o", ms=3, color="C0")
        ax.plot([i - 0.3, i + 0.3], [mu, mu], color="k", lw=1)
        for y in (mu - 3 * s, mu + 3 * s):
            ax.plot([i - 0.25, i + 0.25], [y, y], color="C3", lw=1, ls="--")
        ax.text(i + 0.32, mu + 3 * s, f"{max(abs(mu + 3 * s), abs(mu - 3 * s)):.2f} %",
                fontsize=7, va="center")
    for y in (-LIMIT, LIMIT):
        ax.axhline(y, color="0.5", lw=0.8)
    ax.set_xticks(range(len(POINTS)), [p[1] for p in POINTS])
    ax.set_xlim(-0.5, len(POINTS) - 0.3)
    ax.set_ylabel("static phase error, % of T")
    ax.set_title(f"ss, {len(rows)} mismatch draws: error, mean and mean ± 3σ (limit ±6 %)",
                 fontsize=9)
    cm.save_plot(fig, os.path.join(cm.ROOT, "doc", "plots", "static_mm.png"), label,
                 "plots/static_mm.py")


if __name__ == "__main__":
    main()
