# ----------------------------------------------------------------------------
# test_datasheet_tables.py: the datasheet's table of characteristics
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "tools" / "datasheet_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def lines():
    rows = tables.read_rows(CASES / "rows_small.toml")
    text = tables.table(rows, tables.read_values(CASES / "values_small.csv"))
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in text.splitlines()[2:]}


def test_a_max_row_takes_the_largest_of_its_points():
    noise = lines()["Output noise"]
    assert noise[3:6] == ["35.24", "", "35.9"]


def test_a_min_row_takes_the_smallest_of_its_points():
    assert lines()["Supply rejection at 10 kHz"][4] == "53.7"


def test_samples_have_their_own_column():
    drift = lines()["Drift after trim"]
    assert drift[3] == "16.2"
    assert drift[6].rstrip(" |") == "18.4"


def test_a_row_without_limit_shows_its_range_and_a_missing_row_says_so():
    assert lines()["Output, reported"][3:5] == ["0.9989", "0.9963"]
    assert lines()["Not run"][3] == "not measured"


@pytest.mark.parametrize("bad", ["noise,tt temp=85,3x,uV,schematic", "noise,nokit,1,uV,schematic",
                                 "noise,tt,1,uV", "noise,tt,nan,uV,schematic"])
def test_a_garbled_value_fails(tmp_path, bad):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + bad + "\n")
    with pytest.raises(ValueError):
        tables.read_values(path)


def test_a_missing_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("noise,tt,1,uV,schematic\n")
    with pytest.raises(ValueError):
        tables.read_values(path)
