# ==================================================================================================
# benches/linelib.py: pieces shared by the delay line's benches
# ==================================================================================================
import numpy as np

from common import BenchError, crossings

NCELL = 32
LOCK_LO, LOCK_HI = 2, 29          # lockable codes
BAND_CODE = 24                    # band search tests code 24

# bench stand-in for TCTRL's clk_edge driver
CLOCK_DRIVER = """
.subckt bench_ckdrv in out vdd vss
Nd1n mid in vss vss nmos_lvt l=20n nfin=4
Nd1p mid in vdd vdd pmos_lvt l=20n nfin=4
Nd2n out mid vss vss nmos_lvt l=20n nfin=16
Nd2p out mid vdd vdd pmos_lvt l=20n nfin=16
Cw1 mid vss {wire_ff*1e-15*c_spread}
Cw2 out vss {wire_ff*1e-15*c_spread}
.ends bench_ckdrv
"""


# Transients start with the supply ramping from 0 (uic). An operating point needs gmin stepping,
# on which the MOS capacitors show singular internal nodes; a power-up has nothing to step.
RAMP = 100e-12        # supply ramp
T_SETTLE = 300e-12    # first stimulus edge
TMAX = "1p"           # 2 ps aborted at ff with the replica
TMAX_LINE_ONLY = "2p" # line cells alone


def ramp_points(v, segments=1):
    """PWL points of a level ramping from 0 to V over RAMP in SEGMENTS pieces.
    An acting truncation-error test needs the breakpoints (doc/failures/line_mm_ramp.md)."""
    return " ".join(f"{RAMP * i / segments:.4g} {v * i / segments:.6g}" for i in range(segments + 1))


def level(name, node, v, segments=1):
    """A static level that ramps with the supply (a plain 0 V source when V is 0)."""
    if v == 0:
        return f"V{name} {node} 0 0"
    return f"V{name} {node} 0 pwl({ramp_points(v, segments)})"


def band_sources(vdd, band=0, segments=1):
    """b0, b1 (ramped PWL sources, so that `band_alter` can reset them) with their wire loads."""
    v0, v1 = band_levels(band, vdd)
    return [f"Vb0 b0 0 pwl({ramp_points(v0, segments)})",
            f"Vb1 b1 0 pwl({ramp_points(v1, segments)})",
            "Cwb0 b0 vss {wire_ff*1e-15*c_spread}", "Cwb1 b1 vss {wire_ff*1e-15*c_spread}"]


def band_alter(band, vdd, segments=1):
    """.control lines that set the band sources for the next transient."""
    v0, v1 = band_levels(band, vdd)
    return [f"alter @vb0[pwl] = [ {ramp_points(v0, segments)} ]",
            f"alter @vb1[pwl] = [ {ramp_points(v1, segments)} ]"]


def dcdl_ports(sc, sb, rc):
    return (" ".join(f"{sc}{i}" for i in range(NCELL - 1, -1, -1)) + " "
            + " ".join(f"{sb}{i}" for i in range(NCELL - 1, -1, -1)) + " "
            + " ".join(f"{rc}{i}" for i in range(NCELL - 1, -1, -1)))


def ldrv_ports():
    return (" ".join(f"sc{i}" for i in range(NCELL - 1, -1, -1)) + " rst "
            + " ".join(f"rc{i}" for i in range(NCELL - 1, -1, -1)) + " "
            + " ".join(f"sb{i}" for i in range(NCELL - 1, -1, -1)))


def line_nodes(inst):
    """Probe names of every cell's dout in instance INST, cell 31 first, and dl_out."""
    return [f"{inst}.d{i}" for i in range(NCELL - 1, 0, -1)] + ["dl_out"]


def band_levels(band, vdd):
    """(b0, b1) voltages of a band."""
    return (vdd if band & 1 else 0.0), (vdd if band & 2 else 0.0)


def static_ic(vdd, ldrv=False):
    """.ic lines of the line's static state with clk_edge low (LDRV at code 31)."""
    ic = ["v(clk_edge)=0", f"v(xdrv.mid)={vdd}", "v(dl_out)=0"]
    for i in range(NCELL):
        ic += [f"v(xl.x{i}.x)={vdd}", f"v(xl.x{i}.pm)={vdd}", f"v(xl.x{i}.pr)={vdd}"]
        if i:
            ic.append(f"v(xl.d{i})=0")
        if ldrv:
            ic += [f"v(sb{i})={vdd if i < NCELL - 1 else 0}", f"v(rc{i})=0"]
    return [".ic " + " ".join(ic[k:k + 8]) for k in range(0, len(ic), 8)]


def first_cross(t, v, level, edge, after=0.0, name="node"):
    """First crossing of LEVEL after time AFTER; raises when the node never crosses."""
    c = crossings(t, v, level, edge)
    c = c[c > after]
    if len(c) == 0:
        raise BenchError(f"{name}: no {edge} crossing of {level:.3f} V after {after*1e12:.0f} ps")
    return float(c[0])


class LineTable:
    """Per-cell pass and entry delays of the line in each band (seconds).
    delay(k, b) = entry[b][k] + sum(pass_[b][0:k])."""

    def __init__(self, pass_, entry):
        self.pass_ = {b: np.asarray(v, float) for b, v in pass_.items()}
        self.entry = {b: np.asarray(v, float) for b, v in entry.items()}

    def delay(self, k, b):
        return self.entry[b][k] + float(np.sum(self.pass_[b][:k]))

    def curve(self, b):
        return np.array([self.delay(k, b) for k in range(NCELL)])

    def steps(self, b):
        """Delay steps between adjacent codes, 0 -> 1 .. 30 -> 31 (pass plus the entry change)."""
        c = self.curve(b)
        return np.diff(c)


def acquire(table, T, t_rep):
    """Band search and SAR on the table, early when line + replica < T; (band, R, F)."""
    early = lambda k, b: table.delay(k, b) + t_rep[b] < T
    band = 2 if early(BAND_CODE, 1) else 0
    if early(BAND_CODE, band):
        band += 1
    r = 0
    for bit in range(4, -1, -1):
        trial = r | (1 << bit)
        if early(trial, band):
            r = trial
    return band, r, r - 1


def cover(table, t_rep, f_lo=1.0e9, f_hi=2.0e9, step=0.02e9):
    """line.cover_margin_pct over the grid, with the rows and the count of F outside 2-29."""
    rows = []
    worst = np.inf
    out = 0
    n = int(round((f_hi - f_lo) / step))
    for j in range(n + 1):
        f = f_lo + j * step
        T = 1.0 / f
        band, r, F = acquire(table, T, t_rep)
        target = T - t_rep[band]
        lo = table.delay(LOCK_LO, band)
        hi = table.delay(LOCK_HI, band)
        margin = min(target - lo, hi - target) / T * 100.0
        if not (LOCK_LO <= F <= LOCK_HI):
            out += 1
        worst = min(worst, margin)
        rows.append((f, target, band, F, margin))
    return worst, rows, out


def overlap(table, bands=(0, 1, 2, 3)):
    """Specification's `line.band_overlap_pct`: for each adjacent pair, the delay range that both
    bands reach at lockable codes over the lower band's lockable span; the least (in %)."""
    least = np.inf
    for b in bands[:-1]:
        lo0, hi0 = table.delay(LOCK_LO, b), table.delay(LOCK_HI, b)
        lo1, hi1 = table.delay(LOCK_LO, b + 1), table.delay(LOCK_HI, b + 1)
        both = min(hi0, hi1) - max(lo0, lo1)
        least = min(least, both / (hi0 - lo0) * 100.0)
    return least
