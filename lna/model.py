"""Behavioural model of the amplifier: its equations and their fit."""

import math

import numpy as np

from . import transient
from .rf import MeasurementError

Z0 = 50.0
# The gain law bends, so it takes three codes. The third sits in the lower half of
# the span, where the exponent changes fastest, and away from the trimmed codes.
FIT_CODES = (0, 4, 15)
DAC_BASE = 0.70
DAC_STEP = 0.04
# LOW_POWER halves the core legs of the DAC at every code
LOW_POWER_SHARE = 0.5

# The tank inductance is held, because S21 and S22 leave the elements free along
# a line. At 8 nH the tank's own capacitance fell to nothing at the slow corners.
TANK_INDUCTANCE = 6e-9
# RFOUT's DC path for the operating point, far above the 50 ohm load
DC_PATH_OHM = 1e6

ONE_DB = 10 ** (-1 / 20)


class ModelError(MeasurementError):
    """A model parameter or figure that cannot be had from the data given."""


def finite(value, name):
    """A real number, or ModelError."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is {number}")
    return number


def finite_array(values, name, size=None, complex_values=False):
    try:
        array = np.asarray(values, dtype=complex if complex_values else float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds a value that is not a number") from None
    if array.ndim != 1 or array.size == 0:
        raise ModelError(f"{name} is empty or not a list")
    if size is not None and array.size != size:
        raise ModelError(f"{name} has {array.size} values, not {size}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not a number")
    return array


def positive(value, name):
    number = finite(value, name)
    if number <= 0:
        raise ModelError(f"{name} is {number:g}, not positive")
    return number


def current_ratio(code, low_power=False):
    """Bias current at a trim code over the nominal current, halved in low-power mode."""
    if low_power not in (False, True):
        raise ModelError(f"low_power is {low_power!r}, not a pin level")
    return (DAC_BASE + DAC_STEP * code) * (LOW_POWER_SHARE if low_power else 1.0)


def transconductance(gm_nom, gm_exp, gm_bend, code, low_power=False):
    """gm at a trim code: its exponent against the current is gm_exp at the nominal
    current and changes by gm_bend for each neper of current."""
    log_ratio = math.log(current_ratio(code, low_power))
    return gm_nom * math.exp(gm_exp * log_ratio + 0.5 * gm_bend * log_ratio ** 2)


def cubic_coefficient(a3_nom, a3_exp, code, low_power=False):
    """Input-referred cubic coefficient (1/V^2) at a trim code."""
    return a3_nom * current_ratio(code, low_power) ** a3_exp


def power_law(values, name):
    """Nominal value and exponent of a value that goes as (I/I_nom)^n through two codes."""
    if len(values) != 2:
        raise ModelError(f"{len(values)} codes for the {name} law, not 2")
    (low, v_low), (high, v_high) = sorted(values.items())
    if low == high:
        raise ModelError(f"the {name} law needs two different codes")
    v_low = positive(v_low, f"{name} at code {low}")
    v_high = positive(v_high, f"{name} at code {high}")
    exponent = math.log(v_high / v_low) / math.log(current_ratio(high) / current_ratio(low))
    nominal = v_low / current_ratio(low) ** exponent
    return finite(nominal, f"{name} at the nominal current"), finite(exponent, f"{name} exponent")


# Power levels

def emf_from_dbm(p_dbm, z0=Z0):
    """EMF amplitude of a source of z0 that makes p_dbm available."""
    return transient.emf_amplitude(finite(p_dbm, "level"), z0)


def dbm_from_emf(emf, z0=Z0):
    return 10 * math.log10(positive(emf, "EMF") ** 2 / (8 * z0) / 1e-3)


def dbm_from_amplitude(amplitude, z0=Z0):
    """Power of a sine of this amplitude in z0."""
    return 10 * math.log10(positive(amplitude, "amplitude") ** 2 / (2 * z0) / 1e-3)


# Small-signal equations

def tank_transimpedance(frequency, rt, lt, ct, c1, c2, rdc=DC_PATH_OHM, z0=Z0):
    """RFOUT voltage over the current drawn from the tank, with z0 on RFOUT."""
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    y_out = 1 / z0 + 1 / rdc + 1j * w * c2
    z_c1 = 1 / (1j * w * c1)
    y_tap = 1 / (z_c1 + 1 / y_out)
    y_tank = 1 / rt + 1 / (1j * w * lt) + 1j * w * ct + y_tap
    divider = (1 / y_out) / (z_c1 + 1 / y_out)
    return divider / y_tank


def s21(frequency, parameters, code, z0=Z0, low_power=False):
    """S21 of the model at a trim code, between ports of z0."""
    p = parameters
    gm = transconductance(p["gm_nom"], p["gm_exp"], p["gm_bend"], code, low_power)
    z_t = tank_transimpedance(frequency, p["rt"], p["lt"], p["ct"], p["c1"], p["c2"],
                              p.get("rdc", DC_PATH_OHM), z0)
    return -2 * gm * p["rin"] / (p["rin"] + z0) * z_t


# Fit of the small-signal part

def input_resistance(s11_values, z0=Z0):
    """Mean real part of the input impedance from S11 values at the carrier."""
    s11_values = finite_array(s11_values, "S11", complex_values=True)
    if np.any(np.abs(s11_values) >= 1):
        raise ModelError("S11 of magnitude 1 or more has no positive input resistance")
    r = float(np.mean(np.real(z0 * (1 + s11_values) / (1 - s11_values))))
    return positive(r, "input resistance")


def output_reflection(frequency, rt, lt, ct, c1, c2, rdc=DC_PATH_OHM, z0=Z0):
    """S22 of the model: the tap and tank seen from RFOUT."""
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    y_tank = 1 / rt + 1 / (1j * w * lt) + 1j * w * ct
    z_out = 1 / (1 / rdc + 1j * w * c2 + 1 / (1 / (1j * w * c1) + 1 / y_tank))
    return (z_out - z0) / (z_out + z0)


def fit_tank(frequency, magnitudes, f0, s22, lt=TANK_INDUCTANCE, rdc=DC_PATH_OHM, z0=Z0):
    """Tank and tap elements from |S21| around the band and S22 at the carrier.

    magnitudes maps each code to |S21| at the frequencies given. The shape
    over frequency is fitted in dB with one gain for each code, so that only
    the tank and tap set it; the gains are set again at the carrier later.
    |S21| leaves the elements free along one line. S22 at f0 (complex, one
    value) enters the residual beside it, but the fit does not hold S22: the
    elements may end on their bounds with the model's S22 far from the
    transistors' (near a short at the slow corners), so the model's output
    match is not to be used.
    Returns the elements and the worst misfit of |S21| in dB.
    """
    from scipy.optimize import least_squares

    frequency = finite_array(frequency, "frequency")
    if np.any(frequency <= 0):
        raise ModelError("frequencies must be positive")
    if frequency.size < 5:
        raise ModelError("too few frequencies to fit the tank")
    f0 = positive(f0, "carrier")
    s22 = complex(s22)
    if not (math.isfinite(s22.real) and math.isfinite(s22.imag)):
        raise ModelError(f"S22 {s22} is not a number")
    codes = sorted(magnitudes)
    if not codes:
        raise ModelError("no S21 to fit")
    measured = []
    for code in codes:
        values = finite_array(magnitudes[code], f"|S21| at code {code}", size=frequency.size)
        if np.any(values <= 0):
            raise ModelError(f"|S21| at code {code} is not positive everywhere")
        measured.append(20 * np.log10(values))
    measured = np.array(measured)

    # start from the resonance at the peak of |S21|
    peak = frequency[int(np.argmax(measured.mean(axis=0)))]
    c_total = 1 / ((2 * np.pi * peak) ** 2 * lt)

    # log bounds keep every element positive and the search away from overflow
    low = np.log([1.0, 1e-16, 1e-16, 1e-16])
    high = np.log([1e7, 1e-10, 1e-10, 1e-10])
    bounds = (np.concatenate([low, np.full(len(codes), -np.inf)]),
              np.concatenate([high, np.full(len(codes), np.inf)]))

    def residual(x):
        rt, ct, c1, c2 = np.exp(x[:4])
        shape = 20 * np.log10(np.abs(tank_transimpedance(frequency, rt, lt, ct, c1, c2, rdc, z0)))
        miss = complex(output_reflection(f0, rt, lt, ct, c1, c2, rdc, z0)) - s22
        return np.concatenate([(shape[None, :] + x[4:, None] - measured).ravel(),
                               [miss.real, miss.imag]])

    # try a few tap ratios and keep the best
    best = None
    for tap_share in (0.2, 0.4, 0.6):
        c1 = 2 * tap_share * c_total
        start = [1e3, (1 - tap_share) * c_total, c1, 2 * c1]
        gains = measured.max(axis=1) - 20 * np.log10(start[0] / 2)
        x0 = np.concatenate([np.clip(np.log(start), low, high), gains])
        result = least_squares(residual, x0, bounds=bounds, x_scale="jac", max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    rt, ct, c1, c2 = (float(v) for v in np.exp(best.x[:4]))
    tank = {"rt": rt, "lt": lt, "ct": ct, "c1": c1, "c2": c2, "rdc": rdc}
    for name, value in tank.items():
        positive(value, name)
    worst = float(np.max(np.abs(best.fun[:-2])))
    return tank, worst


def bent_power_law(values, name):
    """Nominal value, exponent at the nominal current and the exponent's change for each
    neper of current, of a value whose logarithm is a parabola in the logarithm of the
    current, through three codes."""
    if len(values) != 3:
        raise ModelError(f"{len(values)} codes for the {name} law, not 3")
    codes = sorted(values)
    if len(set(codes)) != 3:
        raise ModelError(f"the {name} law needs three different codes")
    x = np.log([current_ratio(code) for code in codes])
    y = np.log([positive(values[code], f"{name} at code {code}") for code in codes])
    half_bend, exponent, log_nominal = np.linalg.solve(np.vander(x, 3), y)
    return (finite(math.exp(log_nominal), f"{name} at the nominal current"),
            finite(exponent, f"{name} exponent"), finite(2 * half_bend, f"{name} bend"))


def fit_transconductance(s21_at_carrier, f0, tank, rin, z0=Z0):
    """gm_nom, gm_exp and gm_bend from |S21| at the carrier at three codes.

    s21_at_carrier maps three codes to |S21| at f0. gm at each code is set so
    that the model meets that value exactly, and the bent power law of
    transconductance() goes through all three.
    """
    z_t = abs(complex(tank_transimpedance(f0, tank["rt"], tank["lt"], tank["ct"], tank["c1"],
                                          tank["c2"], tank.get("rdc", DC_PATH_OHM), z0)))
    scale = 2 * positive(rin, "input resistance") / (rin + z0) * z_t
    gm = {code: positive(value, f"|S21| at code {code}") / scale
          for code, value in s21_at_carrier.items()}
    return bent_power_law(gm, "gm")


# Fit of compression and the detector

# Phase samples for the fundamental of the compression law; the law is smooth and
# periodic in phase, so a plain mean over one period converges fast.
PHASES = np.linspace(0, 2 * np.pi, 64, endpoint=False)


def compression_law(v, a3, knee):
    """Output of the transconductor's law for gm = 1: v / (1 + 4 a3 v^2 + knee a3^2 v^4)^(1/4).

    Its series is v - a3 v^3 - (knee - 10)/4 a3^2 v^5, so a3 alone sets the
    two-tone IM3 at small levels and knee sets how sharply the gain falls
    near the 1 dB point. It rises with v for every a3 and knee of 0 or more and
    stays bounded for knee above 0.
    """
    v = np.asarray(v, dtype=float)
    return v / (1 + 4 * a3 * v ** 2 + knee * a3 ** 2 * v ** 4) ** 0.25


def fundamental(amplitude, a3, knee):
    """Amplitude of the fundamental of the law's output for a sine of this amplitude."""
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    wave = amplitude[:, None] * np.cos(PHASES)[None, :]
    return 2 * np.mean(compression_law(wave, a3, knee) * np.cos(PHASES), axis=1)


