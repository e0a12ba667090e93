# ==================================================================================================
# plots/ripple.py: delay against the supply ripple's phase
# ==================================================================================================
import argparse
import os
import re
import sys


def read(folder):
    log = os.path.join(folder, "command.log")
    sp = os.path.join(folder, "ripple.sp")
    if not (os.path.exists(log) and os.path.exists(sp)):
        sys.exit(f"plot_ripple: {folder} holds no command.log and ripple.sp of the ripple bench")
    title = open(sp).readline()
    m = re.search(r"code (\d+), ([\d.]+) GHz, ([\d.]+) mV pp at ([\d.]+) MHz \((.*?)\), corner (\w+)",
                  title)
    if not m:
        sys.exit(f"plot_ripple: {sp}: title not understood: {title.strip()}")
    code, ghz, mvpp, mhz, kind, corner = m.groups()
    text = open(log).read()
    block = text.split("rising edges measured", 1)
    if len(block) < 2:
        sys.exit(f"plot_ripple: {log} holds no edge table")
    rows = []
    for ln in block[1].split("falling edges")[0].splitlines():
        f = ln.lstrip("#").split()
        if len(f) == 4 and re.match(r"^[+-]\d", f[0]):
            rows.append(tuple(float(x) for x in f))
    if not rows:
        sys.exit(f"plot_ripple: {log}: no edges in the table")
    T = 1 / float(ghz)                      # ns
    per = 1e3 / float(mhz)                  # ns
    if kind.startswith("sine"):
        phase = [360.0 * (i + 0.5) * T / per for i in range(len(rows))]
    else:
        phase = [360.0 * j / len(rows) for j in range(len(rows))]
    return {"phase": phase, "rows": rows, "kind": kind, "corner": corner, "code": code,
            "ghz": float(ghz), "mvpp": float(mvpp), "mhz": float(mhz)}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("full")
    ap.add_argument("stepped")
    ap.add_argument("--label", required=True, help="the runs, e.g. 'signoff sim <commit>, ripple, ss'")
    ap.add_argument("-o", default="doc/plots/ripple.png")
    a = ap.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    full, step = read(a.full), read(a.stepped)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(full["phase"], [r[1] for r in full["rows"]], "-", lw=1.2,
            label=f"sine, {len(full['rows'])} edges")
    ax.plot(step["phase"], [r[1] for r in step["rows"]], "o", ms=6, mfc="none",
            label=f"stepped, {len(step['rows'])} edges (the bench)")
    ax.set_xlabel(f"ripple phase (deg; {full['mvpp']:g} mV pp at {full['mhz']:g} MHz)")
    ax.set_ylabel("source to spine output (ps)")
    ax.set_xticks(range(0, 361, 45))
    ax.grid(alpha=0.3)
    ax.legend(loc="upper left", fontsize=8)
    ax.set_title(f"Supply ripple: rising-edge delay, {full['corner']}, {full['ghz']:g} GHz, "
                 f"code {full['code']}", fontsize=10)
    fig.text(0.01, 0.01, a.label, fontsize=6, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(a.o)
    print(f"wrote {a.o}")


if __name__ == "__main__":
    main()
