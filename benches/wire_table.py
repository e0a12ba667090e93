# ==================================================================================================
# benches/wire_table.py: every row's margin at 1x and 2x wire loads
# ==================================================================================================
import argparse
import csv
import glob
import hashlib
import itertools
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "boodle.toml")
OUT = os.path.join(ROOT, "doc", "wire_loads.md")
BASE_FF = 0.15  # wire_ff of every corner
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class TableError(RuntimeError):
    pass


def die(msg):
    print(f"wire_table: {msg}", file=sys.stderr)
    sys.exit(1)


# ---------------------------------------------------------------- configuration

def load_config(path):
    """Rows (in file order, locked file first), corners and the wire_x files of the configuration."""
    with open(path, "rb") as fh:
        top = tomllib.load(fh)
    inc = top.get("include")
    incs = [inc] if isinstance(inc, str) else list(inc or [])
    files = [(os.path.join(ROOT, p), "locked") for p in incs] + [(path, "project")]
    rows, corners = [], []
    for f, kind in files:
        with open(f, "rb") as fh:
            t = tomllib.load(fh)
        corners += t.get("corner", [])
        for s in t.get("spec", []):
            r = dict(s)
            r["kind"] = kind
            rows.append(r)
    if not corners:
        raise TableError(f"{path}: no [[corner]]")
    for c in corners:
        w = c.get("params", {}).get("wire_ff")
        if w is None or abs(float(w) - BASE_FF) > 1e-12:
            raise TableError(f"corner {c['name']} sets wire_ff = {w}, not {BASE_FF} fF: "
                             "spice/wire_x2.spice (0.3 fF) would not double it")
    names = [r["name"] for r in rows]
    dup = {n for n in names if names.count(n) > 1}
    if dup:
        raise TableError(f"rows named twice: {', '.join(sorted(dup))}")
    return rows, [c["name"] for c in corners]


def fmt_at(v):
    return repr(v) if isinstance(v, float) else str(v)


def points(row, corner_names):
    """The (corner, at) points a row holds at, as signoff writes them in values.csv's `where`."""
    corners = row.get("corners") or corner_names
    at = row.get("at") or {}
    keys = list(at)
    lists = [at[k] if isinstance(at[k], list) else [at[k]] for k in keys]
    out = []
    for c in corners:
        for combo in itertools.product(*lists):
            out.append(" ".join([c] + [f"{k}={fmt_at(v)}" for k, v in zip(keys, combo)]))
    return out


# ---------------------------------------------------------------- runs