def compression_knee(knee_nom, knee_slope, code, low_power=False):
    """Shape of the law at a trim code, linear in the bias current and never below 0."""
    return max(knee_nom + knee_slope * (current_ratio(code, low_power) - 1), 0.0)


def fit_saturation(emf_amplitudes, out_amplitudes, rin, z0=Z0):
    """a3 (1/V^2) and knee of the compression law from three or more CW levels at one code.

    The output amplitude is g times the law's fundamental at the amplitude
    across the model's input resistance, and g, a3 and knee are fitted to
    the levels in relative terms.
    """
    from scipy.optimize import least_squares

    emf = finite_array(emf_amplitudes, "EMF amplitudes")
    out = finite_array(out_amplitudes, "output amplitudes", size=emf.size)
    if emf.size < 3:
        raise ModelError("the compression law needs three levels or more")
    if np.any(emf <= 0) or np.any(out <= 0):
        raise ModelError("amplitudes must be positive")
    a_in = emf * positive(rin, "input resistance") / (rin + z0)
    if np.unique(a_in).size != a_in.size:
        raise ModelError("the levels must differ")

    # start from the cubic through the levels
    basis = np.column_stack([a_in, -a_in ** 3])
    (linear, cubic), *_ = np.linalg.lstsq(basis, out, rcond=None)
    if linear <= 0 or cubic <= 0:
        raise ModelError("the gain does not compress over the levels")

    def residual(x):
        return x[0] * fundamental(a_in, x[1], x[2]) / out - 1

    start = [linear, 4 / 3 * cubic / linear, 10.0]
    result = least_squares(residual, start, bounds=([0, 0, 0], [np.inf, np.inf, np.inf]),
                           x_scale="jac", max_nfev=2000)
    gain, a3, knee = (float(value) for value in result.x)
    if not result.success or a3 <= 0:
        raise ModelError(f"no compression law through the levels ({result.message})")
    return finite(a3, "a3"), finite(knee, "knee")


