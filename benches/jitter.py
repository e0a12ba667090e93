# ==================================================================================================
# benches/jitter.py: added random jitter from .noise and edge slopes
# ==================================================================================================
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from common import BenchError, crossings, figure, logical_lines, main, run_ngspice  # noqa: E402
import linelib  # noqa: E402
from linelib import CLOCK_DRIVER, NCELL, RAMP, band_levels, dcdl_ports, level  # noqa: E402
from model import tables  # noqa: E402
from rx import pad_network, pad_source  # noqa: E402

WIRE = "{wire_ff*1e-15*c_spread}"

# ---- integration band
F_LO = 1e6             # jitter band's lower end
F_LO_10K = 1e4         # second figure's lower end
F_HI = 1e15            # past every node's bandwidth
PTS_DEC = 20
TAIL_SHARE = 0.01      # last decade's largest share

# ---- transients
TMAX = 1e-12           # slopes read from the waveform
SLOPE_H = 0.25e-12     # slope difference half-width
PRE = 20e-12           # a stage may lead its driver
REL_CYCLES = 1.75      # rstn low from power-up
LAUNCH = 6             # measured pad edge
CHAIN_CELLS = 10       # probe's measured cells
CHAIN_GUARD = 2        # entry and load cells
FB_LOAD_FINS = 4       # SMP's fb input stand-in
SR_LOAD_FINS = 4       # SMP's sample_range input stand-in
OP_TOL = 2e-3          # frozen bias tolerance, V


# ================================================================ measurement

def integrate_psd(f, s, f_lo, f_hi):
    """Integral of S over [F_LO, F_HI], each interval a power law through its end points."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2:
        raise ValueError("integrate_psd: frequency and density must be equal 1-d arrays")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(s)):
        raise ValueError("integrate_psd: a value is not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("integrate_psd: frequencies must be positive and rising")
    if np.any(s < 0):
        raise ValueError("integrate_psd: a power density is negative")
    if f_lo < f[0] * (1 - 1e-9) or f_hi > f[-1] * (1 + 1e-9) or f_hi <= f_lo:
        raise ValueError(f"integrate_psd: [{f_lo:g}, {f_hi:g}] is outside the data "
                         f"[{f[0]:g}, {f[-1]:g}]")
    lf = np.log(f)
    ls = np.log(np.where(s > 0, s, 1.0))
    pts = np.unique(np.clip(np.concatenate(([f_lo, f_hi], f)), f_lo, f_hi))
    total = 0.0
    for a, b in zip(pts[:-1], pts[1:]):
        i = min(max(np.searchsorted(f, a, side="right") - 1, 0), len(f) - 2)
        y1, y2 = s[i], s[i + 1]
        if y1 <= 0 or y2 <= 0:
            ya = np.interp(a, f, s)
            yb = np.interp(b, f, s)
            total += 0.5 * (ya + yb) * (b - a)
            continue
        n = (ls[i + 1] - ls[i]) / (lf[i + 1] - lf[i])
        ya = y1 * (a / f[i]) ** n
        if abs(n + 1) < 1e-9:
            total += ya * a * np.log(b / a)
        else:
            total += ya * a / (n + 1) * ((b / a) ** (n + 1) - 1)
    return total


def tail_share(f, s, f_lo):
    """Share of the integral from F_LO that lies in the data's last decade."""
    whole = integrate_psd(f, s, f_lo, f[-1])
    if whole <= 0:
        return 0.0
    return integrate_psd(f, s, f[-1] / 10, f[-1]) / whole


def edge_slope(t, v, tc, h=SLOPE_H):
    """dV/dt at time TC (central difference over +-H on the linearly interpolated waveform)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if len(t) < 2 or t.shape != v.shape or np.any(np.diff(t) <= 0):
        raise ValueError("edge_slope: the waveform needs rising times and as many values")
    if not (t[0] <= tc - h and tc + h <= t[-1]):
        raise ValueError(f"edge_slope: {tc:g} s lies outside the waveform")
    return float((np.interp(tc + h, t, v) - np.interp(tc - h, t, v)) / (2 * h))


def crossing_after(t, v, lvl, edge, after):
    """The first crossing of LVL in direction EDGE ('rise' or 'fall') after time AFTER."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"crossing_after: edge {edge!r}")
    x = crossings(t, v, lvl, edge)
    x = x[x > after]
    if not len(x):
        raise BenchError(f"no {edge} crossing of {lvl:.3f} V after {after * 1e12:.1f} ps")
    return float(x[0])


