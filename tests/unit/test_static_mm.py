# ==================================================================================================
# tests/unit/test_static_mm.py: the static_mm bench's measurement functions
# ==================================================================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import common as cm  # noqa: E402
import static_mm as mm  # noqa: E402

T = 500e-12
CK = np.array([250e-12 + k * T for k in range(8)])


def test_step_diff_known_answer():
    launches = np.array([CK[3] + 12e-12])
    decisions = np.array([CK[4] + 14.5e-12])
    d = mm.step_diffs(CK, launches, decisions, [CK[4]], T)
    assert d == pytest.approx([2.5e-12], abs=1e-18)


def test_step_diff_negative():
    d = mm.step_diffs(CK, np.array([CK[1] + 13e-12]), np.array([CK[2] + 11e-12]), [CK[2]], T)
    assert d == pytest.approx([-2e-12], abs=1e-18)


def test_step_diff_missing_decision_fails():
    with pytest.raises(cm.BenchError):
        mm.step_diffs(CK, np.array([CK[3] + 12e-12]), np.array([]), [CK[4]], T)


def test_step_diff_missing_launch_fails():
    with pytest.raises(cm.BenchError):
        mm.step_diffs(CK, np.array([CK[1] + 12e-12]), np.array([CK[4] + 12e-12]), [CK[4]], T)


def test_step_diff_two_decisions_fail():
    dec = np.array([CK[4] + 12e-12, CK[4] + 30e-12])
    with pytest.raises(cm.BenchError):
        mm.step_diffs(CK, np.array([CK[3] + 12e-12]), dec, [CK[4]], T)


def test_step_diff_no_ck_before_fails():
    with pytest.raises(cm.BenchError):
        mm.crossing_delay(100e-12, CK)


def test_three_sigma_known_answer():
    mu, sigma, fig = mm.three_sigma([1.0, 2.0, 3.0])
    assert (mu, sigma, fig) == pytest.approx((2.0, 1.0, 5.0))


def test_three_sigma_negative_mean():
    mu, sigma, fig = mm.three_sigma([-1.0, -2.0, -3.0])
    assert fig == pytest.approx(5.0)


@pytest.mark.parametrize("bad", [[], [1.0], [1.0, np.nan], [1.0, np.inf], [[1.0, 2.0], [3.0, 4.0]]])
def test_three_sigma_garbled_fails(bad):
    with pytest.raises(cm.BenchError):
        mm.three_sigma(bad)


def test_worst_kind_both_orders():
    a, b = (1.0, 0.5, 2.5), (0.2, 1.0, 3.2)
    assert mm.worst_kind({"acquisition": a, "tracking": b}) == "tracking"
    assert mm.worst_kind({"tracking": b, "acquisition": a}) == "tracking"
    assert mm.worst_kind({"acquisition": b, "tracking": a}) == "acquisition"
    assert mm.worst_kind({"tracking": a, "acquisition": b}) == "acquisition"


def test_worst_kind_empty_fails():
    with pytest.raises(cm.BenchError):
        mm.worst_kind({})


def test_with_delvt_every_device():
    cell = (".subckt tctrl a b vdd vss\nNn1 a b vss vss nmos_lvt l=20n nfin=1\n"
            "Np1 a b vdd vdd pmos_lvt l=20n nfin=1\nCw a vss 1f\n.ends")
    text = mm.with_delvt(cell, "tctrl", "tctrl_m1", [0.01, -0.02])
    assert text.count("delvtrand=") == 2
    assert "delvtrand=-0.02" in text
    assert text.startswith(".subckt tctrl_m1 ")
    assert text.endswith(".ends tctrl_m1")
    assert mm.with_delvt(cell, "tctrl", "tctrl_m0", None).count("delvtrand") == 0
    with pytest.raises(cm.BenchError):
        mm.with_delvt(cell, "tctrl", "tctrl_m1", [0.01])


def test_draw_values_tctrl_first():
    # TCTRL's values: one normal a device line from the draw's generator, as tctrl_mm drew them
    cells = {c: ".subckt %s a vss\nNn1 a a vss vss nmos_lvt l=20n nfin=1\n"
                "Nn2 a a vss vss nmos_lvt l=20n nfin=1\n.ends" % c for c in mm.MEASURED}
    v = mm.draw_values(cells, 1, 0, 0.015)
    rng = np.random.default_rng(1001)
    assert list(v["tctrl"]) == pytest.approx([rng.normal(0.0, 0.015) for _ in range(2)])
    assert len(v["replica"]) == 2
    assert mm.draw_values(cells, 1, 0, 0.015)["smp"] == pytest.approx(v["smp"])
