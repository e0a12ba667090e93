# ==================================================================================================
# tests/unit/test_worst_table.py: make worst's table on made-up runs
# ==================================================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import offgrid  # noqa: E402
import worst_table as wt  # noqa: E402

# the model's U8 figures, as benches/model.py prints them (ss)
MODEL = """# u8 |static error| worst: 1.767 GHz, band 1, R 10, codes [9, 10]: error -3.76 %
u8_static_worst_pct = 3.759 %
u8_static_worst_ghz = 1.767 GHz
u8_static_worst_band = 1 band
u8_static_worst_code = 10 code
u8_static_worst_signed_pct = -3.759 %
u8_static_worst_dither_pct = 6.77 %
u8_dither_worst_pct = 6.874 %
u8_dither_worst_ghz = 1.795 GHz
device_evals_m = 24.2517
# ngspice seconds 104.7 over 19 runs; wall time 155.0 s
"""
# a loop run, as benches/loopdeck.py prints it: its '#' lines, then its figures
LOOP_FIGS = {"tmax_ps": "30", "lock_cycles": "26.548 cycles", "lock_periods": "0.96512 periods",
             "phase_error_pct": "3.853 %", "dither_pkpk_ps": "43.6 ps",
             "dither_pkpk_pct": "7.706 %", "power_uw": "130.4 uW", "track_failures": "0 decisions",
             "chgtol_c": "1e-16", "device_evals_m": "104.8"}
LOOP = ("# decision 11: early=0 margin=-12.3 ps  code=10 band=1 track\n"
        "# lock at step 9: code 10, band 1\n"
        "# phase error: mean -21.79 ps, peak-to-peak 43.6 ps over the window\n"
        + "".join(f"{k} = {v}\n" for k, v in LOOP_FIGS.items())
        + "# ngspice seconds 576.1 over 1 runs; wall time 576.3 s\n")
NO_LOCK = "# decision 2: early=0 margin=none ps  code=24 band=1 acq\n" \
          "bench error: the loop never locked (run 1.767)\n"
SS_ROW = ("| ss | 1.767 | -3.76 / 1 / 10 | 6.77 | 3.85 (-3.85) | 7.71 | 26.548 cycles, 0.965 "
          "periods, band 1, code 10 | signoff sim abc1234, model and loop |")


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        fh.write(text)


def make_out(root, model=None, loop=None):
    """make worst's folder: each corner's run.txt, model run and loop run at 1.767 GHz"""
    model, loop = model or {}, loop or {}
    for c in wt.CORNERS:
        write(os.path.join(root, c, "run.txt"), "abc1234\n")
        if model.get(c, MODEL) is not None:
            write(os.path.join(wt.model_dir(root, c), "command.log"), model.get(c, MODEL))
        if loop.get(c, LOOP) is not None:
            write(os.path.join(offgrid.point_dir(os.path.join(root, c), c, 1.767), "command.log"),
                  loop.get(c, LOOP))


def run_table(root, capsys):
    rc = wt.main(["table", str(root)])
    cap = capsys.readouterr()
    return rc, (root / "table.md").read_text(), cap.err


def row(text, corner):
    rows = [s for s in text.splitlines() if s.startswith(f"| {corner} |")]
    assert len(rows) == 1
    return rows[0]


def test_known_answer(tmp_path, capsys):
    make_out(tmp_path)
    rc, text, err = run_table(tmp_path, capsys)
    assert rc == 0 and err == ""
    # signed mean: -21.79 ps at 1.767 GHz is -3.85 % of T
    assert row(text, "ss") == SS_ROW
    assert len(text.splitlines()) == 2 + len(wt.CORNERS)


def test_freq_prints_the_model_worst(tmp_path, capsys):
    make_out(tmp_path)
    assert wt.main(["freq", str(tmp_path), "ss"]) == 0
    assert capsys.readouterr().out == "1.767\n"


def test_freq_of_a_failed_model_run_fails(tmp_path, capsys):
    make_out(tmp_path, model={"ss": MODEL + "bench error: table: ngspice exited 1\n"})
    assert wt.main(["freq", str(tmp_path), "ss"]) == 1
    cap = capsys.readouterr()
    assert cap.out == "" and "the run failed" in cap.err


