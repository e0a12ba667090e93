"""tctrl bench: the timing controller alone, every output checked edge by edge against the step
timing of the project conventions ("Timing of a step", start-up and retune paragraphs).

Stimulus (ideal sources, 15 ps edges, every bench-driven net with its wire load):
  ck      rail-to-rail clock at fin_ghz (default 2.0), RX-like edges, starting low
  rstn    low for 5.5 cycles, released at a falling ck edge (as the loop bench releases it)
  track   low over 8 acquisition steps; raised as the logic does, after the clk_sar of step 8
          (falling ck of C3 + 0.35 T); lowered after the flush's clk_sar of a restart
  retune  a level pulse in tracking (rises inside C3 of a step: the restart's last normal cycle is
          the next C1), a second one in acquisition (rises inside C1: the last normal cycle is a C2
          with rst_dcdl high) and a third in acquisition (rises inside C2: the last normal cycle is
          a C3, whose clk_sar edge still launches the first hold cycle's high phase)
Loads, as the IP connects the outputs: clk_edge 32 line entries (dcdl_cell: 2 + 2 fins each),
rst_dcdl LDRV's 32 NOR inputs and its pass gate (64 N + 128 P fins + 4 + 4), sample_range, smp_en
and rst_dff SMP's inputs, clk_sar and restart a bridge or clock-tree input (1-2 fins).

Reference: a per-cycle model of the table. Cycle kinds: RST (rstn held low), RF (the release
cycle: a flush with one clk_sar edge and restart high, so the logic starts band search), C1 C2 C3
of a step (acquisition or tracking, track as taken at the step's rising ck of C1), H1 H2 (the two
hold cycles after the synchronised retune), F (the flush). Each output has a value for the high
and the low half of every cycle; each change must show as one crossing of vdd/2 within a window
after the ck edge that causes it. A crossing with no expected change, a missing crossing, a
crossing outside its window or a runt (crossings of 25 % and 75 % of vdd that do not pair with
those of 50 %) is a protocol error.

Figures: clk_edge_delay_ps (worst launch), sr_match_ps (decision-edge delay of sample_range minus
the clk_edge delay of the launch it judges, worst magnitude), sr_match_signed_ps (that worst,
signed), clk_sar_after_ck_fall_ps (worst), power_uw (supply power over tracking steps),
protocol_errors, retune_to_step1_cycles (retune's rise to the rising ck of C1 of step 1 after it;
this bench's retune rises 0.45 T before the ck edge that first takes it).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as cm  # noqa: E402

EDGE = 15e-12
OUTS = ["clk_edge", "sample_range", "smp_en", "rst_dcdl", "rst_dff", "clk_sar", "restart"]
# window after the causing ck edge, in ps: (earliest, latest)
# (sample_range's rise waits for the state flops: it only has to precede the earliest fb edge,
# launch + line at code 0 + replica >= 120 ps at ff; its fall, the decision edge, is held to
# clk_edge's window)
WINDOW = {"clk_edge": (0, 25), "sample_range": (0, 100), "smp_en": (0, 100), "rst_dcdl": (0, 130),
          "rst_dff": (0, 60), "clk_sar": (0, 60), "restart": (0, 100)}
WINDOW_DECISION = (0, 25)
K_RELEASE = 5          # rstn rises at the falling ck of cycle 5
N_ACQ = 8              # acquisition steps before tracking
N_TRK = 5              # tracking steps
LOGIC = 0.35           # the logic's outputs follow the falling ck of C3 by 0.35 T


def plan(T):
    """Cycle kinds, step modes and stimulus times. Cycle k starts at the rising ck t(k) = T/2 + kT."""
    t = lambda k: T / 2 + k * T
    kinds, mode = {}, {}
    for k in range(0, K_RELEASE + 2):
        kinds[k] = "RST"
    kinds[K_RELEASE + 2] = "RF"            # rs1 takes rstn at K+1, rs2 at K+2: the release flush
    k = K_RELEASE + 3                     # C1 of step 1
    ev = {}

    def step(k, m):
        for j, c in enumerate(("C1", "C2", "C3")):
            kinds[k + j], mode[k + j] = c, m
        return k + 3
    for _ in range(N_ACQ):
        k = step(k, "acq")
    ev["track_on"] = t(k - 1) + T / 2 + LOGIC * T          # after the clk_sar of step 8
    for i in range(N_TRK):
        if i == N_TRK - 1:
            break
        k = step(k, "trk")
    # last tracking step: retune rises inside its C3, 0.45 T before the next rising ck
    k = step(k, "trk")
    ev["trk_steps"] = (K_RELEASE + 3 + 3 * N_ACQ, k)        # cycles of the tracking steps
    ev["retune1_on"] = t(k - 1) + 0.55 * T
    ev["retune1_off"] = ev["retune1_on"] + 3 * T
    # rt1 takes it at k: that cycle is a C1 (the last normal one), then H1 H2 F
    k = step(k, "trk") - 2                                  # C1 only
    for c in ("H1", "H2", "F"):
        kinds[k], mode[k] = c, "trk"
        k += 1
    ev["track_off"] = t(k - 1) + T / 2 + LOGIC * T           # after the flush's clk_sar
    ev["step1_after_retune"] = k
    k = step(k, "acq")
    # second retune, in acquisition: rises inside C1, taken at C2 (the last normal cycle)
    ev["retune2_on"] = t(k) + 0.55 * T
    ev["retune2_off"] = ev["retune2_on"] + 3 * T
    kinds[k], mode[k] = "C1", "acq"
    kinds[k + 1], mode[k + 1] = "C2", "acq"
    k += 2
    for c in ("H1", "H2", "F"):
        kinds[k], mode[k] = c, "acq"
        k += 1
    # third retune, in acquisition: rises inside C2, taken at C3 (whose clk_sar has launched H1)
    ev["retune3_on"] = t(k + 1) + 0.55 * T
    ev["retune3_off"] = ev["retune3_on"] + 3 * T
    k = step(k, "acq")
    for c in ("H1", "H2", "F"):
        kinds[k], mode[k] = c, "acq"
        k += 1
    k = step(k, "acq")
    kinds[k] = "END"
    ev["n_cycles"] = k
    return kinds, mode, ev


def expected(kinds, mode, ev, T):
    """Per output: list over cycles of (high-half value, low-half value)."""
    t = lambda k: T / 2 + k * T

    def track_at(time):
        return ev["track_on"] < time < ev["track_off"]
    n = ev["n_cycles"]
    exp = {o: [] for o in OUTS}
    for k in range(n):
        c, m = kinds[k], mode.get(k)
        prev = kinds.get(k - 1, "RST")
        nxt = kinds.get(k + 1, "END")
        trk = track_at(t(k))
        acq = m == "acq"
        pre_h1 = nxt == "H1"          # the restart is known in this cycle's low half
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
    """Protocol errors and the matched edges: {out: [(t_cross, t_cause, polarity)]}."""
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
                notes.append(f"{o}: {pol} at {(tc) * 1e9:.4f} ns + [{lo}, {hi}] ps: "
                             f"{len(hits)} crossings")
                for i in hits:
                    used[i] = True
                continue
            used[hits[0]] = True
            matched[o].append((got[hits[0]][0], tc, pol))
        t_end = t(len(exp[o])) - T
        for i, (x, p) in enumerate(got):
            if not used[i] and x < t_end:
                errors += 1
                notes.append(f"{o}: unexpected {p} at {x * 1e9:.4f} ns")
        # runts: crossings at 25 % and 75 % must pair with those at 50 %
        sel = tv >= t_from
        n50 = len(cm.crossings(tv[sel], v[sel], vdd / 2, "both"))
        for f in (0.25, 0.75):
            nf = len(cm.crossings(tv[sel], v[sel], f * vdd, "both"))
            if nf != n50:
                errors += 1
                notes.append(f"{o}: {nf} crossings of {f:.0%} vdd against {n50} of 50 % (runt)")
    return errors, notes, matched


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

    def pwl_level(on, off):
        pts = ["0 0"]
        if on is not None:
            pts += [f"{on - e:.6e} 0", f"{on + e:.6e} {vdd}"]
        if off is not None:
            pts += [f"{off - e:.6e} {vdd}", f"{off + e:.6e} 0"]
        return "pwl(" + " ".join(pts) + ")"
    ret = ("pwl(0 0 " + " ".join(f"{a - e:.6e} {x0} {a + e:.6e} {x1}" for a, x0, x1 in (
        (ev["retune1_on"], 0, vdd), (ev["retune1_off"], vdd, 0),
        (ev["retune2_on"], 0, vdd), (ev["retune2_off"], vdd, 0),
        (ev["retune3_on"], 0, vdd), (ev["retune3_off"], vdd, 0))) + ")")
    deck = f"""* tctrl bench: {corner.name}, {fin} GHz
{corner.includes()}
* load: an input of the given fins (gate only), output unloaded
.subckt tc_load a vdd vss nf=2 pf=2
Nn y a vss vss nmos_lvt l=20n nfin={{nf}}
Np y a vdd vdd pmos_lvt l=20n nfin={{pf}}
.ends
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Vss vss 0 0
Vck ck 0 pulse(0 {vdd} {T / 2 - e:.6e} {EDGE} {EDGE} {T / 2 - EDGE:.6e} {T:.6e})
Vrstn rstn 0 pwl(0 0 {t_rel - e:.6e} 0 {t_rel + e:.6e} {vdd})
Vret retune 0 {ret}
Vtrk track 0 {pwl_level(ev["track_on"], ev["track_off"])}
Cw_ck ck 0 {wire}
Cw_rstn rstn 0 {wire}
Cw_retune retune 0 {wire}
Cw_track track 0 {wire}
Xdut ck rstn retune track clk_edge sample_range smp_en rst_dcdl rst_dff clk_sar restart vdd vss tctrl
* the IP's loads, supplied apart so that vdd carries TCTRL's own power (charging them included)
Xl_ce clk_edge vdl vss tc_load nf=64 pf=64
Xl_rd rst_dcdl vdl vss tc_load nf=68 pf=132
Xl_sr sample_range vdl vss tc_load nf=2 pf=2
Xl_se smp_en vdl vss tc_load nf=1 pf=1
Xl_rf rst_dff vdl vss tc_load nf=3 pf=3
Xl_cs clk_sar vdl vss tc_load nf=2 pf=2
Xl_rs restart vdl vss tc_load nf=1 pf=1
.option method=trap rshunt=1e9
.tran 0.5p {t_end:.6e} 0 1p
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
    t_from = tck(3)                      # power-up state settled: rs1, rs2, state flops
    errors, notes, matched = check(w, exp, T, vdd, t_from)
    for x in notes[:40]:
        print("# protocol: " + x)

    # clk_edge launches and decision edges, measured from the simulated ck crossings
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
    # decision edges: sample_range falls at the rising ck of C2 (or of H1 after a C1)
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

    # power over the tracking steps
    k0, k1 = ev["trk_steps"]
    ti, idd = w["idd"]
    sel = (ti >= tck(k0)) & (ti <= tck(k1))
    if sel.sum() < 10:
        raise cm.BenchError("too few points for the power average")
    p_uw = -np.trapezoid(idd[sel], ti[sel]) / (ti[sel][-1] - ti[sel][0]) * vdd * 1e6

    # retune to step 1: the first launch after the restart's flush, back to its ck edge
    k1s = ev["step1_after_retune"]
    launch = [x for x, _ in ce if tck(k1s) - 0.2 * T < x < tck(k1s) + 0.5 * T]
    if len(launch) != 1:
        raise cm.BenchError("no launch of step 1 after the retune")
    r2s = (ck_before(launch[0], ckr) - ev["retune1_on"]) / T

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


if __name__ == "__main__":
    cm.main(body)
