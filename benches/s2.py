"""s2: the spine's pulses through an announced retune, the whole loop on transistors (design review
S2 and R2: no pulse at the spine's output under 45 % of T wide or under 90 % of vdd high while the
gate shuts for a retune and reopens at relock).

The deck is the loop bench's (benches/loopdeck.py, every block transistors, the cells of the loop
bench) with its cost settings (benches/loop.py: TMAX_PS, CHGTOL and XTRTOL of the corner, OPTIONS,
loopdeck.START), taken from there, not copied. The stimulus is loopdeck's pin retune run at
fin_ghz (default 1.0): release, acquisition and lock as in the loop bench, then the logic's
`retune_pin` rises RETUNE_K input cycles after t0 (0.4 T into C1 of step 10, the second tracking
step: step 9's first tracking cycles have opened OBUF's gate and the spine carries pulses) and stays
high RETUNE_HOLD cycles; the run ends TRACK_CYCLES after the latest relock (three tracking steps:
the first one reopens the gate, two more carry whole pulses). `--at retune_cycle=K` moves the pin's
rise to t0 + K T (K = 33.4, 0.4 T into C3 of step 10, lets step 10 decide and move the code before
TCTRL's hold); the rows take the default.

Why a 6-cycle hold shows what a 200 ns hold does: TCTRL reads `retune` through two ck flops; on the
synchronised rise it raises `restart` (the logic's `oe` falls with it) and runs two hold cycles
(H1, H2) in which OBUF's falling-edge flops shut the gate, then flushes; the flush is held while
the synchronised `retune` stays high and ends one cycle after the first flop reads its fall
(project conventions, "retune"). 6 cycles cover the synchroniser (2), H1 and H2 and at least one
held flush cycle besides the last: everything at the gate happens before the held flush, and a
longer hold only adds more held flush cycles, with the line reset and the gate shut (no pulse).
The pin is taken, not CTRL.RETUNE over APB, since a register level lasts at least one pclk period
(10.3 input cycles at 1 GHz) and both reach TCTRL as the same logic output, `retune`.

Measured on spine_out (the stand-in's output, the rows) and clk_out (OBUF's output, printed) over
[the pin's rise - T, the run's end], every whole pulse (both its edges inside the run):
  - a high pulse is an interval above vdd/2 (its width) and its peak; an excursion above 0.1 vdd
    that never reaches vdd/2 is a high runt of width 0 with its peak;
  - a low pulse is an interval below vdd/2 (its width) and its trough; an excursion below 0.9 vdd
    that never reaches vdd/2 is a low runt of width 0.
Prints min_pulse_pct (the narrowest high or low pulse, % of T), min_high_pct (the lowest high
peak, % of vdd), the narrowest high and low pulses, pulses (high pulses judged), pulses_before
(those judged that rise before the flush's clk_sar edge), pulses_after (after the relock),
gate_shut (1: no spine pulse rises from the flush's clk_sar edge, where the logic sends the code to
band search's start, to the relock), gate_reopened (1: at least two whole high pulses after the
relock), shut_margin_ps (that clk_sar edge less the last spine pulse's fall before it), the same
min_pulse_pct and min_high_pct for clk_out (clk_out_...), each pulse on a `#` line, and the loop
figures of loopdeck.report (lock_cycles, relock_cycles, relock_track_failures, each decision, the
run's counts); common.main prints device_evals_m. Fails when the loop does not lock, does not
relock, or no pulse can be judged.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import BenchError, crossings, figure, main  # noqa: E402
import loop  # noqa: E402  (the loop bench's cost settings)
import loopdeck  # noqa: E402

RETUNE_K = 4 + 3 * 9 + 0.4   # the pin's rise: 0.4 T into C1 of step 10 (second tracking step)
RETUNE_HOLD = 6              # cycles the pin stays high (see above)
TRACK_CYCLES = 9             # tracking after the latest relock: three steps
LOW_RUNT, HIGH_RUNT = 0.1, 0.9   # of vdd: an excursion past this that misses vdd/2 is a runt


def _intervals(t, v, level, above):
    """Whole intervals (start, end, i0, i1) in which v is above (or below) LEVEL; the crossing times
    interpolated, i0:i1 the samples inside. Intervals cut by the run's start or end are left out."""
    inside = v > level if above else v < level
    edges = np.nonzero(inside[1:] != inside[:-1])[0]
    out = []
    if inside[0]:
        edges = edges[1:]                # the first interval starts with the run: not whole
    for a, b in zip(edges[0::2], edges[1::2]):
        ta = t[a] + (level - v[a]) / (v[a + 1] - v[a]) * (t[a + 1] - t[a])
        tb = t[b] + (level - v[b]) / (v[b + 1] - v[b]) * (t[b + 1] - t[b])
        out.append((ta, tb, a + 1, b + 1))
    return out


def pulses(t, v, vdd, t_from):
    """High and low pulses of v that end after T_FROM: lists of dicts (start, width, extreme)."""
    half = vdd / 2
    highs, lows = [], []
    for lst, above, runt in ((highs, True, LOW_RUNT), (lows, False, HIGH_RUNT)):
        ext = np.max if above else np.min
        mids = [(a, b, ext(v[i0:i1])) for a, b, i0, i1 in _intervals(t, v, half, above)]
        for a, b, i0, i1 in _intervals(t, v, runt * vdd, above):
            if b <= t_from:
                continue
            inner = [m for m in mids if a <= m[0] and m[1] <= b]
            if not inner:
                lst.append({"start": a, "width": 0.0, "ext": float(ext(v[i0:i1])), "runt": True,
                            "high": above})
            lst += [{"start": m[0], "width": m[1] - m[0], "ext": float(m[2]), "runt": False,
                     "high": above} for m in inner]
    return highs, lows


