# ==========================================================
# thd.py  THD of a transient tone over whole cycles
# ==========================================================
import argparse
import sys

import numpy as np

from wave import WaveError, read_columns, run_file


def harmonic_ratios(time, signal, frequency, start, harmonics=9, points_per_cycle=512):
    """Each harmonic 2 .. `harmonics` over the fundamental, as power ratios,
    from the whole cycles of `signal` that end at the last sample."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise WaveError("time is not increasing")
    cycles = int(np.floor((time[-1] - start) * frequency + 1e-9))
    if cycles < 1:
        raise WaveError("less than one whole cycle after the start time")
    if points_per_cycle < 2 * (harmonics + 1):
        raise WaveError("too few points per cycle for the harmonics asked")

    # uniform grid over whole cycles
    begin = time[-1] - cycles / frequency
    grid = begin + np.arange(cycles * points_per_cycle) / (frequency * points_per_cycle)
    samples = np.interp(grid, time, signal)

    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise WaveError("no fundamental")
    ratios = {}
    for order in range(2, harmonics + 1):
        index = cycles * order
        if index < len(spectrum):
            ratios[order] = spectrum[index] ** 2 / fundamental**2
    return ratios


def db(power_ratio):
    return 10 * np.log10(max(power_ratio, 1e-300))


def thd_db(time, signal, frequency, start, harmonics=9, points_per_cycle=512):
    """THD in dB of `signal` over the whole cycles that end at the last sample."""
    ratios = harmonic_ratios(time, signal, frequency, start, harmonics, points_per_cycle)
    return db(sum(ratios.values()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="wrdata file with time and the differential output")
    parser.add_argument("--frequency", type=float, default=1e6)
    parser.add_argument("--start", type=float, required=True, help="settling time in s")
    parser.add_argument("--name", default="thd_db")
    options = parser.parse_args()
    try:
        rows = np.array(read_columns(run_file(options.table), 2))
        ratios = harmonic_ratios(rows[:, 0], rows[:, 1], options.frequency, options.start)
    except WaveError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    # the total, then the second and third harmonics apart: HD2 comes from
    # asymmetry (mismatch), HD3 from the odd curvature left after cancellation
    print(f"{options.name} = {db(sum(ratios.values())):.2f}")
    print(f"hd2_db = {db(ratios[2]):.2f}")
    print(f"hd3_db = {db(ratios[3]):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
