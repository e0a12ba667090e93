# ==============================================================================================
# benches/loop_mm_table.py: make loop_mm's table, transistor loop against the model
# ==============================================================================================
import argparse
import csv
import glob
import os
import re
import sys

DRAWS = (0, 1, 2, 3)
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)")
LOCK = re.compile(r"^# lock at step \d+: code (\d+), band (\d+)")
NOMINAL = re.compile(r"^# 2p0 \(2\.000 GHz\): nominal ([+-][\d.]+) %")


class TableError(RuntimeError):
    pass


def read_log(path):
    if not os.path.exists(path):
        raise TableError(f"{path}: missing")
    figs, extra = {}, {}
    for ln in open(path):
        if ln.startswith("bench error") or "timestep too small" in ln:
            raise TableError(f"{path}: {ln.strip()}")
        m = FIGURE.match(ln)
        if m:
            figs[m.group(1)] = float(m.group(2))
        m = LOCK.match(ln)
        if m:
            extra["lock"] = (int(m.group(2)), int(m.group(1)))
        m = NOMINAL.match(ln)
        if m:
            extra["nominal_2p0"] = float(m.group(1))
    return figs, extra


def table(static_dir, loop_dirs):
    logs = glob.glob(os.path.join(static_dir, "spec", "static_mm", "ss_fin_ghz_2.0", "command.log"))
    if len(logs) != 1:
        raise TableError(f"{static_dir}: no static_mm run at ss, 2.0 GHz")
    _, sx = read_log(logs[0])
    if "nominal_2p0" not in sx:
        raise TableError(f"{logs[0]}: no nominal model error at 2.0 GHz")
    rows = {}
    with open(os.path.join(os.path.dirname(logs[0]), "static_mm_draws.csv")) as fh:
        for r in csv.DictReader(fh):
            rows[int(r["draw"])] = r
    out = ["| draw | model: band, R | model error, signed | loop: band, code at lock | "
           "loop phase_error_pct, signed | loop - model | loop dither pk-pk |",
           "|---|---|---|---|---|---|---|"]
    for k in DRAWS:
        found = [p for d in loop_dirs for p in glob.glob(os.path.join(
            d, "spec", "loop_mm", f"ss_fin_ghz_2.0_mm_draw_{k}.0", "command.log"))]
        if len(found) != 1:
            raise TableError(f"draw {k}: {len(found)} loop_mm runs found")
        figs, ex = read_log(found[0])
        need = ("phase_error_signed_pct", "phase_error_pct", "dither_pkpk_pct")
        if any(n not in figs for n in need) or "lock" not in ex or k not in rows:
            raise TableError(f"draw {k}: a figure is missing")
        m = float(rows[k]["err_2p0_pct"])
        lp = figs["phase_error_signed_pct"]
        out.append(f"| {k} | {rows[k]['band_2p0']}, {rows[k]['r_2p0']} | {m:+.2f} % | "
                   f"{ex['lock'][0]}, {ex['lock'][1]} | {lp:+.2f} % | {lp - m:+.2f} % | "
                   f"{figs['dither_pkpk_pct']:.2f} % |")
    out.append("")
    out.append(f"Model error on the nominal table at 2.0 GHz: {sx['nominal_2p0']:+.2f} %.")
    return "\n".join(out)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("static_dir")
    ap.add_argument("loop_dirs", nargs="+")
    ap.add_argument("--out")
    a = ap.parse_args()
    try:
        text = table(a.static_dir, a.loop_dirs)
    except TableError as e:
        print(f"loop_mm_table: {e}", file=sys.stderr)
        sys.exit(1)
    print(text)
    if a.out:
        with open(a.out, "w") as fh:
            fh.write(text + "\n")


if __name__ == "__main__":
    main()
