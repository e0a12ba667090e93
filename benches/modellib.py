"""The `model` bench's scenarios: each runs model.loop on a measured table and returns what it saw.

Every scenario starts at the release flush (model.loop.simulate) with a seeded numpy Generator
for the pclk phase, the register writes and the frequency change; times in ps, frequencies in GHz.
A lock "at one period" has its loop delay (line plus replica at the lock code, over the period)
between 0.5 and 1.5 (specification, `loop.lock_periods`).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import blocks as B  # noqa: E402
from model import loop as L  # noqa: E402
from model import tables  # noqa: E402

GRID = [round(1.0 + 0.1 * i, 1) for i in range(11)]     # 1.0 .. 2.0 GHz
TP = 1e6 / 100.0                                        # pclk 100 MHz, ps
W = L.WINDOW * TP                                       # the monitor's window, ps
PERIODS_LO, PERIODS_HI = 0.5, 1.5


def lock_events(r, t0=0.0):
    return [(t, d) for t, k, d in r["events"] if k == "lock" and t >= t0]


def periods_after(tab, r, t0, T):
    """Mean loop delay over the tracking decisions after T0, in periods of T."""
    d = [B.loop_delay_ps(tab, b, k) for t, s, b, k, e, m, T1, lk in r["decisions"]
         if t >= t0 and s == L.TRACK]
    return float(np.mean(d)) / T if d else float("nan")


def one_period(p):
    return PERIODS_LO <= p <= PERIODS_HI


# ---------------------------------------------------------------- announced step (R3, T2)

def relock_announced(tab, f1, f2, rng):
    """Lock at F1; CTRL.RETUNE written 1 at a pclk edge while tracking, the source moves to F2
    while it is high, RETUNE written 0 some pclk cycles later. Returns (cycles from retune's
    fall to lock, periods at lock, ok, note)."""
    T1, T2 = 1000.0 / f1, 1000.0 / f2
    phase = rng.uniform(0.0, TP)
    t_lock_est = 27.5 * T1 + 36 * T1                    # lock, then 12 tracking steps
    j1 = int(np.ceil((t_lock_est - phase) / TP)) + int(rng.integers(0, 4))
    t_rise = phase + j1 * TP
    t_fall = t_rise + TP * int(rng.integers(2, 9))
    t_change = t_rise + rng.uniform(0.2, 0.8) * (t_fall - t_rise)
    t_end = t_fall + 70 * T2
    r = L.simulate(tab, [(0.0, f1), (t_change, f2)], t_end, retune=[(t_rise, t_fall)],
                   pclk_phase=phase)
    before = lock_events(r)
    if not before or before[0][0] > t_rise:
        return np.nan, np.nan, False, f"no lock at {f1} GHz before the retune"
    after = lock_events(r, t_fall)
    if not after:
        return np.nan, np.nan, False, "no lock after the retune"
    t_lock, (band, f) = after[0]
    cycles = (t_lock - t_fall) / T2
    per = periods_after(tab, r, t_lock, T2)
    unl = [t for t, k, d in r["events"] if k in ("unlock", "range_err") and t > t_lock]
    ok = one_period(per) and not unl
    return cycles, per, ok, (f"band {band}, F {f}" + (", lost after lock" if unl else ""))


# ---------------------------------------------------------------- unannounced step (R1)

def relock_unannounced(tab, f1, f2, rng):
    """Lock at F1, the monitor's reference latched, then the source steps to F2 with no retune
    (at a random point of a window). Returns a dict: cycles (step to the last lock, at F2's
    period), wrong (locks at a wrong period: lock rises, or lock high at the end, or lock high
    at the end), wrong_cycles (the longest run of tracking with lock high at a wrong period, in F2
    cycles: the lock held from F1 until the monitor restarts), restarts (monitor restarts), ok."""
    T2 = 1000.0 / f2
    phase = rng.uniform(0.0, TP)
    t_step = phase + 2 * W + 50e3 + rng.uniform(0.0, W)
    t_end = t_step + 3.2 * W
    r = L.simulate(tab, [(0.0, f1), (t_step, f2)], t_end, pclk_phase=phase)
    ev = r["events"]
    refs = [t for t, k, d in ev if k == "freq_ref" and t < t_step]
    wrong = 0
    locks = lock_events(r, t_step)
    for t, (band, f) in locks:
        if not one_period(B.loop_delay_ps(tab, band, f) / T2):
            wrong += 1
    # lock high while tracking at a wrong period
    run, worst = 0.0, 0.0
    for t, s, b, k, e, m, Tst, lk in r["decisions"]:
        if t < t_step:
            continue
        if lk and s == L.TRACK and not one_period(B.loop_delay_ps(tab, b, k) / Tst):
            run += 3.0
            worst = max(worst, run)
        else:
            run = 0.0
    final = r["state"]["lock"]
    per_end = periods_after(tab, r, t_end - 30 * T2, T2)
    if final and not one_period(per_end):
        wrong += 1
    restarts = sum(1 for t, k, d in ev if k == "freq_restart" and t >= t_step)
    last = locks[-1][0] if locks else None
    ok = bool(final and last is not None and one_period(per_end) and refs)
    cycles = (last - t_step) / T2 if (last is not None and final) else np.nan
    return {"cycles": cycles, "wrong": wrong, "wrong_cycles": worst, "restarts": restarts,
            "ok": ok, "ref": bool(refs), "t_step": t_step}


# ---------------------------------------------------------------- range (R4)

def range_run(tab, f, rng):
    """From release at F for 3.3 monitor windows. Returns (kinds set, BAND_FAIL codes, locked at
    the end, lock rises at a wrong period, range_err events)."""
    T = 1000.0 / f
    phase = rng.uniform(0.0, TP)
    r = L.simulate(tab, [(0.0, f)], 3.3 * W + phase, pclk_phase=phase)
    ev = r["events"]
    kinds = set(r["state"]["kinds"])
    bf = [d[2] for t, k, d in ev if k == "range_err" and isinstance(d, tuple) and d[0] == "BAND_FAIL"]
    bad = sum(1 for t, (b, F) in lock_events(r) if not one_period(B.loop_delay_ps(tab, b, F) / T))
    errs = [(t, d) for t, k, d in ev if k == "range_err"]
    return kinds, bf, r["state"]["lock"], bad, errs


def r4_judge(f, kinds, bf, locked, bad):
    """Wrong kind: an out-of-range input that does not end in range_err with its monitor kind
    (TOO_SLOW below 1.0 GHz, TOO_FAST above 2.0), or carries another kind than that and a
    BAND_FAIL on its side (F > 29 slow, F < 2 fast), or ends locked."""
    if f < 1.0:
        want, side = "TOO_SLOW", all(x > B.CODE_HI for x in bf)
    else:
        want, side = "TOO_FAST", all(x < B.CODE_LO for x in bf)
    allowed = {want, "BAND_FAIL"}
    return int(want not in kinds or not kinds <= allowed or not side or locked)


# ---------------------------------------------------------------- static phase error (R6)

def static_phase(tab, f, steps=12):
    """From release at F: lock, then STEPS tracking steps. Returns (phase error %, band, R,
    target margin %): the mean over the tracking steps of the spine output's crossing less the
    source's one period later (blocks.phase_error_ps at each step's code), in % of T."""
    T = 1000.0 / f
    r = L.simulate(tab, [(0.0, f)], (27 + 3 * steps) * T + 2 * T, monitors=False)
    locks = lock_events(r)
    if not locks:
        return np.nan, None, None, np.nan
    t_lock, (band, F) = locks[0]
    codes = [k for t, s, b, k, e, m, T1, lk in r["decisions"] if t > t_lock and s == L.TRACK]
    if len(codes) < 10:
        return np.nan, band, F + 1, np.nan
    err = np.mean([B.phase_error_ps(tab, T, band, k) for k in codes]) / T * 100.0
    return float(err), band, F + 1, B.target_margin_pct(tab, T, band)


# ---------------------------------------------------------------- drift and supply ramp (R8)

def drift_factor(t, t0):
    """Line and replica slower by a factor 1 -> 1.15 (2 us) -> hold 0.5 us -> 0.85 (4 us) ->
    hold 0.5 us -> 1.0 (2 us), from T0."""
    us = 1e6
    pts = [(0, 1.0), (2 * us, 1.15), (2.5 * us, 1.15), (6.5 * us, 0.85), (7 * us, 0.85),
           (9 * us, 1.0)]
    x = t - t0
    return float(np.interp(x, [p[0] for p in pts], [p[1] for p in pts]))


DRIFT_LEN = 9.5e6


def drift_run(tab, f):
    """Lock at F, then drift the table (drift_factor). Returns (losses of lock after the first
    lock, code range while drifting, band)."""
    T = 1000.0 / f
    t0 = 40 * T
    cache = {}

    def tabf(t):
        x = round(drift_factor(t, t0), 4)
        if x not in cache:
            cache[x] = tables.scaled(tab, x)
        return cache[x]
    r = L.simulate(tabf, [(0.0, f)], t0 + DRIFT_LEN, monitors=True)
    return losses_after_lock(r, t0)


def losses_after_lock(r, t0):
    """Of a model run R: (losses of lock after the first lock, the code range while tracking
    after T0, the band locked), or (1, (None, None), None) when it never locked."""
    locks = lock_events(r)
    if not locks:
        return 1, (None, None), None
    t_lock = locks[0][0]
    losses = sum(1 for t, k, d in r["events"] if k in ("unlock", "range_err") and t > t_lock)
    codes = [k for t, s, b, k, e, m, T1, lk in r["decisions"] if t > t0 and s == L.TRACK]
    return losses, (min(codes), max(codes)), locks[0][1][0]


def ramp_run(tab0, at_vdd, v0, v1, f, ramp_ps=2e6, hold_ps=0.5e6):
    """Lock at F on TAB0 (every band, at supply V0), then from 40 cycles on the supply ramped
    linearly to V1 over RAMP_PS, held HOLD_PS and ramped back to V0 (the table at_vdd(vdd),
    tables.supply_interpolator; the band stays the one locked at V0, so the table at V1 needs only
    that band). Returns (losses of lock after the first lock, code range over the ramps, band)."""
    T = 1000.0 / f
    t0 = 40 * T
    pts_t = [0.0, ramp_ps, ramp_ps + hold_ps, 2 * ramp_ps + hold_ps]
    pts_v = [v0, v1, v1, v0]
    cache = {}

    def tabf(t):
        if t < t0:
            return tab0
        v = round(float(np.interp(t - t0, pts_t, pts_v)), 5)
        if v not in cache:
            cache[v] = at_vdd(v)
        return cache[v]
    r = L.simulate(tabf, [(0.0, f)], t0 + pts_t[-1] + 0.5e6, monitors=True)
    return losses_after_lock(r, t0)


# ---------------------------------------------------------------- tracking modes (issue 7, part 2)

# The tracking modes of CTRL.MODE (doc/registers.md) that the model runs: (label, MODE, N)
MODES = [("m0", L.CONTINUOUS, 2), ("m1n1", L.EVERY, 1), ("m1n2", L.EVERY, 2),
         ("m1n3", L.EVERY, 3), ("m2", L.FROZEN, 2)]
SETTLE_STEPS = 10        # tracking steps at the lock code before a drift starts
DITHER_STEPS = 64        # steps over which the dither is read (8 windows of 2^3)
PHASE_WINDOW = 10        # steps a phase-error mean (the loop bench's window: 30 cycles)
PHASE_LIMIT_PCT = 6.0    # specification, static phase error
DRIFT_SPAN = 0.15        # R8's span: the line and replica 15 % slower, then 15 % faster
RATE_LO, RATE_HI = 10.0, 1e5     # the drift rates searched, % of the delay per us
RATE_STEPS = 12          # bisections of log(rate): a factor (1e4)^(1/4096), 0.2 %


def lock_state(tab, f):
    """(band, R): the lock that acquisition reaches at F on TAB (blocks.acquire; the verify's
    move F -> R)."""
    band, r, F, _ = B.acquire(tab, 1000.0 / f)
    if B.band_fail(band, F):
        raise ValueError(f"no lock at {f} GHz: band {band}, F {F}")
    return band, r


def step_codes(r, t0=-np.inf):
    """(t, band, code) of each tracking decision after T0 of a model run: the code in the line for
    that step's three launches."""
    return [(t, b, k) for t, s, b, k, e, m, T1, lk in r["decisions"] if s == L.TRACK and t > t0]


