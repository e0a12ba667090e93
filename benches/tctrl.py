# ==================================================================================================
# benches/tctrl.py: the timing controller alone, edge by edge
# ==================================================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as cm  # noqa: E402

EDGE = 15e-12
OUTS = ["clk_edge", "sample_range", "smp_en", "rst_dcdl", "rst_dff", "clk_sar", "restart"]
# edge windows after ck, ps (earliest, latest)
# sample_range's rise waits for the state flops and need only precede the earliest fb edge (120 ps
# at ff), so its window is wide; its fall, the decision edge, keeps clk_edge's window.
WINDOW = {"clk_edge": (0, 25), "sample_range": (0, 100), "smp_en": (0, 100), "rst_dcdl": (0, 130),
          "rst_dff": (0, 60), "clk_sar": (0, 60), "restart": (0, 100)}
WINDOW_DECISION = (0, 25)
K_RELEASE = 5          # rstn's rise, falling ck
N_ACQ = 2              # acquisition steps before tracking (step 2 stands for every later one)
N_TRK = 5              # tracking steps
LOGIC = 0.35           # logic delay after C3's fall, T
HELD = 20              # held retune, cycles
# Step control: the truncation-error test acts at its tightest, steps at most 10 ps. Looser tests
# or 100 ps steps abort where BSIM-CMG returns NaN (doc/failures/tctrl_cost_steps.md).
TMAX_PS = 10.0
CHGTOL = 1e-16
TRTOL = 1


def plan(T):
    """Cycle kinds, step modes and stimulus times; cycle k starts at t(k) = T/2 + kT."""
    t = lambda k: T / 2 + k * T
    kinds, mode = {}, {}
    ev = {"retunes": [], "track": []}
    for k in range(0, K_RELEASE + 2):
        kinds[k] = "RST"
    kinds[K_RELEASE + 2] = "RF"            # after rs1 and rs2
    k = K_RELEASE + 3                     # C1 of step 1

    def step(k, m):
        for j, c in enumerate(("C1", "C2", "C3")):
            kinds[k + j], mode[k + j] = c, m
        return k + 3

    def retune(k, m, j, length, phase, name):
        """A step in mode m from cycle k; retune rises `phase` T into its cycle k + j and stays
        high `length` cycles. Returns the cycle of C1 of step 1 after the restart."""
        on = t(k + j) + phase * T
        off = on + length * T
        take = k + j + 1                      # first rising ck after on
        for i in range(k, take + 1):          # normal cycles
            kinds[i], mode[i] = ("C1", "C2", "C3")[(i - k) % 3], m
        kinds[take + 1], mode[take + 1] = "H1", m
        kinds[take + 2], mode[take + 2] = "H2", m
        m_off = take + 1
        while t(m_off) < off:                 # rt1 reads retune low
            m_off += 1
        last = max(take + 3, m_off + 1)       # last F: rt2 low
        for i in range(take + 3, last + 1):
            kinds[i], mode[i] = "F", m
        ev["retunes"].append({"name": name, "on": on, "off": off, "h1": take + 1,
                              "f0": take + 3, "f1": last, "step1": last + 1, "mode": m})
        return last + 1

    # release, N_ACQ acquisition steps, tracking
    for _ in range(N_ACQ):
        k = step(k, "acq")
    trk_on = t(k - 1) + T / 2 + LOGIC * T             # after the last clk_sar
    k0 = k
    for _ in range(N_TRK):
        k = step(k, "trk")
    ev["trk_steps"] = (k0, k)                          # power window
    # retune 1: tracking, in C3, 3 cycles
    k = retune(k - 3, "trk", 2, 3, 0.55, "short, tracking, in C3")
    ev["track"].append((trk_on, t(ev["retunes"][-1]["f0"]) + T / 2 + LOGIC * T))
    # retune 2: acquisition, in C1
    k = retune(k, "acq", 0, 3, 0.55, "short, acquisition, in C1")
    # retune 3: acquisition, in C2
    k = retune(k, "acq", 1, 3, 0.55, "short, acquisition, in C2")
    # retune 4: the one-shot, C3's clk_sar to the flush's
    k = retune(k, "acq", 2, 4, 0.5 + LOGIC, "one-shot, acquisition, from C3's clk_sar")
    # acquisition step 1, then tracking
    k = step(k, "acq")
    trk_on = t(k - 1) + T / 2 + LOGIC * T
    # retune 5: tracking, held, in C3
    k = retune(k, "trk", 2, HELD, 0.55, f"held {HELD}, tracking, in C3")
    ev["track"].append((trk_on, t(ev["retunes"][-1]["f0"]) + T / 2 + LOGIC * T))
    # retune 6: acquisition, held, in C2
    k = retune(k, "acq", 1, HELD, 0.55, f"held {HELD}, acquisition, in C2")
    # checked step 1
    k = step(k, "acq")
    kinds[k] = "END"
    ev["n_cycles"] = k
    return kinds, mode, ev


