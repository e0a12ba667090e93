# ==================================================================================================
# tests/unit/test_loop_mm_table.py: make loop_mm's table on made-up runs
# ==================================================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import loop_mm_table as lt  # noqa: E402

# static_mm at ss, 2.0 GHz: its '#' line of the nominal error and its draws' file
STATIC = """# draw 0: rx -0.61; error 1p0 +0.502 % (band 1, R 22), 2p0 -1.337 % (band 0, R 20)
# 1p0 (1.000 GHz): nominal +0.453 %, mean +0.496 %, sigma 0.212 %, worst draw +0.989 %
# 2p0 (2.000 GHz): nominal -1.326 %, mean -1.168 %, sigma 0.772 %, worst draw +2.491 %
static_mm_2p0_pct = 3.48348 %
"""
DRAWS = """draw,err_1p0_pct,band_1p0,r_1p0,err_2p0_pct,band_2p0,r_2p0
0,0.5020,1,22,-1.3367,0,20
1,0.9890,1,22,-0.4728,0,20
2,0.5821,1,22,-1.1655,1,21
3,0.5542,1,22,-1.2598,0,20
"""
# loop_mm's figures: (signed error %, dither %, code, band) by (draw, line drawn)
LOOP = {(0, True): (-3.658, 10.08, 19, 0), (1, True): (-6.39, 9.6, 18, 0),
        (2, True): (-2.88, 9.8, 19, 0), (3, True): (-2.93, 9.5, 19, 0),
        (-1, False): (-3.70, 9.7, 19, 0), (0, False): (-3.75, 9.7, 19, 0),
        (1, False): (-2.91, 9.5, 19, 0), (2, False): (-3.52, 9.6, 19, 0),
        (3, False): (-3.68, 9.6, 19, 0)}


def loop_log(draw, line, e, d, code, band, line_figure=True):
    return (f"# draw {draw}\n" + (f"mm_line = {int(line)}\n" if line_figure else "")
            + f"mm_draw = {draw}\nphase_error_signed_pct = {e} %\n"
            f"# lock at step 9: code {code}, band {band}\nlock_cycles = 26.625 cycles\n"
            f"phase_error_pct = {str(e).lstrip('-')} %\ndither_pkpk_pct = {d} %\n")


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        fh.write(text)


def make_runs(root, loop=LOOP, static=STATIC, draws=DRAWS, edit=None):
    """ROOT/static (static_mm), ROOT/a (line drawn, mm_line not printed), ROOT/b (line nominal);
    EDIT: {(draw, line): log text or None}"""
    edit = edit or {}
    sdir = os.path.join(root, "static", "spec", "static_mm", "ss_fin_ghz_2.0")
    if static is not None:
        write(os.path.join(sdir, "command.log"), static)
    if draws is not None:
        write(os.path.join(sdir, "static_mm_draws.csv"), draws)
    for (k, line), (e, d, code, band) in loop.items():
        folder = "a" if line else "b"
        pt = f"ss_fin_ghz_2.0_mm_draw_{k:.1f}" + ("" if line else "_mm_line_0.0")
        text = edit.get((k, line), loop_log(k, line, e, d, code, band, line_figure=not line))
        if text is not None:
            write(os.path.join(root, folder, "spec", "loop_mm", pt, "command.log"), text)
    return str(root / "static"), [str(root / "a"), str(root / "b")]


def test_known_answer(tmp_path):
    text = lt.table(*make_runs(tmp_path))
    lines = text.splitlines()
    assert len(lines) == 3 + len(lt.DRAWS)
    assert lines[2] == "| nominal | -1.33 % | | | -3.70 % (band 0, code 19, dither 9.7 %) | |"
    # draw 1: model -0.4728 - (-1.326) = +0.85; loop (line nominal) -2.91 - (-3.70) = +0.79
    assert lines[4] == ("| 1 | -0.47 % (0, 20) | +0.85 % | -6.39 % (band 0, code 18, dither 9.6 %) "
                        "| -2.91 % (band 0, code 19, dither 9.5 %) | +0.79 % |")
    assert lines[5].startswith("| 2 | -1.17 % (1, 21) | +0.16 % |")


def test_main_writes_the_table(tmp_path, monkeypatch, capsys):
    static, loops = make_runs(tmp_path)
    out = tmp_path / "table.md"
    monkeypatch.setattr(sys, "argv", ["loop_mm_table.py", static, *loops, "--out", str(out)])
    lt.main()
    assert out.read_text() == capsys.readouterr().out
    assert out.read_text().count("\n") == 3 + len(lt.DRAWS)


