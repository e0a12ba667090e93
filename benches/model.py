# ==================================================================================================
# benches/model.py: measured block tables and the edge-by-edge model
# ==================================================================================================
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from common import ROOT, BenchError, figure, main  # noqa: E402
import modellib as M  # noqa: E402
from model import blocks as B  # noqa: E402
from model import loop as L  # noqa: E402
from model import tables  # noqa: E402

SEED = 20261221
RELOCK_PHASES = 8
R4_SLOW = [round(0.85 + 0.005 * i, 3) for i in range(29)]       # 0.85 .. 0.99
R4_FAST = [round(2.01 + 0.005 * i, 3) for i in range(39)]       # 2.01 .. 2.20
R4_IN = [round(1.0 + 0.005 * i, 3) for i in range(201)]         # 1.00 .. 2.00
R6_SWEEP = [round(1.95 + 0.001 * i, 3) for i in range(51)]      # 1.950 .. 2.000
R6_NO_LOCK_PCT = 50.0      # an R6 input with no lock: its phase error bounded by half a period
U8_SWEEP = [round(1.0 + 0.001 * i, 3) for i in range(1001)]     # 1.000 .. 2.000
U8_SHOW = 5                # worst inputs listed of each
R8_RAMP_GHZ = 1.39
R8_VDD = (0.665, 0.735)


def seed_for(corner, *keys):
    """A fixed seed per corner and case (numpy's default generator)."""
    base = int(corner.seed) if str(corner.seed).isdigit() else 1
    return np.random.default_rng([SEED, base, sum(ord(ch) for ch in corner.name)]
                                 + [int(round(k * 1000)) for k in keys])


def announced(corner, tab):
    worst, worst_pair, fails, notes, vals = -1.0, None, 0, [], []
    for f1 in M.GRID:
        for f2 in M.GRID:
            if f1 == f2:
                continue
            rng = seed_for(corner, 3, f1, f2)
            for _ in range(RELOCK_PHASES):
                c, per, ok, note = M.relock_announced(tab, f1, f2, rng)
                if not ok:
                    fails += 1
                    notes.append(f"{f1}->{f2}: {note}, periods {per:.3f}, cycles {c:.2f}")
                if np.isfinite(c):
                    vals.append(c)
                    if c > worst:
                        worst, worst_pair = c, (f1, f2, note)
    if not vals:
        raise BenchError("announced steps: no run relocked")
    for x in notes[:10]:
        print("# relock failure: " + x)
    print(f"# relock_cycles worst pair: {worst_pair[0]} -> {worst_pair[1]} GHz ({worst_pair[2]}): "
          f"{worst:.2f} cycles; {len(vals)} runs, median {np.median(vals):.2f}")
    figure("relock_cycles", worst, "cycles")
    figure("relock_failures", fails, "runs")
    figure("relock_runs", len(vals) + sum(1 for x in notes if "no lock" in x), "runs")


def unannounced(corner, tab):
    worst, pair, wrong, fails, wrong_cyc, restarts, vals = -1.0, None, 0, 0, 0.0, 0, []
    held, held_pairs = 0, []
    for f1 in M.GRID:
        for f2 in M.GRID:
            if f1 == f2:
                continue
            res = M.relock_unannounced(tab, f1, f2, seed_for(corner, 1, f1, f2))
            if not res["ref"]:
                # never locked at f1 (no reference latched): a failed run, counted
                fails += 1
                print(f"# unannounced {f1}->{f2}: the monitor latched no reference before the step")
                continue
            wrong += res["wrong"]
            restarts += res["restarts"]
            if not res["ok"]:
                fails += 1
                print(f"# unannounced {f1}->{f2}: does not end locked at one period")
            wrong_cyc = max(wrong_cyc, res["wrong_cycles"] * 1.0)
            if res["wrong_cycles"] > 0:
                held += 1
                held_pairs.append(f"{f1}->{f2}")
            if np.isfinite(res["cycles"]):
                vals.append(res["cycles"])
                if res["cycles"] > worst:
                    worst, pair = res["cycles"], (f1, f2)
    if not vals:
        raise BenchError("unannounced steps: no run relocked")
    print(f"# relock_unannounced_cycles worst pair: {pair[0]} -> {pair[1]} GHz: {worst:.1f} "
          f"cycles; median {np.median(vals):.1f}; monitor restarts {restarts}")
    figure("relock_unannounced_cycles", worst, "cycles")
    figure("relock_unannounced_wrong_locks", wrong, "runs")
    figure("relock_unannounced_failures", fails, "runs")
    print("# lock held at a wrong period after the step, until the monitor's restart: "
          + (", ".join(held_pairs) or "none"))
    figure("r1_wrong_lock_cycles", wrong_cyc, "cycles")
    figure("r1_wrong_lock_runs", held, "runs")


