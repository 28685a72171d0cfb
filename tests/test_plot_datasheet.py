# ----------------------------------------------------------------------------
# test_plot_datasheet.py: reading of the benches' curve files
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import plot_datasheet as sheet  # noqa: E402
from plot_datasheet import CurveError  # noqa: E402

CORNERS = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 85.0}


def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new, 1))
    return path


def spec_tree(tmp_path, runs=("tt_temp_-40", "tt_temp_85", "ss_cold_temp_-40", "ss_cold_temp_85",
                              "ff_hot_temp_-40", "ff_hot_temp_85")):
    """A sign-off output folder holding the case files in every bench's run folders."""
    spec = tmp_path / "spec"
    for bench, filename in (("noise", "noise_density.txt"), ("psr", "psr.txt"),
                            ("load_step", "load_step.txt")):
        for run in runs:
            (spec / bench / run).mkdir(parents=True)
            shutil.copy(CASES / f"datasheet_{bench}.txt", spec / bench / run / filename)
    for corner in CORNERS:
        (spec / "wakeup" / corner).mkdir(parents=True)
        shutil.copy(CASES / "datasheet_wakeup.txt", spec / "wakeup" / corner / "wakeup.txt")
    (spec / "trim" / "tt").mkdir(parents=True)
    rows = ["code,temp_c,vref_v"]
    for code in range(16):
        for temp in (-40.0, 22.5, 85.0):
            volts = 1.0 + 1e-6 * 16 * (code - 8) * (temp - 22.5) - 2e-6 * (temp - 22.5) ** 2
            rows.append(f"{code},{temp},{volts:.9f}")
    (spec / "trim" / "tt" / "curves.csv").write_text("\n".join(rows) + "\n")
    return spec


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_noise_columns():
    data = sheet.read_noise(CASES / "datasheet_noise.txt")
    np.testing.assert_array_equal(data["frequency"], [10, 100, 1e3, 1e4])
    np.testing.assert_array_equal(data["onoise_spectrum"], [3e-6, 1e-6, 4e-7, 2.5e-7])


def test_psr_columns():
    data = sheet.read_psr(CASES / "datasheet_psr.txt")
    assert data["psr_db"][2] == 54.0
    assert data["frequency"][2] == 1e4


def test_load_step_edges_not_swapped():
    data = sheet.read_load_step(CASES / "datasheet_load_step.txt")
    assert data["vref_on"].min() == pytest.approx(0.985)
    assert data["vref_off"].max() == pytest.approx(1.013)
    assert data["edge_time"][2] == pytest.approx(1e-7)


def test_wakeup_columns():
    data = sheet.read_wakeup(CASES / "datasheet_wakeup.txt")
    assert data["time_from_en"][-1] == pytest.approx(15e-6)
    assert data["ready"][-1] == 1.8 and data["ready"][-2] == 0
    assert data["bypass"][2] == 1.8 and data["bypass"][3] == 0
    assert data["vflt"][2] == pytest.approx(0.95)


def test_corners_from_the_specification():
    assert sheet.corners() == CORNERS


def test_runs_in_corner_then_temperature_order(tmp_path):
    spec = spec_tree(tmp_path)
    (spec / "noise" / "tt_sample_3").mkdir()
    runs = sheet.run_folders(spec, "noise", CORNERS)
    assert [(corner, temp) for corner, temp, _ in runs] == [
        ("tt", -40), ("tt", 85), ("ss_cold", -40), ("ss_cold", 85), ("ff_hot", -40), ("ff_hot", 85)]
    wakeup = sheet.run_folders(spec, "wakeup", CORNERS)
    assert [(corner, temp) for corner, temp, _ in wakeup] == [("tt", 27), ("ss_cold", -40), ("ff_hot", 85)]


def test_load_step_at_typical_only(tmp_path):
    spec = spec_tree(tmp_path, runs=("tt_temp_85", "tt_temp_-40"))
    runs = sheet.read_runs(spec, "load_step", "load_step.txt", sheet.read_load_step, CORNERS, only="tt")
    assert [temp for _, temp, _ in runs] == [-40, 85]