def judge(name, t, v, stim, vdd, t_from, t_flush, t_relock, out=print):
    """Print the pulses of one net and return its figures."""
    T = stim.T
    highs, lows = pulses(t, v, vdd, t_from)
    if not highs or not lows:
        raise BenchError(f"{name}: {len(highs)} high and {len(lows)} low pulses from the retune on")
    for p in sorted(highs + lows, key=lambda p: p["start"]):
        kind = ("high" if p["high"] else "low") + (" runt" if p["runt"] else "")
        out(f"# {name} {kind} pulse at {p['start'] * 1e9:.3f} ns: width "
            f"{p['width'] / T * 100:.2f} % of T, {'peak' if p['high'] else 'trough'} "
            f"{p['ext'] / vdd * 100:.1f} % of vdd")
    fig = {
        "min_high_width_pct": min(p["width"] for p in highs) / T * 100,
        "min_low_width_pct": min(p["width"] for p in lows) / T * 100,
        "min_high_pct": min(p["ext"] for p in highs) / vdd * 100,
        "pulses": len(highs),
        "pulses_before": sum(p["start"] < t_flush for p in highs),
        "pulses_after": sum(p["start"] > t_relock for p in highs),
        "runts": sum(p["runt"] for p in highs + lows),
    }
    fig["min_pulse_pct"] = min(fig["min_high_width_pct"], fig["min_low_width_pct"])
    between = [p for p in highs if t_flush <= p["start"] <= t_relock]
    before = [p for p in highs if p["start"] < t_flush]
    fig["gate_shut"] = int(not between and bool(before))
    fig["gate_reopened"] = int(fig["pulses_after"] >= 2)
    fig["shut_margin_ps"] = (t_flush - max(p["start"] + p["width"] for p in before)) * 1e12 \
        if before else float("nan")
    return fig


def body(corner):
    fin = corner.param("fin_ghz", 1.0)
    if not corner.netlist:
        raise BenchError("no cell netlist ($SIGNOFF_NETLIST): the s2 bench runs on transistors")
    for table in (loop.XTRTOL, loop.CHGTOL):
        if corner.process not in table:
            raise BenchError(f"no loop setting for process {corner.process} (benches/loop.py)")
    trtol, chgtol = loop.XTRTOL[corner.process], loop.CHGTOL[corner.process]
    choice = {b: "tx" for b in loopdeck.BLOCKS}
    k_on = corner.param("retune_cycle", RETUNE_K)
    waves, stim, info = loopdeck.simulate(
        corner, fin, choice, "s2", netlist=corner.netlist, tmax_ps=loop.TMAX_PS, trtol=trtol,
        options=f"{loop.OPTIONS} chgtol={chgtol:g}", extra=loopdeck.START,
        pin_retune=(k_on, RETUNE_HOLD, TRACK_CYCLES))
    res = loopdeck.measure(waves, stim, corner.vdd)
    print(f"tmax_ps = {loop.TMAX_PS:g}")
    print(f"chgtol_c = {chgtol:g}")
    print(f"xtrtol = {trtol:g}")
    print(f"# retune_pin (retune_cycle {k_on:g}) high from {stim.t_write * 1e9:.3f} to "
          f"{stim.t_clear * 1e9:.3f} ns "
          f"({RETUNE_HOLD} cycles); run ends at {stim.t_end * 1e9:.3f} ns")
    loopdeck.report(res, info, stim)
    T, half = stim.T, corner.vdd / 2
    # the flush's clk_sar edge: the first one after the retune with restart high (the logic sends
    # the code to band search's start there); the relock: lock's first rise after retune's fall
    flush = [s["t_cs"] for s in res["decisions"] if s["restart"] and s["t_cs"] > res["t_retune"]]
    if not flush:
        raise BenchError("no clk_sar edge with restart high after the retune: no flush seen")
    t_flush = flush[0]
    lock_r = crossings(*waves["lock"], half, "rise")
    t_relock = lock_r[lock_r > res["t_retune_fall"]][0]
    print(f"# retune (logic) rises at {res['t_retune'] * 1e9:.3f} ns, the flush's clk_sar at "
          f"{t_flush * 1e9:.3f} ns, relock at {t_relock * 1e9:.3f} ns")
    t_from = stim.t_write - T
    for net, pre in (("spine_out", ""), ("clk_out", "clk_out_")):
        fig = judge(net, *waves[net], stim, corner.vdd, t_from, t_flush, t_relock)
        figure(pre + "min_pulse_pct", fig["min_pulse_pct"], "%")
        figure(pre + "min_high_pct", fig["min_high_pct"], "%")
        if pre:
            continue
        figure("min_high_width_pct", fig["min_high_width_pct"], "%")
        figure("min_low_width_pct", fig["min_low_width_pct"], "%")
        figure("pulses", fig["pulses"], "pulses")
        figure("pulses_before", fig["pulses_before"], "pulses")
        figure("pulses_after", fig["pulses_after"], "pulses")
        figure("runts", fig["runts"], "pulses")
        figure("gate_shut", fig["gate_shut"])
        figure("gate_reopened", fig["gate_reopened"])
        figure("shut_margin_ps", fig["shut_margin_ps"], "ps")


if __name__ == "__main__":
    main(body)
