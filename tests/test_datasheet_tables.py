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


def test_samples_of_a_second_corner_have_a_column_of_their_own(tmp_path):
    text = (CASES / "values_small.csv").read_text() + "drift,ss_cold sample 4,21.5,ppm/C,schematic\n"
    (tmp_path / "values.csv").write_text(text)
    table = tables.table(tables.read_rows(CASES / "rows_small.toml"), tables.read_values(tmp_path / "values.csv"))
    head, _, *rows = table.splitlines()
    assert head.endswith("| 30 samples at tt | 30 samples at ss_cold |")
    drift = next(row for row in rows if row.startswith("| Drift after trim |")).split(" | ")
    assert drift[6:] == ["18.4", "21.5 |"]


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


# ----------------------------------------------------------------------------
# Model tables
# ----------------------------------------------------------------------------

def model_runs(tmp_path, corners=tables.CORNERS):
    import json
    import numpy as np
    from sitreftrim import model
    diode = model.Diode(1e-17, 1.0, 1.12, 5.0)
    reference = model.Reference(q1=diode, q2=diode, q3=diode, unit=model.Resistor(2100.0, -1e-4, 1e-6),
                                offset=model.Quadratic(0.0), mirror=model.Quadratic(0.75),
                                lsb=model.Quadratic(0.009), buffer=model.Quadratic(0.0))
    temps = np.arange(-40.0, 85.1, 12.5)
    terms = {"core pnp": {"white": 1e-16, "flicker": 0.0, "filtered": False},
             "buffer": {"white": 0.0, "flicker": 1e-12, "filtered": False}}
    for corner in corners:
        folder = tmp_path / corner
        folder.mkdir()
        data = {"model": model.to_dict(reference), "code": 7, "temps": list(temps),
                "transistor_trimmed": list(reference.vref(7, temps) + 1e-3),
                "noise": {"corner_hz": 1e4, "filter_ohm": 1e6, "terms": terms, "transistor_uvrms": 1.0}}
        (folder / "model.json").write_text(json.dumps(data))
    return tmp_path


def test_model_table_reads_each_corner(tmp_path):
    text = tables.model_table(tables.read_model_runs(model_runs(tmp_path)))
    rows = {line.split(" | ")[0].lstrip("| "): line.split(" | ")[1:] for line in text.splitlines()[2:]}
    assert rows["code picked by the model"] == ["0111", "0111", "0111 |"]
    assert rows["largest distance from the transistors at that code (mV)"][0] == "1.000"


def test_noise_table_gives_each_block_in_uv(tmp_path):
    text = tables.noise_table(tables.read_model_runs(model_runs(tmp_path)))
    pnp = next(line for line in text.splitlines() if line.startswith("| core pnp"))
    # sqrt(1e-16 V^2/Hz x (100 kHz - 10 Hz)) = 3.2 uV
    assert pnp.split(" | ")[1] == "3.2"


def test_model_tables_need_every_corner(tmp_path):
    with pytest.raises(ValueError):
        tables.read_model_runs(model_runs(tmp_path, corners=("tt", "ss_cold")))
