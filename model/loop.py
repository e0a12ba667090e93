# ==================================================================================================
# model/loop.py: the loop edge by edge on a measured table
# ==================================================================================================
import bisect

import numpy as np

from . import blocks as B

T_LOGIC = 150.0     # ps, the logic's outputs after their clock edge (architecture's budget)
T_LDRV = 40.0       # ps, LDRV's settling (architecture's budget)
N_EQUAL = 8         # loss of lock: 8 equal code updates in a row
N_EQUAL_FIRST = 4   # MODE 0 (U6): the first four updates after lock all equal
WINDOW = 256        # pclk cycles a frequency-monitor window
RESTART_PCT = 3.0   # the monitor's restart threshold
SLOW_COUNT, FAST_COUNT = 849, 1711   # 0.995 and 2.005 GHz at 100 MHz (doc/registers.md)
IDLE_PCLK = 16      # activity monitor
KINDS = ("TOO_SLOW", "TOO_FAST", "BAND_FAIL", "VERIFY_FAIL", "NO_CLOCK")
CONTINUOUS, EVERY, FROZEN = 0, 1, 2   # CTRL.MODE while tracking (3, manual, not modelled)

C1, C2, C3, H1, H2, F = "C1", "C2", "C3", "H1", "H2", "F"
RST = "RST"          # TCTRL's run low (rstn not yet through its two ck flops)
# logic steps
BAND1, BAND2, SAR, VERIFY, TRACK, LOST, HALT = "BAND1", "BAND2", "SAR", "VERIFY", "TRACK", "LOST", "HALT"


def source_clock(schedule, t_end):
    """Rising source edges and each cycle's period P[n] (ps). schedule = [(t_from_ps, f_ghz), ...]
    in time order, the first at 0; f = 0 stops the clock: the cycle running at the stop ends
    (its falling half included) and the next edge comes at the next entry's time. An edge at t
    starts a cycle at the frequency in force at t."""
    times = [s[0] for s in schedule]
    freqs = [s[1] for s in schedule]
    edges, periods = [], []
    j = 0
    t = 0.0
    if freqs[0] == 0:
        if len(times) < 2:
            return np.array([]), np.array([])
        j, t = 1, float(times[1])
    while t < t_end:
        while j + 1 < len(times) and t >= times[j + 1]:
            j += 1
        p = 1000.0 / freqs[j]
        edges.append(t)
        periods.append(p)
        t += p
        # a stop before the next edge: the next edge is the clock's return
        k = j + 1
        while k < len(times) and times[k] <= t and freqs[k] != 0:
            k += 1
        if k < len(times) and times[k] <= t and freqs[k] == 0:
            if k + 1 >= len(times):
                break
            t = max(t, float(times[k + 1]))
            j = k + 1
    return np.array(edges), np.array(periods)


def source_edges(schedule, t_end):
    """The rising source edges of source_clock (ps)."""
    return source_clock(schedule, t_end)[0]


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


