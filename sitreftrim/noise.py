# ----------------------------------------------------------------------------
# noise.py: output noise as a sum of fitted contributions
# ----------------------------------------------------------------------------
"""The output noise density of sitreftrim as a sum over its blocks:

    S(f) = sum over blocks ahead of the filter of (A + B / f) / (1 + (f / fc)^2)
         + sum over blocks after it of (A + B / f)

A is a block's white density and B its flicker term, both in V^2/Hz at the output, and fc the
filter's corner. Each block's A and B are fitted to the sum of its devices' densities in one
.noise run, and fc to the filter resistor's own density, 4kTR / (1 + (f / fc)^2).
"""

import math
from dataclasses import dataclass

import numpy as np

# Blocks in the order of the signal path
GROUPS = ("core pnp", "core resistors", "core mirror", "amplifier", "trim legs", "bias", "start-up",
          "filter resistor", "filter switch", "buffer", "other")
UNFILTERED = ("buffer", "other")
FILTER = "filter resistor"
BAND = (10.0, 100e3)

PARTS = {"xamp": "amplifier", "xbuf": "buffer"}
BODY_PARTS = {"xtrim": "trim legs", "xbias": "bias", "xstart": "start-up", "xfilt": "filter switch"}
CORE_KINDS = {"q": "core pnp", "r": "core resistors", "m": "core mirror"}


# ----------------------------------------------------------------------------
# Devices and blocks
# ----------------------------------------------------------------------------

def group_of(name):
    """The block of one .noise output vector, such as onoise.m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8
    or onoise_r.xdut.xbody.xcore.x64. The added filter resistor is onoise_rfn."""
    for lead in ("onoise.", "onoise_"):
        if name.startswith(lead):
            rest = name[len(lead):]
            break
    else:
        raise ValueError(f"{name!r} is not an output noise vector")
    if rest == "rfn":
        return FILTER
    kind, *path = rest.split(".")
    if path[:1] != ["xdut"] or len(path) < 2:
        return "other"
    if path[1] in PARTS:
        return PARTS[path[1]]
    if path[1] == "xbody" and len(path) > 2:
        if path[2] == "xcore":
            return CORE_KINDS.get(kind, "other")
        return BODY_PARTS.get(path[2], "other")
    return "other"


def device_totals(names):
    """The names that are whole devices: a name whose stem, cut at a '.' or '_', is another name is
    one of that device's parts (its thermal, flicker or terminal terms)."""
    present = set(names)
    totals = []
    for name in names:
        if not name.startswith(("onoise.", "onoise_")) or name == "onoise_spectrum":
            continue
        cuts = [index for index, char in enumerate(name) if char in "._" and index > len("onoise.")]
        if any(name[:index] in present for index in cuts):
            continue
        totals.append(name)
    return totals


def block_densities(names, values):
    """{block: power density over frequency, V^2/Hz} from a noise1 plot's vectors."""
    index = {name: number for number, name in enumerate(names)}
    if "frequency" not in index:
        raise ValueError("the noise plot has no frequency vector")
    power = {group: np.zeros(values.shape[0]) for group in GROUPS}
    totals = device_totals(names)
    if not totals:
        raise ValueError("the noise plot has no device densities")
    for name in totals:
        power[group_of(name)] += values[:, index[name]] ** 2
    return values[:, index["frequency"]], power


def read_raw(text):
    """(names, values) of an ngspice ASCII raw file with one real plot."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        data = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError("not an ngspice ASCII raw file") from None
    names = [line.split("\t")[2] if "\t" in line else line.split()[1] for line in lines[start:start + count]]
    numbers = []
    for line in lines[data:]:
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise ValueError(f"not a number in the raw file: {line.strip()!r}") from None
    if len(names) != count or len(numbers) != count * points:
        raise ValueError(f"the raw file holds {len(numbers)} values, not {count} vectors of {points} points")
    return names, np.array(numbers).reshape(points, count)


# ----------------------------------------------------------------------------
# Contributions
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Contribution:
    white: float               # A, V^2/Hz
    flicker: float             # B, V^2
    filtered: bool

    def density(self, freq, corner_hz):
        freq = np.asarray(freq, dtype=float)
        shape = 1 / (1 + (freq / corner_hz) ** 2) if self.filtered else 1.0
        return (self.white + self.flicker / freq) * shape

    def power(self, low, high, corner_hz):
        """The density integrated from low to high, V^2."""
        if not self.filtered:
            return self.white * (high - low) + self.flicker * math.log(high / low)

        def primitive(f):
            return (self.white * corner_hz * math.atan(f / corner_hz)
                    + self.flicker * (math.log(f) - 0.5 * math.log(1 + (f / corner_hz) ** 2)))

        return primitive(high) - primitive(low)


@dataclass(frozen=True)
class NoiseModel:
    corner_hz: float
    filter_ohm: float
    terms: dict

    def density(self, freq):
        return sum(term.density(freq, self.corner_hz) for term in self.terms.values())

    def rms(self, low=BAND[0], high=BAND[1]):
        return math.sqrt(sum(term.power(low, high, self.corner_hz) for term in self.terms.values()))

    def budget(self, low=BAND[0], high=BAND[1]):
        """{block: rms, V} over the band."""
        return {name: math.sqrt(max(term.power(low, high, self.corner_hz), 0.0)) for name, term in self.terms.items()}


def fit_filter(freq, power, temp_c):
    """fc and R from the filter resistor's density: 1 / S = (1 + (f / fc)^2) / (4 k T R)."""
    if np.any(power <= 0):
        raise ValueError("the filter resistor's density must be positive at every frequency")
    slope, intercept = np.polyfit(freq ** 2, 1 / power, 1, w=power)
    if slope <= 0 or intercept <= 0:
        raise ValueError("the filter resistor's density does not fall as a first-order low pass")
    ohms = 1 / (4 * 1.380649e-23 * (temp_c + 273.15) * intercept)
    return math.sqrt(intercept / slope), ohms


def fit_noise(freq, power, temp_c):
    """A NoiseModel from {block: density} over freq, the filter resistor among the blocks."""
    freq = np.asarray(freq, dtype=float)
    if freq.size < 4 or np.any(np.diff(freq) <= 0):
        raise ValueError("the noise fit needs four or more rising frequencies")
    corner, ohms = fit_filter(freq, np.asarray(power[FILTER], dtype=float), temp_c)
    terms = {}
    for group in GROUPS:
        density = np.asarray(power.get(group, np.zeros_like(freq)), dtype=float)
        filtered = group not in UNFILTERED
        if not np.any(density > 0):
            terms[group] = Contribution(0.0, 0.0, filtered)
            continue
        shape = 1 / (1 + (freq / corner) ** 2) if filtered else np.ones_like(freq)
        # Relative least squares, so the low and the high end weigh alike
        design = np.column_stack([shape, shape / freq]) / density[:, None]
        (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(freq), rcond=None)
        terms[group] = Contribution(float(white), float(flicker), filtered)
    return NoiseModel(corner, ohms, terms)