def test_every_figure_is_drawn(tmp_path):
    spec = spec_tree(tmp_path)
    sheet.main([str(spec), "CI 1234", "--out", str(tmp_path / "figures")])
    names = sorted(path.name for path in (tmp_path / "figures").iterdir())
    assert names == ["load_step_tt.png", "noise_density.png", "psr.png", "trim_curves_tt.png", "wakeup.png"]
    for path in (tmp_path / "figures").iterdir():
        assert 1000 < path.stat().st_size < sheet.MAX_PNG_BYTES


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(CurveError, match="is missing"):
        sheet.read_noise(tmp_path / "noise_density.txt")


def test_empty_file(tmp_path):
    (tmp_path / "psr.txt").write_text("\n")
    with pytest.raises(CurveError, match="empty"):
        sheet.read_psr(tmp_path / "psr.txt")


def test_cut_number():
    with pytest.raises(CurveError, match="line 3: not a number"):
        sheet.read_noise(CASES / "datasheet_noise_garbled.txt")


def test_missing_value(tmp_path):
    path = edited(tmp_path, "datasheet_psr.txt", "1.00000000e+03  5.50000000e+01", "1.00000000e+03")
    with pytest.raises(CurveError, match="line 3: 1 values, not 2"):
        sheet.read_psr(path)


def test_wrong_columns(tmp_path):
    path = edited(tmp_path, "datasheet_load_step.txt", "vref_on         vref_off", "vref_off        vref_on")
    with pytest.raises(CurveError, match="columns must be edge_time vref_on vref_off"):
        sheet.read_load_step(path)


def test_not_finite(tmp_path):
    path = edited(tmp_path, "datasheet_noise.txt", "4.00000000e-07", "nan")
    with pytest.raises(CurveError, match="not finite"):
        sheet.read_noise(path)


def test_scale_must_rise(tmp_path):
    path = edited(tmp_path, "datasheet_psr.txt", " 1.00000000e+04  5.4", " 1.00000000e+02  5.4")
    with pytest.raises(CurveError, match="does not rise"):
        sheet.read_psr(path)


def test_too_few_rows(tmp_path):
    path = tmp_path / "psr.txt"
    path.write_text("frequency psr_db\n10 56\n100 55\n")
    with pytest.raises(CurveError, match="2 rows"):
        sheet.read_psr(path)


def test_noise_in_wrong_unit(tmp_path):
    # nV/rtHz written where V/rtHz is expected
    path = edited(tmp_path, "datasheet_noise.txt", "2.50000000e-07", "2.50000000e+02")
    with pytest.raises(CurveError, match="outside"):
        sheet.read_noise(path)


def test_ready_never_rises(tmp_path):
    path = edited(tmp_path, "datasheet_wakeup.txt", "0.00000000e+00  1.80000000e+00  9.00000000e-01",
                  "0.00000000e+00  0.00000000e+00  9.00000000e-01")
    with pytest.raises(CurveError, match="READY never rises"):
        sheet.read_wakeup(path)


def test_missing_corner(tmp_path):
    spec = spec_tree(tmp_path)
    shutil.rmtree(spec / "psr" / "ss_cold_temp_-40")
    shutil.rmtree(spec / "psr" / "ss_cold_temp_85")
    with pytest.raises(CurveError, match="no run at corner ss_cold"):
        sheet.run_folders(spec, "psr", CORNERS)


def test_missing_file_draws_nothing(tmp_path):
    spec = spec_tree(tmp_path)
    (spec / "wakeup" / "ff_hot" / "wakeup.txt").unlink()
    with pytest.raises(SystemExit, match="ff_hot/wakeup.txt is missing"):
        sheet.main([str(spec), "CI 1234", "--out", str(tmp_path / "figures")])
    assert not (tmp_path / "figures").exists()


def test_garbled_trim_curves(tmp_path):
    spec = spec_tree(tmp_path)
    csv = spec / "trim" / "tt" / "curves.csv"
    csv.write_text(csv.read_text().replace("8,22.5,", "8,22.5,x", 1))
    with pytest.raises(SystemExit, match="curves.csv"):
        sheet.main([str(spec), "CI 1234", "--out", str(tmp_path / "figures")])
