# ==================================================================================================
# benches/agreement.py: the model against a transistor loop run
# ==================================================================================================
import os
import sys

import numpy as np

from common import BenchError, crossings, figure
# the project's root before benches/: benches/model.py is not the model package (as modellib)
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import blocks as B  # noqa: E402
from model import loop as L  # noqa: E402

N_DECISIONS = 8          # decisions after the step


def tx_phase_errors(steps, waves, stim, vdd):
    """Output phase error (ps) of each transistor step: the spine output's rise caused by the
    step's C1 launch less the source's rise of C2 (stim.rise(k + 1), k the C1 cycle)."""
    sp_r = crossings(waves["spine_out"][0], waves["spine_out"][1], vdd / 2, "rise")
    out = []
    for s in steps:
        k = int(round((s["launch"] - stim.t0) / stim.T))
        near = sp_r[np.abs(sp_r - (stim.rise(k) + stim.T)) < stim.T / 2]
        out.append((near[0] - stim.rise(k + 1)) * 1e12 if len(near) == 1 else float("nan"))
    return out


def tx_decisions(steps, waves, stim, vdd):
    """The transistor steps (loopdeck.measure's decisions) as compare() reads them."""
    pe = tx_phase_errors(steps, waves, stim, vdd)
    return [{"early": s["early"], "code": s["code"], "band": s["band"],
             "margin_ps": s["margin_ps"], "pe_ps": p} for s, p in zip(steps, pe)]


def dither_phase(track, i0):
    """The tracking decision before index I0 of TRACK (transistor steps in order) and how many
    equal decisions in a row ended with it: (last, run); (None, 0) when I0 is the first."""
    if i0 == 0:
        return None, 0
    last = track[i0 - 1]["early"]
    run = 0
    for s in reversed(track[:i0]):
        if s["early"] != last:
            break
        run += 1
    return last, run


def model_run(tab, period_ps, start, n=N_DECISIONS, step_ps=0.0):
    """The model's N decisions from START (band, code, last, run) at a C1's source edge.
    Each is a dict of early, code, band, margin_ps (aperture taken out) and pe_ps."""
    f = 1000.0 / period_ps
    sched = [(0.0, 1000.0 / (period_ps + step_ps)), (1.0, f)] if step_ps else [(0.0, f)]
    r = L.simulate(tab, sched, (3 * n + 2) * period_ps + step_ps, monitors=False, start=start)
    dec = r["decisions"]
    if len(dec) < n:
        raise BenchError(f"model from {start}: {len(dec)} decisions, expected {n}")
    src = r["src"]
    out = []
    for i, (_, _, band, code, early, margin, T1, _) in enumerate(dec[:n]):
        if not np.isfinite(margin):
            raise BenchError(f"model from {start}: decision {i + 1} judged no fb edge")
        out.append({"early": bool(early), "code": int(code), "band": int(band),
                    "margin_ps": margin - float(tab["aperture_ps"]),
                    "pe_ps": B.out_delay(tab, band, code) - (src[3 * i + 1] - src[3 * i])})
    return out


def error_pct(tx, md, size_ps):
    """rms over the decisions of the margins' difference, in % of SIZE_PS."""
    d = np.array([a["margin_ps"] - b["margin_ps"] for a, b in zip(tx, md)])
    return float(np.sqrt(np.mean(d ** 2)) / size_ps * 100.0)


def lsb_ps(tab, band, code):
    """The line's step at CODE of BAND: d_line(b, k+1) - d_line(b, k) (ps, from the table)."""
    k = min(code, B.NCELL - 2)
    return B.line_delay(tab, band, k + 1) - B.line_delay(tab, band, k)


def compare(tag, tab, period_ps, tx, size_ps, last, run, step_ps=0.0, sweep=0, out=print):
    """Print the model's and the transistors' decisions and model_error_pct<TAG>; return it.
    With SWEEP > 0 the step is also moved within one LSB in SWEEP positions (R12)."""
    if len(tx) < N_DECISIONS:
        raise BenchError(f"{tag or 'loop'}: {len(tx)} transistor decisions after the start, "
                         f"expected {N_DECISIONS}")
    tx = tx[:N_DECISIONS]
    if any(s["margin_ps"] is None for s in tx):
        raise BenchError(f"{tag or 'loop'}: a transistor decision after the start has no margin")
    start = (tx[0]["band"], tx[0]["code"], last, run)
    md = model_run(tab, period_ps, start, step_ps=step_ps)
    out(f"# model{tag}: start band {start[0]}, code {start[1]}, last decision "
        f"{'none' if last is None else ('early' if last else 'late')} ({run} equal in a row); "
        f"size {size_ps:.2f} ps")
    out(f"# model{tag}:  i | transistors: early code margin_ps pe_ps | model: early code "
        "margin_ps pe_ps | margin diff")
    for i, (a, b) in enumerate(zip(tx, md)):
        flag = "" if a["early"] == b["early"] and a["code"] == b["code"] else "  <- differs"
        out(f"# model{tag}: {i + 1:2d} | {int(a['early'])} {a['code']:2d} {a['margin_ps']:7.1f} "
            f"{a['pe_ps']:6.1f} | {int(b['early'])} {b['code']:2d} {b['margin_ps']:7.1f} "
            f"{b['pe_ps']:6.1f} | {a['margin_ps'] - b['margin_ps']:6.1f}{flag}")
    err = error_pct(tx, md, size_ps)
    figure(f"model_error_pct{tag}", err, "%")
    if sweep:
        lsb = lsb_ps(tab, start[0], start[1])
        errs = []
        for j in range(sweep):
            d = (j / sweep - 0.5) * lsb
            mj = model_run(tab, period_ps, start, step_ps=step_ps + d)
            errs.append(error_pct(tx, mj, size_ps))
            seq = "".join(str(int(x["early"])) for x in mj)
            out(f"# model{tag} sweep: step {step_ps + d:6.2f} ps ({d:+6.2f}), decisions {seq}, "
                f"model_error_pct {errs[-1]:.2f}")
        out(f"# model{tag} sweep: LSB {lsb:.2f} ps at band {start[0]}, code {start[1]}; "
            f"transistors {''.join(str(int(x['early'])) for x in tx)}")
        figure(f"model_error_sweep_worst_pct{tag}", max(errs), "%")
        figure(f"model_error_sweep_best_pct{tag}", min(errs), "%")
    return err
