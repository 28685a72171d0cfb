# ----------------------------------------------------------------------------
# trim.py: box-method drift and trim code search
# ----------------------------------------------------------------------------
"""Output curves over temperature, one for each trim code, and what is read from them.

The drift of one curve is the box method, (Vmax - Vmin) / (Vnom (Tmax - Tmin)), with Vnom the
middle of the box, (Vmax + Vmin) / 2. The temperature coefficient of a code is the least-squares
slope of its curve over the same Vnom, so it keeps its sign. The search picks the code of least
drift, and of two equal ones the code nearer the centre.

The production trim reads the output at the centre code at room and hot only. Its chord
coefficient is

    TC_chord = 1e6 (V_hot - V_room) / (V_room (T_hot - T_room))      ppm/C

and the code is

    code = clamp(round(8 + (TC_target - TC_chord) / STEP), 0, 15)

with STEP the change of TC_chord per LSB and TC_target the chord coefficient of the curve of
least box drift. TC_target is not zero because the curve is bowed, so its least box drift comes
with a falling chord from room to hot.
"""

import csv
import math
from dataclasses import dataclass

import numpy as np

CENTRE = 8
CODES = range(16)


@dataclass(frozen=True)
class Curve:
    temps: np.ndarray
    volts: np.ndarray

    def nominal(self):
        return 0.5 * (self.volts.max() + self.volts.min())

    def drift_ppm(self):
        span = self.temps.max() - self.temps.min()
        return 1e6 * (self.volts.max() - self.volts.min()) / (self.nominal() * span)

    def tempco_ppm(self):
        slope = np.polyfit(self.temps, self.volts, 1)[0]
        return 1e6 * slope / self.nominal()

    def at(self, temp):
        return float(np.interp(temp, self.temps, self.volts))


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def curves_from_rows(rows):
    """{code: Curve} from (code, temp, volts) rows in any order. Raises ValueError on a bad set."""
    points = {}
    for row in rows:
        if len(row) != 3:
            raise ValueError(f"a row needs code, temperature and output: {row!r}")
        code, temp, volts = int(row[0]), float(row[1]), float(row[2])
        if code not in CODES:
            raise ValueError(f"code {code} is outside 0 to 15")
        if not (math.isfinite(temp) and math.isfinite(volts)):
            raise ValueError(f"code {code} has a value that is not a number at {temp} C")
        if temp in points.setdefault(code, {}):
            raise ValueError(f"code {code} has two outputs at {temp} C")
        points[code][temp] = volts
    if not points:
        raise ValueError("no curves")
    grids = {tuple(sorted(one)) for one in points.values()}
    if len(grids) != 1:
        raise ValueError("the codes were not all run at the same temperatures")
    grid = np.array(sorted(grids.pop()))
    if len(grid) < 3:
        raise ValueError("a curve needs at least three temperatures")
    return {code: Curve(grid, np.array([one[t] for t in grid])) for code, one in sorted(points.items())}


def read_csv(path):
    """Curves from a file of lines 'code,temp_c,vref_v' under that header."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["code", "temp_c", "vref_v"]:
            raise ValueError(f"{path}: the header must be code,temp_c,vref_v, not {header}")
        return curves_from_rows(row for row in reader if row)


# ----------------------------------------------------------------------------
# Search and figures
# ----------------------------------------------------------------------------

def search(curves):
    """The code of least drift; of equal ones, the code nearest the centre, then the lower."""
    return min(curves, key=lambda code: (round(curves[code].drift_ppm(), 9), abs(code - CENTRE), code))


def largest_step(curves):
    """The largest change of temperature coefficient between adjacent codes, in ppm/C."""
    codes = sorted(curves)
    if any(b - a != 1 for a, b in zip(codes, codes[1:])):
        raise ValueError("the step needs every code between the first and the last")
    coefficients = [curves[code].tempco_ppm() for code in codes]
    return max(abs(b - a) for a, b in zip(coefficients, coefficients[1:]))


def figures(curves, room=27.0):
    """The trim bench's figures from a full set of 16 curves."""
    if sorted(curves) != list(CODES):
        raise ValueError(f"the search needs all 16 codes, not {sorted(curves)}")
    best = search(curves)
    centre = curves[CENTRE]
    relative = [curves[code].tempco_ppm() - centre.tempco_ppm() for code in CODES]
    return {
        "code": best,
        "drift_ppm": curves[best].drift_ppm(),
        "drift_untrimmed_ppm": centre.drift_ppm(),
        "vref_untrimmed_v": centre.at(room),
        "vref_trimmed_v": curves[best].at(room),
        "step_max_ppm": largest_step(curves),
        "span_low_ppm": min(relative),
        "span_high_ppm": max(relative),
    }