def mode_dither(tab, f, mode, n):
    """Tracking at F from the lock (band, R) at a constant table in MODE, N: the dither, the pk-pk
    of the output's skew to the source over DITHER_STEPS steps after SETTLE_STEPS (each step's
    skew blocks.phase_error_ps at its code, every cycle of a step launched at that code), in % of
    T; the largest change of the output's period between cycles, in % of T (a code move lengthens
    or shortens one period by the code's step); and the code moves per microsecond."""
    T = 1000.0 / f
    band, r0 = lock_state(tab, f)
    n_steps = SETTLE_STEPS + DITHER_STEPS
    r = L.simulate(tab, [(0.0, f)], (3 * n_steps + 2) * T, start=(band, r0), monitors=False,
                   mode=mode, n=n)
    sc = step_codes(r)[SETTLE_STEPS:]
    if len(sc) < DITHER_STEPS or r["state"]["step"] != L.TRACK:
        raise ValueError(f"mode {mode} N {n} at {f} GHz: not tracking over the dither window")
    e = np.array([B.phase_error_ps(tab, T, b, k) for t, b, k in sc])
    # periods: one cycle of each move carries the step of the output's delay
    jumps = np.abs(np.diff(e))
    moves = int(np.count_nonzero(np.diff([k for t, b, k in sc])))
    span_us = (sc[-1][0] - sc[0][0]) * 1e-6
    return {"dither_pct": float(e.max() - e.min()) / T * 100.0,
            "jump_pct": float(jumps.max()) / T * 100.0 if len(jumps) else 0.0,
            "moves_per_us": moves / span_us, "codes": sorted({k for t, b, k in sc}),
            "mean_pct": float(e.mean()) / T * 100.0, "band": band, "R": r0}