def expected(kinds, mode, ev, T):
    """Per output: list over cycles of (high-half value, low-half value)."""
    t = lambda k: T / 2 + k * T

    def track_at(time):
        return any(on < time < off for on, off in ev["track"])
    n = ev["n_cycles"]
    exp = {o: [] for o in OUTS}
    for k in range(n):
        c, m = kinds[k], mode.get(k)
        prev = kinds.get(k - 1, "RST")
        nxt = kinds.get(k + 1, "END")
        trk = track_at(t(k))
        acq = m == "acq"
        pre_h1 = nxt == "H1"          # restart known in the low half
        v = {}
        v["clk_edge"] = (1 if c == "C1" or (c in ("C2", "C3", "H2") and trk)
                         or (c == "H1" and (trk or prev == "C3")) else 0, 0)
        v["sample_range"] = ((1 if (c == "C1" and acq) else 0), 1 if c == "C1" else 0)
        if c == "C1":
            se = (1, 0 if pre_h1 else 1) if acq else (0, 0 if pre_h1 else 1)
        elif c == "C2":
            se = (1, 0 if pre_h1 else 1) if acq else (1, 0)
        elif c == "C3":
            se = (1, 0) if acq else (0, 0)
        else:
            se = (0, 0)
        v["smp_en"] = se
        if c == "C2" and acq:
            rd = (1, 0 if pre_h1 else 1)
        elif c == "F" and nxt == "F":          # held flush
            rd = (1, 1)
        elif c in ("F", "RF"):
            rd = (1, 0)
        elif c == "RST":
            rd = (1, 1)
        else:
            rd = (0, 0)
        v["rst_dcdl"] = rd
        if c in ("H1", "H2", "F", "RST", "RF"):
            rf = (1, 1)
        elif c == "C3" or pre_h1:
            rf = (0, 1)
        else:
            rf = (0, 0)
        v["rst_dff"] = rf
        v["clk_sar"] = (1 if prev in ("C3", "F", "RF") else 0, 1 if c in ("C3", "F", "RF") else 0)
        v["restart"] = (1, 1) if c in ("H1", "H2", "F", "RF") else (0, 0)
        for o in OUTS:
            exp[o].append(v[o])
    return exp


