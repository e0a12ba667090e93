# ==================================================================================================
# model/blocks.py: one function a block, each its equation
# ==================================================================================================
import numpy as np

NCELL = 32
CODE_LO, CODE_HI = 2, 29        # lockable codes (architecture, "Operation")
BAND_CODE = 24                  # band search tests code 24 (design review R8)
NBAND = 4


# ---------------------------------------------------------------- the analog path

def rx_delay(tab):
    """RX: t_ck = t_src + d_rx   (pad source rising crossing to ck rising crossing)."""
    return float(tab["rx_ps"])


def launch(tab, t_ck):
    """TCTRL's launch edge: t_launch = t_ck + d_launch   (ck rising to clk_edge rising)."""
    return t_ck + float(tab["launch_ps"])


def decision_edge(tab, t_ck):
    """TCTRL's decision edge: t_dec = t_ck + d_decide   (ck rising of C2 to sample_range falling)."""
    return t_ck + float(tab["decide_ps"])


def line_delay(tab, band, code, edge="rise"):
    """The line: d_line(b, k, e) = entry(b, k, e) + pass(b, k-1, e) + ... + pass(b, 0, e)
    (measured table, clk_edge to dl_out, edge e rising or falling, the clock running)."""
    return float(tab["line_ps" if edge == "rise" else "line_fall_ps"][band][code])


def replica_delay(tab, band, edge="rise"):
    """The replica: d_rep(b, e) = dl_out to fb, edge e, behind band b's last cell."""
    return float(tab["replica_ps" if edge == "rise" else "replica_fall_ps"][band])


def loop_delay_ps(tab, band, code):
    """Launch to fb: d_loop(b, k) = d_line(b, k) + d_rep(b)."""
    return line_delay(tab, band, code) + replica_delay(tab, band)


def fb_edge(tab, t_launch, band, code):
    """The fb edge that a launch causes: t_fb = t_launch + d_loop(b, k)."""
    return t_launch + loop_delay_ps(tab, band, code)


def margin_ps(tab, period_ps, band, code):
    """SMP's margin for the edge launched in C1 of period T (ps; > 0: early):

        m = (T + d_decide + a) - (d_launch + d_loop(b, k)) = T + offset - d_loop(b, k)

    the decision edge (from the next rising ck) plus SMP's aperture a, less the fb edge; offset =
    d_decide - d_launch + a (tables.measure)."""
    return period_ps + float(tab["offset_ps"]) - loop_delay_ps(tab, band, code)


def sample(tab, t_fb, t_open, t_dec):
    """SMP's flop at a gated fb edge: early = 1 when sample_range is high at t_fb - a, i.e.

        t_open <= t_fb < t_dec + a

    (t_open: sample_range's rise; t_dec: its fall, the decision edge; a: the aperture)."""
    return t_open <= t_fb < t_dec + float(tab["aperture_ps"])


def early(tab, period_ps, band, code, noise_ps=0.0, rng=None):
    """SMP's decision on a single edge:  early = m + n > 0,  n ~ N(0, noise_ps) from RNG (a numpy
    Generator the caller seeds; none drawn when noise_ps is 0)."""
    m = margin_ps(tab, period_ps, band, code)
    if noise_ps:
        if rng is None:
            raise ValueError("early(): noise_ps needs a seeded numpy Generator (rng)")
        m += noise_ps * rng.standard_normal()
    return bool(m > 0)


def out_delay(tab, band, code):
    """Source to the spine's output: d_out = d_rx + d_launch + d_line(b, k) + d_obuf(b) + d_spine(b)."""
    return (rx_delay(tab) + float(tab["launch_ps"]) + line_delay(tab, band, code)
            + float(tab["obuf_ps"][band]) + float(tab["spine_ps"][band]))


def phase_error_ps(tab, period_ps, band, code):
    """Static phase error at a code (specification, `loop.phase_error_pct`): the spine output's
    crossing less the source's crossing one period later, e = d_out(b, k) - T."""
    return out_delay(tab, band, code) - period_ps


def loop_periods(tab, period_ps, band, code):
    """Loop delay in periods (specification, `loop.lock_periods`): d_loop(b, k) / T."""
    return loop_delay_ps(tab, band, code) / period_ps


# ---------------------------------------------------------------- the logic (at rising clk_sar)

def band_step1(is_early):
    """Band search, step 1 (band 1 at code 24): band = 2 if early else 0."""
    return 2 if is_early else 0


def band_step2(band, is_early):
    """Band search, step 2 (band 2 or 0 at code 24): band = band + 1 if early else band."""
    return band + 1 if is_early else band


def sar_step(code, bit, is_early):
    """One SAR step at trial code `code` whose trial bit is 2^bit:

        kept = code            if early
             = code - 2^bit    if late
        next trial = kept + 2^(bit-1)   (bit > 0), else kept is R, the SAR result."""
    kept = code if is_early else code & ~(1 << bit)
    return (kept | (1 << (bit - 1))) if bit > 0 else kept


def final_code(r):
    """F = R - 1: R the largest early code, so F is early by at least one LSB."""
    return r - 1


def band_fail(band, f):
    """The SAR ended outside the lockable codes: F < 2 or F > 29 (BAND_FAIL; with a monotonic line
    F > 29 comes only in band 3, too slow, and F < 2 only in band 0, too fast)."""
    return f < CODE_LO or f > CODE_HI


def track_step(code, is_early):
    """Tracking: code + 1 when early, code - 1 when late (one thermometer bit)."""
    return code + 1 if is_early else code - 1


def therm(code):
    """scode as the logic's 32-bit thermometer register: scode[i] = 1 for i >= code."""
    return (0xFFFFFFFF << code) & 0xFFFFFFFF


# ---------------------------------------------------------------- acquisition on a table

def acquire(tab, period_ps, noise_ps=0.0, rng=None):
    """Band search, SAR and final code at a constant period, every decision by early():
    returns (band, R, F, decisions)."""
    dec = []

    def e(b, k):
        x = early(tab, period_ps, b, k, noise_ps, rng)
        dec.append((b, k, x))
        return x
    band = band_step1(e(1, BAND_CODE))
    band = band_step2(band, e(band, BAND_CODE))
    code = 16
    for bit in range(4, -1, -1):
        code = sar_step(code, bit, e(band, code))
    r = code
    return band, r, final_code(r), dec


def target_margin_pct(tab, period_ps, band):
    """How far the target T + offset - d_rep(b) lies inside the lockable codes of band b, in % of
    T (the specification's `line.cover_margin_pct` with the decision edge's offset included)."""
    target = period_ps + float(tab["offset_ps"]) - replica_delay(tab, band)
    lo = line_delay(tab, band, CODE_LO)
    hi = line_delay(tab, band, CODE_HI)
    return min(target - lo, hi - target) / period_ps * 100.0


def dither_phase_error_pct(tab, period_ps, band, r):
    """Mean static phase error over the tracking dither R / R + 1, in % of T."""
    e = 0.5 * (phase_error_ps(tab, period_ps, band, r) + phase_error_ps(tab, period_ps, band, r + 1))
    return e / period_ps * 100.0
