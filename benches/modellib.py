# ==================================================================================================
# benches/modellib.py: the model bench's scenarios
# ==================================================================================================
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
    return relock_result(tab, r, f1, T2, t_rise, t_fall)


def relock_result(tab, r, f1, T2, t_rise, t_fall):
    """A retune run's relock: (cycles of T2 from RETUNE's fall to lock, periods at lock, ok,
    note), ok when the lock is at one period and holds to the run's end."""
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

def track_after_lock(tab, f, steps=12):
    """From release at F: lock, then STEPS tracking steps. Returns (band, R, codes): the first
    lock's band and R (F + 1) and each tracking step's code after it; (None, None, []) with no
    lock."""
    T = 1000.0 / f
    r = L.simulate(tab, [(0.0, f)], (27 + 3 * steps) * T + 2 * T, monitors=False)
    locks = lock_events(r)
    if not locks:
        return None, None, []
    t_lock, (band, F) = locks[0]
    codes = [k for t, s, b, k, e, m, T1, lk in r["decisions"] if t > t_lock and s == L.TRACK]
    return band, F + 1, codes


def static_dither(tab, f, steps=12):
    """U8: (phase error %, dither %, band, R, codes) at F from track_after_lock: the mean over the
    tracking steps of blocks.phase_error_ps at each step's code, and max - min of it over the
    codes visited, in % of T; both NaN with no lock or fewer than 10 tracking steps."""
    T = 1000.0 / f
    band, r, codes = track_after_lock(tab, f, steps)
    if len(codes) < 10:
        return np.nan, np.nan, band, r, codes
    e = {k: B.phase_error_ps(tab, T, band, k) for k in set(codes)}
    err = float(np.mean([e[k] for k in codes])) / T * 100.0
    return err, (max(e.values()) - min(e.values())) / T * 100.0, band, r, codes


def static_phase(tab, f, steps=12):
    """R6, from release at F: lock, then STEPS tracking steps. Returns (phase error %, band, R,
    target margin %): the mean over the tracking steps of the spine output's crossing less the
    source's one period later (blocks.phase_error_ps at each step's code), in % of T."""
    err, _, band, r, _ = static_dither(tab, f, steps)
    if not np.isfinite(err):
        return np.nan, band, r, np.nan
    return err, band, r, B.target_margin_pct(tab, 1000.0 / f, band)


def worst_over_range(tab, lo=1.0, hi=2.0, step=0.001):
    """Static error and dither (static_dither) worst over LO..HI GHz: ((signed error %, f, band,
    R), (dither %, f, band, R)), each the largest magnitude; an input with no lock raises."""
    worst_e, worst_d = (0.0, None, None, None), (0.0, None, None, None)
    for i in range(int(round((hi - lo) / step)) + 1):
        f = round(lo + i * step, 6)
        e, d, band, r, _ = static_dither(tab, f)
        if not np.isfinite(e):
            raise ValueError(f"worst_over_range: no lock at {f} GHz")
        if abs(e) > abs(worst_e[0]):
            worst_e = (e, f, band, r)
        if d > worst_d[0]:
            worst_d = (d, f, band, r)
    return worst_e, worst_d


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


# ---------------------------------------------------------------- R3 pair by pair (U5)

def relock_at_phase(tab, f1, f2, phase):
    """The announced step of relock_announced with the retune's fall placed: lock at F1, CTRL.RETUNE
    written 1 at a pclk edge while tracking, the source moved to F2 1.5 pclk cycles later, RETUNE
    written 0 at the pclk edge that lies PHASE (0..1, in periods of F2) after the last rising ck
    before it (pclk's phase chosen so; the cocotb R3 case's `fall_phase`, ck as its TCTRL
    emulator makes it). Returns (cycles of F2 from RETUNE's fall to lock, periods at lock, ok,
    note)."""
    T1, T2 = 1000.0 / f1, 1000.0 / f2
    t_change = 27.5 * T1 + 36 * T1 + 1.5 * TP
    src, _ = L.source_clock([(0.0, f1), (t_change, f2)], t_change + 4 * TP)
    ck = src + B.rx_delay(tab)
    before = ck[ck < t_change + 1.5 * TP]
    t_fall = float(before[-1]) + phase * T2
    t_rise = t_fall - 3 * TP
    r = L.simulate(tab, [(0.0, f1), (t_change, f2)], t_fall + 70 * T2,
                   retune=[(t_rise, t_fall)], pclk_phase=t_fall % TP)
    return relock_result(tab, r, f1, T2, t_rise, t_fall)