def drift_profile(t, t0, rate_pct_us, hold_ps, span=DRIFT_SPAN):
    """The line's and replica's delay factor at T: 1 until T0, then at RATE_PCT_US (% of the
    delay per us) up to 1 + SPAN, held HOLD_PS, down to 1 - SPAN, held, back to 1, held (R8's
    drift_factor at a constant rate; the holds let a fast drift, at worst a step of SPAN or
    2 SPAN, settle before the next ramp)."""
    a = span / (rate_pct_us / 100.0 * 1e-6)          # ps to drift by SPAN
    pts_t = np.cumsum([0.0, a, hold_ps, 2 * a, hold_ps, a, hold_ps])
    pts_x = [1.0, 1.0 + span, 1.0 + span, 1.0 - span, 1.0 - span, 1.0, 1.0]
    return float(np.interp(t - t0, pts_t, pts_x))


HOLD_STEPS = 64          # steps each hold of drift_profile lasts (8 updates of MODE 1, N = 3)


def mode_drift_run(tab, f, mode, n, rate_pct_us, span=DRIFT_SPAN):
    """Locked at F (band, R) in MODE, N, the line and replica drift (tables.scaled, as R8's drift)
    along drift_profile() at RATE_PCT_US. Returns (tracks, losses, worst phase error %): tracks when no
    loss of lock and the phase error, the mean over every PHASE_WINDOW steps of each step's skew
    (blocks.phase_error_ps on the drifted table at that step), stays within PHASE_LIMIT_PCT."""
    T = 1000.0 / f
    band, r0 = lock_state(tab, f)
    t0 = 3 * SETTLE_STEPS * T
    hold = 3 * HOLD_STEPS * T
    t_end = t0 + 4 * span / (rate_pct_us / 100.0 * 1e-6) + 3 * hold
    cache = {}

    def factor(t):
        return round(drift_profile(t, t0, rate_pct_us, hold, span), 5)

    def tabf(t):
        x = factor(t)
        if x not in cache:
            cache[x] = tables.scaled(tab, x)
        return cache[x]
    r = L.simulate(tabf, [(0.0, f)], t_end, start=(band, r0), monitors=False, mode=mode, n=n)
    losses = sum(1 for t, k, d in r["events"] if k in ("unlock", "range_err"))
    sc = step_codes(r)
    e = np.array([B.phase_error_ps(tabf(t), T, b, k) for t, b, k in sc]) / T * 100.0
    if len(e) < PHASE_WINDOW:
        return False, losses, float("inf")
    means = np.convolve(e, np.ones(PHASE_WINDOW) / PHASE_WINDOW, mode="valid")
    worst = float(np.abs(means).max())
    return (losses == 0 and worst <= PHASE_LIMIT_PCT), losses, worst