def jitter_sq(variance_v2, slope_v_per_s):
    """Timing variance (s^2) of an edge: node voltage variance over the squared slope."""
    if not np.isfinite(variance_v2) or variance_v2 < 0:
        raise ValueError(f"jitter_sq: variance {variance_v2!r}")
    if not np.isfinite(slope_v_per_s) or slope_v_per_s == 0:
        raise ValueError(f"jitter_sq: slope {slope_v_per_s!r}")
    return variance_v2 / slope_v_per_s ** 2


def power_sum(parts):
    """Root of the sum of squares (independent sources add in power)."""
    parts = np.asarray(list(parts), float)
    if parts.size == 0 or not np.all(np.isfinite(parts)):
        raise ValueError("power_sum: no parts, or a part is not finite")
    return float(np.sqrt(np.sum(parts ** 2)))


def worst(named):
    """(name, value) of the largest value in NAMED, a dict; fails on an empty or non-finite one."""
    if not named:
        raise ValueError("worst: nothing to pick from")
    for k, v in named.items():
        if not np.isfinite(v):
            raise ValueError(f"worst: {k} is not finite")
    k = max(named, key=lambda n: named[n])
    return k, named[k]


# ================================================================ netlist

def tokens(line):
    """Whitespace tokens of a SPICE line, keeping {..} and '..' expressions whole."""
    out, cur, depth, quote = [], "", 0, False
    for ch in line:
        if ch == "'" and depth == 0:
            quote = not quote
        elif ch == "{" and not quote:
            depth += 1
        elif ch == "}" and not quote:
            depth -= 1
        if ch.isspace() and depth == 0 and not quote:
            if cur:
                out.append(cur)
                cur = ""
        else:
            cur += ch
    if cur:
        out.append(cur)
    if depth or quote:
        raise BenchError(f"unbalanced expression in: {line}")
    return out


def read_subckts(text, into=None):
    """{name: (ports, body lines)} of every .subckt in TEXT (names lowercase)."""
    sub = {} if into is None else into
    cur = None
    for ln in logical_lines(text):
        tok = tokens(ln.lower())
        if tok[0] == ".subckt":
            cur = tok[1]
            sub[cur] = ([p for p in tok[2:] if "=" not in p], [])
        elif tok[0].startswith(".ends"):
            cur = None
        elif cur is not None:
            sub[cur][1].append(ln)
    return sub


def top_lines(text):
    """The lines of TEXT outside its .subckt definitions."""
    out, inside = [], False
    for ln in logical_lines(text):
        low = ln.lower()
        if low.startswith(".subckt"):
            inside = True
        elif low.startswith(".ends"):
            inside = False
        elif not inside:
            out.append(ln)
    return out


class Device:
    """A flat device: name (instance path), kind ('n', 'r', 'c'), nodes, and the rest of its line."""

    def __init__(self, name, kind, nodes, tail):
        self.name, self.kind, self.nodes, self.tail = name, kind, nodes, tail

    def channel(self):
        """Nodes its conduction joins: drain and source, or a resistor's two ends."""
        if self.kind == "n":
            return [self.nodes[0], self.nodes[2]]
        if self.kind == "r":
            return list(self.nodes)
        return []


def flatten(lines, subckts, prefix="", portmap=None):
    """Devices of LINES with ngspice's node names, and the nodes held by top-level V sources."""
    portmap = portmap or {}
    devs, driven = [], set()

    def node(n):
        n = n.lower()
        if n == "0" or n in portmap:
            return portmap.get(n, n)
        return prefix + n if prefix else n
    for ln in lines:
        tok = tokens(ln)
        if tok[0].startswith("."):
            continue
        name = tok[0].lower()
        k = name[0]
        if k == "n":
            devs.append(Device(prefix + name, "n", [node(x) for x in tok[1:5]], tok[5:]))
        elif k in "rc":
            devs.append(Device(prefix + name, k, [node(x) for x in tok[1:3]], tok[3:]))
        elif k == "x":
            args = [x for x in tok[1:] if "=" not in x]
            sub = args[-1].lower()
            if sub not in subckts:
                raise BenchError(f"flatten: subcircuit {sub} is not defined")
            ports, body = subckts[sub]
            if len(ports) != len(args) - 1:
                raise BenchError(f"flatten: {name} gives {len(args) - 1} nodes to {sub} "
                                 f"({len(ports)} ports)")
            pm = {p: node(a) for p, a in zip(ports, args[:-1])}
            d, _ = flatten(body, subckts, prefix + name + ".", pm)
            devs += d
        elif k == "v" and not prefix:
            driven.update(node(x) for x in tok[1:3])
        elif k in "bi" or k == "v":
            continue
        else:
            raise BenchError(f"flatten: element {tok[0]} is not handled")
    return devs, driven


