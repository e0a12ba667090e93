# ==================================================================================================
# plots/agreement.py: model and transistor decision margins after a start
# ==================================================================================================
import argparse
import re
import sys

ROW = re.compile(r"^# model(\S*): +(\d+) \| (\d) +(\d+) +(\S+) +(\S+) \| (\d) +(\d+) +(\S+) +(\S+) \|")
FIG = re.compile(r"^model_error_pct(\S*) = (\S+)")


def read(path):
    """{tag: [(i, tx_early, tx_code, tx_margin, md_early, md_code, md_margin)]}, {tag: figure}."""
    rows, figs = {}, {}
    for ln in open(path, errors="replace"):
        m = ROW.match(ln)
        if m:
            g = m.groups()
            rows.setdefault(g[0], []).append((int(g[1]), int(g[2]), int(g[3]), float(g[4]),
                                              int(g[6]), int(g[7]), float(g[8])))
        m = FIG.match(ln)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return rows, figs


def main():
    ap = argparse.ArgumentParser(
        description="the model's and the transistors' decision margins after a start")
    ap.add_argument("logs", nargs="+")
    ap.add_argument("--what", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    panels = []
    for p in a.logs:
        rows, figs = read(p)
        if not rows:
            sys.exit(f"plot_agreement: no `# model` table in {p}")
        for tag, r in rows.items():
            panels.append((tag, r, figs.get(tag)))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, len(panels), figsize=(max(4.8, 3.6 * len(panels) + 0.6), 3.2), squeeze=False)
    for ax, (tag, r, f) in zip(axs[0], panels):
        i = [x[0] for x in r]
        ax.plot(i, [x[3] for x in r], "o-", color="C0", label="transistors")
        ax.plot(i, [x[6] for x in r], "x--", color="C1", label="model")
        for x in r:
            ax.annotate(str(x[2]), (x[0], x[3]), textcoords="offset points", xytext=(0, 6),
                        ha="center", fontsize=7, color="C0")
        ax.axhline(0, color="grey", lw=0.5)
        ax.set_xlabel("decision after the start")
        ax.set_ylabel("margin, ps (> 0 early)")
        name = {"": "phase step 10 % of T", "_high": "start R + 3", "_low": "start R - 3"}
        ax.set_title(f"{name.get(tag, tag)}: model_error_pct {f:.2f} %" if f is not None
                     else name.get(tag, tag), fontsize=9)
        ax.legend(fontsize=7)
    fig.suptitle(a.what + " (numbers: the transistors' code)", fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out, dpi=80)


if __name__ == "__main__":
    main()
