"""Output model of nukta-rail, fitted from block testbenches at one corner."""

import math
from dataclasses import dataclass

import numpy as np

from nukta_rail import trim

T_REF = 27.0           # C, reference of every temperature fit
READ_SUPPLY = 1.8      # V, supply at which a part is trimmed
DEGREE = 6             # temperature fits of the sweeps taken every few degrees
AMP_DEGREE = 3         # temperature fits of the amplifier grid
PASS_WINDOW = (14e-6, 85e-6)   # A, no-load pass currents that the fits cover
I_REF = 35e-6                  # A, pass current at which vg and the offset are stated
SWEEP_RESIDUAL = 50e-6         # V or relative, largest misfit accepted from a sweep fit
# Leakage of the tree switches bends R1 and the taps slightly off a quadratic at 125 C.
DIVIDER_RESIDUAL = 2e-4        # relative
ITERATIONS = 6


class ModelError(ValueError):
    pass


# BLOCK RESULTS

@dataclass
class CoreSweep:
    """ref_core with its loads, at one supply, amplifier off balance.

    sink_on and sink_off are the DAC leg currents with every bit on and off, at
    force_low. sink_high is the total at code 31 with the DAC output at force_high.
    comp is the current line_comp sources into fb_force at force_low, in the mode of
    the run (its off current with lcen low).
    """
    supply: float
    temperature: np.ndarray
    vctat: np.ndarray
    sink_fixed: np.ndarray
    sink_on: np.ndarray      # (5, N), bit 0 first
    sink_off: np.ndarray     # (5, N)
    sink_high: np.ndarray
    force_low: float
    force_high: float
    comp: np.ndarray


@dataclass
class AmpPoint:
    """One fine sweep of the amplifier input at one temperature, vg loaded by pass_dev."""
    temperature: float
    fb: np.ndarray
    vg: np.ndarray
    ipass: np.ndarray


@dataclass
class DividerSweep:
    temperature: np.ndarray
    vout: np.ndarray
    taps: np.ndarray         # (32, N), tap 0 is fb_force
    i_r2: np.ndarray
    isink: np.ndarray


# PARAMETERS

@dataclass
class SupplyParameters:
    """Terms that depend on the supply, as polynomials in T - 27 C (highest power first)."""
    supply: float
    vctat: np.ndarray
    sink_fixed: np.ndarray
    sink_on: tuple
    sink_off: tuple
    sink_slope: np.ndarray   # 1/V, relative change of Isink per volt on fb_force
    force_ref: float         # V, fb_force at which the leg currents hold
    comp: np.ndarray         # A, line_comp's current into fb_force
    vg_ref: np.ndarray       # V, gate voltage of pass_dev at i_ref
    vg_log_slope: np.ndarray  # V per unit of ln(pass current)
    i_ref: float
    offset: np.ndarray       # V, amplifier input offset at vg_ref
    inverse_gain: np.ndarray  # input change per volt of vg


@dataclass
class Parameters:
    supplies: tuple          # SupplyParameters, by rising supply
    r1: float                # ohm at 27 C
    r1_tc1: float
    r1_tc2: float
    r2: float
    r2_tc1: float
    r2_tc2: float
    k: tuple                 # tap fraction at 27 C, by dtrim code
    k_tc1: tuple             # 1/K, by dtrim code
    k_tc2: tuple             # 1/K^2, by dtrim code


# FITTING

def _array(values, what, length=None):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{what}: empty or not finite")
    if length is not None and values.shape[-1] != length:
        raise ModelError(f"{what}: {values.shape[-1]} points, expected {length}")
    return values


def _temperatures(values, what):
    values = _array(values, what)
    if values.ndim != 1 or values.size < DEGREE + 2 or np.any(np.diff(values) <= 0):
        raise ModelError(f"{what}: needs rising temperatures, at least {DEGREE + 2}")
    return values