def range_checks(corner, tab):
    wrong, bad, false_err = 0, 0, 0
    for f in R4_SLOW + R4_FAST:
        kinds, bf, locked, b, errs = M.range_run(tab, f, seed_for(corner, 4, f))
        w = M.r4_judge(f, kinds, bf, locked, b)
        if w:
            print(f"# r4 {f} GHz: kinds {sorted(kinds)}, BAND_FAIL codes {bf}, locked {locked}")
        wrong += w
        bad += b
    for f in R4_IN:
        kinds, bf, locked, b, errs = M.range_run(tab, f, seed_for(corner, 5, f))
        if errs or not locked:
            false_err += 1
            print(f"# r4 in range {f} GHz: errors {errs}, locked {locked}")
        bad += b
    figure("r4_wrong_kind", wrong, "inputs")
    figure("r4_false_errors", false_err, "inputs")
    figure("r4_bad_lock", bad, "locks")
    figure("r4_inputs", len(R4_SLOW) + len(R4_FAST) + len(R4_IN), "inputs")


def static_phase(corner, tab):
    worst_e, worst_m, at_e, at_m = 0.0, np.inf, None, None
    unlocked = []
    for f in R6_SWEEP:
        e, band, r, m = M.static_phase(tab, f)
        if not np.isfinite(e):
            # no lock: its phase is anywhere within half a period, counted as R6_NO_LOCK_PCT
            unlocked.append(f)
            e = R6_NO_LOCK_PCT
        if abs(e) > abs(worst_e):
            worst_e, at_e = e, (f, band, r)
        if m < worst_m:
            worst_m, at_m = m, (f, band, r)
    at_m = at_m or (None, None, None)
    print(f"# r6: worst phase error {worst_e:+.2f} % at {at_e[0]} GHz (band {at_e[1]}, R {at_e[2]}); "
          f"worst target margin {worst_m:.2f} % at {at_m[0]} GHz (band {at_m[1]}, R {at_m[2]})")
    if unlocked:
        print(f"# r6: no lock with 10 tracking steps at {len(unlocked)} inputs: "
              + ", ".join(f"{f}" for f in unlocked[:10]))
    figure("r6_phase_error_pct", abs(worst_e), "%")
    if np.isfinite(worst_m):
        figure("r6_target_margin_pct", worst_m, "%")
    else:
        # no input locked in a band: no margin to measure, the row's figure is not printed
        print("# r6: no input locked, r6_target_margin_pct not measured")


def range_worst(corner, tab):
    """U8: the static error and the one-LSB dither over 1.000-2.000 GHz, the worst of each."""
    t0 = time.time()
    pts, unlocked = [], []
    for f in U8_SWEEP:
        e, d, band, r, codes = M.static_dither(tab, f)
        if not np.isfinite(e):
            # no lock: counted as R6 counts it, for the error and the dither alike
            unlocked.append(f)
            e = d = R6_NO_LOCK_PCT
        pts.append((f, e, d, band, r, sorted(set(codes))))
    if unlocked:
        print(f"# u8: no lock with 10 tracking steps at {len(unlocked)} inputs, each counted "
              f"{R6_NO_LOCK_PCT:g} %: " + ", ".join(f"{f}" for f in unlocked))
    for key, lab, col in (("static", "|static error|", 1), ("dither", "dither pk-pk", 2)):
        ranked = sorted(pts, key=lambda p: -abs(p[col]))
        for f, e, d, band, r, codes in ranked[:U8_SHOW]:
            print(f"# u8 {lab} worst: {f:.3f} GHz, band {band}, R {r}, codes {codes}: error "
                  f"{e:+.2f} %, dither {d:.2f} % of T")
        f, e, d, band, r, codes = ranked[0]
        figure(f"u8_{key}_worst_pct", abs(ranked[0][col]), "%")
        figure(f"u8_{key}_worst_ghz", f, "GHz")
        if band is not None:
            figure(f"u8_{key}_worst_band", band, "band")
            figure(f"u8_{key}_worst_code", r, "code")
        if key == "static":
            figure("u8_static_worst_signed_pct", e, "%")
            figure("u8_static_worst_dither_pct", d, "%")
    for f in (1.0, 2.0):
        p = pts[U8_SWEEP.index(f)]
        print(f"# u8 range end {f:.3f} GHz: band {p[3]}, R {p[4]}, codes {p[5]}: error "
              f"{p[1]:+.2f} %, dither {p[2]:.2f} % of T")
    print(f"# u8 sweep: {len(U8_SWEEP)} inputs in {time.time() - t0:.1f} s")