def check(waves, exp, T, vdd, t_from):
    """Protocol errors, their notes [(time, text)] and the matched edges:
    {out: [(t_cross, t_cause, polarity)]}."""
    t = lambda k: T / 2 + k * T
    errors, notes, matched = 0, [], {}
    for o in OUTS:
        tv, v = waves[o]
        want = []                         # (cause time, polarity)
        seq = [x for hl in exp[o] for x in hl]
        for i in range(1, len(seq)):
            if seq[i] != seq[i - 1]:
                k, half = divmod(i, 2)
                tc = t(k) + half * T / 2
                if tc >= t_from:
                    want.append((tc, "rise" if seq[i] else "fall"))
        got = []
        for pol in ("rise", "fall"):
            for x in cm.crossings(tv, v, vdd / 2, pol):
                if x >= t_from:
                    got.append((x, pol))
        got.sort()
        used = [False] * len(got)
        matched[o] = []
        for tc, pol in want:
            decision = o == "sample_range" and pol == "fall"
            lo, hi = WINDOW_DECISION if decision else WINDOW[o]
            hits = [i for i, (x, p) in enumerate(got) if p == pol and not used[i]
                    and tc + lo * 1e-12 <= x <= tc + hi * 1e-12]
            if len(hits) != 1:
                errors += 1
                notes.append((tc, f"{o}: {pol} at {(tc) * 1e9:.4f} ns + [{lo}, {hi}] ps: "
                              f"{len(hits)} crossings"))
                for i in hits:
                    used[i] = True
                continue
            used[hits[0]] = True
            matched[o].append((got[hits[0]][0], tc, pol))
        t_end = t(len(exp[o])) - T
        for i, (x, p) in enumerate(got):
            if not used[i] and x < t_end:
                errors += 1
                notes.append((x, f"{o}: unexpected {p} at {x * 1e9:.4f} ns"))
        # runts: unpaired 25 % and 75 % crossings
        sel = tv >= t_from
        n50 = len(cm.crossings(tv[sel], v[sel], vdd / 2, "both"))
        for f in (0.25, 0.75):
            nf = len(cm.crossings(tv[sel], v[sel], f * vdd, "both"))
            if nf != n50:
                errors += 1
                notes.append((None, f"{o}: {nf} crossings of {f:.0%} vdd against {n50} of 50 % (runt)"))
    return errors, notes, matched


def load_subckt(wire):
    """The load cell of TCTRL's benches: an input of the given fins, its output on a wire's load."""
    return f"""* load: an input of the given fins, its output on a wire's load as every other net of the deck
* (an open output of a 1-fin load turns within a picosecond: the step in which it does failed
* Newton at ff, doc/failures/tctrl_cost_steps.md)
.subckt tc_load a vdd vss nf=2 pf=2
Nn y a vss vss nmos_lvt l=20n nfin={{nf}}
Np y a vdd vdd pmos_lvt l=20n nfin={{pf}}
Cw_y y vss {wire}
.ends
"""


def load_instances(vss):
    """The IP's loads on TCTRL's outputs, on their own supply vdl."""
    return f"""* the IP's loads, supplied apart so that vdd carries TCTRL's own power (charging them included)
Xl_ce clk_edge vdl {vss} tc_load nf=64 pf=64
Xl_rd rst_dcdl vdl {vss} tc_load nf=68 pf=132
Xl_sr sample_range vdl {vss} tc_load nf=2 pf=2
Xl_se smp_en vdl {vss} tc_load nf=1 pf=1
Xl_rf rst_dff vdl {vss} tc_load nf=3 pf=3
Xl_cs clk_sar vdl {vss} tc_load nf=2 pf=2
Xl_rs restart vdl {vss} tc_load nf=1 pf=1
"""


