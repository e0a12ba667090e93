# ==================================================================================================
# benches/cost_estimate.py: a signoff run's counts and its 2-core time
# ==================================================================================================
import argparse
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read_log(path):
    """device_evals_m, ngspice seconds and wall seconds from a bench's command.log"""
    evals, ng_s, wall_s = None, None, None
    for ln in open(path, errors="replace"):
        if ln.startswith("device_evals_m = "):
            evals = float(ln.split("=")[1].split()[0])
        elif ln.startswith("# ngspice seconds "):
            w = ln.split()
            ng_s, wall_s = float(w[3]), float(w[-2])
    return evals, ng_s, wall_s


def points(spec_dir, check):
    """every point folder under SPEC_DIR (spec/<bench>/<point>), with its count and times"""
    out = []
    for bench in sorted(os.listdir(spec_dir)):
        bdir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bdir):
            continue
        for pt in sorted(os.listdir(bdir)):
            d = os.path.join(bdir, pt)
            log = os.path.join(d, "command.log")
            cmd = os.path.join(d, "command.log.cmd")
            if not (os.path.isfile(log) and os.path.isfile(cmd)):
                sys.exit(f"cost_estimate: {d}: no command.log or command.log.cmd (a point that "
                         "did not run)")
            evals, ng_s, wall_s = read_log(log)
            if evals is None or ng_s is None:
                sys.exit(f"cost_estimate: {log}: no device_evals_m or ngspice seconds line")
            start = os.path.getmtime(cmd)
            out.append({"check": check, "bench": bench, "point": pt, "evals_m": evals,
                        "ngspice_s": ng_s, "bench_wall_s": wall_s, "start": start,
                        "end": os.path.getmtime(log)})
    return out


def row_order(config):
    """benches in the order of the first row that needs each: the included files' rows first"""
    def rows(path, seen):
        cfg = tomllib.load(open(path, "rb"))
        inc = cfg.get("include", [])
        inc = [inc] if isinstance(inc, str) else inc
        out = []
        for f in inc:
            out += rows(os.path.join(ROOT, f), seen)
        out += [r["figure"].split(".")[0] for r in cfg.get("spec", []) if "figure" in r]
        return out
    order = []
    for b in rows(config, set()):
        if b not in order:
            order.append(b)
    benches = [b["name"] for b in tomllib.load(open(config, "rb")).get("bench", [])]
    return order, benches


def schedule(jobs, slots, flow_s, flow_one_s=0.0):
    """list scheduling in the given order: each job on the slot that frees first; the flow holds
    every slot for FLOW_S from the time all are free, then one slot for FLOW_ONE_S. Returns the
    end time and each job's start."""
    free = [0.0] * slots
    starts = []
    for j in jobs:
        if j["bench"] == "flow":
            t = max(free)
            free = [t + flow_s] * slots
            free[0] += flow_one_s
        else:
            i = min(range(slots), key=lambda k: free[k])
            t = free[i]
            free[i] = t + j["slot_s"]
        starts.append(t)
    return max(free), starts


def slot_seconds(p, s_per_eval):
    """one slot's time: the count at the stock rate, the bench's Python and cocotb time (its wall
    less its ngspice seconds), and a behavioural bench's ngspice seconds as measured"""
    py = max(p["bench_wall_s"] - p["ngspice_s"], 0.0)
    ng = p["evals_m"] * 1e6 * s_per_eval if p["evals_m"] > 0 else p["ngspice_s"]
    return ng + py, py


