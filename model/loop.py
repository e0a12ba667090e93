"""model.loop: BOODLE's loop, edge by edge, on a measured table (model.tables) and the blocks'
equations (model.blocks).

The input is a source whose period follows a schedule; every rising source edge n gives ck's
rising edge ck[n] = src[n] + d_rx and its falling edge ck[n] + T[n]/2 (T[n] = src[n+1] - src[n]).
Each input cycle n has TCTRL's state S[n] (project conventions, "Timing of a step"; TCTRL's
datasheet, doc/tctrl_smp.md):

    C1 -> C2 -> C3 -> C1 ...                    a step, three cycles
    rt1[n] = retune(ck[n]),  rt2[n] = rt1[n-1]  the two-flop synchroniser
    S[n] = H1          when S[n-1] is C1, C2 or C3 and rt1[n-1] & !rt2[n-1]
    H1 -> H2 -> F                               hold (the line keeps running), then the flush
    S[n] = F           when S[n-1] = F and rt2[n-1]
                       (held while the synchronised retune is high; the cycle in which rt2
                       falls is the last flush, as TCTRL's R_D = ... + R (!a + rt2) gives)
    S[n] = C1          when S[n-1] = F otherwise

so a retune level that falls between ck[m-1] and ck[m] gives C1 at cycle m + 2 (rt1 low at ck[m],
rt2 low at ck[m+1], which ends the last flush cycle). The run starts in the release flush (S[0] = F).

Per cycle:
  - launches: clk_edge rises at ck[n] + d_launch in C1; in every cycle of a tracking step and in
    H1, H2 while tracking; in H1 after an acquisition C3 (its clk_sar opened the gate). The line
    takes the code the logic set at clk_sar + t_logic + t_ldrv, if that is before the launch.
    Each launch gives an fb edge at launch + d_loop(band, code) (blocks.fb_edge), unless rst_dcdl
    (all of an acquisition C2, the flush) clears it while it is still in the line.
  - SMP (acquisition): smp_en over [ck_C1, falling ck of C3], sample_range from the launch to the
    decision edge ck_C2 + d_decide; (tracking): smp_en from the falling ck of C1 to the falling
    ck of C2, sample_range from the falling ck of C1 (+ d_launch) to the decision edge. Every fb
    edge while smp_en is high clocks the flop (blocks.sample); early is the last sample before
    rst_dff (falling ck of C3), 0 when none came (the flop's reset state).
  - clk_sar rises at the falling ck of C3 and of the first flush cycle (+ d_clk_sar); at it the
    logic (blocks' sequence functions) takes early and restart (restart = S in H1, H2, F).

The logic's outputs (band, code, lock, track) change t_logic after clk_sar.

Tracking by CTRL.MODE (doc/registers.md; rtl/boodle_ctrl.sv), N stored as max(N, 1), with each
decision d = +1 early, -1 late, and an update u (+1 up, -1 down, 0 none):
    MODE 0 (continuous)     u = d, at every decision
    MODE 1 (every 2^N)      s = d[1] + ... + d[2^N] over a window of 2^N decisions; at its last
                            decision u = sign(s) (a zero sum holds the code), else u = 0
    MODE 2 (frozen)         u = 0: the code stays at the lock code R
    code <- code + u; loss of lock (modes 0 and 1): the 8th equal update in a row (the verify's
    move F -> R is the first), or an update up at code 31 or down at code 0; a zero-sum window
    starts the run again. MODE 3 (manual) is not modelled. Its `retune` is
pin | CTRL.RETUNE | oneshot; the one-shot (loss of lock, the frequency monitor) is high from one
rising clk_sar to the next (conventions, "Restart sources").

pclk-domain monitors (doc/registers.md, "Monitors"), pclk at f_pclk with a given phase:
  FREQ = clk_sar rising edges in each window of 256 pclk cycles (judged 2 pclk cycles after the
  window's end, after the synchroniser); a window that overlaps retune high is not judged.
  FREQ < 849: TOO_SLOW, FREQ > 1711: TOO_FAST (range_err, lock low, the logic halts).
  While locked: FREQ more than 3 % away from the reference restarts acquisition (a one-shot
  request, caught by the clk_sar domain through two clk_sar flops). The reference is the count of
  the first whole window that starts after lock rose (a window that straddles lock or a retune
  would hold the old frequency's edges).
  Activity: no clk_sar edge for 16 pclk cycles (retune low): NO_CLOCK (range_err, lock low).
"""
import numpy as np

from . import blocks as B

