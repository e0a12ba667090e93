# ==================================================================================================
# benches/glitch_band.py: a manual band change while tracking, at the spine
# ==================================================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import BenchError, crossings, figure, main, read_wrdata, run_ngspice  # noqa: E402
import loop  # noqa: E402  (the loop bench's step control)
import loopdeck  # noqa: E402  (the logic's delay, the input's source, START)
from s2 import pulses as spine_pulses  # noqa: E402  (s2's pulses and runts)

# default points, MAN_CODE None for R + 1
POINTS = {"ff": (1.0, 3, 0, 20, None), "ss": (2.0, 0, 1, 20, 9)}
EDGE = 20e-12             # logic flop edges
# source fall to clk_sar rise, checked by each run within CLK_SAR_TOL
D_CLK_SAR = {"ff": 33.8e-12, "ss": 50.6e-12, "tt": 44.0e-12}
CLK_SAR_TOL = 5e-12
STEP1_K = loopdeck.STEP1_K      # C1 of step 1
E0_STEP = 2               # e0 at step 2's clk_sar
TRACK_AFTER = 2           # tracking steps after e3's
END_CYCLES = 1.3          # into the next step
WIRE = "{wire_ff*1e-15*c_spread}"
LOW_RUNT = 0.1            # clk_out leak while shut, of vdd

VECTORS = [("src", "v(src)"), ("ck", "v(xcore.ck)"), ("clk_edge", "v(xcore.clk_edge)"),
           ("rst_dcdl", "v(xcore.rst_dcdl)"), ("clk_sar", "v(clk_sar)"), ("dl_out", "v(dl_out)"),
           ("en", "v(xcore.xobuf.en)"), ("clk_out", "v(clk_out)"),
           ("spine_out", "v(spine_out)"), ("b0", "v(b0)"), ("b1", "v(b1)"),
           ("track", "v(track)"), ("oe", "v(oe)")]


def code_vectors(plan):
    """The scode bits that move (the code's checks), written apart in glitch_band_code.dat so that
    glitch_band.dat keeps VECTORS' columns (plots/u3.py reads it with them)."""
    return [(f"s{i}", f"v(s{i})") for i in sorted(plan.code_bits())]


class Plan:
    """The input clock, the steps and the logic's output changes of one run."""

    def __init__(self, corner):
        p = POINTS.get(corner.process, (None, None, None, None, None))
        self.fin = corner.param("fin_ghz", p[0])
        self.band_a = int(corner.param("band_from", p[1]))
        self.band_b = int(corner.param("band_to", p[2]))
        self.code = int(corner.param("code", p[3]))
        # the point's MAN_CODE only at its frequency and band
        own = p[4]
        if own is not None and (self.fin != p[0] or self.band_b != p[2]):
            own = None
            if os.environ.get("SIGNOFF_CODE_TO", "") == "":
                raise BenchError(f"MAN_CODE {p[4]} is band {p[2]}'s at {p[0]:g} GHz: give "
                                 "code_to=M with another frequency or new band")
        self.code_to = int(corner.param("code_to", self.code + 1 if own is None else own))
        if not (0 <= self.band_a <= 3 and 0 <= self.band_b <= 3 and self.band_a != self.band_b):
            raise BenchError(f"bands {self.band_a} -> {self.band_b}: two different bands 0 to 3")
        if not 0 <= self.code <= 30:
            raise BenchError(f"code {self.code}: the dither needs code + 1 <= 31")
        if not 0 <= self.code_to <= 31:
            raise BenchError(f"code_to {self.code_to}: MAN_CODE is 0 to 31")
        if corner.process not in loopdeck.LOGIC_DELAY:
            raise BenchError(f"no logic delay for {corner.process} ({loopdeck.LOGIC_DELAYS})")
        if corner.process not in D_CLK_SAR:
            raise BenchError(f"no clk_sar delay for process {corner.process} (D_CLK_SAR)")
        self.T = T = 1e-9 / self.fin
        self.vdd = corner.vdd
        self.t_logic = loopdeck.LOGIC_DELAY[corner.process]
        self.d_cs = D_CLK_SAR[corner.process]
        self.t0 = 0.25 * T                           # first source rise
        self.t_release = self.t0 + 1.5 * T
        self.n_steps = E0_STEP + 3 + TRACK_AFTER       # steps 1 .. 7
        self.t_end = self.rise(self.c1(self.n_steps + 1)) + END_CYCLES * T
        self.k_max = int(np.ceil((self.t_end - self.t0) / T)) + 1
        # clk_sar edges that move something
        self.e = {name: self.clk_sar(E0_STEP + i) for i, name in enumerate(("e0", "e1", "e2", "e3"))}
        self.t_dither = self.clk_sar(1) + self.t_logic
        self.t_oe_fall = self.e["e0"] + self.t_logic
        self.t_band = self.e["e1"] + self.t_logic        # band bits and MAN_CODE
        self.t_track_fall = self.e["e1"] + self.t_logic
        self.t_track_rise = self.e["e2"] + self.t_logic
        self.t_oe_rise = self.e["e3"] + self.t_logic

    def level(self, i, code):
        """scode[i] at CODE (the thermometer: 1 for i >= code)."""
        return 1 if i >= code else 0

    def code_moves(self, i):
        """scode[i]'s planned moves: the dither R -> R + 1 at clk_sar(1), MAN_CODE at e1."""
        return [(t, lv) for t, lv in ((self.t_dither, self.level(i, self.code + 1)),
                                      (self.t_band, self.level(i, self.code_to)))]

    def code_bits(self):
        """The scode bits that move, each with its planned crossing times."""
        out = {}
        for i in range(32):
            lv, ts = self.level(i, self.code), []
            for t, new in self.code_moves(i):
                if new != lv:
                    ts.append(t)
                    lv = new
            if ts:
                out[i] = ts
        return out

    def rise(self, k):
        return self.t0 + k * self.T

    @staticmethod
    def c1(n):
        """Input cycle of step n's C1."""
        return STEP1_K + 3 * (n - 1)

    def clk_sar(self, n):
        """Where clk_sar of step n rises (n = 0: the release flush's)."""
        k = self.c1(n) + 2 if n else STEP1_K - 1
        return self.rise(k) + self.T / 2 + self.d_cs