def main():
    ap = argparse.ArgumentParser(description="a signoff run's counts and its 2-core time")
    ap.add_argument("run", help="a signoff run's output folder (build/signoff/boodle)")
    ap.add_argument("--us-per-eval", type=float, required=True,
                    help="stock ngspice, measured with SLOTS runs at once")
    ap.add_argument("--slots", type=int, default=2)
    ap.add_argument("--flow-min", type=float, default=16.0, help="the flow alone on the slots")
    ap.add_argument("--flow-one-min", type=float, default=9.3,
                    help="of --flow-min, the part on one core (the KLayout deck), for the variant")
    ap.add_argument("--config", default=os.path.join(ROOT, "signoff", "boodle.toml"))
    ap.add_argument("--replace", action="append", default=[], metavar="BENCH/POINT=M",
                    help="another count for a point (a cut measured elsewhere)")
    a = ap.parse_args()
    spe = a.us_per_eval * 1e-6
    spec = points(os.path.join(a.run, "spec"), "spec")
    faults = []
    fdir = os.path.join(a.run, "faults")
    if os.path.isdir(fdir):
        for f in sorted(os.listdir(fdir)):
            sd = os.path.join(fdir, f, "run", "spec")
            if os.path.isdir(sd):
                for p in points(sd, "faults"):
                    p["bench"], p["point"] = p["bench"], f"{p['point']} ({f})"
                    faults.append(p)
    for r in a.replace:
        key, m = r.split("=")
        hit = [p for p in spec if f"{p['bench']}/{p['point']}" == key]
        if len(hit) != 1:
            sys.exit(f"cost_estimate: --replace {key}: no such point")
        hit[0]["evals_m"] = float(m)
    if not spec:
        sys.exit(f"cost_estimate: {a.run}/spec: no points")
    t0 = min(p["start"] for p in spec + faults)
    spec.sort(key=lambda p: p["start"])
    faults.sort(key=lambda p: p["start"])
    for p in spec + faults:
        p["slot_s"], p["py_s"] = slot_seconds(p, spe)

    print(f"# run {a.run}; stock ngspice {a.us_per_eval:g} us an evaluation ({a.slots} at once); "
          f"flow {a.flow_min:g} min on every slot")
    print("| start order | check | bench | point | M evaluations | CI start (s) | CI wall (s) | "
          "Python/cocotb (s) | 2-core slot (min) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for i, p in enumerate(spec + faults, 1):
        slot = a.flow_min if p["bench"] == "flow" else p["slot_s"] / 60
        print(f"| {i} | {p['check']} | {p['bench']} | {p['point']} | {p['evals_m']:.2f} | "
              f"{p['start'] - t0:.0f} | {p['end'] - p['start']:.0f} | {p['py_s']:.0f} | "
              f"{slot:.1f}{' (both)' if p['bench'] == 'flow' else ''} |")
    loop = sum(p["evals_m"] for p in spec if p["bench"] == "loop")
    tot = sum(p["evals_m"] for p in spec)
    ftot = sum(p["evals_m"] for p in faults)
    print(f"spec: {tot:.1f} M evaluations ({loop:.1f} M the loop's points, {tot - loop:.1f} M "
          f"the rest); faults: {ftot:.1f} M")
    by = {}
    for p in spec:
        b = by.setdefault(p["bench"], [0, 0.0, 0.0])
        b[0] += 1
        b[1] += p["evals_m"]
        b[2] += p["slot_s"] if p["bench"] != "flow" else a.slots * a.flow_min * 60
    print("| bench | points | M evaluations | 2-core slot time (min) |")
    print("|---|---|---|---|")
    for name, (n, m, t) in sorted(by.items(), key=lambda kv: -kv[1][1]):
        print(f"| {name} | {n} | {m:.1f} | {t / 60:.1f} |")
    over = [f"{p['bench']}/{p['point']} {p['evals_m']:.1f}" for p in spec
            if p["bench"] != "loop" and p["evals_m"] > 150]
    print("points other than the loop's over 150 M: " + (", ".join(over) or "none"))

    rows, benches = row_order(a.config)
    started = []
    for p in spec:
        if p["bench"] not in started:
            started.append(p["bench"])
    print("benches by first start (signoff): " + " ".join(started))
    print("benches by first row (included file first): " + " ".join(b for b in rows))
    print("benches by [[bench]] entry: " + " ".join(benches))

    flow_s = a.flow_min * 60
    end_spec, _ = schedule(spec, a.slots, flow_s)
    end_faults, _ = schedule(faults, a.slots, flow_s)
    longest = sorted(spec, key=lambda p: -p["slot_s"] if p["bench"] != "flow" else -flow_s)
    end_lpt, _ = schedule(longest, a.slots, flow_s)
    busy = sum(p["slot_s"] for p in spec if p["bench"] != "flow") + a.slots * flow_s
    ng = sum(p["slot_s"] - p["py_s"] for p in spec if p["bench"] != "flow")
    py = sum(p["py_s"] for p in spec if p["bench"] != "flow")
    print(f"spec slot time: ngspice {ng / 60:.1f} min, Python and cocotb {py / 60:.1f} min, the "
          f"flow {a.slots} x {a.flow_min:g} min")
    print(f"spec on {a.slots} slots in signoff's start order: {end_spec / 60:.1f} min "
          f"(slot time {busy / 60 / a.slots:.1f} min a slot, no gap); longest first: "
          f"{end_lpt / 60:.1f} min")
    one = min(a.flow_one_min, a.flow_min) * 60
    end_split, _ = schedule(spec, a.slots, flow_s - one, one)
    print(f"variant, the flow on every slot for {(flow_s - one) / 60:.1f} min, then on one for "
          f"{one / 60:.1f}: spec {end_split / 60:.1f} min")
    print(f"faults on {a.slots} slots: {end_faults / 60:.1f} min")
    print(f"estimate of signoff run on {a.slots} cores: {(end_spec + end_faults) / 60:.1f} min")


if __name__ == "__main__":
    main()
