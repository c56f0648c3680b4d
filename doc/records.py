# ==========================================================
# records.py  Model records of a sign-off run for the datasheet
# ==========================================================
import argparse
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

from results import ResultsError, replace_between

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.build import FIT_LIMIT

THD_LIMIT = -40
DR_GOAL = 60


class RecordsError(Exception):
    pass


def read_records(path):
    """Header names and rows of text; the last column may hold spaces."""
    if not os.path.isfile(path):
        raise RecordsError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if len(lines) < 2:
        raise RecordsError(f"{path}: no rows")
    header = lines[0].split()
    rows = []
    for line in lines[1:]:
        row = line.split(None, len(header) - 1)
        if len(row) != len(header):
            raise RecordsError(f"{path}: row '{line}' has {len(row)} of {len(header)} columns")
        rows.append(dict(zip(header, row)))
    return header, rows


def numbers(rows, name):
    return np.array([float(row[name]) if row[name] != "-" else np.nan for row in rows])


def failed(rows):
    return [row for row in rows if row.get("status", "ok") != "ok"]


# ----------------------------------------------------------
# datasheet tables
# ----------------------------------------------------------
def list_table(titles, names, rows):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [titles] + [[row[name] for name in names] for row in rows]:
        out.append("   * - " + line[0])
        out += ["     - " + (text if text != "-" else " ") for text in line[1:]]
    return out


def render_rst(folder):
    _, amplitude = read_records(os.path.join(folder, "thd_amplitude.txt"))
    _, frequency = read_records(os.path.join(folder, "thd_frequency.txt"))
    _, im3 = read_records(os.path.join(folder, "im3.txt"))
    _, codes = read_records(os.path.join(folder, "dynamic_range.txt"))

    out = ["The THD, HD3 and HD5 of a 1 MHz tone at code 31 against its differential amplitude are given "
           "below."]
    beyond = [row["amplitude_mvpp"] for row in amplitude if float(row["amplitude_mvpp"]) / 2e3 > FIT_LIMIT]
    if beyond:
        out[0] += (f" At {' and '.join(beyond)} mVpp the units driven by the input see more than the "
                   f"{FIT_LIMIT:g} V peak within which the stage's power series are fitted, so "
                   + ("that row is an extrapolation." if len(beyond) == 1 else "those rows are extrapolations."))
    out += [""]
    out += list_table(["Amplitude (mVpp)", "Output (mVpp)", "Gain (dB)", "THD (dB)", "HD3 (dB)", "HD5 (dB)",
                       "Status"],
                      ["amplitude_mvpp", "out_mvpp", "gain_db", "thd_db", "hd3_db", "hd5_db", "status"],
                      amplitude)

    out += ["", "The THD of a 400 mVpp differential tone at code 31 against its frequency is given below, "
            "with the cycles run from rest, of which the last one is analysed.", ""]
    out += list_table(["Frequency (kHz)", "Cycles", "Output (mVpp)", "Gain (dB)", "THD (dB)", "HD3 (dB)",
                       "Status"],
                      ["frequency_khz", "cycles", "out_mvpp", "gain_db", "thd_db", "hd3_db", "status"],
                      frequency)

    out += ["", "Two tones of 200 mVpp differential each at 0.9 and 1.1 MHz (400 mVpp peak) give the "
            "third-order products below, relative to one tone at the output.", ""]
    out += list_table(["Line", "Frequency (kHz)", "Level (mVpp)", "Level (dBc)", "Status"],
                      ["line", "frequency_khz", "level_mvpp", "level_dbc", "status"], im3)

    _, density = read_records(os.path.join(folder, "noise_density.txt"))
    lowest = float(density[0]["frequency_hz"])
    good = [row for row in codes if row["status"] == "ok"]
    bad = failed(codes)
    if bad:
        summary = f"Of the {len(codes)} codes run, {len(good)} were built and {len(bad)} failed."
    else:
        summary = f"All {len(codes)} codes run were built."
    if good:
        low = min(good, key=lambda row: float(row["dr_db"]))
        high = max(good, key=lambda row: float(row["dr_db"]))
        below = sum(float(row["dr_db"]) < DR_GOAL for row in good)
        count = "none falls" if below == 0 else "every one falls" if below == len(good) else f"{below} fall"
        summary += (f" The DR ranges from {low['dr_db']} dB at code {low['code']} to {high['dr_db']} dB at "
                    f"code {high['code']}, and {count} below the {DR_GOAL} dB goal.")
    out += ["", "The dynamic range below is 400 mVpp differential (141 mV rms) over the output noise "
            f"integrated from {lowest / 1e3:g} kHz to the code's own cutoff. {summary}", ""]
    out += list_table(["Code", "Cutoff (MHz)", "Noise (uV rms)", "DR (dB)", "Status"],
                      ["code", "cutoff_mhz", "noise_uv", "dr_db", "status"], codes)
    return "\n".join(line if line.startswith((".", " ")) else textwrap.fill(line, 84) for line in out)


