# ----------------------------------------------------------------------------
# model.py: output voltage of the reference from its device laws
# ----------------------------------------------------------------------------
"""The output of sitreftrim over temperature and trim code, written as the circuit's equations.

PTAT loop, with the amplifier holding va - vb at its offset Vos:

    VEB1(I) - VEB2(I / 24) - I R1 = Vos

Output branch, with the mirror and the trim legs feeding vbg:

    Iout = (m_out + code m_lsb) I            (binary legs: code = sum of bit k times 2^k)
    Iout = vbg / Rb + I3,    vbg = I3 Ra + VEB3(I3 / 6)
    VREF = vbg + Vbuf
    VREF09 = (54 / 60) vbg + Vbuf09          (tap of Rb at 54 of its 60 units)

Each VEB is the diode law of one emitter unit at that device's own current density, with its
saturation current, ideality, EG and XTI fitted from a simulation of the kit's unit. R1, Ra and
Rb are whole numbers of one resistor unit. Vos, Vbuf, m_out and m_lsb are quadratics in
temperature, fitted from the core loop and the trim legs at the centre code. The level and slope
of Vos are then fitted to the core loop's output at the centre code, which holds the loop's own
pnp and resistor mismatch.
"""

import math
from dataclasses import asdict, dataclass, replace

import numpy as np

from sitreftrim import trim

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
ROOM_C = 27.0

# Drawn design ratios
Q2_UNITS = 24
Q3_UNITS = 6
R1_UNITS = 5.0 / 3.0
RA_UNITS = 12.0
RB_UNITS = 60.0
TAP_UNITS = 54.0
MIRROR_UNITS = 96
OUTPUT_UNITS = 72
LSB_UNITS = 1


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


def bisect(function, low, high, count=80):
    """Root of a function that falls from positive at low to negative at high, element by element."""
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float)
    f_low = function(low)
    f_high = function(high)
    if np.any(f_low <= 0) or np.any(f_high >= 0):
        raise ValueError("the root is not bracketed")
    for _ in range(count):
        middle = 0.5 * (low + high)
        positive = function(middle) > 0
        low = np.where(positive, middle, low)
        high = np.where(positive, high, middle)
    return 0.5 * (low + high)