def polyfit(temperature, values, degree, what, scale=None, limit=SWEEP_RESIDUAL):
    """Polynomial in T - 27 C; refuses a fit whose misfit exceeds the limit (relative when scale is given)."""
    x = np.asarray(temperature, dtype=float) - T_REF
    coefficients = np.polyfit(x, values, degree)
    misfit = np.max(np.abs(np.polyval(coefficients, x) - values))
    if scale is not None:
        misfit /= scale
    if misfit > limit:
        raise ModelError(f"{what}: fit misses the sweep by {misfit:.3g}")
    return coefficients


def fit_core(sweep):
    t = _temperatures(sweep.temperature, "core temperatures")
    n = t.size
    vctat = _array(sweep.vctat, "vctat", n)
    fixed = _array(sweep.sink_fixed, "fixed leg", n)
    on = _array(sweep.sink_on, "legs on", n)
    off = _array(sweep.sink_off, "legs off", n)
    high = _array(sweep.sink_high, "code 31 at the high force voltage", n)
    comp = _array(sweep.comp, "compensation current", n)
    if on.shape != (5, n) or off.shape != (5, n):
        raise ModelError("DAC legs need five rows")
    if np.any(fixed <= 0) or np.any(on <= 0):
        raise ModelError("DAC leg currents must be positive sinks")
    if np.any(comp < -1e-9):
        raise ModelError("line_comp must source current into fb_force")
    if not sweep.force_high > sweep.force_low:
        raise ModelError("force_high must lie above force_low")
    scale = float(np.mean(fixed))
    total = fixed + on.sum(axis=0)
    slope = (high / total - 1) / (sweep.force_high - sweep.force_low)
    return dict(
        supply=float(sweep.supply),
        vctat=polyfit(t, vctat, DEGREE, "vctat"),
        sink_fixed=polyfit(t, fixed, DEGREE, "fixed leg", scale),
        sink_on=tuple(polyfit(t, leg, DEGREE, f"leg {bit} on", scale) for bit, leg in enumerate(on)),
        sink_off=tuple(polyfit(t, leg, DEGREE, f"leg {bit} off", scale) for bit, leg in enumerate(off)),
        sink_slope=polyfit(t, slope, DEGREE, "DAC output conductance", 1.0),
        force_ref=float(sweep.force_low),
        comp=polyfit(t, comp, DEGREE, "compensation current", scale),
    )


def fit_amp_point(point, vctat_coefficients, i_ref):
    """Pass device and amplifier terms at one temperature from a fine input sweep."""
    fb = _array(point.fb, "amplifier input")
    vg = _array(point.vg, "vg", fb.size)
    ipass = _array(point.ipass, "pass current", fb.size)
    low, high = PASS_WINDOW
    keep = (ipass >= low) & (ipass <= high)
    if np.count_nonzero(keep) < 4:
        raise ModelError(f"amplifier sweep at {point.temperature} C has fewer than 4 points "
                         f"between {low * 1e6:.0f} and {high * 1e6:.0f} uA")
    if ipass[keep].max() < i_ref or ipass[keep].min() > i_ref:
        raise ModelError(f"amplifier sweep at {point.temperature} C does not reach {i_ref * 1e6:.0f} uA")
    log_slope, vg_ref = np.polyfit(np.log(ipass[keep] / i_ref), vg[keep], 1)
    inverse_gain, intercept = np.polyfit(vg[keep], fb[keep], 1)
    if log_slope >= 0:
        raise ModelError(f"pass current rises with vg at {point.temperature} C")
    if inverse_gain <= 0:
        raise ModelError(f"amplifier output falls with its non-inverting input at {point.temperature} C")
    offset = intercept + inverse_gain * vg_ref - np.polyval(vctat_coefficients, point.temperature - T_REF)
    return vg_ref, log_slope, offset, inverse_gain