T_LOGIC = 150.0     # ps, the logic's outputs after clk_sar (architecture's budget; loop benches)
T_LDRV = 40.0       # ps, LDRV's settling (architecture's budget)
N_EQUAL = 8         # loss of lock: 8 equal tracking decisions in a row
WINDOW = 256        # pclk cycles a frequency-monitor window
SYNC_PCLK = 2       # the count's synchroniser (pclk flops)
RESTART_PCT = 3.0   # the monitor's restart threshold
SLOW_COUNT, FAST_COUNT = 849, 1711   # 0.995 and 2.005 GHz at 100 MHz (doc/registers.md)
IDLE_PCLK = 16      # activity monitor
KINDS = ("TOO_SLOW", "TOO_FAST", "BAND_FAIL", "VERIFY_FAIL", "NO_CLOCK")
CONTINUOUS, EVERY, FROZEN = 0, 1, 2   # CTRL.MODE while tracking (3, manual, not modelled)

C1, C2, C3, H1, H2, F = "C1", "C2", "C3", "H1", "H2", "F"
# logic steps
BAND1, BAND2, SAR, VERIFY, TRACK, LOST, HALT = "BAND1", "BAND2", "SAR", "VERIFY", "TRACK", "LOST", "HALT"


def source_edges(schedule, t_end):
    """Rising source edges: t[n+1] = t[n] + 1000 / f(t[n]) ps, f the schedule's frequency (GHz)
    in force at t[n]; schedule = [(t_from_ps, f_ghz), ...] in time order, the first at 0."""
    times = [s[0] for s in schedule]
    freqs = [s[1] for s in schedule]
    out = [0.0]
    j = 0
    t = 0.0
    while t < t_end:
        while j + 1 < len(times) and t >= times[j + 1]:
            j += 1
        t += 1000.0 / freqs[j]
        out.append(t)
    return np.array(out)


def phase_step_schedule(f_ghz, t_edge, frac):
    """A source at F_GHZ whose period that starts at the edge T_EDGE (ps, an edge of the
    unstepped source) is longer by FRAC: every later edge moves FRAC T later (the loop bench's
    phase step of 10 % of T; it must lengthen a C1, doc/failures/phase_step_invisible.md)."""
    return [(0.0, f_ghz), (t_edge - 1.0, f_ghz / (1.0 + frac)), (t_edge + 1.0, f_ghz)]


def intervals_at(intervals, t):
    """True when T lies in one of the half-open intervals [a, b)."""
    for a, b in intervals:
        if a <= t < b:
            return True
    return False


