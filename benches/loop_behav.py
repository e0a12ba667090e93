"""loop_behav: the whole loop with every analog block behavioural (spice/behav/) and the logic
co-simulated: the fast bench of the logic's timing and the protocol.

Runs (each one ngspice transient, about 85 input cycles):
  1.0 and 2.0 GHz: release, acquisition, 11 tracking steps, a phase step of 10 % of T, 8 more steps;
     prints lock_cycles, lock_periods, phase_error_pct, power_uw (0: behavioural blocks draw no
     supply current), track_failures and every decision's margin, suffixed _1g and _2g;
  1.0 and 2.0 GHz retune runs: CTRL.RETUNE written 1 over APB while tracking and 0 about 200 ns
     later; relock_cycles, counted from the fall of the logic's retune output to lock's rise,
     suffixed _retune_1g and _retune_2g.
The behavioural delays are the architecture's plan at tt (no transistor corner bears on this bench).
Fails when a run never locks or a figure cannot be measured.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import main  # noqa: E402
import loopdeck  # noqa: E402

BEHAV = {b: "behav" for b in loopdeck.BLOCKS}


class TT:
    """The behavioural bench runs at the plan's tt delays whatever corner signoff names."""

    def __init__(self, corner):
        self.__dict__.update(corner.__dict__)
        self.name = "tt"


def body(corner):
    c = TT(corner)
    runs = [(1.0, "_1g", False), (2.0, "_2g", False), (1.0, "_retune_1g", True),
            (2.0, "_retune_2g", True)]
    # one ngspice run at a time (the logic's share of the machine), one thread each
    with ThreadPoolExecutor(max_workers=1) as pool:
        futures = [pool.submit(loopdeck.simulate, c, fin, BEHAV, "loop" + sfx, tmax_ps=2.0,
                               retune=rt) for fin, sfx, rt in runs]
        for (fin, sfx, rt), fut in zip(runs, futures):
            what = "CTRL.RETUNE held high over APB while tracking" if rt else \
                "acquisition, tracking, phase step"
            print(f"# ---- {fin} GHz: {what}")
            waves, stim, info = fut.result()
            res = loopdeck.measure(waves, stim, c.vdd)
            loopdeck.report(res, info, stim, sfx)


if __name__ == "__main__":
    main(body)