# ----------------------------------------------------------------------------
# Device laws
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Diode:
    """VEB = n VT ln(I / Is(T)) + I Rs (1 + tcs (T - 27 C)) for one unit, with
    Is(T) = Is (T/T0)^(XTI/n) exp(EG / (n VT) (T/T0 - 1)). Rs holds the emitter and base
    resistance and the onset of high injection, each about linear in I near the fitted current
    and each with its own temperature law."""
    saturation_a: float
    ideality: float
    gap_ev: float
    xti: float
    series_ohm: float = 0.0
    series_tc: float = 0.0

    def saturation(self, temp_c):
        ratio = (np.asarray(temp_c, dtype=float) + KELVIN) / (ROOM_C + KELVIN)
        vt = thermal_voltage(temp_c)
        n = self.ideality
        return self.saturation_a * ratio ** (self.xti / n) * np.exp(self.gap_ev / (n * vt) * (ratio - 1))

    def veb(self, current_a, temp_c):
        current_a = np.asarray(current_a, dtype=float)
        if np.any(current_a <= 0):
            raise ValueError("a diode current must be positive")
        junction = self.ideality * thermal_voltage(temp_c) * np.log(current_a / self.saturation(temp_c))
        return junction + current_a * self.series_ohm * (1 + self.series_tc * (np.asarray(temp_c) - ROOM_C))

    def current(self, veb_v, temp_c):
        """The inverse of veb, by bisection on the junction voltage."""
        veb_v = np.asarray(veb_v, dtype=float)
        temp_c = np.broadcast_to(np.asarray(temp_c, dtype=float), veb_v.shape)
        upper = self.saturation(temp_c) * np.exp(veb_v / (self.ideality * thermal_voltage(temp_c)))
        if self.series_ohm == 0:
            return upper
        return bisect(lambda current: veb_v - self.veb(current, temp_c), upper * 1e-12, upper * (1 + 1e-6))

    @classmethod
    def fit(cls, current_a, veb_v, temp_c):
        """Least squares on ln I = ln Is + (XTI/n) ln(T/T0) + (EG/n)(T/T0 - 1)/VT
        + (VEB - I Rs (1 + tcs (T - 27 C))) / (n VT), which is linear in its five unknowns."""
        current_a, veb_v, temp_c = (np.asarray(x, dtype=float) for x in (current_a, veb_v, temp_c))
        if not (current_a.shape == veb_v.shape == temp_c.shape) or current_a.size < 9:
            raise ValueError("a diode fit needs at least nine points of equal length")
        if np.any(current_a <= 0) or not np.all(np.isfinite(veb_v)):
            raise ValueError("a diode fit needs positive currents and finite voltages")
        if np.unique(temp_c).size < 3 or np.unique(current_a).size < 3:
            raise ValueError("a diode fit needs at least three temperatures and three currents")
        ratio = (temp_c + KELVIN) / (ROOM_C + KELVIN)
        vt = thermal_voltage(temp_c)
        drop = current_a / vt
        design = np.column_stack([np.ones_like(vt), np.log(ratio), (ratio - 1) / vt, veb_v / vt,
                                  drop, drop * (temp_c - ROOM_C)])
        solution, *_ = np.linalg.lstsq(design, np.log(current_a), rcond=None)
        log_is, xti_n, gap_n, inverse_n, series_n, series_tc_n = solution
        n = 1.0 / inverse_n
        return cls(math.exp(log_is), n, gap_n * n, xti_n * n, -series_n * n, series_tc_n / series_n)


@dataclass(frozen=True)
class Quadratic:
    """y(T) = c0 + c1 (T - 27 C) + c2 (T - 27 C)^2"""
    c0: float
    c1: float = 0.0
    c2: float = 0.0

    def __call__(self, temp_c):
        dt = np.asarray(temp_c, dtype=float) - ROOM_C
        return self.c0 + self.c1 * dt + self.c2 * dt * dt

    @classmethod
    def fit(cls, temp_c, values):
        temp_c, values = np.asarray(temp_c, dtype=float), np.asarray(values, dtype=float)
        if temp_c.shape != values.shape or np.unique(temp_c).size < 3 or not np.all(np.isfinite(values)):
            raise ValueError("a quadratic fit needs finite values at three or more temperatures")
        c2, c1, c0 = np.polyfit(temp_c - ROOM_C, values, 2)
        return cls(c0, c1, c2)


@dataclass(frozen=True)
class Resistor:
    """R(T) = R0 (1 + tc1 (T - 27 C) + tc2 (T - 27 C)^2) for one unit; the kit's head has no TC, so
    head plus body is exactly this form."""
    r0: float
    tc1: float
    tc2: float

    def __call__(self, temp_c, units=1.0):
        dt = np.asarray(temp_c, dtype=float) - ROOM_C
        return units * self.r0 * (1 + self.tc1 * dt + self.tc2 * dt * dt)

    @classmethod
    def fit(cls, temp_c, ohms):
        shape = Quadratic.fit(temp_c, ohms)
        if shape.c0 <= 0:
            raise ValueError("a resistor fit gave no positive resistance")
        return cls(shape.c0, shape.c1 / shape.c0, shape.c2 / shape.c0)


