# ----------------------------------------------------------------------------
# test_detector_measure.py: trip and headroom measure of the detector bench
# ----------------------------------------------------------------------------
# The measures of benches/detector.sp (trips and edge, the comparator's input
# device, the brown-out) are spliced into waveforms with known answers and run
# in ngspice.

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


# ----------------------------------------------------------------------------
# Comparator input device at its trips
# ----------------------------------------------------------------------------

COMPARATOR_VECTORS = """let divider = v(div)
let reference = v(ref)
let mc1_vds = v(vds)
let mc1_vdsat = v(vdsat)
"""


def run_comparator(tmp_path, circuit, vectors=COMPARATOR_VECTORS):
    return run_deck(tmp_path, "comparator.sp",
                    circuit + "\n.control\ntran 10n 784u 0 50n\n" + vectors
                    + measure_block("detector.sp", "comparator")
                    + "print mc1_margin_v margin_rise margin_fall\n.endc\n.end\n")


def comparator_case():
    return (CASES / "detector_comparator.sp").read_text()


def test_comparator_margin_at_each_trip(tmp_path):
    result, values = run_comparator(tmp_path, comparator_case())
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["margin_rise"] == pytest.approx(0.4, abs=2e-3)
    assert values["margin_fall"] == pytest.approx(0.3, abs=2e-3)
    assert values["mc1_margin_v"] == pytest.approx(0.3, abs=2e-3)


def test_comparator_margin_worst_on_the_rising_trip(tmp_path):
    # The same margins in the other order: the rising trip is now the worst.
    text = comparator_case().replace("pwl(0 0.3 300u 0.5 700u 0.4 784u 0.4)",
                                     "pwl(0 0.3 300u 0.4 700u 0.5 784u 0.5)")
    _, values = run_comparator(tmp_path, text)
    assert values["margin_rise"] == pytest.approx(0.3, abs=2e-3)
    assert values["margin_fall"] == pytest.approx(0.4, abs=2e-3)
    assert values["mc1_margin_v"] == pytest.approx(0.3, abs=2e-3)


def test_comparator_in_triode_is_negative(tmp_path):
    # A saturation voltage above the drain-source voltage gives a negative margin.
    text = comparator_case().replace("vsat   vdsat  0      0.1", "vsat   vdsat  0      0.45")
    _, values = run_comparator(tmp_path, text)
    assert values["mc1_margin_v"] == pytest.approx(-0.05, abs=2e-3)


def test_comparator_no_falling_crossing_fails(tmp_path):
    text = comparator_case().replace("pwl(0 0.5 280u 0.9 320u 1.1 680u 1.1 720u 0.9 784u 0.8)",
                                     "pwl(0 0.5 280u 0.9 320u 1.1 784u 1.1)")
    result, values = run_comparator(tmp_path, text)
    assert result.returncode != 0
    assert "mc1_margin_v" not in values


def test_comparator_missing_saturation_voltage_fails(tmp_path):
    vectors = COMPARATOR_VECTORS.replace("v(vdsat)", "v(nowhere)")
    result, values = run_comparator(tmp_path, comparator_case(), vectors)
    assert result.returncode != 0
    assert "mc1_margin_v" not in values


# ----------------------------------------------------------------------------
# Brown-out scan
# ----------------------------------------------------------------------------

def run_brownout(tmp_path, circuit, stop="190u"):
    return run_deck(tmp_path, "brownout.sp",
                    circuit + f"\n.control\ntran 10n {stop} 0 50n\n"
                    + measure_block("detector.sp", "brownout")
                    + "print brownout_peak_v brownout_high_us\n.endc\n.end\n")


def brownout_case():
    return (CASES / "detector_brownout.sp").read_text()


def test_brownout_time_high(tmp_path):
    result, values = run_brownout(tmp_path, brownout_case())
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["brownout_high_us"] == pytest.approx(5.0, abs=0.05)
    assert values["brownout_peak_v"] == pytest.approx(1.8, abs=1e-3)


def test_brownout_two_pulses_add(tmp_path):
    text = with_ok(brownout_case(), "vok    core_ok 0     pwl(0 0 40u 0 40.01u 1.8 42u 1.8 "
                   "42.01u 0 100u 0 100.01u 1.8 110u 1.8 110.01u 0 190u 0)")
    _, values = run_brownout(tmp_path, text)
    assert values["brownout_high_us"] == pytest.approx(12.0, abs=0.05)


def test_brownout_low_level_counts_nothing(tmp_path):
    # 0.5 V stays below half of VCCD: no time high, but the peak is reported.
    text = with_ok(brownout_case(), "vok    core_ok 0     pwl(0 0 60u 0 60.01u 0.5 65u 0.5 65.01u 0 190u 0)")
    _, values = run_brownout(tmp_path, text)
    assert values["brownout_high_us"] == pytest.approx(0.0, abs=1e-6)
    assert values["brownout_peak_v"] == pytest.approx(0.5, abs=1e-3)


def test_brownout_outside_the_scan_is_ignored(tmp_path):
    text = with_ok(brownout_case(), "vok    core_ok 0     pwl(0 0 150u 0 150.01u 1.8 160u 1.8 160.01u 0 190u 0)")
    _, values = run_brownout(tmp_path, text)
    assert values["brownout_high_us"] == pytest.approx(0.0, abs=1e-6)


def test_brownout_short_scan_fails(tmp_path):
    text = brownout_case().replace("130u 1.4", "130u 1.3")
    result, values = run_brownout(tmp_path, text)
    assert result.returncode != 0
    assert "brownout_high_us" not in values


def test_brownout_missing_core_ok_fails(tmp_path):
    text = brownout_case().replace("vok    core_ok 0", "vok    other 0").replace("rok    core_ok 0", "rok    other 0")
    result, values = run_brownout(tmp_path, text)
    assert result.returncode != 0
    assert "brownout_high_us" not in values