def source_pwl(plan):
    """The input clock: loopdeck's ideal source (15 ps edges), rising at t0 + k T."""
    v, e, pts = plan.vdd, loopdeck.SRC_EDGE / 2, ["0 0"]
    for k in range(plan.k_max):
        tr = plan.rise(k)
        tf = tr + plan.T / 2
        pts += [f"{tr - e:.6e} 0", f"{tr + e:.6e} {v}", f"{tf - e:.6e} {v}", f"{tf + e:.6e} 0"]
    return loopdeck.pwl_lines(pts)


def logic_source(name, node, v0, moves, vdd):
    """A logic output: level V0 (0 or 1), then each (time, level) move, 50 % at that time."""
    lines = [f"V{name} {node} 0"]
    pts, level = [f"0 {v0 * vdd:g}"], v0
    for t, lv in moves:
        if lv == level:
            continue
        pts += [f"{t - EDGE / 2:.6e} {level * vdd:g}", f"{t + EDGE / 2:.6e} {lv * vdd:g}"]
        level = lv
    if len(pts) == 1:
        return [f"V{name} {node} 0 {v0 * vdd:g}", f"Cw_{node} {node} 0 {WIRE}"]
    lines.append(loopdeck.pwl_lines(pts))
    return lines + [f"Cw_{node} {node} 0 {WIRE}"]


