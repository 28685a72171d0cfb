# ----------------------------------------------------------------------------
# test_model.py: the model's equations on cases with known answers
# ----------------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
import pytest

from sitreftrim import model, trim

TEMPS = np.arange(-40.0, 85.1, 12.5)
UNIT = model.Resistor(2100.0, -1.0e-4, 1.0e-6)
IDEAL = model.Diode(1e-17, 1.0, 1.12, 5.0)


def reference(**changes):
    base = model.Reference(q1=IDEAL, q2=IDEAL, q3=IDEAL, unit=UNIT, offset=model.Quadratic(0.0),
                           mirror=model.Quadratic(0.75), lsb=model.Quadratic(0.009),
                           buffer=model.Quadratic(0.0))
    return replace(base, **changes)


# ----------------------------------------------------------------------------
# Device laws
# ----------------------------------------------------------------------------

def test_thermal_voltage_at_room():
    assert model.thermal_voltage(27.0) == pytest.approx(0.0258649, rel=1e-5)


def test_diode_law_at_room():
    # 1 uA into Is = 1e-17 A: VT ln(1e11)
    assert IDEAL.veb(1e-6, 27.0) == pytest.approx(0.0258649 * math.log(1e11), rel=1e-5)


def test_diode_law_falls_with_temperature():
    cold, hot = IDEAL.veb(1e-6, -40.0), IDEAL.veb(1e-6, 85.0)
    assert cold - hot == pytest.approx(0.25, abs=0.05)
    assert cold > hot


def test_diode_series_resistance_adds_its_drop():
    lossy = replace(IDEAL, series_ohm=100.0, series_tc=0.01)
    drop = lossy.veb(10e-6, 47.0) - IDEAL.veb(10e-6, 47.0)
    assert drop == pytest.approx(10e-6 * 100.0 * 1.2, rel=1e-9)


def test_diode_current_inverts_the_law():
    lossy = replace(IDEAL, series_ohm=60.0, series_tc=0.005)
    for temp in (-40.0, 27.0, 85.0):
        assert lossy.current(lossy.veb(24e-6, temp), temp) == pytest.approx(24e-6, rel=1e-9)


def grid(diode, scales=(0.7, 1.0, 1.4)):
    temps, currents = np.meshgrid(TEMPS, np.array(scales) * 24e-6)
    temps, currents = temps.ravel(), currents.ravel()
    return currents, diode.veb(currents, temps), temps


def test_diode_fit_recovers_its_law():
    truth = model.Diode(7e-18, 1.013, 1.113, 5.48, 61.0, 0.005)
    fitted = model.Diode.fit(*grid(truth))
    assert fitted.saturation_a == pytest.approx(truth.saturation_a, rel=1e-6)
    assert fitted.ideality == pytest.approx(truth.ideality, rel=1e-9)
    assert fitted.gap_ev == pytest.approx(truth.gap_ev, rel=1e-8)
    assert fitted.xti == pytest.approx(truth.xti, rel=1e-7)
    assert fitted.series_ohm == pytest.approx(truth.series_ohm, rel=1e-6)
    assert fitted.series_tc == pytest.approx(truth.series_tc, rel=1e-6)


@pytest.mark.parametrize("damage", ["short", "negative", "nan", "one_temperature"])
def test_diode_fit_refuses_bad_points(damage):
    currents, volts, temps = grid(IDEAL)
    if damage == "short":
        currents, volts, temps = currents[:5], volts[:5], temps[:5]
    elif damage == "negative":
        currents[3] = -currents[3]
    elif damage == "nan":
        volts[4] = float("nan")
    else:
        temps = np.full_like(temps, 27.0)
    with pytest.raises(ValueError):
        model.Diode.fit(currents, volts, temps)


def test_resistor_fit_and_units():
    ohms = UNIT(TEMPS)
    fitted = model.Resistor.fit(TEMPS, ohms)
    assert (fitted.r0, fitted.tc1, fitted.tc2) == pytest.approx((2100.0, -1.0e-4, 1.0e-6), rel=1e-9)
    assert fitted(77.0, units=61) == pytest.approx(61 * 2100.0 * (1 - 50e-4 + 2500e-6), rel=1e-12)


def test_quadratic_needs_three_temperatures():
    with pytest.raises(ValueError):
        model.Quadratic.fit([27.0, 85.0], [1.0, 2.0])


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

def test_ptat_current_of_ideal_pair():
    # Equal laws: VT ln 24 across 5/3 of a unit
    expected = 0.0258649 * math.log(24) / (2100.0 * 5 / 3)
    assert float(reference().ptat_current(27.0)) == pytest.approx(expected, rel=1e-5)


def test_offset_takes_its_sign_from_va_minus_vb():
    # va - vb = Vos leaves VT ln 24 - Vos across R1
    expected = (0.0258649 * math.log(24) - 1e-3) / (2100.0 * 5 / 3)
    shifted = reference(offset=model.Quadratic(1e-3))
    assert float(shifted.ptat_current(27.0)) == pytest.approx(expected, rel=1e-5)


def test_output_node_holds_both_equations():
    ref = reference()
    for code in (0, 8, 15):
        vbg = ref.vbg(code, TEMPS)
        iout = ref.output_current(code, TEMPS)
        i3 = ref.branch_current(vbg, TEMPS)
        rb = UNIT(TEMPS, model.RB_UNITS)
        assert np.allclose(iout, vbg / rb + i3, rtol=1e-9)
        ra = UNIT(TEMPS, model.RA_UNITS)
        assert np.allclose(vbg, i3 * ra + IDEAL.veb(i3 / model.Q3_UNITS, TEMPS), atol=1e-12)