def stage_of(devices, obs, held):
    """The stage that drives node OBS: its free nodes (OBS and every node joined to it through a
    channel, held nodes excepted) and every device with a terminal on them."""
    by_node = {}
    for d in devices:
        for n in d.channel():
            by_node.setdefault(n, []).append(d)
    free, todo = set(), [obs]
    while todo:
        n = todo.pop()
        if n in free or n in held:
            continue
        free.add(n)
        for d in by_node.get(n, []):
            todo += [m for m in d.channel() if m not in free]
    if obs in held:
        raise BenchError(f"stage {obs}: the node is held by a source")
    devs = [d for d in devices if any(n in free for n in d.nodes)]
    return free, devs


# ================================================================ decks

def path_netlist(c, band, code, T):
    """Pad source, Rs and Cpad, RX, TCTRL in tracking, the line at BAND and CODE, OBUF into 20 fF
    and the spine stand-in, the replica with SMP's fb stand-in on dl_out."""
    vdd = c.vdd
    v0, v1 = band_levels(band, vdd)
    rel = REL_CYCLES * T
    L = [f"* jitter bench: pad to OBUF at band {band}, code {code}, {1e-9 / T:g} GHz, corner {c.name}",
         c.includes("spice/dcdl.spice"),
         f"Vdd vdd 0 pwl(0 0 {RAMP:.4g} {vdd:.6g})",
         "Vdl vdd_line vdd 0",
         pad_source("Vsrc", "src", T, vdd=f"{vdd:.6g}", delay=0.5 * T),
         pad_network("src", "pad"),
         "Xrx pad ck vdd 0 rx",
         f"Vrstn rstn 0 pwl(0 0 {rel:.6g} 0 {rel + 15e-12:.6g} {vdd:.6g})",
         "Vretune retune 0 0",
         level("track", "track", vdd),
         f"Crstn rstn 0 {WIRE}", f"Cretune retune 0 {WIRE}", f"Ctrack track 0 {WIRE}",
         "Xtctrl ck rstn retune track clk_edge sample_range smp_en rst_dcdl rst_dff clk_sar "
         "restart vdd 0 tctrl",
         f"Nsrp srl sample_range vdd vdd pmos_lvt l=20n nfin={SR_LOAD_FINS // 2}",
         f"Nsrn srl sample_range 0 0 nmos_lvt l=20n nfin={SR_LOAD_FINS // 2}",
         f"Csrl srl 0 {WIRE}",
         "Crdc rst_dcdl 0 {7.5e-15*c_spread}", "Csen smp_en 0 {0.3e-15*c_spread}",
         "Crdf rst_dff 0 {0.3e-15*c_spread}", "Ccs clk_sar 0 {0.3e-15*c_spread}",
         "Crs restart 0 {0.3e-15*c_spread}",
         level("b0", "b0", v0), level("b1", "b1", v1),
         f"Cwb0 b0 0 {WIRE}", f"Cwb1 b1 0 {WIRE}"]
    L += code_levels(vdd, code)
    L += [f"Xl clk_edge {dcdl_ports('sc', 'sb', 'rc')} b0 b1 dl_out vdd_line 0 dcdl",
          level("oe", "oe", vdd),
          f"Vclr clr 0 pwl(0 0 {RAMP:.4g} {vdd:.6g} {rel:.6g} {vdd:.6g} {rel + 15e-12:.6g} 0)",
          f"Cwoe oe 0 {WIRE}", f"Cwclr clr 0 {WIRE}",
          "Xob dl_out oe clr out vdd 0 obuf", "Cload out 0 {20e-15*c_spread}",
          "Xsp out sout vdd 0 spine",
          "Vtr1 trim1 0 0", "Vtr0 trim0 0 0", "Xrep dl_out trim1 trim0 fb vdd 0 replica",
          f"Nfbp fbl fb vdd vdd pmos_lvt l=20n nfin={FB_LOAD_FINS // 2}",
          f"Nfbn fbl fb 0 0 nmos_lvt l=20n nfin={FB_LOAD_FINS // 2}",
          f"Cfbl fbl 0 {WIRE}"]
    return L


