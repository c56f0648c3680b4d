# ==========================================================
# test_thd.py  THD measurement against known signals
# ==========================================================
import numpy as np
import pytest

from conftest import CASES, run_script
from thd import harmonic_ratios, thd_db
from wave import WaveError

FREQUENCY = 1e6


def tone(second, third, phase=0.7, settle=None):
    time = np.linspace(0, 5e-6, 5001)
    signal = (0.2 * np.sin(2 * np.pi * FREQUENCY * time)
              + second * np.sin(4 * np.pi * FREQUENCY * time + phase)
              + third * np.sin(6 * np.pi * FREQUENCY * time))
    if settle is not None:
        signal = signal + settle * np.exp(-time / 0.3e-6)
    return time, signal


def test_two_harmonics():
    time, signal = tone(0.002, 0.001)
    expected = 20 * np.log10(np.hypot(0.002, 0.001) / 0.2)
    assert thd_db(time, signal, FREQUENCY, 2e-6) == pytest.approx(expected, abs=0.05)


def test_factor_of_two_is_seen():
    time, signal = tone(0.004, 0.002)
    expected = 20 * np.log10(np.hypot(0.002, 0.001) / 0.2)
    assert thd_db(time, signal, FREQUENCY, 2e-6) == pytest.approx(expected + 6.02, abs=0.05)


def test_sign_is_negative_for_small_harmonics():
    time, signal = tone(0.0002, 0.0)
    assert thd_db(time, signal, FREQUENCY, 2e-6) == pytest.approx(-60.0, abs=0.05)


def test_settling_before_start_is_ignored():
    time, signal = tone(0.002, 0.001, settle=0.5)
    expected = 20 * np.log10(np.hypot(0.002, 0.001) / 0.2)
    assert thd_db(time, signal, FREQUENCY, 3e-6) == pytest.approx(expected, abs=0.1)


def test_too_short_record_fails():
    time, signal = tone(0.002, 0.001)
    with pytest.raises(WaveError):
        thd_db(time, signal, FREQUENCY, 4.5e-6)


def thd_script(folder, table):
    return run_script("thd.py", folder, table, "--start", "2e-6")


def test_script_prints_figure(tmp_path):
    time, signal = tone(0.002, 0.0)
    np.savetxt(tmp_path / "thd.txt", np.column_stack([time, signal]))
    result = thd_script(tmp_path, "thd.txt")
    assert result.returncode == 0
    assert result.stdout.split("\n")[0] == "thd_db = -40.00"


def test_harmonics_apart():
    # HD2 of 0.002 and HD3 of 0.0002 on a 0.2 tone: -40 dB and -60 dB
    time, signal = tone(0.002, 0.0002)
    ratios = harmonic_ratios(time, signal, FREQUENCY, 2e-6)
    assert 10 * np.log10(ratios[2]) == pytest.approx(-40.0, abs=0.05)
    assert 10 * np.log10(ratios[3]) == pytest.approx(-60.0, abs=0.05)


def test_script_prints_harmonics_apart(tmp_path):
    time, signal = tone(0.0002, 0.002)
    np.savetxt(tmp_path / "thd.txt", np.column_stack([time, signal]))
    result = thd_script(tmp_path, "thd.txt")
    assert result.returncode == 0
    lines = result.stdout.split("\n")
    assert "hd2_db = -60.00" in lines
    assert "hd3_db = -40.00" in lines


def test_missing_table_fails(tmp_path):
    result = thd_script(tmp_path, "thd.txt")
    assert result.returncode != 0
    assert "thd_db" not in result.stdout


def test_garbled_table_fails():
    result = thd_script(CASES, "garbled_wave.txt")
    assert result.returncode != 0
    assert "thd_db" not in result.stdout
