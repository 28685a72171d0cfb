# ----------------------------------------------------------------------------
# test_model_records.py: spreads, draws and reading of the model records
# ----------------------------------------------------------------------------

import importlib.util
import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from sitreftrim import model

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("model_records", ROOT / "tools" / "model_records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)

DIODE = model.Diode(1e-17, 1.0, 1.12, 5.0)
NOMINAL = model.Reference(q1=DIODE, q2=DIODE, q3=DIODE, unit=model.Resistor(2100.0, -1e-4, 1e-6),
                          offset=model.Quadratic(0.0), mirror=model.Quadratic(0.75),
                          lsb=model.Quadratic(0.009), buffer=model.Quadratic(0.0))


def fits(offsets):
    return [(f"tt_sample_{index}", replace(NOMINAL, offset=model.Quadratic(value)), 0.0)
            for index, value in enumerate(offsets)]


def test_spread_is_mean_and_sample_deviation():
    spread = records.spreads(fits([1e-3, 2e-3, 3e-3, 4e-3, 5e-3]))
    mean, sigma = spread["loop_offset_v"]
    assert mean == pytest.approx(3e-3)
    assert sigma == pytest.approx(np.std([1, 2, 3, 4, 5], ddof=1) * 1e-3)
    assert spread["mirror"] == pytest.approx((0.75, 0.0))


def test_spread_needs_five_samples():
    with pytest.raises(ValueError):
        records.spreads(fits([1e-3, 2e-3]))


def spread_of(sigma_offset=0.0):
    covariance = np.zeros((len(records.DRAWN), len(records.DRAWN)))
    covariance[0, 0] = sigma_offset ** 2
    return {"lsb": (0.009, 0.0), "covariance": covariance}


def test_a_draw_without_spread_is_the_nominal_model():
    drawn = records.draw(NOMINAL, spread_of(), np.random.default_rng(1))
    assert drawn.vref(7, 27.0) == pytest.approx(NOMINAL.vref(7, 27.0), abs=1e-15)


def test_a_loop_offset_draw_moves_the_output_its_way():
    generator = np.random.default_rng(3)
    signs = set()
    for _ in range(6):
        drawn = records.draw(NOMINAL, spread_of(1e-3), generator)
        assert drawn.offset.c0 != 0 and drawn.offset.c1 == 0 and drawn.mirror.c0 == 0.75
        # A positive loop offset lowers I and so the output
        assert (drawn.vref(8, 27.0) < NOMINAL.vref(8, 27.0)) == (drawn.offset.c0 > 0)
        signs.add(drawn.offset.c0 > 0)
    assert signs == {True, False}


def test_correlated_terms_are_drawn_together():
    rows = []
    for index, level in enumerate([1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3]):
        offset = model.Quadratic(level, -level / 100)
        rows.append((f"tt_sample_{index}", replace(NOMINAL, offset=offset), 0.0))
    spread = records.spreads(rows)
    generator = np.random.default_rng(5)
    for _ in range(5):
        drawn = records.draw(NOMINAL, spread, generator)
        assert drawn.offset.c1 == pytest.approx(-drawn.offset.c0 / 100, rel=1e-6)


def test_nominal_and_samples_are_told_apart():
    runs = [("tt", NOMINAL, 0.0)] + fits([0, 1e-3])
    nominal, samples = records.split_samples(runs)
    assert nominal[0] == "tt" and len(samples) == 2
    with pytest.raises(ValueError):
        records.split_samples(fits([0, 1e-3]))


def test_reading_refuses_a_damaged_record(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    data = {"model": model.to_dict(NOMINAL), "loop_error_v": 0.0}
    (folder / "model.json").write_text(json.dumps(data))
    assert records.read_fits(tmp_path)[0][0] == "tt"
    del data["model"]["buffer"]
    (folder / "model.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        records.read_fits(tmp_path)
    with pytest.raises(ValueError):
        records.read_fits(tmp_path / "empty")


def test_failed_runs_are_named(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_2").mkdir()
    (tmp_path / "tt_sample_2" / "model.json").write_text("{}")
    assert records.runs_without_fit(tmp_path) == ["tt_sample_1"]
