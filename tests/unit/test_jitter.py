# ==================================================================================================
# tests/unit/test_jitter.py: the jitter bench's measurement functions
# ==================================================================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import jitter  # noqa: E402
from common import BenchError  # noqa: E402

F = np.logspace(4, 13, 9 * jitter.PTS_DEC + 1)


# ---- integration

def test_white_noise_integrates_to_its_band():
    s = np.full_like(F, 3e-18)
    assert jitter.integrate_psd(F, s, 1e6, 1e12) == pytest.approx(3e-18 * (1e12 - 1e6), rel=1e-9)


def test_lorentzian_integrates_to_pi_over_two_times_its_corner():
    # the node's white noise through one pole: S0 / (1 + (f/fc)^2), whole integral S0 pi fc / 2
    fc, s0 = 20e9, 4e-20
    s = s0 / (1 + (F / fc) ** 2)
    want = s0 * fc * (np.arctan(1e13 / fc) - np.arctan(1e6 / fc))
    assert jitter.integrate_psd(F, s, 1e6, 1e13) == pytest.approx(want, rel=2e-3)
    # integrating only to f/2 keeps a few per cent
    assert jitter.integrate_psd(F, s, 1e6, 5e8) / want == pytest.approx(5e8 / (fc * np.pi / 2), rel=2e-2)


def test_flicker_integrates_to_a_logarithm():
    k = 1e-10
    s = k / F
    assert jitter.integrate_psd(F, s, 1e6, 5e8) == pytest.approx(k * np.log(500), rel=1e-9)
    assert jitter.integrate_psd(F, s, 1e4, 5e8) == pytest.approx(k * np.log(5e4), rel=1e-9)


def test_integration_between_grid_points():
    s = np.full_like(F, 1.0)
    assert jitter.integrate_psd(F, s, 1.5e6, 2.5e6) == pytest.approx(1e6, rel=1e-9)


def test_zero_density_integrates_to_zero():
    assert jitter.integrate_psd(F, np.zeros_like(F), 1e6, 1e13) == 0.0


@pytest.mark.parametrize("f, s, lo, hi", [
    (F, np.full_like(F, 1.0), 1e3, 1e12),                 # below the data
    (F, np.full_like(F, 1.0), 1e6, 1e14),                 # above the data
    (F, np.full_like(F, 1.0), 1e9, 1e6),                  # reversed band
    (F[::-1], np.full_like(F, 1.0), 1e6, 1e12),           # falling frequencies
    (F, np.full(len(F) - 1, 1.0), 1e6, 1e12),             # one value short
    (F, np.where(F > 1e9, np.nan, 1.0), 1e6, 1e12),       # a garbled value
    (F, np.where(F > 1e9, -1.0, 1.0), 1e6, 1e12),         # a negative density
    (F[:1], np.ones(1), 1e4, 1e4),                        # one point
])
def test_bad_integration_input_fails(f, s, lo, hi):
    with pytest.raises(ValueError):
        jitter.integrate_psd(f, s, lo, hi)


def test_tail_share_sees_a_band_cut_short():
    s = 1.0 / (1 + (F / 1e10) ** 2)
    assert jitter.tail_share(F, s, 1e6) < jitter.TAIL_SHARE
    s_cut = 1.0 / (1 + (F[:121] / 1e10) ** 2)            # data ending at 1e10
    assert jitter.tail_share(F[:121], s_cut, 1e6) > 0.3


# ---- slope and crossing

def test_slope_of_a_rising_and_a_falling_ramp():
    t = np.linspace(0, 100e-12, 201)
    up = 0.7 * t / 100e-12
    assert jitter.edge_slope(t, up, 40e-12) == pytest.approx(0.7 / 100e-12, rel=1e-9)
    assert jitter.edge_slope(t, 0.7 - up, 40e-12) == pytest.approx(-0.7 / 100e-12, rel=1e-9)


def test_slope_of_a_tanh_edge_at_its_middle():
    tau = 5e-12
    t = np.linspace(0, 100e-12, 2001)
    v = 0.35 * (1 + np.tanh((t - 50e-12) / tau))
    assert jitter.edge_slope(t, v, 50e-12) == pytest.approx(0.35 / tau, rel=2e-3)