def simulate(tab, schedule, t_end, retune=(), pclk_mhz=100.0, pclk_phase=0.0, noise_ps=0.0,
             rng=None, monitors=True, stop=None, start=None, mode=CONTINUOUS, n=2):
    """Run the loop from the release flush to T_END (ps), or, with START = (band, code[, last,
    run]), from a lock: tracking at that code from C1 of the first cycle, lock and track high (a
    transistor run's state at a phase step, for `loop.model_error_pct`; the monitor then takes its
    reference from the first whole window). LAST and RUN are the dither's phase: the last code
    update (True up, i.e. an early decision in MODE 0; False down; None for none since a mode
    change) and how many equal ones ended with it (the count of loss of lock); without them the
    run starts a new run of updates.

    tab: a table (dict), or a function of time returning one (R8's drift and supply ramp).
    schedule: the source's frequency schedule (source_edges). retune: the pin's and CTRL.RETUNE's
    high intervals [(rise, fall)] in ps. stop(ev): a function of the event list that ends the run
    early when true (checked after each clk_sar). MODE, N: CTRL.MODE (0, 1 or 2) and N in force
    throughout (written before the release; N = 0 is stored as 1, as the register does).

    Returns a dict: events [(t, kind, data)], decisions [(t, step, band, code, early, margin)],
    lock intervals, and the final state."""
    tabf = tab if callable(tab) else (lambda t, _tab=tab: _tab)
    src = source_edges(schedule, t_end + 5000.0)
    tp = 1e6 / pclk_mhz
    ev = []
    decisions = []

    # ---- logic state
    if mode not in (CONTINUOUS, EVERY, FROZEN):
        raise ValueError(f"tracking mode {mode}: the model has modes 0, 1 and 2")
    if not 0 <= n <= 7:
        raise ValueError(f"N = {n}: CTRL.N has 3 bits")
    lg = {"step": BAND1, "band": 1, "code": B.BAND_CODE, "bit": 4, "lock": False, "track": False,
          "err": False, "kinds": set(), "vfail": 0, "run": 0, "last": None, "r": 0,
          "mode": mode, "window": 2 ** max(n, 1), "dcnt": 0, "dsum": 0}
    pend = None                  # (t_effective, band, code): the logic's new code on its way
    line_band, line_code = 1, B.BAND_CODE
    track_out = [(-1e18, False)]  # the logic's track output: (t, value)
    if start is not None:
        line_band, line_code = int(start[0]), int(start[1])
        last = start[2] if len(start) > 2 else None
        run = int(start[3]) if len(start) > 3 else (0 if last is None else 1)
        lg.update(step=TRACK, band=line_band, code=line_code, lock=True, track=True, last=last,
                  run=run)
        track_out = [(-1e18, True)]
    oneshots = []                 # [(rise, fall)] of the logic's one-shot on retune
    oneshot_from = None           # rise of a pending one-shot (falls at the next clk_sar)
    mon_req = []                  # clk_sar-domain synchroniser of the monitor's restart request
    lock_intervals = []
    lock_since = 0.0 if start is not None else None

    # ---- monitors
    clk_sar_edges = []
    mon = {"next_w": 1, "ref": None, "lock_t": 0.0 if start is not None else None,
           "last_edge": 0.0}

    def retune_at(t):
        return intervals_at(retune, t) or intervals_at(oneshots, t) or (
            oneshot_from is not None and t >= oneshot_from)

    def track_at(t):
        v = False
        for tt, x in track_out:
            if tt <= t:
                v = x
            else:
                break
        return v

    def set_lock(t, value, why):
        nonlocal lock_since
        if value and not lg["lock"]:
            lock_since = t
            ev.append((t, "lock", why))
        elif not value and lg["lock"]:
            lock_intervals.append((lock_since, t))
            ev.append((t, "unlock", why))
        lg["lock"] = value

    def set_track(t, value):
        if track_out[-1][1] != value:
            track_out.append((t, value))
        lg["track"] = value

    def range_error(t, kind):
        lg["err"] = True
        lg["kinds"].add(kind)
        set_lock(t, False, kind)
        set_track(t, False)
        lg["step"] = HALT
        ev.append((t, "range_err", kind))

    def monitor_until(t_now):
        """Judge every window whose result is available by T_NOW."""
        while True:
            w = mon["next_w"]
            w_end = pclk_phase + w * WINDOW * tp
            t_judge = w_end + SYNC_PCLK * tp
            if t_judge > t_now:
                return
            w_start = w_end - WINDOW * tp
            mon["next_w"] += 1
            # retune high anywhere in the window: no judgement (and no reference)
            rt_in = any(a < w_end and b > w_start for a, b in list(retune) + oneshots) or (
                oneshot_from is not None and oneshot_from < w_end)
            count = sum(1 for e in clk_sar_edges if w_start < e <= w_end)
            ev.append((t_judge, "freq", count))
            if rt_in:
                continue
            if count < SLOW_COUNT and "TOO_SLOW" not in lg["kinds"]:
                range_error(t_judge, "TOO_SLOW")
            elif count > FAST_COUNT and "TOO_FAST" not in lg["kinds"]:
                range_error(t_judge, "TOO_FAST")
            if lg["lock"]:
                if mon["ref"] is None:
                    if mon["lock_t"] is not None and w_start >= mon["lock_t"]:
                        mon["ref"] = count
                        ev.append((t_judge, "freq_ref", count))
                elif abs(count - mon["ref"]) > RESTART_PCT / 100.0 * mon["ref"]:
                    ev.append((t_judge, "freq_restart", (count, mon["ref"])))
                    mon_req.append([t_judge, 0])
                    mon["ref"] = None
            # activity: gaps between clk_sar edges inside the window
            es = [e for e in clk_sar_edges if w_start < e <= w_end]
            if len(es) == 0 or max(np.diff([w_start] + es + [w_end])) > IDLE_PCLK * tp:
                if "NO_CLOCK" not in lg["kinds"]:
                    range_error(t_judge, "NO_CLOCK")

    # ---- TCTRL
    S = [F] if start is None else [C1]
    rt1 = [False]
    rt2 = [False, False]
    fbs = []                 # pending fb edges: [t_exit_line, t_fb]
    step = None              # the running step: dict
    n = 0
    while n + 2 < len(src):
        ck = src[n] + B.rx_delay(tabf(src[n]))
        T = src[n + 1] - src[n]
        ck_next = src[n + 1] + B.rx_delay(tabf(src[n + 1]))
        if ck > t_end:
            break
        tb = tabf(ck)
        if n > 0:
            prev = S[-1]
            a1, a2 = rt1[-1], rt2[-1]
            if prev in (C1, C2, C3):
                st = H1 if (a1 and not a2) else {C1: C2, C2: C3, C3: C1}[prev]
            elif prev == H1:
                st = H2
            elif prev == H2:
                st = F
            else:
                st = F if a2 else C1
            S.append(st)
            r_now = retune_at(ck)
            rt2.append(rt1[-1])
            rt1.append(r_now)
        st = S[-1]
        prev = S[-2] if len(S) > 1 else F
        if st == C1:
            step = {"ck1": ck, "T1": T, "track": track_at(ck), "fb": []}
        trk = step is not None and step["track"]
        # ---- launches
        do_launch = (st == C1 or (st in (C2, C3) and trk) or (st in (H1, H2) and trk)
                     or (st == H1 and prev == C3))
        if do_launch and step is not None:
            tl = B.launch(tb, ck)
            if pend is not None and pend[0] <= tl:
                line_band, line_code = pend[1], pend[2]
                pend = None
            d_line = B.line_delay(tb, line_band, line_code)
            fbs.append([tl + d_line, tl + d_line + B.replica_delay(tb, line_band)])
        # ---- rst_dcdl: an acquisition C2 and the flush clear edges still in the line
        if (st == C2 and not trk) or st == F:
            t_rst = ck + B.launch(tb, 0.0)
            fbs = [e for e in fbs if e[0] <= t_rst]
        fbs = [e for e in fbs if e[1] > ck - 3 * T]
        # ---- the step's decision at C3's falling ck; clk_sar
        t_cs = None
        first_flush = st == F and prev != F
        if st == C3 or first_flush:
            t_cs = ck + T / 2 + float(tb["clk_sar_ps"])
        is_early = False
        margin = float("nan")
        if st == C3 and step is not None:
            ck1, T1 = step["ck1"], step["T1"]
            ck2 = ck1 + T1
            T2 = src[n] - src[n - 1] if n >= 1 else T1
            t_dec = B.decision_edge(tb, ck2)
            if trk:
                en0, en1 = ck1 + T1 / 2, ck2 + T2 / 2
                t_open = ck1 + T1 / 2 + float(tb["launch_ps"])
            else:
                en0, en1 = ck1, ck + T / 2
                t_open = ck1 + float(tb["launch_ps"])
            sampled = [e[1] for e in fbs if en0 <= e[1] < en1]
            if sampled:
                is_early = bool(B.sample(tb, sampled[-1], t_open, t_dec))
                margin = t_dec + float(tb["aperture_ps"]) - sampled[-1]
            if noise_ps and sampled:
                is_early = bool(margin + noise_ps * rng.standard_normal() > 0)
        if t_cs is not None:
            clk_sar_edges.append(t_cs)
            restart = st in (H1, H2, F)
            # the one-shot falls at this clk_sar
            if oneshot_from is not None and t_cs > oneshot_from:
                oneshots.append((oneshot_from, t_cs + T_LOGIC))
                oneshot_from = None
            # the monitor's request, two clk_sar flops
            fire = False
            if mon_req:
                if t_cs > mon_req[0][0]:
                    mon_req[0][1] += 1
                    if mon_req[0][1] >= 2:
                        mon_req.pop(0)
                        fire = True
            t_out = t_cs + T_LOGIC
            new = logic_step(lg, is_early, restart, t_out, ev, set_lock, set_track)
            if new is not None:
                pend = (t_out + T_LDRV, new[0], new[1])
            if st == C3 and not restart:
                decisions.append((t_cs, lg.get("_prev_step"), line_band, line_code, is_early,
                                  margin, T1, lg["lock"]))
            if lg.pop("_lol", False) or fire:
                if oneshot_from is None:
                    oneshot_from = t_out
                    ev.append((t_out, "oneshot", "lol" if not fire else "monitor"))
            if lg["lock"] and mon["lock_t"] is None:
                mon["lock_t"] = t_out
            if not lg["lock"]:
                mon["lock_t"] = None
                mon["ref"] = None
            if monitors:
                monitor_until(t_cs)
            if stop is not None and stop(ev):
                break
        n += 1
    if lg["lock"]:
        lock_intervals.append((lock_since, None))
    return {"events": ev, "decisions": decisions, "lock_intervals": lock_intervals,
            "state": lg, "src": src, "clk_sar": clk_sar_edges}


