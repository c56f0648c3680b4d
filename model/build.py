# ==========================================================
# build.py  Model parameters from the block simulations
# ==========================================================
import os

import numpy as np

from model.array import OutputArray
from model.ffgm import FeedforwardStage
from model.ladder import Ladder, read_filter

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FILTER = os.path.join(ROOT, "ip", "filter.spice")

# The sweeps reach +-1 V of input and +-0.4 V of residue, but the series
# are fitted within +-0.5 V of input, where the filter's nodes stay up to
# 1000 mVpp; larger records extrapolate.
SPAN = 2.0
STEP = 0.01
RESIDUE = 0.4
FIT_LIMIT = 0.5
ORDER = 9


class Model:
    def __init__(self, stage, arrays, ladder, figures, sweeps):
        self.sweeps = sweeps
        self.stage = stage
        self.arrays = arrays
        self.ladder = ladder
        self.figures = figures


def complex_columns(table, *pairs):
    return [table[:, re] + 1j * table[:, im] for re, im in pairs]


class StageSweeps:
    """The stage deck's tables, which do not depend on the code."""

    def __init__(self, workspace):
        run = workspace.run("stage", span=SPAN, step=STEP, residue=RESIDUE)
        self.quiescent, self.ntail = run.figures("quiescent", "ntail")

        # the deck reads the current that flows from the stage's drains into
        # the array, which is minus the current that the stage sinks
        self.natural = run.table("natural.txt", 4)[:, 1:]
        self.natural[:, 1] *= -1
        self.main = run.table("main.txt", 3)[:, 1:]
        self.main[:, 1] *= -1
        self.error = run.table("error.txt", 3)[:, 1:]
        self.error[:, 1] *= -1


def build(workspace, netlist=FILTER, sweeps=None, fit_limit=FIT_LIMIT, load=0.5e-12):
    """Run the block decks at the workspace's corner and code and assemble
    the model. `sweeps` may be the stage tables of an earlier build at the
    same corner. `load` is the next stage's differential capacitance (1 pF
    on each side)."""
    sweeps = sweeps or StageSweeps(workspace)

    unit_run = workspace.run("unit")
    frequency = unit_run.table("input.txt", 7)[:, 0]
    gm, rref, inputs = complex_columns(unit_run.table("input.txt", 7), (1, 2), (3, 4), (5, 6))
    small, large = complex_columns(unit_run.table("scaled.txt", 5), (1, 2), (3, 4))
    admittances = complex_columns(unit_run.table("output.txt", 7), (1, 2), (3, 4), (5, 6))
    stage = FeedforwardStage.from_sweeps(sweeps.natural, sweeps.main, sweeps.error,
                                         (frequency, rref), fit_limit, ORDER)
    at = np.argmin(np.abs(frequency - 1e6))
    input_capacitance = inputs[at].imag / (2 * np.pi * frequency[at])

    array_run = workspace.run("array", quiescent=sweeps.quiescent, currentspan=120e-6, outspan=0.8)
    transfer = array_run.table("transfer.txt", 4)
    output = array_run.table("output.txt", 4)
    arrays = {}
    cutoff_point = np.argmin(np.abs(frequency - 10e6))
    for column, (k, unit_gm) in enumerate(((1.0, gm), (0.66, small), (1.52, large)), start=1):
        array = OutputArray.from_sweeps(k, transfer[:, 0], transfer[:, column], output[:, 0], output[:, column],
                                        (frequency, admittances[column - 1]))
        array.match_phase(stage, frequency[cutoff_point], unit_gm[cutoff_point])
        arrays[k] = array

    # ladder capacitors at the corner, one deck per size
    units, mims, wires = read_filter(netlist)
    sizes = {}
    for _, _, width, length in mims:
        if (width, length) not in sizes:
            run = workspace.run("cap", name=f"cap_{len(sizes)}", width=width, length=length)
            sizes[(width, length)] = run.figures("capacitance")[0]
    capacitors = [(a, b, sizes[(w, l)]) for a, b, w, l in mims]
    capacitors += [(a, b, c) for a, b, c in wires if a not in ("ia", "ib", "ntail") and b in ("vss", "0")]
    ladder = Ladder(units, capacitors, stage, arrays, input_capacitance)
    ladder.add_load("out", load)

    figures = {
        "ntail_v": sweeps.ntail,
        "gm_us": stage.linear(1e3).real * 1e6,
        "gm_r": stage.gm_r,
        "cubic_cancellation": stage.cubic_cancellation,
        "rref_pole_mhz": 1 / (2 * np.pi * stage.tau) / 1e6,
        "input_capacitance_ff": input_capacitance * 1e15,
        "fc_mhz": ladder.cutoff() / 1e6,
    }
    return Model(stage, arrays, ladder, figures, sweeps)
