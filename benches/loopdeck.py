# ==================================================================================================
# benches/loopdeck.py: the loop deck and its measurements
# ==================================================================================================
import json
import os
import re
import shutil
import subprocess
import time

import numpy as np

from common import ROOT, BenchError, count_n_devices, crossings, read_wrdata, run_ngspice

BLOCKS = ("rx", "tctrl", "smp", "ldrv", "dcdl", "obuf", "replica", "spine")
# the leaf cells (xschem) behind each block chosen as transistors
LEAVES = {"rx": ["rx"], "tctrl": ["tctrl"], "smp": ["smp"], "ldrv": ["ldrv"],
          "dcdl": ["dcdl_cell"], "obuf": ["obuf"], "replica": ["replica"], "spine": ["spine"]}
# the behavioural blocks' delays scale by corner as the architecture's inverter-chain probe
# (2.7, 3.7 and 4.7 ps a stage at ff, tt and ss)
BEHAV_SCALE = {"tt": 1.0, "ss": 4.7 / 3.7, "ff": 2.7 / 3.7}

RTL_VVP = os.path.join(ROOT, "build", "rtl", "boodle_ctrl.vvp")

STEP1_K = 4            # C1 of step 1, in source cycles
ACQ_STEPS = 8          # 2 band, 5 SAR, verify
TRACK_BEFORE = 11      # tracking steps before the phase step (step 9 opens OBUF's gate)
WINDOW_STEPS = 10      # the window: the last 10 of them
TRACK_AFTER = 8
PHASE_STEP = 0.10      # of T
# the logic's outputs after clk_sar's rise, by corner: the flow's timing report (flow/logic_delays.json,
# written by `make flow-delays`; the latest of scode, band, track and oe at the matching Liberty corner)
LOGIC_DELAYS = os.path.join(ROOT, "flow", "logic_delays.json")


def _logic_delays():
    try:
        data = json.load(open(LOGIC_DELAYS))
        return {c: float(data[c]["logic_delay_ps"]) * 1e-12 for c in ("ss", "tt", "ff")}
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise BenchError(f"{LOGIC_DELAYS}: no logic delay by corner ({e})") from None


LOGIC_DELAY = _logic_delays()
LOGIC_EDGE = 15e-12    # the logic's output edges, 0 to vdd
SRC_EDGE = 15e-12      # the ideal source's and rstn's edges (0-100 %, linear)
PAD_R, PAD_C = 50.0, 30e-15    # Rs and Cpad at r_spread = c_spread = 1 (build_deck's pad)
PAD_LINES = (f"Rs src pad {{{PAD_R:g}*r_spread}}", f"Cpad pad 0 {{{PAD_C * 1e15:g}e-15*c_spread}}")


def pad_edge(ramp, tau):
    """20-80 % time at the pad of a linear 0-100 % source ramp RAMP through the pad's RC TAU."""
    def v(t):
        if t <= ramp:
            return (t - tau * (1 - np.exp(-t / tau))) / ramp
        return 1 - tau * (1 - np.exp(-ramp / tau)) / ramp * np.exp(-(t - ramp) / tau)

    def cross(level):
        lo, hi = 0.0, ramp + 40 * tau
        for _ in range(200):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if v(mid) < level else (lo, mid)
        return (lo + hi) / 2
    return cross(0.8) - cross(0.2)


def source_ramp(edge, tau):
    """The source's 0-100 % ramp that gives EDGE (20-80 %) at the pad through TAU."""
    if edge <= pad_edge(1e-15, tau) * 1.001:
        raise BenchError(f"a {edge * 1e12:.2f} ps pad edge is faster than the pad's RC allows "
                         f"({pad_edge(1e-15, tau) * 1e12:.2f} ps)")
    lo, hi = 1e-15, 10 * edge
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if pad_edge(mid, tau) < edge else (lo, mid)
    return (lo + hi) / 2
PCLK_MHZ = 97.3        # APB clock in the retune run, asynchronous to the input
RETUNE_HOLD = 200e-9   # CTRL.RETUNE held high this long in the retune run (pclk rises)
# CTRL (doc/registers.md) with MODE 0, N 2, MAN_BAND 0, MAN_CODE 24 (the reset values) and
# RETUNE (bit 1) set, then cleared
CTRL_KEEP = (2 << 4) | (24 << 9)
CTRL_WRITES = (CTRL_KEEP | 0x2, CTRL_KEEP)

