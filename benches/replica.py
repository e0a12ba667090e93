# ==================================================================================================
# benches/replica.py: the replica's delay against the main path
# ==================================================================================================
import os

import numpy as np

from common import BenchError, crossings, figure, main, read_wrdata, run_ngspice
from obuf import WIRE, Line, has_subckt, in_source, line_out, pwl
from rx import pad_network, pad_source

T_REF = 0.5e-9                   # the error is quoted in % of the 2 GHz period
SR_LOAD_FINS = 4                 # SMP's sample_range input (stand-in inverter, P + N fins)
FB_LOAD_FINS = 4                 # SMP's fb input (stand-in inverter)
CLK_EDGE_LOAD_FINS = 128         # the line's 32 entry gates (2 + 2 fins each)
TRIMS = {"00": (0, 0), "01": (0, 1), "10": (1, 0), "11": (1, 1)}    # (trim[1], trim[0])
# Runs and windows, in periods (edges are measured when their first crossing lies in the window)
NCYC, WINDOW = 9.4, (3.0, 8.4)          # main deck: decision edges at 5.33 T and 8.33 T
NCYC_TRIM, WINDOW_TRIM = 2.7, (2.0, 2.5)  # trim deck: in's rising edge at 2.21 T, fb's by 2.45 T
CLR_TRIM = 0.3                   # trim deck: oe_clr falls at 0.3 T, the OBUF copies open at 1.5 T