def fit_compression(levels, rin, z0=Z0):
    """The compression law's parameters from CW levels at two codes.

    levels maps each code to its (EMF amplitudes, output amplitudes). The law
    is fitted at each code; a3 = a3_nom * (I/I_nom)^a3_exp and
    knee = knee_nom + knee_slope * (I/I_nom - 1) pass through both.
    Returns a3_nom, a3_exp, knee_nom, knee_slope and each code's (a3, knee).
    """
    if len(levels) != 2:
        raise ModelError(f"{len(levels)} codes for the compression law, not 2")
    fitted = {code: fit_saturation(emf, out, rin, z0) for code, (emf, out) in levels.items()}
    a3_nom, a3_exp = power_law({code: a3 for code, (a3, _) in fitted.items()}, "a3")
    (low, (_, knee_low)), (high, (_, knee_high)) = sorted(fitted.items())
    slope = (knee_high - knee_low) / (current_ratio(high) - current_ratio(low))
    knee_nom = knee_low - slope * (current_ratio(low) - 1)
    return (a3_nom, a3_exp, finite(knee_nom, "knee at the nominal current"),
            finite(slope, "knee slope"), fitted)


def fit_square_law(rfout_amplitudes, test_steps):
    """Detector constant kdet (1/V): TEST rises by kdet times the mean of V(RFOUT)^2."""
    amplitude = finite_array(rfout_amplitudes, "RFOUT amplitudes")
    step = finite_array(test_steps, "TEST steps", size=amplitude.size)
    if np.any(amplitude <= 0):
        raise ModelError("RFOUT amplitudes must be positive")
    mean_square = amplitude ** 2 / 2
    kdet = float(np.sum(mean_square * step) / np.sum(mean_square ** 2))
    return finite(kdet, "kdet")


