# ==================================================================================================
# flow/interface.py: the SDC's TCTRL and SMP edges from bench runs
# ==================================================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import common as cm  # noqa: E402
import tctrl  # noqa: E402


def edges(t, v, vdd, kind):
    """50 % crossings of KIND with their 10-90 % times."""
    out = []
    for x in cm.crossings(t, v, vdd / 2, kind):
        lo = cm.crossings(t, v, 0.1 * vdd, kind)
        hi = cm.crossings(t, v, 0.9 * vdd, kind)
        a = lo[np.abs(lo - x) < 50e-12]
        b = hi[np.abs(hi - x) < 50e-12]
        if len(a) != 1 or len(b) != 1:
            raise cm.BenchError(f"{kind} edge at {x * 1e9:.4f} ns: no single 10/90 % crossing")
        out.append((x, abs(b[0] - a[0])))
    return out


def after(x, refs):
    r = refs[refs <= x]
    if not len(r):
        raise cm.BenchError("no ck edge before an output edge")
    return x - r[-1]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 flow/interface.py TCTRL_RUN SMP_RUN")
    run, smp_run = sys.argv[1], sys.argv[2]
    w = cm.read_wrdata(os.path.join(run, "tctrl.dat"), ["ck"] + tctrl.OUTS + ["idd"])
    t, ck = w["ck"]
    vdd = float(np.max(ck))
    T = 500e-12
    t0 = T / 2 + 3 * T
    ckr = cm.crossings(t, ck, vdd / 2, "rise")
    ckf = cm.crossings(t, ck, vdd / 2, "fall")
    for name, ref, label in (("clk_sar", ckf, "ck fall"), ("restart", ckr, "ck rise")):
        for kind in ("rise", "fall"):
            e = [(x, tr) for x, tr in edges(*w[name], vdd, kind) if x > t0]
            if not e:
                raise cm.BenchError(f"no {name} {kind}")
            d = [after(x, ref) for x, _ in e]
            tr = [tr for _, tr in e]
            print(f"{name} {kind}: {len(e)} edges, {min(d) * 1e12:.1f} to {max(d) * 1e12:.1f} ps "
                  f"after {label}; 10-90 % {min(tr) * 1e12:.1f} to {max(tr) * 1e12:.1f} ps")
    # early of each case, first half of the columns
    data = np.loadtxt(os.path.join(smp_run, "step.dat"), ndmin=2)
    n = data.shape[1] // 4
    for kind in ("rise", "fall"):
        tr = [x for i in range(n) for _, x in edges(data[:, 2 * i], data[:, 2 * i + 1],
                                                        vdd, kind)]
        if tr:
            print(f"early {kind}: {len(tr)} edges, 10-90 % {min(tr) * 1e12:.1f} to "
                  f"{max(tr) * 1e12:.1f} ps")


if __name__ == "__main__":
    main()
