# ==================================================================================================
# benches/crossings.py: the crossing runs and their table
# ==================================================================================================
import argparse
import concurrent.futures
import csv
import glob
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/boodle.toml"

# crossing: signoff corner, overrides, description
CROSSINGS = {
    "A": ("ss", {"temp": -40, "vdd": 0.665, "r_spread": 1.15, "c_spread": 1.15},
          "ss devices at -40 C, 0.665 V, spreads 1.15"),
    "B": ("ff", {"temp": 125, "vdd": 0.665, "r_spread": 0.85, "c_spread": 0.85},
          "ff devices at 125 C, 0.665 V, spreads 0.85"),
    "C": ("ss", {"temp": 125, "vdd": 0.665, "r_spread": 0.85, "c_spread": 0.85},
          "ss devices at 125 C, 0.665 V, spreads 0.85"),
    "D": ("ff", {"temp": -40, "vdd": 0.735, "r_spread": 1.15, "c_spread": 1.15},
          "ff devices at -40 C, 0.735 V, spreads 1.15"),
}
BLOCK_BENCHES = ["rx", "tctrl", "smp", "obuf", "replica", "dcdl_cell", "line"]
LOOP_CROSSINGS = ["A", "B"]


def jobs():
    """(name, bench, crossing) of every run, block benches first, the loop's runs last."""
    out = [(f"{b}_{x}", b, x) for x in CROSSINGS for b in BLOCK_BENCHES]
    out += [(f"loop_{x}", "loop", x) for x in LOOP_CROSSINGS]
    return out


def command(bench, crossing, folder):
    corner, over, _ = CROSSINGS[crossing]
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for k, v in over.items():
        cmd += ["--at", f"{k}={v}"]
    return cmd + ["-j", "1", "--out", folder]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "spice", "benches",
                            "signoff", "rtl", "model", "flow"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.strip()
    return head + ("+changes" if dirty else "")


def run_one(d, name, bench, crossing, tree):
    folder = os.path.join(d, name)
    rc_path = os.path.join(d, name + ".rc")
    cmd = command(bench, crossing, folder)
    with open(os.path.join(d, name + ".cmd"), "w") as fh:
        fh.write(" ".join(cmd) + "\n")
    with open(os.path.join(d, name + ".commit"), "w") as fh:
        fh.write(tree + "\n")
    with open(os.path.join(d, name + ".log"), "w") as log:
        rc = subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(rc_path, "w") as fh:
        fh.write(f"{rc}\n")
    return name, rc


def do_run(a):
    d = os.path.abspath(a.dir)
    os.makedirs(d, exist_ok=True)
    tree = commit()
    todo = [j for j in jobs() if not a.only or j[0] in a.only]
    # an interrupted run leaves no exit code, so its table fails
    for name, _, _ in todo:
        for ext in (".rc", ".commit"):
            if os.path.exists(os.path.join(d, name + ext)):
                os.remove(os.path.join(d, name + ext))
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.j) as pool:
        futs = [pool.submit(run_one, d, *j, tree) for j in todo]
        for f in concurrent.futures.as_completed(futs):
            name, rc = f.result()
            print(f"crossings: {name} exit {rc}", flush=True)
    return 0


# ---------------------------------------------------------------- the table

DATASHEET = os.path.join(ROOT, "doc", "datasheet.md")
BEGIN = "<!-- begin crossings table"
END = "<!-- end crossings table -->"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL = {"ss": "7nm_SS.pm", "ff": "7nm_FF.pm", "tt": "7nm_TT.pm"}
# `signoff sim` output lines
SUMMARY = re.compile(r"^(\w+) (\w+(?: [\w.]+=[^\s:]+)*)( mismatch)?: (.*)$")
VERDICT = re.compile(r"^row ([\w.+-]+), (met|missed|not measured)( on the schematic)?: (.*)$")
CLOSING = re.compile(r"^Not a sign-off\. ")
FIGURE = re.compile(r"^\w+=(-?[0-9.]+(e[+-]?\d+)?|none)$", re.IGNORECASE)


class TableError(RuntimeError):
    pass