def code_levels(vdd, code):
    """scode, scode_bar and rcode of CODE at LDRV's levels (rst_dcdl low), with wire loads."""
    L = []
    for i in range(NCELL):
        sc = i >= code
        rc = i > 0 and i - 1 >= code
        L += [level(f"sc{i}", f"sc{i}", vdd if sc else 0.0),
              level(f"sb{i}", f"sb{i}", 0.0 if sc else vdd),
              level(f"rc{i}", f"rc{i}", vdd if rc else 0.0),
              f"Cwsc{i} sc{i} 0 {WIRE}", f"Cwsb{i} sb{i} 0 {WIRE}", f"Cwrc{i} rc{i} 0 {WIRE}"]
    return L


def path_stages(band, code):
    """(observed node, edge, block, cell) of every switching stage, pad to OBUF's output, for the
    rising edge at the pad."""
    S = [("pad", "rise", "source", None), ("xrx.n1", "fall", "rx", None),
         ("xtctrl.ckt", "rise", "tctrl", None), ("xtctrl.ceg", "fall", "tctrl", None),
         ("clk_edge", "rise", "tctrl", None)]
    for i in range(code, -1, -1):
        S += [(f"xl.x{i}.x", "fall", "line", i), (f"xl.d{i}" if i else "dl_out", "rise", "line", i)]
    S += [("xob.g", "fall", "obuf", None), ("out", "rise", "obuf", None)]
    return S


def chain_netlist(c, band, T):
    """The probe: CHAIN_CELLS + 2 line cells in a chain, the first entered from the bench's clock
    driver, the last loading the chain's output as a next cell does."""
    vdd = c.vdd
    v0, v1 = band_levels(band, vdd)
    n = CHAIN_CELLS + CHAIN_GUARD
    L = [f"* jitter bench: chain probe of {CHAIN_CELLS} line cells, band {band}, corner {c.name}",
         c.includes(), CLOCK_DRIVER,
         f"Vdd vdd 0 pwl(0 0 {RAMP:.4g} {vdd:.6g})",
         f"Vck ck 0 pulse(0 {vdd:.6g} {linelib.T_SETTLE:.4g} 15p 15p {T / 2 - 15e-12:.4g} {T:.4g})",
         "Xdrv ck clk_edge vdd 0 bench_ckdrv",
         level("b0", "b0", v0), level("b1", "b1", v1), f"Cwb0 b0 0 {WIRE}", f"Cwb1 b1 0 {WIRE}",
         level("hi", "hi", vdd)]
    # entry, passes, load cell
    for i in range(n - 1, -1, -1):
        din = "0" if i == n - 1 else f"c{i + 1}"
        sc, sb = ("hi", "0") if i == n - 1 else ("0", "hi")
        L.append(f"Xc{i} clk_edge {din} {sc} {sb} 0 b0 b1 c{i} vdd 0 dcdl_cell")
    return L


def chain_stages():
    S = []
    for i in range(CHAIN_CELLS, 0, -1):
        S += [(f"xc{i}.x", "fall", "chain", i), (f"c{i}", "rise", "chain", i)]
    return S