def inv_load(node, fins, tag):
    half = max(fins // 2, 1)
    return (f"Nlp{tag} l{tag} {node} vb vb pmos_lvt l=20n nfin={half}\n"
            f"Nln{tag} l{tag} {node} 0 0 nmos_lvt l=20n nfin={half}\n"
            f"Cl{tag} l{tag} 0 {WIRE}")


def tctrl_part(corner, T):
    """TCTRL on ck; sample_range is the node measured."""
    rel = 2.2 * T
    return f"""{pwl("Vrstn", "rstn", [(0, 0), (rel, 1)])}
Vretune retune 0 0
{pwl("Vtrack", "track", [(0, 0), (rel + 4.0 * T, 1)])}
Crstn rstn 0 {WIRE}
Cretune retune 0 {WIRE}
Ctrack track 0 {WIRE}
Vcks ck ckt_in 0
Xtctrl ckt_in rstn retune track clk_edge sample_range smp_en rst_dcdl rst_dff clk_sar restart vmain 0 tctrl
{inv_load("clk_edge", CLK_EDGE_LOAD_FINS, "ce")}
{inv_load("sample_range", SR_LOAD_FINS, "sr")}
Crdc rst_dcdl 0 {{7.5e-15*c_spread}}
Csen smp_en 0 {{0.3e-15*c_spread}}
Crdf rst_dff 0 {{0.3e-15*c_spread}}
Ccs clk_sar 0 {{0.3e-15*c_spread}}
Crs restart 0 {{0.3e-15*c_spread}}"""


def first_after(a, b):
    out = []
    for x in a:
        later = b[b > x]
        if not len(later):
            raise BenchError("an edge has no edge after it")
        out.append(later[0] - x)
    return np.array(out)


def last_before(a, b):
    """For each time in A, the time since the last B before it."""
    out = []
    for x in a:
        earlier = b[b < x]
        if not len(earlier):
            raise BenchError("a sample_range edge has no ck edge before it")
        out.append(x - earlier[-1])
    return np.array(out)


def trim_copy(code):
    """Replica at trim CODE on its own copy of the line's last cells, with an OBUF on that `in` as
    on dl_out; fb carries the stand-in of SMP's fb input."""
    b1, b0 = TRIMS[code]
    tag = f"t{code}"
    return f"""{line_out("lsrc", "din" + tag, "vb", tag)}
Xob{tag} din{tag} vb clr out{tag} vb 0 obuf
Cout{tag} out{tag} 0 {{20e-15*c_spread}}
Vtr1{tag} tr1{tag} 0 {{{b1}*vdd}}
Vtr0{tag} tr0{tag} 0 {{{b0}*vdd}}
Xrep{tag} din{tag} tr1{tag} tr0{tag} fb{tag} vb 0 replica
{inv_load(f"fb{tag}", FB_LOAD_FINS, "f" + tag)}"""


def tran(tstop):
    return f".option method=trap rshunt=1e9 gminsteps=0\n.tran 1p {tstop:.6g} uic"


def bench(corner):
    print(f"# in driven by {Line.setup(corner)}")
    fin = corner.param("fin_ghz", 2.0)
    T = 1e-9 / fin
    vdd = corner.vdd
    if not has_subckt(corner, "tctrl"):
        raise BenchError("tctrl is not in this bench's cells: d_sr is measured on TCTRL itself")
    tstop = NCYC * T
    data = os.path.join(corner.dir, "replica.dat")
    deck = f"""* replica bench, {fin} GHz: the main path and the replica at trim 00
{corner.includes()}
Vmain vmain 0 {{vdd}}
Vrep vrep 0 {{vdd}}
Vb vb 0 {{vdd}}
{pad_source("Vsrc", "src", T, delay=0.25 * T)}
{pad_network("src", "pad")}
Xrx pad ck vmain 0 rx
{tctrl_part(corner, T)}
{in_source("Vlsrc", "lsrc", T, delay=0.1 * T)}
{line_out("lsrc", "din", "vb")}
{pwl("Vclr", "clr", [(0, 1), (1.3 * T, 0)])}
Cclr clr 0 {WIRE}
Xobuf din vmain clr out vmain 0 obuf
Cload out 0 {{20e-15*c_spread}}
Xspine out sout vb 0 spine
Vtr1t00 tr1t00 0 0
Vtr0t00 tr0t00 0 0
Xrept00 din tr1t00 tr0t00 fbt00 vrep 0 replica
{inv_load("fbt00", FB_LOAD_FINS, "ft00")}
{tran(tstop)}
.control
run
wrdata {data} v(src) v(ck) v(sample_range) v(din) v(out) v(sout) v(fbt00) i(vrep) i(vcks)
.endc
.end
"""
    run_ngspice(corner, "replica", deck)
    names = ["src", "ck", "sr", "din", "out", "sout", "fb", "irep", "ick"]
    w = read_wrdata(data, names)
    t = w["src"][0]
    h = vdd / 2

    def X(n, e, w=w, t=t, window=WINDOW):
        x = crossings(t, w[n][1], h, e)
        return x[(x > window[0] * T) & (x < window[1] * T)]

    def X_all(n, e, w=w, t=t):
        return crossings(t, w[n][1], h, e)

    # the trim steps: the three other codes in a deck of their own (same source, same window)
    tstop_t = NCYC_TRIM * T
    data_t = os.path.join(corner.dir, "replica_trim.dat")
    deck_t = f"""* replica bench, {fin} GHz: the replica at trim 01, 10 and 11
{corner.includes()}
Vb vb 0 {{vdd}}
{in_source("Vlsrc", "lsrc", T, delay=0.1 * T)}
{pwl("Vclr", "clr", [(0, 1), (CLR_TRIM * T, 0)])}
Cclr clr 0 {WIRE}
{chr(10).join(trim_copy(code) for code in ("01", "10", "11"))}
{tran(tstop_t)}
.control
run
wrdata {data_t} v(dint01) v(fbt01) v(dint10) v(fbt10) v(dint11) v(fbt11)
.endc
.end
"""
    run_ngspice(corner, "replica_trim", deck_t)
    names_t = ["din01", "fb01", "din10", "fb10", "din11", "fb11"]
    w_t = read_wrdata(data_t, names_t)
    t_t = w_t["din01"][0]

    t_rx = first_after(X("src", "rise"), X_all("ck", "rise"))
    sr_f = X("sr", "fall")
    if not len(sr_f):
        raise BenchError("sample_range never falls in the run")
    d_sr = last_before(sr_f, X_all("ck", "rise"))
    t_ob = first_after(X("din", "rise"), X_all("out", "rise"))
    t_sp = first_after(X("out", "rise"), X_all("sout", "rise"))
    t_rep = first_after(X("din", "rise"), X_all("fb", "rise"))
    main_path = np.mean(t_rx) + np.mean(d_sr) + np.mean(t_ob) + np.mean(t_sp)
    rep = np.mean(t_rep)
    steps = {}
    for code in ("01", "10", "11"):
        a = X("din" + code, "rise", w_t, t_t, WINDOW_TRIM)
        if not len(a):
            raise BenchError(f"no rising edge at the trim {code} copy's in in the window")
        steps[code] = np.mean(first_after(a, X_all("fb" + code, "rise", w_t, t_t))) - rep
    ta = X("din", "rise")[0]
    tb = ta + 3 * T
    m = (t >= ta) & (t <= tb)
    p_rep = -np.trapezoid(w["irep"][1][m], t[m]) / (tb - ta) * vdd

    # TCTRL's ck input: the charge into it over a rising ck edge, over vdd
    c_r = X("ck", "rise")[0]
    m = (t >= c_r - 0.1 * T) & (t <= c_r + 0.4 * T)
    q = np.trapezoid(w["ick"][1][m], t[m])
    figure("tctrl_ck_load_ff", q / vdd * 1e15)
    print("# d_sr at each decision edge (ps): " + " ".join(f"{x * 1e12:.2f}" for x in d_sr))
    figure("replica_delay_ps", rep * 1e12)
    figure("main_path_ps", main_path * 1e12)
    figure("replica_error_pct", abs(rep - main_path) / T_REF * 100)
    figure("t_rx_ps", np.mean(t_rx) * 1e12)
    figure("d_sr_ps", np.mean(d_sr) * 1e12)
    figure("t_obuf_ps", np.mean(t_ob) * 1e12)
    figure("t_spine_ps", np.mean(t_sp) * 1e12)
    figure("replica_power_uw", p_rep * 1e6)
    figure("replica_trim_p1_ps", steps["01"] * 1e12)
    figure("replica_trim_m1_ps", steps["11"] * 1e12)
    figure("replica_trim_m2_ps", steps["10"] * 1e12)
    print(f"# replica minus main path: {(rep - main_path) * 1e12:+.2f} ps at {fin} GHz")


if __name__ == "__main__":
    main(bench)