# ----------------------------------------------------------------------------
# The reference
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Reference:
    q1: Diode                  # one unit at I
    q2: Diode                  # one unit at I / 24
    q3: Diode                  # one unit at I3 / 6
    unit: Resistor             # res_high_po unit of R1, Ra and Rb
    offset: Quadratic          # Vos, va - vb
    mirror: Quadratic          # m_out, output leg over one core branch
    lsb: Quadratic             # m_lsb, one trim unit over one core branch
    buffer: Quadratic          # Vbuf, VREF - vbg with the bypass closed
    buffer09: Quadratic = Quadratic(0.0)   # Vbuf09, VREF09 - tap with the bypasses closed
    legs: tuple = (1.0, 2.0, 4.0, 8.0)   # weight of each trim bit in LSB units

    def ptat_current(self, temp_c):
        """I from VEB1(I) - VEB2(I/24) - I R1 = Vos."""
        temp_c = np.asarray(temp_c, dtype=float)
        r1 = self.unit(temp_c, R1_UNITS)
        vos = self.offset(temp_c)

        def loop(current):
            return (self.q1.veb(current, temp_c) - self.q2.veb(current / Q2_UNITS, temp_c)
                    - current * r1 - vos)

        return bisect(loop, np.full(temp_c.shape, 1e-9), np.full(temp_c.shape, 1e-3))

    def weight(self, code):
        """Trim current of a code in LSB units: code itself for exactly binary legs."""
        if code not in trim.CODES:
            raise ValueError(f"code {code} is outside 0 to 15")
        return sum(weight for bit, weight in enumerate(self.legs) if code >> bit & 1)

    def output_current(self, code, temp_c):
        return (self.mirror(temp_c) + self.weight(code) * self.lsb(temp_c)) * self.ptat_current(temp_c)

    def branch_voltage(self, i3, temp_c):
        """I3 Ra + VEB3(I3 / 6), the CTAT branch at vbg."""
        return i3 * self.unit(temp_c, RA_UNITS) + self.q3.veb(i3 / Q3_UNITS, temp_c)

    def branch_current(self, vbg, temp_c):
        """I3 through Ra and Q3 at a given vbg: vbg = I3 Ra + VEB3(I3 / 6)."""
        vbg = np.asarray(vbg, dtype=float)
        temp_c = np.broadcast_to(np.asarray(temp_c, dtype=float), vbg.shape)
        ra = self.unit(temp_c, RA_UNITS)
        return bisect(lambda i3: vbg - self.branch_voltage(i3, temp_c), np.full(vbg.shape, 1e-12), vbg / ra)

    def vbg(self, code, temp_c):
        temp_c = np.asarray(temp_c, dtype=float)
        iout = self.output_current(code, temp_c)
        rb = self.unit(temp_c, RB_UNITS)

        def node(i3):
            return iout - i3 - self.branch_voltage(i3, temp_c) / rb

        i3 = bisect(node, np.full(temp_c.shape, 1e-12), iout)
        return self.branch_voltage(i3, temp_c)

    def vref(self, code, temp_c):
        return self.vbg(code, temp_c) + self.buffer(temp_c)

    def vref09(self, code, temp_c):
        return TAP_UNITS / RB_UNITS * self.vbg(code, temp_c) + self.buffer09(temp_c)

    def curves(self, temps, codes=trim.CODES):
        temps = np.asarray(temps, dtype=float)
        return {code: trim.Curve(temps, self.vref(code, temps)) for code in codes}


# ----------------------------------------------------------------------------
# Fit from block simulations
# ----------------------------------------------------------------------------

