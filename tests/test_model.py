# ==========================================================
# test_model.py  Filter model against hand-worked cases
# ==========================================================
import os
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, ROOT)

from model.array import OutputArray  # noqa: E402
from model.ffgm import FeedforwardStage  # noqa: E402
from model.harmonics import SpectrumError, fundamental, harmonic_ratios, thd_db, worst  # noqa: E402
from model.ladder import Ladder, NetlistError, read_filter  # noqa: E402
from model.pair import FitError, PowerSeries, odd_part  # noqa: E402
from model.spice import Run, SimulationError, Workspace, read_table  # noqa: E402

FILTER = os.path.join(ROOT, "ip", "filter.spice")
G1 = 100e-6  # S
G3 = -50e-6  # A/V^3
G5 = -12e-6  # A/V^5
SWEEP = np.linspace(-1.0, 1.0, 201)


def series(*coefficients, x=SWEEP, order=9):
    """PowerSeries of the exact polynomial sum c_n x^n."""
    return PowerSeries(x, np.polynomial.polynomial.polyval(x, coefficients), order)


def no_common(v):
    return 0.0 * v


# ---------------------------------------------------------
# Pair power series
# ---------------------------------------------------------
def test_odd_polynomial_comes_back():
    fit = series(0, G1, 0, G3, 0, G5, order=7)
    assert fit.coefficients[[1, 3, 5]] == pytest.approx([G1, G3, G5], rel=1e-9)
    assert np.abs(fit.coefficients[[0, 2, 4, 6, 7]]).max() < 1e-12 * G1
    assert fit.residual < 1e-15


def test_even_terms_kept_then_dropped():
    even = (2e-6, G1, 5e-6, G3, -3e-6, G5)
    assert series(*even, order=5).coefficients == pytest.approx(even, rel=1e-9)

    x, y = odd_part(SWEEP[::-1], np.polynomial.polynomial.polyval(SWEEP[::-1], even))
    fit = PowerSeries(x, y, 5)
    assert fit.coefficients[[1, 3, 5]] == pytest.approx([G1, G3, G5], rel=1e-9)
    assert np.abs(fit.coefficients[[0, 2, 4]]).max() < 1e-12 * G1


def test_fit_inside_limit():
    # the 9th-order term is large beyond 0.5 V and must be left out there
    y = G1 * SWEEP + G3 * SWEEP**3 + 1e-3 * np.clip(np.abs(SWEEP) - 0.5, 0, None) ** 9
    fit = PowerSeries(SWEEP, y, 5, limit=0.5)
    assert fit.limit == pytest.approx(0.5)
    assert fit.coefficients[[1, 3]] == pytest.approx([G1, G3], rel=1e-9)


def test_pair_refuses_bad_sweeps():
    x = np.linspace(-0.5, 0.5, 11)
    with pytest.raises(FitError):
        PowerSeries(x, G1 * x, 5)
    with pytest.raises(FitError):
        odd_part(np.linspace(-0.5, 0.6, 21), np.zeros(21))
    y = G1 * SWEEP
    y[50] = np.nan
    with pytest.raises(FitError):
        PowerSeries(SWEEP, y, 5)
    with pytest.raises(FitError):
        PowerSeries(SWEEP, y[:-1], 5)


# ---------------------------------------------------------
# Feedforward cancellation
# ---------------------------------------------------------
# G1 = G3 = g1 v + g3 v^3 and vR = R (g1 v + g3 v^3). With a = 1 - R g1
# and b = R g3 the error pairs see x = v - vR = a v - b v^3, and
#   x^3 = a^3 v^3 - 3 a^2 b v^5 + 3 a b^2 v^7 - b^3 v^9
#   i   = g1 v + g3 v^3 + g1 x + g3 x^3
#       = g1 (1 + a) v + (g3 - g1 b + g3 a^3) v^3 - 3 g3 a^2 b v^5
#         + 3 g3 a b^2 v^7 - g3 b^3 v^9
# R = 1/g1 gives a = 0: i = g1 v - (g3^4 / g1^3) v^9, so the cubic and the
# fifth order cancel and the residue of eq. 10 is left at the ninth.
def hand_current(g1, g3, r):
    a, b = 1 - r * g1, r * g3
    return np.array([0, g1 * (1 + a), 0, g3 - g1 * b + g3 * a**3, 0, -3 * g3 * a**2 * b,
                     0, 3 * g3 * a * b**2, 0, -g3 * b**3])


def symmetric_stage(r, error_sign=1.0):
    pair = (0, G1, 0, G3)
    reference = series(*(r * value for value in pair))
    return FeedforwardStage(series(*pair), reference, series(*(error_sign * value for value in pair)),
                            no_common, tau=1e-12)


