# ==================================================================================================
# plots/placed.py: the placed logic, from the flow's own picture
# ==================================================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import common as cm  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit('usage: python3 plots/placed.py RUN_FOLDER "RUN NAME" [OUT]')
    run, name = sys.argv[1], sys.argv[2]
    out = sys.argv[3] if len(sys.argv) == 4 else os.path.join(cm.ROOT, "doc", "plots",
                                                               "flow_placed.png")
    src = os.path.join(run, "orfs", "reports", "asap7", "boodle_ctrl", "base",
                       "final_placement.webp.png")
    if not os.path.isfile(src):
        raise SystemExit(f"{src} missing")
    fig, ax = plt.subplots(figsize=(4.4, 4.6))
    ax.imshow(mpimg.imread(src), interpolation="antialiased")
    ax.set_axis_off()
    ax.set_title(f"boodle_ctrl on ASAP7, placed and routed ({name})", fontsize=8)
    cm.save_plot(fig, out, src, "plots/placed.py", dpi=90)


if __name__ == "__main__":
    main()
