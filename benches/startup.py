# ==================================================================================================
# benches/startup.py: TCTRL and SMP together from power-up
# ==================================================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as cm  # noqa: E402
import loopdeck  # noqa: E402  (its start-up breakpoints, START)

EDGE = 15e-12
K_RELEASE = 5
TREE = 40e-12
# Without an operating point (uic), ngspice may still warn of the kit's BSIM-CMG internal nodes
# (thermal #t, drain #di) at the first step; any failure of a solution stays fatal (common.FATAL).
OP_DEVICE_NODE = r"singular matrix:\s+check nodes? n\.\S+#(t|di)\b"
# step control
CHGTOL = 1e-16     # C, below the kit's node charges, so that the truncation-error test acts
# XSPICE forces trtol 1 in a deck with A devices; xtrtol restores 2, except at ff, where 2 aborted
# (doc/failures/startup_ff_trtol.md)
XTRTOL = {"tt": 2, "ss": 2, "ff": 1}
TMAX_PS = 30.0     # caps only quiet stretches
# SMP's storage nodes for a stored 1
SMP_STATE1 = {"gl1": 1, "gl2": 0, "glf": 1, "m1": 1, "m2": 0, "mf": 1, "s1": 0, "q": 1, "sf": 0,
              "o1": 1, "o2": 0, "olf": 1, "early": 1}