def fit_output(z_test, frequency):
    """Output resistance and capacitance of TEST from its impedance at one frequency."""
    z = complex(z_test)
    if not (math.isfinite(z.real) and math.isfinite(z.imag)) or z == 0:
        raise ModelError(f"TEST impedance {z} is not usable")
    y = 1 / z
    if y.real <= 0 or y.imag <= 0:
        raise ModelError(f"TEST admittance {y} is not a resistance with a capacitance")
    return 1 / y.real, y.imag / (2 * math.pi * positive(frequency, "probe frequency"))


# Figures of the model

def p1db_estimate(a3, knee, rin, z0=Z0):
    """Input P1dB (dBm) of the compression law, from its fundamental, to place the swept levels."""
    from scipy.optimize import brentq

    a3 = positive(a3, "a3")
    knee = finite(knee, "knee")
    def compression(a):
        return fundamental(a, a3, knee)[0] / a - ONE_DB

    top = 10 / math.sqrt(a3)
    if compression(top) > 0:
        raise ModelError(f"the law does not compress 1 dB (a3 {a3:g}, knee {knee:g})")
    a_in = brentq(compression, 1e-3 * top, top)
    return dbm_from_emf(a_in * (rin + z0) / positive(rin, "input resistance"), z0)


def compression_point(levels_dbm, gains_db, reference_db):
    """Input level where the gain first falls 1 dB below the reference, interpolated in dB."""
    levels = finite_array(levels_dbm, "levels")
    gains = finite_array(gains_db, "gains", size=levels.size)
    reference = finite(reference_db, "reference gain")
    if levels.size < 2:
        raise ModelError("need two or more levels with a gain each")
    order = np.argsort(levels)
    levels, compression = levels[order], gains[order] - reference
    if compression[0] <= -1:
        raise ModelError(f"already {-compression[0]:.2f} dB compressed at {levels[0]:g} dBm")
    below = np.nonzero(compression <= -1)[0]
    if below.size == 0:
        raise ModelError(f"not 1 dB compressed by {levels[-1]:g} dBm "
                         f"({-compression[-1]:.2f} dB)")
    i = int(below[0])
    share = (-1 - compression[i - 1]) / (compression[i] - compression[i - 1])
    return float(levels[i - 1] + share * (levels[i] - levels[i - 1]))


