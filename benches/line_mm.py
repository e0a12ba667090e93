# ==================================================================================================
# benches/line_mm.py: the line's steps under threshold mismatch
# ==================================================================================================
import os
import re
import time

import numpy as np

from common import ROOT, STOP_NOTE, BenchError, figure, main, read_wrdata, run_ngspice
from linelib import (CLOCK_DRIVER, NCELL, LineTable, band_levels, first_cross, line_nodes,
                     static_ic)

WIRE = "{wire_ff*1e-15*c_spread}"
# Step control: chgtol below the cells' node charges makes the truncation-error test act. Its
# error is common to every cell, so it cancels in steps over the band's LSB.
OPTIONS = "chgtol=1e-16"
TMAX = "20p"
TAIL = 1.15        # pass run length over the delay
# Start from the static state with the clock low (uic with .ic), not from a supply ramp: a ramp
# that an acting test accepts costs eight times as many iterations, and this start settles in 50 ps.
T_EDGE = 150e-12


def cell_subckt(netlist_text):
    m = re.search(r"^\.subckt dcdl_cell .*?^\.ends\b.*?$", netlist_text, re.M | re.S | re.I)
    if not m:
        raise BenchError("no .subckt dcdl_cell in $SIGNOFF_NETLIST")
    return m.group(0)


def mismatched_line(cell, rng, sigma_v):
    """32 cell copies with delvtrand on every N device, and the line dcdl_mm built from them."""
    out = []
    nodev = 0
    for i in range(NCELL):
        lines = []
        for ln in cell.splitlines():
            if ln.lower().startswith(".subckt dcdl_cell"):
                ln = re.sub(r"(?i)^\.subckt dcdl_cell", f".subckt dcdl_cell_m{i}", ln)
            elif ln[:1] in "Nn" and sigma_v > 0:
                ln = f"{ln} delvtrand={rng.normal(0.0, sigma_v):.6g}"
                nodev += 1
            elif ln[:1] in "Nn":
                nodev += 1
            lines.append(ln)
        out.append("\n".join(lines))
    src = open(os.path.join(ROOT, "spice", "dcdl.spice")).read()
    src = re.sub(r"^\.subckt dcdl\b", ".subckt dcdl_mm", src, flags=re.M)
    src = re.sub(r"^(X(\d+) .*) dcdl_cell\s*$", lambda m: f"{m.group(1)} dcdl_cell_m{m.group(2)}",
                 src, flags=re.M)
    if src.count("dcdl_cell_m") != NCELL:
        raise BenchError("spice/dcdl.spice: could not put the 32 mismatched cells in the line")
    out.append(src)
    return "\n".join(out), nodev


def deck(c, body, kind, tstops, sample):
    v = c.vdd
    L = [f"* line_mm bench, sample {sample}, {kind} delays, corner {c.name}", c.includes(),
         CLOCK_DRIVER, body, f"Vdd vdd 0 {v}", "Vss vss 0 0",
         "Vdl vdd_line vdd 0", "Vb0 b0 0 0", "Vb1 b1 0 0",
         f"Cwb0 b0 vss {WIRE}", f"Cwb1 b1 vss {WIRE}", f"Vhi hi 0 {v}"]
    if kind == "pass":
        sc = ["hi"] + ["vss"] * (NCELL - 1)            # code 31
        sb = ["vss"] + ["hi"] * (NCELL - 1)
    else:
        sc = ["hi"] * NCELL                            # every cell enters
        sb = ["vss"] * NCELL
    rc = ["vss"] * NCELL
    L += [f"Vck ck 0 pulse(0 {v} {T_EDGE:.4g} 15p 15p 5n 10n)",
          "Xdrv ck clk_edge vdd vss bench_ckdrv",
          f"Xl clk_edge {' '.join(sc)} {' '.join(sb)} {' '.join(rc)} "
          "b0 b1 dl_out vdd_line vss dcdl_mm"]
    L += static_ic(v)
    vecs = "v(clk_edge) " + " ".join(f"v({n})" for n in line_nodes("xl"))
    L += [f".option method=trap {OPTIONS}", ".control"]
    for b in range(4):
        v0, v1 = band_levels(b, v)
        if kind == "pass":
            # stop past dl_out's crossing
            L += ["delete all", f"stop when v(dl_out) > {v / 2:.6g} when time > {T_EDGE:.4g}"]
        L += [f"alter @vb0[dc] = {v0}", f"alter @vb1[dc] = {v1}",
              f"tran 0.5p {tstops[b]:.4g} 0 {TMAX} uic",
              f"wrdata {kind}{b}.dat {vecs}", "destroy all"]
    L += [".endc", ".end", ""]
    return "\n".join(L)


