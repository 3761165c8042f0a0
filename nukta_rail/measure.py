"""Waveform measurements used by the testbenches' post-processing."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


# READING NGSPICE OUTPUT

def _read_rows(path, width):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number row: {line!r}")
        if len(values) != width:
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {width}")
        rows.append(values)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    return path, data


def read_columns(path, count):
    """Read a wrdata file: pairs of (scale, value) columns, `count` signals."""
    path, data = _read_rows(path, 2 * count)
    if len(data) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    scale = data[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.allclose(data[:, column], scale, rtol=1e-9, atol=0):
            raise MeasurementError(f"{path}: signals on different scales")
    return scale, [data[:, column] for column in range(1, 2 * count, 2)]


def read_point(path):
    """Read the value of a one-row, one-signal wrdata file, as written after an operating point."""
    path, data = _read_rows(path, 2)
    if len(data) != 1:
        raise MeasurementError(f"{path}: expected one row")
    return float(data[0, 1])


def read_complex_columns(path, count):
    """Read a wrdata file of complex AC vectors: (f, re, im) per signal."""
    path, data = _read_rows(path, 3 * count)
    if len(data) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    return data[:, 0], [data[:, k + 1] + 1j * data[:, k + 2] for k in range(0, 3 * count, 3)]


def _check_trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("trace needs two equal 1-D arrays of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("trace holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    return time, value


# TIME DOMAIN

def crossing(time, value, level, edge):
    """First time the trace crosses `level` on a 'rise' or 'fall' edge, linearly interpolated."""
    time, value = _check_trace(time, value)
    if edge == "rise":
        hits = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    elif edge == "fall":
        hits = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    else:
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if hits.size == 0:
        raise MeasurementError(f"no {edge} through {level}")
    k = hits[0]
    fraction = (level - value[k]) / (value[k + 1] - value[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def final_value(time, value, window):
    """Mean over the last `window` seconds of the record."""
    time, value = _check_trace(time, value)
    if not 0 < window < time[-1] - time[0]:
        raise MeasurementError("window must lie inside the record")
    keep = time >= time[-1] - window
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def settle_time(time, value, start, tolerance, final):
    """Time after `start` from which the trace stays within `tolerance` (a fraction) of `final`.

    Zero when it is already inside at `start`. The band is relative to |final|.
    """
    time, value = _check_trace(time, value)
    if not math.isfinite(final) or final == 0:
        raise MeasurementError("final value must be finite and non-zero")
    if not time[0] <= start < time[-1]:
        raise MeasurementError("start lies outside the record")
    band = tolerance * abs(final)
    outside = np.abs(value - final) > band
    if outside[-1]:
        raise MeasurementError("trace is outside the band at the end of the record")
    last_out = np.nonzero(outside)[0]
    if last_out.size == 0:
        return 0.0
    k = last_out[-1]
    # interpolate the re-entry between sample k (outside) and k + 1 (inside)
    edge = final + band if value[k] > final else final - band
    fraction = (edge - value[k]) / (value[k + 1] - value[k])
    entry = time[k] + fraction * (time[k + 1] - time[k])
    return max(0.0, entry - start)


def supply_reach_time(ramp, vdd, level=1.5):
    """When a 0-to-vdd linear source ramp reaches `level` (at vdd <= level: the end of the ramp)."""
    if not (ramp > 0 and vdd > 0):
        raise MeasurementError("ramp and vdd must be positive")
    return ramp * min(1.0, level / vdd)


def worst(values, key=abs):
    """The value whose key is largest (ties: the first)."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to choose from")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"not a finite number: {value!r}")
    return max(values, key=key)


# FREQUENCY DOMAIN

def tian_loop_gain(voltage_run, current_run):
    """Loop gain from Tian's two injections.

    Each run gives (v_x, i_probe): the voltage at the probe's driver-side node x and
    the current through the 0 V probe source, from node x to the load side. The
    first run injects 1 V in series, the second 1 A into node x.
    """
    v1, i1 = (np.asarray(a, dtype=complex) for a in voltage_run)
    v2, i2 = (np.asarray(a, dtype=complex) for a in current_run)
    denominator = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1 / (1 - 1 / denominator)


def loop_margins(frequency, loop_gain):
    """Unity-gain frequency, phase margin (deg) and gain margin (dB) of a loop gain T(f).

    T is positive at low frequency for negative feedback. The phase margin is
    180 deg plus the unwrapped phase at the first |T| = 1 crossing; the gain
    margin is -|T| in dB where that phase first reaches -180 deg (infinite if it
    never does within the sweep).
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or frequency.size < 3:
        raise MeasurementError("loop gain needs matching 1-D arrays")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(loop_gain)):
        raise MeasurementError("frequency must increase and T must be finite")
    magnitude = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 0:
        raise MeasurementError("|T| is below one at the first frequency")
    if abs(phase[0]) > 90:
        raise MeasurementError(f"T starts at {phase[0]:.0f} deg: positive feedback or wrong sign")
    log_f = np.log10(frequency)

    down = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if down.size == 0:
        raise MeasurementError("|T| never falls through one within the sweep")
    k = down[0]
    fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    unity = 10 ** (log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
    phase_at_unity = phase[k] + fraction * (phase[k + 1] - phase[k])

    past = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if past.size == 0:
        gain_margin = math.inf
    else:
        j = past[0]
        fraction = (phase[j] + 180) / (phase[j] - phase[j + 1])
        gain_margin = -(magnitude[j] + fraction * (magnitude[j + 1] - magnitude[j]))
    return unity, 180 + phase_at_unity, gain_margin


def rms_sum(values):
    """Quadrature sum of rms values."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) and v >= 0 for v in values):
        raise MeasurementError("rms values must be finite and non-negative")
    return math.sqrt(sum(v * v for v in values))