def fit_supply(sweep, points, i_ref=I_REF):
    core = fit_core(sweep)
    if len(points) < AMP_DEGREE + 2:
        raise ModelError(f"amplifier needs at least {AMP_DEGREE + 2} temperatures")
    temperature = np.array([p.temperature for p in points], dtype=float)
    if np.any(np.diff(temperature) <= 0):
        raise ModelError("amplifier temperatures must rise")
    terms = np.array([fit_amp_point(p, core["vctat"], i_ref) for p in points])
    x = temperature - T_REF
    return SupplyParameters(
        **core,
        vg_ref=np.polyfit(x, terms[:, 0], AMP_DEGREE),
        vg_log_slope=np.polyfit(x, terms[:, 1], AMP_DEGREE),
        i_ref=i_ref,
        offset=np.polyfit(x, terms[:, 2], AMP_DEGREE),
        inverse_gain=np.polyfit(x, terms[:, 3], AMP_DEGREE),
    )


def fit_divider(sweep):
    t = _temperatures(sweep.temperature, "divider temperatures")
    n = t.size
    vout = _array(sweep.vout, "divider vout", n)
    taps = _array(sweep.taps, "taps", n)
    i_r2 = _array(sweep.i_r2, "R2 current", n)
    isink = _array(sweep.isink, "divider sink", n)
    if taps.shape != (32, n):
        raise ModelError("divider needs 32 tap rows, fb_force first")
    force = taps[0]
    if np.any(i_r2 <= isink) or np.any(force <= 0) or np.any(vout <= force):
        raise ModelError("divider currents or voltages out of order")
    r2 = (vout - force) / i_r2
    r1 = force / (i_r2 - isink)
    ratio = taps / force
    if np.any(np.diff(ratio, axis=0) >= 0):
        raise ModelError("tap fractions must fall with the code")

    def second_order(values, what):
        c2, c1, c0 = polyfit(t, values, 2, what, float(np.mean(values)), DIVIDER_RESIDUAL)
        return c0, c1 / c0, c2 / c0

    r1_27, r1_tc1, r1_tc2 = second_order(r1, "R1")
    r2_27, r2_tc1, r2_tc2 = second_order(r2, "R2")
    k, k_tc1, k_tc2 = zip(*(second_order(ratio[code], f"k of code {code}") for code in range(32)))
    return dict(r1=r1_27, r1_tc1=r1_tc1, r1_tc2=r1_tc2, r2=r2_27, r2_tc1=r2_tc1, r2_tc2=r2_tc2,
                k=k, k_tc1=k_tc1, k_tc2=k_tc2)


def fit(core_sweeps, amp_points, divider_sweep):
    """Parameters from the block results: core sweeps and amplifier points by supply, one divider sweep."""
    if not core_sweeps or len(core_sweeps) != len(amp_points):
        raise ModelError("each supply needs a core sweep and amplifier points")
    supplies = sorted((fit_supply(s, p) for s, p in zip(core_sweeps, amp_points)), key=lambda s: s.supply)
    if any(b.supply - a.supply < 1e-3 for a, b in zip(supplies, supplies[1:])):
        raise ModelError("two block runs at one supply")
    return Parameters(supplies=tuple(supplies), **fit_divider(divider_sweep))


# EQUATIONS

def _bits(ptrim):
    ptrim = trim.check_code(ptrim)
    return [(ptrim >> bit) & 1 for bit in range(5)]


