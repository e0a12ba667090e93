# ==================================================================================================
# benches/logic.py: the logic under cocotb against the model
# ==================================================================================================
import glob
import json
import os
import pickle
import sys
import time

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)
from common import ROOT, BenchError, figure, main  # noqa: E402

# The project's root and tb/ ahead of benches/, which goes last: `model` is the package model/,
# not benches/model.py (the model's bench). The simulator's Python gets this same path.
sys.path[:] = [os.path.join(ROOT, "tb"), ROOT] + [
    p for p in sys.path if os.path.abspath(p or ".") != BENCHES] + [BENCHES]
import cases  # noqa: E402


def measure_table(corner):
    from model import tables
    t0 = time.time()
    tab = tables.measure(corner)
    path = os.path.join(corner.dir, "table.pkl")
    with open(path, "wb") as fh:
        pickle.dump(tab, fh)
    print(f"# table: corner {tab.get('corner')}, vdd {tab.get('vdd')}, measured in "
          f"{time.time() - t0:.1f} s")
    if "device_evals" in tab:
        figure("table_device_evals_m", tab["device_evals"] / 1e6)
    return path


def run_cocotb(corner, table, results):
    from cocotb_tools.runner import get_results, get_runner
    seed = int(corner.seed) if str(corner.seed).isdigit() else 1
    build = os.path.join(corner.dir, "cocotb_build")
    runner = get_runner("icarus")
    log = os.path.join(corner.dir, "cocotb.log")
    srcs = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not srcs:
        raise BenchError("no rtl/*.sv")
    try:
        runner.build(sources=srcs, hdl_toplevel="boodle_ctrl", build_dir=build, always=True,
                     log_file=os.path.join(corner.dir, "cocotb_build.log"))
    except Exception as e:
        raise BenchError(f"the logic did not build under Icarus: {e} "
                         f"(see {corner.dir}/cocotb_build.log)")
    t0 = time.time()
    xml = runner.test(test_module="test_logic", hdl_toplevel="boodle_ctrl", build_dir=build,
                      test_dir=corner.dir, seed=seed, log_file=log,
                      extra_env={"BOODLE_LOGIC_TABLE": table, "BOODLE_LOGIC_RESULTS": results,
                                 "BOODLE_LOGIC_SEED": str(seed)})
    n_tests, n_failed = get_results(xml)
    print(f"# cocotb: {n_tests} tests (case groups), {n_failed} failed, "
          f"{time.time() - t0:.1f} s; log {log}")
    figure("cocotb_s", time.time() - t0)
    return n_failed


def crash_lines(log, n=12):
    """The last N lines of the simulator's log from its last traceback (or its end)."""
    if not os.path.exists(log):
        return ["(no log)"]
    lines = open(log, errors="replace").read().splitlines()
    tb = [i for i, ln in enumerate(lines) if ln.startswith("Traceback")]
    lines = lines[tb[-1]:] if tb else lines
    return [ln.rstrip() for ln in lines[-n:]]


def worst(rows, key, fn=max):
    vals = [r["figures"][key] for r in rows if key in r["figures"]]
    return fn(vals) if vals else None


