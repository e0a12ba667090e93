# ==================================================================================================
# benches/bringup.py: C++ bring-up code against the logic and model
# ==================================================================================================
import glob
import json
import os
import subprocess
import sys
import time

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)
from common import ROOT, BenchError, figure, main  # noqa: E402
from logic import crash_lines, measure_table  # noqa: E402  (sets the path: tb/, the root)

import cases  # noqa: E402

GROUP = "bringup"


def build_library(corner):
    out = os.path.join(corner.dir, "sw")
    make = subprocess.run(["make", "-s", "-C", ROOT, "sw", f"SWDIR={out}"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if make.returncode != 0:
        raise BenchError("make sw failed:\n" + make.stdout)
    return os.path.join(out, "libboodle_bringup.so")


def run_cocotb(corner, table, library, results):
    from cocotb_tools.runner import get_results, get_runner
    seed = int(corner.seed) if str(corner.seed).isdigit() else 1
    build = os.path.join(corner.dir, "cocotb_build")
    log = os.path.join(corner.dir, "cocotb.log")
    srcs = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not srcs:
        raise BenchError("no rtl/*.sv")
    runner = get_runner("icarus")
    try:
        runner.build(sources=srcs, hdl_toplevel="boodle_ctrl", build_dir=build, always=True,
                     log_file=os.path.join(corner.dir, "cocotb_build.log"))
    except Exception as e:
        raise BenchError(f"the logic did not build under Icarus: {e} "
                         f"(see {corner.dir}/cocotb_build.log)")
    t0 = time.time()
    xml = runner.test(test_module="test_bringup", hdl_toplevel="boodle_ctrl", build_dir=build,
                      test_dir=corner.dir, seed=seed, log_file=log,
                      extra_env={"BOODLE_LOGIC_TABLE": table, "BOODLE_LOGIC_RESULTS": results,
                                 "BOODLE_LOGIC_SEED": str(seed), "BOODLE_BRINGUP_LIB": library})
    n_tests, n_failed = get_results(xml)
    print(f"# cocotb: {n_tests} tests, {n_failed} failed, {time.time() - t0:.1f} s; log {log}")
    figure("cocotb_s", time.time() - t0)
    return n_failed


def body(corner):
    library = build_library(corner)
    table = measure_table(corner)
    results = os.path.join(corner.dir, "bringup_results.jsonl")
    if os.path.exists(results):
        os.remove(results)
    expected = [r["name"] for r in cases.read(GROUP)]
    try:
        failed_groups = run_cocotb(corner, table, library, results)
    except BenchError:
        raise
    except Exception as e:
        print(f"# cocotb run ended with {type(e).__name__}: {e}")
        for line in crash_lines(os.path.join(corner.dir, "cocotb.log")):
            print("# cocotb.log: " + line)
        failed_groups = None
    rows = []
    if os.path.exists(results):
        with open(results) as fh:
            rows = [json.loads(ln) for ln in fh if ln.strip()]
    seen = {r["name"] for r in rows}
    missing = [n for n in expected if n not in seen]
    for r in rows:
        figs = ", ".join(f"{k} {v}" for k, v in r["figures"].items())
        print(f"# case {r['name']} ({'pass' if r['ok'] else 'missed'}): {figs}")
    for r in rows:
        if not r["ok"]:
            print(f"# MISS {r['name']}: {'; '.join(r['why'])}")
    for n in missing:
        print(f"# MISS {n}: did not run")
    if not rows:
        raise BenchError("no test ran")
    failures = sum(1 for r in rows if not r["ok"]) + len(missing)
    if failed_groups and failures == 0:
        failures = failed_groups
    print(f"# {len(rows)} cases ran of {len(expected)} listed")
    figure("tests", len(rows))
    figure("failures", failures)


if __name__ == "__main__":
    main(body)
