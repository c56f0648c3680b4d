# ==========================================================
# plots.py  Datasheet plots from a sign-off run
# ==========================================================
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
from wave import WaveError, read_columns

CORNERS = ["tt", "slow_cold", "fast_hot"]


def response_plot(run, output):
    figure, axes = plot.subplots(figsize=(6, 3.6), dpi=110)
    for corner in CORNERS:
        rows = np.array(read_columns(os.path.join(run, "spec", "ac", corner, "response.txt"), 2))
        axes.semilogx(rows[:, 0] / 1e6, rows[:, 1], label=corner)
    axes.axhline(-3, color="grey", linewidth=0.6)
    axes.axhline(-45, color="grey", linewidth=0.6, linestyle="--")
    axes.axvspan(50, 200, color="grey", alpha=0.12)
    axes.set_xlim(0.1, 300)
    axes.set_ylim(-90, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Response at code 31, schematic (signoff run, ac bench)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/filter")
    parser.add_argument("--output", default="doc/response.png")
    options = parser.parse_args()
    try:
        response_plot(options.run, options.output)
    except WaveError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