def body(corner):
    table = measure_table(corner)
    results = os.path.join(corner.dir, "logic_results.jsonl")
    if os.path.exists(results):
        os.remove(results)
    expected = cases.all_cases()
    try:
        failed_groups = run_cocotb(corner, table, results)
    except BenchError:
        raise
    except Exception as e:
        # simulator crash: the rest not run
        print(f"# cocotb run ended with {type(e).__name__}: {e}")
        for line in crash_lines(os.path.join(corner.dir, "cocotb.log")):
            print("# cocotb.log: " + line)
        failed_groups = None
    rows = []
    if os.path.exists(results):
        with open(results) as fh:
            rows = [json.loads(ln) for ln in fh if ln.strip()]
    seen = {(r["group"], r["name"]) for r in rows}
    missing = [(g, n) for g, names in expected.items() for n in names if (g, n) not in seen]
    for r in rows:
        if not r["ok"]:
            print(f"# MISS {r['group']}/{r['name']}: {'; '.join(r['why'])}")
    for g, n in missing:
        print(f"# MISS {g}/{n}: did not run")
    if not rows:
        raise BenchError("no test ran")
    by = {}
    for r in rows:
        by.setdefault(r["group"], []).append(r)
    failures = sum(1 for r in rows if not r["ok"]) + len(missing)
    if failed_groups and failures == 0:
        failures = failed_groups     # a group failed outside its cases
    print(f"# {len(rows)} cases ran of {sum(len(v) for v in expected.values())} listed")
    figure("tests", len(rows))
    figure("failures", failures)
    figs = [
        ("lock_cycles_worst", by.get("lock", []), "lock_cycles", max),
        ("lock_periods_min", by.get("lock", []), "lock_periods", min),
        ("lock_periods_max", by.get("lock", []), "lock_periods", max),
        ("retune_relock_worst_cycles",
         [r for r in by.get("retune", []) if r["name"].startswith(("pin", "reg", "t3"))],
         "relock_cycles", max),
        ("t3_relock_cycles", [r for r in by.get("retune", []) if r["name"] == "t3_pin_200ns"],
         "relock_cycles", max),
        ("r1_detect_worst_us", by.get("unannounced", []), "detect_us", max),
        ("r1_relock_worst_cycles", by.get("unannounced", []), "relock_cycles", max),
        ("r5_error_worst_pclk", by.get("clock_stop", []), "error_pclk", max),
        ("r5_relock_worst_cycles", by.get("clock_stop", []), "relock_cycles", max),
        ("r5_return_to_lock_worst_cycles", by.get("clock_stop", []), "return_to_lock_cycles",
         max),
        ("lol_relock_worst_cycles", by.get("loss_of_lock", []), "relock_cycles", max),
        ("r3_relock_worst_cycles", by.get("r3", []), "r3_relock_worst_cycles", max),
        ("r3_relock_mean_cycles", by.get("r3", []), "r3_relock_mean_cycles", max),
        ("r3_pairs", by.get("r3", []), "r3_pairs", min),
        ("s4_acquisitions", by.get("s4", []), "s4_acquisitions", min),
        ("s4_late_locks", by.get("s4", []), "s4_late_locks", max),
        ("s4_false_errors", by.get("s4", []), "s4_false_errors", max),
        ("s4_worst_lock_cycles", by.get("s4", []), "s4_worst_lock_cycles", max),
        ("s4_losses_of_lock", by.get("s4", []), "s4_losses_of_lock", max),
        ("u1_relock_worst_cycles", by.get("u1_pin_pulse", []), "relock_cycles", max),
        ("u1_restarts_after_relock", by.get("u1_pin_pulse", []), "restarts_after_relock", max),
        ("u2_relock_worst_cycles", by.get("u2_stop", []), "relock_cycles", max),
        ("u2_second_restarts", by.get("u2_stop", []), "second_restarts", max),
        ("u3_oe_low_before_band_cycles", by.get("u3_band", []), "oe_low_before_band_cycles",
         min),
        ("u4_lock_worst_cycles", by.get("u4_bringup", []), "lock_cycles", max),
        ("u4_restarts_worst", by.get("u4_bringup", []), "restarts", max),
    ]
    for name, rr, key, fn in figs:
        v = worst(rr, key, fn)
        if v is None:
            print(f"# figure {name}: not measured (its cases did not run or missed before it)")
        else:
            figure(name, v)
    for r in by.get("r3", []):
        if "r3_worst_pair" in r["figures"]:
            print(f"# R3 worst pair {r['figures']['r3_worst_pair']} GHz")
    r3 = worst(by.get("r3", []), "r3_relock_worst_cycles", max)
    if r3 is not None:
        detail = r3_detail(by.get("r3", []))
        if detail is None:
            print("# figure r3_model_diff_cycles: not measured (the R3 case recorded no "
                  "r3_pair_detail)")
        else:
            m, diff = model_r3(table, detail)
            figure("r3_model_relock_worst_cycles", m)
            if diff is not None:
                figure("r3_model_diff_cycles", diff)


def r3_detail(rows):
    """The R3 case's per-pair record [[f_from, f_to, relock_cycles, fall_phase], ...], or None."""
    for r in rows:
        d = r.get("r3_pair_detail", r["figures"].get("r3_pair_detail"))
        if d:
            return [(float(a), float(b), float(c), float(p)) for a, b, c, p in d]
    return None


def model_r3(table, detail):
    """R3 pair by pair: the model's relock at each cocotb pair's phase, against the cocotb's.
    Returns (the model's worst relock, the worst difference), or None on an incomplete record."""
    import numpy as np
    import modellib
    with open(table, "rb") as fh:
        tab = pickle.load(fh)
    want = {(a, b) for a in modellib.GRID for b in modellib.GRID if a != b}
    seen = {(round(a, 3), round(b, 3)) for a, b, _, _ in detail}
    ok = seen == want and len(detail) == len(want)
    if not ok:
        print(f"# MISS r3 pair by pair: the record holds {len(detail)} pairs, {len(seen & want)} "
              f"of the grid's {len(want)}")
    diffs, model = [], []
    for a, b, c, p in detail:
        mc, _, _, note = modellib.relock_at_phase(tab, a, b, p)
        if not np.isfinite(mc):
            print(f"# MISS r3 pair {a} -> {b} GHz: the model did not relock ({note})")
            ok = False
            continue
        model.append((mc, a, b))
        diffs.append((abs(c - mc), a, b, c, mc, p))
    if not model:
        raise BenchError("R3 pair by pair: no pair relocked in the model")
    d = max(diffs)
    mean = float(np.mean([x[4] - x[3] for x in diffs]))
    print(f"# R3 pair by pair: {len(diffs)} pairs; worst |cocotb - model| {d[0]:.3f} cycles at "
          f"{d[1]} -> {d[2]} GHz (cocotb {d[3]:.3f}, model {d[4]:.3f}, fall phase {d[5]:.3f}); "
          f"mean model - cocotb {mean:+.3f} cycles (the model's clk_sar delay and the logic's "
          f"{modellib.L.T_LOGIC:g} ps, which the cocotb logic has not)")
    w_c = max(detail, key=lambda x: x[2])
    w_m = max(model)
    print(f"# R3 worst relocks: cocotb {w_c[2]:.3f} cycles ({w_c[0]} -> {w_c[1]} GHz), model "
          f"{w_m[0]:.3f} cycles ({w_m[1]} -> {w_m[2]} GHz)")
    return w_m[0], (d[0] if ok else None)


if __name__ == "__main__":
    main(body)
