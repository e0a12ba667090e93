# ==================================================================================================
# tests/unit/test_model_windows.py: model tables' retry windows and no-lock count
# ==================================================================================================
import importlib.util
import os
import sys
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from common import BenchError  # noqa: E402
import linelib  # noqa: E402
from model import tables  # noqa: E402


def bench_model():
    """benches/model.py under another name (the package model/ holds the name `model`)."""
    spec = importlib.util.spec_from_file_location("bench_model", os.path.join(ROOT, "benches", "model.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def corner(tmp_path, process="tt"):
    return SimpleNamespace(dir=str(tmp_path), vdd=0.7, process=process, name=process)


# ---- line_plan: the retry's estimate

def test_line_plan_without_estimate_is_as_before():
    c = SimpleNamespace(process="ss")
    T, t_l1, t_stop, t_max = tables.line_plan(c, 1, 400e-12)
    assert T == tables.T_BAND[1]
    assert t_l1 == pytest.approx(linelib.T_SETTLE + T)
    assert t_stop == pytest.approx(t_l1 + tables.R_BAND[1] * 400e-12 - 0.15 * T)
    assert t_max == pytest.approx(t_l1 + tables.D31_MAX[1] + 0.2e-9)


def test_line_plan_with_estimate_moves_the_stop_and_the_end():
    c = SimpleNamespace(process="tt")
    T, t_l1, t_stop, t_max = tables.line_plan(c, 1, 400e-12, 1.3e-9)
    assert t_stop == pytest.approx(t_l1 + 1.3e-9 - 0.15 * T)
    assert t_max == pytest.approx(t_l1 + 2.6e-9 + 0.2e-9)      # twice the estimate, over the bound
    # an estimate under half the bound keeps the bound's end
    _, _, _, t_max2 = tables.line_plan(c, 3, 400e-12, 0.5e-9)
    assert t_max2 == pytest.approx(t_l1 - T + tables.T_BAND[3]
                                   + tables.D31_MAX[3] * tables.D31_SCALE["tt"] + 0.2e-9)


# ---- line_retry_d31: the first launch's code-31 delay

def ramp_at(t, t_cross, vdd=0.7, rise=10e-12):
    """A node rising through vdd/2 at T_CROSS."""
    return np.clip((t - t_cross) / rise + 0.5, 0.0, 1.0) * vdd


def write_line_dat(path, launch, per_cell, last=None):
    """A wrdata file of a line run: clk_edge rising at LAUNCH, cell 31 .. dl_out each PER_CELL
    later than the one before, up to node LAST (the others stay low), fb low."""
    t = np.arange(0.0, 6e-9, 1e-12)
    nodes = linelib.line_nodes("xl")
    cols = [ramp_at(t, launch)]
    for i, _ in enumerate(nodes):
        reached = last is None or i <= last
        cols.append(ramp_at(t, launch + (i + 1) * per_cell) if reached else np.zeros_like(t))
    cols.append(np.zeros_like(t))
    out = np.empty((len(t), 2 * len(cols)))
    for j, v in enumerate(cols):
        out[:, 2 * j] = t
        out[:, 2 * j + 1] = v
    np.savetxt(path, out)


def test_retry_estimate_is_the_first_launch_delay(tmp_path):
    c = corner(tmp_path)
    launch = linelib.T_SETTLE + 5e-12
    write_line_dat(os.path.join(c.dir, "mline1.dat"), launch, 40e-12)
    assert tables.line_retry_d31(c, 1) == pytest.approx(32 * 40e-12, abs=0.1e-12)


def test_retry_estimate_is_none_when_the_first_launch_never_reached_dl_out(tmp_path):
    c = corner(tmp_path)
    write_line_dat(os.path.join(c.dir, "mline2.dat"), linelib.T_SETTLE + 5e-12, 40e-12, last=12)
    assert tables.line_retry_d31(c, 2) is None
    assert tables.line_retry_d31(c, 3) is None                 # no file: no estimate


def test_retry_estimate_of_a_garbled_file_fails(tmp_path):
    c = corner(tmp_path)
    np.savetxt(os.path.join(c.dir, "mline1.dat"), np.zeros((5, 7)))
    with pytest.raises(BenchError):
        tables.line_retry_d31(c, 1)


# ---- code0_plan: the retry's window

def test_code0_plan_unstretched_is_as_before():
    plan, end = tables.code0_plan([0, 1, 2, 3])
    measured = [p for p in plan if p[3]]
    assert [w for _, _, w, _ in measured] == pytest.approx(
        [min(tables.T_BAND[b] / 2 - 15e-12, tables.C0_HIGH) for b in range(4)])
    assert end == pytest.approx(measured[-1][1] + tables.C0_MEASURE)


def test_code0_plan_stretched_holds_every_launch_high_longer():
    k = tables.C0_RETRY_STRETCH
    plan, end = tables.code0_plan([0, 3], 1, k)
    measured = [p for p in plan if p[3]]
    assert [w for _, _, w, _ in measured] == pytest.approx([tables.C0_HIGH * k] * 2)
    assert measured[1][1] - measured[0][1] == pytest.approx(
        tables.C0_HIGH * k + 15e-12 + tables.C0_TAIL * k + tables.C0_GAP)
    assert end == pytest.approx(measured[-1][1] + tables.C0_MEASURE * k)


# ---- the model bench: no lock is counted, not a bench error

def test_r6_input_with_no_lock_counts_as_half_a_period(monkeypatch, capsys):
    m = bench_model()
    answers = {f: (1.0, 1, 20, 30.0) for f in m.R6_SWEEP}
    answers[m.R6_SWEEP[3]] = (np.nan, None, None, np.nan)
    monkeypatch.setattr(m.M, "static_phase", lambda tab, f: answers[f])
    m.static_phase(None, None)
    out = capsys.readouterr().out
    assert "r6_phase_error_pct = 50 %" in out
    assert "r6_target_margin_pct = 30 %" in out
    assert "no lock with 10 tracking steps at 1 inputs" in out


def test_unannounced_run_with_no_reference_is_a_failure(monkeypatch, capsys):
    m = bench_model()
    calls = []

    def run(tab, f1, f2, rng):
        calls.append((f1, f2))
        ok = not (f1 == m.M.GRID[0] and f2 == m.M.GRID[1])
        return {"ref": ok, "ok": ok, "wrong": 0, "restarts": 0, "wrong_cycles": 0,
                "cycles": 20.0 if ok else np.inf}
    monkeypatch.setattr(m.M, "relock_unannounced", run)
    m.unannounced(SimpleNamespace(seed=1, name="tt"), None)
    out = capsys.readouterr().out
    assert "relock_unannounced_failures = 1 runs" in out
    assert len(calls) == len(m.M.GRID) * (len(m.M.GRID) - 1)


def test_unannounced_with_a_garbled_result_fails(monkeypatch):
    m = bench_model()
    monkeypatch.setattr(m.M, "relock_unannounced", lambda tab, f1, f2, rng: {"ok": True})
    with pytest.raises(KeyError):
        m.unannounced(SimpleNamespace(seed=1, name="tt"), None)


def test_modes_with_no_lock_print_no_figure(monkeypatch, capsys):
    m = bench_model()
    monkeypatch.setattr(m.B, "acquire", lambda tab, T: (3, None, 31, None))
    monkeypatch.setattr(m.B, "band_fail", lambda band, F: True)
    m.modes(SimpleNamespace(name="tt"), None)
    out = capsys.readouterr().out
    assert " = " not in out
    assert "# modes: 1.0 GHz: no lock (band 3, F 31)" in out
    assert "# modes: 2.0 GHz: no lock (band 3, F 31)" in out


def test_r6_with_no_lock_at_all_prints_no_margin(monkeypatch, capsys):
    m = bench_model()
    monkeypatch.setattr(m.M, "static_phase", lambda tab, f: (np.nan, None, None, np.nan))
    m.static_phase(None, None)
    out = capsys.readouterr().out
    assert "r6_phase_error_pct = 50 %" in out
    assert "r6_target_margin_pct =" not in out
    assert "r6_target_margin_pct not measured" in out