def body(corner):
    fin = corner.param("fin_ghz", 2.0)
    T = 1e-9 / fin
    vdd = corner.vdd
    kinds, mode, ev = plan(T)
    n = ev["n_cycles"]
    t_end = T / 2 + n * T
    t_rel = T / 2 + K_RELEASE * T + T / 2
    e = EDGE / 2
    wire = "{wire_ff*1e-15*c_spread}"

    def pwl_levels(spans):
        """A level high over each (on, off), 15 ps edges."""
        pts = ["0 0"]
        for on, off in spans:
            pts += [f"{on - e:.6e} 0", f"{on + e:.6e} {vdd}",
                    f"{off - e:.6e} {vdd}", f"{off + e:.6e} 0"]
        return "pwl(" + " ".join(pts) + ")"
    ret = pwl_levels([(r["on"], r["off"]) for r in ev["retunes"]])
    deck = f"""* tctrl bench: {corner.name}, {fin} GHz
{corner.includes()}
{load_subckt(wire)}Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Vss vss 0 0
Vck ck 0 pulse(0 {vdd} {T / 2 - e:.6e} {EDGE} {EDGE} {T / 2 - EDGE:.6e} {T:.6e})
Vrstn rstn 0 pwl(0 0 {t_rel - e:.6e} 0 {t_rel + e:.6e} {vdd})
Vret retune 0 {ret}
Vtrk track 0 {pwl_levels(ev["track"])}
Cw_ck ck 0 {wire}
Cw_rstn rstn 0 {wire}
Cw_retune retune 0 {wire}
Cw_track track 0 {wire}
Xdut ck rstn retune track clk_edge sample_range smp_en rst_dcdl rst_dff clk_sar restart vdd vss tctrl
{load_instances('vss')}.option method=trap rshunt=1e9 chgtol={CHGTOL:g} trtol={TRTOL:g}
.tran 1p {t_end:.6e} 0 {TMAX_PS:g}p
.control
run
wrdata {os.path.join(corner.dir, 'tctrl.dat')} v(ck) {' '.join('v(' + o + ')' for o in OUTS)} i(Vdd)
.endc
.end
"""
    log, secs = cm.run_ngspice(corner, "tctrl", deck)
    names = ["ck"] + OUTS + ["idd"]
    w = cm.read_wrdata(os.path.join(corner.dir, "tctrl.dat"), names)
    tck = lambda k: T / 2 + k * T
    exp = expected(kinds, mode, ev, T)
    t_from = tck(3)                      # power-up state settled
    errors, notes, matched = check(w, exp, T, vdd, t_from)
    for _, x in notes[:40]:
        print("# protocol: " + x)

    # launches and decision edges
    ckr = cm.crossings(*w["ck"], vdd / 2, "rise")
    ckf = cm.crossings(*w["ck"], vdd / 2, "fall")

    def ck_before(x, edges):
        e_ = edges[edges <= x]
        if not len(e_):
            raise cm.BenchError("no ck edge before an output edge")
        return e_[-1]
    ce = [(x, x - ck_before(x, ckr)) for x, tc, p in matched["clk_edge"] if p == "rise"]
    if not ce:
        raise cm.BenchError("no clk_edge launch matched")
    ce_delay = max(d for _, d in ce)
    # decision edges: C2's rising ck, or H1's after a C1
    dec = [(x, x - ck_before(x, ckr)) for x, tc, p in matched["sample_range"]
           if p == "fall" and abs(tc - ck_before(x, ckr)) < 0.1 * T]
    if not dec:
        raise cm.BenchError("no decision edge matched")
    diffs = []
    for x, d in dec:
        launches = [dl for xl, dl in ce if x - 1.2 * T < xl < x - 0.8 * T]
        if len(launches) != 1:
            raise cm.BenchError(f"decision edge at {x * 1e9:.3f} ns: {len(launches)} launches a period before")
        diffs.append(d - launches[0])
    worst = max(diffs, key=abs)
    cs = [x - ck_before(x, ckf) for x, tc, p in matched["clk_sar"] if p == "rise"]
    if not cs:
        raise cm.BenchError("no clk_sar edge matched")

    # tracking power
    k0, k1 = ev["trk_steps"]
    ti, idd = w["idd"]
    sel = (ti >= tck(k0)) & (ti <= tck(k1))
    if sel.sum() < 10:
        raise cm.BenchError("too few points for the power average")
    p_uw = -np.trapezoid(idd[sel], ti[sel]) / (ti[sel][-1] - ti[sel][0]) * vdd * 1e6

    # each retune: rise to flush, fall to step 1, flush cycles
    restart_r = cm.crossings(*w["restart"], vdd / 2, "rise")
    restart_f = cm.crossings(*w["restart"], vdd / 2, "fall")
    rd_r = cm.crossings(*w["rst_dcdl"], vdd / 2, "rise")
    ce_r = cm.crossings(*w["clk_edge"], vdd / 2, "rise")
    cs_r = cm.crossings(*w["clk_sar"], vdd / 2, "rise")

    def first_after(edges, x):
        e_ = edges[edges > x]
        if not len(e_):
            raise cm.BenchError(f"no edge after {x * 1e9:.3f} ns")
        return e_[0]
    r2f, f2s, held_err = [], [], 0
    for r in ev["retunes"]:
        x_rs = first_after(restart_r, r["on"])
        f0 = ck_before(first_after(rd_r, x_rs), ckr)
        f_end = ck_before(first_after(restart_f, x_rs), ckr)
        s1 = ck_before(first_after(ce_r, r["off"]), ckr)
        n_f = int(round((f_end - f0) / T))
        n_cs = int(np.sum((cs_r > f0) & (cs_r < f_end)))
        r2f.append((f0 - r["on"]) / T)
        f2s.append((s1 - r["off"]) / T)
        print(f"# retune {r['name']}: rise to the first flush {r2f[-1]:.2f} cycles, fall to step 1 "
              f"{f2s[-1]:.2f} cycles, rise to step 1 {(s1 - r['on']) / T:.2f} cycles, "
              f"{n_f} flush cycles (plan {r['f1'] - r['f0'] + 1}), {n_cs} clk_sar rise in the flush")
        if n_f != r["f1"] - r["f0"] + 1 or n_cs != 1:
            held_err += 1
        if r["f1"] == r["f0"]:
            continue
        # held flush: every output at its level
        for k in range(r["f0"], r["f1"] + 1):
            for half in (0, 1):
                ts = tck(k) + (0.45 + 0.5 * half) * T
                for o in OUTS:
                    tv, v = w[o]
                    x = np.interp(ts, tv, v)
                    want = exp[o][k][half]
                    if (want and x < 0.9 * vdd) or (not want and x > 0.1 * vdd):
                        held_err += 1
                        print(f"# held flush: {o} = {x:.3f} V at {ts * 1e9:.4f} ns "
                              f"(cycle {k}, want {'high' if want else 'low'})")
        lo, hi = tck(r["f0"]), tck(r["step1"]) + T / 2
        held_err += sum(1 for x, _ in notes if x is not None and lo <= x <= hi)
    r1 = ev["retunes"][0]
    r2s = (ck_before(first_after(ce_r, r1["off"]), ckr) - r1["on"]) / T

    for o in OUTS:
        for pol in ("rise", "fall"):
            d = [x - tc for x, tc, p in matched[o] if p == pol]
            if d:
                print(f"# {o} {pol}: {len(d)} edges, {min(d) * 1e12:.1f} to {max(d) * 1e12:.1f} ps "
                      "after their ck edge")
    print(f"# {len(ce)} launches, {len(dec)} decision edges, {len(cs)} clk_sar edges, "
          f"{n} cycles, ngspice {secs:.0f} s")
    print(f"# clk_edge delay {min(d for _, d in ce) * 1e12:.2f} to {ce_delay * 1e12:.2f} ps; "
          f"decision-edge delay {min(d for _, d in dec) * 1e12:.2f} to "
          f"{max(d for _, d in dec) * 1e12:.2f} ps")
    cm.figure("clk_edge_delay_ps", ce_delay * 1e12)
    cm.figure("sr_match_ps", abs(worst) * 1e12)
    cm.figure("sr_match_signed_ps", worst * 1e12)
    cm.figure("clk_sar_after_ck_fall_ps", max(cs) * 1e12)
    cm.figure("power_uw", p_uw)
    cm.figure("protocol_errors", errors)
    cm.figure("retune_to_step1_cycles", r2s)
    cm.figure("retune_to_flush_cycles", max(r2f))
    cm.figure("retune_fall_to_step1_cycles", max(f2s))
    cm.figure("retune_fall_to_step1_min_cycles", min(f2s))
    cm.figure("held_flush_errors", held_err)


if __name__ == "__main__":
    cm.main(body)
