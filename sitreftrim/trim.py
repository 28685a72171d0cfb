# ----------------------------------------------------------------------------
# trim.py: box-method drift and trim code search
# ----------------------------------------------------------------------------
"""Output curves over temperature, one for each trim code, and what is read from them.

The drift of one curve is the box method, (Vmax - Vmin) / (Vnom (Tmax - Tmin)), with Vnom the
middle of the box, (Vmax + Vmin) / 2. The temperature coefficient of a code is the least-squares
slope of its curve over the same Vnom, so it keeps its sign. The search picks the code of least
drift, and of two equal ones the code nearer the centre.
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