class Model:
    def __init__(self, parameters):
        self.p = parameters

    def _supply(self, vdd, name, temperature, *extra):
        """A supply term at vdd, linear between the block runs (the line term)."""
        supplies = self.p.supplies
        values = [getattr(self, name)(s, temperature, *extra) for s in supplies]
        levels = [s.supply for s in supplies]
        if vdd < levels[0] - 1e-6 or vdd > levels[-1] + 1e-6:
            raise ModelError(f"supply {vdd} V outside the block runs {levels}")
        if len(levels) == 1:
            return values[0]
        upper = min(max(int(np.searchsorted(levels, vdd)), 1), len(levels) - 1)
        weight = (vdd - levels[upper - 1]) / (levels[upper] - levels[upper - 1])
        return values[upper - 1] + weight * (values[upper] - values[upper - 1])

    # blocks
    @staticmethod
    def _vctat(s, temperature):
        return np.polyval(s.vctat, temperature - T_REF)

    @staticmethod
    def _sink(s, temperature, ptrim, force):
        x = temperature - T_REF
        legs = np.polyval(s.sink_fixed, x)
        for bit, on in enumerate(_bits(ptrim)):
            legs += np.polyval(s.sink_on[bit] if on else s.sink_off[bit], x)
        legs = legs * (1 + np.polyval(s.sink_slope, x) * (force - s.force_ref))
        return legs - np.polyval(s.comp, x)

    @staticmethod
    def _vfb(s, temperature, ipass):
        x = temperature - T_REF
        vg = np.polyval(s.vg_ref, x) + np.polyval(s.vg_log_slope, x) * np.log(ipass / s.i_ref)
        vos = np.polyval(s.offset, x) + np.polyval(s.inverse_gain, x) * (vg - np.polyval(s.vg_ref, x))
        return np.polyval(s.vctat, x) + vos

    def vctat(self, temperature, vdd):
        return self._supply(vdd, "_vctat", temperature)

    def isink(self, temperature, vdd, ptrim, force):
        return self._supply(vdd, "_sink", temperature, ptrim, force)

    def vfb(self, temperature, vdd, ipass):
        return self._supply(vdd, "_vfb", temperature, ipass)

    def r1(self, temperature):
        x = temperature - T_REF
        return self.p.r1 * (1 + self.p.r1_tc1 * x + self.p.r1_tc2 * x * x)

    def r2(self, temperature):
        x = temperature - T_REF
        return self.p.r2 * (1 + self.p.r2_tc1 * x + self.p.r2_tc2 * x * x)

    def k(self, temperature, dtrim):
        dtrim = trim.check_code(dtrim)
        x = temperature - T_REF
        return self.p.k[dtrim] * (1 + self.p.k_tc1[dtrim] * x + self.p.k_tc2[dtrim] * x * x)

    # loop
    def operating_point(self, temperature, vdd, dtrim, ptrim):
        """Vfb, Isink and the no-load pass current, solved by fixed-point steps (the couplings are weak)."""
        r1, k = self.r1(temperature), self.k(temperature, dtrim)
        vfb = self.vctat(temperature, vdd)
        for _ in range(ITERATIONS):
            force = vfb / k
            isink = self.isink(temperature, vdd, ptrim, force)
            ipass = force / r1 + isink
            vfb = self.vfb(temperature, vdd, ipass)
        force = vfb / k
        return vfb, self.isink(temperature, vdd, ptrim, force), force / r1 + self.isink(temperature, vdd, ptrim, force)

    def vout(self, temperature, vdd, dtrim, ptrim):
        vfb, isink, _ = self.operating_point(temperature, vdd, dtrim, ptrim)
        r1, r2 = self.r1(temperature), self.r2(temperature)
        return (1 + r2 / r1) * vfb / self.k(temperature, dtrim) + r2 * isink

    def read(self, temperature, dtrim, ptrim):
        return float(self.vout(temperature, READ_SUPPLY, dtrim, ptrim))

    # noise
    def noise_gains(self, temperature, dtrim):
        """Gain from each block's output to vout: voltage at the amplifier input, or current into fb_force."""
        r1, r2 = self.r1(temperature), self.r2(temperature)
        voltage = (1 + r2 / r1) / self.k(temperature, dtrim)
        return {"ctat_gen": voltage, "error_amp": voltage, "divider": voltage, "ptat_dac": r2,
                "line_comp": r2}


def output_noise(gains, sources):
    """Quadrature sum of block noise (Vrms or Arms in one band) times its gain to vout."""
    if set(gains) != set(sources):
        raise ModelError(f"noise sources {sorted(sources)} do not match the blocks {sorted(gains)}")
    total = 0.0
    for name, value in sources.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise ModelError(f"noise of {name} is {value!r}")
        total += (gains[name] * value) ** 2
    return math.sqrt(total)


# TRIMMED SWEEP

def box(values, target=trim.TARGET, span=165.0):
    """Largest error in percent and the box temperature coefficient in ppm/C."""
    values = np.asarray(values, dtype=float)
    error = np.abs(values - target).max() / target * 100
    tc = (values.max() - values.min()) / (target * span) * 1e6
    return float(error), float(tc)