def load_rows(config):
    """Every [[spec]] row of CONFIG and the locked file it includes, in file order, with its kind."""
    with open(config, "rb") as fh:
        top = tomllib.load(fh)
    inc = top.get("include")
    incs = [inc] if isinstance(inc, str) else list(inc or [])
    base = os.path.dirname(os.path.dirname(os.path.abspath(config)))
    rows = []
    for path, kind in [(os.path.join(base, p), "locked") for p in incs] + [(config, "project")]:
        with open(path, "rb") as fh:
            for s in tomllib.load(fh).get("spec", []):
                rows.append(dict(s, kind=kind))
    names = [r["name"] for r in rows]
    if len(set(names)) != len(names):
        raise TableError("rows named twice in " + config)
    return rows


def parse_where(where):
    """'ss c_spread=1.15 fin_ghz=2.0 ...' -> ('ss', {name: float or text})."""
    parts = where.split()
    if not parts:
        raise TableError(f"empty point {where!r}")
    at = {}
    for p in parts[1:]:
        k, eq, v = p.partition("=")
        if not eq or not k or not v:
            raise TableError(f"unreadable point {where!r}")
        try:
            at[k] = float(v)
        except ValueError:
            at[k] = v
    return parts[0], at


def margin(row, v):
    """(margin, bar): the distance to the nearer bar, positive inside."""
    c = []
    if row.get("min") is not None:
        c.append((v - row["min"], row["min"]))
    if row.get("max") is not None:
        c.append((row["max"] - v, row["max"]))
    if not c:
        raise TableError(f"row {row['name']} has no limit")
    return min(c)


def read_log(path, bench):
    """The printed output of one signoff sim: ({label: figures text}, {row: (verdict, text)})."""
    if not os.path.exists(path):
        raise TableError(f"{path} missing")
    runs, verdicts, closed = {}, {}, False
    for n, line in enumerate(open(path).read().splitlines(), start=1):
        if not line.strip():
            continue
        m = VERDICT.match(line)
        if m:
            if m.group(1) in verdicts:
                raise TableError(f"{path}:{n}: row {m.group(1)} judged twice")
            verdicts[m.group(1)] = (m.group(2), m.group(4))
            continue
        if CLOSING.match(line):
            closed = True
            continue
        m = SUMMARY.match(line)
        if m and m.group(1) == bench:
            text = re.sub(r" and \d+ more$", "", m.group(4))
            items = text.split(", ")
            if not all(FIGURE.match(i) for i in items):
                raise TableError(f"{path}:{n}: the run failed: {m.group(4)}")
            if any(i.lower().endswith("=none") for i in items):
                raise TableError(f"{path}:{n}: a figure has no value: {m.group(4)}")
            runs[m.group(2)] = dict(i.split("=", 1) for i in items)
            continue
        raise TableError(f"{path}:{n}: unparsed line: {line}")
    if not runs:
        raise TableError(f"{path}: no run of bench {bench} printed its figures")
    if not closed:
        raise TableError(f"{path}: no closing line (signoff sim stopped early?)")
    return runs, verdicts


def read_values(path):
    """spec/values.csv -> {row: [(where, value, unit)]}."""
    if not os.path.exists(path):
        raise TableError(f"{path} missing")
    out = {}
    with open(path, newline="") as fh:
        reader = csv.reader(fh)
        if next(reader, None) != COLUMNS:
            raise TableError(f"{path}: header is not {','.join(COLUMNS)}")
        for n, rec in enumerate(reader, start=2):
            if len(rec) != len(COLUMNS) or not rec[0] or not rec[1]:
                raise TableError(f"{path}:{n}: unreadable line {rec}")
            try:
                v = float(rec[2])
            except ValueError:
                raise TableError(f"{path}:{n}: value {rec[2]!r} is no number") from None
            if not math.isfinite(v):
                raise TableError(f"{path}:{n}: value {rec[2]!r} is not finite")
            out.setdefault(rec[0], []).append((rec[1], v, rec[3]))
    return out


def check_header(path, crossing):
    """The deck header carries the crossing: model file, .temp and the last .param of each."""
    corner, over, _ = CROSSINGS[crossing]
    text = open(path).read()
    if not re.search(r"^\.include\s+\S*" + re.escape(MODEL[corner]) + r"\s*$", text, re.M):
        raise TableError(f"{path}: no .include of {MODEL[corner]} ({corner} devices)")
    temps = re.findall(r"^\.temp\s+(\S+)", text, re.M)
    if not temps or float(temps[-1]) != float(over["temp"]):
        raise TableError(f"{path}: .temp {temps[-1] if temps else 'missing'}, crossing {crossing} "
                         f"is {over['temp']}")
    for k in ("vdd", "r_spread", "c_spread"):
        ps = re.findall(r"^\.param\s+" + k + r"\s*=\s*(\S+)", text, re.M)
        if not ps or abs(float(ps[-1]) - float(over[k])) > 1e-12:
            raise TableError(f"{path}: {k} {ps[-1] if ps else 'missing'}, crossing {crossing} "
                             f"is {over[k]}")