@pytest.mark.parametrize("t, v, tc", [
    (np.linspace(0, 1e-10, 11), np.zeros(11), 2e-10),       # outside the waveform
    (np.linspace(0, 1e-10, 11), np.zeros(10), 5e-11),       # one value short
    (np.linspace(1e-10, 0, 11), np.zeros(11), 5e-11),       # time running back
])
def test_bad_slope_input_fails(t, v, tc):
    with pytest.raises(ValueError):
        jitter.edge_slope(t, v, tc)


def test_crossing_after_takes_the_edge_asked():
    t = np.linspace(0, 3e-9, 3001)
    v = 0.35 * (1 + np.sin(2 * np.pi * t / 1e-9))          # rises through 0.35 at 0, 1, 2 ns
    assert jitter.crossing_after(t, v, 0.35, "rise", 0.1e-9) == pytest.approx(1e-9, abs=1e-13)
    assert jitter.crossing_after(t, v, 0.35, "fall", 0.1e-9) == pytest.approx(0.5e-9, abs=1e-13)
    with pytest.raises(BenchError):
        jitter.crossing_after(t, v, 0.35, "rise", 2.5e-9)
    with pytest.raises(ValueError):
        jitter.crossing_after(t, v, 0.35, "up", 0.0)


# ---- jitter of an edge, the power sum and the worst pick

def test_jitter_is_voltage_over_slope():
    # 1 mV rms on a 0.05 V/ps edge is 20 fs
    assert np.sqrt(jitter.jitter_sq(1e-6, 0.05e12)) == pytest.approx(20e-15, rel=1e-12)
    assert np.sqrt(jitter.jitter_sq(1e-6, -0.05e12)) == pytest.approx(20e-15, rel=1e-12)


@pytest.mark.parametrize("var, slope", [(-1e-6, 1e10), (np.nan, 1e10), (1e-6, 0.0),
                                        (1e-6, np.inf), (None, 1e10)])
def test_bad_jitter_input_fails(var, slope):
    with pytest.raises((ValueError, TypeError)):
        jitter.jitter_sq(var, slope)


def test_power_sum_adds_squares():
    assert jitter.power_sum([3.0, 4.0]) == pytest.approx(5.0)
    assert jitter.power_sum([0.3, 0.2, 0.2, 0.75]) == pytest.approx(0.85586, abs=1e-5)
    with pytest.raises(ValueError):
        jitter.power_sum([])
    with pytest.raises(ValueError):
        jitter.power_sum([1.0, np.nan])


def test_worst_picks_the_largest_in_either_order():
    assert jitter.worst({"cell3": 0.2, "cell2": 0.5}) == ("cell2", 0.5)
    assert jitter.worst({"cell2": 0.5, "cell3": 0.2}) == ("cell2", 0.5)
    with pytest.raises(ValueError):
        jitter.worst({})
    with pytest.raises(ValueError):
        jitter.worst({"cell1": np.nan, "cell2": 0.1})


# ---- the stage that drives a node

CELLS = """
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
Cw y vss {wire_ff*1e-15*c_spread} m=1
.ends inv
.subckt nand a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2
Npb y b vdd vdd pmos_lvt l=20n nfin=2
Nna y a m vss nmos_lvt l=20n nfin=2
Nnb m b vss vss nmos_lvt l=20n nfin=2
.ends nand
"""
TOP = """* top
Vdd vdd 0 0.7
Vin in 0 0
Rs in pad {50*r_spread}
Cpad pad 0 {30e-15*c_spread + wire_ff*1e-15*c_spread}
X1 pad n1 vdd 0 inv
X2 n1 en n2 vdd 0 nand
X3 n2 out vdd 0 inv
"""


def stages_of(obs):
    subs = jitter.read_subckts(CELLS)
    devs, driven = jitter.flatten(jitter.logical_lines(TOP), subs)
    return jitter.stage_of(devs, obs, driven | {"0"})


def test_stage_of_a_nand_holds_its_stack_node():
    free, devs = stages_of("n2")
    assert free == {"n2", "x2.m"}
    names = {d.name for d in devs}
    assert {"x2.npa", "x2.npb", "x2.nna", "x2.nnb"} <= names        # the gate itself
    assert {"x3.np", "x3.nn"} <= names                               # its load
    assert not names & {"x1.np", "x1.nn", "x3.cw"}


