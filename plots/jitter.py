# ==================================================================================================
# plots/jitter.py: jitter spectral density by source
# ==================================================================================================
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

NAMES = {"source": "source resistor", "rx": "RX", "tctrl": "TCTRL", "line": "line",
         "obuf": "OBUF", "load": "loads"}


def read(folder):
    csv = os.path.join(folder, "jitter_density.csv")
    log = os.path.join(folder, "command.log")
    if not (os.path.exists(csv) and os.path.exists(log)):
        sys.exit(f"plot_jitter: {folder} holds no jitter_density.csv and command.log of the bench")
    with open(csv) as fh:
        fh.readline()
        names = fh.readline().strip().split(",")[1:]
    data = np.loadtxt(csv, delimiter=",", skiprows=2, ndmin=2)
    if data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        sys.exit(f"plot_jitter: {csv} is garbled")
    figs = dict(re.findall(r"^(\w+) = (\S+)", open(log).read(), re.M))
    for k in ("rj_ps", "lock_band", "lock_code"):
        if k not in figs:
            sys.exit(f"plot_jitter: {log} gives no {k}")
    return data[:, 0], {n: data[:, i + 1] for i, n in enumerate(names)}, figs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("folder")
    ap.add_argument("--label", required=True)
    ap.add_argument("-o", default="doc/plots/jitter_sources.png")
    a = ap.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from common import save_plot
    f, dens, figs = read(a.folder)
    fig, ax = plt.subplots(figsize=(6.4, 3.8))
    for n, s in dens.items():
        if np.any(s > 0):
            rj = figs.get(f"{n}_rj_ps")
            lab = NAMES.get(n, n) + (f" ({float(rj) * 1e3:.0f} fs)" if rj else "")
            ax.loglog(f, np.sqrt(s) * 1e15, lw=1.2, label=lab)
    ax.axvline(1e6, color="0.5", ls=":", lw=0.8)
    ax.axvline(5e8, color="0.5", ls="--", lw=0.8)
    ax.text(1.1e6, ax.get_ylim()[0] * 3, "1 MHz", fontsize=7, color="0.4")
    ax.text(5.5e8, ax.get_ylim()[0] * 3, "f/2", fontsize=7, color="0.4")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("node noise over edge slope (fs/√Hz)")
    ax.set_title(f"Added jitter by source, ss, 1 GHz, band {int(float(figs['lock_band']))} code "
                 f"{int(float(figs['lock_code']))}: {float(figs['rj_ps']) * 1e3:.0f} fs rms "
                 "from 1 MHz", fontsize=9)
    ax.grid(alpha=0.3, which="both", lw=0.4)
    ax.legend(fontsize=7, loc="upper right")
    save_plot(fig, a.o, os.path.join(a.folder, "jitter_density.csv"), "plots/jitter.py")
    fig.text(0.55, 0.005, a.label, fontsize=7, color="0.3")
    fig.savefig(a.o, dpi=90)


if __name__ == "__main__":
    main()
