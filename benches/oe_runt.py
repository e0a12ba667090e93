"""Bench `oe_runt` (design review R2): no runt pulse at the spine when `oe` races `dl_out`.

OBUF and the spine stand-in, at the corner given (the review names ss), `in` driven as in the
obuf bench (the line's last two cells). `oe` moves -20 to +20 ps in 2 ps steps around each edge of `in`:
the falling edge (the one OBUF's retiming flops sample: the real race) and the rising edge (the
one an un-retimed gate would race), opening (oe rising) and closing (oe falling), at T = 0.5 ns
and 1 ns: 21 x 2 x 2 x 2 = 168 cases, each an OBUF with its own line drive, 43 to a deck.
A bisection then finds, for each period and direction, the `oe` time at which the first flop's
decision flips (to 1e-16 s), and that metastable case joins its deck.

Every pulse at the spine's output in a case is checked: width at vdd/2 >= 0.45 T and peak >=
0.9 vdd. Each case must also really open (pulses after) or close (none at the end). Figures:
  min_pulse_pct   narrowest pulse at the spine output, in % of T (>= 45 wanted)
  min_high_pct    lowest pulse peak, in % of vdd (>= 90 wanted)
  oe_runt_cases   cases run (168 + 4 metastable)
  oe_runt_bad     cases with a runt or a gate that did not open or close (0 wanted)
"""
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from common import BenchError, crossings, figure, main, read_wrdata, run_ngspice
from obuf import WIRE, Line, in_edges, in_source, line_out, pulses, pwl

