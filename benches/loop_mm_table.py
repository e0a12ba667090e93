# ==================================================================================================
# benches/loop_mm_table.py: make loop_mm's table, transistor loop against the model
# ==================================================================================================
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
        if ln.startswith("bench error") or "timestep too small" in ln.lower():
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


def loop_runs(loop_dirs):
    """{(draw, line drawn): (figures, extra)} of every loop_mm run under LOOP_DIRS"""
    runs = {}
    for d in loop_dirs:
        for path in glob.glob(os.path.join(d, "spec", "loop_mm", "ss_fin_ghz_2.0_*", "command.log")):
            figs, ex = read_log(path)
            if "mm_draw" not in figs:
                raise TableError(f"{path}: no mm_draw")
            key = (int(figs["mm_draw"]), bool(figs.get("mm_line", 1)))
            if key in runs:
                raise TableError(f"draw {key[0]}: two runs")
            runs[key] = (figs, ex)
    return runs


def cell(run):
    if run is None:
        return "not run", None
    figs, ex = run
    need = ("phase_error_signed_pct", "dither_pkpk_pct")
    if any(n not in figs for n in need) or "lock" not in ex:
        raise TableError("a loop_mm run lacks a figure")
    e = figs["phase_error_signed_pct"]
    return (f"{e:+.2f} % (band {ex['lock'][0]}, code {ex['lock'][1]}, dither "
            f"{figs['dither_pkpk_pct']:.1f} %)"), e


def table(static_dir, loop_dirs):
    logs = glob.glob(os.path.join(static_dir, "spec", "static_mm", "ss_fin_ghz_2.0", "command.log"))
    if len(logs) != 1:
        raise TableError(f"{static_dir}: no static_mm run at ss, 2.0 GHz")
    _, sx = read_log(logs[0])
    if "nominal_2p0" not in sx:
        raise TableError(f"{logs[0]}: no nominal model error at 2.0 GHz")
    rows = {}
    draws_csv = os.path.join(os.path.dirname(logs[0]), "static_mm_draws.csv")
    if not os.path.exists(draws_csv):
        raise TableError(f"{draws_csv}: missing")
    with open(draws_csv) as fh:
        for r in csv.DictReader(fh):
            rows[int(r["draw"])] = r
    runs = loop_runs(loop_dirs)
    nom_text, nom = cell(runs.get((-1, False)) or runs.get((-1, True)))
    out = ["| draw | model: error (band, R) | model less nominal | loop, line drawn | "
           "loop, line nominal | loop (line nominal) less nominal |",
           "|---|---|---|---|---|---|",
           f"| nominal | {sx['nominal_2p0']:+.2f} % | | | {nom_text} | |"]
    for k in DRAWS:
        if k not in rows or (k, True) not in runs:
            raise TableError(f"draw {k}: no static_mm row or no loop_mm run with the line drawn")
        m = float(rows[k]["err_2p0_pct"])
        drawn, _ = cell(runs[(k, True)])
        flat, e = cell(runs.get((k, False)))
        delta = f"{e - nom:+.2f} %" if e is not None and nom is not None else ""
        out.append(f"| {k} | {m:+.2f} % ({rows[k]['band_2p0']}, {rows[k]['r_2p0']}) | "
                   f"{m - sx['nominal_2p0']:+.2f} % | {drawn} | {flat} | {delta} |")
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
