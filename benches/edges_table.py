# ==============================================================================================
# benches/edges_table.py: the loop's static phase error against the input edge
# ==============================================================================================
import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from offgrid import OffgridError, read_run  # noqa: E402

CORNERS = ("ss", "tt")
EDGES = (15, 30, 60)          # ps, 20-80 % at the pad
FIN_GHZ = 2.0
LIMIT_PCT = 1.0               # design review U9: the move from 15 to 60 ps, % of T
MEAN = re.compile(r"^# phase error: mean (\S+) ps,", re.MULTILINE)


def read_point(out, corner, edge):
    """(figures, signed mean in % of T) of one run, or raises OffgridError."""
    dirs = glob.glob(os.path.join(out, f"{corner}_{edge}", "spec", "loop", f"{corner}_*"))
    if len(dirs) != 1:
        raise OffgridError(f"{out}/{corner}_{edge}: {len(dirs)} loop run folders, expected 1")
    figs = read_run(dirs[0])
    for k in ("pad_edge_ps", "src_ramp_ps"):
        if k not in figs:
            raise OffgridError(f"{dirs[0]}: no figure {k}")
    m = MEAN.findall(open(os.path.join(dirs[0], "command.log")).read())
    if len(m) != 1:
        raise OffgridError(f"{dirs[0]}: {len(m)} phase error mean lines, expected 1")
    return figs, float(m[0]) / (1e3 / FIN_GHZ) * 100


def table(out):
    rows = ["| corner | edge at the pad, 20-80 % (ps): asked / measured | source ramp, 0-100 % (ps) "
            "| phase_error_pct | signed mean (% of T) | dither_pkpk_pct | lock_cycles "
            "| M evaluations |",
            "|---|---|---|---|---|---|---|---|"]
    moves, failed = [], 0
    for c in CORNERS:
        signed = {}
        for e in EDGES:
            try:
                g, s = read_point(out, c, e)
            except OffgridError as err:
                failed += 1
                state = "failed" if os.path.isdir(os.path.join(out, f"{c}_{e}")) else "not run"
                rows.append(f"| {c} | {e} / - | - | {state} | - | - | - | - |")
                print(f"edges: {c} {e} ps failed: {err}", file=sys.stderr)
                continue
            signed[e] = s
            rows.append(f"| {c} | {e} / {g['pad_edge_ps']:.2f} | {g['src_ramp_ps']:.2f} | "
                        f"{g['phase_error_pct']:.2f} | {s:+.2f} | {g['dither_pkpk_pct']:.2f} | "
                        f"{g['lock_cycles']:.2f} | {g['device_evals_m']:.1f} |")
        if 15 in signed and 60 in signed:
            d = signed[60] - signed[15]
            verdict = "within" if abs(d) <= LIMIT_PCT else "beyond"
            moves.append(f"- {c}: the signed error moves by {d:+.2f} % of T from 15 to 60 ps, "
                         f"{verdict} the {LIMIT_PCT:g} % of design review U9.")
        else:
            moves.append(f"- {c}: the move from 15 to 60 ps is not measured (a run failed or was "
                         "not run).")
    run = open(os.path.join(out, "run.txt")).read().strip() if \
        os.path.exists(os.path.join(out, "run.txt")) else "run not recorded"
    text = "\n".join([f"Run: {run}; input edges given as 20-80 % at the pad (RX's input).", "",
                      *rows, "", *moves, ""])
    return text, failed


def main(argv):
    if len(argv) != 1:
        print("usage: edges_table.py EDGES_DIR", file=sys.stderr)
        return 2
    text, failed = table(argv[0])
    with open(os.path.join(argv[0], "table.md"), "w") as fh:
        fh.write(text)
    print(text)
    if failed:
        print(f"edges: {failed} of {len(CORNERS) * len(EDGES)} runs failed or not run",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