OFFSETS_PS = list(range(-20, 21, 2))
PERIODS_NS = [0.5, 1.0]
BISECT_STEPS = 19          # 40 ps / 2^19 < 1e-16 s
STEP_PER_T = 500           # time steps a period at most (1 ps at 0.5 ns, 2 ps at 1 ns)
PARALLEL = 2               # ngspice runs at once (the machine share allows two)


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
{pwl("Vclr", "clr", [(0, 1), (1.3 * T, 0)])}
Cclr clr 0 {WIRE}
{chr(10).join(insts)}
.option method=trap rshunt=1e9 gminsteps=0
.tran {T / STEP_PER_T:.6g} {tstop:.6g}
.control
run
wrdata {data} {" ".join(probes)}
.endc
.end
"""


def oe_wave(direction, t_race, T):
    if direction == "open":
        return [(0, 0), (t_race, 1)]
    return [(0, 1), (t_race, 0)]


K_RACE = 3                 # the race is at cycle 3 (rise 3 T, fall 3.5 T); the gate opens at 2.5 T


def race_time(direction, edge, off, T, d_r, d_f):
    """oe's edge time: OFF from in's rising (3 T) or falling (3.5 T) crossing."""
    base = K_RACE * T + (d_r if edge == "rise" else T / 2 + d_f)
    return base + off


def bisect(corner, T, direction, d_r, d_f):
    """The oe time at which the first flop's capture at the falling edge flips."""
    k = K_RACE
    lo = race_time(direction, "fall", -20e-12, T, d_r, d_f)
    hi = race_time(direction, "fall", 20e-12, T, d_r, d_f)
    name = f"bisect_{int(T * 1e12)}_{direction}"
    data = os.path.join(corner.dir, name + ".dat")
    tstop = (k + 2.8) * T + d_r

    def early(t_oe):
        """True when the flop took the new oe at the race edge (the gate moves a cycle early)."""
        d = deck(corner, T, [instance("b", oe_wave(direction, t_oe, T), T)], tstop, data,
                 ["v(outb)"])
        run_ngspice(corner, name, d)
        w = read_wrdata(data, ["out"])
        t, v = w["out"]
        ps = pulses(t, v, corner.vdd, t_from=(k + 1.6) * T + d_r, t_to=(k + 2.4) * T + d_r)
        has = any(p[2] > corner.vdd / 2 for p in ps)
        # open: a pulse at cycle k+2 means oe was taken at the race edge; close: no pulse then
        return has if direction == "open" else not has

    e_lo, e_hi = early(lo), early(hi)
    if e_lo == e_hi or not e_lo:
        raise BenchError(f"bisection ({direction}, T {T * 1e9} ns): no flip between -20 and "
                         f"+20 ps (early at -20 ps: {e_lo}, at +20 ps: {e_hi})")
    for _ in range(BISECT_STEPS):
        mid = 0.5 * (lo + hi)
        if early(mid):
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def bench(corner):
    print(f"# in driven by {Line.setup(corner)}")
    vdd = corner.vdd
    combos = [(Tns * 1e-9, direction) for Tns in PERIODS_NS for direction in ("open", "close")]
    edges = {T: in_edges(corner, T) for T in sorted({c[0] for c in combos})}
    with ThreadPoolExecutor(PARALLEL) as pool:
        metas = list(pool.map(lambda c: bisect(corner, c[0], c[1], *edges[c[0]]), combos))
    jobs = []
    for (T, direction), t_meta in zip(combos, metas):
        d_r, d_f = edges[T]
        meta_off = t_meta - race_time(direction, "fall", 0.0, T, d_r, d_f)
        print(f"# T {T * 1e9:.1f} ns {direction}: the first flop flips with oe "
              f"{meta_off * 1e12:+.4f} ps from in's falling edge")
        specs = [(e, off * 1e-12) for e in ("fall", "rise") for off in OFFSETS_PS]
        specs.append(("meta", meta_off))
        insts, probes, names = [], [], []
        for i, (edge, off) in enumerate(specs):
            t_oe = t_meta if edge == "meta" else race_time(direction, edge, off, T, d_r, d_f)
            insts.append(instance(f"c{i}", oe_wave(direction, t_oe, T), T))
            probes.append(f"v(soc{i})")
            names.append(f"c{i}")
        tstop = (K_RACE + 3.8) * T + d_r
        tag = f"runt_{int(T * 1e12)}_{direction}"
        data = os.path.join(corner.dir, tag + ".dat")
        jobs.append((T, direction, specs, names, tag, data,
                     deck(corner, T, insts, tstop, data, probes)))
    with ThreadPoolExecutor(PARALLEL) as pool:
        list(pool.map(lambda j: run_ngspice(corner, j[4], j[6]), jobs))
    worst_w, worst_h = np.inf, np.inf
    cases = bad = 0
    for T, direction, specs, names, tag, data, _ in jobs:
        w = read_wrdata(data, names)
        for i, (edge, off) in enumerate(specs):
            t, v = w[names[i]]
            ps = pulses(t, v, vdd, t_from=1.5 * T)
            cases += 1
            fault = []
            for start, width, peak in ps:
                worst_w = min(worst_w, width / T * 100)
                worst_h = min(worst_h, peak / vdd * 100)
                if width < 0.45 * T or peak < 0.9 * vdd:
                    fault.append(f"pulse at {start * 1e12:.1f} ps: {width / T * 100:.1f} % "
                                 f"of T, peak {peak / vdd * 100:.1f} % of vdd")
            late = [p for p in ps if p[0] > (K_RACE + 2.5) * T + edges[T][0]]
            if direction == "open" and not late:
                fault.append("the gate never opened")
            if direction == "close" and late:
                fault.append("the gate never closed")
            if direction == "close" and not ps:
                fault.append("no pulse before closing")
            if fault:
                bad += 1
                label = "metastable" if edge == "meta" else f"{edge} {off * 1e12:+.0f} ps"
                print(f"# runt: T {T * 1e9:.1f} ns {direction} {label}: " + "; ".join(fault))
    if not np.isfinite(worst_w):
        raise BenchError("no pulse at the spine output in any case")
    figure("min_pulse_pct", worst_w)
    figure("min_high_pct", worst_h)
    figure("oe_runt_cases", cases)
    figure("oe_runt_bad", bad)


if __name__ == "__main__":
    main(bench)
