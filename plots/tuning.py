# ==================================================================================================
# plots/tuning.py: the line's delay against code
# ==================================================================================================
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


def corner_folders(folders):
    """Each folder, or its tt/ss/ff subfolders when it holds no line_codes.csv itself."""
    out = []
    for f in folders:
        if os.path.exists(os.path.join(f, "line_codes.csv")):
            out.append(f)
        else:
            subs = [os.path.join(f, c) for c in ("ff", "tt", "ss")]
            if not all(os.path.isdir(d) for d in subs):
                sys.exit(f"plot_tuning: {f} holds neither line_codes.csv nor ff/, tt/ and ss/")
            out += subs
    return out


def wire_of(folder):
    """The wire load of the run that left FOLDER, from its deck header (0.15 fF unless doubled)."""
    h = os.path.join(folder, "header.spice")
    if not os.path.exists(h):
        sys.exit(f"plot_tuning: no {h}: the run's wire load cannot be read")
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    from wire_table import header_wire_ff
    return header_wire_ff(h)


def side_by_side(a, plt):
    """Two panels, 1x and 2x wire loads, one delay scale."""
    runs = []
    for tag, folders, want in (("1x", a.x1, 0.15), ("2x", a.x2, 0.30)):
        fs = corner_folders(folders)
        data = [read(f) for f in fs]
        got = sorted(c for c, _, _ in data)
        if got != ["ff", "ss", "tt"]:
            sys.exit(f"plot_tuning: {tag} needs one table each of tt, ss and ff, got {got}")
        for f in fs:
            w = wire_of(f)
            if abs(w - want) > 1e-12:
                sys.exit(f"plot_tuning: {f} ran with wire_ff {w} fF, {tag} is {want} fF")
        runs.append((tag, want, fs, data))
    styles = {"ff": ":", "tt": "-", "ss": "--"}
    colours = ["#1b6ca8", "#2a9d55", "#e08a1e", "#c0392b"]
    fig, axes = plt.subplots(1, 2, figsize=(8.6, 4.2), dpi=100, sharey=True)
    for ax, (tag, wire, fs, data) in zip(axes, runs):
        for corner, table, rep in data:
            for b in range(4):
                ks = sorted(table[b])
                ax.plot(ks, [table[b][k] for k in ks], styles[corner], color=colours[b], lw=1.2,
                        label=f"band {b}" if corner == "tt" else None)
        # range-end targets: 2 GHz on ss band 0, 1 GHz on ff band 3
        reps = {c: rep for c, _, rep in data}
        for f, c, b in ((2.0, "ss", 0), (1.0, "ff", 3)):
            y = 1000.0 / f - reps[c][b]
            ax.axhline(y, color="0.5", lw=0.7)
            ax.text(31.3, y, f"{f:.0f} GHz\n({c})", va="center", fontsize=6, color="0.3")
        ax.axvspan(LOCK_LO, LOCK_HI, color="0.93", zorder=0)
        ax.axvline(24, color="0.6", lw=0.7, ls="-.")
        ax.set_xlim(0, 34.5)
        ax.set_xlabel("code k")
        ax.set_title(f"{tag} wire loads (wire_ff = {wire:.2f} fF)", fontsize=9)
        ax.grid(alpha=0.3)
    for corner in ("ff", "tt", "ss"):
        axes[0].plot([], [], styles[corner], color="k", lw=1.0, label=corner)
    axes[0].set_ylabel("line delay, rising edge (ps)")
    axes[0].legend(fontsize=7, ncol=2, loc="upper left")
    fig.suptitle("BOODLE line: delay against code at 1x and 2x wire loads", fontsize=10)
    src = " | ".join(f"{tag}: " + "; ".join(os.path.relpath(f, ROOT) if not os.path.isabs(f) else f
                                            for f in fs) for tag, _, fs, _ in runs)
    fig.text(0.01, 0.01, "line bench, rising edges; shaded: lockable codes 2-29; dash-dot: band-search "
             "code 24; horizontal: T - t_replica, 2 GHz on band 0 at ss, 1 GHz on band 3 at ff.\n"
             "Read: " + src + (f"\n{a.caption}" if a.caption else ""), fontsize=5, color="0.3")
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    return fig


def main():
    ap = argparse.ArgumentParser(
        description="the line's delay against code, four bands, three corners")
    ap.add_argument("folders", nargs="*", default=DEFAULT)
    ap.add_argument("--x1", nargs="+", help="1x wire loads: line folders (or a run's spec/line)")
    ap.add_argument("--x2", nargs="+", help="2x wire loads: line folders (or a run's spec/line)")
    ap.add_argument("--caption", default="", help="a line naming the runs (commit, corners)")
    ap.add_argument("-o", "--out", default=os.path.join(ROOT, "doc", "plots", "tuning.png"))
    a = ap.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if a.x1 or a.x2:
        if not (a.x1 and a.x2) or a.folders != DEFAULT:
            sys.exit("plot_tuning: --x1 and --x2 go together, without other folders")
        fig = side_by_side(a, plt)
        save(fig, a.out)
        return

    data = [read(f) for f in a.folders]
    styles = {"ff": ":", "tt": "-", "ss": "--"}
    colours = ["#1b6ca8", "#2a9d55", "#e08a1e", "#c0392b"]
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    for corner, table, rep in data:
        for b in range(4):
            ks = sorted(table[b])
            ax.plot(ks, [table[b][k] for k in ks], styles.get(corner, "-"), color=colours[b],
                    lw=1.3, label=f"band {b}" if corner == "tt" else None)
    # range-end targets at tt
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
    save(fig, a.out)


def save(fig, out):
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    fig.savefig(out, dpi=fig.dpi)
    size = os.path.getsize(out)
    print(f"wrote {out} ({size / 1024:.0f} kB)")
    if size > 150 * 1024:
        sys.exit("plot_tuning: the PNG is over 150 kB")


if __name__ == "__main__":
    main()
