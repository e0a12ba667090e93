# ==================================================================================================
# benches/loop_behav.py: the whole loop on behavioural analog blocks
# ==================================================================================================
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
    # one ngspice run at a time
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
