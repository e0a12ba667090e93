# ==================================================================================================
# benches/flow_loads.py: the logic's code and band output loads
# ==================================================================================================
import os

from common import BenchError, figure, main, run_ngspice
from linelib import NCELL, dcdl_ports, ldrv_ports

BIT = 16
EDGES = {"sc16": 100e-12, "b0": 400e-12, "b1": 700e-12}   # rises, 300 ps apart
SETTLE = 300e-12


def body(corner):
    wire = "{wire_ff*1e-15*c_spread}"
    L = [f"* flow_loads: scode[{BIT}], b0 and b1 into LDRV and the line, {corner.name}",
         corner.includes("spice/dcdl.spice"),
         "Vdd vdd 0 {vdd}", "Vdl vdd_line 0 {vdd}", "Vss vss 0 0", "Vce clk_edge 0 0", "Vrst rst 0 0"]
    for i in range(NCELL):
        if f"sc{i}" not in EDGES:
            L.append(f"Vsc{i} sc{i} 0 {'{vdd}' if i > BIT else '0'}")
    for n, t in EDGES.items():
        L += [f"V{n} {n} 0 pwl(0 0 {t:.4g} 0 {t + 20e-12:.4g} {{vdd}})", f"Cw_{n} {n} 0 {wire}"]
    L += [f"Xldrv {ldrv_ports()} vdd vss ldrv",
          f"Xl clk_edge {dcdl_ports('sc', 'sb', 'rc')} b0 b1 dl_out vdd_line vss dcdl",
          ".option method=trap rshunt=1e9", ".control", "tran 0.5p 1n"]
    for n, t in EDGES.items():
        L.append(f"meas tran q_{n} integ i(V{n}) from={t - 10e-12:.4g} to={t + SETTLE - 10e-12:.4g}")
        L.append(f"echo fl_q_{n} $&q_{n}")
    L += [".endc", ".end"]
    log, _ = run_ngspice(corner, "flow_loads", "\n".join(L) + "\n")
    q = {}
    for line in log.splitlines():
        if line.startswith("fl_q_"):
            k, v = line.split()
            q[k[5:]] = float(v)
    if set(q) != set(EDGES):
        raise BenchError(f"charges read for {sorted(q)}, expected {sorted(EDGES)}")
    # charging current is negative
    figure("scode_load_ff", -q["sc16"] / corner.vdd * 1e15)
    figure("b0_load_ff", -q["b0"] / corner.vdd * 1e15)
    figure("b1_load_ff", -q["b1"] / corner.vdd * 1e15)


if __name__ == "__main__":
    main(body)
