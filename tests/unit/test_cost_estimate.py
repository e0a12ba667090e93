# ==================================================================================================
# tests/unit/test_cost_estimate.py: a signoff run's counts and its 2-core time, on made-up runs
# ==================================================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import cost_estimate as ce  # noqa: E402

T0 = 1_700_000_000.0
# (check folder, bench, point): (M evaluations, ngspice s, wall s, start s from T0)
POINTS = {("spec", "line", "tt"): (10.0, 50.0, 80.0, 0.0),
          ("spec", "loop", "tt"): (100.0, 300.0, 340.0, 10.0),
          ("spec", "flow", "tt"): (0.0, 0.0, 600.0, 20.0),
          ("faults/ff1/run/spec", "line", "tt"): (5.0, 10.0, 30.0, 1000.0)}
CONFIG = """include = "{inc}"
[[bench]]
name = "line"
[[bench]]
name = "loop"
[[spec]]
name = "lock"
figure = "loop.lock_cycles"
[[spec]]
name = "line_range"
figure = "line.range_ps"
"""
INCLUDED = """[[spec]]
name = "jitter_rj"
figure = "jitter.rj_fs"
"""


def log_text(evals, ng, wall):
    return (f"# table: 18.01 M evaluations\ndevice_evals_m = {evals:g}\n"
            f"# ngspice seconds {ng:.1f} over 19 runs; wall time {wall:.1f} s\n")


def make_run(root, points=POINTS, text=None):
    """ROOT/run: each point's command.log and command.log.cmd, dated; TEXT: {key: log text}"""
    text = text or {}
    run = root / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text("| a table beside the benches |\n")
    for key, (evals, ng, wall, start) in points.items():
        d = run.joinpath(*key[0].split("/"), key[1], key[2])
        d.mkdir(parents=True)
        (d / "command.log.cmd").write_text("cd /w && python3 benches/x.py\n")
        (d / "command.log").write_text(text.get(key, log_text(evals, ng, wall)))
        os.utime(d / "command.log.cmd", (T0 + start, T0 + start))
        os.utime(d / "command.log", (T0 + start + wall, T0 + start + wall))
    inc = root / "inc.toml"
    inc.write_text(INCLUDED)
    (root / "boodle.toml").write_text(CONFIG.format(inc=inc))
    return str(run), str(root / "boodle.toml")


def run_main(monkeypatch, capsys, run, config, *extra):
    monkeypatch.setattr(sys, "argv", ["cost_estimate.py", run, "--us-per-eval", "2",
                                      "--flow-min", "1", "--config", config, *extra])
    ce.main()
    return capsys.readouterr().out.splitlines()


# ---- the parts

def test_read_log_known_answer(tmp_path):
    p = tmp_path / "command.log"
    p.write_text("tmax_ps = 30\n" + log_text(24.2517, 104.7, 155.0))
    assert ce.read_log(str(p)) == (24.2517, 104.7, 155.0)


def test_read_log_missing_lines_are_none(tmp_path):
    p = tmp_path / "command.log"
    p.write_text("lock_cycles = 26.6 cycles\n")
    assert ce.read_log(str(p)) == (None, None, None)


def test_slot_seconds_known_answer():
    p = {"evals_m": 10.0, "ngspice_s": 50.0, "bench_wall_s": 80.0}
    assert ce.slot_seconds(p, 2e-6) == pytest.approx((50.0, 30.0))        # 20 s at 2 us + 30 s
    beh = {"evals_m": 0.0, "ngspice_s": 12.0, "bench_wall_s": 20.0}
    assert ce.slot_seconds(beh, 2e-6) == pytest.approx((20.0, 8.0))        # measured ngspice s
    fast = {"evals_m": 1.0, "ngspice_s": 50.0, "bench_wall_s": 40.0}
    assert ce.slot_seconds(fast, 2e-6) == pytest.approx((2.0, 0.0))        # no negative Python


def test_schedule_known_answer():
    jobs = [{"bench": "a", "slot_s": s} for s in (3.0, 2.0, 2.0, 1.0)]
    assert ce.schedule(jobs, 2, 0.0) == (4.0, [0.0, 0.0, 2.0, 3.0])
    assert ce.schedule(jobs[::-1], 2, 0.0) == (5.0, [0.0, 0.0, 1.0, 2.0])
    assert ce.schedule(jobs, 1, 0.0) == (8.0, [0.0, 3.0, 5.0, 7.0])


def test_schedule_flow_holds_every_slot():
    jobs = [{"bench": "a", "slot_s": 3.0}, {"bench": "flow", "slot_s": 99.0},
            {"bench": "b", "slot_s": 1.0}]
    assert ce.schedule(jobs, 2, 10.0) == (14.0, [0.0, 3.0, 13.0])
    assert ce.schedule(jobs, 2, 10.0, 5.0) == (18.0, [0.0, 3.0, 13.0])


def test_points_known_answer(tmp_path):
    run, _ = make_run(tmp_path)
    pts = ce.points(os.path.join(run, "spec"), "spec")
    assert [(p["bench"], p["point"]) for p in pts] == [("flow", "tt"), ("line", "tt"),
                                                       ("loop", "tt")]
    loop = pts[2]
    assert (loop["evals_m"], loop["ngspice_s"], loop["bench_wall_s"]) == (100.0, 300.0, 340.0)
    assert (loop["start"], loop["end"]) == (T0 + 10.0, T0 + 350.0)