def tran_control(c, tstart, tstop, nodes, dat):
    vec = " ".join(f"v({n})" for n in sorted(nodes))
    return [f".option method=trap rshunt=1e9 {tables.NEWTON}",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"save {vec}",
            f"tran 0.5p {tstop:.6e} {tstart:.6e} {TMAX:.3g} uic",
            f"wrdata {dat} {vec}", ".endc", ".end", ""]


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: {name: column}."""
    with open(path) as fh:
        head = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(head):
        raise BenchError(f"{path}: {data.shape[1]} columns under {len(head)} names")
    out = {}
    for i, h in enumerate(head):
        m = re.fullmatch(r"v\((.*)\)", h)
        out[m.group(1) if m else h] = data[:, i]
    return out


# ================================================================ frozen stages

class Stage:
    def __init__(self, index, obs, edge, block, cell, free, devices):
        self.index, self.obs, self.edge, self.block, self.cell = index, obs, edge, block, cell
        self.free, self.devices = sorted(free), devices
        self.t = self.slope = None
        self.bias = {}
        self.currents = {}

    def local(self, n):
        return f"s{self.index}_{re.sub(r'[^a-z0-9]', '_', n)}"

    def dev_name(self, k):
        return f"{self.devices[k].kind}s{self.index}d{k}"

    def netlist(self, hold):
        """The stage frozen at its bias: held nodes on DC sources, free nodes on DC sources (HOLD)
        or on the current sources that keep them at the bias (the noise deck)."""
        L, held = [], sorted({n for d in self.devices for n in d.nodes} - set(self.free))
        for j, n in enumerate(held):
            if n != "0":
                L.append(f"Vs{self.index}h{j} {self.local(n)} 0 dc {self.bias[n]:.9g} ac 0")
        for k, d in enumerate(self.devices):
            nodes = " ".join("0" if n == "0" else self.local(n) for n in d.nodes)
            L.append(f"{self.dev_name(k)} {nodes} {' '.join(d.tail)}")
        for j, n in enumerate(self.free):
            if hold:
                L.append(f"Vs{self.index}f{j} {self.local(n)} 0 dc {self.bias[n]:.9g}")
            else:
                L.append(f"Is{self.index}f{j} {self.local(n)} 0 dc {self.currents[n]:.9e}")
        if not hold:
            L.append(f"Vs{self.index}in s{self.index}_noise_in 0 dc 0 ac 1")
            L.append(f"Rs{self.index}in s{self.index}_noise_in 0 1")
        return L


def find_stages(deck, cells_text, stage_list):
    subs = read_subckts(cells_text)
    read_subckts(open(os.path.join(tables.ROOT, "spice", "dcdl.spice")).read(), subs)
    read_subckts(deck, subs)
    devs, driven = flatten(top_lines(deck), subs)
    held = driven | {"0"}
    out = []
    for i, (obs, edge, block, cell) in enumerate(stage_list):
        free, sd = stage_of(devs, obs, held)
        out.append(Stage(i, obs, edge, block, cell, free, sd))
    return out


def bias_from(stages, w, vdd, t_first):
    """Each stage's crossing, slope and node voltages, in path order from T_FIRST."""
    t = w["time"]
    after = t_first
    for s in stages:
        if s.obs not in w:
            raise BenchError(f"stage {s.obs}: not in the transient's data")
        s.t = crossing_after(t, w[s.obs], vdd / 2, s.edge, after - PRE)
        s.slope = edge_slope(t, w[s.obs], s.t)
        if (s.slope > 0) != (s.edge == "rise"):
            raise BenchError(f"stage {s.obs}: slope {s.slope:g} against a {s.edge} edge")
        for n in {n for d in s.devices for n in d.nodes} - {"0"}:
            if n not in w:
                raise BenchError(f"stage {s.obs}: node {n} not in the transient's data")
            s.bias[n] = float(np.interp(s.t, t, w[n]))
        after = s.t


def hold_run(c, name, head, stages):
    L = [f"* jitter bench: {name}, every stage held at its bias", head]
    for s in stages:
        L += s.netlist(hold=True)
    L += [".control", "op"]
    for s in stages:
        L += [f"print " + " ".join(f"vs{s.index}f{j}#branch" for j in range(len(s.free)))]
    L += [".endc", ".end", ""]
    log, _ = run_ngspice(c, name, "\n".join(L))
    vals = dict(re.findall(r"^\s*(vs\d+f\d+#branch)\s*=\s*(\S+)", log, re.M))
    for s in stages:
        for j, n in enumerate(s.free):
            key = f"vs{s.index}f{j}#branch"
            if key not in vals:
                raise BenchError(f"{name}: no current for {key}")
            s.currents[n] = float(vals[key])


