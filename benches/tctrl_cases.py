# ==================================================================================================
# benches/tctrl_cases.py: TCTRL's retune corner cases and a stopped clock
# ==================================================================================================
import os

import numpy as np

import common as cm
from tctrl import (CHGTOL, EDGE, LOGIC, OUTS, TMAX_PS, TRTOL, check, expected, load_instances,
                   load_subckt)

STATES = {(0, 0, 0): "C1", (0, 0, 1): "C2", (0, 1, 0): "C3",
          (1, 0, 0): "H1", (1, 0, 1): "H2", (1, 1, 0): "F"}
STOP_NS = 1000.0       # ck held high
STOP_SETTLE = 2        # cycles after the stop, fine steps
META_STEPS = 11        # halvings of 40 ps
STOP_TMAX_PS = 100.0   # largest step while stopped
STOP_SEG = 25e-9       # stop segment length


# ---- cycle reference ----

def next_state(s, st, rt2, run):
    """TCTRL's R_D, a_D, b_D (doc/tctrl_smp.md, "State")."""
    r, a, b = s
    return (int(not run or st or (r and (not a or rt2))),
            int(not run or (not st and not a and b) or (r and a and rt2)),
            int(run and not st and not a and not b))


def reference(rstn, retune, track, n, s0=(1, 1, 0), hist=(0, 0, 0, 0)):
    """Cycle kinds and modes from the inputs taken at rising ck 0 .. n-1.
    hist = (rs1, rs2, rt1, rt2) before cycle 0."""
    rs1, rs2, rt1, rt2 = hist
    s, kinds, mode = s0, {}, {}
    for k in range(n):
        rs2, rs1 = rs1, rstn[k]
        rt2, rt1 = rt1, retune[k]
        run, st = rs2, int(rt1 and not rt2)
        if s not in STATES:
            raise cm.BenchError(f"reference: state {s} in cycle {k}")
        kinds[k] = "RST" if not run else STATES[s]
        mode[k] = "trk" if track[k] else "acq"
        s = next_state(s, st, rt2, run)
    return kinds, mode


def sampled(spans, n, T, t0=0.0):
    """Level high over each (on, off), as taken at the rising ck t0 + T/2 + kT."""
    t = t0 + T / 2 + np.arange(n) * T
    return [int(any(on < x < (np.inf if off is None else off) for on, off in spans)) for x in t]


def case_expected(kinds, mode, track_spans, n, T):
    """The tctrl bench's expected levels; H1 after a flush is launched by the flush's clk_sar,
    as H1 after a C3 by the C3's."""
    spans = [(on, np.inf if off is None else off) for on, off in track_spans]
    exp = expected(kinds, mode, {"track": spans, "n_cycles": n}, T)
    for k in range(1, n):
        if kinds[k] == "H1" and kinds[k - 1] == "F":
            exp["clk_edge"][k] = (1, exp["clk_edge"][k][1])
    return exp


# ---- deck ----

