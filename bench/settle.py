# ==========================================================
# settle.py  Settling time of transient signals
# ==========================================================
import argparse
import sys

import numpy as np

from wave import WaveError, read_columns, run_file


def settle_time(time, signal, start, tolerance, relative=False, tail=0.1):
    """Time after `start` from which `signal` stays within its band around the final value."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if start >= time[-1]:
        raise WaveError("start lies after the record")
    after = time >= start
    last_part = time >= time[-1] - tail * (time[-1] - start)
    final = signal[last_part].mean()
    band = tolerance * abs(final) if relative else tolerance
    if band <= 0:
        raise WaveError("zero tolerance band: the final value is zero")
    error = np.abs(signal - final)
    if np.any(error[last_part] > band):
        raise WaveError("not settled by the end of the record")

    outside = np.nonzero(after & (error > band))[0]
    if len(outside) == 0:
        return 0.0
    index = outside[-1]

    # band crossing between the last sample outside and the next one
    share = (error[index] - band) / (error[index] - error[index + 1])
    crossing = time[index] + share * (time[index + 1] - time[index])
    return crossing - start


def parse_signal(text):
    name, kind, value = text.split(":")
    if kind not in ("rel", "abs"):
        raise WaveError(f"signal '{text}': kind must be rel or abs")
    return name, kind == "rel", float(value)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="wrdata file: time and one column per signal, in pairs")
    parser.add_argument("--start", type=float, required=True, help="time of the step in s")
    parser.add_argument("--signal", action="append", required=True,
                        help="name:rel:0.02 or name:abs:0.02, one per signal in table order")
    parser.add_argument("--name", default="t_wake_us")
    options = parser.parse_args()
    try:
        signals = [parse_signal(text) for text in options.signal]
        stem = options.name.removesuffix("_us")
        rows = np.array(read_columns(run_file(options.table), 2 * len(signals)))
        times = []
        for column, (name, relative, tolerance) in enumerate(signals):
            value = settle_time(rows[:, 2 * column], rows[:, 2 * column + 1],
                                options.start, tolerance, relative)
            times.append(value)
            print(f"{stem}_{name}_us = {value * 1e6:.4g}")
    except (WaveError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"{options.name} = {max(times) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