def noise_run(c, name, head, stages, f_lo):
    """Per stage and device: (total, flicker) output spectra at the stage's node (V^2/Hz)."""
    L = [f"* jitter bench: {name}, every stage frozen at its bias, .noise at each", head]
    for s in stages:
        L += s.netlist(hold=False)
        L += [".nodeset " + " ".join(f"v({s.local(n)})={s.bias[n]:.9g}" for n in s.free)]
    L += [".control", "op",
          "print " + " ".join(f"v({s.local(n)})" for s in stages for n in s.free)]
    files = []
    for s in stages:
        dat = os.path.join(c.dir, f"{name}_{s.index}.dat")
        vec = ["onoise_spectrum"]
        for k, d in enumerate(s.devices):
            if d.kind == "c":
                continue
            vec.append(f"onoise_{s.dev_name(k)}")
            if d.kind == "n":
                vec.append(f"onoise_{s.dev_name(k)}_1overf")
        L += ["destroy all",
              f"noise v({s.local(s.obs)}) vs{s.index}in dec {PTS_DEC} {f_lo:g} {F_HI:g} 1",
              "setplot previous", f"wrdata {dat} " + " ".join(vec)]
        files.append((s, dat, vec))
    L += [".endc", ".end", ""]
    log, _ = run_ngspice(c, name, "\n".join(L))
    op = dict(re.findall(r"^\s*v\((s\d+_\w+)\)\s*=\s*(\S+)", log, re.M))
    for s in stages:
        for n in s.free:
            v = op.get(s.local(n))
            if v is None:
                raise BenchError(f"{name}: no operating point for {s.local(n)}")
            if abs(float(v) - s.bias[n]) > OP_TOL:
                raise BenchError(f"{name}: stage {s.obs} node {n} sits at {float(v):.4f} V, its "
                                 f"bias is {s.bias[n]:.4f} V")
    spectra = {}
    for s, dat, vec in files:
        data = np.loadtxt(dat, ndmin=2)
        if data.shape[1] != 2 * len(vec):
            raise BenchError(f"{dat}: {data.shape[1]} columns, expected {2 * len(vec)}")
        f = data[:, 0]
        col = {v: data[:, 2 * i + 1] ** 2 for i, v in enumerate(vec)}
        per = {}
        for k, d in enumerate(s.devices):
            if d.kind == "c":
                continue
            tot = col[f"onoise_{s.dev_name(k)}"]
            fl = col.get(f"onoise_{s.dev_name(k)}_1overf", np.zeros_like(f))
            per[d.name] = (tot, fl)
        summed = sum(tot for tot, _ in per.values())
        whole = col["onoise_spectrum"]
        if np.max(np.abs(summed - whole) / np.maximum(whole, 1e-300)) > 1e-3:
            raise BenchError(f"{dat}: the devices' spectra do not add up to the node's")
        spectra[s.index] = (f, per)
    return spectra


# ================================================================ the figures

def block_of(dev_name):
    """The block a device belongs to (its instance), for the by-block sums."""
    top = dev_name.split(".")[0]
    return {"xrx": "rx", "xtctrl": "tctrl", "xl": "line", "xob": "obuf", "rs": "source",
            "xc": "chain"}.get(top, "chain" if top.startswith("xc") else "load")


def cell_of(dev_name):
    m = re.match(r"xl\.x(\d+)\.", dev_name) or re.match(r"xc(\d+)\.", dev_name)
    return int(m.group(1)) if m else None


def contributions(stages, spectra, f_lo, f_hi=F_HI):
    """Rows (stage, device, block, cell, thermal s^2, flicker s^2) integrated from F_LO to F_HI,
    each over its stage's squared slope; and each stage's tail share."""
    rows, tails = [], {}
    for s in stages:
        f, per = spectra[s.index]
        node = sum(tot for tot, _ in per.values())
        tails[s.index] = tail_share(f, node, f_lo)
        for dn, (tot, fl) in per.items():
            v_tot = integrate_psd(f, tot, f_lo, f_hi)
            v_fl = integrate_psd(f, fl, f_lo, f_hi)
            rows.append((s, dn, block_of(dn), cell_of(dn),
                         jitter_sq(max(v_tot - v_fl, 0.0), s.slope), jitter_sq(v_fl, s.slope)))
    return rows, tails


def sums(rows, key):
    out = {}
    for r in rows:
        k = key(r)
        th, fl = out.get(k, (0.0, 0.0))
        out[k] = (th + r[4], fl + r[5])
    return out


