# ==================================================================================================
# benches/oe_runt.py: no runt pulse when oe races dl_out
# ==================================================================================================
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from common import BenchError, figure, main, read_wrdata, run_ngspice
from obuf import WIRE, Line, in_edges, in_source, line_out, pulses, pwl

FALL_OFFSETS_PS = list(range(-20, 21, 4))   # coarse, around in's fall
RISE_OFFSETS_PS = [-20, 0, 20]              # around in's rise
PERIODS_NS = [0.5, 1.0]
BISECT_STEPS = 16          # 4 ps / 2^16 = 6.1e-17 s
TMAX = 10e-12              # largest step, acting test
PARALLEL = 2               # ngspice runs at once
K_RACE = 2                 # race cycle
CLR_FALL = 0.3             # oe_clr's fall, T


def instance(tag, oe_points, T):
    return f"""{line_out("src", "in" + tag, "vb", tag)}
{pwl("Voe" + tag, "oe" + tag, oe_points)}
Coe{tag} oe{tag} 0 {WIRE}
Xob{tag} in{tag} oe{tag} clr out{tag} vb 0 obuf
Cl{tag} out{tag} 0 {{20e-15*c_spread}}
Xsp{tag} out{tag} so{tag} vb 0 spine"""


def deck(corner, T, insts, tstop, data, probes):
    return f"""* oe_runt, T = {T * 1e9:.2f} ns
{corner.includes()}
Vb vb 0 {{vdd}}
{in_source("Vsrc", "src", T)}
{pwl("Vclr", "clr", [(0, 1), (CLR_FALL * T, 0)])}
Cclr clr 0 {WIRE}
{chr(10).join(insts)}
.option method=trap rshunt=1e9 gminsteps=0 chgtol=1e-16 trtol=2
.tran {T / 500:.6g} {tstop:.6g} 0 {TMAX:.6g}
.control
run
wrdata {data} {" ".join(probes)}
.endc
.end
"""


def oe_wave(direction, t_race):
    if direction == "open":
        return [(0, 0), (t_race, 1)]
    return [(0, 1), (t_race, 0)]


def race_time(edge, off, T, d_r, d_f):
    """oe's edge time: OFF from in's rising (K T) or falling (K T + T/2) crossing."""
    return K_RACE * T + (d_r if edge == "rise" else T / 2 + d_f) + off


def t_stop(T, d_r):
    """Past the whole pulse of cycle K + 3 (a late opening's first, a late closing's absent one)."""
    return (K_RACE + 3.8) * T + d_r


def early(direction, t, v, vdd, T, d_r):
    """True when the first flop took the new oe at the race edge (the gate moves a cycle early)."""
    k = K_RACE
    ps = pulses(t, v, vdd, t_from=(k + 1.6) * T + d_r, t_to=(k + 2.4) * T + d_r)
    has = any(p[2] > vdd / 2 for p in ps)
    # open: a pulse at cycle k+2 means oe was taken at the race edge; close: no pulse then
    return has if direction == "open" else not has


def check(direction, t, v, vdd, T, d_r):
    """The case's pulses at the spine output as (width % of T, peak % of vdd), and its faults."""
    ps = pulses(t, v, vdd, t_from=1.5 * T)
    seen, fault = [], []
    for start, width, peak in ps:
        seen.append((width / T * 100, peak / vdd * 100))
        if width < 0.45 * T or peak < 0.9 * vdd:
            fault.append(f"pulse at {start * 1e12:.1f} ps: {width / T * 100:.1f} % "
                         f"of T, peak {peak / vdd * 100:.1f} % of vdd")
    late = [p for p in ps if p[0] > (K_RACE + 2.5) * T + d_r]
    if direction == "open" and not late:
        fault.append("the gate never opened")
    if direction == "close" and late:
        fault.append("the gate never closed")
    if direction == "close" and not ps:
        fault.append("no pulse before closing")
    return seen, fault


