# ==========================================================
# test_noise.py  Noise integration, DR and the noise table
# ==========================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.noise import GROUPS, dynamic_range_db, output_noise, read_noise  # noqa: E402
from model.spice import SimulationError  # noqa: E402

FREQUENCY = np.logspace(3, 8, 101)
DENSITY = 50e-9  # V/rtHz


def table(path, rows):
    np.savetxt(path, rows)
    return str(path)


def good_rows():
    parts = np.outer(np.full(len(FREQUENCY), DENSITY**2), [0.1, 0.1, 0.2, 0.1, 0.5])
    gm = np.full(len(FREQUENCY), 80e-6)
    return np.column_stack([FREQUENCY, parts.sum(axis=1), gm, parts])


# ---------------------------------------------------------
# Integration and DR
# ---------------------------------------------------------
def test_flat_density_through_flat_gain():
    gains = np.full((3, len(FREQUENCY)), 4.0)
    noise = output_noise(FREQUENCY, DENSITY**2, gains, 1e7)
    assert noise == pytest.approx(np.sqrt(3 * 4.0 * DENSITY**2 * (1e7 - 1e3)), rel=1e-9)


def test_band_edge_between_grid_points():
    gains = np.ones((1, len(FREQUENCY)))
    noise = output_noise(FREQUENCY, DENSITY**2, gains, 1.5e7)
    assert noise == pytest.approx(DENSITY * np.sqrt(1.5e7 - 1e3), rel=1e-9)


def test_one_row_per_ota():
    gains = np.ones((2, len(FREQUENCY)))
    densities = np.vstack([np.full(len(FREQUENCY), DENSITY**2), np.zeros(len(FREQUENCY))])
    noise = output_noise(FREQUENCY, densities, gains, 1e7)
    assert noise == pytest.approx(DENSITY * np.sqrt(1e7 - 1e3), rel=1e-9)


def test_double_gain_costs_six_db():
    low = output_noise(FREQUENCY, DENSITY**2, np.ones((1, len(FREQUENCY))), 1e7)
    high = output_noise(FREQUENCY, DENSITY**2, np.full((1, len(FREQUENCY)), 4.0), 1e7)
    assert high == pytest.approx(2 * low, rel=1e-9)
    loss = dynamic_range_db(0.1414, low) - dynamic_range_db(0.1414, high)
    assert loss == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_dynamic_range_sign():
    assert dynamic_range_db(0.1, 1e-4) == pytest.approx(60.0)


def test_gains_of_wrong_shape():
    with pytest.raises(ValueError):
        output_noise(FREQUENCY, DENSITY**2, np.ones(len(FREQUENCY)), 1e7)
    with pytest.raises(ValueError):
        output_noise(FREQUENCY, DENSITY**2, np.ones((1, len(FREQUENCY))), 1e9)


# ---------------------------------------------------------
# Noise table
# ---------------------------------------------------------
def test_table_read(tmp_path):
    noise = read_noise(table(tmp_path / "noise.txt", good_rows()))
    assert set(noise.parts) == set(GROUPS)
    assert noise.gm == pytest.approx(80e-6)
    assert noise.parts["error"][0] == pytest.approx(0.2 * DENSITY**2)
    assert noise.density(1e6) == pytest.approx(DENSITY, rel=1e-9)


def test_missing_table(tmp_path):
    with pytest.raises(SimulationError):
        read_noise(str(tmp_path / "noise.txt"))


def test_garbled_table(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e3 2e-15 8e-5 1e-16\nnoise analysis aborted\n")
    with pytest.raises(SimulationError):
        read_noise(str(path))


def test_short_row_table(tmp_path):
    with pytest.raises(SimulationError):
        read_noise(table(tmp_path / "noise.txt", good_rows()[:, :-1]))


def test_negative_group(tmp_path):
    rows = good_rows()
    rows[:, 7] *= -1
    rows[:, 1] = rows[:, 3:].sum(axis=1)
    with pytest.raises(SimulationError):
        read_noise(table(tmp_path / "noise.txt", rows))


def test_groups_that_do_not_add_up(tmp_path):
    rows = good_rows()
    rows[:, 1] *= 2
    with pytest.raises(SimulationError):
        read_noise(table(tmp_path / "noise.txt", rows))