def measure(c, kind):
    names = ["clk_edge"] + line_nodes("xl")
    half = c.vdd / 2
    out = {}
    for b in range(4):
        w = read_wrdata(os.path.join(c.dir, f"{kind}{b}.dat"), names)
        t0 = first_cross(*w["clk_edge"], half, "rise", after=T_EDGE / 2, name="clk_edge")
        t = np.array([first_cross(*w[n], half, "rise", after=t0, name=f"{kind} band {b} {n}")
                      for n in line_nodes("xl")])          # cell 31 .. 0
        if kind == "pass":
            p = np.zeros(NCELL)
            for j in range(1, NCELL):
                p[NCELL - 1 - j] = t[j] - t[j - 1]
            out[b] = p
        else:
            out[b] = (t - t0)[::-1]
    return out


def body(c):
    n_samples = int(c.param("mm_samples", 30))
    seed0 = int(c.seed) if c.seed else 1
    sigma_v = c.vt_sigma_mv * 1e-3
    cell = cell_subckt(open(c.netlist).read())
    # sample 0 sets the lengths
    tstop_pass = [T_EDGE + t for t in (1.2e-9, 2.0e-9, 2.8e-9, 3.9e-9)]
    tstop_entry = [T_EDGE + 0.35e-9] * 4
    worst = (-np.inf, None)
    least = (np.inf, None)
    all_ratios = []
    t_tran = []
    steps_out = []
    for s in range(n_samples + 1):
        rng = np.random.default_rng(seed0 * 1000 + s)
        body_text, nodev = mismatched_line(cell, rng, sigma_v if s else 0.0)
        t0 = time.time()
        run_ngspice(c, f"mm{s}_pass", deck(c, body_text, "pass", tstop_pass, s),
                    allowed=STOP_NOTE)
        run_ngspice(c, f"mm{s}_entry", deck(c, body_text, "entry", tstop_entry, s))
        t_tran.append((time.time() - t0) / 8)
        tab = LineTable(measure(c, "pass"), measure(c, "entry"))
        if s == 0:
            d31 = [tab.delay(NCELL - 1, b) for b in range(4)]
            tstop_pass = [T_EDGE + TAIL * d + 50e-12 for d in d31]
            emax = max(float(np.max(tab.entry[b])) for b in range(4))
            tstop_entry = [T_EDGE + 1.5 * emax + 50e-12] * 4
        steps_out.append([])
        for b in range(4):
            st = tab.steps(b)
            lsb = (tab.delay(NCELL - 1, b) - tab.delay(0, b)) / (NCELL - 1)
            r = st / lsb
            steps_out[-1].append(r)
            if s == 0:
                figure(f"nominal_b{b}_max_step_lsb", float(np.max(r)))
                figure(f"nominal_b{b}_min_step_lsb", float(np.min(r)))
                continue
            all_ratios.append(r)
            k = int(np.argmax(r))
            if r[k] > worst[0]:
                worst = (float(r[k]), (s, b, k))
            k = int(np.argmin(r))
            if r[k] < least[0]:
                least = (float(r[k]), (s, b, k))
    with open(os.path.join(c.dir, "line_mm_steps.csv"), "w") as fh:
        fh.write("sample,band,code,step_lsb\n")
        for s, rs in enumerate(steps_out):
            for b, r in enumerate(rs):
                for k, x in enumerate(r):
                    fh.write(f"{s},{b},{k},{x:.6f}\n")
    if not all_ratios:
        raise BenchError("no mismatch sample ran")
    ratios = np.concatenate(all_ratios)
    figure("max_step_lsb", worst[0])
    figure("min_step_lsb", least[0])
    figure("samples", n_samples)
    figure("worst_sample", worst[1][0])
    figure("worst_band", worst[1][1])
    figure("worst_code", worst[1][2])
    figure("step_sigma_lsb", float(np.std(ratios)))
    figure("devices_with_delvtrand", nodev)
    figure("time_per_transient_s", float(np.mean(t_tran)))
    print(f"# {n_samples} samples + the nominal line, 8 transients each (4 bands x pass, entry); "
          f"sigma {c.vt_sigma_mv:g} mV on every N device of the line ({nodev})")


if __name__ == "__main__":
    main(body)
