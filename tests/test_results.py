# ==========================================================
# test_results.py  Worst corner and table of the results
# ==========================================================
import pytest

from conftest import CASES
from results import ResultsError, load_values, table, worst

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


def test_swept_corner_shows_its_worst():
    values = {"fc": [("cross cload=0.9p", 11.97, "schematic"), ("cross cload=1.1p", 11.84, "schematic"),
                     ("tt", 9.71, "schematic")]}
    for order in (values["fc"], list(reversed(values["fc"]))):
        lines = table([dict(FC, origin="project")], {"fc": order}, ["tt", "cross"], measured_only=True)
        assert lines[0][4:6] == ["9.71", "11.97"]
        assert lines[0][6] == "11.97 (cross cload=0.9p)"


def test_rows_not_run_are_dropped_only_when_asked():
    rows = [dict(FC, origin="project"), dict(THD, origin="specification")]
    values = {"fc": [("tt", 9.71, "schematic")]}
    assert [line[0] for line in table(rows, values, ["tt"], measured_only=True)] == ["fc"]
    assert table(rows, values)[1][-2] == "not run"


def test_source_names_the_extracted_core():
    values = {"fc": [("tt", 9.7, "schematic")]}
    lines = table([dict(FC, origin="project")], values, ["tt"], extracted=["core"])
    assert lines[0][-1] == "schematic, core extracted"
    lines = table([dict(FC, origin="project")], values, ["tt"])
    assert lines[0][-1] == "schematic"


def test_crossing_without_a_value_is_marked():
    values = {"fc": [("a", 9.0, "schematic")]}
    lines = table([dict(FC, origin="project")], values, ["a", "b"], measured_only=True)
    assert lines[0][4:6] == ["9", "no value"]