# ---------------------------------------------------------------- U6: steps during acquisition

ACQ_STEPS = 8            # band search (2), SAR (5), verify
ACQ_CYCLES = [(k, c) for k in range(1, ACQ_STEPS + 1) for c in (1, 2, 3)]
U6_AFTER = 60            # cycles of f_b simulated after the first lock after the step
U6_LONG_W = 2.2          # monitor windows simulated when lock is still high at a wrong period


def wrong_lock_spans(tab, r, T, t0):
    """The spans [a, b) after T0 during which the lock pin is high with the logic's code at a
    loop delay outside 0.5-1.5 periods of T, merged where they touch; b is None when the run
    ends so."""
    codes = r["codes"]
    spans = []
    for a, b in r["lock_intervals"]:
        if b is not None and b <= t0:
            continue
        a = max(a, t0)
        cur = None
        # the code in force at a, then each change inside [a, b)
        j = max(i for i, c in enumerate(codes) if c[0] <= a)
        pts = [(a, codes[j][1], codes[j][2])] + [c for c in codes[j + 1:]
                                                  if b is None or c[0] < b]
        for k, (t, band, code) in enumerate(pts):
            wrong = not one_period(B.loop_delay_ps(tab, band, code) / T)
            if wrong and cur is None:
                cur = t
            elif not wrong and cur is not None:
                spans.append((cur, t))
                cur = None
        if cur is not None:
            spans.append((cur, b))
    return spans


def acq_step_run(tab, fa, fb, k, c):
    """U6: from release at FA, the source steps to FB (no retune) at the rising edge of cycle C
    (1, 2, 3: C1, C2, C3) of acquisition step K (1-based; the release flush is cycle 0, step K's
    C1 cycle 3K - 2). Runs to U6_AFTER cycles of FB after the first lock after the step, or, while
    lock stays high at a wrong period, U6_LONG_W monitor windows more. Returns a dict: first (the
    first lock's loop delay at F over FB's period, or None), wrong_first (that lock outside
    0.5-1.5), held_cycles (the longest span of the lock pin high at a wrong period, in FB cycles),
    open (that span still open at the run's end)."""
    Ta, Tb = 1000.0 / fa, 1000.0 / fb
    t_step = (3 * k - 3 + c) * Ta - 0.5
    sched = [(0.0, fa), (t_step, fb)]
    t_end = t_step + 30 * Tb + 3 * (ACQ_STEPS + 2) * Tb + U6_AFTER * Tb
    r = L.simulate(tab, sched, t_end, pclk_phase=0.37 * TP)
    spans = wrong_lock_spans(tab, r, Tb, t_step)
    if spans and spans[-1][1] is None:
        t_end += U6_LONG_W * W
        r = L.simulate(tab, sched, t_end, pclk_phase=0.37 * TP)
        spans = wrong_lock_spans(tab, r, Tb, t_step)
    locks = lock_events(r, t_step)
    first = B.loop_delay_ps(tab, locks[0][1][0], locks[0][1][1]) / Tb if locks else None
    held = max([((b if b is not None else t_end) - a) / Tb for a, b in spans], default=0.0)
    return {"first": first, "wrong_first": first is not None and not one_period(first),
            "held_cycles": held, "open": bool(spans and spans[-1][1] is None)}


def u6_bound_cycles(f_ghz):
    """The bound on a wrong lock's time high (U6): lock rises at the verify's clk_sar and falls at
    the third tracking clk_sar after it, 9 input cycles later, each through the logic's output
    delay (0 to T_LOGIC): 9 + T_LOGIC / T cycles."""
    return 9.0 + L.T_LOGIC * f_ghz / 1000.0