def p1db(levels_dbm, emf_amplitudes, out_amplitudes, reference_emf, reference_amplitude):
    """Input P1dB from a swept CW run, against the gain at a small reference level.

    The levels must rise.
    """
    levels = finite_array(levels_dbm, "levels")
    emf = finite_array(emf_amplitudes, "EMF amplitudes", size=levels.size)
    out = finite_array(out_amplitudes, "output amplitudes", size=levels.size)
    if levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise ModelError("the levels must be two or more and rise")
    if np.any(emf <= 0) or np.any(out <= 0):
        raise ModelError("amplitudes must be positive")
    reference = positive(reference_amplitude, "reference amplitude") / positive(
        reference_emf, "reference EMF")
    return compression_point(levels, 20 * np.log10(out / emf), 20 * math.log10(reference))


def iip3_side(p_tone_dbm, p_im3_out_dbm, gain_im3_db):
    """IIP3 from the source tone level and one IM3 product referred to the input."""
    p_tone = finite(p_tone_dbm, "tone level")
    p_im3_in = finite(p_im3_out_dbm, "IM3 power") - finite(gain_im3_db, "IM3 gain")
    if p_im3_in >= p_tone:
        raise ModelError("the IM3 product is not below the tone")
    return p_tone + (p_tone - p_im3_in) / 2


def iip3(p_tone_dbm, im3_amplitudes, im3_gains_db, z0=Z0):
    """Input IP3 (dBm) from the IM3 products of two equal tones; the lower of both sides.

    Each product is referred to the input by the small-signal gain at its own
    frequency and compared with the source's tone level.
    """
    amplitudes = finite_array(im3_amplitudes, "IM3 amplitudes")
    gains = finite_array(im3_gains_db, "IM3 gains", size=amplitudes.size)
    return float(min(iip3_side(p_tone_dbm, dbm_from_amplitude(a, z0), g)
                     for a, g in zip(amplitudes, gains)))