def pwl_levels(spans, vdd, high_at_0=False):
    e = EDGE / 2
    pts = [f"0 {vdd if high_at_0 else 0}"]
    for on, off in spans:
        if on > 0:
            pts += [f"{on - e:.6e} 0", f"{on + e:.6e} {vdd}"]
        if off is not None:
            pts += [f"{off - e:.6e} {vdd}", f"{off + e:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def deck(corner, title, sources, t_end, data, tmax_ps=TMAX_PS, ic="", save_nodes=None):
    vdd = corner.vdd
    wire = "{wire_ff*1e-15*c_spread}"
    # ngspice lower-cases wrnodev's argument: the file is named relative to the run folder,
    # ngspice's working directory, so a run folder with capitals in its path still works
    nodes = f"wrnodev {os.path.basename(save_nodes)}\n" if save_nodes else ""
    return f"""* tctrl_cases {title}: {corner.name}
{corner.includes()}
{load_subckt(wire)}Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Vss vss 0 0
{sources}
Cw_ck ck 0 {wire}
Cw_rstn rstn 0 {wire}
Cw_retune retune 0 {wire}
Cw_track track 0 {wire}
Xdut ck rstn retune track clk_edge sample_range smp_en rst_dcdl rst_dff clk_sar restart vdd vss tctrl
{load_instances('vss')}{ic}
.option method=trap rshunt=1e9 chgtol={CHGTOL:g} trtol={TRTOL:g}
.tran 1p {t_end:.6e} 0 {tmax_ps:g}p
.control
run
wrdata {data} v(ck) {' '.join('v(' + o + ')' for o in OUTS)}
{nodes}.endc
.end
"""


def ck_source(vdd, T, t_first_rise=None, high_until=None):
    """ck: RX-like edges, rising at T/2 + kT; held high from 0 to high_until when given."""
    e = EDGE / 2
    if high_until is None:
        return f"Vck ck 0 pulse(0 {vdd} {T / 2 - e:.6e} {EDGE} {EDGE} {T / 2 - EDGE:.6e} {T:.6e})"
    # high until high_until, then the grid
    return (f"Vck ck 0 pulse({vdd} 0 {high_until - e:.6e} {EDGE} {EDGE} {T / 2 - EDGE:.6e} "
            f"{T:.6e})")


def run_case(corner, name, T, n, rstn_spans, retune_spans, track_spans, t_from):
    """One case from reset: the reference, the run, the check. Returns (errors, notes)."""
    vdd = corner.vdd
    kinds, mode = reference(sampled(rstn_spans, n, T), sampled(retune_spans, n, T),
                            sampled(track_spans, n, T), n)
    kinds[n] = "END"
    exp = case_expected(kinds, mode, track_spans, n, T)
    t_end = T / 2 + n * T
    data = os.path.join(corner.dir, f"{name}.dat")
    src = "\n".join([ck_source(vdd, T),
                     f"Vrstn rstn 0 {pwl_levels(rstn_spans, vdd)}",
                     f"Vret retune 0 {pwl_levels(retune_spans, vdd)}",
                     f"Vtrk track 0 {pwl_levels(track_spans, vdd)}"])
    cm.run_ngspice(corner, name, deck(corner, name, src, t_end, data))
    w = cm.read_wrdata(data, ["ck"] + OUTS)
    errors, notes, _ = check(w, exp, T, vdd, t_from)
    seq = " ".join(kinds[k] for k in range(n))
    print(f"# {name}: {errors} protocol errors; cycles {seq}")
    for _, x in notes[:12]:
        print(f"#   {x}")
    return errors


# ---- cases ----

def case_short(corner, T):
    """A 2-cycle level rising in C2, then a 1-cycle level rising in C1 of the step 1 after it."""
    t = lambda k, p: T / 2 + k * T + p * T
    retune = [(t(5, 0.55), t(7, 0.55)), (t(16, 0.55), t(17, 0.55))]
    return run_case(corner, "short", T, 25, [(t(1, 0.5), None)], retune, [], t(2, 0.5))


def case_held_release(corner, T):
    """retune high from reset (cycle 1) to 3 cycles after the release flush."""
    t = lambda k, p: T / 2 + k * T + p * T
    return run_case(corner, "held_release", T, 16, [(t(3, 0.5), None)],
                    [(t(1, 0.55), t(8, 0.55))], [], t(2, 0.5))


def case_refall(corner, T):
    """A level held in the flush falls and rises again one cycle later (in the held flush), then
    a level that rises again two cycles after its fall (in the last flush)."""
    t = lambda k, p: T / 2 + k * T + p * T
    retune = [(t(5, 0.55), t(11, 0.55)), (t(12, 0.55), t(15, 0.55)),
              (t(19, 0.55), t(25, 0.55)), (t(27, 0.55), t(30, 0.55))]
    return run_case(corner, "refall", T, 37, [(t(1, 0.5), None)], retune, [], t(2, 0.5))


def case_clock_stop(corner, T):
    """ck stopped high for 1 us while tracking, then the one-shot restart."""
    vdd, h = corner.vdd, corner.vdd / 2
    t = lambda k, p: T / 2 + k * T + p * T
    k_stop = 8                                    # C2 of the first tracking step
    rstn = [(t(1, 0.5), None)]
    track = [(t(6, 0.5 + LOGIC), None)]
    n_a = k_stop + STOP_SETTLE
    # A: ck stops high at the rising ck of k_stop
    e = EDGE / 2
    pts = ["0 0"]
    for k in range(k_stop + 1):
        pts += [f"{t(k, 0) - e:.6e} 0", f"{t(k, 0) + e:.6e} {vdd}"]
        if k < k_stop:
            pts += [f"{t(k, 0.5) - e:.6e} {vdd}", f"{t(k, 0.5) + e:.6e} 0"]
    src_a = "\n".join([f"Vck ck 0 pwl({' '.join(pts)})",
                       f"Vrstn rstn 0 {pwl_levels(rstn, vdd)}", "Vret retune 0 0",
                       f"Vtrk track 0 {pwl_levels(track, vdd)}"])
    t_a = t(n_a, 0)
    nodes_a = os.path.join(corner.dir, "stop_a.ic")
    data_a = os.path.join(corner.dir, "stop_a.dat")
    cm.run_ngspice(corner, "stop_a", deck(corner, "stop A", src_a, t_a, data_a,
                                          save_nodes=nodes_a))
    # cycles before the stop
    kinds, mode = reference(sampled(rstn, k_stop, T), [0] * k_stop, sampled(track, k_stop, T),
                            k_stop)
    kinds[k_stop] = "END"
    exp = case_expected(kinds, mode, track, k_stop, T)
    w_a = cm.read_wrdata(data_a, ["ck"] + OUTS)
    keep = w_a["ck"][0] < t(k_stop, 0.3)
    w_a = {o: (tv[keep], v[keep]) for o, (tv, v) in w_a.items()}
    err_a, notes_a, _ = check(w_a, exp, T, vdd, t(2, 0.5))
    print(f"# clock stop, before the stop: {err_a} protocol errors; cycles "
          + " ".join(kinds[k] for k in range(k_stop)))
    for _, x in notes_a[:12]:
        print(f"#   {x}")

    # B: the rest of the stop in segments. A segment that aborts at the long step (a drifting node
    # regenerates from a slow start) is run again at the bench's own largest step.
    stop_left = STOP_NS * 1e-9 - (t_a - t(k_stop, 0)) - T
    n_seg = int(np.ceil(stop_left / STOP_SEG))
    src_b = "\n".join([f"Vck ck 0 {vdd}", f"Vrstn rstn 0 {vdd}", "Vret retune 0 0",
                       f"Vtrk track 0 {vdd}"])
    nodes_b = nodes_a
    for i in range(n_seg):
        seg = min(STOP_SEG, stop_left - i * STOP_SEG)
        nxt = os.path.join(corner.dir, f"stop_b{i}.ic")
        data_b = os.path.join(corner.dir, f"stop_b{i}.dat")
        text = deck(corner, f"stop B{i}", src_b, seg, data_b, tmax_ps=STOP_TMAX_PS,
                    ic=ic_lines(nodes_b), save_nodes=nxt)
        try:
            cm.run_ngspice(corner, f"stop_b{i}", text)
        except cm.BenchError as err:
            if "too small" not in str(err).lower():
                raise
            log = open(os.path.join(corner.dir, f"stop_b{i}.log"), errors="replace").read()
            iters = cm.iterations_from_log(log)
            if iters is None:
                raise
            cm.LEDGER.add(iters * cm.count_n_devices(text, corner.dir), 0.0)  # counted too
            print(f"# clock stop: segment {i} aborted at {STOP_TMAX_PS:g} ps steps; run again at "
                  f"{TMAX_PS:g} ps")
            cm.run_ngspice(corner, f"stop_b{i}s", deck(corner, f"stop B{i}", src_b, seg, data_b,
                                                       ic=ic_lines(nodes_b), save_nodes=nxt))
        nodes_b = nxt

    # C and D: the return
    n_c = 9
    ck_c = ck_source(vdd, T, high_until=T)
    c_src = lambda ret, trk: "\n".join([ck_c, f"Vrstn rstn 0 {vdd}",
                                        f"Vret retune 0 {pwl_levels(ret, vdd)}",
                                        f"Vtrk track 0 {pwl_levels(trk, vdd, high_at_0=True)}"])
    data_c = os.path.join(corner.dir, "stop_c.dat")
    cm.run_ngspice(corner, "stop_c", deck(corner, "stop C", c_src([], [(0, None)]), t(n_c, 0),
                                          data_c, ic=ic_lines(nodes_b)))
    w_c = cm.read_wrdata(data_c, ["ck"] + OUTS)
    ckf = cm.crossings(*w_c["ck"], h, "fall")
    cs = cm.crossings(*w_c["clk_sar"], h, "rise")
    rs = w_c["restart"]
    errors, ks = 0, []
    for x in cs:
        f = ckf[ckf <= x]
        if not len(f) or x - f[-1] > 60e-12:
            errors += 1
            print(f"# clock stop: clk_sar rises at {x * 1e9:.4f} ns, not within 60 ps of a falling ck")
            continue
        ks.append(int(round((f[-1] - T) / T)))     # its cycle
    if len(ks) < 2 or ks[0] > 3:
        errors += 1
        print(f"# clock stop: clk_sar edges after the return in cycles {ks}: the restart is not taken")
        return errors + err_a, None
    k1, kc = ks[0], ks[1]
    k1_kind = "F" if np.interp(t(k1, 0.45), *rs) > h else "C3"
    kc_kind = "F" if np.interp(t(kc, 0.45), *rs) > h else "C3"
    print(f"# clock stop: first clk_sar after the return in cycle {k1} ({k1_kind}), second in "
          f"cycle {kc} ({kc_kind})")

    # the one-shot from the second clk_sar edge; track falls after the flush's clk_sar. The
    # reference starts at k1 in the state its clk_sar edge shows (C3, or F with restart high)
    on = t(kc, 0.5 + LOGIC)
    n_d = kc + 14
    s0 = (1, 1, 0) if k1_kind == "F" else (0, 1, 0)

    def ref_from_k1(ret, trk):
        m = n_d - k1
        kk, mm = reference([1] * m, sampled(ret, n_d, T)[k1:], sampled(trk, n_d, T)[k1:], m,
                           s0=s0, hist=(1, 1, 0, 0))
        kinds = {k + k1: v for k, v in kk.items()}
        mode = {k + k1: v for k, v in mm.items()}
        for k in range(k1):
            kinds[k], mode[k] = "RST", "trk"
        kinds[k1 - 1] = "C2" if k1_kind == "C3" else "H2"
        kinds[n_d] = "END"
        return kinds, mode
    ret, trk = [(on, on + 4 * T)], [(0, None)]
    for _ in range(2):
        kinds, mode = ref_from_k1(ret, trk)
        f0 = min([k for k in range(kc + 1, n_d) if kinds[k] == "F"] or [n_d])
        ret, trk = [(on, t(f0, 0.5 + LOGIC))], [(0, t(f0, 0.5 + LOGIC))]
    kinds, mode = ref_from_k1(ret, trk)
    exp = case_expected(kinds, mode, trk, n_d, T)
    data_d = os.path.join(corner.dir, "stop_d.dat")
    cm.run_ngspice(corner, "stop_d", deck(corner, "stop D", c_src(ret, trk), t(n_d, 0), data_d,
                                          ic=ic_lines(nodes_b)))
    w_d = cm.read_wrdata(data_d, ["ck"] + OUTS)
    err_d, notes_d, _ = check(w_d, exp, T, vdd, t(k1, 0.5))
    # before k1 (the state the stop left resolving): no runt on any output once it has reached
    # a rail (a level the stop left between the rails settles without counting as a runt)
    for o in OUTS:
        tv, v = w_d[o]
        at_rail = (tv >= T) & ((v < 0.1 * vdd) | (v > 0.9 * vdd))
        if not at_rail.any():
            err_d += 1
            notes_d.append((None, f"{o}: never at a rail after the return"))
            continue
        sel = (tv >= tv[at_rail][0]) & (tv <= t(k1, 0.5))
        n50 = len(cm.crossings(tv[sel], v[sel], h, "both"))
        for f in (0.25, 0.75):
            if len(cm.crossings(tv[sel], v[sel], f * vdd, "both")) != n50:
                err_d += 1
                notes_d.append((None, f"{o}: a runt between the return and cycle {k1}"))
    levels = " ".join(f"{o} {np.interp(T - 0.1 * T, *w_d[o]):.3f}" for o in OUTS)
    print(f"# clock stop: outputs at the end of the stop (V): {levels}")
    print(f"# clock stop, after the return from cycle {k1}: {err_d} protocol errors; cycles "
          + " ".join(kinds[k] for k in range(k1, n_d)))
    for _, x in notes_d[:12]:
        print(f"#   {x}")
    # flush and step 1
    fl = [k for k in range(kc, n_d) if kinds[k] == "F"]
    s1 = [k for k in range(kc, n_d) if kinds[k] == "C1" and kinds[k - 1] == "F"]
    if len(fl) != 3 or not s1:
        errors += 1
        print(f"# clock stop: flush cycles {fl}, step 1 at {s1}: not the one-shot's restart")
    return errors + err_a + err_d, (k1, kc)


def case_meta(corner, T):
    """A retune rise bisected onto rt1's sampling edge, checked against both outcomes."""
    vdd, h = corner.vdd, corner.vdd / 2
    t = lambda k, p: T / 2 + k * T + p * T
    rstn = [(t(1, 0.5), None)]
    t_save = t(4, 0.75)                           # low half of C1
    nodes = os.path.join(corner.dir, "meta0.ic")
    src0 = "\n".join([ck_source(vdd, T), f"Vrstn rstn 0 {pwl_levels(rstn, vdd)}",
                      "Vret retune 0 0", "Vtrk track 0 0"])
    cm.run_ngspice(corner, "meta0", deck(corner, "meta start", src0, t_save,
                                         os.path.join(corner.dir, "meta0.dat"),
                                         save_nodes=nodes))
    ic = ic_lines(nodes)
    # continuation time u = t - t_save; the bench's grid is u + SHIFT (cycle k rises at T/2 + kT,
    # cycle 0 the C1 before the save, cycle 1 the C2 whose rising ck samples the rise)
    shift = T / 2 + T - 0.25 * T
    e = EDGE / 2
    ck = (f"Vck ck 0 pulse(0 {vdd} {0.25 * T - e:.6e} {EDGE} {EDGE} {T / 2 - EDGE:.6e} "
          f"{T:.6e})")

    def cont(name, x, u_end, extra=""):
        on = 0.25 * T + x
        src = "\n".join([ck, f"Vrstn rstn 0 {vdd}",
                         f"Vret retune 0 {pwl_levels([(on, on + 3.5 * T)], vdd)}",
                         "Vtrk track 0 0"])
        data = os.path.join(corner.dir, f"{name}.dat")
        text = deck(corner, name, src, u_end, data, ic=ic)
        if extra:
            text = text.replace(f"wrdata {data} v(ck)", f"wrdata {data} v(ck) {extra}")
        cm.run_ngspice(corner, name, text)
        return data

    def taken(x, i):
        data = cont(f"meta_b{i}", x, 0.7 * T, "v(xdut.rt1_s2)")
        w = cm.read_wrdata(data, ["ck", "rt1"] + OUTS)
        return w["rt1"][1][-1] > h
    lo, hi = -20e-12, 20e-12
    if not taken(lo, 0) or taken(hi, 1):
        print("# metastable sample: rt1 does not take the rise 20 ps before ck, or takes it 20 ps "
              "after: no flip point")
        return 1
    for i in range(META_STEPS):
        mid = (lo + hi) / 2
        if taken(mid, i + 2):
            lo = mid
        else:
            hi = mid
    x = (lo + hi) / 2
    n = 12
    data = cont("meta", x, t(n, 0) - shift, "v(xdut.rt1_s2)")
    w = cm.read_wrdata(data, ["ck", "rt1"] + OUTS)
    w = {o: (tv + shift, v) for o, (tv, v) in w.items()}
    ckr = cm.crossings(*w["ck"], h, "rise")
    rt1_r = cm.crossings(*w["rt1"], h, "rise")
    res = rt1_r[0] - ckr[ckr < rt1_r[0]][-1] if len(rt1_r) else np.nan
    best = None
    for j, label in ((1, "taken at the C2"), (2, "taken a cycle later")):
        ret = [0] * n
        for k in range(j, 5):
            ret[k] = 1
        kk, mm = reference([1] * (n - 1), ret[1:], [0] * (n - 1), n - 1, s0=(0, 0, 1),
                           hist=(1, 1, 0, 0))
        kinds = {k + 1: v for k, v in kk.items()}
        mode = {k + 1: v for k, v in mm.items()}
        kinds[0], mode[0], kinds[n] = "C1", "acq", "END"
        exp = case_expected(kinds, mode, [], n, T)
        err, notes, _ = check(w, exp, T, vdd, t(0, 0.8))
        print(f"# metastable sample, {label}: {err} protocol errors; cycles "
              + " ".join(kinds[k] for k in range(n)))
        if best is None or err < best:
            best = err
    print(f"# metastable sample: the rise {x * 1e15:+.0f} fs from ck (flip point within "
          f"{(hi - lo) * 1e15:.0f} fs); rt1 crosses vdd/2 {res * 1e12:.1f} ps after ck")
    return best


def ic_lines(path):
    """The .ic lines of a wrnodev file, the source-driven nodes left out."""
    skip = {"vdd", "vdl", "vss", "ck", "rstn", "retune", "track"}
    out = []
    for ln in open(path):
        ln = ln.strip()
        if not ln.lower().startswith(".ic v("):
            continue
        node = ln[6:ln.index(")")].lower()
        if node not in skip:
            out.append(ln)
    if len(out) < 50:
        raise cm.BenchError(f"{path}: {len(out)} node voltages")
    return "\n".join(out)


def body(corner):
    fin = corner.param("fin_ghz", 2.0)
    T = 1e-9 / fin
    errs = {"short": case_short(corner, T),
            "held_release": case_held_release(corner, T),
            "refall": case_refall(corner, T),
            "meta": case_meta(corner, T)}
    stop, _ = case_clock_stop(corner, T)
    for k, v in errs.items():
        cm.figure(f"{k}_errors", v)
    cm.figure("retune_case_errors", sum(errs.values()))
    cm.figure("clock_stop_errors", stop)


if __name__ == "__main__":
    cm.main(body)