def deck(corner, plan):
    v = plan.vdd
    files = [os.path.join(loopdeck.ROOT, "spice", f) for f in ("dcdl.spice", "boodle_core.spice")]
    L = [f"* glitch_band: corner {corner.name}, {plan.fin:g} GHz, band {plan.band_a} -> "
         f"{plan.band_b}, code {plan.code}/{plan.code + 1}; the logic's outputs as sources",
         f".include {corner.header}", f".include {corner.netlist}",
         *[f".include {f}" for f in files],
         "* supplies: the IP on vip, the spine stand-in on vb (the loop deck's)",
         "Vip vdd_ip 0 {vdd}", "Vb vdd_b 0 {vdd}",
         "* the input clock: ideal source, Rs and Cpad (the loop deck's)",
         "Vsrc src 0", source_pwl(plan),
         *loopdeck.PAD_LINES,
         f"Cw_src src 0 {WIRE}", f"Cw_pad pad 0 {WIRE}",
         "* the sequencer's release (TCTRL's rstn)",
         "Vrstn rstn 0", loopdeck.Stimulus(plan.fin, v).rstn_pwl(),
         f"Cw_rstn rstn 0 {WIRE}",
         "* the IP",
         "Xcore pad clk_out rstn clk_sar restart early",
         f"+ {loopdeck.bus('s')}",
         "+ b1 b0 track oe oe_clr retune fb dl_out vdd_ip 0 boodle_core",
         "* the spine stand-in: 20 fF at clk_out, three repeaters (the loop deck's)",
         "Cload clk_out 0 {20e-15*c_spread}",
         "Xspine clk_out spine_out vdd_b 0 spine",
         "* the logic's inputs: wire loads",
         f"Cw_clk_sar clk_sar 0 {WIRE}", f"Cw_restart restart 0 {WIRE}",
         f"Cw_early early 0 {WIRE}",
         "* the logic's outputs: sources with a flop's edges"]
    # code: R, R + 1, then MAN_CODE at e1
    for i in range(31, -1, -1):
        L += logic_source(f"s{i}", f"s{i}", plan.level(i, plan.code), plan.code_moves(i), v)
    a, b = plan.band_a, plan.band_b
    L += logic_source("b0", "b0", a & 1, [(plan.t_band, b & 1)], v)
    L += logic_source("b1", "b1", a >> 1 & 1, [(plan.t_band, b >> 1 & 1)], v)
    L += logic_source("track", "track", 1, [(plan.t_track_fall, 0), (plan.t_track_rise, 1)], v)
    L += logic_source("oe", "oe", 1, [(plan.t_oe_fall, 0), (plan.t_oe_rise, 1)], v)
    L += logic_source("oe_clr", "oe_clr", 1, [(plan.t_release, 0)], v)
    L += logic_source("retune", "retune", 0, [], v)
    trtol = loop.XTRTOL[corner.process]
    chgtol = loop.CHGTOL[corner.process]
    L += [*loopdeck.START,
          f".option method=trap {loop.OPTIONS} chgtol={chgtol:g} trtol={trtol:g}",
          f".tran 1e-12 {plan.t_end:.6e} 0 {loop.TMAX_PS * 1e-12:.3e}",
          ".control", "run",
          "wrdata glitch_band.dat " + " ".join(vec for _, vec in VECTORS),
          "wrdata glitch_band_code.dat " + " ".join(vec for _, vec in code_vectors(plan)),
          ".endc", ".end", ""]
    return "\n".join(L)


def at(w, t):
    return float(np.interp(t, w[0], w[1]))


def check_steps(w, plan, half):
    """TCTRL ran the planned steps: launches per step, rst_dcdl in the acquisition step's C2 only.
    Returns (step C1 times, clk_sar error)."""
    T = plan.T
    ck = crossings(*w["ck"], half, "rise")
    cs = crossings(*w["clk_sar"], half, "rise")
    ce = crossings(*w["clk_edge"], half, "rise")
    # each step's C1
    c1 = []
    for n in range(1, plan.n_steps + 1):
        want = plan.rise(plan.c1(n))
        near = ck[np.abs(ck - want) < T / 4]
        if len(near) != 1:
            raise BenchError(f"step {n}: no rising ck near {want * 1e9:.3f} ns")
        c1.append(near[0])
    # clk_sar edges
    err = 0.0
    for n in range(0, plan.n_steps + 1):
        want = plan.clk_sar(n)
        near = cs[np.abs(cs - want) < T / 4]
        if len(near) != 1:
            raise BenchError(f"clk_sar of step {n}: {len(near)} rising edges near "
                             f"{want * 1e9:.3f} ns, expected 1")
        err = max(err, abs(near[0] - want))
        print(f"# clk_sar of {'the release flush' if n == 0 else f'step {n}'} at "
              f"{near[0] * 1e9:.4f} ns ({(near[0] - want) * 1e12:+.2f} ps from the plan)")
    acq = E0_STEP + 2
    want_l = [1 if n == acq else 3 for n in range(1, plan.n_steps + 1)]
    got_l = [int(np.sum((ce > t - T / 4) & (ce < t + 3 * T - T / 4))) for t in c1]
    print(f"# launches per step 1..{plan.n_steps}: {got_l} (planned {want_l})")
    if got_l != want_l:
        raise BenchError(f"TCTRL's launches per step {got_l}, planned {want_l}")
    for n, t in enumerate(c1, start=1):
        hi = at(w["rst_dcdl"], t + 1.5 * T) > half
        if hi != (n == acq):
            raise BenchError(f"rst_dcdl {'high' if hi else 'low'} in the C2 of step {n}")
    return c1, err