def test_line_nominal_runs_not_run(tmp_path):
    loop = {k: v for k, v in LOOP.items() if k[1]}
    lines = lt.table(*make_runs(tmp_path, loop=loop)).splitlines()
    assert lines[2] == "| nominal | -1.33 % | | | not run | |"
    assert lines[3].endswith("| -3.66 % (band 0, code 19, dither 10.1 %) | not run |  |")


def test_line_drawn_by_its_figure(tmp_path):
    # mm_line = 1 printed, as loop_mm prints it for some draws
    e, d, code, band = LOOP[(3, True)]
    edit = {(3, True): loop_log(3, True, -9.99, d, code, band, line_figure=True)}
    lines = lt.table(*make_runs(tmp_path, edit=edit)).splitlines()
    assert "| -9.99 % (band 0, code 19, dither 9.5 %) |" in lines[6]


def bad_loop(tmp_path, draw, line, text):
    return make_runs(tmp_path, edit={(draw, line): text})


@pytest.mark.parametrize("draw, line, text, why", [
    (2, True, None, "draw 2: no static_mm row or no loop_mm run"),
    (1, True, loop_log(1, True, -6.39, 9.6, 18, 0).replace("phase_error_signed_pct", "phase_err"),
     "lacks a figure"),
    (1, False, loop_log(1, False, -2.91, 9.5, 19, 0).replace("dither_pkpk_pct = 9.5 %\n", ""),
     "lacks a figure"),
    (0, True, loop_log(0, True, -3.658, 10.08, 19, 0).replace("# lock at step 9: code 19, band 0\n",
                                                               ""), "lacks a figure"),
    (-1, False, loop_log(-1, False, -3.7, 9.7, 19, 0).replace("mm_draw = -1\n", ""),
     "no mm_draw"),
    (3, False, loop_log(3, True, -3.68, 9.6, 19, 0, True), "draw 3: two runs"),
    (2, False, loop_log(2, False, -3.52, 9.6, 19, 0) + "bench error: loop_mm: no lock\n",
     "bench error"),
    (2, False, loop_log(2, False, -3.52, 9.6, 19, 0)
     + "doAnalyses: TRAN:  Timestep too small; time = 3.6e-10, timestep = 3.75e-23\n",
     "Timestep too small"),
])
def test_bad_loop_run_fails(tmp_path, draw, line, text, why):
    with pytest.raises(lt.TableError, match=why):
        lt.table(*bad_loop(tmp_path, draw, line, text))


@pytest.mark.parametrize("static, draws, why", [
    (None, DRAWS, "no static_mm run"),
    (STATIC.replace("# 2p0 (2.000 GHz): nominal -1.326 %", "# 2p0 (2.000 GHz): nominal n/a"), DRAWS,
     "no nominal model error"),
    (STATIC, None, "static_mm_draws.csv: missing"),
    (STATIC, DRAWS.replace("2,0.5821,1,22,-1.1655,1,21\n", ""), "draw 2: no static_mm row"),
    (STATIC + "bench error: static_mm: ngspice exited 1\n", DRAWS, "bench error"),
])
def test_bad_static_run_fails(tmp_path, static, draws, why):
    with pytest.raises(lt.TableError, match=why):
        lt.table(*make_runs(tmp_path, static=static, draws=draws))


@pytest.mark.parametrize("edit", [
    {(1, True): loop_log(1, True, "-6.3.9", 9.6, 18, 0)},
    {(1, True): loop_log(1, True, -6.39, "nine", 18, 0)},
])
def test_garbled_loop_figure_fails(tmp_path, edit):
    with pytest.raises(ValueError):
        lt.table(*make_runs(tmp_path, edit=edit))


def test_garbled_draws_file_fails(tmp_path):
    with pytest.raises((KeyError, ValueError)):
        lt.table(*make_runs(tmp_path, draws=DRAWS.replace("-0.4728", "")))


def test_main_fails_with_no_table(tmp_path, monkeypatch, capsys):
    static, loops = make_runs(tmp_path, edit={(0, True): None})
    out = tmp_path / "table.md"
    monkeypatch.setattr(sys, "argv", ["loop_mm_table.py", static, *loops, "--out", str(out)])
    with pytest.raises(SystemExit) as e:
        lt.main()
    assert e.value.code == 1
    assert "loop_mm_table: draw 0" in capsys.readouterr().err
    assert not out.exists()