def test_output_rises_with_code_by_the_lsb():
    ref = reference()
    low, high = ref.vbg(7, 27.0), ref.vbg(8, 27.0)
    iout = ref.output_current(8, 27.0)
    i3 = ref.branch_current(high, 27.0)
    re3 = 0.0258649 / (i3 / model.Q3_UNITS) / model.Q3_UNITS
    thevenin = 1 / (1 / UNIT(27.0, model.RB_UNITS) + 1 / (UNIT(27.0, model.RA_UNITS) + re3))
    step = iout / (0.75 + 8 * 0.009) * 0.009 * thevenin
    assert high - low == pytest.approx(step, rel=0.02)
    doubled = reference(lsb=model.Quadratic(0.018))
    assert doubled.vbg(8, 27.0) - doubled.vbg(7, 27.0) == pytest.approx(2 * step, rel=0.05)


def test_buffer_offset_adds_to_vref():
    ref = reference(buffer=model.Quadratic(2e-3))
    assert ref.vref(8, 27.0) - ref.vbg(8, 27.0) == pytest.approx(2e-3, abs=1e-12)


def test_vref09_is_the_tap_ratio_of_vbg():
    ref = reference(buffer09=model.Quadratic(-1e-4))
    assert ref.vref09(8, 27.0) == pytest.approx(0.9 * ref.vbg(8, 27.0) - 1e-4, abs=1e-12)
    # The tap follows the code as vbg does, scaled by nine tenths
    step = ref.vref(9, 27.0) - ref.vref(8, 27.0)
    assert ref.vref09(9, 27.0) - ref.vref09(8, 27.0) == pytest.approx(0.9 * step, rel=1e-9)


def test_fit_recovers_the_loop_terms():
    truth = reference(offset=model.Quadratic(0.2e-3, 1e-6), mirror=model.Quadratic(0.7503, 2e-6),
                      lsb=model.Quadratic(0.00878), buffer=model.Quadratic(-30e-6, 0, 1e-9),
                      buffer09=model.Quadratic(50e-6, -1e-7))
    currents = {name: grid(IDEAL) for name in ("q1", "q2", "q3")}
    current = truth.ptat_current(TEMPS)
    va = IDEAL.veb(current, TEMPS)
    vb = va - truth.offset(TEMPS)
    vbg = truth.vbg(trim.CENTRE, TEMPS)
    loop = (TEMPS, va, vb, vbg, vbg + truth.buffer(TEMPS), 0.9 * vbg + truth.buffer09(TEMPS))
    legs = (TEMPS, truth.lsb(TEMPS) * current)
    fitted = model.fit_reference(currents, (TEMPS, UNIT(TEMPS)), loop, legs)
    for code in (0, 7, 15):
        assert model.agreement_mv(fitted.vref(code, TEMPS), truth.vref(code, TEMPS)) < 1e-3
    assert fitted.offset(27.0) == pytest.approx(0.2e-3, rel=1e-6)
    for code in (0, 7, 15):
        assert model.agreement_mv(fitted.vref09(code, TEMPS), truth.vref09(code, TEMPS)) < 1e-3
    assert fitted.buffer09(27.0) == pytest.approx(50e-6, rel=1e-6)


def test_fit_refuses_unequal_temperatures():
    currents = {name: grid(IDEAL) for name in ("q1", "q2", "q3")}
    loop = (TEMPS, *np.ones((5, TEMPS.size)))
    with pytest.raises(ValueError):
        model.fit_reference(currents, (TEMPS, UNIT(TEMPS)), loop, (TEMPS[:-1], np.ones(TEMPS.size - 1)))


def test_loop_calibration_finds_a_planted_level_and_slope():
    truth = reference(offset=model.Quadratic(0.5e-3, -2e-6))
    volts = truth.vref(trim.CENTRE, TEMPS)
    calibrated, (level, slope) = model.calibrate_loop(reference(), TEMPS, volts)
    assert level == pytest.approx(0.5e-3, rel=0.01)
    assert slope == pytest.approx(-2e-6, rel=0.02)
    assert model.agreement_mv(calibrated.vref(5, TEMPS), truth.vref(5, TEMPS)) < 0.01


def test_loop_calibration_refuses_two_temperatures():
    with pytest.raises(ValueError):
        model.calibrate_loop(reference(), TEMPS[:2], np.ones(2))


def test_stored_model_round_trip_and_damage():
    ref = reference(offset=model.Quadratic(1e-4, 2e-6, 3e-9))
    again = model.from_dict(model.to_dict(ref))
    assert again.vref(7, 33.0) == pytest.approx(ref.vref(7, 33.0), abs=1e-15)
    data = model.to_dict(ref)
    del data["lsb"]
    with pytest.raises(ValueError):
        model.from_dict(data)


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

def test_agreement_is_the_largest_distance_either_way():
    a = np.array([1.000, 1.001, 0.999])
    b = np.array([1.000, 1.0025, 0.9996])
    assert model.agreement_mv(a, b) == pytest.approx(1.5)
    assert model.agreement_mv(b, a) == pytest.approx(1.5)


@pytest.mark.parametrize("other", [np.array([1.0, 1.0]), np.array([1.0, float("nan"), 1.0]), np.array([])])
def test_agreement_refuses_bad_input(other):
    with pytest.raises(ValueError):
        model.agreement_mv(np.ones(3) if other.size else np.array([]), other)


def test_trim_weight_follows_the_legs():
    assert [reference().weight(code) for code in (0, 1, 7, 8, 15)] == [0, 1, 7, 8, 15]
    heavy = reference(legs=(1.0, 2.0, 4.0, 9.0))
    assert heavy.weight(8) == 9.0 and heavy.weight(7) == 7.0
    with pytest.raises(ValueError):
        reference().weight(16)
