# ==================================================================================================
# benches/s5.py: tracking released off its code, model against transistors
# ==================================================================================================
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
from common import BenchError, figure, main  # noqa: E402
import agreement  # noqa: E402
import loopdeck  # noqa: E402
from loop import CHGTOL, OPTIONS, TMAX_PS, XTRTOL  # noqa: E402
from model import blocks as B  # noqa: E402
from model import tables  # noqa: E402

OFFSET = 3          # codes above and below R
LOCK_STEP = 9       # the verify step, at whose clk_sar lock rises (loopdeck: 8 acquisition steps)
ACT = 5             # a CTRL write acts from the fifth clk_sar edge after it (doc/registers.md)
WALK = OFFSET + 1   # steps of the walk to R +- 3 from the dither R / R + 1 (at most)
CTRL_N = 2 << 4     # CTRL's N at its reset value, kept in every write


def ctrl(mode, band, code):
    """CTRL: MODE (3:2), N (6:4), MAN_BAND (8:7), MAN_CODE (13:9); RESTART and RETUNE 0."""
    return (mode << 2) | CTRL_N | (band << 7) | (code << 9)


def table_acquire(corner, period_ps):
    """The model's acquisition on this bench's table: band search at code 24, SAR, R (blocks'
    sequence). The path and SMP's aperture are measured once; a band's line when the band search
    first reads it; code 0 for the lock band alone (the search reads codes 1 to 31). Each run is
    the deck tables.measure makes for that band. Returns (band, R, the table of that band, the
    tables' device evaluations)."""
    c = corner
    led = tables.checked_ledger(c, "the S5 bench's table is measured on every block")
    saved = common.run_ngspice
    common.run_ngspice = led.run          # smp.aperture_run calls common.run_ngspice
    lines = [None] * tables.NBAND
    none = {"entry0": float("nan"), "replica_c0": float("nan"), "obuf": float("nan"),
            "spine": float("nan")}
    try:
        led.run(c, "mpath", tables.path_deck(c))
        path = tables.path_read(c)
        ap = tables.aperture(c)

        def tab(b):
            if lines[b] is None:
                led.run(c, f"mline{b}", tables.line_deck(c, b), common.STOP_NOTE)
                try:
                    lines[b] = dict(tables.line_read(c, b), **none)
                except BenchError as e:
                    est = tables.line_retry_d31(c, b)
                    if est is None:
                        raise
                    print(f"# table: band {b} run again, slower than planned ({e}); "
                          f"first launch's code-31 delay {est * 1e12:.1f} ps")
                    led.run(c, f"mline{b}r", tables.line_deck(c, b, None, est), common.STOP_NOTE)
                    lines[b] = dict(tables.line_read(c, b), **none)
            only = [lines[k] if k == b else None for k in range(tables.NBAND)]
            return tables.assemble(c, [b], only, path, ap, True, led)

        def early(b, k):
            return B.early(tab(b), period_ps, b, k)
        band = B.band_step1(early(1, B.BAND_CODE))
        band = B.band_step2(band, early(band, B.BAND_CODE))
        code = 16
        for bit in range(4, -1, -1):
            code = B.sar_step(code, bit, early(band, code))
        led.run(c, "mcode0", tables.code0_deck(c, [band]), common.STOP_NOTE)
        try:
            c0 = tables.code0_read(c, [band])
        except BenchError as e:
            print(f"# table: code 0 run again in a window {tables.C0_RETRY_STRETCH}x as long ({e})")
            led.run(c, "mcode0r", tables.code0_deck(c, [band], tables.C0_RETRY_STRETCH),
                    common.STOP_NOTE)
            c0 = tables.code0_read(c, [band], tables.C0_RETRY_STRETCH)
        e0, rep0, ob, sp = c0[band]
        lines[band].update({"entry0": e0, "replica_c0": rep0, "obuf": ob, "spine": sp})
        final = tab(band)
    finally:
        common.run_ngspice = saved
    return band, code, final, led.evals()


