# ==================================================================================================
# benches/flow.py: the logic through OpenROAD's flow on ASAP7
# ==================================================================================================
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import ROOT, BenchError, figure, main  # noqa: E402

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "boodle_ctrl.sdc")
STA = os.path.join(ROOT, "flow", "sta.tcl")
CORES = 2
STEP = ("asap7", "boodle_ctrl", "base")
CORNERS = ("slow", "fast", "typ")
WANT = ([f"{k}_{x}_{c}_ps" for k in ("setup", "hold") for x in ("slack", "tns") for c in CORNERS]
        + [f"{g}_delay_{c}_ps" for g in ("scode", "band", "track", "oe", "oe_from_restart")
           for c in CORNERS]
        + [f"{p}_{c}_uw" for p in ("power", "leakage") for c in CORNERS]
        + [f"{p}_{k}_slack_{c}_ps" for p in ("early", "restart")
           for k, c in (("setup", "slow"), ("hold", "fast"))]
        + ["max_slew_violations", "max_cap_violations", "max_fanout_violations",
           "setup_violators", "hold_violators", "cells", "physical_cells", "cell_area_um2",
           "die_area_um2", "flops"])


def make(work, targets, log, extra=()):
    env = dict(os.environ, TMPDIR="/tmp", WORK_HOME=work)
    cmd = ["make", "-f", os.path.join(FLOW_HOME, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={work}", f"NUM_CORES={CORES}", *extra, *targets]
    with open(log, "w") as fh:
        p = subprocess.run(cmd, cwd=work, stdout=fh, stderr=subprocess.STDOUT, env=env)
    if p.returncode != 0:
        tail = open(log, errors="replace").read().splitlines()[-15:]
        raise BenchError(f"make {' '.join(targets)} exited {p.returncode} (see {log}):\n"
                         + "\n".join(tail))


def need(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise BenchError(f"missing or empty: {path}")
    return path


def read_sta(text):
    """The 'boodle NAME VALUE' lines of flow/sta.tcl, every one of WANT; unconstrained endpoints."""
    got = {}
    for line in text.splitlines():
        if not line.startswith("boodle ") or line.startswith("boodle_"):
            continue
        m = re.fullmatch(r"boodle (\w+) (\S+)", line.strip())
        if not m:
            raise BenchError(f"unparsed STA line: {line!r}")
        try:
            got[m.group(1)] = float(m.group(2))
        except ValueError:
            raise BenchError(f"unparsed STA value: {line!r}") from None
    missing = [k for k in WANT if k not in got]
    if missing:
        raise BenchError(f"STA printed no {', '.join(missing)}")
    setup = re.search(r"boodle_check_setup_begin\n(.*?)boodle_check_setup_end", text, re.S)
    if not setup:
        raise BenchError("STA printed no check_setup section")
    m = re.search(r"There (?:is|are) (\d+) unconstrained endpoints?", setup.group(1))
    got["unconstrained"] = int(m.group(1)) if m else 0
    return got


def drc_markers(lyrdb):
    """Items (markers) in KLayout's report database."""
    try:
        root = ET.parse(lyrdb).getroot()
    except ET.ParseError as e:
        raise BenchError(f"{lyrdb}: {e}") from None
    items = root.find("items")
    if items is None:
        raise BenchError(f"{lyrdb}: no <items> section")
    return len(items.findall("item"))


def route_violations(log):
    """The detailed router's last 'Number of violations = N'."""
    n = re.findall(r"Number of violations = (\d+)", open(need(log), errors="replace").read())
    if not n:
        raise BenchError(f"{log}: no violation count from the detailed router")
    return int(n[-1])


def body(corner):
    t0 = time.time()
    work = os.path.join(corner.dir, "orfs")
    os.makedirs(work, exist_ok=True)
    make(work, ["finish", "drc"], os.path.join(corner.dir, "flow.log"))
    res = os.path.join(work, "results", *STEP)
    rep = os.path.join(work, "reports", *STEP)
    logs = os.path.join(work, "logs", *STEP)
    odb, spef = need(os.path.join(res, "6_final.odb")), need(os.path.join(res, "6_final.spef"))
    need(os.path.join(res, "6_final.gds"))
    lyrdb = need(os.path.join(rep, "6_drc.lyrdb"))
    need(os.path.join(rep, "6_drc_count.rpt"))
    sta_log = os.path.join(corner.dir, "sta.log")
    make(work, ["run"], sta_log,
         [f"RUN_SCRIPT={STA}", f"BOODLE_ODB={odb}", f"BOODLE_SPEF={spef}", f"BOODLE_SDC={SDC}"])
    s = read_sta(open(sta_log, errors="replace").read())
    drc = drc_markers(lyrdb)
    rdrc = route_violations(os.path.join(logs, "5_2_route.log"))
    fails = (s["setup_violators"] + s["hold_violators"] + s["max_slew_violations"]
             + s["max_cap_violations"] + s["max_fanout_violations"] + s["unconstrained"]
             + drc + rdrc)
    for c in CORNERS:
        print(f"# {c}: setup {s[f'setup_slack_{c}_ps']:.2f} ps (tns {s[f'setup_tns_{c}_ps']:.2f}), "
              f"hold {s[f'hold_slack_{c}_ps']:.2f} ps (tns {s[f'hold_tns_{c}_ps']:.2f}); after "
              f"clk_sar: scode {s[f'scode_delay_{c}_ps']:.1f}, band {s[f'band_delay_{c}_ps']:.1f}, "
              f"track {s[f'track_delay_{c}_ps']:.1f}, oe {s[f'oe_delay_{c}_ps']:.1f} ps; "
              f"power {s[f'power_{c}_uw']:.2f} uW (leakage {s[f'leakage_{c}_uw']:.3f})")
    print(f"# early: setup {s['early_setup_slack_slow_ps']:.2f} ps (slow), hold "
          f"{s['early_hold_slack_fast_ps']:.2f} ps (fast); restart: setup "
          f"{s['restart_setup_slack_slow_ps']:.2f} ps, hold {s['restart_hold_slack_fast_ps']:.2f} ps")
    print(f"# unconstrained endpoints {s['unconstrained']}, slew/cap/fanout violations "
          f"{s['max_slew_violations']:g}/{s['max_cap_violations']:g}/{s['max_fanout_violations']:g}")
    figure("failures", fails)
    figure("setup_slack_ps", min(s["setup_slack_slow_ps"], s["setup_slack_fast_ps"]))
    figure("hold_slack_ps", min(s["hold_slack_slow_ps"], s["hold_slack_fast_ps"]))
    figure("drc_violations", drc)
    figure("route_drc_violations", rdrc)
    figure("scode_delay_ps", s["scode_delay_slow_ps"])
    figure("band_delay_ps", s["band_delay_slow_ps"])
    figure("power_uw", s["power_typ_uw"])
    figure("cells", s["cells"])
    figure("flops", s["flops"])
    figure("cell_area_um2", s["cell_area_um2"])
    figure("die_area_um2", s["die_area_um2"])
    print(f"# flow and STA wall time {(time.time() - t0) / 60:.1f} min on {CORES} cores")


if __name__ == "__main__":
    main(body)