def test_row_order_included_file_first(tmp_path):
    _, config = make_run(tmp_path)
    assert ce.row_order(config) == (["jitter", "loop", "line"], ["line", "loop"])


# ---- the whole estimate

def test_main_known_answer(tmp_path, monkeypatch, capsys):
    out = run_main(monkeypatch, capsys, *make_run(tmp_path))
    assert "| 1 | spec | line | tt | 10.00 | 0 | 80 | 30 | 0.8 |" in out
    assert "| 2 | spec | loop | tt | 100.00 | 10 | 340 | 40 | 4.0 |" in out
    assert "| 3 | spec | flow | tt | 0.00 | 20 | 600 | 600 | 1.0 (both) |" in out
    assert "| 4 | faults | line | tt (ff1) | 5.00 | 1000 | 30 | 20 | 0.5 |" in out
    assert ("spec: 110.0 M evaluations (100.0 M the loop's points, 10.0 M the rest); faults: "
            "5.0 M") in out
    assert "| loop | 1 | 100.0 | 4.0 |" in out and "| flow | 1 | 0.0 | 2.0 |" in out
    assert "points other than the loop's over 150 M: none" in out
    assert "benches by first start (signoff): line loop flow" in out
    assert "benches by first row (included file first): jitter loop line" in out
    # line 0-50 s and loop 0-240 s, then the flow on both to 300 s; longest first 350 s
    assert ("spec on 2 slots in signoff's start order: 5.0 min (slot time 3.4 min a slot, no gap); "
            "longest first: 5.8 min") in out
    assert "spec slot time: ngspice 3.7 min, Python and cocotb 1.2 min, the flow 2 x 1 min" in out
    assert "faults on 2 slots: 0.5 min" in out
    assert out[-1] == "estimate of signoff run on 2 cores: 5.5 min"


def test_main_replace(tmp_path, monkeypatch, capsys):
    out = run_main(monkeypatch, capsys, *make_run(tmp_path), "--replace", "line/tt=200")
    assert "points other than the loop's over 150 M: line/tt 200.0" in out
    # line now 400 s + 30 s: the flow from 430 s to 490 s
    assert out[-1] == "estimate of signoff run on 2 cores: 8.7 min"


@pytest.mark.parametrize("key, text, why", [
    (("spec", "loop", "tt"), "lock_cycles = 26.6 cycles\n", "no device_evals_m or ngspice seconds"),
    (("spec", "loop", "tt"), "device_evals_m = 104.8\n", "no device_evals_m or ngspice seconds"),
    (("spec", "line", "tt"), "# ngspice seconds 50.0 over 2 runs; wall time 80.0 s\n",
     "no device_evals_m or ngspice seconds"),
    (("faults/ff1/run/spec", "line", "tt"), "", "no device_evals_m or ngspice seconds"),
])
def test_missing_figure_fails(tmp_path, monkeypatch, capsys, key, text, why):
    run, config = make_run(tmp_path, text={key: text})
    with pytest.raises(SystemExit) as e:
        run_main(monkeypatch, capsys, run, config)
    assert why in str(e.value.code)


def test_point_that_did_not_run_fails(tmp_path, monkeypatch, capsys):
    run, config = make_run(tmp_path)
    os.remove(os.path.join(run, "spec", "loop", "tt", "command.log.cmd"))
    with pytest.raises(SystemExit) as e:
        run_main(monkeypatch, capsys, run, config)
    assert "no command.log or command.log.cmd" in str(e.value.code)


@pytest.mark.parametrize("text", [
    "device_evals_m = 1O4.8\n# ngspice seconds 300.0 over 1 runs; wall time 340.0 s\n",
    "device_evals_m = 104.8\n# ngspice seconds 3OO over 1 runs; wall time 340.0 s\n",
    "device_evals_m = 104.8\n# ngspice seconds 300.0 over 1 runs; wall time s\n",
])
def test_garbled_line_fails(tmp_path, monkeypatch, capsys, text):
    run, config = make_run(tmp_path, text={("spec", "loop", "tt"): text})
    with pytest.raises((ValueError, IndexError)):
        run_main(monkeypatch, capsys, run, config)


@pytest.mark.parametrize("extra, why", [
    (("--replace", "line/ss=200"), "--replace line/ss: no such point"),
    (("--replace", "line/tt"), None),
])
def test_bad_replace_fails(tmp_path, monkeypatch, capsys, extra, why):
    run, config = make_run(tmp_path)
    with pytest.raises((SystemExit, ValueError)) as e:
        run_main(monkeypatch, capsys, run, config, *extra)
    if why:
        assert why in str(e.value.code)


def test_no_points_fails(tmp_path, monkeypatch, capsys):
    run, config = make_run(tmp_path, points={})
    with pytest.raises(SystemExit) as e:
        run_main(monkeypatch, capsys, run, config)
    assert "no points" in str(e.value.code)


def test_no_run_folder_fails(tmp_path, monkeypatch, capsys):
    _, config = make_run(tmp_path)
    with pytest.raises(FileNotFoundError):
        run_main(monkeypatch, capsys, str(tmp_path / "nothing"), config)
