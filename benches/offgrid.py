# ==================================================================================================
# benches/offgrid.py: the loop off the 0.1 GHz grid
# ==================================================================================================
"""The loop off the 0.1 GHz grid."""
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc", "datasheet.md")
FREQS = (1.133, 1.333, 1.533, 1.733, 1.933)
CORNERS = ("tt", "ss", "ff")
# the figures of the table, as loop.py prints them
NEEDED = ("lock_cycles", "lock_periods", "phase_error_pct", "dither_pkpk_ps", "dither_pkpk_pct",
          "track_failures", "chgtol_c", "device_evals_m")
BEGIN = re.compile(r"^<!-- begin offgrid table[^\n]*-->$", re.MULTILINE)
END = re.compile(r"^<!-- end offgrid table -->$", re.MULTILINE)
FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)(?: (\S.*))?$")
ABORT = re.compile(r"timestep too small|simulation\(s\) aborted|doAnalyses", re.IGNORECASE)


class OffgridError(RuntimeError):
    pass


def point_dir(out, corner, f):
    return os.path.join(out, "sim", "spec", "loop", f"{corner}_fin_ghz_{f:g}")


def read_run(folder):
    """The figures of one loop run's command.log; raises on an abort, an error or an unparsed line."""
    log = os.path.join(folder, "command.log")
    try:
        text = open(log).read()
    except OSError as e:
        raise OffgridError(f"{log}: no run ({e.strerror})") from None
    figs = {}
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        if s.startswith("bench error:"):
            raise OffgridError(f"{log}:{n}: the run failed: {s}")
        m = FIGURE.match(s)
        if not m:
            raise OffgridError(f"{log}:{n}: unparsed line: {s[:120]}")
        try:
            figs[m.group(1)] = float(m.group(2))
        except ValueError:
            raise OffgridError(f"{log}:{n}: not a number: {s[:120]}") from None
    ng = os.path.join(folder, "loop.log")
    if os.path.exists(ng) and ABORT.search(open(ng, errors="replace").read()):
        raise OffgridError(f"{ng}: ngspice aborted")
    missing = [k for k in NEEDED if k not in figs]
    if missing:
        raise OffgridError(f"{log}: no figure {', '.join(missing)}")
    return figs


def table(out, name, corners=CORNERS, freqs=FREQS):
    rows = ["| corner | fin (GHz) | lock_cycles | lock_periods | phase_error_pct (% of T) | "
            "dither_pkpk (ps / % of T) | track_failures | aborts | chgtol (C) | M evaluations |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for c in corners:
        for f in freqs:
            g = read_run(point_dir(out, c, f))
            rows.append(f"| {c} | {f:.3f} | {g['lock_cycles']:.3f} | {g['lock_periods']:.3f} | "
                        f"{g['phase_error_pct']:.2f} | {g['dither_pkpk_ps']:.1f} / "
                        f"{g['dither_pkpk_pct']:.2f} | {g['track_failures']:.0f} | 0 | "
                        f"{g['chgtol_c']:.0e} | {g['device_evals_m']:.1f} |")
    return "\n".join([
        f"Run: {name}. Every run locked and none aborted (an aborted or missing run stops the "
        "generator). Frequencies: the centres of five equal sub-bands of 1.0-2.0 GHz moved up by a "
        "third of the 0.1 GHz grid step (benches/offgrid.py, FREQS).",
        "",
        *rows,
    ])


def write(doc, body):
    text = open(doc).read()
    b, e = list(BEGIN.finditer(text)), list(END.finditer(text))
    if len(b) != 1 or len(e) != 1 or b[0].end() > e[0].start():
        raise OffgridError(f"{doc}: expected one begin and one end marker of the offgrid table, "
                           f"in that order ({len(b)} and {len(e)} found)")
    new = text[:b[0].end()] + "\n" + body + "\n" + text[e[0].start():]
    with open(doc, "w") as fh:
        fh.write(new)


def run_name(out):
    path = os.path.join(out, "run.txt")
    try:
        commit = open(path).read().strip()
    except OSError:
        raise OffgridError(f"{path}: no record of the commit that ran") from None
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", commit):
        raise OffgridError(f"{path}: unparsed commit {commit!r}")
    return f"signoff sim {commit}, loop"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("out", help="the folder of make offgrid (build/offgrid: run.txt and sim/)")
    ap.add_argument("--doc", default=DOC)
    a = ap.parse_args(argv)
    try:
        body = table(a.out, run_name(a.out))
        write(a.doc, body)
    except OffgridError as e:
        print(f"offgrid: {e}", file=sys.stderr)
        return 1
    print(f"offgrid: wrote the table of {len(CORNERS) * len(FREQS)} runs in {a.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
