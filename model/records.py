# ==========================================================
# records.py  Linearity and dynamic range records on the model
# ==========================================================
import argparse
import math
import os
import re
import sys
import time

import numpy as np
from scipy.integrate import solve_ivp

from model.array import FitError
from model.build import build
from model.harmonics import SpectrumError, db, fundamental, harmonic_ratios
from model.ladder import NetlistError
from model.noise import METHOD, SIGNAL_RMS, dynamic_range_db, output_noise, unit_noise, unit_psd
from model.spice import SimulationError, Workspace

AMPLITUDES_MVPP = (100, 200, 400, 600, 800, 1000, 1200)
TONE = 1e6
FREQUENCIES = (1e5, 3e5, 1e6, 2e6, 3e6)
FULL_SCALE_MVPP = 400
SETTLE = 5e-6

# two tones of 200 mVpp each, 100 kHz apart, so 10 us is a common period
TWO_TONES = (0.9e6, 1.1e6)
TWO_TONE_MVPP = 200
SPACING = 1e5
SAMPLES = 2048

CODES = range(1, 32)
PLOTTED_CODES = (1, 2, 4, 8, 16, 31)
RESPONSE_GRID = np.geomspace(1e4, 1e8, 241)

MODEL_ERRORS = (SimulationError, FitError, NetlistError, SpectrumError, ValueError, np.linalg.LinAlgError)


# ----------------------------------------------------------
# tables
# ----------------------------------------------------------
def cell(value, form=".2f"):
    if value is None or not math.isfinite(value):
        return "-"
    return format(value, form)


def status(error=None):
    if error is None:
        return "ok"
    return "failed: " + re.sub(r"\s+", " ", str(error)).strip()


def write_table(path, header, rows):
    """Columns padded to their widest cell. The last one is not padded, so
    that a status there can hold spaces."""
    lines = [header] + rows
    widths = [max(len(line[column]) for line in lines) for column in range(len(header) - 1)]
    with open(path, "w") as handle:
        for line in lines:
            padded = [text.ljust(width) for text, width in zip(line, widths)]
            handle.write("  ".join(padded + [line[-1]]).rstrip() + "\n")


def print_figure(name, value):
    if value is not None and math.isfinite(value):
        print(f"{name} = {value:.6g}")


# ----------------------------------------------------------
# one tone
# ----------------------------------------------------------
def tone_row(ladder, amplitude_mvpp, frequency):
    """Cycles enough for SETTLE of settling at any frequency, and no more,
    because the Radau run costs about the same per cycle."""
    cycles = 1 + math.ceil(SETTLE * frequency - 1e-9)
    amplitude = amplitude_mvpp / 2e3
    output = ladder.tone(amplitude, frequency, cycles=cycles)
    ratios = harmonic_ratios(output)
    peak = fundamental(output)
    return {
        "cycles": cycles,
        "out_mvpp": 2e3 * peak,
        "gain_db": 20 * math.log10(peak / amplitude),
        "thd_db": db(sum(ratios.values())),
        "hd3_db": db(ratios[3]),
        "hd5_db": db(ratios[5]),
    }


def amplitude_records(ladder, folder):
    header = ["amplitude_mvpp", "out_mvpp", "gain_db", "thd_db", "hd3_db", "hd5_db", "status"]
    rows, failed = [], False
    for amplitude in AMPLITUDES_MVPP:
        try:
            record, error = tone_row(ladder, amplitude, TONE), None
        except MODEL_ERRORS as caught:
            record, error, failed = {}, caught, True
        rows.append([str(amplitude)] + [cell(record.get(name)) for name in header[1:-1]] + [status(error)])
        print_figure(f"thd_{amplitude}mvpp_db", record.get("thd_db"))
        print_figure(f"hd3_{amplitude}mvpp_db", record.get("hd3_db"))
    write_table(os.path.join(folder, "thd_amplitude.txt"), header, rows)
    return failed


def frequency_records(ladder, folder):
    header = ["frequency_khz", "cycles", "out_mvpp", "gain_db", "thd_db", "hd3_db", "hd5_db", "status"]
    rows, failed = [], False
    for frequency in FREQUENCIES:
        kilohertz = round(frequency / 1e3)
        try:
            record, error = tone_row(ladder, FULL_SCALE_MVPP, frequency), None
        except MODEL_ERRORS as caught:
            record, error, failed = {}, caught, True
        cycles = str(record.get("cycles", "-"))
        rows.append([str(kilohertz), cycles] + [cell(record.get(name)) for name in header[2:-1]]
                    + [status(error)])
        print_figure(f"thd_{kilohertz}khz_db", record.get("thd_db"))
    write_table(os.path.join(folder, "thd_frequency.txt"), header, rows)
    return failed


# ----------------------------------------------------------
# two tones
# ----------------------------------------------------------
def two_tone_output(ladder, amplitude, frequencies, settle=SETTLE, samples=SAMPLES):
    """Output over one common period after `settle`, sampled evenly."""
    def source(time):
        return amplitude * sum(np.sin(2 * np.pi * frequency * time) for frequency in frequencies)

    period = 1 / SPACING
    end = settle + period
    size = len(ladder.nodes) + 2 * len(ladder.units)
    solution = solve_ivp(ladder.derivative, (0, end), np.zeros(size), method="Radau", args=(source,),
                         rtol=1e-10, atol=1e-13, dense_output=True)
    if not solution.success:
        raise NetlistError(f"the two-tone transient failed: {solution.message}")
    times = settle + np.arange(samples) * period / samples
    output = solution.sol(times)[ladder.output]
    if not np.all(np.isfinite(output)):
        raise SpectrumError("a two-tone sample is not finite")
    return output