def density(stages, spectra, key):
    """Jitter spectral density (s^2/Hz) by KEY(stage, device), on the common frequency grid."""
    out, f0 = {}, None
    for s in stages:
        f, per = spectra[s.index]
        f0 = f if f0 is None else f0
        for dn, (tot, _) in per.items():
            k = key(s, dn)
            out[k] = out.get(k, 0.0) + tot / s.slope ** 2
    return f0, out


def report_stages(stages, rows):
    per = sums(rows, lambda r: r[0].index)
    print("# stage  node                  edge  block   t ps      slope V/ps  thermal fs  flicker fs")
    for s in stages:
        th, fl = per[s.index]
        print(f"# {s.index:4d}  {s.obs:20s}  {s.edge:4s}  {s.block:6s}  {s.t * 1e12:8.2f}  "
              f"{s.slope * 1e-12:+10.4f}  {np.sqrt(th) * 1e15:10.2f}  {np.sqrt(fl) * 1e15:10.2f}")


def write_density(path, f, dens, names):
    with open(path, "w") as fh:
        fh.write("# jitter spectral density by source, s^2/Hz (written by benches/jitter.py)\n")
        fh.write("freq_hz," + ",".join(names) + "\n")
        for i, x in enumerate(f):
            fh.write(f"{x:.6e}," + ",".join(f"{dens[n][i]:.6e}" if n in dens else "0"
                                             for n in names) + "\n")


# ================================================================ the bench

def measure(c, name, deck_lines, stage_list, nodes_extra, t_first, tstart, tstop):
    """Transient, bias points, frozen stages and their noise: (stages, spectra, 1 MHz rows,
    10 kHz rows, tails)."""
    cells = open(c.netlist).read() if c.netlist else ""
    deck = "\n".join(deck_lines)
    stages = find_stages(deck, cells, stage_list)
    nodes = set(nodes_extra)
    for s in stages:
        nodes |= {n for d in s.devices for n in d.nodes} - {"0"}
    dat = os.path.join(c.dir, f"{name}.dat")
    run_ngspice(c, name, deck + "\n" + "\n".join(tran_control(c, tstart, tstop, nodes, dat)))
    w = read_table(dat)
    bias_from(stages, w, c.vdd, t_first)
    head = c.includes()
    hold_run(c, f"{name}_hold", head, stages)
    spectra = noise_run(c, f"{name}_noise", head, stages, F_LO_10K)
    rows, tails = contributions(stages, spectra, F_LO)
    rows10k, _ = contributions(stages, spectra, F_LO_10K)
    bad = {s.obs: tails[s.index] for s in stages if tails[s.index] > TAIL_SHARE}
    if bad:
        raise BenchError("the spectra do not fall off before the band's end: " + ", ".join(
            f"{k} {v:.2%}" for k, v in bad.items()))
    # spectra cut short, not judged
    for f_hi, what in ((1e11, "100 GHz"), (c.param("fin_ghz") * 0.5e9, "f/2")):
        cut, _ = contributions(stages, spectra, F_LO, f_hi)
        print(f"# {name}: integrated from 1 MHz to {what} only, "
              f"{np.sqrt(sum(r[4] + r[5] for r in cut)) * 1e12:.4f} ps rms")
    return stages, spectra, rows, rows10k


