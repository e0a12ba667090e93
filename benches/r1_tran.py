# ==================================================================================================
# benches/r1_tran.py: an unannounced frequency step on the transistor loop
# ==================================================================================================
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import ROOT, BenchError, crossings, figure, main  # noqa: E402
import loopdeck  # noqa: E402
from loop import CHGTOL, OPTIONS, TMAX_PS, XTRTOL  # noqa: E402

PCLK_KHZ = 640000       # pclk of this case: a 400 ns monitor window
WINDOW = 256            # monitor window, pclk cycles
STEP_AFTER_NS = 5.0     # step after window 1
TAIL_NS = 50.0          # after window 2
TRACK_STEPS = 5         # measured steps after relock


class StepStimulus(loopdeck.Stimulus):
    """loopdeck's release at FIN; from the first source rise at or after T_STEP the period is
    1 / FSTEP; pclk free at PCLK_KHZ; the run ends TAIL_NS after window 2's end."""

    def __init__(self, fin_ghz, fstep_ghz, vdd):
        super().__init__(fin_ghz, vdd)
        self.k_step = None              # no phase step
        self.tp = self.pclk_free = 1.0 / (PCLK_KHZ * 1e3)
        self.T2 = 1e-9 / fstep_ghz
        # pclk rises at (m + 0.5) tp; the first after presetn's release is m0; window w ends at
        # rise m0 + 256 (w + 1) - 1
        m0 = int(np.ceil(self.t_release / self.tp - 0.5))
        self.t_win = [(m0 + WINDOW * (w + 1) - 1 + 0.5) * self.tp for w in range(3)]
        t_want = self.t_win[1] + STEP_AFTER_NS * 1e-9
        self.k_f = int(np.ceil((t_want - self.t0) / self.T))     # first new-period cycle
        self.t_step = self.t0 + self.k_f * self.T
        self.t_end = self.t_win[2] + TAIL_NS * 1e-9
        self.k_max = self.k_f + int(np.ceil((self.t_end - self.t_step) / self.T2)) + 2

    def rise(self, k):
        if k < self.k_f:
            return self.t0 + k * self.T
        return self.t_step + (k - self.k_f) * self.T2

    def period(self, k):
        return self.T if k < self.k_f else self.T2

    def source_pwl(self):
        v, e, pts = self.vdd, loopdeck.SRC_EDGE / 2, ["0 0"]
        for k in range(self.k_max):
            tr = self.rise(k)
            tf = tr + self.period(k) / 2
            pts += [f"{tr - e:.6e} 0", f"{tr + e:.6e} {v}", f"{tf - e:.6e} {v}", f"{tf + e:.6e} 0"]
        return loopdeck.pwl_lines(pts)


