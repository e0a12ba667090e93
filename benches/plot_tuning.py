"""The line's tuning curves: delay against code, four bands, three corners -> docs/plots/tuning.png.

Reads the per-code tables (line_codes.csv) that the line bench leaves in its run folders, by
default those of `signoff sim signoff/boodle.toml line --corner tt,ss,ff`:
build/signoff/boodle.sim.line/spec/line/<corner>/.  Other folders can be given as arguments
(one per corner, each holding line_codes.csv).  The caption names the folders read.  A missing
table is an error: the plot is never drawn from part of the data.

    python3 benches/plot_tuning.py [FOLDER ...] [-o docs/plots/tuning.png]
"""
import argparse
import csv
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT = [os.path.join("build", "signoff", "boodle.sim.line", "spec", "line", c)
           for c in ("ff", "tt", "ss")]
LOCK_LO, LOCK_HI = 2, 29


def read(folder):
    path = os.path.join(folder, "line_codes.csv")
    if not os.path.exists(os.path.join(ROOT, path)) and not os.path.exists(path):
        sys.exit(f"plot_tuning: no {path}; run the line bench first "
                 "(signoff sim signoff/boodle.toml line --corner tt,ss,ff)")
    full = path if os.path.exists(path) else os.path.join(ROOT, path)
    rows = []
    with open(full) as fh:
        lines = [ln for ln in fh if not ln.startswith("#")]
    for r in csv.DictReader(lines):
        rows.append(r)
    if not rows:
        sys.exit(f"plot_tuning: {path} holds no rows")
    corner = rows[0]["corner"]
    table = {}
    rep = {}
    for r in rows:
        b, k = int(r["band"]), int(r["code"])
        table.setdefault(b, {})[k] = float(r["delay_rise"])
        rep[b] = float(r["replica"])
    for b in range(4):
        if b not in table or len(table[b]) != 32:
            sys.exit(f"plot_tuning: {path}: band {b} incomplete")
    return corner, table, rep


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("folders", nargs="*", default=DEFAULT)
    ap.add_argument("-o", "--out", default=os.path.join(ROOT, "docs", "plots", "tuning.png"))
    a = ap.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = [read(f) for f in a.folders]
    styles = {"ff": ":", "tt": "-", "ss": "--"}
    colours = ["#1b6ca8", "#2a9d55", "#e08a1e", "#c0392b"]
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    for corner, table, rep in data:
        for b in range(4):
            ks = sorted(table[b])
            ax.plot(ks, [table[b][k] for k in ks], styles.get(corner, "-"), color=colours[b],
                    lw=1.3, label=f"band {b}" if corner == "tt" else None)
    # the targets T - t_replica at the range ends, on the typical corner's band-0 replica delay
    for corner, table, rep in data:
        if corner == "tt":
            for f in (1.0, 2.0):
                y = 1000.0 / f - rep[0]
                ax.axhline(y, color="0.5", lw=0.7)
                ax.text(31.3, y, f"{f:.0f} GHz", va="center", fontsize=7, color="0.3")
    ax.axvspan(LOCK_LO, LOCK_HI, color="0.93", zorder=0)
    ax.axvline(24, color="0.6", lw=0.7, ls="-.")
    for corner in ("ff", "tt", "ss"):
        ax.plot([], [], styles[corner], color="k", lw=1.0, label=corner)
    ax.set_xlim(0, 33.5)
    ax.set_xlabel("code k (clock enters at cell k, passes k + 1 cells)")
    ax.set_ylabel("line delay, rising edge (ps)")
    ax.set_title("BOODLE line: delay against code, 4 bands, 3 corners", fontsize=10)
    ax.legend(fontsize=7, ncol=2, loc="upper left")
    ax.grid(alpha=0.3)
    src = "; ".join(os.path.relpath(os.path.join(ROOT, f), ROOT) if not os.path.isabs(f) else f
                    for f in a.folders)
    fig.text(0.01, 0.01, "line bench (signoff sim line), rising edges; shaded: lockable codes "
             "2-29; dash-dot: band-search code 24;\nhorizontal: T - t_replica at tt. Read: " + src,
             fontsize=5.5, color="0.3")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    os.makedirs(os.path.dirname(a.out), exist_ok=True)
    fig.savefig(a.out, dpi=110)
    size = os.path.getsize(a.out)
    print(f"wrote {a.out} ({size / 1024:.0f} kB)")
    if size > 150 * 1024:
        sys.exit("plot_tuning: the PNG is over 150 kB")


if __name__ == "__main__":
    main()