def body(c):
    fin = c.param("fin_ghz")
    T = 1e-9 / fin
    ps, fs = 1e12, 1e15
    band, r, F, dec, tab = tables.lock_search(c, T * ps)
    print(f"# lock search at {fin:g} GHz, corner {c.name}: band {band}, R {r}, F {F} "
          f"(model.blocks.acquire on this bench's tables; bands measured {tab['bands']})")
    for (b, k, e), m in zip(dec, tab["search_margins_ps"]):
        print(f"#   band {b} code {k:2d}: {'early' if e else 'late '}  margin {m:+.2f} ps")
    if not (2 <= F <= 29):
        raise BenchError(f"the search ended outside the lockable codes (band {band}, F {F})")
    figure("lock_band", band)
    figure("lock_code", F)

    # ---- the path
    launch = 0.5 * T + LAUNCH * T          # measured pad edge
    line_est = tab["line_ps"][band][F] / ps
    tstart = launch - 0.1 * T
    tstop = launch + 0.1e-9 + line_est + 0.15e-9
    stages, spectra, rows, rows10k = measure(
        c, "jpath", path_netlist(c, band, F, T), path_stages(band, F), ["src", "sout"],
        launch, tstart, tstop)
    report_stages(stages, rows)
    total = sums(rows, lambda r: 0)[0]
    rj = np.sqrt(total[0] + total[1])
    figure("rj_ps", rj * ps, "ps rms")
    figure("thermal_rj_ps", np.sqrt(total[0]) * ps, "ps rms")
    figure("flicker_rj_ps", np.sqrt(total[1]) * ps, "ps rms")
    t10 = sums(rows10k, lambda r: 0)[0]
    figure("rj_10k_ps", np.sqrt(t10[0] + t10[1]) * ps, "ps rms")
    figure("flicker_10k_rj_ps", np.sqrt(t10[1]) * ps, "ps rms")
    blocks = sums(rows, lambda r: r[2])
    for b in ("source", "rx", "tctrl", "line", "obuf"):
        th, fl = blocks.get(b, (0.0, 0.0))
        figure(f"{b}_rj_ps", np.sqrt(th + fl) * ps, "ps rms")
    other = {k: v for k, v in blocks.items() if k not in ("source", "rx", "tctrl", "line", "obuf")}
    th_o = sum(v[0] + v[1] for v in other.values())
    figure("load_rj_ps", np.sqrt(th_o) * ps, "ps rms")
    cells = sums([r for r in rows if r[2] == "line"], lambda r: r[3])
    per_cell = {i: np.sqrt(th + fl) for i, (th, fl) in cells.items()}
    for i in range(F, -1, -1):
        figure(f"line_cell{i}_rj_fs", per_cell[i] * fs, "fs rms")
    k, v = worst({f"cell{i}": per_cell[i] for i in range(F)})
    figure("line_worst_pass_cell", int(k[4:]))
    figure("line_worst_pass_rj_fs", v * fs, "fs rms")
    figure("line_entry_rj_fs", per_cell[F] * fs, "fs rms")
    delay = stages[-1].t - stages[0].t
    figure("path_delay_ps", delay * ps, "ps")
    f, dens = density(stages, spectra, lambda s, d: block_of(d))
    write_density(os.path.join(c.dir, "jitter_density.csv"), f, dens,
                  ["source", "rx", "tctrl", "line", "obuf", "load"])

    # ---- the chain probe
    n = CHAIN_CELLS + CHAIN_GUARD
    t0 = linelib.T_SETTLE + T                  # second launch
    per_cell_ps = tab["pass_ps"][band][1:NCELL - 1].mean() / ps
    cst, cspec, crows, _ = measure(
        c, "jchain", chain_netlist(c, band, T), chain_stages(), ["clk_edge"],
        t0, t0 - 0.1 * T, t0 + (n + 2) * per_cell_ps + 0.1e-9)
    report_stages(cst, crows)
    ccells = sums(crows, lambda r: r[0].cell)
    cj = {i: np.sqrt(th + fl) for i, (th, fl) in ccells.items()}
    cth = np.sqrt(np.mean([th for th, _ in ccells.values()]))
    cfl = np.sqrt(np.mean([fl for _, fl in ccells.values()]))
    stage_rj = np.sqrt(np.mean([x ** 2 for x in cj.values()]))
    cdelay = (cst[-1].t - cst[1].t) / (CHAIN_CELLS - 1)
    figure("chain_cell_rj_fs", stage_rj * fs, "fs rms")
    figure("chain_cell_thermal_fs", cth * fs, "fs rms")
    figure("chain_cell_flicker_fs", cfl * fs, "fs rms")
    figure("chain_cell_delay_ps", cdelay * ps, "ps")
    figure("chain_rj_per_sqrt_ps_fs", stage_rj / np.sqrt(cdelay * ps) * fs, "fs/sqrt(ps)")
    k, v = worst({f"cell{i}": x for i, x in cj.items()})
    figure("chain_worst_cell_rj_fs", v * fs, "fs rms")
    figure("chain_line_estimate_ps", stage_rj * np.sqrt(F + 1) * ps, "ps rms")


if __name__ == "__main__":
    main(body)