def header_wire_ff(header):
    """The wire load a deck's header gives: its last `.param wire_ff`, or the wire_xN file's."""
    text = open(header).read()
    ff = re.findall(r"^\s*\.param\s+wire_ff\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE | re.IGNORECASE)
    if not ff:
        raise TableError(f"{header}: no .param wire_ff")
    value = float(ff[-1])
    inc = re.findall(r'^\s*\.include\s+"?([^"\s]*wire_x(\d+)\.spice)"?', text,
                     re.MULTILINE | re.IGNORECASE)
    if len(inc) > 1:
        raise TableError(f"{header}: {len(inc)} wire-load includes")
    if inc:
        path, n = inc[0]
        local = os.path.join(ROOT, "spice", os.path.basename(path))
        src = path if os.path.exists(path) else local
        if not os.path.exists(src):
            raise TableError(f"{header} includes {path}, which is not there")
        p = re.findall(r"^\s*\.param\s+wire_ff\s*=\s*([0-9.eE+-]+)", open(src).read(),
                       re.MULTILINE | re.IGNORECASE)
        if int(n) != 1:
            if not p:
                raise TableError(f"{src} sets no wire_ff")
            if abs(value - BASE_FF) > 1e-12:
                raise TableError(f"{header}: corner wire_ff {value} fF under {src}")
        if p:
            value = float(p[-1])
    return value


class Run:
    """One configuration's results: the union of one or more signoff output folders."""

    def __init__(self, folders, factor, partial=False):
        self.folders = folders
        self.factor = factor
        self.values = {}      # row -> {where: (value, unit)}
        self.items = {}       # row -> report.json spec item
        self.headers = 0
        self.netlists = {}    # cell netlist name -> sha256
        self.has_report = False
        for f in folders:
            self._read(f, partial)
        if not self.values:
            raise TableError(f"no values in {', '.join(folders)}")

    def _read(self, folder, partial):
        vpath = os.path.join(folder, "spec", "values.csv")
        if not os.path.exists(vpath):
            raise TableError(f"{vpath} missing")
        with open(vpath, newline="") as fh:
            reader = csv.reader(fh)
            head = next(reader, None)
            if head != COLUMNS:
                raise TableError(f"{vpath}: header {head}, expected {COLUMNS}")
            for n, rec in enumerate(reader, start=2):
                if len(rec) != len(COLUMNS):
                    raise TableError(f"{vpath}:{n}: {len(rec)} fields: {rec}")
                row, where, value, unit, _ = rec
                try:
                    v = float(value)
                except ValueError:
                    raise TableError(f"{vpath}:{n}: value {value!r} is no number") from None
                if not math.isfinite(v) or not row or not where:
                    raise TableError(f"{vpath}:{n}: unreadable {rec}")
                seen = self.values.setdefault(row, {})
                if where in seen and seen[where][0] != v:
                    raise TableError(f"{vpath}:{n}: {row} at {where} read twice, "
                                     f"{seen[where][0]} and {v}")
                seen[where] = (v, unit)
        rpath = os.path.join(folder, "report.json")
        if os.path.exists(rpath):
            self.has_report = True
            with open(rpath) as fh:
                rep = json.load(fh)
            spec = rep.get("checks", {}).get("spec")
            if spec is None:
                raise TableError(f"{rpath}: no spec check (run without spec?)")
            for it in spec.get("items", []):
                self.items[it["name"]] = it
            # stretch rows have no item
            for note in spec.get("notes", []):
                m = re.match(r"stretch row (\S+), (not measured.*)", note)
                if m:
                    self.items[m.group(1)] = {"name": m.group(1), "status": "stretch",
                                              "text": m.group(2)[len("not measured"):].lstrip(": ")}
        elif not partial:
            raise TableError(f"{rpath} missing (a signoff run leaves one; sim folders need --partial)")
        heads = glob.glob(os.path.join(folder, "spec", "*", "*", "header.spice"))
        if not heads:
            raise TableError(f"{folder}: no header.spice under spec/*/*/")
        for h in heads:
            ff = header_wire_ff(h)
            if abs(ff - self.factor * BASE_FF) > 1e-12:
                raise TableError(f"{h}: wire_ff {ff} fF, this run should be {self.factor} x "
                                 f"{BASE_FF} fF")
            self.headers += 1
        for nl in glob.glob(os.path.join(folder, "netlists", "*.spice")):
            digest = hashlib.sha256(open(nl, "rb").read()).hexdigest()
            name = os.path.basename(nl)
            if self.netlists.get(name, digest) != digest:
                raise TableError(f"{nl} differs between the folders of one run")
            self.netlists[name] = digest


# ---------------------------------------------------------------- margins

def judge(row, vals):
    """(worst value, where, margin, bar, met) over VALS {where: value}; margin > 0 inside the bar."""
    lo, hi = row.get("min"), row.get("max")
    best = None
    for where, v in vals.items():
        cands = []
        if lo is not None:
            cands.append((v - lo, lo))
        if hi is not None:
            cands.append((hi - v, hi))
        m, bar = min(cands)
        if best is None or m < best[2]:
            best = (v, where, m, bar)
    v, where, m, bar = best
    return v, where, m, bar, m >= 0


def num(x):
    if x is None:
        return ""
    if x == 0:
        return "0"
    a = abs(x)
    if a >= 1000 or a == int(a) and a >= 10:
        return f"{x:.0f}" if a >= 1000 else f"{x:.4g}"
    return f"{x:.4g}"


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{num(lo)} to {num(hi)}"
    return f">= {num(lo)}" if lo is not None else f"<= {num(hi)}"


def pct(m, bar):
    return f"{100.0 * m / abs(bar):+.1f} %"


def norm_where(where):
    """A point's key: numbers compared as numbers, `at` names in any order."""
    parts = where.split()
    out = []
    for p in parts[1:]:
        k, _, v = p.partition("=")
        try:
            v = repr(float(v))
        except ValueError:
            pass
        out.append(f"{k}={v}")
    return " ".join([parts[0]] + sorted(out))


def side(run, row, corner_names, partial):
    """The row's figures in one run: (cells for the table, state, note)."""
    expect = points(row, corner_names)
    keyed = {norm_where(w): w for w in expect}
    got = {}
    for w, val in run.values.get(row["name"], {}).items():
        w2 = keyed.get(norm_where(w), w)
        if w2 in got and got[w2][0] != val[0]:
            raise TableError(f"row {row['name']}: {w2} read twice, {got[w2][0]} and {val[0]}")
        got[w2] = val
    item = run.items.get(row["name"])
    extra = sorted(set(got) - set(expect))
    if extra and not partial:
        raise TableError(f"row {row['name']}: values at {', '.join(extra)}, which the row does "
                         f"not hold at ({', '.join(expect)})")
    vals = {w: got[w][0] for w in expect if w in got}
    for w in vals:
        u = got[w][1]
        if u != row.get("unit", u):
            raise TableError(f"row {row['name']} at {w}: unit {u!r}, the row's is {row.get('unit')!r}")
    missing = [w for w in expect if w not in got]
    reason = None
    if missing:
        if item is not None and item.get("status") != "pass":
            reason = item.get("text", "")
        elif partial and not run.has_report:
            reason = None
        else:
            raise TableError(f"row {row['name']}: no value at {', '.join(missing)} and no reason "
                             "in report.json")
    if not vals:
        if reason is None:
            return None, "not run", ""
        return None, "not measured", reason
    v, where, m, bar, met = judge(row, vals)
    note = ""
    if missing:
        note = f"no value at {', '.join(missing)}"
    return (v, where, m, bar, met, vals), ("met" if met else "missed"), note


def short(text, n=90):
    text = re.sub(r"\s+", " ", text).strip()
    return text if len(text) <= n else text[: n - 3] + "..."


def cell_pair(res, unit):
    if res is None:
        return ["", "", ""]
    v, where, m, bar, met, _ = res
    return [num(v), where, num(m) if bar == 0 else f"{num(m)} ({pct(m, bar)})"]


def change(row, a, b):
    """The margin's move from 1x to 2x, in the figure's unit, over the points both ran."""
    if a is None or b is None:
        return ""
    same = {w: v for w, v in a[5].items() if w in b[5]}
    if not same:
        return ""
    m1 = judge(row, same)[2]
    m2 = judge(row, {w: v for w, v in b[5].items() if w in same})[2]
    return f"{m2 - m1:+.4g}"


# ---------------------------------------------------------------- the document

def build(rows, corner_names, r1, r2, name1, name2, partial):
    if r1.netlists and r2.netlists:
        common = set(r1.netlists) & set(r2.netlists)
        diff = sorted(n for n in common if r1.netlists[n] != r2.netlists[n])
        if diff:
            raise TableError("the two runs simulated different cells: " + ", ".join(diff))
    lines = []
    out = lines.append
    out("# BOODLE datasheet: every margin at doubled wire loads")
    out("")
    out("<!-- generated by benches/wire_table.py (make wire2x); do not edit by hand -->")
    out("Generated by `benches/wire_table.py` from two runs of the same cells:")
    out("")
    out(f"- 1x: {name1} (every net's wire load `wire_ff` = 0.15 fF; {r1.headers} deck headers "
        f"read; {', '.join(r1.folders)})")
    out(f"- 2x: {name2} (`-D wire=2`: spice/wire_x2.spice sets `wire_ff` = 0.3 fF after the "
        f"corner's 0.15 fF; {r2.headers} deck headers read; {', '.join(r2.folders)})")
    out("")
    out("All three corners of the specification (tt, ss, ff) set `wire_ff` = 0.15 fF, so 0.3 fF is "
        "twice each; every wire load is `wire_ff*1e-15*c_spread`, so the corner's capacitor spread "
        "applies on top. The limits are the sign-off's, unchanged. Margin: distance from the worst "
        "figure to its bar, positive inside, in the figure's unit and in % of the bar (none for a bar "
        "of 0); margin moved: the 2x margin less the 1x margin over the points both runs made, in the figure's unit; a row with "
        "two bars is judged by the nearer one. Worst: the point (corner, `at` values) of least "
        "margin. Kind: locked (signoff/boodle.limits.toml) or project (signoff/boodle.toml); "
        "stretch rows gate nothing.")
    if partial:
        out("")
        out("**The 2x set is partial**: only the benches and corners of the folders named above ran "
            "at 2x; rows marked `not run` were not simulated at 2x, and a row's 2x worst is over the "
            "points that ran (its note names those that did not). `make wire2x` makes the whole set.")
    out("")
    out("| row | kind | limit | unit | 1x worst | 1x where | 1x margin (% of bar) | 2x worst | "
        "2x where | 2x margin (% of bar) | margin moved | 2x | note |")
    out("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    lost, misses, moved_to_miss = [], [], []
    counts = {"met": 0, "missed": 0, "not measured": 0, "not run": 0}
    for row in rows:
        unit = row.get("unit", "")
        a, sa, na = side(r1, row, corner_names, False)
        b, sb, nb = side(r2, row, corner_names, partial)
        counts[sb] = counts.get(sb, 0) + 1
        kind = row["kind"] + (", stretch" if row.get("stretch") else "")
        notes = []
        if sa == "not measured":
            notes.append("1x: not measured: " + short(na))
        elif na:
            notes.append("1x: " + na)
        if sb == "not measured":
            notes.append("2x: not measured: " + short(nb))
            if sa != "not measured":
                lost.append(row["name"])
        elif nb:
            notes.append("2x: " + nb)
        if sb == "missed":
            misses.append(row["name"])
            if sa == "met":
                moved_to_miss.append(row["name"])
        status = {"met": "met", "missed": "**missed**", "not measured": "not measured",
                  "not run": "not run"}[sb]
        out("| " + " | ".join([f"`{row['name']}`", kind, limit_text(row), unit]
                              + cell_pair(a, unit) + cell_pair(b, unit)
                              + [change(row, a, b), status, "; ".join(notes).replace("|", "/")]) + " |")
    out("")
    out(f"At 2x: {counts['met']} rows met, {counts['missed']} missed"
        + (f" ({', '.join(misses)})" if misses else "")
        + f", {counts['not measured']} not measured"
        + (f", {counts['not run']} not run" if partial else "") + ". "
        + (f"Met at 1x and missed at 2x: {', '.join(moved_to_miss)}. " if moved_to_miss else
           "No row met at 1x misses at 2x. ")
        + (f"Measured at 1x, no value at 2x: {', '.join(lost)}." if lost else ""))
    out("")
    return "\n".join(lines), lost


def main():
    ap = argparse.ArgumentParser(description="every row's margin at 1x and at 2x wire loads")
    ap.add_argument("--x1", nargs="+", default=[os.path.join("build", "signoff", "boodle")])
    ap.add_argument("--x2", nargs="+", default=[os.path.join("build", "signoff", "boodle-wire2")])
    ap.add_argument("--name1", required=True, help="the 1x run, as 'signoff run COMMIT, ...'")
    ap.add_argument("--name2", required=True, help="the 2x run, as 'signoff run COMMIT, -D wire=2'")
    ap.add_argument("--partial", action="store_true",
                    help="the 2x side is some signoff sim folders: rows they lack are 'not run'")
    ap.add_argument("--config", default=CONFIG)
    ap.add_argument("-o", "--out", default=OUT)
    a = ap.parse_args()
    try:
        rows, corner_names = load_config(a.config)
        r1 = Run(a.x1, 1)
        r2 = Run(a.x2, 2, partial=a.partial)
        known = {r["name"] for r in rows}
        for run, tag in ((r1, "1x"), (r2, "2x")):
            stray = sorted(set(run.values) - known)
            if stray:
                raise TableError(f"the {tag} run has rows the configuration lacks: {', '.join(stray)}")
        text, lost = build(rows, corner_names, r1, r2, a.name1, a.name2, a.partial)
    except TableError as e:
        die(str(e))
    with open(a.out, "w") as fh:
        fh.write(text)
    print(f"wrote {a.out}")
    if lost:
        die(f"rows measured at 1x gave no value at 2x: {', '.join(lost)}")


if __name__ == "__main__":
    main()
