# ==========================================================
# loop.py  Phase margin of double-injection loop probes
# ==========================================================
import argparse
import sys

import numpy as np

from wave import WaveError, read_columns, run_file

# largest spread of one loop's margin over the frequency grids
GRID_SPREAD_DEG = 0.5


def combine(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios Tv and Ti at one break.

    Middlebrook, "Measurement of loop gain in feedback systems":
    1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti), exact for any driving and load impedance.
    """
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def unity_crossings(gain):
    """Indices after which the loop gain magnitude passes through 1."""
    above = np.abs(gain) > 1
    return np.nonzero(above[:-1] != above[1:])[0]


def phase_margin(frequency, gain):
    """Phase margin in degrees of loop gain `gain` (positive at DC for negative feedback)."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise WaveError("loop gain is below 1 at the lowest frequency")
    if gain[0].real <= 0:
        raise WaveError("loop gain is not positive at the lowest frequency: positive feedback")
    crossings = unity_crossings(gain)
    if len(crossings) == 0:
        raise WaveError("loop gain never falls below 1")

    # A curve that comes back above unity has no single margin, and a noisy
    # one does so many times.
    if len(crossings) > 1:
        places = ", ".join(f"{frequency[index + 1] / 1e6:.4g}" for index in crossings[:4])
        raise WaveError(f"loop gain crosses unity {len(crossings)} times (near {places} MHz)")
    index = crossings[0] + 1

    # unity crossing, interpolated in log frequency
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = low / (low - high)
    phase = np.unwrap(np.angle(gain))
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    unity = 10 ** (np.log10(frequency[index - 1])
                   + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1])))
    return 180.0 + np.degrees(crossing), unity


def grid_margin(tables, spread=GRID_SPREAD_DEG):
    """Least margin and its crossing over the same loop read on several frequency grids."""
    results = [phase_margin(frequency, gain) for frequency, gain in tables]
    margins = [margin for margin, _ in results]
    if max(margins) - min(margins) > spread:
        listed = ", ".join(f"{margin:.2f}" for margin in margins)
        raise WaveError(f"margin moves with the frequency grid ({listed} deg), "
                        f"more than {spread} deg")
    return min(results)


def least_margin(margins):
    """Name and value of the smallest margin in a {name: margin} mapping."""
    if not margins:
        raise WaveError("no loops")
    name = min(margins, key=lambda key: (margins[key], key))
    return name, margins[name]


def read_loop(path):
    """Frequency and loop gain from a wrdata table of the two injection ratios Tv and Ti."""
    rows = np.array(read_columns(path, 6))
    if not np.allclose(rows[:, 0], rows[:, 3], rtol=1e-6):
        raise WaveError(f"{path}: the two injections were run on different frequencies")
    frequency = rows[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise WaveError(f"{path}: frequency does not rise")
    return frequency, combine(rows[:, 1] + 1j * rows[:, 2], rows[:, 4] + 1j * rows[:, 5])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("loops", nargs="+",
                        help="name=table,table: one broken loop, one table per frequency grid")
    parser.add_argument("--name", default="pm_deg")
    options = parser.parse_args()
    margins = {}
    try:
        for item in options.loops:
            name, _, listed = item.partition("=")
            files = [table for table in listed.split(",") if table]
            if not files:
                raise WaveError(f"'{item}' is not name=table,table")
            if len(files) < 2:
                raise WaveError(f"{name}: one frequency grid only, the margin is not checked")
            try:
                margin, unity = grid_margin([read_loop(run_file(table)) for table in files])
            except WaveError as error:
                raise WaveError(f"{name}: {error}")
            margins[name] = margin
            print(f"{name}_pm_deg = {margin:.2f}")
            print(f"{name}_ugf_mhz = {unity / 1e6:.4g}")
        _, value = least_margin(margins)
    except WaveError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"{options.name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
