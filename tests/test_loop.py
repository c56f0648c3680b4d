# ==========================================================
# test_loop.py  Phase margin against known loops
# ==========================================================
import numpy as np
import pytest

from conftest import CASES, run_script
from loop import least_margin, phase_margin
from wave import WaveError


def two_pole(dc_gain, first, second, sign=1.0):
    frequency = np.logspace(1, 10, 1801)
    s = 1j * frequency
    return frequency, sign * dc_gain / ((1 + s / first) * (1 + s / second))


def exact_margin(dc_gain, first, second):
    frequency = np.logspace(1, 10, 200001)
    magnitude = dc_gain / np.abs((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    unity = frequency[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


@pytest.mark.parametrize("second", [3e6, 30e6, 300e6])
def test_two_pole_margin(second):
    frequency, gain = two_pole(1000, 1e4, second)
    margin, _ = phase_margin(frequency, gain)
    assert margin == pytest.approx(exact_margin(1000, 1e4, second), abs=0.3)


def test_positive_feedback_fails():
    frequency, gain = two_pole(1000, 1e4, 3e7, sign=-1)
    with pytest.raises(WaveError):
        phase_margin(frequency, gain)


def test_no_crossing_fails():
    frequency, gain = two_pole(0.5, 1e4, 3e7)
    with pytest.raises(WaveError):
        phase_margin(frequency, gain)


def test_least_margin_either_order():
    margins = {"node1": 52.0, "nodel": 47.5, "node3": 61.0}
    forward = least_margin(margins)
    backward = least_margin(dict(reversed(list(margins.items()))))
    assert forward == backward == ("nodel", 47.5)


def write_loop(path, frequency, gain):
    np.savetxt(path, np.column_stack([frequency, gain.real, gain.imag]))


def loop_script(folder, *pairs):
    return run_script("loop.py", folder, *pairs)


def test_script_prints_least(tmp_path):
    write_loop(tmp_path / "a.txt", *two_pole(1000, 1e4, 3e6))
    write_loop(tmp_path / "b.txt", *two_pole(1000, 1e4, 300e6))
    for order in (("a=a.txt", "b=b.txt"), ("b=b.txt", "a=a.txt")):
        result = loop_script(tmp_path, *order)
        assert result.returncode == 0
        name, _, value = result.stdout.strip().splitlines()[-1].partition(" = ")
        assert name == "pm_deg"
        assert float(value) == pytest.approx(exact_margin(1000, 1e4, 3e6), abs=0.3)


def test_missing_table_fails(tmp_path):
    result = loop_script(tmp_path, "node1=loop1.txt")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_garbled_table_fails():
    result = loop_script(CASES, "node1=garbled_loop.txt")
    assert result.returncode != 0