def fit_reference(devices, resistor, loop, legs):
    """A Reference from the block simulations of one corner.

    devices:  {"q1"|"q2"|"q3": (current_a, veb_v, temp_c)} of one emitter unit near its own density
    resistor: (temp_c, ohms) of one res_high_po unit
    loop:     (temp_c, va, vb, vbg, vref, vref09) of the core loop at the centre code, bypasses
              closed
    legs:     (temp_c, i_lsb) of the trim legs at code 0001, at the loop's bias

    The trim legs are taken at their drawn binary weights, so the centre code's output current is
    m_out I + 8 m_lsb I.
    """
    q1, q2, q3 = (Diode.fit(*devices[name]) for name in ("q1", "q2", "q3"))
    unit = Resistor.fit(*resistor)
    temps, va, vb, vbg, vref, vref09 = (np.asarray(x, dtype=float) for x in loop)
    leg_temps, i_lsb = (np.asarray(x, dtype=float) for x in legs)
    if not np.array_equal(temps, leg_temps):
        raise ValueError("the loop and the trim legs were not run at the same temperatures")

    # Q1 alone sets the branch current, and vbg gives the whole output current
    branch = q1.current(va, temps)
    partial = Reference(q1, q2, q3, unit, Quadratic(0), Quadratic(0), Quadratic(0), Quadratic(0))
    i3 = partial.branch_current(vbg, temps)
    iout = vbg / unit(temps, RB_UNITS) + i3

    lsb = Quadratic.fit(temps, i_lsb / (LSB_UNITS * branch))
    mirror = Quadratic.fit(temps, (iout - trim.CENTRE * i_lsb) / branch)
    offset = Quadratic.fit(temps, va - vb)
    buffer = Quadratic.fit(temps, vref - vbg)
    buffer09 = Quadratic.fit(temps, vref09 - TAP_UNITS / RB_UNITS * vbg)
    return Reference(q1, q2, q3, unit, offset, mirror, lsb, buffer, buffer09)


def agreement_mv(model_volts, transistor_volts):
    """Largest distance between the model's output and the transistors', in mV."""
    model_volts, transistor_volts = np.asarray(model_volts, float), np.asarray(transistor_volts, float)
    if model_volts.shape != transistor_volts.shape or model_volts.size == 0:
        raise ValueError("the model and the transistors need the same temperatures")
    if not (np.all(np.isfinite(model_volts)) and np.all(np.isfinite(transistor_volts))):
        raise ValueError("an output is not a number")
    return 1e3 * float(np.max(np.abs(model_volts - transistor_volts)))


def calibrate_loop(reference, temps, volts, code=trim.CENTRE):
    """(Reference, (dc0, dc1)): the level and slope added to the loop offset Vos that bring the
    model's output at a code onto the transistors' by least squares. Without mismatch they are
    the model's own error; with it, they hold the pnp and resistor mismatch of the loop that the
    unit fits cannot see, which acts as a constant and a PTAT offset."""
    temps, volts = np.asarray(temps, dtype=float), np.asarray(volts, dtype=float)
    if temps.shape != volts.shape or np.unique(temps).size < 3 or not np.all(np.isfinite(volts)):
        raise ValueError("the loop calibration needs finite outputs at three or more temperatures")

    def shifted(level, slope):
        offset = replace(reference.offset, c0=reference.offset.c0 + level, c1=reference.offset.c1 + slope)
        return replace(reference, offset=offset)

    base = reference.vref(code, temps) - volts
    probe = 1e-3
    columns = [(shifted(probe, 0).vref(code, temps) - volts - base) / probe,
               (shifted(0, probe / 100).vref(code, temps) - volts - base) / (probe / 100)]
    (level, slope), *_ = np.linalg.lstsq(np.column_stack(columns), -base, rcond=None)
    return shifted(level, slope), (float(level), float(slope))


# ----------------------------------------------------------------------------
# Stored fits
# ----------------------------------------------------------------------------

TERMS = {"q1": Diode, "q2": Diode, "q3": Diode, "unit": Resistor,
         "offset": Quadratic, "mirror": Quadratic, "lsb": Quadratic, "buffer": Quadratic,
         "buffer09": Quadratic}


def to_dict(reference):
    return {name: {key: float(value) for key, value in asdict(getattr(reference, name)).items()} for name in TERMS}


def from_dict(data):
    """A Reference from to_dict's form. Raises ValueError on a missing or extra term."""
    try:
        terms = {name: kind(**data[name]) for name, kind in TERMS.items()}
    except (KeyError, TypeError) as error:
        raise ValueError(f"a stored model lacks a term or has a wrong one: {error}") from None
    return Reference(**terms)