def drift(corner, tab):
    losses, spans = 0, []
    for f in M.GRID:
        n, (lo, hi), band = M.drift_run(tab, f)
        losses += n
        spans.append(f"{f}: band {band} codes {lo}-{hi}" + (f" LOST x{n}" if n else ""))
    print("# r8 drift +-15 %: " + "; ".join(spans))
    figure("r8_drift_losses", losses, "losses")


def ramp(corner, tab):
    lo = tab
    band = B.acquire(lo, 1000.0 / R8_RAMP_GHZ)[0]
    hi = tables.measure(corner, vdd=R8_VDD[1], bands=[band], aperture_from=lo)
    for ln in tables.summary(hi):
        print("# table at 0.735 V: " + ln)
    at_vdd = tables.supply_interpolator([lo, hi])
    n, span, b = M.ramp_run(lo, at_vdd, R8_VDD[0], R8_VDD[1], R8_RAMP_GHZ)
    if b != band:
        raise BenchError(f"R8 ramp: the loop locked in band {b}, the tables at 0.735 V hold band {band}")
    print(f"# r8 ramp at {R8_RAMP_GHZ} GHz, band {b}: 0.665 -> 0.735 V over 2 us, held 0.5 us, "
          f"back over 2 us: codes {span[0]} to {span[1]}")
    figure("r8_ramp_losses", n, "losses")
    return hi["device_evals"]


def modes(corner, tab):
    rows = []
    for f in (1.0, 2.0):
        g = f"{f:.0f}g"
        band, r, F, _ = B.acquire(tab, 1000.0 / f)
        if B.band_fail(band, F):
            # no lock to track from: the modes' figures at F are not printed (none is a row)
            rows.append(f"{f} GHz: no lock (band {band}, F {F}); no tracking mode measured")
            continue
        for lab, mode, n in M.MODES:
            d = M.mode_dither(tab, f, mode, n)
            rate, runs, w = M.mode_drift_rate(tab, f, mode, n)
            figure(f"dither_pct_{lab}_{g}", d["dither_pct"], "%")
            figure(f"drift_pct_us_{lab}_{g}", rate, "%/us")
            rows.append(f"{f} GHz {lab}: band {d['band']} R {d['R']}, codes {d['codes']}, dither "
                        f"{d['dither_pct']:.2f} %, mean phase error {d['mean_pct']:+.2f} %, period "
                        f"jump {d['jump_pct']:.2f} %, {d['moves_per_us']:.0f} moves/us; drift "
                        f"{rate:.0f} %/us ({runs} runs, worst 10-step phase error there {w:.2f} %)")
            if mode == L.FROZEN:
                slow, fast = M.frozen_span_pct(tab, f)
                figure(f"frozen_span_pct_{g}", min(slow, fast), "%")
                rows.append(f"{f} GHz {lab}: frozen at R, the phase error stays within "
                            f"{M.PHASE_LIMIT_PCT:g} % for the line and replica {slow:.1f} % slower "
                            f"or {fast:.1f} % faster")
    for r in rows:
        print("# modes: " + r)