def body(corner):
    fin = corner.param("fin_ghz", 2.0)
    if not corner.netlist:
        raise BenchError("no cell netlist ($SIGNOFF_NETLIST): the S5 bench runs on transistors")
    for d, what in ((XTRTOL, "trtol"), (CHGTOL, "chgtol")):
        if corner.process not in d:
            raise BenchError(f"no {what} set for process {corner.process} (benches/loop.py)")
    offset = int(round(corner.param("s5_offset")))
    if abs(offset) != OFFSET:
        raise BenchError(f"s5_offset = {offset}: the bench runs +{OFFSET} or -{OFFSET}")
    tag = "_high" if offset > 0 else "_low"
    T = 1e-9 / fin
    band, r_model, tab, evals = table_acquire(corner, T * 1e12)
    figure("r_model", r_model, "code")
    figure("model_table_evals_m", evals / 1e6, "M")
    if not (B.CODE_LO <= r_model - OFFSET and r_model + OFFSET <= B.NCELL - 1):
        raise BenchError(f"R = {r_model}: R +- {OFFSET} leaves the line")
    # the writes, in times from the stimulus's start (step s's clk_sar near C1 + 2.5 T)
    step = 3 * T
    t_cs = lambda s: 0.25 * T + (loopdeck.STEP1_K + 3 * (s - 1) + 2.5) * T
    tp = 1e-6 / loopdeck.PCLK_MHZ
    t_pclk = lambda t: (max(math.ceil(t / tp - 0.5 - 1e-9), 0) + 0.5) * tp     # next pclk rise
    # write 1 acts from the fifth clk_sar edge after it: landing after step LOCK_STEP - ACT + 2's
    # clk_sar, it acts two steps after lock or later, never in acquisition
    w1 = t_pclk(t_cs(LOCK_STEP - ACT + 2) + T)
    # (write 2 acts WALK + 1 edges after write 1 at least, after the walk)
    w2 = max(t_pclk(w1 + (WALK + 1) * step), w1 + 2 * tp)
    # the run ends T/2 after the falling source edge that clk_sar of the last of the 8 decisions
    # follows (edge ACT + 8 after write 2; clk_sar of decision n follows the edge at t_sar(n))
    t_sar = lambda n: 0.25 * T + (loopdeck.STEP1_K + 3 * (n - 1) - 0.5) * T
    n1 = next(n for n in range(1, 10000) if t_sar(n) >= w2)
    t_end = t_sar(n1 + ACT + agreement.N_DECISIONS - 1) + T / 2
    held = r_model + offset
    writes = [(w1, ctrl(3, band, held)), (w2, ctrl(0, band, held))]
    trtol, chgtol = XTRTOL[corner.process], CHGTOL[corner.process]
    choice = {b: "tx" for b in loopdeck.BLOCKS}
    waves, stim, info = loopdeck.simulate(corner, fin, choice, "s5", netlist=corner.netlist,
                                          tmax_ps=TMAX_PS, trtol=trtol,
                                          options=f"{OPTIONS} chgtol={chgtol:g}",
                                          extra=loopdeck.START, ctrl=writes, t_end=t_end)
    res = loopdeck.measure(waves, stim, corner.vdd)
    loopdeck.print_decisions(res)
    for (n, _, d), t in zip(stim.writes, stim.t_writes):
        print(f"# CTRL write at {t * 1e9:.3f} ns (pclk rise {n}): MODE {d >> 2 & 3}, "
              f"MAN_BAND {d >> 7 & 3}, MAN_CODE {d >> 9 & 31}")
    if not res["locked"]:
        raise BenchError("the loop never locked")
    figure("lock_cycles", res["lock_cycles"], "cycles")
    r_tx = res["lock_code"]
    figure("r_transistors", r_tx, "code")
    if res["lock_band"] != band:
        raise BenchError(f"the transistors locked in band {res['lock_band']}, the table's "
                         f"acquisition in band {band}: MAN_BAND was wrong")
    if r_tx != r_model:
        print(f"# R differs: the model's acquisition on the table gave {r_model}, the transistors "
              f"locked at {r_tx}; the model starts from the codes the transistors held")
    if res["verify_step"] != LOCK_STEP:
        print(f"# lock at step {res['verify_step']}, not {LOCK_STEP}")
    track = [s for s in res["decisions"] if s["n"] > res["verify_step"] and s["t_dec"] is not None]
    t_w = stim.t_writes[1]
    i0 = next((i for i in range(len(track) - 1) if track[i]["t_cs"] > t_w
               and track[i]["code"] == held and track[i + 1]["code"] != held), None)
    if i0 is None:
        raise BenchError(f"no release from code {held} after the MODE 0 write at "
                         f"{t_w * 1e9:.3f} ns")
    after = track[i0:i0 + agreement.N_DECISIONS]
    tx = agreement.tx_decisions(after, waves, stim, corner.vdd)
    c0 = after[0]["code"]
    size = abs(B.line_delay(tab, band, c0) - B.line_delay(tab, band, r_tx))
    figure("start_code" + tag, c0, "code")
    print(f"# release{tag}: decision {after[0]['n']} at {after[0]['t_cs'] * 1e9:.3f} ns, code "
          f"{c0}, the start's size |d_line({c0}) - d_line({r_tx})| = {size:.2f} ps")
    agreement.compare(tag, tab, T * 1e12, tx, size, None, 0)
    figure("wall_s", info["wall_s"], "s")
    figure("sim_iterations", info["iterations"], "iterations")
    print(f"tmax_ps = {TMAX_PS:g}")
    print(f"chgtol_c = {chgtol:g}")
    print(f"xtrtol = {trtol:g}")


if __name__ == "__main__":
    main(body)
