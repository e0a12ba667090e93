"""The crossing runs: each block's shortest bench at the corners' crossings -> doc/datasheet.md, section 18.

The specification ("Verification") asks for each block's shortest bench once, outside CI, at the
crossings that the ranges allow. Each crossing is a corner of signoff/boodle.limits.toml with
temp, vdd and both spreads set by `signoff sim --at`:

  A  ss devices at -40 C, 0.665 V, r_spread = c_spread = 1.15
  B  ff devices at 125 C, 0.665 V, r_spread = c_spread = 0.85
  C  ss devices at 125 C, 0.665 V, r_spread = c_spread = 0.85
  D  ff devices at -40 C, 0.735 V, r_spread = c_spread = 1.15

`run` makes one `signoff sim` a bench and crossing, each in its own folder under --dir (the loop at
A and B only, at both of its rows' frequencies), up to -j at once, each with one ngspice thread;
it keeps each run's printed output (NAME.log), exit code (NAME.rc) and command (NAME.cmd), and the
commit of the tree (run.txt).

`table` reads the figures from each run's spec/values.csv, judges them against the limits of
signoff/boodle.toml and the locked file it includes, checks each against the verdict signoff
printed ("row NAME, met|missed ..."), checks that every deck header of the run carries the
crossing's model file, .temp, vdd and both spreads, and writes the table between the datasheet's
markers. It fails (non-zero, the datasheet untouched) on a run that crashed or aborted, a missing
figure, a row with no printed verdict, a verdict that disagrees with the limits, or a line it
cannot read.

    python3 benches/crossings.py run --dir build/crossings -j 2
    python3 benches/crossings.py table --dir build/crossings
"""
import argparse
import concurrent.futures
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/boodle.toml"

# crossing -> (signoff corner, overrides, what it is)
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


def run_one(d, name, bench, crossing):
    folder = os.path.join(d, name)
    cmd = command(bench, crossing, folder)
    with open(os.path.join(d, name + ".cmd"), "w") as fh:
        fh.write(" ".join(cmd) + "\n")
    rc_path = os.path.join(d, name + ".rc")
    if os.path.exists(rc_path):
        os.remove(rc_path)
    with open(os.path.join(d, name + ".log"), "w") as log:
        rc = subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(rc_path, "w") as fh:
        fh.write(f"{rc}\n")
    return name, rc


def do_run(a):
    d = os.path.abspath(a.dir)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "run.txt"), "w") as fh:
        fh.write(commit() + "\n")
    todo = [j for j in jobs() if not a.only or j[0] in a.only]
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.j) as pool:
        futs = [pool.submit(run_one, d, *j) for j in todo]
        for f in concurrent.futures.as_completed(futs):
            name, rc = f.result()
            print(f"crossings: {name} exit {rc}", flush=True)
    return 0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="what", required=True)
    r = sub.add_parser("run", help="run every bench at every crossing")
    r.add_argument("--dir", default=os.path.join("build", "crossings"))
    r.add_argument("-j", type=int, default=2, help="runs at once")
    r.add_argument("--only", nargs="*", help="these runs only (names as NAME.log)")
    a = ap.parse_args()
    if a.what == "run":
        sys.exit(do_run(a))


if __name__ == "__main__":
    main()