def mode_drift_rate(tab, f, mode, n):
    """The fastest drift rate (% of the delay per us) in [RATE_LO, RATE_HI] that MODE, N tracks
    (mode_drift_run), by bisection of log(rate); 0.0 when RATE_LO is not tracked (MODE 2 never
    tracks a drift: its phase error follows the drift). Returns (rate, runs, the phase error at
    that rate, %)."""
    ok, _, w = mode_drift_run(tab, f, mode, n, RATE_LO)
    if not ok:
        return 0.0, 1, w
    lo, hi, runs, w_lo = np.log(RATE_LO), np.log(RATE_HI), 1, w
    ok, _, w = mode_drift_run(tab, f, mode, n, RATE_HI)
    runs += 1
    if ok:
        return RATE_HI, runs, w
    for _ in range(RATE_STEPS):
        mid = 0.5 * (lo + hi)
        ok, _, w = mode_drift_run(tab, f, mode, n, float(np.exp(mid)))
        runs += 1
        if ok:
            lo, w_lo = mid, w
        else:
            hi = mid
    return float(np.exp(lo)), runs, w_lo


def frozen_span_pct(tab, f):
    """MODE 2 (frozen at R): the drift of the line and replica (tables.scaled), in % of the delay
    either way, that keeps the phase error at R within PHASE_LIMIT_PCT: (slower, faster), the
    nearer side first found by bisection of the factor."""
    T = 1000.0 / f
    band, r0 = lock_state(tab, f)

    def err(x):
        return abs(B.phase_error_ps(tables.scaled(tab, x), T, band, r0)) / T * 100.0
    out = []
    for far in (2.0, 0.0):
        lo, hi = 1.0, far
        if err(lo) > PHASE_LIMIT_PCT:
            out.append(0.0)
            continue
        for _ in range(40):
            mid = 0.5 * (lo + hi)
            if err(mid) <= PHASE_LIMIT_PCT:
                lo = mid
            else:
                hi = mid
        out.append(abs(lo - 1.0) * 100.0)
    return tuple(out)
