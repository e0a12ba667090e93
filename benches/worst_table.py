# ==================================================================================================
# benches/worst_table.py: make worst's table, the model's worst beside the transistor loop
# ==================================================================================================
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import offgrid  # noqa: E402

CORNERS = ("tt", "ss", "ff")
MODEL = ("u8_static_worst_ghz", "u8_static_worst_signed_pct", "u8_static_worst_dither_pct")
WHERE = ("u8_static_worst_band", "u8_static_worst_code")     # not printed for an input with no lock
LOCK = re.compile(r"^# lock at step \d+: code (\d+), band (\d+)$", re.MULTILINE)
MEAN = re.compile(r"^# phase error: mean (\S+) ps", re.MULTILINE)


def model_dir(out, corner):
    return os.path.join(out, corner, "model", "spec", "model", corner)


def model_figures(out, corner):
    """The model run's U8 figures (its command.log); raises on a failed run or a missing figure."""
    log = os.path.join(model_dir(out, corner), "command.log")
    try:
        text = open(log).read()
    except OSError as e:
        raise offgrid.OffgridError(f"{log}: no run ({e.strerror})") from None
    figs = {}
    for s in text.splitlines():
        if s.startswith("bench error:"):
            raise offgrid.OffgridError(f"{log}: the run failed: {s}")
        m = offgrid.FIGURE.match(s)
        if m and m.group(1) in MODEL + WHERE:
            figs[m.group(1)] = float(m.group(2))
    missing = [k for k in MODEL if k not in figs]
    if missing:
        raise offgrid.OffgridError(f"{log}: no figure {', '.join(missing)}")
    return figs


def loop_cells(out, corner, f):
    """The loop run at F: its table cells, and whether it failed."""
    folder = offgrid.point_dir(os.path.join(out, corner), corner, f)
    try:
        g = offgrid.read_run(folder)
    except offgrid.OffgridError as e:
        why = "no lock" if "never locked" in str(e) else "failed"
        return [why, why, f"{why}: {e}"], True
    text = open(os.path.join(folder, "command.log")).read()
    m, e = LOCK.search(text), MEAN.search(text)
    if not (m and e):
        return ["failed"] * 2 + [f"failed: {folder}: no lock or mean line"], True
    where = f", band {m.group(2)}, code {m.group(1)}"
    signed = f" ({float(e.group(1)) * f / 10:+.2f})"
    return [f"{g['phase_error_pct']:.2f}{signed}", f"{g['dither_pkpk_pct']:.2f}",
            f"{g['lock_cycles']:.3f} cycles, {g['lock_periods']:.3f} periods{where}"], False


def table(out):
    rows = ["| corner | f (GHz) | model error (% of T) / band / R | model dither (% of T) | "
            "loop phase_error_pct (signed mean) (% of T) | loop dither pk-pk (% of T) | "
            "loop lock | run |",
            "|---|---|---|---|---|---|---|---|"]
    bad = 0
    for c in CORNERS:
        try:
            name = offgrid.run_name(os.path.join(out, c)).replace(", loop", ", model and loop")
            m = model_figures(out, c)
        except offgrid.OffgridError as e:
            rows.append(f"| {c} | - | model run failed: {e} | - | not run | not run | not run "
                        "| - |")
            bad += 1
            continue
        f = m["u8_static_worst_ghz"]
        cells, failed = loop_cells(out, c, f)
        bad += failed or not all(k in m for k in WHERE)
        where = (" / ".join(f"{m[k]:.0f}" for k in WHERE) if all(k in m for k in WHERE)
                 else "no lock in the model")
        rows.append(f"| {c} | {f:.3f} | {m['u8_static_worst_signed_pct']:+.2f} / {where} | "
                    f"{m['u8_static_worst_dither_pct']:.2f} | " + " | ".join(cells)
                    + f" | {name} |")
    return "\n".join(rows), bad


def main(argv=None):
    ap = argparse.ArgumentParser(description="make worst's table")
    sub = ap.add_subparsers(dest="what", required=True)
    fq = sub.add_parser("freq", help="print a corner's worst frequency from its model run")
    fq.add_argument("out")
    fq.add_argument("corner")
    tb = sub.add_parser("table", help="write OUT/table.md from every corner's runs")
    tb.add_argument("out")
    a = ap.parse_args(argv)
    if a.what == "freq":
        try:
            print(f"{model_figures(a.out, a.corner)['u8_static_worst_ghz']:g}")
        except offgrid.OffgridError as e:
            print(f"worst_table: {e}", file=sys.stderr)
            return 1
        return 0
    body, bad = table(a.out)
    with open(os.path.join(a.out, "table.md"), "w") as fh:
        fh.write(body + "\n")
    print(body)
    if bad:
        print(f"worst_table: {bad} corner(s) failed or did not lock (in the table)",
              file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