class Pclk:
    """The pclk domain of rtl/boodle_ctrl.sv, one rising pclk edge at a time (the module's text).
    `cs` is the clk_sar domain's state (a dict of its flops); the edges are processed in time
    order before every clk_sar edge, so that `cs` holds the value each pclk flop samples."""

    def __init__(self, tp, phase, ctrl_retune, pin, ev, outputs):
        self.tp, self.phase = tp, phase
        self.ctrl_retune, self.pin = ctrl_retune, pin
        self.ev, self.outputs = ev, outputs
        self.k = 0                    # the next edge's number (0: the first after presetn)
        z = 0
        self.r = {"wcnt": 0, "wbase": 0, "freq": 0, "clean": False, "prev_ok": False, "prev": 0,
                  "ref_ok": False, "ref": 0, "lock_was": False, "slow": False, "fast": False,
                  "nocl": False, "nc_tgl": False, "nc_cnt": 0, "idle": 0, "rq": False,
                  "pend": False, "nocl_was": False,
                  # synchronisers (reset 0)
                  "lock_s1": False, "lock_s2": False, "lolt_s1": z, "lolt_s2": z, "lolt_s3": z,
                  "rtk_s1": z, "rtk_s2": z, "rtk_s3": z, "ack_s1": False, "ack_s2": False,
                  "nca_s1": False, "nca_s2": False, "pin_s1": False, "pin_s2": False,
                  "fg_s1": 0, "fg_s2": 0, "fg_s3": 0}

    def edge_time(self, k):
        return self.phase + k * self.tp

    def advance(self, t, cs):
        """Every pclk edge before T."""
        while self.edge_time(self.k) < t:
            self.edge(self.edge_time(self.k), cs)
            self.k += 1

    def edge(self, t, cs):
        r = self.r
        ev = self.ev
        rtn = intervals_at(self.ctrl_retune, t - 1e-6)   # CTRL.RETUNE as written before t
        lol_ev = r["lolt_s2"] != r["lolt_s3"]
        rtk_ev = r["rtk_s2"] != r["rtk_s3"]
        fcnt = r["fg_s2"]
        edge_seen = r["fg_s2"] != r["fg_s3"]
        quiet = rtn or r["pin_s2"] or r["rq"] or r["pend"] or lol_ev or rtk_ev
        win_end = r["wcnt"] == WINDOW - 1
        cnt = (fcnt - r["wbase"]) & 0xFFFF
        in_win = SLOW_COUNT <= cnt <= FAST_COUNT
        judge = win_end and r["clean"] and not quiet and not r["nocl"] and edge_seen
        lock_s2 = r["lock_s2"]
        req_step = (judge and lock_s2 and r["ref_ok"]
                    and 100 * abs(cnt - r["ref"]) > RESTART_PCT * r["ref"])
        req_win = judge and (r["slow"] or r["fast"]) and in_win
        req_new = req_step or req_win
        rq_busy = r["rq"] or r["ack_s2"]
        n = dict(r)
        n["wcnt"] = (r["wcnt"] + 1) % WINDOW
        n["lock_was"] = lock_s2
        if win_end:
            n["wbase"], n["freq"], n["clean"] = fcnt, cnt, True
            ev.append((t, "freq", cnt))
            if judge:
                n["slow"], n["fast"] = cnt < SLOW_COUNT, cnt > FAST_COUNT
                n["prev"], n["prev_ok"] = cnt, True
                if lock_s2 and not r["ref_ok"]:
                    n["ref"], n["ref_ok"] = cnt, True
        if quiet or r["nocl"] or not edge_seen:
            n["clean"], n["prev_ok"] = False, False
        if rtk_ev:
            n["slow"], n["fast"] = False, False
        if lock_s2 and not r["lock_was"]:
            n["ref"], n["ref_ok"] = r["prev"], r["prev_ok"]
        if not lock_s2 or req_step or quiet or r["nocl"]:
            n["ref_ok"] = False
        if edge_seen or rtn or r["pin_s2"]:
            n["idle"] = 0
        elif r["idle"] != IDLE_PCLK:
            n["idle"] = r["idle"] + 1
        if (not r["nocl"] and r["idle"] == IDLE_PCLK - 1 and not edge_seen and not rtn
                and not r["pin_s2"]):
            n["nocl"], n["nc_tgl"] = True, not r["nc_tgl"]
        if not r["nocl"]:
            n["nc_cnt"] = fcnt          # steady from the cycle before NO_CLOCK rises
        if r["nocl"] and r["nca_s2"] == r["nc_tgl"]:
            n["nocl"] = False
        if r["rq"] and r["ack_s2"]:
            n["rq"] = False
        elif not rq_busy and (r["pend"] or req_new):
            n["rq"] = True
        if not rq_busy:
            n["pend"] = False
        if req_new and rq_busy:
            n["pend"] = True
        n["nocl_was"] = r["nocl"]
        # the synchronisers sample the clk_sar domain's flops as they stand at t
        n["lock_s1"], n["lock_s2"] = cs["lock"], r["lock_s1"]
        n["lolt_s1"], n["lolt_s2"], n["lolt_s3"] = cs["lol_tgl"], r["lolt_s1"], r["lolt_s2"]
        n["rtk_s1"], n["rtk_s2"], n["rtk_s3"] = cs["rtk_tgl"], r["rtk_s1"], r["rtk_s2"]
        n["ack_s1"], n["ack_s2"] = cs["rq_s2"], r["ack_s1"]
        n["nca_s1"], n["nca_s2"] = cs["nc_ack"], r["nca_s1"]
        n["pin_s1"], n["pin_s2"] = intervals_at(self.pin, t), r["pin_s1"]
        n["fg_s1"], n["fg_s2"], n["fg_s3"] = cs["fbin"], r["fg_s1"], r["fg_s2"]
        # what happened at this edge
        if judge:
            ev.append((t, "judged", cnt))
        if req_step:
            ev.append((t, "freq_restart", (cnt, r["ref"])))
        if req_win:
            ev.append((t, "freq_back", cnt))
        if rtk_ev:
            ev.append((t, "rtk_ev", None))
        if n["ref_ok"] and not r["ref_ok"]:
            ev.append((t, "freq_ref", n["ref"]))
        # STATUS.LOL_COUNT's increments: a loss of lock (the clock's return taken while locked
        # is one, toggled in the clk_sar domain), the 3 % rule
        if lol_ev or req_step:
            ev.append((t, "lol_count", None))
        for kind, key in (("TOO_SLOW", "slow"), ("TOO_FAST", "fast"), ("NO_CLOCK", "nocl")):
            if n[key] and not r[key]:
                if key == "nocl" and 0 < ((cs["rcnt"] - n["nc_cnt"]) & 0xFFFF) < 0x8000:
                    ev.append((t, "no_clock_served", n["nc_cnt"]))   # never reaches the pins
                else:
                    ev.append((t + T_LOGIC, "range_err", kind))
        if n["nc_tgl"] != r["nc_tgl"]:
            ev.append((t, "no_clock", n["nc_cnt"]))
        self.r = n
        self.outputs(t + T_LOGIC)

    def mon_err(self, nc_ack, rcnt=0):
        """The monitors' errors at the pins: TOO_SLOW, TOO_FAST, and NO_CLOCK until the clk_sar
        domain takes the return, unless a restart after NO_CLOCK's count has served it (U4)."""
        r = self.r
        gap = (rcnt - r["nc_cnt"]) & 0xFFFF
        served = 0 < gap < 0x8000
        return bool(r["slow"] or r["fast"] or
                    (r["nocl"] and (nc_ack != r["nc_tgl"]) and not served))

    def kinds(self):
        r = self.r
        return {k for k, key in (("TOO_SLOW", "slow"), ("TOO_FAST", "fast"), ("NO_CLOCK", "nocl"))
                if r[key]}


