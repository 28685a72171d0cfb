# ----------------------------------------------------------------------------
# test_detector_measure.py: trip and headroom measure of the detector bench
# ----------------------------------------------------------------------------
# The measure between "* detector measure begin" and "* detector measure end"
# in benches/detector.sp is spliced into supply, core_ok and output waveforms
# with known trips and edge, and run in ngspice.

import re

import pytest

from spliced import CASES, measure_block, run_deck

FIGURES = "trip_rise_v trip_fall_v edge_v edge_margin_mv hysteresis_mv"


def run_detector(tmp_path, circuit, stop="654u"):
    return run_deck(tmp_path, "detector.sp",
                    circuit + f"\n.control\ntran 10n {stop} 0 50n\n"
                    + measure_block("detector.sp", "detector")
                    + f"print {FIGURES}\n.endc\n.end\n")


def case(rise=160, fall=562, supply="1.8"):
    text = (CASES / "detector_ramp.sp").read_text()
    text = text.replace("160u 0 160.01u", f"{rise}u 0 {rise + 0.01}u").replace(
        "562u 1.8 562.01u", f"{fall}u 1.8 {fall + 0.01}u")
    return re.sub(r"^\.csparam vdd_level  = .*$", f".csparam vdd_level  = {supply}", text, flags=re.M)


def with_ok(text, ok_source):
    return re.sub(r"^vok .*$", ok_source, text, flags=re.M)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_trips(tmp_path):
    result, values = run_detector(tmp_path, case())
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["trip_rise_v"] == pytest.approx(1.55, abs=0.5e-3)
    assert values["trip_fall_v"] == pytest.approx(1.53, abs=0.5e-3)
    assert values["edge_v"] == pytest.approx(1.485, abs=0.5e-3)
    assert values["edge_margin_mv"] == pytest.approx(45.0, abs=0.5)
    assert values["hysteresis_mv"] == pytest.approx(20.0, abs=0.5)


def test_edge_from_the_corner_supply(tmp_path):
    # At 1.98 V the final value is the plateau's 1.0005 V, so the output is
    # 1 mV off 5 us sooner, at 575 us (VDDA 1.4975 V).
    _, values = run_detector(tmp_path, case(supply="1.98"))
    assert values["edge_v"] == pytest.approx(1.4975, abs=0.5e-3)
    assert values["edge_margin_mv"] == pytest.approx(32.5, abs=0.5)


def test_trips_follow_the_ramp(tmp_path):
    # Trips 40 us later on each ramp: rising 0.1 V higher, falling 0.1 V lower.
    _, values = run_detector(tmp_path, case(rise=200, fall=602))
    assert values["trip_rise_v"] == pytest.approx(1.65, abs=0.5e-3)
    assert values["trip_fall_v"] == pytest.approx(1.43, abs=0.5e-3)
    assert values["edge_margin_mv"] == pytest.approx(-55.0, abs=0.5)
    assert values["hysteresis_mv"] == pytest.approx(220.0, abs=0.5)


def test_falling_trip_above_rising(tmp_path):
    # A falling trip above the rising one gives a negative hysteresis.
    _, values = run_detector(tmp_path, case(rise=170, fall=526))
    assert values["trip_rise_v"] == pytest.approx(1.575, abs=0.5e-3)
    assert values["trip_fall_v"] == pytest.approx(1.62, abs=0.5e-3)
    assert values["hysteresis_mv"] == pytest.approx(-45.0, abs=0.5)


# ----------------------------------------------------------------------------
# Missing or bad input
# ----------------------------------------------------------------------------

def test_chatter_fails(tmp_path):
    source = "vok    core_ok 0     pwl(0 0 160u 0 160.01u 1.8 170u 1.8 170.01u 0 171u 0 171.01u 1.8 562u 1.8 562.01u 0 654u 0)"
    result, values = run_detector(tmp_path, with_ok(case(), source))
    assert result.returncode != 0
    assert "trip_rise_v" not in values


def test_never_rising_fails(tmp_path):
    result, values = run_detector(tmp_path, with_ok(case(), "vok    core_ok 0     0"))
    assert result.returncode != 0
    assert "trip_rise_v" not in values


def test_high_below_the_trip_fails(tmp_path):
    result, values = run_detector(tmp_path, with_ok(case(), "vok    core_ok 0     1.8"))
    assert result.returncode != 0
    assert "trip_rise_v" not in values


def test_missing_output_fails(tmp_path):
    result, values = run_detector(tmp_path, case().replace("vout   vref", "vout   vout"))
    assert result.returncode != 0
    assert "edge_v" not in values


def test_short_run_fails(tmp_path):
    result, values = run_detector(tmp_path, case(), stop="500u")
    assert result.returncode != 0
    assert "trip_rise_v" not in values


def test_supply_off_the_ramp_fails(tmp_path):
    result, values = run_detector(tmp_path, case(supply="2.2"))
    assert result.returncode != 0
    assert "edge_v" not in values
