# ==================================================================================================
# tests/unit/test_crossings.py: the crossing table's generator on written runs
# ==================================================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import crossings as cx  # noqa: E402

LOCKED = """
[[spec]]
name = "big"
figure = "rx.big_ps"
min = 10
unit = "ps"
"""
PROJECT = """
include = "signoff/locked.toml"

[[spec]]
name = "delay"
figure = "rx.delay_ps"
max = 25
unit = "ps"
at = {fin_ghz = 2.0}

[[spec]]
name = "duty"
figure = "rx.duty_pct"
min = 48
max = 52
unit = "%"
at = {fin_ghz = 2.0}
corners = ["tt"]

[[spec]]
name = "other"
figure = "smp.errors"
max = 0
unit = "errors"
"""
WHERE = "ss c_spread=1.15 fin_ghz=2.0 r_spread=1.15 temp=-40.0 vdd=0.665"
HEADER = """* {where}
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.temp {temp}
.param vdd=0.665
.param r_spread=1.15
.param c_spread=1.15
.param wire_ff=0.15
"""


def make_config(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "locked.toml").write_text(LOCKED)
    cfg = tmp_path / "signoff" / "project.toml"
    cfg.write_text(PROJECT)
    return cx.load_rows(str(cfg))


def make_run(d, values, verdicts, rc="0", temp="-40.0", log_extra="", deck_header=True,
             summary=None):
    """An rx run at crossing A in D: values {row: value}, verdicts {row: 'met'|'missed'}."""
    point = d / "rx_A" / "spec" / "rx" / WHERE.replace(" ", "_").replace("=", "_")
    point.mkdir(parents=True)
    header = point / "header.spice"
    header.write_text(HEADER.format(where=WHERE, temp=temp))
    (point / "rx.sp").write_text(f".include {header if deck_header else '/elsewhere/h.spice'}\n")
    (point / "command.log").write_text("delay_ps = 1\ndevice_evals_m = 0.25\n")
    units = {"delay": "ps", "duty": "%", "big": "ps"}
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{r},{WHERE},{v},{units[r]},schematic" for r, v in values.items()]
    (d / "rx_A" / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    log = [summary or f"rx {WHERE}: delay_ps=14.9, duty_pct=50.1, big_ps=12, device_evals_m=0.25"]
    log += [f"row {r}, {s} on the schematic: {values.get(r)} (limit) at {WHERE}"
            for r, s in verdicts.items()]
    log.append("Not a sign-off. Schematic of rx; runs in x")
    (d / "rx_A.log").write_text("\n".join(log) + "\n" + log_extra)
    (d / "rx_A.rc").write_text(rc + "\n")


def judge(tmp_path, rows):
    return cx.judge_run(str(tmp_path / "runs"), "rx_A", "rx", "A", rows)


def test_known_answer(tmp_path):
    rows = make_config(tmp_path)
    make_run(tmp_path / "runs", {"big": 12.5, "delay": 14.875, "duty": 48.5},
             {"big": "met", "delay": "met", "duty": "met"})
    lines, cost, headers = judge(tmp_path, rows)
    got = {r["name"]: (point, v, m, bar, verdict) for r, point, v, unit, m, bar, verdict in lines}
    assert got["big"] == ("fin_ghz 2", 12.5, pytest.approx(2.5), 10, "met")
    assert got["delay"] == ("fin_ghz 2", 14.875, pytest.approx(10.125), 25, "met")
    # two bars: the nearer one, here the lower
    assert got["duty"][2:4] == (pytest.approx(0.5), 48)
    assert cost == pytest.approx(0.25) and headers == 1


def test_two_bars_upper_nearer(tmp_path):
    rows = make_config(tmp_path)
    make_run(tmp_path / "runs", {"big": 12.5, "delay": 14.875, "duty": 51.25},
             {"big": "met", "delay": "met", "duty": "met"})
    lines, _, _ = judge(tmp_path, rows)
    duty = [ln for ln in lines if ln[0]["name"] == "duty"][0]
    assert (duty[4], duty[5]) == (pytest.approx(0.75), 52)


def test_missed_row_and_table(tmp_path):
    rows = make_config(tmp_path)
    make_run(tmp_path / "runs", {"big": 9.0, "delay": 26.0, "duty": 50.0},
             {"big": "missed", "delay": "missed", "duty": "met"}, rc="1")
    text, misses = cx.build(str(tmp_path / "runs"), rows, "abc1234", runs=[("rx_A", "rx", "A")],
                            pending={"delay"})
    assert [(m[2], m[4]) for m in misses] == [("big", "9"), ("delay", "26")]
    assert "| rx | `delay` | project | fin_ghz 2 | 26 ps | <= 25 | -1 (-4.0 %) | **missed** " \
           "(listed) | signoff sim abc1234, rx, crossing A |" in text
    assert "| `big` | locked | fin_ghz 2 | 9 ps | >= 10 | -1 (-10.0 %) | **missed** |" in text
    assert "its corners tt" in text
    assert "2 of 3 figures miss" in text
    assert "**Partial**: this table holds 1 of the 30 runs; not in it: tctrl_A, " in text


def test_verdict_disagreeing_with_limit_fails(tmp_path):
    rows = make_config(tmp_path)
    make_run(tmp_path / "runs", {"big": 12.5, "delay": 26.0, "duty": 50.0},
             {"big": "met", "delay": "met", "duty": "met"})
    with pytest.raises(cx.TableError, match="printed met"):
        judge(tmp_path, rows)


def test_missing_verdict_fails(tmp_path):
    rows = make_config(tmp_path)
    make_run(tmp_path / "runs", {"big": 12.5, "delay": 14.0, "duty": 50.0},
             {"big": "met", "delay": "met"})
    with pytest.raises(cx.TableError, match="duty printed no verdict"):
        judge(tmp_path, rows)


def test_missing_figure_fails(tmp_path):
    rows = make_config(tmp_path)
    make_run(tmp_path / "runs", {"big": 12.5, "delay": 14.0},
             {"big": "met", "delay": "met", "duty": "met"})
    with pytest.raises(cx.TableError, match="duty has no figure"):
        judge(tmp_path, rows)


def test_not_measured_fails(tmp_path):
    rows = make_config(tmp_path)
    make_run(tmp_path / "runs", {"big": 12.5, "delay": 14.0},
             {"big": "met", "delay": "met", "duty": "not measured"}, rc="1")
    with pytest.raises(cx.TableError, match="not measured"):
        judge(tmp_path, rows)


def test_garbled_value_fails(tmp_path):
    rows = make_config(tmp_path)
    make_run(tmp_path / "runs", {"big": 12.5, "delay": "1x4", "duty": 50.0},
             {"big": "met", "delay": "met", "duty": "met"})
    with pytest.raises(cx.TableError, match="no number"):
        judge(tmp_path, rows)


def test_crashed_run_fails(tmp_path):
    rows = make_config(tmp_path)
    make_run(tmp_path / "runs", {"big": 12.5, "delay": 14.0, "duty": 50.0},
             {"big": "met", "delay": "met", "duty": "met"}, rc="1",
             summary=f"rx {WHERE}: bench error: timestep too small; see x.log")
    with pytest.raises(cx.TableError, match="the run failed"):
        judge(tmp_path, rows)


def test_exit_without_miss_fails(tmp_path):
    rows = make_config(tmp_path)
    make_run(tmp_path / "runs", {"big": 12.5, "delay": 14.0, "duty": 50.0},
             {"big": "met", "delay": "met", "duty": "met"}, rc="1")
    with pytest.raises(cx.TableError, match="exit 1"):
        judge(tmp_path, rows)


def test_unparsed_line_fails(tmp_path):
    rows = make_config(tmp_path)
    make_run(tmp_path / "runs", {"big": 12.5, "delay": 14.0, "duty": 50.0},
             {"big": "met", "delay": "met", "duty": "met"}, log_extra="Traceback (most recent)\n")
    with pytest.raises(cx.TableError, match="unparsed line"):
        judge(tmp_path, rows)


def test_header_without_crossing_fails(tmp_path):
    rows = make_config(tmp_path)
    make_run(tmp_path / "runs", {"big": 12.5, "delay": 14.0, "duty": 50.0},
             {"big": "met", "delay": "met", "duty": "met"}, temp="125.0")
    with pytest.raises(cx.TableError, match=r"\.temp 125.0"):
        judge(tmp_path, rows)


def test_deck_without_header_fails(tmp_path):
    rows = make_config(tmp_path)
    make_run(tmp_path / "runs", {"big": 12.5, "delay": 14.0, "duty": 50.0},
             {"big": "met", "delay": "met", "duty": "met"}, deck_header=False)
    with pytest.raises(cx.TableError, match="does not include"):
        judge(tmp_path, rows)


def test_unfinished_run_fails(tmp_path):
    rows = make_config(tmp_path)
    make_run(tmp_path / "runs", {"big": 12.5, "delay": 14.0, "duty": 50.0},
             {"big": "met", "delay": "met", "duty": "met"})
    os.remove(tmp_path / "runs" / "rx_A.rc")
    with pytest.raises(cx.TableError, match="did not finish"):
        judge(tmp_path, rows)


def test_pending_rows(tmp_path):
    p = tmp_path / "pending"
    p.write_text("boodle:spec:delay  why\nboodle:spec:other.x  why\nfind_key  text\n")
    assert cx.pending_rows(str(p)) == {"delay", "other.x"}
    with pytest.raises(cx.TableError, match="missing"):
        cx.pending_rows(str(tmp_path / "none"))


def test_write_between_markers(tmp_path):
    doc = tmp_path / "d.md"
    doc.write_text(f"a\n{cx.BEGIN} (generated) -->\nold\n{cx.END}\nb\n")
    cx.write_between(str(doc), "new table")
    assert doc.read_text() == f"a\n{cx.BEGIN} (generated) -->\nnew table\n{cx.END}\nb\n"
    (tmp_path / "e.md").write_text("no markers\n")
    with pytest.raises(cx.TableError, match="markers"):
        cx.write_between(str(tmp_path / "e.md"), "x")


@pytest.mark.parametrize("order", [(14.0, 26.0), (26.0, 14.0)])
def test_worst_of_two_points_either_order(tmp_path, order):
    rows = make_config(tmp_path)
    d = tmp_path / "runs"
    make_run(d, {"big": 12.5, "duty": 50.0}, {"big": "met", "delay": "met", "duty": "met"})
    w1 = WHERE.replace("fin_ghz=2.0", "fin_ghz=1.0")
    csv = d / "rx_A" / "spec" / "values.csv"
    csv.write_text(csv.read_text() + f"delay,{w1},{order[0]},ps,schematic\n"
                   f"delay,{WHERE},{order[1]},ps,schematic\n")
    with pytest.raises(cx.TableError, match="printed met, the limits give missed"):
        judge(tmp_path, rows)
    log = d / "rx_A.log"
    log.write_text(log.read_text().replace("row delay, met", "row delay, missed"))
    (d / "rx_A.rc").write_text("1\n")
    lines, _, _ = judge(tmp_path, rows)
    delay = sorted((ln[1], ln[2], ln[6]) for ln in lines if ln[0]["name"] == "delay")
    assert delay == sorted([("fin_ghz 1", order[0], "met" if order[0] < 25 else "missed"),
                            ("fin_ghz 2", order[1], "met" if order[1] < 25 else "missed")])


def test_runs_commit(tmp_path):
    runs = [("rx_A", "rx", "A"), ("smp_A", "smp", "A")]
    (tmp_path / "rx_A.commit").write_text("abc1234\n")
    with pytest.raises(cx.TableError, match="smp_A.commit missing"):
        cx.runs_commit(str(tmp_path), runs)
    (tmp_path / "smp_A.commit").write_text("def5678\n")
    with pytest.raises(cx.TableError, match="different trees"):
        cx.runs_commit(str(tmp_path), runs)
    (tmp_path / "smp_A.commit").write_text("abc1234\n")
    assert cx.runs_commit(str(tmp_path), runs) == "abc1234"


def test_run_one_writes_exit_code_and_tree(tmp_path, monkeypatch):
    monkeypatch.setattr(cx, "command", lambda bench, crossing, folder: ["sh", "-c", "exit 1"])
    assert cx.run_one(str(tmp_path), "rx_A", "rx", "A", "abc1234") == ("rx_A", 1)
    assert (tmp_path / "rx_A.rc").read_text() == "1\n"
    assert (tmp_path / "rx_A.commit").read_text() == "abc1234\n"
    monkeypatch.setattr(cx, "command", lambda bench, crossing, folder: ["true"])
    assert cx.run_one(str(tmp_path), "rx_B", "rx", "B", "abc1234") == ("rx_B", 0)
    assert (tmp_path / "rx_B.rc").read_text() == "0\n"