def check_decks(folder, bench, crossing):
    """Every point's header carries the crossing and every deck of the point includes it; the count."""
    points = sorted(glob.glob(os.path.join(folder, "spec", bench, "*")))
    if not points:
        raise TableError(f"{folder}: no point folder under spec/{bench}")
    for p in points:
        h = os.path.join(p, "header.spice")
        if not os.path.exists(h):
            raise TableError(f"{p}: no header.spice")
        check_header(h, crossing)
        decks = [f for f in glob.glob(os.path.join(p, "**", "*"), recursive=True)
                 if os.path.isfile(f) and f.endswith((".sp", ".cir"))]
        inc = re.compile(r"^\.include\s+\S*" + re.escape(os.path.abspath(h)) + r"\s*$", re.M)
        if not decks:
            raise TableError(f"{p}: no deck")
        for deck in decks:
            if not inc.search(open(deck, errors="replace").read()):
                raise TableError(f"{deck}: does not include its point's header.spice")
    return len(points)


def judge_run(d, name, bench, crossing, rows):
    """One run's lines for the table: [(row, where, value, unit, margin, bar, verdict)], cost."""
    folder = os.path.join(d, name)
    rc_path = os.path.join(d, name + ".rc")
    if not os.path.exists(rc_path):
        raise TableError(f"{rc_path} missing: the run did not finish")
    rc_text = open(rc_path).read().strip()
    if rc_text not in ("0", "1"):
        raise TableError(f"{name}: signoff sim exit {rc_text!r} (0 or 1 expected)")
    runs, verdicts = read_log(os.path.join(d, name + ".log"), bench)
    corner, over, _ = CROSSINGS[crossing]
    for label in runs:
        c, at = parse_where(label)
        if c != corner or any(at.get(k) != float(v) for k, v in over.items()):
            raise TableError(f"{name}: a run at {label}, not at crossing {crossing}")
    values = read_values(os.path.join(folder, "spec", "values.csv"))
    headers = check_decks(folder, bench, crossing)
    mine = [r for r in rows if r["figure"].split(".")[0] == bench]
    if not mine:
        raise TableError(f"no row of the configuration reads bench {bench}")
    names = {r["name"] for r in mine}
    stray = sorted((set(values) | set(verdicts)) - names)
    if stray:
        raise TableError(f"{name}: rows the configuration does not give bench {bench}: "
                         + ", ".join(stray))
    lines, any_missed = [], False
    for r in mine:
        if r["name"] not in verdicts:
            raise TableError(f"{name}: row {r['name']} printed no verdict")
        said, text = verdicts[r["name"]]
        if said == "not measured":
            raise TableError(f"{name}: row {r['name']} not measured: {text}")
        got = values.get(r["name"])
        if not got:
            raise TableError(f"{name}: row {r['name']} has no figure in spec/values.csv")
        worst = None
        for where, v, unit in got:
            c, at = parse_where(where)
            if c != corner or any(at.get(k) != float(x) for k, x in over.items()):
                raise TableError(f"{name}: row {r['name']} at {where}, not at crossing {crossing}")
            if unit != r.get("unit", unit):
                raise TableError(f"{name}: row {r['name']} in {unit!r}, the row's unit is "
                                 f"{r['unit']!r}")
            m, bar = margin(r, v)
            point = ", ".join(f"{k} {at[k]:g}" for k in sorted(at) if k not in over)
            lines.append((r, point, v, unit, m, bar, "met" if m >= 0 else "missed"))
            worst = m if worst is None else min(worst, m)
        mine_says = "met" if worst >= 0 else "missed"
        if mine_says != said:
            raise TableError(f"{name}: row {r['name']}: signoff printed {said}, the limits give "
                             f"{mine_says}")
        any_missed |= said == "missed" and not r.get("stretch")
    if (rc_text == "1") != any_missed:
        raise TableError(f"{name}: signoff sim exit {rc_text} with "
                         f"{'a' if any_missed else 'no'} missed row: a run failed")
    return lines, run_cost(folder, bench), headers