def second_output_figures(curves, curves09, room=27.0):
    """Figures of VREF09 at the code that the search picks for VREF, since one code serves both
    outputs. curves09 must hold the same codes as curves."""
    if sorted(curves09) != sorted(curves):
        raise ValueError(f"the second output has codes {sorted(curves09)}, not those of the first")
    code = search(curves)
    return {
        "drift09_ppm": curves09[code].drift_ppm(),
        "vref09_trimmed_v": curves09[code].at(room),
    }


# ----------------------------------------------------------------------------
# Production trim
# ----------------------------------------------------------------------------

# Room needs no thermal chuck, and 85 C is the top of the range and the usual
# hot insertion. Cold is avoided because it needs dry gas and a long soak. The
# 60 C between them keeps a 50 uV reading error below 1 ppm/C of chord.
ROOM_C = 25.0
HOT_C  = 85.0
TEST_TEMPS = (ROOM_C, HOT_C)

# Characterised by characterise() on the trim bench's curves at tt, 5 C step
# (trim-fine), commit 32bc716, extracted bgr_core. The chord step is 17.5 ppm/C
# between codes 0 and 1 and 15.3 between 14 and 15, and STEP_PPM is its
# least-squares mean. At codes 0 and 15 the mean misplaces the code by a
# quarter of a code.
STEP_PPM   = 16.35
TARGET_PPM = -29.90


def chord_ppm(v_room, v_hot, room=ROOM_C, hot=HOT_C):
    """Chord coefficient between the room and hot readings, in ppm/C of the room reading."""
    if room == hot:
        raise ValueError(f"the two test temperatures are both {room:g} C")
    for name, value in (("room", v_room), ("hot", v_hot)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise ValueError(f"the {name} reading {value!r} is not a positive number of volts")
    return 1e6 * (v_hot - v_room) / (v_room * (hot - room))


def tester_code(readings, measured_at=CENTRE, step=STEP_PPM, target=TARGET_PPM, room=ROOM_C, hot=HOT_C):
    """The production trim code from readings {temp_c: volts} taken at code measured_at."""
    if measured_at not in CODES:
        raise ValueError(f"the readings were taken at code {measured_at!r}, outside 0 to 15")
    if not (isinstance(step, (int, float)) and math.isfinite(step) and step > 0):
        raise ValueError(f"the trim step must be a positive number of ppm/C, not {step!r}")
    if not (isinstance(target, (int, float)) and math.isfinite(target)):
        raise ValueError(f"the chord target must be a number of ppm/C, not {target!r}")
    missing = [temp for temp in (room, hot) if temp not in readings]
    if missing:
        raise ValueError(f"no reading at {', '.join(f'{temp:g}' for temp in missing)} C")
    slope = chord_ppm(readings[room], readings[hot], room, hot)
    code = math.floor(measured_at + (target - slope) / step + 0.5)
    return min(max(code, CODES[0]), CODES[-1])


def tester_figures(curves, readings, **constants):
    """The production trim's code, and the box drift of the full curve at that code."""
    code = tester_code(readings, **constants)
    if code not in curves:
        raise ValueError(f"no curve at the production trim code {code}")
    return {"tester_code": code, "tester_drift_ppm": curves[code].drift_ppm()}


def characterise(curves, room=ROOM_C, hot=HOT_C, resolution=0.01):
    """(STEP, TC_target) from a full set of curves that hold both test temperatures.

    STEP is the least-squares slope of TC_chord against code. TC_target is TC_chord of the
    curve of least box drift, between codes, where a curve is the straight blend of its two
    neighbours."""
    if sorted(curves) != list(CODES):
        raise ValueError(f"characterisation needs all 16 codes, not {sorted(curves)}")
    grid = curves[CENTRE].temps
    for temp in (room, hot):
        if temp not in grid:
            raise ValueError(f"the curves hold no point at {temp:g} C")
    low, high = int(np.flatnonzero(grid == room)[0]), int(np.flatnonzero(grid == hot)[0])

    chords = [chord_ppm(curves[code].volts[low], curves[code].volts[high], room, hot) for code in CODES]
    step = float(np.polyfit(list(CODES), chords, 1)[0])

    # blend of neighbouring codes
    def blend(position):
        below = min(int(position), CODES[-1] - 1)
        share = position - below
        return (1 - share) * curves[below].volts + share * curves[below + 1].volts

    positions = np.arange(CODES[0], CODES[-1] + resolution / 2, resolution)
    drifts = [Curve(grid, blend(position)).drift_ppm() for position in positions]
    best = blend(positions[int(np.argmin(drifts))])
    return step, chord_ppm(best[low], best[high], room, hot)
