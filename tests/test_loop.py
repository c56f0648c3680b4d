# ==========================================================
# test_loop.py  Phase margin against known loops
# ==========================================================
import numpy as np
import pytest

from conftest import CASES, run_script
from loop import combine, grid_margin, least_margin, phase_margin
from wave import WaveError


def two_pole(dc_gain, first, second, sign=1.0, points=200):
    frequency = np.logspace(1, 10, 9 * points + 1)
    s = 1j * frequency
    return frequency, sign * dc_gain / ((1 + s / first) * (1 + s / second))


def exact_margin(dc_gain, first, second):
    frequency = np.logspace(1, 10, 200001)
    magnitude = dc_gain / np.abs((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    unity = frequency[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


def injections(gain, ratio):
    """Tv and Ti of a loop gain broken where the driving over the load impedance is `ratio`."""
    return gain * (1 + ratio) + ratio, gain * (1 + 1 / ratio) + 1 / ratio


# ---------------------------------------------------------- combination
@pytest.mark.parametrize("ratio", [1e-3, 0.5 - 2j, 40 + 3j, 1e4j])
def test_combine_recovers_loop(ratio):
    _, gain = two_pole(1000, 1e4, 3e7)
    voltage, current = injections(gain, ratio)
    assert np.allclose(combine(voltage, current), gain, rtol=1e-9)


def test_combine_of_driver_and_load():
    # gm from the load node into the driver node, T = gm (Zs || Zl)
    frequency = np.logspace(3, 9, 61)
    s = 2j * np.pi * frequency
    source = 1 / (1 / 100e3 + s * 1e-12)
    load = 1 / (1 / 20e3 + s * 3e-12)
    voltage = 1e-3 * source + source / load
    current = 1e-3 * load + load / source
    assert np.allclose(combine(voltage, current), 1e-3 * source * load / (source + load))


# ---------------------------------------------------------- margin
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


def test_noisy_crossing_fails():
    frequency, gain = two_pole(1000, 1e4, 3e7)
    noise = np.random.default_rng(1).normal(0, 0.3, len(gain))
    with pytest.raises(WaveError, match="crosses unity"):
        phase_margin(frequency, gain * (1 + noise))


def test_grids_agree():
    tables = [two_pole(1000, 1e4, 3e7, points=points) for points in (40, 43)]
    margin, unity = grid_margin(tables)
    assert margin == pytest.approx(exact_margin(1000, 1e4, 3e7), abs=0.3)
    assert unity == pytest.approx(1e7, rel=0.2)


def test_grids_disagree_fails():
    frequency, gain = two_pole(1000, 1e4, 3e7, points=43)
    shifted = gain * np.exp(-1j * np.radians(1.0))
    with pytest.raises(WaveError, match="frequency grid"):
        grid_margin([two_pole(1000, 1e4, 3e7, points=40), (frequency, shifted)])


def test_least_margin_either_order():
    margins = {"node1": 52.0, "nodel": 47.5, "node3": 61.0}
    forward = least_margin(margins)
    backward = least_margin(dict(reversed(list(margins.items()))))
    assert forward == backward == ("nodel", 47.5)


# ---------------------------------------------------------- script
def write_loop(path, frequency, gain, ratio=0.05 + 0.02j):
    voltage, current = injections(gain, ratio)
    np.savetxt(path, np.column_stack([frequency, voltage.real, voltage.imag,
                                      frequency, current.real, current.imag]))


def write_grids(folder, stem, second, grids=(40, 43)):
    names = []
    for points in grids:
        name = f"{stem}_{points}.txt"
        write_loop(folder / name, *two_pole(1000, 1e4, second, points=points))
        names.append(name)
    return ",".join(names)


def loop_script(folder, *pairs):
    return run_script("loop.py", folder, *pairs)


def last_figure(result):
    name, _, value = result.stdout.strip().splitlines()[-1].partition(" = ")
    return name, float(value)


def test_script_prints_least(tmp_path):
    slow = "a=" + write_grids(tmp_path, "a", 3e6)
    fast = "b=" + write_grids(tmp_path, "b", 300e6)
    for order in ((slow, fast), (fast, slow)):
        result = loop_script(tmp_path, *order)
        assert result.returncode == 0
        name, value = last_figure(result)
        assert name == "pm_deg"
        assert value == pytest.approx(exact_margin(1000, 1e4, 3e6), abs=0.3)


def test_script_reads_combined_gain(tmp_path):
    # Tv alone would cross unity far from the loop gain's own crossing
    write_loop(tmp_path / "a_40.txt", *two_pole(1000, 1e4, 3e7, points=40), ratio=30)
    write_loop(tmp_path / "a_43.txt", *two_pole(1000, 1e4, 3e7, points=43), ratio=30)
    result = loop_script(tmp_path, "a=a_40.txt,a_43.txt")
    assert result.returncode == 0
    assert last_figure(result)[1] == pytest.approx(exact_margin(1000, 1e4, 3e7), abs=0.3)


def test_script_grid_disagreement_fails(tmp_path):
    frequency, gain = two_pole(1000, 1e4, 3e7, points=43)
    write_loop(tmp_path / "a_40.txt", *two_pole(1000, 1e4, 3e7, points=40))
    write_loop(tmp_path / "a_43.txt", frequency, gain * np.exp(-1j * np.radians(2.0)))
    result = loop_script(tmp_path, "a=a_40.txt,a_43.txt")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_script_one_grid_fails(tmp_path):
    write_loop(tmp_path / "a_40.txt", *two_pole(1000, 1e4, 3e7, points=40))
    result = loop_script(tmp_path, "a=a_40.txt")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_script_unequal_frequencies_fail(tmp_path):
    frequency, gain = two_pole(1000, 1e4, 3e7, points=40)
    voltage, current = injections(gain, 0.1)
    table = np.column_stack([frequency, voltage.real, voltage.imag,
                             frequency * 1.01, current.real, current.imag])
    np.savetxt(tmp_path / "a_40.txt", table)
    write_loop(tmp_path / "a_43.txt", *two_pole(1000, 1e4, 3e7, points=43))
    result = loop_script(tmp_path, "a=a_40.txt,a_43.txt")
    assert result.returncode != 0


def test_missing_table_fails(tmp_path):
    write_loop(tmp_path / "a_40.txt", *two_pole(1000, 1e4, 3e7, points=40))
    result = loop_script(tmp_path, "node1=a_40.txt,a_43.txt")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_garbled_table_fails():
    result = loop_script(CASES, "node1=garbled_loop.txt,garbled_loop.txt")
    assert result.returncode != 0