VECTORS = [  # name, ngspice vector
    ("src", "v(src)"), ("ck", "v(xcore.ck)"), ("clk_edge", "v(xcore.clk_edge)"),
    ("sample_range", "v(xcore.sample_range)"), ("fb", "v(fb)"), ("dl_out", "v(dl_out)"),
    ("early", "v(early)"), ("clk_sar", "v(clk_sar)"), ("restart", "v(restart)"),
    ("lock", "v(lock)"), ("range_err", "v(range_err)"), ("retune", "v(retune)"),
    ("track", "v(track)"), ("oe", "v(oe)"), ("clk_out", "v(clk_out)"),
    ("spine_out", "v(spine_out)"), ("rstn", "v(rstn)"), ("code", "v(code)"), ("band", "v(band)"),
    ("i_ip", "vip#branch"), ("pad", "v(pad)"),
]


def ensure_rtl():
    """build/rtl/boodle_ctrl.vvp, rebuilt by `make rtl` when missing or older than rtl/*.sv."""
    srcs = [os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl"))
            if f.endswith(".sv")]
    if not srcs:
        raise BenchError("rtl/*.sv missing")
    if not os.path.exists(RTL_VVP) or \
            os.path.getmtime(RTL_VVP) < max(os.path.getmtime(s) for s in srcs):
        proc = subprocess.run(["make", "-C", ROOT, "rtl"], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
        if proc.returncode != 0 or not os.path.exists(RTL_VVP):
            raise BenchError("make rtl failed:\n" + proc.stdout)
    return RTL_VVP


class Stimulus:
    """Times of the stimulus: source edges, release, phase step, APB write, end."""

    # a bench's own stimulus (build_deck's STIM) may set these: pclk running free with this
    # period and APB idle (pclk_free, s), and the IP's supply as a PWL source's lines (vip)
    pclk_free = None
    vip = None
    src_edge = SRC_EDGE    # the source's 0-100 % ramp (loop: source_ramp of src_edge_ps)

    def __init__(self, fin_ghz, vdd, retune=False, ctrl=None, t_end=None, pin_retune=None):
        self.fin_ghz = fin_ghz
        self.T = T = 1e-9 / fin_ghz
        self.vdd = vdd
        self.retune = retune or pin_retune is not None
        self.pin = pin_retune is not None
        self.t0 = 0.25 * T
        self.t_release = self.t0 + 1.5 * T        # at a falling source edge
        self.n_steps = ACQ_STEPS + TRACK_BEFORE + TRACK_AFTER
        self.writes = []
        if ctrl:
            # a run of CTRL writes (the S5 bench): CTRL = data at the first pclk rise at or after
            # each wanted time (two pclk cycles apart at least: setup and access), no phase step,
            # the run's end T_END
            if retune or pin_retune is not None or t_end is None:
                raise BenchError("a CTRL-write run needs its end and no retune")
            self.tp = 1e-6 / PCLK_MHZ
            self.k_step = None
            n_prev = -2
            for t_want, data in ctrl:
                n = max(int(np.ceil(t_want / self.tp - 0.5 - 1e-9)), n_prev + 2)
                self.writes.append((n, 0x0, data))
                n_prev = n
            self.t_writes = [(n + 0.5) * self.tp for n, _, _ in self.writes]
            self.t_end = t_end
            self.k_max = int(np.ceil((t_end - self.t0) / T)) + 2
        elif self.pin:
            # retune_pin high from t0 + k_on T for `hold` cycles (t_write to t_clear), then the
            # synchroniser 2, the last flush 1, acquisition, `track` cycles of tracking
            k_on, hold, track = pin_retune
            self.k_step = None
            self.t_write = self.t0 + k_on * T
            self.t_clear = self.t_write + hold * T
            self.t_end = self.t_clear + max(LOGIC_DELAY.values()) + (2 + 1 + 3 * ACQ_STEPS + track) * T
            self.k_max = int(np.ceil((self.t_end - self.t0) / T)) + 2
        elif retune:
            self.k_step = None
            # CTRL.RETUNE = 1: retune rises at a pclk edge near C1 of step 12; = 0 RETUNE_HOLD
            # later
            self.tp = 1e-6 / PCLK_MHZ
            t_want = self.t0 + (STEP1_K + 3 * (ACQ_STEPS + 3)) * T
            n1 = int(np.ceil(t_want / self.tp))               # pclk rise that takes the write
            n2 = n1 + int(np.ceil(RETUNE_HOLD / self.tp))
            self.writes = [(n1, 0x0, CTRL_WRITES[0]), (n2, 0x0, CTRL_WRITES[1])]
            self.t_write = (n1 + 0.5) * self.tp               # pclk rises at (n + 0.5) tp
            self.t_clear = (n2 + 0.5) * self.tp
            # synchroniser 2, last flush 1, acquisition, 15 cycles of tracking
            self.t_end = self.t_clear + max(LOGIC_DELAY.values()) + (2 + 1 + 3 * ACQ_STEPS + 15) * T
            self.k_max = int(np.ceil((self.t_end - self.t0) / T)) + 2
        else:
            self.k_c1 = STEP1_K + 3 * (ACQ_STEPS + TRACK_BEFORE)     # C1 of step 20
            self.k_step = self.k_c1 + 1                               # C2 of step 20
            self.k_max = STEP1_K + 3 * self.n_steps + 1
            self.t_end = self.t0 + (STEP1_K + 3 * self.n_steps - 0.5 + PHASE_STEP) * T + 0.3e-9

    def rise(self, k):
        """The ideal source's rising 50 % crossing of cycle k."""
        shift = PHASE_STEP * self.T if self.k_step is not None and k >= self.k_step else 0.0
        return self.t0 + k * self.T + shift

    def t_phase(self):
        """Launches before this time belong to steps before the phase step."""
        return self.rise(self.k_c1) - self.T / 4 if self.k_step is not None else None

    def source_pwl(self):
        v, e, pts = self.vdd, self.src_edge / 2, ["0 0"]
        for k in range(self.k_max):
            tr = self.rise(k)
            tf = tr + self.T / 2
            pts += [f"{tr - e:.6e} 0", f"{tr + e:.6e} {v}", f"{tf - e:.6e} {v}", f"{tf + e:.6e} 0"]
        return pwl_lines(pts)

    def rstn_pwl(self, power_on_pulse=False):
        v, e = self.vdd, SRC_EDGE / 2
        if power_on_pulse:
            # high for 20 ps at power-on: an event-driven simulator (the co-simulated logic) sees
            # its asynchronous reset only on the falling edge
            pts = [f"0 {v}", f"20e-12 {v}", f"{20e-12 + 2 * e:.6e} 0"]
        else:
            pts = ["0 0"]
        pts += [f"{self.t_release - e:.6e} 0", f"{self.t_release + e:.6e} {v}"]
        return pwl_lines(pts)

    def pin_pwl(self):
        """The retune pin's level (pin retune runs)."""
        v, e = self.vdd, SRC_EDGE / 2
        return pwl_lines(["0 0", f"{self.t_write - e:.6e} 0", f"{self.t_write + e:.6e} {v}",
                          f"{self.t_clear - e:.6e} {v}", f"{self.t_clear + e:.6e} 0"])

    def apb_pwl(self):
        """PWL sources of psel, penable, pwrite and the pwdata bits that some write sets, for the
        writes (n, address, data): each one's access phase is at pclk rise n, its setup phase
        at rise n - 1 (pclk rises at (m + 0.5) tp, falls at (m + 1) tp; the signals move at the
        falling edges). Returns {net: pwl} and the set of pwdata bits driven."""
        v, e, tp = self.vdd, 20e-12, self.tp
        fall = lambda m: (m + 1.0) * tp

        def pulses(spans):
            pts = ["0 0"]
            for t_on, t_off in spans:
                pts += [f"{t_on - e:.6e} 0", f"{t_on + e:.6e} {v}", f"{t_off - e:.6e} {v}",
                        f"{t_off + e:.6e} 0"]
            return pwl_lines(pts)
        if any(a != 0 for _, a, _ in self.writes):
            raise BenchError("the deck ties paddr to 0: only CTRL writes are driven")
        setup = [(fall(n - 2), fall(n)) for n, _, _ in self.writes]
        enable = [(fall(n - 1), fall(n)) for n, _, _ in self.writes]
        out = {"psel": pulses(setup), "penable": pulses(enable), "pwrite": pulses(setup)}
        bits = sorted({b for _, _, d in self.writes for b in range(16) if d >> b & 1})
        for b in bits:
            out[f"pwdata{b}"] = pulses([sp for sp, (_, _, d) in zip(setup, self.writes)
                                        if d >> b & 1])
        return out, set(bits)


def local_vvp(vvp, folder, name):
    """A copy of the logic's compiled VVP in the run folder FOLDER (ngspice's working directory),
    under a lower-case name of this deck's own, NAME_ctrl.vvp; returns that relative name for
    d_cosim's sim_args. ngspice lower-cases the .model line, its quoted strings included, so an
    absolute path with a capital letter in it (a checkout under /tmp/ci.AbC, say) named no file:
    the logic never started and the loop never locked. Each deck gets its own copy, written
    whole and then renamed, so that decks run side by side in one folder (loop_behav) never read a
    half-written file."""
    rel = f"{name}_ctrl.vvp".lower()
    if not re.fullmatch(r"[a-z0-9_.]+", rel):
        raise BenchError(f"deck name {name!r}: the logic's file name {rel!r} would not survive "
                         "ngspice's lower-casing")
    tmp = os.path.join(folder, rel + ".part")
    shutil.copyfile(vvp, tmp)
    os.replace(tmp, os.path.join(folder, rel))
    return rel


def pwl_lines(pts):
    out, line = [], "+ PWL("
    for p in pts:
        if len(line) + len(p) > 95:
            out.append(line)
            line = "+ "
        line += p + " "
    out.append(line.rstrip() + ")")
    return "\n".join(out)


# Start-up breakpoints (benches loop and startup): a source on its own node whose PWL corners,
# every 5 ps over the first 300 ps, are breakpoints, at each of which ngspice restarts with a short
# step of order 1. At tt the loop's operating point ends in source stepping, and with trtol 3 or 4
# the first 70-80 ps aborted without them (doc/failures/loop_cost_trtol.md).
START_STEP_PS, START_PS = 5, 300
START = ("Vstart start 0", pwl_lines([f"{i * START_STEP_PS}p {(i % 2) * 1e-3:g}"
                                      for i in range(START_PS // START_STEP_PS + 1)]),
         "Rstart start 0 1k")


def bus(prefix, n=32):
    return " ".join(f"{prefix}{i}" for i in range(n - 1, -1, -1))


def build_deck(corner, fin_ghz, choice, name, netlist=None, tmax_ps=2.0, retune=False, trtol=None,
               options="", uic=False, extra=(), ctrl=None, t_end=None, pin_retune=None, stim=None,
               vvp=None):
    """Write the deck text. CHOICE maps each block to 'behav' or 'tx'. NETLIST holds the leaf
    cells of the 'tx' blocks ($SIGNOFF_NETLIST). TRTOL, when given, restores the transient's
    truncation-error tolerance that XSPICE otherwise forces to 1 in any deck with 'A' devices
    (ngspice's xtrtol). OPTIONS are added to the `.option` line (method=trap always). UIC starts
    the transient from zero node voltages (the supplies and sources at their t = 0 values) instead
    of an operating point. EXTRA lines (the bench's own, e.g. a breakpoint source) go before
    `.option`. PIN_RETUNE, (k_on, hold, track) in input cycles, makes a pin retune run (Stimulus).
    STIM, a bench's own Stimulus, replaces the one built from the arguments; VVP, the logic
    compiled another way (e.g. another PCLK_KHZ), replaces build/rtl/boodle_ctrl.vvp.
    Returns (deck, stimulus, included files)."""
    for b in BLOCKS:
        if choice.get(b) not in ("behav", "tx"):
            raise BenchError(f"block {b}: choice {choice.get(b)!r} is neither behav nor tx")
    vvp = local_vvp(vvp or ensure_rtl(), corner.dir, name)
    stim = stim or Stimulus(fin_ghz, corner.vdd, retune=retune, ctrl=ctrl, t_end=t_end,
                            pin_retune=pin_retune)
    files = [corner.header]
    if any(choice[b] == "tx" for b in BLOCKS):
        if not netlist or not os.path.exists(netlist):
            raise BenchError("transistor blocks chosen but no cell netlist given")
        text = open(netlist).read().lower()
        missing = [leaf for b in BLOCKS if choice[b] == "tx" for leaf in LEAVES[b]
                   if not re.search(r"^\s*\.subckt\s+" + leaf + r"\s", text, re.MULTILINE)]
        if missing:
            raise BenchError(f"transistor netlist of {', '.join(missing)} missing in {netlist}")
        files.append(netlist)
    for b in BLOCKS:
        if choice[b] == "behav":
            files.append(os.path.join(ROOT, "spice", "behav", b + ".spice"))
        elif b == "dcdl":
            files.append(os.path.join(ROOT, "spice", "dcdl.spice"))
    files.append(os.path.join(ROOT, "spice", "boodle_core.spice"))
    for f in files:
        if not os.path.exists(f):
            raise BenchError(f"{f} missing")
    scale = BEHAV_SCALE.get(corner.name, 1.0)
    wire = "{wire_ff*1e-15*c_spread}"
    T = stim.T
    adc = "adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)"
    # the logic's outputs: their 50 % crossing LOGIC_DELAY after clk_sar's 50 % crossing
    # (input bridge 1 ps + d_cosim delay + half the output edge)
    if corner.name not in LOGIC_DELAY:
        raise BenchError(f"{LOGIC_DELAYS}: no logic delay for corner {corner.name}")
    cosim_delay = LOGIC_DELAY[corner.name] - 1e-12 - LOGIC_EDGE / 2
    lines = [
        f"* BOODLE loop: corner {corner.name}, {fin_ghz} GHz, "
        + ", ".join(f"{b} {choice[b]}" for b in BLOCKS)
        + (", pin retune run" if stim.pin else ", retune run" if retune else "")
        + (", CTRL writes" if ctrl else ""),
        *[f".include {f}" for f in files],
        f".param behav_scale={scale:.6g}",
        "",
        "* supplies: the IP alone on vip; the bench's parts (spine stand-in) on vb",
        *(["Vip vdd_ip 0 {vdd}"] if stim.vip is None else ["Vip vdd_ip 0", stim.vip]),
        "Vb vdd_b 0 {vdd}",
        "",
        "* the input clock: ideal source, Rs and Cpad (project conventions, \"Simulation\")",
        "Vsrc src 0", stim.source_pwl(),
        *PAD_LINES,
        f"Cw_src src 0 {wire}",
        f"Cw_pad pad 0 {wire}",
        "* the sequencer's release (TCTRL's rstn) and the logic's presetn (the same release)",
        "Vrstn rstn 0", stim.rstn_pwl(),
        "Vprst presetn 0", stim.rstn_pwl(power_on_pulse=True),
        f"Cw_rstn rstn 0 {wire}",
        "",
        "* the IP",
        "Xcore pad clk_out rstn clk_sar restart early",
        f"+ {bus('s')}",
        "+ b1 b0 track oe oe_clr retune fb dl_out vdd_ip 0 boodle_core",
        "* the spine stand-in: 20 fF at clk_out, three repeaters, the last into 5 fF (inside spine)",
        "Cload clk_out 0 {20e-15*c_spread}",
        "Xspine clk_out spine_out vdd_b 0 spine",
        "",
        "* the logic, co-simulated (Icarus); APB: pclk still and tied off, except in runs with CTRL",
        "* writes (retune, S5);",
        "* prdata and pslverr stay on digital nodes of their own (read by no one)",
    ]
    wbits = set()
    if stim.writes:
        tp = stim.tp
        lines += [f"Vpclk pclk 0 PULSE(0 {{vdd}} {tp / 2:.6e} 20e-12 20e-12 {tp / 2 - 20e-12:.6e} "
                  f"{tp:.6e})"]
        apb, wbits = stim.apb_pwl()
        for n, pwl in apb.items():
            lines += [f"V{n} {n} 0", pwl]
    elif stim.pclk_free:
        tp = stim.pclk_free
        lines += [f"Vpclk pclk 0 PULSE(0 {{vdd}} {tp / 2:.6e} 20e-12 20e-12 {tp / 2 - 20e-12:.6e} "
                  f"{tp:.6e})", "Vpsel psel 0 0", "Vpenable penable 0 0", "Vpwrite pwrite 0 0"]
    else:
        lines += ["Vpclk pclk 0 0", "Vpsel psel 0 0", "Vpenable penable 0 0", "Vpwrite pwrite 0 0"]
    apb_nets = ["pclk", "psel", "penable", "pwrite"] + [f"pwdata{b}" for b in sorted(wbits)]
    if stim.pin:
        lines += ["* the announced retune by the pin", "Vretune_pin retune_pin 0", stim.pin_pwl()]
        apb_nets.append("retune_pin")
    lines += [f"Cw_{n} {n} 0 {wire}" for n in apb_nets]
    # the logic's inputs in declaration order: clk_sar restart early pclk presetn psel penable
    # pwrite paddr[3:0] pwdata[15:0] retune_pin; paddr, the undriven pwdata bits and (but in a
    # pin retune run) retune_pin tied low
    wd = [f"pwdata{b}" if b in wbits else "0" for b in range(15, -1, -1)]
    lines += [
        "Alg_in [clk_sar restart early pclk presetn psel penable pwrite 0 0 0 0",
        "+ " + " ".join(wd) + (" retune_pin]" if stim.pin else " 0]"),
        "+ [d_clk_sar d_restart d_early d_pclk d_presetn d_psel d_penable d_pwrite d_a3 d_a2 d_a1 d_a0",
        "+ d_w15 d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0",
        "+ d_retune_pin]",
        "+ lg_in",
        f".model lg_in {adc}",
        "Alogic [d_clk_sar d_restart d_early d_pclk d_presetn d_psel d_penable d_pwrite d_a3 d_a2",
        "+ d_a1 d_a0 d_w15 d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1",
        "+ d_w0 d_retune_pin]",
        f"+ [{bus('d_prdata', 16)}",
        f"+ {bus('d_s')}",
        "+ d_b1 d_b0 d_track d_oe d_oe_clr d_retune d_lock d_range_err d_pslverr] boodle_ctrl",
        f".model boodle_ctrl d_cosim(simulation=\"ivlng\" sim_args=[\"{vvp}\"] "
        f"delay={cosim_delay:.4e})",
        f"Alg_out [{bus('d_s')}",
        "+ d_b1 d_b0 d_track d_oe d_oe_clr d_retune d_lock d_range_err]",
        f"+ [{bus('s')}",
        "+ b1 b0 track oe oe_clr retune lock range_err] lg_out",
        f".model lg_out dac_bridge(out_low=0 out_high={{vdd}} t_rise={LOGIC_EDGE:.3e} "
        f"t_fall={LOGIC_EDGE:.3e})",
    ]
    lines += [f"Cw_s{i} s{i} 0 {wire}" for i in range(31, -1, -1)]
    lines += [f"Cw_{n} {n} 0 {wire}" for n in ("b1", "b0", "track", "oe", "oe_clr", "retune",
                                                 "lock", "range_err")]
    # read-outs (bench only, no load): the code (32 less the ones of scode) and the band
    ssum = " + ".join(f"v(s{i})" for i in range(32))
    lines += [
        "",
        "* read-outs: code = 32 - ones(scode), band = 2 b1 + b0 (linear in the bits' voltages)",
        "Bcode code 0 V = 32 - (" + ssum[:60],
    ]
    rest = ssum[60:]
    while rest:
        lines.append("+ " + rest[:90])
        rest = rest[90:]
    lines[-1] += ") / {vdd}"
    lines += [
        "Bband band 0 V = (2 * v(b1) + v(b0)) / {vdd}",
        *extra,
        "",
        f".option method=trap {options}".rstrip(),
        f".tran 1e-12 {stim.t_end:.6e} 0 {tmax_ps * 1e-12:.3e}" + (" uic" if uic else ""),
        ".control",
        *([f"set xtrtol={trtol}"] if trtol else []),
        "run",
        "rusage all",
        f"wrdata {name}.dat " + " ".join(v for _, v in VECTORS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), stim, files


# The operating point's singular-matrix and gmin-stepping notes are judged by common.run_ngspice
# (op_notes_harmless), as for every bench.
def simulate(corner, fin_ghz, choice, name, netlist=None, tmax_ps=2.0, retune=False, trtol=None,
             options="", uic=False, extra=(), ctrl=None, t_end=None, pin_retune=None, stim=None,
             vvp=None):
    """Build, run and read the loop (CTRL, T_END: a run of CTRL writes; PIN_RETUNE: a pin retune
    run; Stimulus; STIM, VVP: build_deck's). Returns (waves, stim, info)."""
    deck, stim, files = build_deck(corner, fin_ghz, choice, name, netlist, tmax_ps, retune, trtol,
                                   options, uic, extra, ctrl, t_end, pin_retune, stim, vvp)
    log, secs = run_ngspice(corner, name, deck)
    m = re.search(r"Transient iterations\s*=\s*(\d+)", log)
    if not m:
        raise BenchError(f"{name}: no transient iteration count in the log")
    iters = int(m.group(1))
    m = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    points = int(m.group(1)) if m else 0
    waves = read_wrdata(os.path.join(corner.dir, name + ".dat"), [n for n, _ in VECTORS])
    info = {"wall_s": secs, "iterations": iters, "timepoints": points,
            "devices": count_n_devices(deck, corner.dir)}
    return waves, stim, info


def _at(w, t):
    return float(np.interp(t, w[0], w[1]))


def measure(waves, stim, vdd):
    """Every loop figure from the waveforms. Raises BenchError when the loop never locks or a
    figure cannot be measured; returns a dict of results and a list of decisions."""
    T, half = stim.T, vdd / 2
    cr = lambda n, e="rise": crossings(waves[n][0], waves[n][1], half, e)
    cs_r, sr_f, ce_r, fb_r = cr("clk_sar"), cr("sample_range", "fall"), cr("clk_edge"), cr("fb")
    t_rel = cr("rstn")
    if len(t_rel) != 1:
        raise BenchError(f"rstn: {len(t_rel)} rising crossings, expected 1")
    t_rel = t_rel[0]
    # the steps: one clk_sar rise each; a step's decision is sample_range's last fall before it
    steps, prev = [], -1.0
    for i, tc in enumerate(cs_r):
        falls = sr_f[(sr_f > prev) & (sr_f <= tc)]
        prev = tc
        st = {"n": i + 1, "t_cs": tc, "code": int(round(_at(waves["code"], tc))),
              "band": int(round(_at(waves["band"], tc))),
              "early": _at(waves["early"], tc) > half, "t_dec": None, "margin_ps": None,
              "track": False, "launch": None, "restart": _at(waves["restart"], tc) > half}
        if len(falls) and not st["restart"]:
            td = falls[-1]
            st["t_dec"] = td
            near = ce_r[np.abs(ce_r - (td - T)) < T / 4]
            if len(near):
                tl = near[0]
                st["launch"] = tl
                st["track"] = _at(waves["track"], tl) > half
                lo, hi = (tl + T / 2, tl + 1.5 * T) if st["track"] else (tl, tl + 2.5 * T)
                judged = fb_r[(fb_r > lo) & (fb_r < hi)]
                if len(judged):
                    st["margin_ps"] = (td - judged[0]) * 1e12
        steps.append(st)
    res = {"decisions": steps}
    lock_r = cr("lock")
    err_r = cr("range_err")
    res["range_err"] = len(err_r) > 0
    if len(lock_r) == 0:
        res["locked"] = False
        return res
    res["locked"] = True
    t_lock = lock_r[0]
    res["t_lock"] = t_lock
    res["lock_cycles"] = (t_lock - t_rel) / T
    ver = [s for s in steps if s["t_cs"] < t_lock]
    if not ver:
        raise BenchError("lock rose before any clk_sar edge")
    res["verify_step"] = ver[-1]["n"]
    res["lock_code"] = int(round(_at(waves["code"], t_lock + 0.1e-9)))
    res["lock_band"] = int(round(_at(waves["band"], t_lock + 0.1e-9)))
    if stim.retune:
        rt = cr("retune")
        rt = rt[rt > t_lock]
        if len(rt) == 0:
            raise BenchError("retune never rose after lock")
        rt_f = cr("retune", "fall")
        rt_f = rt_f[rt_f > rt[0]]
        if len(rt_f) == 0:
            raise BenchError("retune never fell after its rise")
        res["t_retune"] = rt[0]
        res["t_retune_fall"] = rt_f[0]
        lost = cr("lock", "fall")
        lost = lost[(lost > t_lock) & (lost < rt_f[0])]
        if len(lost) == 0:
            raise BenchError("lock did not fall while retune was high")
        # relock: counted from retune's fall (the loop is held flushed while it is high)
        relock = lock_r[lock_r > rt_f[0]]
        res["relock_cycles"] = (relock[0] - rt_f[0]) / T if len(relock) else None
        after = [s for s in steps if len(relock) and s["t_cs"] > relock[0]
                 and s["t_dec"] is not None]
        res["relock_track_failures"] = sum(after[i]["early"] == after[i - 1]["early"]
                                           for i in range(1, len(after)))
        res["relock_decisions_checked"] = max(len(after) - 1, 0)
        return res
    if stim.k_step is None:
        return res          # a run of CTRL writes (S5): its bench reads the decisions
    # tracking steps: after the verify, with a decision, launched before the phase step
    t_ph = stim.t_phase()
    track = [s for s in steps if s["n"] > res["verify_step"] and s["t_dec"] is not None]
    before = [s for s in track if s["launch"] is not None and s["launch"] < t_ph]
    res["track_steps_before"] = len(before)
    res["track_failures"] = sum(before[i]["early"] == before[i - 1]["early"]
                                for i in range(1, len(before)))
    res["track_checked"] = max(len(before) - 1, 0)
    if len(before) < WINDOW_STEPS:
        raise BenchError(f"only {len(before)} tracking steps before the phase step "
                         f"(lock at step {res['verify_step']}): the window needs {WINDOW_STEPS}")
    win = before[-WINDOW_STEPS:]
    la, lb = win[0]["launch"], win[-1]["launch"]
    w0, w1 = la - T / 2, lb + 3 * T - T / 2
    res["window"] = (w0, w1, win[0]["n"], win[-1]["n"])
    # phase error: source rise to the spine output's rise one period later
    src_r, sp_r = cr("src"), cr("spine_out")
    errs = []
    for ts in src_r[(src_r >= w0) & (src_r < w1)]:
        near = sp_r[np.abs(sp_r - (ts + T)) < T / 2]
        if len(near) != 1:
            raise BenchError(f"spine output: {len(near)} rising edges one period after the "
                             f"source edge at {ts * 1e9:.3f} ns")
        errs.append(near[0] - (ts + T))
    if len(errs) != 3 * WINDOW_STEPS:
        raise BenchError(f"{len(errs)} source edges in the window, expected {3 * WINDOW_STEPS}")
    errs = np.array(errs)
    res["phase_error_pct"] = abs(errs.mean()) / T * 100
    res["phase_error_mean_ps"] = errs.mean() * 1e12
    res["phase_error_pp_ps"] = (errs.max() - errs.min()) * 1e12
    # tracking dither: the skew per cycle, pk-pk over the window (the same 30 cycles), and the
    # spine output's period P[k] = T + e[k+1] - e[k] (the ideal source's period is T before the
    # step), its largest change from one cycle to the next
    res["dither_pkpk_ps"] = res["phase_error_pp_ps"]
    res["dither_pkpk_pct"] = (errs.max() - errs.min()) / T * 100
    periods = np.diff(errs)
    res["period_jump_ps"] = float(np.abs(np.diff(periods)).max()) * 1e12
    res["period_jump_pct"] = res["period_jump_ps"] * 1e-12 / T * 100
    res["skews_ps"] = errs * 1e12
    # loop delay: the n-th clk_edge rise after lock against the n-th fb rise after it
    ce = ce_r[ce_r > t_lock]
    fb = fb_r[fb_r > ce[0]] if len(ce) else np.array([])
    n = min(len(ce), len(fb))
    sel = [i for i in range(n) if w0 <= ce[i] < w1]
    if len(sel) != 3 * WINDOW_STEPS:
        raise BenchError(f"{len(sel)} launch edges matched in the window, expected "
                         f"{3 * WINDOW_STEPS}")
    loop = np.array([fb[i] - ce[i] for i in sel]) / T
    if loop.max() - loop.min() > 0.5:
        raise BenchError(f"launch-to-fb delays spread over {loop.min():.2f} to {loop.max():.2f} "
                         "periods: edges were lost or added in the line")
    res["lock_periods"] = float(loop.mean())
    # power of the IP over the window
    t, i = waves["i_ip"]
    m = (t >= w0) & (t <= w1)
    if m.sum() < 10:
        raise BenchError("too few points in the power window")
    res["power_uw"] = float(-vdd * np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]) * 1e6) + 0.0
    res["after_step"] = [s for s in track if s["launch"] is not None and s["launch"] >= t_ph]
    return res


def print_decisions(res, out=print):
    for s in res["decisions"]:
        if s["restart"]:
            out(f"# decision {s['n']}: none (restart high: TCTRL's flush, the logic restarts)")
            continue
        if s["t_dec"] is None:
            out(f"# decision {s['n']}: none (no decision edge before this clk_sar)")
            continue
        m = "none" if s["margin_ps"] is None else f"{s['margin_ps']:.1f}"
        mode = "track" if s["track"] else "acq"
        flag = ""
        if s["margin_ps"] is not None and (s["margin_ps"] > 0) != s["early"]:
            flag = "  (decision against the margin's sign)"
        out(f"# decision {s['n']}: early={int(s['early'])} margin={m} ps  code={s['code']} "
            f"band={s['band']} {mode}{flag}")


def report(res, info, stim, suffix=""):
    """Print a run's figures (name = number) and its decisions; raise when it never locked."""
    from common import figure
    print_decisions(res)
    if res.get("range_err"):
        print(f"# range_err rose in this run{suffix}")
    if not res["locked"]:
        raise BenchError(f"the loop never locked (run{suffix or ' ' + str(stim.fin_ghz)})")
    print(f"# lock at step {res['verify_step']}: code {res['lock_code']}, band {res['lock_band']}")
    figure("lock_cycles" + suffix, res["lock_cycles"], "cycles")
    if stim.retune:
        if res["relock_cycles"] is None:
            raise BenchError(f"no relock after the retune (run{suffix})")
        print(f"# retune high from {res['t_retune'] * 1e9:.3f} to "
              f"{res['t_retune_fall'] * 1e9:.3f} ns; relock counted from its fall")
        figure("relock_cycles" + suffix, res["relock_cycles"], "cycles")
        figure("relock_track_failures" + suffix, res["relock_track_failures"], "decisions")
    else:
        w0, w1, n0, n1 = res["window"]
        print(f"# window: steps {n0} to {n1}, {w0 * 1e9:.3f} to {w1 * 1e9:.3f} ns")
        figure("lock_periods" + suffix, res["lock_periods"], "periods")
        figure("phase_error_pct" + suffix, res["phase_error_pct"], "%")
        print(f"# phase error: mean {res['phase_error_mean_ps']:.2f} ps, "
              f"peak-to-peak {res['phase_error_pp_ps']:.2f} ps over the window")
        figure("dither_pkpk_ps" + suffix, res["dither_pkpk_ps"], "ps")
        figure("dither_pkpk_pct" + suffix, res["dither_pkpk_pct"], "%")
        figure("period_jump_ps" + suffix, res["period_jump_ps"], "ps")
        figure("period_jump_pct" + suffix, res["period_jump_pct"], "%")
        print("# skew to the ideal source per cycle over the window, ps: "
              + " ".join(f"{x:+.1f}" for x in res["skews_ps"]))
        figure("power_uw" + suffix, res["power_uw"], "uW")
        figure("track_failures" + suffix, res["track_failures"], "decisions")
        print(f"# {res['track_checked']} tracking decisions compared before the phase step")
    figure("wall_s" + suffix, info["wall_s"], "s")
    figure("sim_iterations" + suffix, info["iterations"], "iterations")
    figure("devices" + suffix, info["devices"], "devices")
    print(f"# {info['timepoints']} timepoints")
