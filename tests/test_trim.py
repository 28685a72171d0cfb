# ----------------------------------------------------------------------------
# test_trim.py: trim search and box-method drift
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from sitreftrim import trim

TEMPS = np.arange(-40.0, 86.0, 5.0)


def linear(ppm, middle=1.0):
    """A straight curve of ppm/C whose box middle is exactly middle."""
    return middle * (1 + 1e-6 * ppm * (TEMPS - 22.5))


def family(best=5, curvature=2e-6, step=16.0):
    """Sixteen parabolas whose linear parts fall by step ppm/C a code and cancel at code best."""
    rows = []
    for code in trim.CODES:
        volts = linear(step * (code - best)) - curvature * (TEMPS - 22.5) ** 2
        rows += [(code, t, v) for t, v in zip(TEMPS, volts)]
    return rows


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_linear_curve_drift_and_sign():
    curve = trim.Curve(TEMPS, linear(30.0))
    assert curve.drift_ppm() == pytest.approx(30.0, rel=1e-9)
    assert curve.tempco_ppm() == pytest.approx(30.0, rel=1e-9)
    falling = trim.Curve(TEMPS, linear(-30.0))
    assert falling.drift_ppm() == pytest.approx(30.0, rel=1e-9)
    assert falling.tempco_ppm() == pytest.approx(-30.0, rel=1e-9)


def test_parabola_drift():
    # Top at 25 C and the lowest point at -40 C, 65 C away
    c = 2e-6
    curve = trim.Curve(TEMPS, 1.0 - c * (TEMPS - 25.0) ** 2)
    low = 1.0 - c * 65.0**2
    assert curve.drift_ppm() == pytest.approx(1e6 * (1.0 - low) / ((1.0 + low) / 2 * 125), rel=1e-9)


def test_search_finds_cancelling_code():
    for best in (3, 8, 12):
        curves = trim.curves_from_rows(family(best=best))
        assert trim.search(curves) == best
        result = trim.figures(curves)
        assert result["code"] == best
        assert result["drift_ppm"] == pytest.approx(curves[best].drift_ppm())
        assert result["drift_untrimmed_ppm"] == pytest.approx(curves[8].drift_ppm())


def test_step_and_span():
    result = trim.figures(trim.curves_from_rows(family(best=5, curvature=0.0, step=16.0)))
    assert result["step_max_ppm"] == pytest.approx(16.0, rel=1e-6)
    assert result["span_low_ppm"] == pytest.approx(-128.0, rel=1e-6)
    assert result["span_high_ppm"] == pytest.approx(112.0, rel=1e-6)


def test_untrimmed_output_at_room():
    rows = [(code, t, 1.0 + 0.001 * code + 1e-4 * (t - 27)) for code in trim.CODES for t in TEMPS]
    result = trim.figures(trim.curves_from_rows(rows))
    assert result["vref_untrimmed_v"] == pytest.approx(1.008, abs=1e-9)


# ----------------------------------------------------------------------------
# Order and worst picks
# ----------------------------------------------------------------------------

def test_rows_in_either_order():
    rows = family(best=6)
    forward = trim.figures(trim.curves_from_rows(rows))
    backward = trim.figures(trim.curves_from_rows(rows[::-1]))
    assert forward == pytest.approx(backward)


def test_largest_step_in_either_place():
    # One wide step, first low in the codes and then high
    for wide in (2, 13):
        rows = []
        for code in trim.CODES:
            ppm = 10.0 * code + (25.0 if code > wide else 0.0)
            rows += [(code, t, v) for t, v in zip(TEMPS, linear(ppm))]
        assert trim.largest_step(trim.curves_from_rows(rows)) == pytest.approx(35.0, rel=1e-6)


def test_search_prefers_least_drift_whichever_side():
    for better, worse in ((4, 11), (11, 4)):
        rows = []
        for code in trim.CODES:
            ppm = 5.0 if code == better else 7.0 if code == worse else 50.0 + code
            rows += [(code, t, v) for t, v in zip(TEMPS, linear(ppm))]
        assert trim.search(trim.curves_from_rows(rows)) == better


def test_tie_goes_to_centre():
    rows = []
    for code in trim.CODES:
        ppm = 5.0 if code in (6, 9) else 40.0
        rows += [(code, t, v) for t, v in zip(TEMPS, linear(ppm))]
    assert trim.search(trim.curves_from_rows(rows)) == 9


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        trim.read_csv(tmp_path / "absent.csv")


def test_garbled_file(tmp_path):
    path = tmp_path / "curves.csv"
    path.write_text("code,temp_c,vref_v\n8,27,1.0\n8,30,abc\n")
    with pytest.raises(ValueError):
        trim.read_csv(path)


def test_wrong_header(tmp_path):
    path = tmp_path / "curves.csv"
    path.write_text("8,27,1.0\n")
    with pytest.raises(ValueError):
        trim.read_csv(path)


def test_missing_code():
    rows = [row for row in family() if row[0] != 11]
    with pytest.raises(ValueError):
        trim.figures(trim.curves_from_rows(rows))


def test_uneven_temperatures():
    rows = [row for row in family() if not (row[0] == 3 and row[1] == 40.0)]
    with pytest.raises(ValueError):
        trim.curves_from_rows(rows)


def test_not_a_number():
    rows = family()
    rows[7] = (rows[7][0], rows[7][1], float("nan"))
    with pytest.raises(ValueError):
        trim.curves_from_rows(rows)


def test_empty():
    with pytest.raises(ValueError):
        trim.curves_from_rows([])


# ----------------------------------------------------------------------------
# Second output
# ----------------------------------------------------------------------------

def test_second_output_follows_the_first_code():
    # VREF cancels at code 5 and VREF09 at code 9, 16 ppm/C a code apart, so VREF09 is read
    # 64 ppm/C off its own best. Swapped, the figure would follow VREF09's own code.
    first = trim.curves_from_rows(family(best=5, curvature=0.0))
    second = trim.curves_from_rows([(c, t, 0.9 * v) for c, t, v in family(best=9, curvature=0.0)])
    assert trim.second_output_figures(first, second)["drift09_ppm"] == pytest.approx(64.0, rel=1e-6)
    assert trim.second_output_figures(second, first)["drift09_ppm"] == pytest.approx(64.0, rel=1e-6)
    assert trim.second_output_figures(first, first)["drift09_ppm"] == pytest.approx(0.0, abs=1e-9)


def test_second_output_missing_code():
    first = trim.curves_from_rows(family())
    second = trim.curves_from_rows([row for row in family() if row[0] != 3])
    with pytest.raises(ValueError):
        trim.second_output_figures(first, second)