def test_loop_with_no_lock_stays_and_fails(tmp_path, capsys):
    make_out(tmp_path, loop={"tt": NO_LOCK})
    rc, text, err = run_table(tmp_path, capsys)
    assert rc == 1 and "1 corner(s) failed or did not lock" in err
    assert row(text, "tt").startswith("| tt | 1.767 | -3.76 / 1 / 10 | 6.77 | no lock | no lock | "
                                      "no lock: ")
    assert row(text, "ss") == SS_ROW


@pytest.mark.parametrize("loop, why", [
    (None, "no run"),
    (LOOP + "bench error: loop: ngspice exited 1: doAnalyses: TRAN:  Timestep too small\n",
     "the run failed"),
    (LOOP.replace("dither_pkpk_pct = 7.706 %\n", ""), "no figure dither_pkpk_pct"),
    (LOOP.replace("phase_error_pct = 3.853 %", "phase_error_pct = 3.8.53 %"), "not a number"),
    (LOOP + "Warning: a line the table cannot read\n", "unparsed line"),
])
def test_failed_loop_run_stays_and_fails(tmp_path, capsys, loop, why):
    make_out(tmp_path, loop={"ff": loop})
    rc, text, err = run_table(tmp_path, capsys)
    assert rc == 1
    r = row(text, "ff")
    assert "| failed | failed | failed: " in r and why in r
    assert row(text, "ss") == SS_ROW


@pytest.mark.parametrize("model, why", [
    (None, "no run"),
    (MODEL + "bench error: model: no lock at 1.0 GHz\n", "the run failed"),
    (MODEL.replace("u8_static_worst_dither_pct = 6.77 %\n", ""),
     "no figure u8_static_worst_dither_pct"),
    (MODEL.replace("u8_static_worst_ghz = 1.767 GHz", "u8_static_worst_ghz 1.767 GHz"),
     "no figure u8_static_worst_ghz"),
])
def test_failed_model_run_stays_and_fails(tmp_path, capsys, model, why):
    make_out(tmp_path, model={"tt": model})
    rc, text, err = run_table(tmp_path, capsys)
    assert rc == 1
    r = row(text, "tt")
    assert r.startswith("| tt | - | model run failed: ") and why in r
    assert r.endswith("| not run | not run | not run | - |")
    assert row(text, "ss") == SS_ROW


def test_model_worst_with_no_lock_stays_and_fails(tmp_path, capsys):
    # the model counts an input with no lock as 50 % and prints no band or code for it
    model = (MODEL.replace("u8_static_worst_band = 1 band\n", "")
             .replace("u8_static_worst_code = 10 code\n", "")
             .replace("-3.759 %", "50 %"))
    make_out(tmp_path, model={"ss": model})
    rc, text, err = run_table(tmp_path, capsys)
    assert "| ss | 1.767 | +50.00 / no lock in the model | 6.77 |" in row(text, "ss")
    assert rc == 1 and "1 corner(s) failed or did not lock" in err


def test_missing_run_record_stays_and_fails(tmp_path, capsys):
    make_out(tmp_path)
    os.remove(tmp_path / "ff" / "run.txt")
    rc, text, err = run_table(tmp_path, capsys)
    assert rc == 1
    assert "no record of the commit that ran" in row(text, "ff")


@pytest.mark.parametrize("old, new", [
    ("u8_static_worst_signed_pct = -3.759 %", "u8_static_worst_signed_pct = -3.7x59 %"),
    ("u8_static_worst_ghz = 1.767 GHz", "u8_static_worst_ghz = GHz"),
])
def test_garbled_model_figure_fails(tmp_path, capsys, old, new):
    make_out(tmp_path, model={"ss": MODEL.replace(old, new)})
    with pytest.raises(ValueError):
        wt.main(["table", str(tmp_path)])
    with pytest.raises(ValueError):
        wt.main(["freq", str(tmp_path), "ss"])


@pytest.mark.parametrize("old, new", [
    ("# phase error: mean -21.79 ps,", "# phase error: mean -21.7.9 ps,"),
    ("# phase error: mean -21.79 ps,", "# phase error: -21.79 ps,"),
    ("# lock at step 9: code 10, band 1", "# lock at step 9: code 10"),
], ids=["mean garbled", "mean missing", "lock band missing"])
def test_garbled_loop_comment_fails(tmp_path, capsys, old, new):
    make_out(tmp_path, loop={"ss": LOOP.replace(old, new)})
    try:
        rc = wt.main(["table", str(tmp_path)])
    except ValueError:
        return
    assert rc == 1
    assert "failed" in row((tmp_path / "table.md").read_text(), "ss")