def test_stage_of_the_pad_is_the_source_resistor():
    free, devs = stages_of("pad")
    assert free == {"pad"}
    assert {d.name for d in devs} == {"rs", "cpad", "x1.np", "x1.nn"}
    assert [d.tail for d in devs if d.name == "cpad"] == [["{30e-15*c_spread + wire_ff*1e-15*c_spread}"]]


def test_a_held_node_is_no_stage():
    with pytest.raises(BenchError):
        stages_of("in")


def test_an_undefined_subcircuit_fails():
    with pytest.raises(BenchError):
        jitter.flatten(["X9 a b vdd 0 nosuch"], jitter.read_subckts(CELLS))


def test_a_wrong_port_count_fails():
    with pytest.raises(BenchError):
        jitter.flatten(["X9 a vdd 0 inv"], jitter.read_subckts(CELLS))


def test_an_unbalanced_expression_fails():
    with pytest.raises(BenchError):
        jitter.tokens("C1 a 0 {30e-15*c_spread")


# ---- the transient's table

def test_read_table_names_columns(tmp_path):
    p = tmp_path / "w.dat"
    p.write_text(" time v(pad) v(xl.x3.x)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n")
    w = jitter.read_table(str(p))
    assert list(w) == ["time", "pad", "xl.x3.x"]
    assert w["xl.x3.x"][1] == pytest.approx(0.4)


def test_read_table_fails_on_a_short_row(tmp_path):
    p = tmp_path / "w.dat"
    p.write_text(" time v(pad) v(out)\n 0 0.1\n 1e-12 0.3\n")
    with pytest.raises(BenchError):
        jitter.read_table(str(p))


# ---- the sums by stage, block, cell and noise type

class FakeStage:
    def __init__(self, index, slope, cell=None):
        self.index, self.slope, self.cell = index, slope, cell


def test_contributions_sum_by_block_and_type():
    f = np.logspace(4, 15, 11 * jitter.PTS_DEC + 1)
    band = 1e15 - 1e6
    white = np.full_like(f, 1e-20)                          # V^2/Hz
    flick = 1e-10 / f                                       # V^2/Hz
    s0, s1 = FakeStage(0, 0.05e12), FakeStage(1, -0.02e12, cell=3)
    spectra = {0: (f, {"xrx.nn_in": (white, np.zeros_like(f))}),
               1: (f, {"xl.x3.nnp1": (white + flick, flick), "xl.x3.npx": (white, np.zeros_like(f))})}
    rows, tails = jitter.contributions([s0, s1], spectra, 1e6)
    by_block = jitter.sums(rows, lambda r: r[2])
    assert by_block["rx"][0] == pytest.approx(1e-20 * band / 0.05e12 ** 2, rel=1e-6)
    assert by_block["rx"][1] == 0.0
    assert by_block["line"][0] == pytest.approx(2e-20 * band / 0.02e12 ** 2, rel=1e-6)
    assert by_block["line"][1] == pytest.approx(1e-10 * np.log(1e9) / 0.02e12 ** 2, rel=1e-6)
    by_cell = jitter.sums([r for r in rows if r[2] == "line"], lambda r: r[3])
    assert list(by_cell) == [3]
    assert tails[0] == pytest.approx((1e15 - 1e14) / band, rel=1e-6)   # flat: the last decade holds 90 %


def test_block_and_cell_of_a_device():
    assert jitter.block_of("xl.x20.npx") == "line" and jitter.cell_of("xl.x20.npx") == 20
    assert jitter.block_of("xtctrl.nn_ce") == "tctrl"
    assert jitter.block_of("xrx.np_out") == "rx"
    assert jitter.block_of("xob.ngn_in") == "obuf"
    assert jitter.block_of("rs") == "source"
    assert jitter.block_of("xsp.nn_pre1") == "load"
    assert jitter.block_of("xc7.nnp1") == "chain" and jitter.cell_of("xc7.nnp1") == 7
    assert jitter.cell_of("xrx.np_out") is None