def body(corner):
    fin = corner.param("fin_ghz", 2.0)
    if corner.process not in XTRTOL:
        raise cm.BenchError(f"no trtol set for process {corner.process} (benches/startup.py, XTRTOL)")
    trtol = XTRTOL[corner.process]
    T = 1e-9 / fin
    vdd, e, wire = corner.vdd, EDGE / 2, "{wire_ff*1e-15*c_spread}"
    t = lambda k: T / 2 + k * T
    t_rel = t(K_RELEASE) + T / 2
    k_step1 = K_RELEASE + 3                   # step 1
    t_dec = t(k_step1 + 2) + T / 2            # step 1's decision read
    t_end = t_dec + 0.5 * T + TREE            # past the last counted edge
    cases = [(truth, st) for truth in (1, 0) for st in (0, 1)]
    L = [f"* startup bench: {corner.name}, {fin} GHz", corner.includes(),
         ".subckt st_load a vdd vss nf=2 pf=2", "Nn y a vss vss nmos_lvt l=20n nfin={nf}",
         "Np y a vdd vdd pmos_lvt l=20n nfin={pf}", ".ends",
         f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
         f"Vck ck 0 pulse(0 {vdd} {T / 2 - e:.6e} {EDGE} {EDGE} {T / 2 - EDGE:.6e} {T:.6e})",
         f"Vrstn rstn 0 pwl(0 0 {t_rel - e:.6e} 0 {t_rel + e:.6e} {vdd})",
         "Vret retune 0 0", "Vtrk track 0 0",
         f".model st_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-15 fall_delay=1e-15)",
         f".model st_dac dac_bridge(out_low=0 out_high={vdd} t_rise={EDGE} t_fall={EDGE})",
         f"Cw_ck ck 0 {wire}", f"Cw_rstn rstn 0 {wire}", f"Cw_retune retune 0 {wire}",
         f"Cw_track track 0 {wire}"]
    ics = []
    for i, (truth, st) in enumerate(cases):
        delay = (0.7 if truth else 1.3) * T
        L += [f"Xt{i} ck rstn retune track ce{i} sr{i} se{i} rd{i} rf{i} cs{i} rs{i} vdd vss tctrl",
              f"Xs{i} fb{i} se{i} sr{i} rf{i} early{i} vdd vss smp",
              f"Xlce{i} ce{i} vdd vss st_load nf=64 pf=64",
              f"Xlrd{i} rd{i} vdd vss st_load nf=68 pf=132",
              f"Xlcs{i} cs{i} vdd vss st_load nf=2 pf=2",
              f"Xlrs{i} rs{i} vdd vss st_load nf=1 pf=1",
              f"Xlea{i} early{i} vdd vss st_load nf=1 pf=1",
              f"* fb{i}: clk_edge delayed by {delay * 1e12:.0f} ps (ideal: taken at vdd/2, rebuilt "
              "with 15 ps edges)",
              f"Aad{i} [ce{i}] [dce{i}] st_adc",
              f"Adl{i} dce{i} ddl{i} st_dly{i}",
              f"Ada{i} [ddl{i}] [fb{i}] st_dac",
              f".model st_dly{i} d_buffer(rise_delay={delay:.6e} fall_delay={delay:.6e})",
              f"Cw_fb{i} fb{i} 0 {wire}"]
        for node, v1 in SMP_STATE1.items():
            val = v1 if st else 1 - v1
            path = f"early{i}" if node == "early" else f"xs{i}.{node}"
            ics.append(f"v({path})={val * vdd:.4g}")
    for j in range(0, len(ics), 6):
        L.append(".ic " + " ".join(ics[j:j + 6]))
    dat = os.path.join(corner.dir, "startup.dat")
    vec = []
    for i in range(len(cases)):
        vec += [f"v(cs{i})", f"v(rs{i})", f"v(early{i})", f"v(rf{i})"]
    L += [*loopdeck.START, f".option method=trap rshunt=1e9 chgtol={CHGTOL:g}",
          f".tran 0.5p {t_end:.6e} 0 {TMAX_PS:g}p uic", ".control", f"set xtrtol={trtol}", "run",
          f"wrdata {dat} v(ck) " + " ".join(vec), ".endc", ".end"]
    log, secs = cm.run_ngspice(corner, "startup", "\n".join(L) + "\n", allowed=(OP_DEVICE_NODE,))
    names = ["ck"] + [f"{s}{i}" for i in range(len(cases)) for s in ("cs", "rs", "early", "rf")]
    w = cm.read_wrdata(dat, names)
    wrong = 0
    for i, (truth, st) in enumerate(cases):
        tt, cs = w[f"cs{i}"]
        ups = cm.crossings(tt, cs, vdd / 2, "rise")
        ups = ups[ups > t(3)]                       # state flops settled
        e0 = w[f"early{i}"][1][0] > vdd / 2
        rf = w[f"rf{i}"]
        rf_up = cm.crossings(*rf, vdd / 2, "rise")
        first_rf = rf_up[0] if len(rf_up) else 0.0
        reads = []
        for u in ups:
            ts = u + TREE
            rs = np.interp(ts, *w[f"rs{i}"]) > vdd / 2
            ea = np.interp(ts, *w[f"early{i}"]) > vdd / 2
            reads.append((u, rs, ea))
        first = [(u, ea) for u, rs, ea in reads if not rs]
        ok = True
        if not first:
            ok = False
            why = "no clk_sar edge with restart low"
        else:
            u, ea = first[0]
            # first decision at step 1's C3
            if abs(u - t_dec) > 0.3 * T:
                ok = False
                why = f"first clk_sar with restart low at {u * 1e9:.3f} ns, not step 1's C3"
            elif int(ea) != truth:
                ok = False
                why = f"read {int(ea)}"
            else:
                why = "right"
        wrong += 0 if ok else 1
        print(f"# case {i}: truth {truth}, SMP at power-up {st} (early at t=0: {int(e0)}); "
              f"rst_dff first rises at {first_rf * 1e12:.0f} ps; clk_sar edges (ns, restart, early): "
              + ", ".join(f"{u * 1e9:.3f} {int(rs)} {int(ea)}" for u, rs, ea in reads)
              + f"; first decision {why}")
    print(f"# ngspice {secs:.0f} s")
    cm.figure("startup_cases", len(cases))
    cm.figure("startup_wrong", wrong)


if __name__ == "__main__":
    cm.main(body)