def static_series(stage):
    return PowerSeries(SWEEP, stage.static(SWEEP), 9).coefficients


@pytest.mark.parametrize("trim", [1.0, 1.02])
def test_cancellation_residue(trim):
    expected = hand_current(G1, G3, trim / G1)
    assert static_series(symmetric_stage(trim / G1)) == pytest.approx(expected, rel=1e-7, abs=1e-12 * G1)


def test_hand_residue_values():
    # the closed form typed out, so that a slip in hand_current shows too
    assert hand_current(G1, G3, 1 / G1)[[1, 3, 5, 9]] == pytest.approx([G1, 0, 0, -G3**4 / G1**3])
    trimmed = hand_current(G1, G3, 1.02 / G1)
    assert trimmed[3] == pytest.approx(-0.020008 * G3, rel=1e-12)
    assert trimmed[5] == pytest.approx(-1.224e-3 * G3**2 / G1, rel=1e-12)


def test_wrong_sign_or_double_r_is_seen():
    # a swapped error term leaves a cubic of 2 g3, a doubled R one of -2 g3
    right = hand_current(G1, G3, 1 / G1)[3]
    flipped = static_series(symmetric_stage(1 / G1, error_sign=-1.0))[3]
    doubled = static_series(symmetric_stage(2 / G1))[3]
    assert flipped == pytest.approx(2 * G3, rel=1e-7)
    assert doubled == pytest.approx(-2 * G3, rel=1e-7)
    assert min(abs(flipped - right), abs(doubled - right)) > abs(G3)


def test_gm_r_and_cubic_cancellation():
    # gm_r = 110u * 0.95 / 100u, cubic_cancellation = 110u * -0.4 / -50u
    stage = FeedforwardStage(series(0, 100e-6, 0, -50e-6), series(0, 0.95, 0, -0.4),
                             series(0, 110e-6, 0, -30e-6), no_common, tau=1e-12)
    assert stage.gm_r == pytest.approx(1.045, rel=1e-9)
    assert stage.cubic_cancellation == pytest.approx(0.88, rel=1e-9)
    assert stage.linear(0.0) == pytest.approx(100e-6 + 110e-6 * 0.05, rel=1e-9)


# ---------------------------------------------------------
# Harmonics
# ---------------------------------------------------------
def period(points=256):
    return 2 * np.pi * np.arange(points) / points


def test_two_harmonics_thd():
    x = period()
    signal = 0.3 + np.sin(x) + 1e-3 * np.sin(2 * x) + 3e-4 * np.cos(3 * x + 0.4)
    ratios = harmonic_ratios(signal)
    assert ratios[2] == pytest.approx(1e-6, rel=1e-9)
    assert ratios[3] == pytest.approx(9e-8, rel=1e-9)
    assert thd_db(signal) == pytest.approx(10 * np.log10(1e-6 + 9e-8), abs=0.01)


def test_fundamental_amplitude():
    x = period()
    assert fundamental(0.2 * np.sin(x + 1.0) + 0.01 * np.sin(3 * x)) == pytest.approx(0.2, rel=1e-12)


def test_spectrum_refuses_bad_samples():
    with pytest.raises(SpectrumError):
        harmonic_ratios(np.sin(period(19)))
    samples = np.sin(period())
    samples[7] = np.nan
    with pytest.raises(SpectrumError):
        thd_db(samples)
    with pytest.raises(SpectrumError):
        harmonic_ratios(np.zeros(256))


# ---------------------------------------------------------
# Worst corner
# ---------------------------------------------------------
CORNERS = {"tt": -77, "slow_cold": -70, "fast_hot": -72}


def test_worst_either_order():
    reverse = dict(reversed(list(CORNERS.items())))
    assert worst(CORNERS) == worst(reverse) == ("slow_cold", -70)
    assert worst(CORNERS, larger_is_worse=False) == worst(reverse, larger_is_worse=False) == ("tt", -77)


def test_worst_tie_and_empty():
    assert worst({"tt": -70, "fast_hot": -70}) == worst({"fast_hot": -70, "tt": -70}) == ("fast_hot", -70)
    assert worst({"tt": -70, "fast_hot": -70}, larger_is_worse=False) == ("fast_hot", -70)
    with pytest.raises(SpectrumError):
        worst({})


# ---------------------------------------------------------
# Simulation files
# ---------------------------------------------------------
def test_read_table_good(tmp_path):
    path = tmp_path / "sweep.txt"
    np.savetxt(path, np.column_stack([SWEEP, G1 * SWEEP]))
    assert read_table(str(path), 2)[:, 1] == pytest.approx(G1 * SWEEP)