def judge(name, w, plan, out=print):
    """The figures of one net's pulses over the whole run."""
    T, vdd = plan.T, plan.vdd
    highs, lows = spine_pulses(*w, vdd, 0.0)
    if not highs or not lows:
        raise BenchError(f"{name}: {len(highs)} high and {len(lows)} low pulses")
    for p in sorted(highs + lows, key=lambda p: p["start"]):
        kind = ("high" if p["high"] else "low") + (" runt" if p["runt"] else "")
        height = p["ext"] if p["high"] else vdd - p["ext"]
        out(f"# {name} {kind} pulse at {p['start'] * 1e9:.4f} ns: width "
            f"{p['width'] / T * 100:.2f} % of T, height {height / vdd * 100:.1f} % of vdd")
    f = {"min_high_width_pct": min(p["width"] for p in highs) / T * 100,
         "min_low_width_pct": min(p["width"] for p in lows) / T * 100,
         "min_peak_pct": min(p["ext"] for p in highs) / vdd * 100,
         "min_depth_pct": min(vdd - p["ext"] for p in lows) / vdd * 100,
         "pulses": len(highs),
         "pulses_before": sum(p["start"] < plan.t_band for p in highs),
         "pulses_after": sum(p["start"] > plan.t_oe_rise for p in highs),
         "runts": sum(p["runt"] for p in highs + lows)}
    f["min_pulse_pct"] = min(f["min_high_width_pct"], f["min_low_width_pct"])
    f["min_height_pct"] = min(f["min_peak_pct"], f["min_depth_pct"])
    return f


