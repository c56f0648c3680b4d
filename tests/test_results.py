# ==========================================================
# test_results.py  Worst corner and table of the results
# ==========================================================
import pytest

from conftest import CASES
from results import ResultsError, load_values, worst

FC = {"name": "fc", "min": 8, "max": 12}
THD = {"name": "thd", "max": -40}
PM = {"name": "pm", "min": 45}


@pytest.mark.parametrize("row, measured, expected", [
    (FC, [("tt", 9.7), ("slow_cold", 8.2), ("fast_hot", 11.7)], ("slow_cold", 8.2)),
    (FC, [("tt", 9.7), ("slow_cold", 8.6), ("fast_hot", 11.9)], ("fast_hot", 11.9)),
    (THD, [("tt", -52.0), ("slow_cold", -44.5), ("fast_hot", -47.0)], ("slow_cold", -44.5)),
    (PM, [("tt", 62.0), ("slow_cold", 58.0), ("fast_hot", 51.0)], ("fast_hot", 51.0)),
])
def test_worst_either_order(row, measured, expected):
    assert worst(row, measured) == expected
    assert worst(row, list(reversed(measured))) == expected


def test_missing_values_fail(tmp_path):
    with pytest.raises(ResultsError):
        load_values(str(tmp_path / "values.csv"))


def test_garbled_values_fail():
    with pytest.raises(ResultsError):
        load_values(f"{CASES}/garbled_values.csv")
