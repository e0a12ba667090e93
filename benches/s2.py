# ==================================================================================================
# benches/s2.py: the spine's pulses through an announced retune
# ==================================================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import BenchError, crossings, figure, main  # noqa: E402
import loop  # noqa: E402  (the loop bench's cost settings)
import loopdeck  # noqa: E402

RETUNE_K = 4 + 3 * 9 + 0.4   # 0.4 T into step 10's C1
RETUNE_HOLD = 6              # cycles the pin stays high
TRACK_CYCLES = 9             # three steps after the relock
LOW_RUNT, HIGH_RUNT = 0.1, 0.9   # runt thresholds, of vdd


def _intervals(t, v, level, above):
    """Whole intervals (start, end, i0, i1) in which v is above (or below) LEVEL; the crossing times
    interpolated, i0:i1 the samples inside. Intervals cut by the run's start or end are left out."""
    inside = v > level if above else v < level
    edges = np.nonzero(inside[1:] != inside[:-1])[0]
    out = []
    if inside[0]:
        edges = edges[1:]                # first interval not whole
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
    # the flush's clk_sar edge and the relock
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
