# ==================================================================================================
# tb/cases.py: the cocotb bench's cases from tests/cases
# ==================================================================================================
import csv
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# group files in run order
GROUPS = ["lock", "registers", "apb", "retune", "loss_of_lock", "modes", "manual", "unannounced",
          "clock_stop", "range", "r3", "s4", "u1_pin_pulse", "u2_stop", "u3_band", "u4_bringup"]


def read(group):
    """The rows of tests/cases/GROUP.csv as dicts (sweep rows of range.csv expanded)."""
    path = os.path.join(CASES, group + ".csv")
    with open(path) as fh:
        lines = [ln for ln in fh if ln.strip() and not ln.lstrip().startswith("#")]
    rows = list(csv.DictReader(lines))
    for r in rows:
        if not r.get("name"):
            raise ValueError(f"{path}: a row without a name: {r}")
    if group == "range":
        rows = expand_sweeps(rows)
    names = [r["name"] for r in rows]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated case names")
    return rows


def expand_sweeps(rows):
    """One case a frequency from f_start to f_stop by f_step, named NAME_F (F in MHz)."""
    out = []
    for r in rows:
        f0, f1, df = float(r["f_start"]), float(r["f_stop"]), float(r["f_step"])
        n = int(round((f1 - f0) / df)) + 1
        for i in range(n):
            f = round(f0 + i * df, 6)
            out.append(dict(r, name=f"{r['name']}_{round(f * 1000):d}mhz", f_ghz=f))
    return out


def all_cases():
    """{group: [case names]} over every group."""
    return {g: [r["name"] for r in read(g)] for g in GROUPS}