def u6_steps(corner, tab):
    """U6: every ordered grid pair, the step at each cycle of each acquisition step."""
    wrong, held, over, runs, rows = 0, [], 0, 0, []
    for fa in M.GRID:
        for fb in M.GRID:
            if fa == fb:
                continue
            bound = M.u6_bound_cycles(fb)
            for k, c in M.ACQ_CYCLES:
                res = M.acq_step_run(tab, fa, fb, k, c)
                runs += 1
                wrong += int(res["wrong_first"])
                held.append((res["held_cycles"], fa, fb, k, c, res["open"], res["first"]))
                if res["held_cycles"] > bound:
                    over += 1
                    rows.append(f"{fa}->{fb} step {k} C{c}: lock at {res['first']:.3f} periods, "
                                f"held {res['held_cycles']:.1f} cycles"
                                + (" to the run's end" if res["open"] else ""))
    worst = max(held)
    print(f"# u6: {runs} runs (110 pairs x {len(M.ACQ_CYCLES)} step positions: steps 1-8, C1-C3); "
          f"wrong first locks (the verified code F outside 0.5-1.5 periods of f_b) {wrong}; "
          f"lock held at a wrong period past the bound 9 + T_LOGIC f_b in {over} runs")
    for x in rows[:30]:
        print("# u6 held: " + x)
    print(f"# u6 worst: {worst[1]}->{worst[2]} GHz, step {worst[3]} C{worst[4]}, "
          f"{worst[0]:.1f} cycles" + (" (still high at the run's end)" if worst[5] else ""))
    figure("u6_wrong_first_locks", wrong, "runs")
    figure("u6_wrong_lock_worst_cycles", worst[0], "cycles")
    figure("u6_wrong_lock_runs_over_bound", over, "runs")


def u6_mode1(corner, tab):
    """V4: MODE 1, N = 7, 1.0 GHz, the line and replica drifting faster at R8's rate from lock."""
    n, (lo, hi), t_lock = M.mode1_drift_losses(tab)
    print(f"# u6 mode 1 drift: 1.0 GHz, N = 7, {M.U6_DRIFT_RATE:g} %/us faster from lock to "
          f"{100 * (1 - M.U6_DRIFT_SPAN):g} %: codes {lo}-{hi}, losses {n}")
    figure("u6_mode1_drift_losses", n, "losses")


MODEL_CASE_GROUPS = ["u1_pin_pulse", "u2_stop", "u4_bringup", "unannounced"]


def model_cases(corner, tab):
    """The cocotb bench's U1, U2, U4 and unannounced (R1, U6) cases run in the model
    (tests/cases/, read by tb/cases.py), each with the cocotb case's expectations."""
    sys.path.insert(0, os.path.join(ROOT, "tb"))
    import cases
    n, fails = 0, 0
    for g in MODEL_CASE_GROUPS:
        for row in cases.read(g):
            miss, figs = M.run_case(tab, g, row)
            n += 1
            if miss:
                fails += 1
                print(f"# MISS {g}/{row['name']}: {'; '.join(miss[:4])}")
    print(f"# model cases: {n} of tests/cases/ ({', '.join(MODEL_CASE_GROUPS)})")
    figure("model_cases", n, "cases")
    figure("model_case_failures", fails, "cases")


def body(corner):
    t0 = time.time()
    tab = tables.measure(corner)
    for ln in tables.summary(tab):
        print("# table: " + ln)
    tables.save(tab, os.path.join(corner.dir, "model_table.json"))
    evals = tab["device_evals"]
    t1 = time.time()
    print(f"# tables measured in {t1 - t0:.0f} s")
    for f in (1.0, 2.0):
        band, r, F, dec = B.acquire(tab, 1000.0 / f)
        print(f"# {f} GHz: band {band}, R {r}, F {F}; verify margin "
              f"{B.margin_ps(tab, 1000.0 / f, band, F):+.1f} ps")
    announced(corner, tab)
    unannounced(corner, tab)
    range_checks(corner, tab)
    static_phase(corner, tab)
    range_worst(corner, tab)
    drift(corner, tab)
    t3 = time.time()
    u6_steps(corner, tab)
    u6_mode1(corner, tab)
    model_cases(corner, tab)
    print(f"# U6 and the logic's cases took {time.time() - t3:.0f} s")
    t2 = time.time()
    modes(corner, tab)
    print(f"# tracking modes took {time.time() - t2:.0f} s")
    if corner.name == "ss":
        evals += ramp(corner, tab)
    print(f"# model runs took {time.time() - t1:.0f} s")
    # the bench's cost, device_evals_m, is printed once by common.main from every ngspice run
    # (benches/common.py, LEDGER); the tables' own count is kept here as a comment to compare
    print(f"# tables' own count of device evaluations: {evals / 1e6:.2f} M")


if __name__ == "__main__":
    main(body)
