# ==================================================================================================
# benches/logic_tb.py: the logic's self-checking testbench under Icarus
# ==================================================================================================
import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import ROOT, BenchError, figure, main  # noqa: E402


def body(corner):
    vvp = os.path.join(corner.dir, "boodle_ctrl_tb.vvp")
    srcs = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))) + [
        os.path.join(ROOT, "tb", "boodle_ctrl_tb.sv")]
    comp = subprocess.run(["iverilog", "-g2012", "-o", vvp, "-s", "boodle_ctrl_tb"] + srcs,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if comp.returncode != 0:
        raise BenchError("iverilog failed:\n" + comp.stdout)
    run = subprocess.run(["vvp", "-n", vvp], cwd=corner.dir,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(corner.dir, "tb.log"), "w") as fh:
        fh.write(run.stdout)
    for line in run.stdout.splitlines():
        if line.startswith("FAIL"):
            print("# " + line)
    got = dict(re.findall(r"^(checks|failures) = (\d+)$", run.stdout, re.M))
    if set(got) != {"checks", "failures"}:
        raise BenchError(f"testbench printed no checks/failures figures (exit {run.returncode})")
    figure("checks", int(got["checks"]))
    figure("failures", int(got["failures"]))


if __name__ == "__main__":
    main(body)