def simulate(tab, schedule, t_end, retune=(), pclk_mhz=100.0, pclk_phase=0.0, noise_ps=0.0,
             rng=None, monitors=True, stop=None, start=None, mode=CONTINUOUS, n=2, pin=(),
             rstn_sync=0):
    """Run the loop from the release flush to T_END (ps), or, with START = (band, code[, last,
    run[, since]]), from a lock: tracking at that code from C1 of the first cycle, lock and track
    high (a transistor run's state at a phase step, for `loop.model_error_pct`). LAST and RUN are
    the dither's phase: the last code update (True up, False down, None for none) and how many
    equal ones ended with it; SINCE the updates since lock (4 or more: past U6's first four, the
    default).

    tab: a table (dict), or a function of time returning one (R8's drift and supply ramp).
    schedule: the source's frequency schedule (source_clock; f = 0 stops the clock). retune:
    CTRL.RETUNE's high intervals [(rise, fall)] in ps (written at pclk edges). pin: retune_pin's
    high intervals. pclk's edges at pclk_phase + k / pclk_mhz, k = 0, 1, ... (presetn released
    at 0; TCTRL's release flush is the source's first cycle, or, with RSTN_SYNC = k, cycle k:
    rstn released before the clock, its synchroniser holds run low for k cycles). stop(ev): a function of the event
    list that ends the run early when true (checked after each clk_sar). MODE, N: CTRL.MODE (0, 1
    or 2) and N in force throughout (N = 0 is stored as 1, as the register does). monitors=False
    leaves out the pclk domain (no monitor, no request, no NO_CLOCK).

    Returns a dict: events [(t, kind, data)] in time order, decisions [(t, step, band, code, early,
    margin, T1, lock pin after the edge)], lock intervals [(rise, fall or None)] of the pin, codes
    [(t, band, code)] the logic's outputs as they change, restart_rises [ck rising edges at which
    TCTRL's restart rises], and the final state."""
    tabf = tab if callable(tab) else (lambda t, _tab=tab: _tab)
    src, per = source_clock(schedule, t_end + 5000.0)
    tp = 1e6 / pclk_mhz
    ev = []
    decisions = []

    # ---- clk_sar-domain state
    if mode not in (CONTINUOUS, EVERY, FROZEN):
        raise ValueError(f"tracking mode {mode}: the model has modes 0, 1 and 2")
    if not 0 <= n <= 7:
        raise ValueError(f"N = {n}: CTRL.N has 3 bits")
    lg = {"step": BAND1, "band": 1, "code": B.BAND_CODE, "bit": 4, "lock": False, "track": False,
          "bfail": False, "vfail2": False, "vfail": False, "run": 0, "last": None, "since": 0,
          "r": 0, "mode": mode, "window": 2 ** max(n, 1), "dcnt": 0, "dsum": 0}
    cs = {"lock": False, "lol_tgl": 0, "rtk_tgl": 0, "rcnt": 0, "fbin": 0, "rq_s1": False,
          "rq_s2": False, "rq_s3": False, "nc_s1": False, "nc_s2": False, "nc_ack": False}
    pend = None                  # (t_effective, band, code): the logic's new code on its way
    line_band, line_code = 1, B.BAND_CODE
    codes = [(-1e18, 1, B.BAND_CODE)]   # the logic's band and code outputs: (t, band, code)
    track_out = [(-1e18, False)]  # the logic's track output: (t, value)
    if start is not None:
        line_band, line_code = int(start[0]), int(start[1])
        last = start[2] if len(start) > 2 else None
        run = int(start[3]) if len(start) > 3 else (0 if last is None else 1)
        since = int(start[4]) if len(start) > 4 else N_EQUAL_FIRST
        lg.update(step=TRACK, band=line_band, code=line_code, lock=True, track=True, last=last,
                  run=run, since=since)
        cs["lock"] = True
        track_out = [(-1e18, True)]
        codes = [(-1e18, line_band, line_code)]
    restart_rises = []            # ck rises at which TCTRL's restart rises (H1, or the release F)
    oneshots = []                 # [(rise, fall)] of the logic's one-shot on retune
    oneshot_from = None           # rise of a pending one-shot (falls at the next clk_sar)

    # ---- the pins lock and range_err (lock = lock_q & !mon_err)
    pins = {"lock_q": lg["lock"], "mon_err": False, "lock": lg["lock"]}
    lock_intervals = []
    lock_since = [0.0 if start is not None else None]

    def pin_update(t):
        v = pins["lock_q"] and not pins["mon_err"]
        if v and not pins["lock"]:
            lock_since[0] = t
            ev.append((t, "lock", (lg["band"], lg["code"] - (1 if lg.get("_just_locked") else 0))))
        elif not v and pins["lock"]:
            lock_intervals.append((lock_since[0], t))
            ev.append((t, "unlock", lg.get("_why", "monitor")))
        pins["lock"] = v

    pc = None
    if monitors:
        def outputs(t):
            m = pc.mon_err(cs["nc_ack"], cs["rcnt"])
            if m != pins["mon_err"]:
                pins["mon_err"] = m
                lg["_why"] = "monitor error"
                lg["_just_locked"] = False
                pin_update(t)
        pc = Pclk(tp, pclk_phase, list(retune), list(pin), ev, outputs)

    def retune_at(t):
        return intervals_at(retune, t) or intervals_at(pin, t) or intervals_at(oneshots, t) or (
            oneshot_from is not None and t >= oneshot_from)

    def track_at(t):
        v = False
        for tt, x in track_out:
            if tt <= t:
                v = x
            else:
                break
        return v

    def set_track(t, value):
        if track_out[-1][1] != value:
            track_out.append((t, value))
        lg["track"] = value

    # ---- TCTRL
    st = None                # TCTRL's state this cycle
    rt1 = rt2 = False        # its retune synchroniser
    srcl, perl = src.tolist(), per.tolist()
    fbs = []                 # pending fb edges: [t_exit_line, t_fb]
    step = None              # the running step: dict
    cyc = {}                 # this step's cycles: ck and falling ck
    i = 0
    while i + 1 < len(srcl):
        ck = srcl[i] + B.rx_delay(tabf(srcl[i]))
        T = perl[i]
        if ck > t_end:
            break
        tb = tabf(ck)
        fall = ck + T / 2
        if i <= rstn_sync:
            # TCTRL's rstn synchroniser (run low: no launch, no clk_sar), then the release flush
            prev = st
            st = C1 if start is not None else (F if i == rstn_sync else RST)
        else:
            prev = st
            a1, a2 = rt1, rt2
            if prev in (C1, C2, C3):
                st = H1 if (a1 and not a2) else {C1: C2, C2: C3, C3: C1}[prev]
            elif prev == H1:
                st = H2
            elif prev == H2:
                st = F
            else:
                st = F if a2 else C1
            rt2, rt1 = rt1, retune_at(ck)
        if st in (H1, H2, F) and prev not in (H1, H2, F):
            restart_rises.append(ck)
        if st == C1:
            step = {"track": track_at(ck)}
            cyc = {C1: (ck, fall, T)}
        elif st in (C2, C3):
            cyc[st] = (ck, fall, T)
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
        if (st == C2 and not trk) or st in (F, RST):
            t_rst = ck + B.launch(tb, 0.0)
            fbs = [e for e in fbs if e[0] <= t_rst]
        if len(fbs) > 6:
            fbs = [e for e in fbs if e[1] > ck - 3 * T]
        # ---- the step's decision at C3's falling ck; clk_sar
        t_cs = None
        first_flush = st == F and prev != F
        if st == C3 or first_flush:
            t_cs = fall + float(tb["clk_sar_ps"])
        is_early = False
        margin = float("nan")
        T1 = float("nan")
        if st == C3 and step is not None and C1 in cyc and C2 in cyc:
            ck1, fall1, T1 = cyc[C1]
            ck2, fall2, _ = cyc[C2]
            t_dec = B.decision_edge(tb, ck2)
            if trk:
                en0, en1 = fall1, fall2
                t_open = fall1 + float(tb["launch_ps"])
            else:
                en0, en1 = ck1, fall
                t_open = ck1 + float(tb["launch_ps"])
            sampled = [e[1] for e in fbs if en0 <= e[1] < en1]
            if sampled:
                is_early = bool(B.sample(tb, sampled[-1], t_open, t_dec))
                margin = t_dec + float(tb["aperture_ps"]) - sampled[-1]
            if noise_ps and sampled:
                is_early = bool(margin + noise_ps * rng.standard_normal() > 0)
        if t_cs is not None:
            restart = st in (H1, H2, F)
            if pc is not None:
                pc.advance(t_cs, cs)
            # the one-shot falls at this clk_sar
            if oneshot_from is not None and t_cs > oneshot_from:
                oneshots.append((oneshot_from, t_cs + T_LOGIC))
                oneshot_from = None
            # the crossings from pclk, as they stand before this edge
            take = cs["rq_s2"] and not cs["rq_s3"]
            ret_seen = cs["nc_s2"] != cs["nc_ack"]
            served = False
            if ret_seen:
                gap = (cs["rcnt"] - pc.r["nc_cnt"]) & 0xFFFF
                served = 0 < gap < 0x8000
            ret_take = ret_seen and not served
            t_out = t_cs + T_LOGIC
            count = cs["fbin"] + 1
            if ret_seen and not restart:
                ev.append((t_out, "return_served" if served else "return_take", count))
            # the sequencer
            lg["_prev_step"] = lg["step"]
            lg["_just_locked"] = False
            fire = None
            new = None
            if restart:
                new = logic_restart(lg, t_out, ev, set_track)
            elif take or ret_take:
                fire = "monitor" if take else "return"
                if ret_take and lg["lock"]:
                    cs["lol_tgl"] ^= 1       # the return taken while locked: a loss of lock
                lg["lock"] = False
                lg["step"] = LOST
                lg["_why"] = fire
            else:
                new = logic_step(lg, is_early, t_out, ev, set_track)
                if lg.get("_lol"):
                    fire = "lol"
            if new is not None:
                pend = (t_out + T_LDRV, new[0], new[1])
                if (new[0], new[1]) != codes[-1][1:]:
                    codes.append((t_out, new[0], new[1]))
            # the clk_sar flops
            if restart:
                cs["rtk_tgl"] ^= 1
                cs["rcnt"] = count
            if lg.pop("_lol", False):
                cs["lol_tgl"] ^= 1
            cs["fbin"] = count & 0xFFFF
            rq = pc.r["rq"] if pc is not None else False
            cs["rq_s3"], cs["rq_s2"], cs["rq_s1"] = cs["rq_s2"], cs["rq_s1"], rq
            nct = pc.r["nc_tgl"] if pc is not None else False
            cs["nc_ack"], cs["nc_s2"], cs["nc_s1"] = cs["nc_s2"], cs["nc_s1"], nct
            cs["lock"] = lg["lock"]
            if fire and oneshot_from is None:
                oneshot_from = t_out
                ev.append((t_out, "oneshot", fire))
            # the pins
            if lg["lock"] != pins["lock_q"]:
                pins["lock_q"] = lg["lock"]
                pin_update(t_out)
            if pc is not None:
                m = pc.mon_err(cs["nc_ack"], cs["rcnt"])
                if m != pins["mon_err"]:
                    pins["mon_err"] = m
                    lg["_why"] = "NO_CLOCK returned"
                    pin_update(t_out)
            if st == C3 and not restart:
                decisions.append([t_cs, lg.get("_prev_step"), line_band, line_code, is_early,
                                  margin, T1, pins["lock"]])
            if stop is not None and stop(ev):
                break
        i += 1
    if pc is not None:
        pc.advance(t_end, cs)
    if pins["lock"]:
        lock_intervals.append((lock_since[0], None))
    ev.sort(key=lambda e: e[0])
    kinds = set()
    if lg["bfail"]:
        kinds.add("BAND_FAIL")
    if lg["vfail2"]:
        kinds.add("VERIFY_FAIL")
    if pc is not None:
        kinds |= pc.kinds()
    state = dict(lg)
    state.update(lock=pins["lock"], lock_q=lg["lock"], kinds=kinds,
                 err=bool(lg["bfail"] or lg["vfail2"] or pins["mon_err"]))
    return {"events": ev, "decisions": [tuple(d) for d in decisions],
            "lock_intervals": lock_intervals, "state": state, "src": src, "codes": codes,
            "restart_rises": restart_rises}