def compile_logic(folder):
    """The logic with PCLK_KHZ set, compiled into the run folder."""
    out = os.path.join(folder, f"boodle_ctrl_p{PCLK_KHZ}.vvp")
    srcs = sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl"))
                  if f.endswith(".sv"))
    proc = subprocess.run(["iverilog", "-g2012", f"-Pboodle_ctrl.PCLK_KHZ={PCLK_KHZ}", "-o", out,
                           "-s", "boodle_ctrl", *srcs], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0 or not os.path.exists(out):
        raise BenchError("iverilog failed:\n" + proc.stdout)
    return out


def loop_delays(ce_r, fb_r, t_from, t0, t1):
    """Launch (clk_edge rise) to fb rise, pairing the n-th of each from the first launch after
    T_FROM (the line is empty there: a lock's verify cleared it), for launches in [t0, t1)."""
    ce = ce_r[ce_r > t_from]
    fb = fb_r[fb_r > ce[0]] if len(ce) else np.array([])
    n = min(len(ce), len(fb))
    return np.array([fb[i] - ce[i] for i in range(n) if t0 <= ce[i] < t1])


def body(corner):
    fin = corner.param("fin_ghz", 1.0)
    fstep = corner.param("fstep_ghz", 2.0)
    if not corner.netlist:
        raise BenchError("no cell netlist ($SIGNOFF_NETLIST): r1_tran runs on transistors")
    for d, what in ((XTRTOL, "trtol"), (CHGTOL, "chgtol")):
        if corner.process not in d:
            raise BenchError(f"no {what} set for process {corner.process} (benches/loop.py)")
    trtol, chgtol = XTRTOL[corner.process], CHGTOL[corner.process]
    stim = StepStimulus(fin, fstep, corner.vdd)
    print(f"# pclk {PCLK_KHZ / 1e3:g} MHz (logic compiled with PCLK_KHZ = {PCLK_KHZ}); window "
          f"ends at " + ", ".join(f"{t * 1e9:.2f}" for t in stim.t_win) + " ns")
    print(f"# step to {fstep:g} GHz at {stim.t_step * 1e9:.3f} ns (cycle {stim.k_f}); run ends "
          f"at {stim.t_end * 1e9:.2f} ns")
    vvp = compile_logic(corner.dir)
    choice = {b: "tx" for b in loopdeck.BLOCKS}
    waves, stim, info = loopdeck.simulate(corner, fin, choice, "r1_tran", netlist=corner.netlist,
                                          tmax_ps=TMAX_PS, trtol=trtol,
                                          options=f"{OPTIONS} chgtol={chgtol:g}",
                                          extra=loopdeck.START, stim=stim, vvp=vvp)
    vdd = corner.vdd
    res = loopdeck.measure(waves, stim, vdd)
    if not res["locked"]:
        raise BenchError("the loop never locked at the first frequency")
    half = vdd / 2
    cr = lambda n, e="rise": crossings(waves[n][0], waves[n][1], half, e)
    ts = stim.t_step
    lock_r, lock_f = cr("lock"), cr("lock", "fall")
    rt_r = cr("retune")
    ce_r, fb_r = cr("clk_edge"), cr("fb")
    print(f"# first lock at {res['t_lock'] * 1e9:.3f} ns, step {res['verify_step']}: code "
          f"{res['lock_code']}, band {res['lock_band']}")
    figure("lock_cycles", res["lock_cycles"], "cycles")
    if len(lock_f[(lock_f > res["t_lock"]) & (lock_f < ts)]):
        raise BenchError("lock fell before the step")
    if len(rt_r[rt_r < ts]):
        raise BenchError("retune rose before the step")
    # loop delay before the step
    d0 = loop_delays(ce_r, fb_r, res["t_lock"], ts - 30 * stim.T, ts - stim.T) / stim.T
    if len(d0) < 20 or d0.max() - d0.min() > 0.5:
        raise BenchError(f"loop delay before the step: {len(d0)} launches, spread "
                         f"{np.ptp(d0) if len(d0) else 0:.2f} periods")
    figure("lock_periods_before", float(d0.mean()), "periods")
    figure("step_ns", ts * 1e9, "ns")
    # restart after the step
    after = rt_r[rt_r > ts]
    if len(after) == 0:
        raise BenchError("no restart after the step (retune never rose)")
    t_rs = after[0]
    figure("restart_after_step_ns", (t_rs - ts) * 1e9, "ns")
    lf = lock_f[lock_f > ts]
    if len(lf) == 0:
        raise BenchError("lock never fell after the step")
    figure("lock_high_after_step_ns", (lf[0] - ts) * 1e9, "ns")
    figure("lock_losses_before_restart", int(np.sum(lf < t_rs - 0.5e-9)), "events")
    # the monitor's one-shot comes a few pclk cycles and two clk_sar edges after a window's end
    # (rtl: the request, the handshake's two flops): a restart within 12 pclk cycles after
    # window 2's end is the monitor's
    by_mon = stim.t_win[2] <= t_rs <= stim.t_win[2] + 12 * stim.tp
    figure("restart_by_monitor", int(by_mon), "")
    # wrong lock's loop delay
    dw = loop_delays(ce_r, fb_r, res["t_lock"], ts + 3 * stim.T2, min(lf[0], t_rs)) / stim.T2
    if len(dw) == 0:
        raise BenchError("no launch matched between the step and the restart")
    print(f"# loop delay at {fstep:g} GHz with lock still high (before the restart): "
          f"{dw.min():.3f} to {dw.max():.3f} periods, {len(dw)} launches")
    figure("periods_before_restart", float(dw.mean()), "periods")
    # relock
    rl = lock_r[lock_r > t_rs]
    if len(rl) == 0:
        raise BenchError(f"no relock after the restart at {t_rs * 1e9:.3f} ns")
    figure("relock_cycles", (rl[0] - t_rs) / stim.T2, "cycles")
    print(f"# relock at {rl[0] * 1e9:.3f} ns, code "
          f"{int(round(np.interp(rl[0] + 0.1e-9, *waves['code'])))}, band "
          f"{int(round(np.interp(rl[0] + 0.1e-9, *waves['band'])))}")
    t_last = stim.t_end - 3 * stim.T2
    wrong, periods = 0, None
    for i, t_l in enumerate(rl):
        nxt = lock_f[lock_f > t_l]
        t_hi = min(nxt[0] if len(nxt) else t_last, t_last)
        d = loop_delays(ce_r, fb_r, t_l, t_l, t_hi) / stim.T2
        if len(d) == 0:
            continue
        print(f"# lock {i + 1} after the restart, {t_l * 1e9:.3f} ns: loop delay {d.mean():.3f} "
              f"periods ({d.min():.3f} to {d.max():.3f}, {len(d)} launches)")
        if not 0.5 <= d.mean() <= 1.5:
            wrong += 1
        if i == 0:
            periods = d
    if periods is None or len(periods) < 3 * TRACK_STEPS:
        raise BenchError(f"{0 if periods is None else len(periods)} launches after the relock, "
                         f"expected {3 * TRACK_STEPS}")
    figure("relock_periods", float(periods.mean()), "periods")
    figure("wrong_locks", wrong, "locks")
    figure("relocks", len(rl), "locks")
    # printed decisions
    for s in res["decisions"]:
        if s["n"] <= res["verify_step"] or ts - 6 * stim.T < s["t_cs"] < ts + 18 * stim.T2 \
                or s["t_cs"] > t_rs - 24 * stim.T2:
            lk = int(np.interp(s["t_cs"], *waves["lock"]) > half)
            print(f"# step {s['n']} at {s['t_cs'] * 1e9:.3f} ns: early={int(s['early'])} "
                  f"code={s['code']} band={s['band']} lock={lk}"
                  + (" restart" if s["restart"] else ""))
    figure("wall_s", info["wall_s"], "s")
    figure("sim_iterations", info["iterations"], "iterations")
    figure("devices", info["devices"], "devices")
    print(f"# {info['timepoints']} timepoints")
    print(f"tmax_ps = {TMAX_PS:g}")
    print(f"chgtol_c = {chgtol:g}")
    print(f"xtrtol = {trtol:g}")


if __name__ == "__main__":
    main(body)