@pytest.mark.parametrize("name, columns", [
    ("missing_sweep.txt", 2),
    ("garbled_sweep.txt", 2),
    ("short_sweep.txt", 2),
    ("ragged_sweep.txt", 2),
    ("garbled_wave.txt", 2),
    ("garbled_loop.txt", 6),
])
def test_read_table_refuses(name, columns):
    with pytest.raises(SimulationError):
        read_table(os.path.join(CASES, name), columns)


def test_read_table_wrong_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    np.savetxt(path, np.column_stack([SWEEP, SWEEP]))
    with pytest.raises(SimulationError):
        read_table(str(path), 3)


def test_figures_missing_or_not_finite():
    run = Run("run", "gain = 1.5\nthd = nan\nnote = high\n")
    assert run.figures("gain") == [1.5]
    for name in ("phase", "thd", "note"):
        with pytest.raises(SimulationError):
            run.figures("gain", name)


def kit(tmp_path, library=True):
    """A header that loads a made-up kit, with one compiled model beside it."""
    models = tmp_path / "nokit" / "models"
    models.mkdir(parents=True)
    (tmp_path / "nokit" / "osdi").mkdir()
    (tmp_path / "nokit" / "osdi" / "mos.osdi").write_text("")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models / 'models.lib'} tt\n" if library else "* no library\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return str(header), str(netlist)


def test_workspace_missing_header(tmp_path):
    _, netlist = kit(tmp_path)
    with pytest.raises(SimulationError):
        Workspace(str(tmp_path / "run"), str(tmp_path / "none.spice"), netlist)


def test_run_without_ngspice(tmp_path, monkeypatch):
    workspace = Workspace(str(tmp_path / "run"), *kit(tmp_path))
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SimulationError, match="not on PATH"):
        workspace.run("cap", width=10e-6, length=10e-6)


def test_run_without_library(tmp_path):
    workspace = Workspace(str(tmp_path / "run"), *kit(tmp_path, library=False))
    with pytest.raises(SimulationError, match="no .lib line"):
        workspace.run("cap", width=10e-6, length=10e-6)


# ---------------------------------------------------------
# Ladder
# ---------------------------------------------------------
UNITS = {"xina": 1.0, "xinb": 1.0, "xt1": 1.0, "xt3": 1.0,
         "xg1l": 0.66, "xg3l": 0.66, "xgl1": 1.52, "xgl3": 1.52}


def test_read_filter_units():
    units, mims, wires = read_filter(FILTER)
    assert {unit.name: unit.k for unit in units} == UNITS
    inputs = {unit.name: (unit.input, unit.input_sign) for unit in units}
    assert inputs["xina"] == inputs["xinb"] == ("in", 1)
    assert len(mims) == 14 and len(wires) == 9


def test_garbled_netlist():
    with pytest.raises(NetlistError, match="xg1l"):
        read_filter(os.path.join(CASES, "garbled_filter.spice"))


@pytest.fixture(scope="module")
def linear_ladder():
    # exact linear parts, 1 pF for every MIM half, lags far above the band
    units, mims, wires = read_filter(FILTER)
    stage = FeedforwardStage(series(0, G1), series(0, 1.0), series(0, G1), no_common, tau=1e-12)
    arrays = {k: OutputArray(k, series(0, k), series(0.0), 20e-15, tau=1e-12) for k in set(UNITS.values())}
    capacitors = [(a, b, 1e-12) for a, b, _, _ in mims]
    capacitors += [(a, b, c) for a, b, c in wires if a not in ("ia", "ib", "ntail")]
    return Ladder(units, capacitors, stage, arrays, 10e-15)


def test_linear_ladder_passband(linear_ladder):
    gain = linear_ladder.response(10e3)[0]
    assert 20 * np.log10(abs(gain)) == pytest.approx(0.0, abs=0.05)
    assert gain.real > 0.99


def test_linear_ladder_tone_is_clean(linear_ladder):
    output = linear_ladder.tone(0.2, 1e6)
    assert fundamental(output) == pytest.approx(0.2 * abs(linear_ladder.response(1e6)[0]), rel=1e-3)
    assert thd_db(output) < -150


def test_no_fundamental_refused():
    period = np.arange(256) / 256 * 2 * np.pi
    with pytest.raises(SpectrumError):
        harmonic_ratios(np.sin(2 * period))
    with pytest.raises(SpectrumError):
        fundamental(np.full(64, np.nan))