def logic_restart(lg, t, ev, set_track):
    """The logic at a rising clk_sar with TCTRL's restart: band search from step 1."""
    lg.update(step=BAND1, band=1, code=B.BAND_CODE, bit=4, vfail=False, bfail=False,
              vfail2=False, run=0, lock=False)
    lg["_why"] = "restart"
    set_track(t, False)
    return 1, B.BAND_CODE


def logic_step(lg, is_early, t, ev, set_track):
    """The logic's sequence at one rising clk_sar without restart or one-shot (conventions, "The
    logic's sequence"; rtl/boodle_ctrl.sv). Returns the new (band, code) for the line, or None
    when it does not change."""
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
        if f > B.CODE_HI and lg["band"] != B.NBAND - 1 and not lg["vfail"]:
            # F = 30 in band 0-2: the input moved during acquisition; a failed verify
            lg["vfail"] = True
            ev.append((t, "retry_f30", (lg["band"], f)))
            lg.update(step=BAND1, band=1, code=B.BAND_CODE, bit=4)
            return lg["band"], lg["code"]
        if B.band_fail(lg["band"], f):
            lg["code"] = max(f, 0)
            lg["bfail"] = True
            lg["step"] = HALT
            ev.append((t, "range_err", ("BAND_FAIL", lg["band"], f)))
            return lg["band"], lg["code"]
        lg["code"], lg["step"] = f, VERIFY
        return lg["band"], lg["code"]
    if s == VERIFY:
        if is_early:
            # the verify's move F -> R is the first update after lock (every mode), and a new
            # MODE 1 window starts
            lg["code"] = B.track_step(lg["code"], True)
            lg.update(step=TRACK, run=1, last=True, since=1, dcnt=0, dsum=0, lock=True,
                      vfail=False)
            lg["_just_locked"] = True
            set_track(t, True)
            return lg["band"], lg["code"]
        if lg["vfail"]:
            lg["vfail2"] = True
            lg["step"] = HALT
            ev.append((t, "range_err", ("VERIFY_FAIL", lg["band"], lg["code"])))
            return None
        lg["vfail"] = True
        ev.append((t, "verify_fail", (lg["band"], lg["code"])))
        lg.update(step=BAND1, band=1, code=B.BAND_CODE, bit=4)
        return lg["band"], lg["code"]
    if s == TRACK:
        u = track_update(lg, is_early)
        if u == 0:
            return None
        up = u > 0
        run = lg["run"] + 1 if (lg["run"] and lg["last"] == up) else 1
        since = min(lg["since"] + 1, N_EQUAL_FIRST)
        push_out = (up and lg["code"] == B.NCELL - 1) or (not up and lg["code"] == 0)
        first_four = (lg["mode"] == CONTINUOUS and lg["since"] == N_EQUAL_FIRST - 1
                      and run == N_EQUAL_FIRST)
        if run >= N_EQUAL or first_four or push_out:
            lg["lock"] = False
            lg["step"] = LOST
            lg["_lol"] = True
            lg["_why"] = "lol: " + ("code at the end" if push_out else
                                    "4 equal after lock" if first_four else "8 equal")
            return None
        lg["run"], lg["last"], lg["since"] = run, up, since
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
