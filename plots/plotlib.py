# ==================================================================================================
# plots/plotlib.py: a bench run's waveforms and pyplot for the plot scripts
# ==================================================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from common import read_wrdata  # noqa: E402


def run_waves(run, dat_name, bench, script, columns):
    """The columns of RUN/DAT_NAME; exits with a message when the bench has not run."""
    dat = os.path.join(run, dat_name)
    if not os.path.exists(dat):
        sys.exit(f"{script}: {dat} missing: run the {bench} bench first")
    return read_wrdata(dat, columns)


def pyplot():
    """matplotlib's pyplot on the Agg back end (no display)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt
