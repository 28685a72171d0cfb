# ----------------------------------------------------------------------------
# test_trim_procedure.py: production trim from two test temperatures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from sitreftrim import trim

TEMPS = np.arange(-40.0, 86.0, 5.0)
MIDDLE = 22.5


def family(best, step=16.0, curvature=2e-6):
    """Sixteen parabolas bowed about 22.5 C whose linear parts cancel at code best."""
    curves = {}
    for code in trim.CODES:
        volts = 1.0 + 1e-6 * step * (code - best) * (TEMPS - MIDDLE) - curvature * (TEMPS - MIDDLE) ** 2
        curves[code] = trim.Curve(TEMPS, volts)
    return curves


def parabola_chord(curvature=2e-6):
    """Chord of the flat parabola from 25 to 85 C, by hand: -c (62.5^2 - 2.5^2) / 60 over V(25)."""
    v_room = 1.0 - curvature * 2.5**2
    return 1e6 * -curvature * 65.0 / v_room


def readings_for(chord, v_room=1.0):
    """Room and hot readings whose chord is exactly chord ppm/C."""
    return {25.0: v_room, 85.0: v_room * (1 + 1e-6 * chord * 60.0)}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_chord_by_hand():
    # 1.0 V at 25 C and 0.9976 V at 85 C fall 2.4 mV over 60 C
    assert trim.chord_ppm(1.0, 0.9976) == pytest.approx(-40.0, rel=1e-9)
    assert trim.chord_ppm(0.5, 0.5012) == pytest.approx(40.0, rel=1e-9)


def test_code_by_hand():
    # 8 + (-30 - -84) / 16 = 11.375, so 11. Slope the wrong way gives
    # 8 + (-30 - 84) / 16 = 0.875, so 1. Step doubled gives 9.69, so 10.
    readings = readings_for(-84.0)
    assert trim.tester_code(readings, step=16.0, target=-30.0) == 11


def test_code_with_the_characterised_constants():
    chord = trim.TARGET_PPM - 2.6 * trim.STEP_PPM
    assert trim.tester_code(readings_for(chord)) == 8 + 3
    chord = trim.TARGET_PPM + 2.6 * trim.STEP_PPM
    assert trim.tester_code(readings_for(chord)) == 8 - 3


def test_characterised_constants_are_plausible():
    # The step lies near 16 ppm/C a code, and a bowed curve of least drift falls from room to hot
    assert 12.0 < trim.STEP_PPM < 20.0
    assert -60.0 < trim.TARGET_PPM < 0.0


@pytest.mark.parametrize("best", [2, 5, 8, 13])
def test_family_trims_to_its_best_code(best):
    curves = family(best)
    readings = {temp: curves[8].at(temp) for temp in trim.TEST_TEMPS}
    result = trim.tester_figures(curves, readings, step=16.0, target=parabola_chord())
    assert result["tester_code"] == best == trim.search(curves)
    assert result["tester_drift_ppm"] == pytest.approx(curves[best].drift_ppm(), rel=1e-12)


def test_reading_at_another_code():
    curves = family(4)
    readings = {temp: curves[11].at(temp) for temp in trim.TEST_TEMPS}
    assert trim.tester_code(readings, measured_at=11, step=16.0, target=parabola_chord()) == 4


@pytest.mark.parametrize("best", [3.4, 10.7])
def test_characterise_family(best):
    step, target = trim.characterise(family(best))
    assert step == pytest.approx(16.0, rel=2e-3)
    assert target == pytest.approx(parabola_chord(), abs=0.05)


def test_characterise_finds_the_curve_between_codes():
    # Without curvature the blend at 6.3 is flat, where code 6 alone would show -4.8 ppm/C
    step, target = trim.characterise(family(6.3, curvature=0.0))
    assert target == pytest.approx(0.0, abs=0.2)


# ----------------------------------------------------------------------------
# Order and rounding on either side
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset, code", [(1.6, 6), (-1.6, 10), (0.4, 8), (-0.4, 8), (2.4, 6), (-2.4, 10)])
def test_slope_above_and_below_target(offset, code):
    # A chord above the target asks for lower codes, a chord below for higher ones
    readings = readings_for(-30.0 + 16.0 * offset)
    assert trim.tester_code(readings, step=16.0, target=-30.0) == code


def test_room_and_hot_in_either_order():
    forward = {25.0: 1.0, 85.0: 0.9976}
    backward = {85.0: 0.9976, 25.0: 1.0}
    assert trim.tester_code(forward, step=16.0, target=-30.0) == trim.tester_code(backward, step=16.0, target=-30.0)