def run_cost(folder, bench):
    """Device evaluations (M) of a run: each point's device_evals_m, as the bench printed it."""
    cost = 0.0
    for p in sorted(glob.glob(os.path.join(folder, "spec", bench, "*"))):
        log = os.path.join(p, "command.log")
        found = re.findall(r"^device_evals_m = (\S+)\s*$", open(log).read() if os.path.exists(log)
                           else "", re.M)
        if len(found) != 1:
            raise TableError(f"{log}: {len(found)} device_evals_m lines, one expected")
        cost += float(found[0])
    return cost


def num(x):
    if x == 0:
        return "0"
    return f"{x:.0f}" if abs(x) >= 1000 else f"{x:.4g}"


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{num(lo)} to {num(hi)}"
    return f">= {num(lo)}" if lo is not None else f"<= {num(hi)}"


def pending_rows(path):
    """Rows that signoff/pending lists (keys boodle:spec:ROW)."""
    if not os.path.exists(path):
        raise TableError(f"{path} missing")
    out = set()
    for line in open(path).read().splitlines():
        m = re.match(r"^boodle:spec:([\w.+-]+)\s", line)
        if m:
            out.add(m.group(1))
    return out


def build(d, rows, run_name, runs=None, pending=frozenset()):
    """The table's text (between the markers) and the misses, over RUNS (default: every job)."""
    out, misses, costs = [], [], []
    total_rows = 0
    by_x = {}
    for name, bench, x in runs or jobs():
        lines, cost, headers = judge_run(d, name, bench, x, rows)
        by_x.setdefault(x, []).append((name, bench, lines, cost, headers))
        costs.append((name, bench, x, cost, headers))
    out.append(f"Runs: `make crossings` ({run_name}). Each line is one figure of a row at one "
               "point, read from the run's spec/values.csv and judged against the row's limit "
               "(signoff/boodle.toml and the locked signoff/boodle.limits.toml); the verdict "
               "signoff printed for the row agrees with it. Margin: distance to the nearer bar, "
               "positive inside, in the figure's unit and in % of the bar. Each run's deck "
               "headers carry the crossing's model file, `.temp`, `vdd`, `r_spread` and "
               "`c_spread`, and every deck of the run includes its point's header. Every row of "
               "each bench is judged at each crossing, also a row whose own corners are fewer "
               "(its corners are named beside it). The loop's deck takes the logic's output "
               "delays and its behavioural scale by the corner's name (flow/logic_delays.json, "
               "benches/loopdeck.py), so at A it has the slow Liberty corner's and at B the fast "
               "one's. The generator writes nothing, and fails, on a run that crashed or did not "
               "finish, a missing figure, a row with no printed verdict, a verdict that disagrees "
               "with the limits, or a line of a log or values.csv that it cannot read.")
    left = [name for name, _, _ in jobs() if name not in {n for n, _, _ in runs or jobs()}]
    if left:
        out.append("")
        out.append(f"**Partial**: this table holds {len(jobs()) - len(left)} of the "
                   f"{len(jobs())} runs; not in it: {', '.join(left)}.")
    out.append("")
    for x, (corner, over, what) in CROSSINGS.items():
        if x not in by_x:
            continue
        out.append(f"**Crossing {x}**: {what} (`signoff sim {CONFIG} BENCH --corner {corner} "
                   + " ".join(f"--at {k}={v}" for k, v in over.items()) + "`).")
        out.append("")
        out.append("| bench | row | kind | point | figure | limit | margin | verdict | run |")
        out.append("|---|---|---|---|---|---|---|---|---|")
        for name, bench, lines, cost, headers in by_x[x]:
            for r, point, v, unit, m, bar, verdict in lines:
                kind = r["kind"] + (", stretch" if r.get("stretch") else "")
                if r.get("corners"):
                    kind += f", its corners {'/'.join(r['corners'])}"
                mt = num(m) + (f" ({100.0 * m / abs(bar):+.1f} %)" if bar else "")
                vt = "met" if verdict == "met" else "**missed**"
                if verdict == "missed" and r["name"] in pending:
                    vt += " (listed)"
                out.append(f"| {bench} | `{r['name']}` | {kind} | {point or '-'} | {num(v)} {unit} "
                           f"| {limit_text(r)} | {mt} | {vt} | signoff sim {run_name}, {bench}, "
                           f"crossing {x} |")
                total_rows += 1
                if verdict == "missed":
                    misses.append((x, bench, r["name"], point, num(v), unit, limit_text(r),
                                   bool(r.get("stretch")), r["name"] in pending))
        out.append("")
    out.append("Cost of each run (device evaluations, the benches' device_evals_m summed over "
               "the run's points):")
    out.append("")
    out.append("| crossing | bench | M evaluations | deck headers checked |")
    out.append("|---|---|---|---|")
    for name, bench, x, cost, headers in costs:
        out.append(f"| {x} | {bench} | {cost:.2f} | {headers} |")
    loop = sum(c for _, b, _, c, _ in costs if b == "loop")
    out.append(f"| all | all | {sum(c for *_, c, _ in costs):.2f} (the loop's {loop:.2f}) | |")
    out.append("")
    if misses:
        out.append(f"{len(misses)} of {total_rows} figures miss: "
                   + "; ".join(f"{b} `{n}` at {x}{' (' + p + ')' if p else ''}, {v} {u} against "
                               f"{lim}{' (stretch)' if s else ''}"
                               for x, b, n, p, v, u, lim, s, _ in misses) + ". "
                   + "A miss marked (listed) is a row that signoff/pending holds "
                     "(boodle:spec:ROW) for its miss at the specification's corners.")
    else:
        out.append(f"All {total_rows} figures meet their limits.")
    return "\n".join(out), misses


