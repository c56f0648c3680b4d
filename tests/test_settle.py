# ==========================================================
# test_settle.py  Settling time against known steps
# ==========================================================
import numpy as np
import pytest

from conftest import CASES, run_script
from settle import settle_time
from wave import WaveError

TAU = 0.4e-6


def step(final=20e-6, start=1e-6, end=10e-6):
    time = np.linspace(0, end, 20001)
    rise = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / TAU))
    return time, final * rise


def test_relative_band_of_exponential():
    time, signal = step()
    assert settle_time(time, signal, 1e-6, 0.02, relative=True) == pytest.approx(
        TAU * np.log(50), rel=0.01)


def test_absolute_band_of_falling_step():
    time = np.linspace(0, 10e-6, 20001)
    signal = 1.65 + 0.5 * np.exp(-np.clip(time - 1e-6, 0, None) / TAU)
    assert settle_time(time, signal, 1e-6, 0.02) == pytest.approx(TAU * np.log(25), rel=0.01)


def test_unsettled_record_fails():
    time = np.linspace(0, 10e-6, 20001)
    signal = time * 1e5
    with pytest.raises(WaveError):
        settle_time(time, signal, 1e-6, 0.02)


def settle_script(folder, table):
    return run_script("settle.py", folder, table, "--start", "1e-6",
                      "--signal", "master:rel:0.02", "--signal", "cm:abs:0.02")


def test_script_takes_the_later_signal(tmp_path):
    time, master = step()
    common = 1.65 + 0.5 * np.exp(-np.clip(time - 1e-6, 0, None) / (3 * TAU))
    np.savetxt(tmp_path / "wake.txt", np.column_stack([time, master, time, common]))
    result = settle_script(tmp_path, "wake.txt")
    assert result.returncode == 0
    name, _, value = result.stdout.strip().splitlines()[-1].partition(" = ")
    assert name == "t_wake_us"
    assert float(value) == pytest.approx(3 * TAU * np.log(25) * 1e6, rel=0.01)


def test_missing_table_fails(tmp_path):
    result = settle_script(tmp_path, "wake.txt")
    assert result.returncode != 0
    assert "t_wake_us" not in result.stdout


def test_garbled_table_fails():
    result = settle_script(CASES, "garbled_wave.txt")
    assert result.returncode != 0