def run_case(corner, T, direction, t_oe, name, d_r):
    """One case in its own deck: the spine output's (t, v)."""
    data = os.path.join(corner.dir, name + ".dat")
    d = deck(corner, T, [instance("b", oe_wave(direction, t_oe), T)], t_stop(T, d_r), data,
             ["v(sob)"])
    run_ngspice(corner, name, d)
    return read_wrdata(data, ["so"])["so"]


def coarse(corner, T, direction, d_r, d_f):
    """The coarse cases: (cases, the flip bracket (lo, hi) in oe time)."""
    name = f"coarse_{int(T * 1e12)}_{direction}"
    cases, falls = [], []
    for edge, offsets in (("fall", FALL_OFFSETS_PS), ("rise", RISE_OFFSETS_PS)):
        for off in offsets:
            t, v = run_case(corner, T, direction, race_time(edge, off * 1e-12, T, d_r, d_f),
                            name, d_r)
            cases.append((f"{edge} {off:+d} ps",) + check(direction, t, v, corner.vdd, T, d_r))
            if edge == "fall":
                falls.append((off, early(direction, t, v, corner.vdd, T, d_r)))
    flags = [e for _, e in falls]
    flips = [i for i in range(len(flags) - 1) if flags[i] != flags[i + 1]]
    if len(flips) != 1 or not flags[0]:
        raise BenchError(f"T {T * 1e9} ns {direction}: the coarse cases do not bracket one flip "
                         "of the first flop (taken at the race edge, by offset: "
                         + ", ".join(f"{o:+d} ps {int(e)}" for o, e in falls) + ")")
    i = flips[0]
    return cases, (race_time("fall", falls[i][0] * 1e-12, T, d_r, d_f),
                   race_time("fall", falls[i + 1][0] * 1e-12, T, d_r, d_f))


def bisect(corner, T, direction, d_r, d_f, lo, hi):
    """Halve the bracket; every step a whole case. Returns (cases, flip time)."""
    name = f"bisect_{int(T * 1e12)}_{direction}"
    t0 = race_time("fall", 0.0, T, d_r, d_f)
    cases = []
    for step in range(BISECT_STEPS):
        mid = 0.5 * (lo + hi)
        t, v = run_case(corner, T, direction, mid, name, d_r)
        label = ("metastable" if step == BISECT_STEPS - 1 else f"bisection {step + 1}")
        cases.append((f"{label}, {(mid - t0) * 1e12:+.5f} ps",)
                     + check(direction, t, v, corner.vdd, T, d_r))
        if early(direction, t, v, corner.vdd, T, d_r):
            lo = mid
        else:
            hi = mid
    return cases, 0.5 * (lo + hi)


def bench(corner):
    print(f"# in driven by {Line.setup(corner)}")
    vdd = corner.vdd
    combos = [(Tns * 1e-9, direction) for Tns in PERIODS_NS for direction in ("open", "close")]
    edges = {T: in_edges(corner, T) for T in sorted({c[0] for c in combos})}

    def one(c):
        T, direction = c
        d_r, d_f = edges[T]
        cases, (lo, hi) = coarse(corner, T, direction, d_r, d_f)
        more, t_flip = bisect(corner, T, direction, d_r, d_f, lo, hi)
        return cases + more, t_flip - race_time("fall", 0.0, T, d_r, d_f)
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(one, combos))
    worst_w, worst_h = np.inf, np.inf
    n = bad = 0
    for (T, direction), (cases, flip) in zip(combos, results):
        print(f"# T {T * 1e9:.1f} ns {direction}: the first flop flips with oe "
              f"{flip * 1e12:+.4f} ps from in's falling edge")
        for label, seen, fault in cases:
            n += 1
            for width, peak in seen:
                worst_w = min(worst_w, width)
                worst_h = min(worst_h, peak)
            if fault:
                bad += 1
                print(f"# runt: T {T * 1e9:.1f} ns {direction} {label}: " + "; ".join(fault))
    if not np.isfinite(worst_w):
        raise BenchError("no pulse at the spine output in any case")
    figure("min_pulse_pct", worst_w)
    figure("min_high_pct", worst_h)
    figure("oe_runt_cases", n)
    figure("oe_runt_bad", bad)


if __name__ == "__main__":
    main(bench)
