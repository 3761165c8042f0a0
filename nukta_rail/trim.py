"""Production trim of nukta-rail: slope code from two readings, then the absolute code."""

import math
from dataclasses import dataclass

import numpy as np

TARGET = 1.2                 # V
READ_TEMPS = (27.0, 110.0)   # C
MID_CODE = 16
CODES = range(32)
READING_RANGE = (0.9, 1.5)   # V, outside it the part is not regulating
BOX = np.arange(-40.0, 125.5, 1.0)


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    """What the trim procedure knows of the circuit.

    tap_fraction[c] is the divider's k for dtrim code c. sink_gain[c] is
    Isink(c)/Isink(16) for ptrim code c. ptat_27 is the PTAT term R2*Isink at
    27 C and mid-scale, in V. curvature is the second-order temperature term of
    the trimmed output, in V/K^2, taken from the typical sweep.
    """
    tap_fraction: tuple
    sink_gain: tuple
    ptat_27: float
    curvature: float = 0.0

    def __post_init__(self):
        if len(self.tap_fraction) != 32 or len(self.sink_gain) != 32:
            raise TrimError("tables need 32 entries")
        if not all(0 < k <= 1.0 for k in self.tap_fraction):
            raise TrimError("tap fractions must lie in (0, 1]")
        if any(b >= a for a, b in zip(self.tap_fraction, self.tap_fraction[1:])):
            raise TrimError("tap fractions must fall with the code")
        if any(b <= a for a, b in zip(self.sink_gain, self.sink_gain[1:])):
            raise TrimError("sink gains must rise with the code")
        if not math.isclose(self.sink_gain[MID_CODE], 1.0, rel_tol=1e-9):
            raise TrimError("sink gain must be 1 at mid-scale")


# INPUT CHECKS

def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
        raise TrimError(f"trim code {code!r} outside 0 to 31")
    return int(code)


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise TrimError(f"{what} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{what} {value!r} is not finite")
    return value


def check_readings(readings, temperatures):
    """Map temperature to output voltage, from (temperature, volts) pairs in any order."""
    found = {}
    for pair in readings:
        try:
            temperature, volts = pair
        except (TypeError, ValueError):
            raise TrimError(f"reading {pair!r} is not a (temperature, volts) pair")
        temperature = _number(temperature, "temperature")
        volts = _number(volts, "reading")
        if temperature not in temperatures:
            raise TrimError(f"reading at {temperature} C, expected only {temperatures}")
        if temperature in found:
            raise TrimError(f"two readings at {temperature} C")
        low, high = READING_RANGE
        if not low <= volts <= high:
            raise TrimError(f"reading {volts} V at {temperature} C outside {low} to {high} V")
        found[temperature] = volts
    missing = [t for t in temperatures if t not in found]
    if missing:
        raise TrimError(f"no reading at {missing} C")
    return found


# OUTPUT MODEL

def _ptat(design, temperature):
    return design.ptat_27 * (temperature + 273.15) / (27.0 + 273.15)


def predict(design, ctat_27, ctat_slope, dtrim, ptrim, temperature):
    """Output at the codes, from the CTAT term seen at mid-scale codes."""
    scale = design.tap_fraction[MID_CODE] / design.tap_fraction[dtrim]
    ctat = (ctat_27 + ctat_slope * (temperature - 27.0)) * scale
    return (ctat + _ptat(design, temperature) * design.sink_gain[ptrim]
            + design.curvature * (temperature - 27.0) ** 2)


def _box(design, ctat_27, ctat_slope, dtrim, ptrim):
    values = predict(design, ctat_27, ctat_slope, dtrim, ptrim, BOX)
    return 0.5 * (values.max() + values.min()), values.max() - values.min()


def _best_absolute(design, ctat_27, ctat_slope, ptrim):
    return min(CODES, key=lambda d: (abs(_box(design, ctat_27, ctat_slope, d, ptrim)[0] - TARGET),
                                     abs(d - MID_CODE)))


# PROCEDURE

def _ctat_term(design, readings):
    volts = check_readings(readings, READ_TEMPS)
    cold, hot = READ_TEMPS
    ctat_cold = volts[cold] - _ptat(design, cold) - design.curvature * (cold - 27.0) ** 2
    ctat_hot = volts[hot] - _ptat(design, hot) - design.curvature * (hot - 27.0) ** 2
    ctat_slope = (ctat_hot - ctat_cold) / (hot - cold)
    return ctat_cold + ctat_slope * (27.0 - cold), ctat_slope


def slope_code(design, readings):
    """Slope code from readings at 27 and 110 C taken at mid-scale codes.

    The CTAT term is what the readings show less the PTAT term. Each slope code
    is judged with the absolute code that will follow it, because that step
    scales the CTAT term and so its slope too.
    """
    ctat_27, ctat_slope = _ctat_term(design, readings)

    def width(ptrim):
        dtrim = _best_absolute(design, ctat_27, ctat_slope, ptrim)
        return _box(design, ctat_27, ctat_slope, dtrim, ptrim)[1]

    return min(CODES, key=lambda p: (round(width(p), 12), abs(p - MID_CODE)))


def absolute_code(design, readings, ptrim, reading):
    """Absolute code from a fresh 27 C reading, taken with the slope code applied and dtrim at mid-scale.

    The CTAT slope still comes from the first readings, since ptrim does not move it.
    """
    ptrim = check_code(ptrim)
    _, ctat_slope = _ctat_term(design, readings)
    volts = check_readings([reading], (27.0,))[27.0]
    ctat_27 = volts - _ptat(design, 27.0) * design.sink_gain[ptrim]
    return _best_absolute(design, ctat_27, ctat_slope, ptrim)


def trim(design, read):
    """Whole procedure on a part; read(temperature, dtrim, ptrim) returns the output in V."""
    readings = [(t, read(t, MID_CODE, MID_CODE)) for t in READ_TEMPS]
    ptrim = slope_code(design, readings)
    fresh = (27.0, read(27.0, MID_CODE, ptrim))
    dtrim = absolute_code(design, readings, ptrim, fresh)
    return check_code(dtrim), check_code(ptrim)