def body(corner):
    if not corner.netlist:
        raise BenchError("no cell netlist ($SIGNOFF_NETLIST): the bench runs on transistors")
    for table in (loop.XTRTOL, loop.CHGTOL):
        if corner.process not in table:
            raise BenchError(f"no loop setting for process {corner.process} (benches/loop.py)")
    if corner.process not in POINTS:
        for name in ("fin_ghz", "band_from", "band_to", "code", "code_to"):
            if os.environ.get("SIGNOFF_" + name.upper(), "") == "":
                raise BenchError(f"no point for process {corner.process}: give --at fin_ghz=F,"
                                 "band_from=A,band_to=B,code=R,code_to=M")
    plan = Plan(corner)
    _, secs = run_ngspice(corner, "glitch_band", deck(corner, plan))
    path = os.path.join(corner.dir, "glitch_band.dat")
    path_code = os.path.join(corner.dir, "glitch_band_code.dat")
    if not (os.path.exists(path) and os.path.exists(path_code)):
        raise BenchError("no waveform written (glitch_band.dat, glitch_band_code.dat)")
    w = read_wrdata(path, [n for n, _ in VECTORS])
    w.update(read_wrdata(path_code, [n for n, _ in code_vectors(plan)]))
    T, vdd, half = plan.T, plan.vdd, plan.vdd / 2
    print(f"# {plan.fin:g} GHz, band {plan.band_a} -> {plan.band_b}, code {plan.code} -> "
          f"{plan.code + 1} at clk_sar(1), frozen from e0, MAN_CODE {plan.code_to} with the band "
          f"at e1; logic delay "
          f"{plan.t_logic * 1e12:.2f} ps; run of {plan.t_end * 1e9:.3f} ns, {secs:.1f} s")
    for k, t in plan.e.items():
        print(f"# {k}: clk_sar at {t * 1e9:.4f} ns, the logic's change at "
              f"{(t + plan.t_logic) * 1e9:.4f} ns")
    c1, err = check_steps(w, plan, half)
    # band bits where planned
    for bit, n in ((0, "b0"), (1, "b1")):
        if (plan.band_a ^ plan.band_b) >> bit & 1:
            tb = crossings(*w[n], half, "both")
            if len(tb) != 1 or abs(tb[0] - plan.t_band) > 2e-12:
                raise BenchError(f"{n} does not move once at {plan.t_band * 1e9:.4f} ns")
    # code bits where planned, no other
    moved = plan.code_bits()
    for i, ts in sorted(moved.items()):
        tb = crossings(*w[f"s{i}"], half, "both")
        if len(tb) != len(ts) or np.any(np.abs(tb - np.array(ts)) > 2e-12):
            raise BenchError(f"scode[{i}] crosses at {[round(t * 1e9, 4) for t in tb]} ns, "
                             f"planned {[round(t * 1e9, 4) for t in ts]} ns")
    at_e1 = sorted(i for i, ts in moved.items() if plan.t_band in ts)
    print(f"# the code: scode[{plan.code}] at {plan.t_dither * 1e9:.4f} ns (the dither), "
          f"{len(at_e1)} bits at {plan.t_band * 1e9:.4f} ns (to MAN_CODE {plan.code_to}: "
          f"{at_e1}), no other move")
    # gate shut through the change
    en_f = crossings(*w["en"], half, "fall")
    en_f = en_f[(en_f > plan.t_oe_fall) & (en_f < plan.t_band)]
    en_r = crossings(*w["en"], half, "rise")
    shut = bool(len(en_f)) and at(w["en"], plan.t_band) < half
    shut = shut and not np.any((en_r > en_f[0]) & (en_r < plan.t_oe_rise)) if len(en_f) else False
    t_co, v_co = w["clk_out"]
    win = (t_co >= plan.t_band) & (t_co <= plan.t_oe_rise)
    co_peak = float(np.max(v_co[win]))
    shut = shut and co_peak < LOW_RUNT * vdd
    margin = (plan.t_band - en_f[0]) if len(en_f) else float("nan")
    en_open = en_r[en_r > plan.t_oe_rise]
    print(f"# OBUF's en falls at {en_f[0] * 1e9:.4f} ns" if len(en_f) else "# en never fell",
          f"; the band bits move at {plan.t_band * 1e9:.4f} ns; oe rises at "
          f"{plan.t_oe_rise * 1e9:.4f} ns; en rises at "
          + (f"{en_open[0] * 1e9:.4f} ns" if len(en_open) else "never"))
    print(f"# clk_out's highest level from the band's move to oe's rise: "
          f"{co_peak / vdd * 100:.2f} % of vdd")
    # dl_out behind the shut gate
    dh, _ = spine_pulses(*w["dl_out"], vdd, plan.t_band)
    held = [p for p in dh if plan.t_band <= p["start"] <= plan.t_oe_rise]
    for p in held:
        print(f"# dl_out {'runt' if p['runt'] else 'high pulse'} at {p['start'] * 1e9:.4f} ns "
              f"(gate shut): width {p['width'] / T * 100:.2f} % of T, peak "
              f"{p['ext'] / vdd * 100:.1f} % of vdd")
    if not held:
        raise BenchError("dl_out: no pulse between the band's move and oe's rise")
    # line delay in each band, from an empty line
    ce = crossings(*w["clk_edge"], half, "rise")
    dr = crossings(*w["dl_out"], half, "rise")
    delays = []
    for n in (1, E0_STEP + 3):
        tl = ce[np.argmin(np.abs(ce - c1[n - 1]))]
        nxt = dr[dr > tl]
        delays.append(nxt[0] - tl if len(nxt) else float("nan"))
        print(f"# step {n}'s first launch at {tl * 1e9:.4f} ns: dl_out rises "
              + (f"{delays[-1] * 1e12:.1f} ps later" if len(nxt) else "never after it"))
    fs = judge("spine_out", w["spine_out"], plan)
    fc = judge("clk_out", w["clk_out"], plan)
    figure("u3_min_pulse_pct", fs["min_pulse_pct"], "%")
    figure("u3_min_high_width_pct", fs["min_high_width_pct"], "%")
    figure("u3_min_low_width_pct", fs["min_low_width_pct"], "%")
    figure("u3_min_height_pct", fs["min_height_pct"], "%")
    figure("u3_min_peak_pct", fs["min_peak_pct"], "%")
    figure("u3_min_depth_pct", fs["min_depth_pct"], "%")
    figure("u3_pulses", fs["pulses"], "pulses")
    figure("u3_pulses_before", fs["pulses_before"], "pulses")
    figure("u3_pulses_after", fs["pulses_after"], "pulses")
    figure("u3_runts", fs["runts"], "pulses")
    figure("u3_gate_shut", int(shut))
    figure("u3_shut_margin_ps", margin * 1e12, "ps")
    figure("u3_gate_reopened", int(fs["pulses_after"] >= 2))
    figure("u3_dl_out_min_pulse_pct", min(p["width"] for p in held) / T * 100, "%")
    figure("u3_dl_out_runts", sum(p["runt"] for p in held), "pulses")
    figure("clk_out_min_pulse_pct", fc["min_pulse_pct"], "%")
    figure("clk_out_min_height_pct", fc["min_height_pct"], "%")
    figure("u3_clk_sar_error_ps", err * 1e12, "ps")
    figure("u3_line_delay_old_ps", delays[0] * 1e12, "ps")
    if fs["pulses_after"] < 2:
        raise BenchError(f"{fs['pulses_after']} whole pulses reach the spine after oe's rise: "
                         "the gate's reopening is not shown (the line's delay in the new band: "
                         + (f"{delays[1] * 1e12:.1f} ps" if np.isfinite(delays[1]) else
                            "no dl_out edge after step 5's first launch") + ")")
    figure("u3_line_delay_new_ps", delays[1] * 1e12, "ps")
    if err > CLK_SAR_TOL:
        raise BenchError(f"clk_sar lies {err * 1e12:.2f} ps from the sources' plan (limit "
                         f"{CLK_SAR_TOL * 1e12:g} ps): D_CLK_SAR[{corner.process}] is stale")


if __name__ == "__main__":
    main(body)
