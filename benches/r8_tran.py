# ==================================================================================================
# benches/r8_tran.py: a supply ramp under the locked transistor loop
# ==================================================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import BenchError, crossings, figure, main  # noqa: E402
import loopdeck  # noqa: E402
from loop import CHGTOL, OPTIONS, TMAX_PS, XTRTOL  # noqa: E402

RAMP_V = 0.070          # 0.665 -> 0.735 V at ss
RAMP_US = 2.0
RAMP_STEP = 12          # tracking steps before the ramp
TAIL_STEPS = 10         # steps after the ramp
PATH_NS = 100.0         # code path slices


class RampStimulus(loopdeck.Stimulus):
    """loopdeck's release and acquisition at FIN, no phase step; Vip ramps after lock."""

    def __init__(self, fin_ghz, vdd):
        super().__init__(fin_ghz, vdd)
        T = self.T
        self.k_step = None              # no phase step
        lock_k = loopdeck.STEP1_K + 3 * loopdeck.ACQ_STEPS       # first tracking C1
        self.t_ramp0 = self.t0 + (lock_k + 3 * RAMP_STEP) * T
        self.t_ramp1 = self.t_ramp0 + RAMP_US * 1e-6
        self.t_end = self.t_ramp1 + 3 * TAIL_STEPS * T
        self.k_max = int(np.ceil((self.t_end - self.t0) / T)) + 2
        self.v1 = vdd + RAMP_V
        self.vip = loopdeck.pwl_lines([f"0 {vdd}", f"{self.t_ramp0:.6e} {vdd}",
                                       f"{self.t_ramp1:.6e} {self.v1:.4f}",
                                       f"{self.t_end + 1e-9:.6e} {self.v1:.4f}"])


def mean_skew(waves, stim, vdd, t0, t1):
    """The spine output's rise one period after each ideal source rise in [t0, t1), mean in ps."""
    half = vdd / 2
    src = crossings(*waves["src"], half)
    sp = crossings(*waves["spine_out"], half)
    e = []
    for ts in src[(src >= t0) & (src < t1)]:
        near = sp[np.abs(sp - (ts + stim.T)) < stim.T / 2]
        if len(near) != 1:
            raise BenchError(f"spine output: {len(near)} rising edges one period after the "
                             f"source edge at {ts * 1e9:.3f} ns")
        e.append(near[0] - ts - stim.T)
    if len(e) < 20:
        raise BenchError(f"{len(e)} source edges between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    return float(np.mean(e)) * 1e12


def body(corner):
    fin = corner.param("fin_ghz", 1.39)
    if not corner.netlist:
        raise BenchError("no cell netlist ($SIGNOFF_NETLIST): r8_tran runs on transistors")
    for d, what in ((XTRTOL, "trtol"), (CHGTOL, "chgtol")):
        if corner.process not in d:
            raise BenchError(f"no {what} set for process {corner.process} (benches/loop.py)")
    trtol, chgtol = XTRTOL[corner.process], CHGTOL[corner.process]
    stim = RampStimulus(fin, corner.vdd)
    print(f"# Vip {corner.vdd:g} V to {stim.v1:.3f} V from {stim.t_ramp0 * 1e9:.2f} to "
          f"{stim.t_ramp1 * 1e9:.2f} ns; run ends at {stim.t_end * 1e9:.2f} ns")
    choice = {b: "tx" for b in loopdeck.BLOCKS}
    waves, stim, info = loopdeck.simulate(corner, fin, choice, "r8_tran", netlist=corner.netlist,
                                          tmax_ps=TMAX_PS, trtol=trtol,
                                          options=f"{OPTIONS} chgtol={chgtol:g}",
                                          extra=loopdeck.START, stim=stim)
    vdd, T = corner.vdd, stim.T
    res = loopdeck.measure(waves, stim, vdd)
    if not res["locked"]:
        raise BenchError("the loop never locked")
    half = vdd / 2
    cr = lambda n, e="rise": crossings(waves[n][0], waves[n][1], half, e)
    t_lock = res["t_lock"]
    if t_lock >= stim.t_ramp0:
        raise BenchError(f"lock at {t_lock * 1e9:.2f} ns, after the ramp's start")
    print(f"# lock at {t_lock * 1e9:.3f} ns, step {res['verify_step']}: code {res['lock_code']}, "
          f"band {res['lock_band']}")
    figure("lock_cycles", res["lock_cycles"], "cycles")
    figure("lock_code", res["lock_code"], "code")
    figure("ramp_start_ns", stim.t_ramp0 * 1e9, "ns")
    figure("ramp_end_ns", stim.t_ramp1 * 1e9, "ns")
    steps = [s for s in res["decisions"] if s["t_cs"] > t_lock]
    if not steps or steps[-1]["t_cs"] < stim.t_ramp1:
        raise BenchError("the run ended before the ramp did")
    vip = lambda t: float(np.interp(t, [stim.t_ramp0, stim.t_ramp1], [vdd, stim.v1]))
    # code path
    t = steps[0]["t_cs"]
    while t < steps[-1]["t_cs"]:
        sl = [s for s in steps if t <= s["t_cs"] < t + PATH_NS * 1e-9]
        if sl:
            codes = [s["code"] for s in sl]
            bands = sorted({s["band"] for s in sl})
            print(f"# path {t * 1e9:7.1f} ns: vip {vip(t):.4f} V, code {min(codes)} to "
                  f"{max(codes)}, mean {np.mean(codes):.2f}, band "
                  + "/".join(str(b) for b in bands) + f", {len(sl)} steps")
        t += PATH_NS * 1e-9
    pre = [s["code"] for s in steps if s["t_cs"] < stim.t_ramp0][-10:]
    post = [s["code"] for s in steps][-10:]
    if len(pre) < 4:
        raise BenchError(f"{len(pre)} tracking steps before the ramp")
    figure("code_before", float(np.mean(pre)), "code")
    figure("code_after", float(np.mean(post)), "code")
    figure("code_min", min(s["code"] for s in steps), "code")
    figure("code_max", max(s["code"] for s in steps), "code")
    figure("bands_seen", len({s["band"] for s in steps}), "bands")
    lf = cr("lock", "fall")
    figure("lock_losses", int(np.sum(lf > t_lock)), "events")
    oe_r, oe_f = cr("oe"), cr("oe", "fall")
    if len(oe_r) == 0:
        raise BenchError("oe never rose")
    falls = oe_f[oe_f > oe_r[0]]
    figure("oe_falls", len(falls), "events")
    low = 0.0
    for tf in falls:
        nr = oe_r[oe_r > tf]
        low += (nr[0] if len(nr) else stim.t_end) - tf
    figure("oe_low_ns", low * 1e9, "ns")
    print(f"# oe rose at {oe_r[0] * 1e9:.3f} ns")
    figure("range_err_rises", len(cr("range_err")), "events")
    figure("restarts", sum(s["restart"] for s in steps), "steps")
    figure("skew_before_ps", mean_skew(waves, stim, vdd, stim.t_ramp0 - 30 * T,
                                       stim.t_ramp0), "ps")
    figure("skew_after_ps", mean_skew(waves, stim, vdd, stim.t_end - 32 * T,
                                      stim.t_end - 2 * T), "ps")
    figure("wall_s", info["wall_s"], "s")
    figure("sim_iterations", info["iterations"], "iterations")
    figure("devices", info["devices"], "devices")
    print(f"# {info['timepoints']} timepoints")
    print(f"tmax_ps = {TMAX_PS:g}")
    print(f"chgtol_c = {chgtol:g}")
    print(f"xtrtol = {trtol:g}")


if __name__ == "__main__":
    main(body)
