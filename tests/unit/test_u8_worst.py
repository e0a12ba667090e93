# ==================================================================================================
# tests/unit/test_u8_worst.py: U8's static error and dither, worst over the range
# ==================================================================================================
import importlib.util
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import modellib as M  # noqa: E402

FIG = re.compile(r"^(\w+) = (\S+)", re.MULTILINE)
U8_NAMES = {"u8_static_worst_pct", "u8_static_worst_ghz", "u8_static_worst_band",
            "u8_static_worst_code", "u8_static_worst_signed_pct", "u8_static_worst_dither_pct",
            "u8_dither_worst_pct", "u8_dither_worst_ghz", "u8_dither_worst_band",
            "u8_dither_worst_code"}


def bench_model():
    """benches/model.py under another name (the package model/ holds the name `model`)."""
    spec = importlib.util.spec_from_file_location("bench_model",
                                                  os.path.join(ROOT, "benches", "model.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def figures(out):
    return {k: float(v) for k, v in FIG.findall(out)}


def fake_dither(answers, default=(1.0, 2.0, 1, 12, [12, 13] * 6)):
    """static_dither from a table of answers by frequency (MHz), DEFAULT elsewhere"""
    calls = []

    def run(tab, f, steps=12):
        calls.append(f)
        return answers.get(int(round(f * 1000)), default)
    return run, calls


# ---- static_dither: mean over the steps, pk-pk over the codes

def lock_with(monkeypatch, codes, errors):
    seen = []

    def pe(tab, T, band, k):
        seen.append((T, band))
        return errors[k]
    monkeypatch.setattr(M, "track_after_lock", lambda tab, f, steps=12: (1, 11, codes))
    monkeypatch.setattr(M.B, "phase_error_ps", pe)
    return seen


def test_static_dither_known_answer(monkeypatch):
    # 2.0 GHz, T 500 ps: codes 10, 10, 11 four times; -10 ps and +30 ps
    seen = lock_with(monkeypatch, [10, 10, 11] * 4, {10: -10.0, 11: 30.0})
    e, d, band, r, codes = M.static_dither(None, 2.0)
    assert e == pytest.approx(10.0 / 3 / 500 * 100)       # mean over the steps, not the codes
    assert d == pytest.approx(8.0)
    assert (band, r, codes) == (1, 11, [10, 10, 11] * 4)
    assert set(seen) == {(500.0, 1)}


def test_static_dither_sign(monkeypatch):
    lock_with(monkeypatch, [10, 11] * 6, {10: -30.0, 11: -10.0})
    e, d, _, _, _ = M.static_dither(None, 1.0)
    assert e == pytest.approx(-2.0)
    assert d == pytest.approx(2.0)


def test_static_dither_few_steps_is_nan(monkeypatch):
    lock_with(monkeypatch, [10, 11] * 4 + [10], {10: -10.0, 11: 30.0})
    e, d, band, r, codes = M.static_dither(None, 2.0)
    assert np.isnan(e) and np.isnan(d)
    assert (band, r, len(codes)) == (1, 11, 9)


def test_static_dither_no_lock_is_nan(monkeypatch):
    monkeypatch.setattr(M, "track_after_lock", lambda tab, f, steps=12: (None, None, []))
    e, d, band, r, codes = M.static_dither(None, 2.0)
    assert np.isnan(e) and np.isnan(d) and band is None and codes == []


def test_static_dither_garbled_table_fails_the_sweep(monkeypatch):
    lock_with(monkeypatch, [10, 11] * 6, {10: -10.0, 11: np.nan})
    assert np.isnan(M.static_dither(None, 2.0)[0])
    with pytest.raises(ValueError, match="no lock at 1.0 GHz"):
        M.worst_over_range(None)


# ---- worst_over_range: the largest magnitude, either sign, either order

def test_worst_over_range_sweep_points(monkeypatch):
    run, calls = fake_dither({})
    monkeypatch.setattr(M, "static_dither", run)
    M.worst_over_range(None)
    assert len(calls) == 1001
    assert calls[0] == 1.0 and calls[-1] == 2.0 and calls[500] == 1.5


@pytest.mark.parametrize("a, b, want", [
    ((-4.0, 3.0, 2, 20), (3.9, 6.0, 1, 9), ((-4.0, 1.3, 2, 20), (6.0, 1.8, 1, 9))),
    ((3.9, 6.0, 1, 9), (-4.0, 3.0, 2, 20), ((-4.0, 1.8, 2, 20), (6.0, 1.3, 1, 9))),
    ((4.0, 3.0, 2, 20), (-3.9, 6.0, 1, 9), ((4.0, 1.3, 2, 20), (6.0, 1.8, 1, 9))),
    ((-3.9, 6.0, 1, 9), (4.0, 3.0, 2, 20), ((4.0, 1.8, 2, 20), (6.0, 1.3, 1, 9))),
])
def test_worst_over_range_both_orders(monkeypatch, a, b, want):
    ans = {1300: (a[0], a[1], a[2], a[3], []), 1800: (b[0], b[1], b[2], b[3], [])}
    run, _ = fake_dither(ans)
    monkeypatch.setattr(M, "static_dither", run)
    (e, fe, be, re_), (d, fd, bd, rd) = M.worst_over_range(None)
    assert (e, fe, be, re_) == want[0]
    assert (d, fd, bd, rd) == want[1]


def test_worst_over_range_small_range(monkeypatch):
    ans = {1000: (-0.5, 1.0, 0, 3, []), 1001: (0.7, 0.2, 0, 4, []), 1002: (0.1, 1.5, 1, 5, [])}
    run, calls = fake_dither(ans)
    monkeypatch.setattr(M, "static_dither", run)
    w = M.worst_over_range(None, lo=1.0, hi=1.002, step=0.001)
    assert calls == [1.0, 1.001, 1.002]
    assert w == ((0.7, 1.001, 0, 4), (1.5, 1.002, 1, 5))


def test_worst_over_range_no_lock_raises(monkeypatch):
    run, _ = fake_dither({1234: (np.nan, np.nan, None, None, [])})
    monkeypatch.setattr(M, "static_dither", run)
    with pytest.raises(ValueError, match="1.234 GHz"):
        M.worst_over_range(None)


# ---- the model bench's U8 sweep (range_worst)

def test_range_worst_known_answer(monkeypatch, capsys):
    m = bench_model()
    run, calls = fake_dither({1300: (-4.0, 3.0, 2, 20, [20, 21]),
                              1800: (3.9, 6.0, 1, 9, [9, 10, 9])})
    monkeypatch.setattr(m.M, "static_dither", run)
    m.range_worst(None, None)
    out = capsys.readouterr().out
    assert len(calls) == 1001
    assert figures(out) == {
        "u8_static_worst_pct": 4.0, "u8_static_worst_ghz": 1.3, "u8_static_worst_band": 2,
        "u8_static_worst_code": 20, "u8_static_worst_signed_pct": -4.0,
        "u8_static_worst_dither_pct": 3.0, "u8_dither_worst_pct": 6.0,
        "u8_dither_worst_ghz": 1.8, "u8_dither_worst_band": 1, "u8_dither_worst_code": 9}
    assert "# u8 |static error| worst: 1.300 GHz, band 2, R 20, codes [20, 21]" in out
    assert "no lock" not in out


@pytest.mark.parametrize("first, last, f, signed", [(-4.0, 3.9, 1.3, -4.0), (3.9, -4.0, 1.8, -4.0),
                                                    (4.0, -3.9, 1.3, 4.0), (-3.9, 4.0, 1.8, 4.0)])
def test_range_worst_both_orders(monkeypatch, capsys, first, last, f, signed):
    m = bench_model()
    run, _ = fake_dither({1300: (first, 2.0, 2, 20, []), 1800: (last, 2.0, 1, 9, [])})
    monkeypatch.setattr(m.M, "static_dither", run)
    m.range_worst(None, None)
    g = figures(capsys.readouterr().out)
    assert (g["u8_static_worst_pct"], g["u8_static_worst_ghz"]) == (4.0, f)
    assert g["u8_static_worst_signed_pct"] == signed


def test_range_worst_no_lock_counts_as_r6_does(monkeypatch, capsys):
    m = bench_model()
    run, _ = fake_dither({1300: (-4.0, 3.0, 2, 20, []), 1234: (np.nan, np.nan, None, None, [])})
    monkeypatch.setattr(m.M, "static_dither", run)
    m.range_worst(None, None)
    out = capsys.readouterr().out
    g = figures(out)
    assert g["u8_static_worst_pct"] == m.R6_NO_LOCK_PCT == 50.0
    assert g["u8_static_worst_ghz"] == 1.234
    assert g["u8_static_worst_signed_pct"] == 50.0
    assert g["u8_static_worst_dither_pct"] == 50.0
    assert (g["u8_dither_worst_pct"], g["u8_dither_worst_ghz"]) == (50.0, 1.234)
    # an input with no lock has no band or code
    assert set(g) == U8_NAMES - {"u8_static_worst_band", "u8_static_worst_code",
                                 "u8_dither_worst_band", "u8_dither_worst_code"}
    assert "# u8: no lock with 10 tracking steps at 1 inputs, each counted 50 %: 1.234" in out


def test_range_worst_garbled_answer_fails(monkeypatch):
    m = bench_model()
    run, _ = fake_dither({1500: (2.0, 1, 9, [])})
    monkeypatch.setattr(m.M, "static_dither", run)
    with pytest.raises(ValueError):
        m.range_worst(None, None)