def test_readings_swapped_between_temperatures():
    # Room and hot readings exchanged turn a falling chord into a rising one
    assert trim.tester_code({25.0: 1.0, 85.0: 0.9976}, step=16.0, target=-30.0) == 9
    assert trim.tester_code({25.0: 0.9976, 85.0: 1.0}, step=16.0, target=-30.0) == 4


# ----------------------------------------------------------------------------
# Slips that the known answers catch
# ----------------------------------------------------------------------------

def slipped_code(readings, sign=1.0, scale=1.0, step=16.0, target=-30.0):
    slope = sign * trim.chord_ppm(readings[25.0], readings[85.0])
    return min(max(math.floor(8 + (target - slope) / (scale * step) + 0.5), 0), 15)


def test_slope_taken_the_wrong_way_is_caught():
    readings = readings_for(-84.0)
    assert slipped_code(readings) == trim.tester_code(readings, step=16.0, target=-30.0)
    assert slipped_code(readings, sign=-1.0) != trim.tester_code(readings, step=16.0, target=-30.0)


def test_step_doubled_is_caught():
    readings = readings_for(-84.0)
    assert slipped_code(readings, scale=2.0) != trim.tester_code(readings, step=16.0, target=-30.0)


# ----------------------------------------------------------------------------
# Clamping
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("chord, code", [(-300.0, 15), (-160.0, 15), (-142.0, 15), (98.0, 0), (150.0, 0), (400.0, 0)])
def test_clamped_at_both_ends(chord, code):
    assert trim.tester_code(readings_for(chord), step=16.0, target=-30.0) == code


def test_clamped_code_keeps_its_drift():
    curves = family(15.0, step=16.0)
    readings = readings_for(-30.0 - 16.0 * 9)
    result = trim.tester_figures(curves, readings, step=16.0, target=-30.0)
    assert result["tester_code"] == 15
    assert result["tester_drift_ppm"] == pytest.approx(curves[15].drift_ppm())


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("missing", [25.0, 85.0])
def test_missing_temperature(missing):
    readings = readings_for(-40.0)
    del readings[missing]
    with pytest.raises(ValueError, match=f"no reading at {missing:g} C"):
        trim.tester_code(readings, step=16.0, target=-30.0)


def test_reading_on_the_wrong_temperature():
    with pytest.raises(ValueError, match="no reading at 25 C"):
        trim.tester_code({27.0: 1.0, 85.0: 0.998}, step=16.0, target=-30.0)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -1.0, 0.0, "1.0", None])
def test_garbled_reading(value):
    readings = readings_for(-40.0)
    readings[85.0] = value
    with pytest.raises(ValueError, match="hot reading"):
        trim.tester_code(readings, step=16.0, target=-30.0)


def test_equal_test_temperatures():
    with pytest.raises(ValueError, match="both 25 C"):
        trim.tester_code({25.0: 1.0}, step=16.0, target=-30.0, room=25.0, hot=25.0)
    with pytest.raises(ValueError, match="both"):
        trim.chord_ppm(1.0, 1.0, 85.0, 85.0)


@pytest.mark.parametrize("code", [-1, 16, 8.5, "8"])
def test_code_outside_range(code):
    with pytest.raises(ValueError, match="outside 0 to 15"):
        trim.tester_code(readings_for(-40.0), measured_at=code, step=16.0, target=-30.0)


@pytest.mark.parametrize("step", [0.0, -16.0, float("nan"), None])
def test_bad_step(step):
    with pytest.raises(ValueError, match="trim step"):
        trim.tester_code(readings_for(-40.0), step=step, target=-30.0)


@pytest.mark.parametrize("target", [float("nan"), float("inf"), None])
def test_bad_target(target):
    with pytest.raises(ValueError, match="chord target"):
        trim.tester_code(readings_for(-40.0), step=16.0, target=target)


def test_missing_curve_at_the_code():
    curves = family(5)
    del curves[11]
    with pytest.raises(ValueError, match="no curve at the production trim code 11"):
        trim.tester_figures(curves, readings_for(-84.0), step=16.0, target=-30.0)


def test_characterise_needs_the_test_temperatures():
    grid = np.arange(-40.0, 86.0, 12.5)
    curves = {code: trim.Curve(grid, 1.0 + 1e-5 * code * grid) for code in trim.CODES}
    with pytest.raises(ValueError, match="no point at 25 C"):
        trim.characterise(curves)


def test_characterise_needs_every_code():
    curves = family(5)
    del curves[0]
    with pytest.raises(ValueError, match="all 16 codes"):
        trim.characterise(curves)