def write_between(path, text):
    doc = open(path).read()
    b = doc.find(BEGIN)
    e = doc.find(END)
    if b < 0 or e < 0 or e < b:
        raise TableError(f"{path}: no crossings markers")
    b_end = doc.index("\n", b) + 1
    new = doc[:b_end] + text.rstrip("\n") + "\n" + doc[e:]
    with open(path, "w") as fh:
        fh.write(new)


def runs_commit(d, runs=None):
    """The one commit that every run was made on (NAME.commit)."""
    found = {}
    for name, _, _ in runs or jobs():
        p = os.path.join(d, name + ".commit")
        if not os.path.exists(p):
            raise TableError(f"{p} missing: the run was not made")
        found.setdefault(open(p).read().strip(), []).append(name)
    if len(found) != 1 or "" in found:
        raise TableError("the runs were made on different trees: "
                         + "; ".join(f"{c or 'none'}: {', '.join(n)}" for c, n in found.items()))
    return next(iter(found))


def do_table(a):
    d = os.path.abspath(a.dir)
    try:
        rows = load_rows(a.config)
        runs = [j for j in jobs() if not a.only or j[0] in a.only]
        if a.only and len(runs) != len(a.only):
            raise TableError(f"--only names runs that do not exist: {', '.join(a.only)}")
        text, _ = build(d, rows, a.name or runs_commit(d, runs), runs=runs,
                        pending=pending_rows(a.pending))
        write_between(a.out, text)
    except TableError as e:
        print(f"crossings: {e}", file=sys.stderr)
        return 1
    print(f"crossings: wrote the table in {a.out}")
    return 0


def main():
    ap = argparse.ArgumentParser(description="the crossing runs and their table")
    sub = ap.add_subparsers(dest="what", required=True)
    r = sub.add_parser("run", help="run every bench at every crossing")
    r.add_argument("--dir", default=os.path.join("build", "crossings"))
    r.add_argument("-j", type=int, default=2, help="runs at once")
    r.add_argument("--only", nargs="*", help="these runs only (names as NAME.log)")
    t = sub.add_parser("table", help="write the table from the runs")
    t.add_argument("--dir", default=os.path.join("build", "crossings"))
    t.add_argument("--config", default=os.path.join(ROOT, CONFIG))
    t.add_argument("--name", help="the runs' commit (default: the one in each NAME.commit)")
    t.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    t.add_argument("--only", nargs="*", help="these runs only; the table says it is partial")
    t.add_argument("-o", "--out", default=DATASHEET)
    a = ap.parse_args()
    sys.exit(do_run(a) if a.what == "run" else do_table(a))


if __name__ == "__main__":
    main()