# ---------------------------------------------------------------- U6 / V4: MODE 1 drifting up

U6_DRIFT_RATE = 7.5      # % of the delay per us: R8's 15 % over 2 us (drift_factor)
U6_DRIFT_SPAN = 0.15


def mode1_drift_losses(tab, f=1.0, n=7, rate_pct_us=U6_DRIFT_RATE, span=U6_DRIFT_SPAN):
    """V4: released at F in MODE 1 with N, from the lock on the line and replica drift faster at
    RATE_PCT_US (tables.scaled, 1 -> 1 - SPAN: the target code moves up), then hold 0.5 us; the
    monitors run. Returns (losses of lock after the first lock (unlock or range_err), the codes
    reached, lock time ps)."""
    T = 1000.0 / f
    r0 = L.simulate(tab, [(0.0, f)], 40 * T, monitors=False, mode=L.EVERY, n=n)
    locks = lock_events(r0)
    if not locks:
        return 1, (None, None), None
    t0 = locks[0][0]
    ramp = span / (rate_pct_us / 100.0 * 1e-6)
    cache = {}

    def tabf(t):
        x = round(1.0 - span * float(np.clip((t - t0) / ramp, 0.0, 1.0)), 5)
        if x not in cache:
            cache[x] = tables.scaled(tab, x)
        return cache[x]
    r = L.simulate(tabf, [(0.0, f)], t0 + ramp + 0.5e6, mode=L.EVERY, n=n,
                   pclk_phase=0.37 * TP)
    losses, span_codes, band = losses_after_lock(r, t0)
    return losses, span_codes, lock_events(r)[0][0] if lock_events(r) else None


# ---------------------------------------------------------------- U1, U2, U4, R1/U6: the logic's cases in the model

def locked_windows_time(tab, f, n_windows, phase):
    """The first window-judging pclk edge (pclk edge 256 w - 1) with N_WINDOWS whole windows
    between the lock at F from release and it: (its time, the lock time)."""
    T = 1000.0 / f
    r = L.simulate(tab, [(0.0, f)], 40 * T, monitors=False)
    locks = lock_events(r)
    if not locks:
        return None, None
    t_lock = locks[0][0]
    w = 1
    while phase + (L.WINDOW * w - 1) * TP - L.WINDOW * TP * n_windows < t_lock:
        w += 1
    return phase + (L.WINDOW * w - 1) * TP, t_lock


def quiet_after(r, t0, t1):
    """What may not happen in [t0, t1) after a relock: a one-shot, a fall of lock, a
    STATUS.LOL_COUNT increment, a monitor request, a range error, TCTRL's restart."""
    bad = [f"{k} at {t / 1e3:.1f} ns" for t, k, d in r["events"] if t0 <= t < t1 and k in
           ("oneshot", "unlock", "lol_count", "freq_restart", "freq_back", "range_err")]
    bad += [f"restart at {t / 1e3:.1f} ns" for t in r["restart_rises"] if t0 <= t < t1]
    return bad


def relock_check(tab, r, t0, T, what, max_cycles=30):
    """The first lock of R after T0: (misses, its time); within MAX_CYCLES of T's period, at one
    period (the verified code F)."""
    locks = lock_events(r, t0)
    if not locks:
        return [f"{what}: no lock"], None
    t_l, (band, fc) = locks[0]
    miss = []
    cyc = (t_l - t0) / T
    if cyc > max_cycles:
        miss.append(f"{what}: lock {cyc:.2f} cycles after (limit {max_cycles})")
    per = B.loop_delay_ps(tab, band, fc) / T
    if not one_period(per):
        miss.append(f"{what}: lock at {per:.3f} periods")
    return miss, t_l


