# ==========================================================
# loop.py  Phase margin of broken-loop AC runs
# ==========================================================
import argparse
import sys

import numpy as np

from wave import WaveError, read_columns, run_file


def phase_margin(frequency, gain):
    """Phase margin in degrees of loop gain `gain` (positive at DC for negative feedback)."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise WaveError("loop gain is below 1 at the lowest frequency")
    if gain[0].real <= 0:
        raise WaveError("loop gain is not positive at the lowest frequency: positive feedback")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise WaveError("loop gain never falls below 1")
    index = below[0]

    # unity crossing, interpolated in log frequency
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = low / (low - high)
    phase = np.unwrap(np.angle(gain))
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    unity = 10 ** (np.log10(frequency[index - 1])
                   + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1])))
    return 180.0 + np.degrees(crossing), unity


def least_margin(margins):
    """Name and value of the smallest margin in a {name: margin} mapping."""
    if not margins:
        raise WaveError("no loops")
    name = min(margins, key=lambda key: (margins[key], key))
    return name, margins[name]


def read_loop(path):
    """Frequency and complex loop gain from a wrdata table of frequency, real, imaginary."""
    rows = np.array(read_columns(path, 3))
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("loops", nargs="+", help="name=file pairs, one per broken loop")
    parser.add_argument("--name", default="pm_deg")
    options = parser.parse_args()
    margins = {}
    try:
        for item in options.loops:
            name, _, table = item.partition("=")
            if not table:
                raise WaveError(f"'{item}' is not name=file")
            frequency, gain = read_loop(run_file(table))
            margin, unity = phase_margin(frequency, gain)
            margins[name] = margin
            print(f"{name}_pm_deg = {margin:.2f}")
            print(f"{name}_ugf_mhz = {unity / 1e6:.4g}")
        worst, value = least_margin(margins)
    except WaveError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"{options.name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