def intermodulation_records(ladder, folder):
    low, high = TWO_TONES
    lines = {"f1": low, "f2": high, "2f1-f2": 2 * low - high, "2f2-f1": 2 * high - low}
    header = ["line", "frequency_khz", "level_mvpp", "level_dbc", "status"]
    try:
        output = two_tone_output(ladder, TWO_TONE_MVPP / 2e3, TWO_TONES)
        spectrum = 2 * np.abs(np.fft.rfft(output)) / len(output)
        levels = {name: spectrum[round(frequency / SPACING)] for name, frequency in lines.items()}
        reference = levels["f1"]
        error = None
    except MODEL_ERRORS as caught:
        levels, reference, error = {}, None, caught

    rows, figures = [], {}
    for name, frequency in lines.items():
        level = levels.get(name)
        dbc = 20 * math.log10(level / reference) if level else None
        figures[name] = dbc
        rows.append([name, str(round(frequency / 1e3)), cell(level and 2e3 * level, ".4g"), cell(dbc),
                     status(error)])
    write_table(os.path.join(folder, "im3.txt"), header, rows)
    print_figure("im3_low_dbc", figures["2f1-f2"])
    print_figure("im3_high_dbc", figures["2f2-f1"])
    return error is not None


# ----------------------------------------------------------
# dynamic range at every code
# ----------------------------------------------------------
def code_noise(workspace, model):
    """Output noise density at the noise deck's frequencies, and the cutoff.

    The cutoff is taken against the gain at 1 kHz, not at the 100 kHz of
    Ladder.cutoff's default, because 100 kHz falls in the passband ripple
    at the lowest codes (0.4 dB down at code 1)."""
    noise = unit_noise(workspace)
    ladder = model.ladder
    gains = ladder.noise_gains(noise.frequency)
    psd = np.array([unit_psd(noise, unit.k) for unit in ladder.units])
    return noise.frequency, psd, gains, ladder.cutoff(low=1e3)


def dynamic_range_records(workspace, model, codes, folder):
    header = ["code", "cutoff_mhz", "noise_uv", "dr_db", "status"]
    rows, responses, failed = [], {}, False
    for code in codes:
        started = time.monotonic()
        record, error = {}, None
        try:
            if code == workspace.code:
                here, built = workspace, model
            else:
                here = Workspace(os.path.join(folder, f"code_{code:02d}"), workspace.header, workspace.netlist,
                                 code=code)
                built = build(here, sweeps=model.sweeps)
            frequency, psd, gains, cutoff = code_noise(here, built)
            rms = output_noise(frequency, psd, gains, cutoff)
            record = {"cutoff_mhz": cutoff / 1e6, "noise_uv": 1e6 * rms, "dr_db": dynamic_range_db(SIGNAL_RMS, rms)}
            if code in PLOTTED_CODES:
                responses[code] = 20 * np.log10(np.abs(built.ladder.response(RESPONSE_GRID)))
            if code == 31:
                density = np.sqrt(np.sum(gains * psd, axis=0))
                write_table(os.path.join(folder, "noise_density.txt"), ["frequency_hz", "output_v_rthz"],
                            [[f"{f:.6g}", f"{d:.6g}"] for f, d in zip(frequency, density)])
        except MODEL_ERRORS as caught:
            error, failed = caught, True
            print(f"records: code {code}: {error}", file=sys.stderr)
        rows.append([str(code), cell(record.get("cutoff_mhz"), ".4f"), cell(record.get("noise_uv"), ".1f"),
                     cell(record.get("dr_db")), status(error)])
        print_figure(f"dr_code{code:02d}_db", record.get("dr_db"))
        print(f"code {code}: {time.monotonic() - started:.0f} s", file=sys.stderr)
    write_table(os.path.join(folder, "dynamic_range.txt"), header, rows)

    if responses:
        plotted = sorted(responses)
        columns = ["frequency_hz"] + [f"gain_db_code{code:02d}" for code in plotted]
        lines = [[f"{f:.6g}"] + [f"{responses[code][at]:.3f}" for code in plotted]
                 for at, f in enumerate(RESPONSE_GRID)]
        write_table(os.path.join(folder, "response_codes.txt"), columns, lines)
    return failed


# ----------------------------------------------------------
# main
# ----------------------------------------------------------
def parse_codes(text):
    codes = sorted({int(part) for part in text.split(",") if part.strip()})
    if not codes or codes[0] < 1 or codes[-1] > 31:
        raise argparse.ArgumentTypeError(f"codes must lie in 1 to 31: {text}")
    return codes


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("--codes", type=parse_codes, default=list(CODES),
                        help="codes of the dynamic-range table, with commas between them (default 1 to 31)")
    parser.add_argument("--skip", default="", help="record groups to leave out: tones, im3, codes")
    options = parser.parse_args()
    skipped = set(filter(None, options.skip.split(",")))

    try:
        workspace = Workspace.from_environment()
        model = build(workspace)
    except MODEL_ERRORS as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    folder = workspace.folder
    for name, value in model.figures.items():
        print_figure(name, value)

    failed = False
    if "tones" not in skipped:
        failed |= amplitude_records(model.ladder, folder)
        failed |= frequency_records(model.ladder, folder)
    if "im3" not in skipped:
        failed |= intermodulation_records(model.ladder, folder)
    if "codes" not in skipped:
        print(f"noise: {METHOD}, carried through the state-space ladder and integrated to each code's cutoff")
        failed |= dynamic_range_records(workspace, model, options.codes, folder)
    if failed:
        print("records: some records failed, see the tables", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