def u1_pin_pulse(tab, f1, f2, cycles, after_pclk_ps=300.0, phase=0.37 * TP):
    """U1 (tests/cases/u1_pin_pulse.csv): locked at F1 for three windows, retune_pin high for
    CYCLES input cycles of F1, the source moving to F2 halfway. The pulse rises AFTER_PCLK_PS
    after a pclk edge, so that pclk's own flops miss any pulse shorter than its period (the
    cocotb case draws the pulse's time). Expected: relock within 30 cycles of F2 from the pin's
    fall at one period, then over three windows no restart, no fall of lock, no LOL_COUNT, no
    range error, locked at the end. Returns (misses, figures)."""
    T1, T2 = 1000.0 / f1, 1000.0 / f2
    t_w, t_lock = locked_windows_time(tab, f1, 3, phase)
    if t_w is None:
        return [f"no lock at {f1} GHz"], {}
    t_rise = t_w + 10 * TP + after_pclk_ps
    t_fall = t_rise + cycles * T1
    t_end = t_fall + 60 * T2 + 3 * W
    r = L.simulate(tab, [(0.0, f1), (0.5 * (t_rise + t_fall), f2)], t_end,
                   pin=[(t_rise, t_fall)], pclk_phase=phase)
    miss, t_re = relock_check(tab, r, t_fall, T2, "relock")
    if t_re is None:
        return miss, {}
    miss += quiet_after(r, t_re + 1.0, t_end)
    if not r["state"]["lock"]:
        miss.append("not locked three windows after the relock")
    return miss, {"relock_cycles": (t_re - t_fall) / T2}


def u2_stop(tab, f, offset_pclk, stop_ns, phase=0.37 * TP):
    """U2 (tests/cases/u2_stop.csv): locked at F for three windows, ck stops low with its last
    falling edge at most OFFSET_PCLK pclk cycles before a window's judging edge (the last rising
    edge half a period before that time or earlier), for STOP_NS, then returns at F. Expected:
    range_err while stopped, the return's restart, lock within 30 cycles of it at one period, then
    over two windows no second restart, no fall of lock, no range error (no TOO_SLOW), locked at
    the end. Returns (misses, figures)."""
    T = 1000.0 / f
    t_w, t_lock = locked_windows_time(tab, f, 3, phase)
    if t_w is None:
        return [f"no lock at {f} GHz"], {}
    t_stop = t_w - offset_pclk * TP - T / 2
    t_ret = t_stop + stop_ns * 1e3
    t_end = t_ret + 60 * T + 2 * W
    r = L.simulate(tab, [(0.0, f), (t_stop, 0.0), (t_ret, f)], t_end, pclk_phase=phase)
    miss = []
    if not [1 for t, k, d in r["events"] if k == "range_err" and t_stop < t < t_ret]:
        miss.append("no range_err while the clock was stopped")
    rs = [t for t in r["restart_rises"] if t > t_ret]
    if not rs:
        return miss + ["no restart after the clock's return"], {}
    m, t_l = relock_check(tab, r, rs[0], T, "relock after the return")
    miss += m
    if t_l is None:
        return miss, {}
    miss += quiet_after(r, t_l + 1.0, t_end)
    if not r["state"]["lock"] or r["state"]["kinds"]:
        miss.append(f"two windows after the relock: lock {r['state']['lock']}, kinds "
                    f"{sorted(r['state']['kinds'])}")
    return miss, {"relock_cycles": (t_l - rs[0]) / T}


def u4_bringup(tab, f, gap_ns, phase=0.37 * TP):
    """U4 (tests/cases/u4_bringup.csv): presetn and TCTRL's rstn released GAP_NS before the
    input clock's first edge (pclk running from the release; TCTRL's rstn synchroniser takes
    the first ck edge, so the release flush is the second cycle). Expected: lock within 30
    cycles of the clock's first edge at one period, then over one window no fall of lock, one
    restart only (the release flush), no LOL_COUNT and no range error. Returns (misses,
    figures)."""
    T = 1000.0 / f
    t_clk = gap_ns * 1e3
    r0 = L.simulate(tab, [(0.0, 0.0), (t_clk, f)], t_clk + 60 * T, pclk_phase=phase, rstn_sync=1)
    m, t_l = relock_check(tab, r0, t_clk, T, "bring-up")
    if t_l is None:
        return m, {}
    t_end = t_l + W + 4 * TP
    r = L.simulate(tab, [(0.0, 0.0), (t_clk, f)], t_end, pclk_phase=phase, rstn_sync=1)
    miss, t_l = relock_check(tab, r, t_clk, T, "bring-up")
    miss += quiet_after(r, t_l + 1.0, t_end)
    if len(r["restart_rises"]) != 1:
        miss.append(f"{len(r['restart_rises'])} restarts (the release flush alone expected)")
    return miss, {"lock_cycles": (t_l - t_clk) / T}


