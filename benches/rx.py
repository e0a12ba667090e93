# ==================================================================================================
# benches/rx.py: the pad clock receiver
# ==================================================================================================
import os

import numpy as np

from common import BenchError, crossings, figure, main, read_wrdata, run_ngspice

# TCTRL's ck input, as gate fins (P plus N) hung on ck: 60 fins take 3.49 / 3.11 / 4.09 fF over a
# rising ck edge (ck_load_ff, tt / ss / ff), where the replica bench measures TCTRL itself at 3.45 /
# 3.12 / 3.98 fF (tctrl_ck_load_ff); the former 40 fins took 2.33 / 2.07 / 2.72 fF.
TCTRL_CK_FINS = 60
SRC_EDGE_PS = 15.0      # the ideal source's 0-100 % edge
CYCLES = 8              # simulated input cycles; the last four are measured


def pad_source(name, node, T, vdd="{vdd}", delay=0.0):
    """The ideal pad source: 0 to vdd, SRC_EDGE_PS linear edges, 50 % duty, first rise at DELAY."""
    tr = SRC_EDGE_PS * 1e-12
    return (f"{name} {node} 0 pulse(0 {vdd} {delay:.6g} {tr:.6g} {tr:.6g} "
            f"{T / 2 - tr:.6g} {T:.6g})")


def pad_network(src, pad, tag=""):
    """Rs and Cpad with their spreads; the pad net's wire load (the bench drives it)."""
    return (f"Rs{tag} {src} {pad} {{50*r_spread}}\n"
            f"Cpad{tag} {pad} 0 {{30e-15*c_spread + wire_ff*1e-15*c_spread}}")


def ck_load(node, supply, tag=""):
    """TCTRL's ck input stand-in: an inverter with TCTRL_CK_FINS gate fins and a wired output."""
    half = TCTRL_CK_FINS // 2
    return (f"Nckp{tag} ckl{tag} {node} {supply} {supply} pmos_lvt l=20n nfin={half}\n"
            f"Nckn{tag} ckl{tag} {node} 0 0 nmos_lvt l=20n nfin={half}\n"
            f"Cckl{tag} ckl{tag} 0 {{wire_ff*1e-15*c_spread}}")


def slew(t, v, vdd, t_from):
    """20-80 % rise and 80-20 % fall times of the first edges after t_from."""
    r20 = crossings(t, v, 0.2 * vdd, "rise"); r80 = crossings(t, v, 0.8 * vdd, "rise")
    f80 = crossings(t, v, 0.8 * vdd, "fall"); f20 = crossings(t, v, 0.2 * vdd, "fall")
    r20 = r20[r20 > t_from]; f80 = f80[f80 > t_from]
    if not len(r20) or not len(f80):
        raise BenchError("no edge at ck to measure its slew")
    r80 = r80[r80 > r20[0]]; f20 = f20[f20 > f80[0]]
    if not len(r80) or not len(f20):
        raise BenchError("ck never completes an edge")
    return r80[0] - r20[0], f20[0] - f80[0]


def follow(a, b):
    """For each time in A, the delay to the first time in B after it."""
    out = []
    for x in a:
        later = b[b > x]
        if not len(later):
            raise BenchError("an input edge has no output edge after it")
        out.append(later[0] - x)
    return np.array(out)


def bench(corner):
    fin = corner.param("fin_ghz", 2.0)
    T = 1e-9 / fin
    vdd = corner.vdd
    t0 = 2 * T                        # settled by then; first source rise at 0.2 T
    tstop = CYCLES * T + 0.2 * T
    data = os.path.join(corner.dir, "rx.dat")
    # No rshunt: RX and the ck load are static inverters, every node driven in every state, and
    # the operating point solves at ff (-40 C) by source stepping (doc/failures/cell_dc_paths.md).
    deck = f"""* rx bench, {fin} GHz
{corner.includes()}
Vrx vrx 0 {{vdd}}
Vb vb 0 {{vdd}}
{pad_source("Vsrc", "src", T, delay=0.2 * T)}
{pad_network("src", "pad")}
Vpin pad padin 0
Xrx padin ck vrx 0 rx
Vckl ck ckld 0
{ck_load("ckld", "vb")}
.option method=trap gminsteps=0
.tran 1p {tstop:.6g}
.control
run
wrdata {data} v(src) v(ck) i(vrx) i(vpin) i(vckl)
.endc
.end
"""
    run_ngspice(corner, "rx", deck)
    w = read_wrdata(data, ["src", "ck", "irx", "ipin", "ickl"])
    t, vsrc = w["src"]
    _, vck = w["ck"]
    h = vdd / 2
    s_r = crossings(t, vsrc, h, "rise"); s_f = crossings(t, vsrc, h, "fall")
    c_r = crossings(t, vck, h, "rise"); c_f = crossings(t, vck, h, "fall")
    s_r = s_r[(s_r > t0) & (s_r < tstop - T)]
    s_f = s_f[(s_f > t0) & (s_f < tstop - T)]
    if len(s_r) < 3 or len(s_f) < 3:
        raise BenchError("too few source edges in the measured window")
    d_r = follow(s_r, c_r)
    d_f = follow(s_f, c_f)
    # duty: ck high from each rising crossing to the next falling crossing, over T
    highs = follow(c_r[(c_r > t0) & (c_r < tstop - T)], c_f)
    tr_, tf_ = slew(t, vck, vdd, t0)
    # power over whole cycles from the first measured source rise
    ta, tb = s_r[0], s_r[0] + 3 * T
    m = (t >= ta) & (t <= tb)
    p_rx = -np.trapezoid(w["irx"][1][m], t[m]) / (tb - ta) * vdd
    # pad loading: charge into RX's input over a rising pad edge (the half period after it)
    qa, qb = s_r[0] - 0.1 * T, s_r[0] + 0.4 * T
    m = (t >= qa) & (t <= qb)
    q = np.trapezoid(w["ipin"][1][m], t[m])
    # the ck load stand-in: its charge over a rising ck edge over vdd, as the replica bench
    # measures TCTRL's own ck input
    ca = c_r[c_r > t0][0]
    m = (t >= ca - 0.1 * T) & (t <= ca + 0.4 * T)
    q_ck = np.trapezoid(w["ickl"][1][m], t[m])
    figure("rx_delay_ps", np.mean(d_r) * 1e12)
    figure("rx_delay_fall_ps", np.mean(d_f) * 1e12)
    figure("rx_slew_ps", max(tr_, tf_) * 1e12)
    figure("rx_power_uw", p_rx * 1e6)
    figure("rx_duty_pct", np.mean(highs) / T * 100)
    figure("rx_pad_load_ff", q / vdd * 1e15)
    figure("ck_load_ff", q_ck / vdd * 1e15)
    print(f"# fin {fin} GHz; ck rise {tr_ * 1e12:.2f} ps, fall {tf_ * 1e12:.2f} ps (20-80 %); "
          f"TCTRL ck load stand-in {TCTRL_CK_FINS} gate fins")


if __name__ == "__main__":
    main(bench)