def logic_step(lg, is_early, restart, t, ev, set_lock, set_track):
    """The logic at one rising clk_sar (conventions, "The logic's sequence"). Returns the new
    (band, code) for the line, or None when it does not change."""
    lg["_prev_step"] = lg["step"]
    if restart:
        before = (lg["band"], lg["code"])
        lg.update(step=BAND1, band=1, code=B.BAND_CODE, bit=4, vfail=0, run=0, last=None,
                  err=False)
        lg["kinds"] -= {"BAND_FAIL", "VERIFY_FAIL"}
        set_lock(t, False, "restart")
        set_track(t, False)
        return (1, B.BAND_CODE) if before != (1, B.BAND_CODE) else (1, B.BAND_CODE)
    s = lg["step"]
    if s == BAND1:
        lg["band"] = B.band_step1(is_early)
        lg["step"] = BAND2
        return lg["band"], lg["code"]
    if s == BAND2:
        lg["band"] = B.band_step2(lg["band"], is_early)
        lg["code"], lg["bit"], lg["step"] = 16, 4, SAR
        return lg["band"], lg["code"]
    if s == SAR:
        bit = lg["bit"]
        lg["code"] = B.sar_step(lg["code"], bit, is_early)
        if bit > 0:
            lg["bit"] = bit - 1
            return lg["band"], lg["code"]
        lg["r"] = lg["code"]
        f = B.final_code(lg["code"])
        if B.band_fail(lg["band"], f):
            lg["code"] = max(f, 0)
            lg["err"] = True
            lg["kinds"].add("BAND_FAIL")
            lg["step"] = HALT
            ev.append((t, "range_err", ("BAND_FAIL", lg["band"], f)))
            return lg["band"], lg["code"]
        lg["code"], lg["step"] = f, VERIFY
        return lg["band"], lg["code"]
    if s == VERIFY:
        if is_early:
            # the verify's move F -> R is the first update of a run (in every mode), and a new
            # MODE 1 window starts
            lg["code"] = B.track_step(lg["code"], True)
            lg["step"], lg["run"], lg["last"], lg["dcnt"], lg["dsum"] = TRACK, 1, True, 0, 0
            set_lock(t, True, (lg["band"], lg["code"] - 1))
            set_track(t, True)
            return lg["band"], lg["code"]
        lg["vfail"] += 1
        if lg["vfail"] >= 2:
            lg["err"] = True
            lg["kinds"].add("VERIFY_FAIL")
            lg["step"] = HALT
            ev.append((t, "range_err", ("VERIFY_FAIL", lg["band"], lg["code"])))
            return None
        ev.append((t, "verify_fail", (lg["band"], lg["code"])))
        lg.update(step=BAND1, band=1, code=B.BAND_CODE, bit=4)
        return lg["band"], lg["code"]
    if s == TRACK:
        u = track_update(lg, is_early)
        if u == 0:
            return None
        up = u > 0
        lg["run"] = lg["run"] + 1 if (lg["run"] and lg["last"] == up) else 1
        lg["last"] = up
        push_out = (up and lg["code"] == B.NCELL - 1) or (not up and lg["code"] == 0)
        if lg["run"] >= N_EQUAL or push_out:
            set_lock(t, False, "lol: " + ("code at the end" if push_out else "8 equal"))
            lg["step"] = LOST
            lg["_lol"] = True
            return None
        lg["code"] = B.track_step(lg["code"], up)
        return lg["band"], lg["code"]
    return None          # LOST, HALT: wait for a restart


def track_update(lg, is_early):
    """One tracking decision d = +1 (early) or -1 (late) in the logic's MODE: the update u
    (+1, -1, or 0 for none). MODE 0: u = d. MODE 1: the window's sum s of 2^N decisions, and at
    its last decision u = sign(s), a zero sum (u = 0) starting the run of equal updates again.
    MODE 2: u = 0."""
    d = 1 if is_early else -1
    if lg["mode"] == CONTINUOUS:
        return d
    if lg["mode"] == FROZEN:
        return 0
    lg["dsum"] += d
    lg["dcnt"] += 1
    if lg["dcnt"] < lg["window"]:
        return 0
    s = lg["dsum"]
    lg["dcnt"], lg["dsum"] = 0, 0
    if s == 0:
        lg["run"] = 0
    return (s > 0) - (s < 0)


# ---------------------------------------------------------------- reading a run

def first_after(ev, kind, t0):
    for t, k, d in ev:
        if k == kind and t >= t0:
            return t, d
    return None, None


def lock_periods_at(tab, period_ps, band, code):
    """Loop delay in periods at the lock code (blocks.loop_periods)."""
    return B.loop_periods(tab, period_ps, band, code)