def unannounced_case(tab, f1, f2, when, expect, window_us, phase=0.37 * TP):
    """R1 and U6 (tests/cases/unannounced.csv): from release at F1, the source steps to F2 with
    no retune (when: track, 2 windows and 0.5 us after lock; lock, 12 steps after lock; sar,
    band, sar3: at the C2 of step 5, 2 or 3 of the first acquisition, the C1's launch made),
    WINDOW_US more. Expected: every lock after the step at one period of F2; restart: a restart
    within the window and lock within 30 cycles of it; follow: no restart, lock never falls;
    locked at one period at the end. Returns (misses, figures)."""
    T1, T2 = 1000.0 / f1, 1000.0 / f2
    if when in ("sar", "band", "sar3"):
        k = {"sar": 5, "band": 2, "sar3": 3}[when]
        t_s = (3 * k - 1) * T1 - 0.5              # step k's C2: cycle 3k - 1
    else:
        r0 = L.simulate(tab, [(0.0, f1)], 40 * T1, monitors=False)
        locks = lock_events(r0)
        if not locks:
            return [f"no lock at {f1} GHz"], {}
        t_s = locks[0][0] + (2 * W + 500e3 if when == "track" else 36 * T1)
        t_s = np.ceil(t_s / T1) * T1 + 0.5 * T1
    t_end = t_s + window_us * 1e6
    r = L.simulate(tab, [(0.0, f1), (t_s, f2)], t_end, pclk_phase=phase)
    miss, figs = [], {}
    for t, (band, fc) in lock_events(r, t_s):
        per = B.loop_delay_ps(tab, band, fc) / T2
        if not one_period(per):
            miss.append(f"a lock at {per:.3f} periods of f_to, {(t - t_s) / 1e6:.3f} us after "
                        f"the step")
    rs = [t for t in r["restart_rises"] if t > t_s]
    if expect == "restart":
        if not rs:
            miss.append(f"no restart within {window_us:g} us of the step")
        else:
            figs["detect_us"] = (rs[0] - t_s) / 1e6
            m, t_l = relock_check(tab, r, rs[0], T2, "relock after the restart")
            miss += m
    elif expect == "follow":
        if rs:
            miss.append(f"{len(rs)} restarts after a step inside the monitor's tolerance")
        if [1 for t, k, d in r["events"] if k == "unlock" and t > t_s]:
            miss.append("lock fell after a step inside the monitor's tolerance")
    if not r["state"]["lock"]:
        miss.append(f"not locked {window_us:g} us after the step")
    else:
        per = periods_after(tab, r, t_end - 30 * T2, T2)
        if not one_period(per):
            miss.append(f"locked at {per:.3f} periods at the end")
    return miss, figs


def run_case(tab, group, row):
    """One row of a case file of tests/cases/ through the model: (misses, figures)."""
    if group == "u1_pin_pulse":
        return u1_pin_pulse(tab, float(row["f_from"]), float(row["f_to"]),
                            int(row["pulse_cycles"]))
    if group == "u2_stop":
        return u2_stop(tab, float(row["f_ghz"]), int(row["offset_pclk"]), float(row["stop_ns"]))
    if group == "u4_bringup":
        return u4_bringup(tab, float(row["f_ghz"]), float(row["gap_ns"]))
    if group == "unannounced":
        return unannounced_case(tab, float(row["f_from"]), float(row["f_to"]), row["when"],
                                row["expect"], float(row["window_us"]))
    raise ValueError(f"no model case for the group {group}")