# ----------------------------------------------------------
# plots
# ----------------------------------------------------------
def new_axes():
    figure, axes = plot.subplots(figsize=(6, 3.6), dpi=110)
    axes.grid(True, which="both", linewidth=0.3)
    return figure, axes


def save(figure, axes, title, output):
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plot.close(figure)


def thd_plot(folder, source, output):
    _, rows = read_records(os.path.join(folder, "thd_amplitude.txt"))
    amplitude = numbers(rows, "amplitude_mvpp")
    figure, axes = new_axes()
    axes.plot(amplitude, numbers(rows, "thd_db"), "o-", label="THD")
    axes.plot(amplitude, numbers(rows, "hd3_db"), "s--", markersize=4, label="HD3")
    axes.axhline(THD_LIMIT, color="grey", linewidth=0.8, linestyle="--", label=f"{THD_LIMIT} dB limit")
    axes.set_xlabel("input amplitude (mVpp differential)")
    axes.set_ylabel("distortion (dB)")
    axes.legend(fontsize=8)
    save(figure, axes, f"THD at 1 MHz, code 31 ({source})", output)


def noise_plot(folder, source, output):
    _, rows = read_records(os.path.join(folder, "noise_density.txt"))
    figure, axes = new_axes()
    axes.loglog(numbers(rows, "frequency_hz"), numbers(rows, "output_v_rthz"))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise, .noise estimate (V/rtHz)")
    save(figure, axes, f"Output noise density at code 31 ({source})", output)


def response_plot(folder, source, output):
    header, rows = read_records(os.path.join(folder, "response_codes.txt"))
    frequency = numbers(rows, "frequency_hz")
    figure, axes = new_axes()
    for name in header[1:]:
        axes.semilogx(frequency / 1e6, numbers(rows, name), label=f"code {int(name[-2:])}")
    axes.axhline(-3, color="grey", linewidth=0.6)
    axes.set_xlim(frequency[0] / 1e6, frequency[-1] / 1e6)
    axes.set_ylim(-90, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=7, ncol=2)
    save(figure, axes, f"Response against the code ({source})", output)


# ----------------------------------------------------------
# main
# ----------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", default="build/records", help="the --out folder of the signoff sim run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rst", help="reStructuredText file whose records tables are replaced")
    parser.add_argument("--plots", default="doc", help="folder of the PNG files")
    options = parser.parse_args()
    folder = os.path.join(options.run, "spec", "records", options.corner)
    source = f"model at {options.corner}, signoff run {options.run}"
    try:
        text = render_rst(folder)
        if options.rst:
            replace_between(options.rst, text, "rst", "records", "doc/records.py")
        else:
            print(text)
        thd_plot(folder, source, os.path.join(options.plots, "thd_amplitude.png"))
        noise_plot(folder, source, os.path.join(options.plots, "noise_density.png"))
        response_plot(folder, source, os.path.join(options.plots, "response_codes.png"))
        rows = []
        for name in ("thd_amplitude", "thd_frequency", "im3", "dynamic_range"):
            rows += failed(read_records(os.path.join(folder, name + ".txt"))[1])
    except (RecordsError, ResultsError, OSError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    if rows:
        print(f"records: {len(rows)} failed records in {folder}", file=sys.stderr)
    return 1 if rows else 0


if __name__ == "__main__":
    sys.exit(main())
