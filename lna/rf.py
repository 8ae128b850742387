"""Small-signal figures: S-parameters, stability, input impedance and noise figure."""

from pathlib import Path

import numpy as np

from . import plan
from .plan import BAND, F0

BOLTZMANN = 1.380649e-23
T0 = 290.0
PLAN = plan.read()
SWEEP = (PLAN["f_start"], PLAN["f_stop"])
BELOW_BAND = 1.5e9


class MeasurementError(ValueError):
    """A figure that cannot be measured from the data given."""


def read_touchstone(path):
    """Read a two-port Touchstone file written by ngspice."""
    import skrf

    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasurementError(f"no Touchstone file {path}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: unreadable Touchstone ({error})") from None
    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, not 2")
    check_finite(network.s, str(path))
    return network


def check_finite(values, what):
    values = np.asarray(values)
    if values.size == 0:
        raise MeasurementError(f"{what}: no data")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what}: data that is not a number")


def network(frequency, s, z0=50.0):
    """A scikit-rf network from frequencies in Hz and an (N, 2, 2) S array."""
    import skrf

    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] != frequency.size:
        raise MeasurementError(f"S array of shape {s.shape} for {frequency.size} points")
    check_finite(frequency, "frequency")
    check_finite(s, "S-parameters")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def in_range(frequency, low, high):
    mask = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(mask):
        raise MeasurementError(f"no point between {low:g} and {high:g} Hz")
    return mask


def at_frequency(frequency, values, f):
    """Value at f, interpolated linearly; f must lie inside the sweep."""
    if not frequency[0] <= f <= frequency[-1]:
        raise MeasurementError(f"{f:g} Hz lies outside the sweep")
    return np.interp(f, frequency, values)


def gain_db(net, f0=F0):
    """S21 in dB at f0, interpolated linearly in dB."""
    return float(at_frequency(net.f, 20 * np.log10(np.abs(net.s[:, 1, 0])), f0))


def rollett(net):
    """Rollett K from scikit-rf's stability factor, and the mu factor, of a network.

    Where S12 S21 is zero (a unilateral two-port) K is infinite with the sign
    of its numerator, the limit of the formula. scikit-rf's stability factor
    gives +inf there whatever that sign, so a unilateral point with |S11| or
    |S22| above 1 would read as stable; those points take the signed limit.
    K is not a number only where its numerator vanishes too.
    """
    s = net.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.array(net.stability, dtype=float)
        numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
        unilateral = loop == 0
        k[unilateral] = numerator[unilateral] / 0.0
        mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + loop)
    return k, np.asarray(mu, dtype=float)


def check_defined(values, what):
    """Like check_finite, but an infinite limit, such as K of a unilateral point, is kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError(f"{what}: no data")
    if np.any(np.isnan(values)):
        raise MeasurementError(f"{what}: data that is not a number")


def input_impedance(s, z0=50.0):
    """Input impedance of the two-port with the output in z0."""
    s11 = s[:, 0, 0]
    return z0 * (1 + s11) / (1 - s11)


def peaks_above(values, floor):
    """How many local maxima of a sweep, inside it, lie above floor."""
    values = np.asarray(values, dtype=float)
    check_finite(values, "sweep")
    inner = values[1:-1]
    peaks = (inner > values[:-2]) & (inner >= values[2:]) & (inner > floor)
    return int(np.count_nonzero(peaks))


def figures(net, f0=F0, band=BAND, sweep=SWEEP, below=BELOW_BAND):
    """The amplifier's small-signal figures from a two-port network."""
    f = net.f
    s = net.s
    check_finite(s, "S-parameters")
    db = lambda x: 20 * np.log10(np.abs(x))
    in_band = in_range(f, *band)
    in_sweep = in_range(f, *sweep)
    if f[0] > sweep[0] * (1 + 1e-9) or f[-1] < sweep[1] * (1 - 1e-9):
        raise MeasurementError(f"sweep {f[0]:g} to {f[-1]:g} Hz does not cover "
                               f"{sweep[0]:g} to {sweep[1]:g} Hz")
    below_band = in_range(f, sweep[0], below)
    k, mu = rollett(net)
    check_defined(k[in_sweep], "Rollett K")
    check_defined(mu[in_sweep], "mu")
    zin = input_impedance(s, float(np.real(net.z0[0, 0])))
    return {
        "s21_db": float(at_frequency(f, db(s[:, 1, 0]), f0)),
        "s11_max_db": float(np.max(db(s[in_band, 0, 0]))),
        "s22_max_db": float(np.max(db(s[in_band, 1, 1]))),
        "s12_max_db": float(np.max(db(s[in_sweep, 0, 1]))),
        "s21_min_band_db": float(np.min(db(s[in_band, 1, 0]))),
        "s21_low_max_db": float(np.max(db(s[below_band, 1, 0]))),
        "s21_low_peaks": peaks_above(db(s[below_band, 1, 0]), 0.0),
        "k_min": float(np.min(k[in_sweep])),
        "mu_min": float(np.min(mu[in_sweep])),
        "s22_sweep_max": float(np.max(np.abs(s[in_sweep, 1, 1]))),
        "re_zin_min_ohm": float(np.min(np.real(zin[in_sweep]))),
        "re_zin_f0_ohm": float(at_frequency(f, np.real(zin), f0)),
    }


def noise_figure_db(inoise_spectrum, rs=50.0, source_temp=T0):
    """IEEE noise figure from ngspice's inoise_spectrum (V per root Hz).

    ngspice refers the output noise to the source's EMF, so the noise factor
    is that density squared over the source resistor's own, 4kTR, with the
    source at the standard 290 K.
    """
    density = np.asarray(inoise_spectrum, dtype=float)
    check_finite(density, "input noise")
    if np.any(density <= 0):
        raise MeasurementError("input noise density is not positive")
    if rs <= 0 or source_temp <= 0:
        raise MeasurementError("source resistance and temperature must be positive")
    factor = density ** 2 / (4 * BOLTZMANN * source_temp * rs)
    return 10 * np.log10(factor)


def source_dtemp(circuit_temp_c, source_temp_k=T0):
    """The dtemp that puts a source resistor at source_temp_k in a circuit at circuit_temp_c."""
    return source_temp_k - 273.15 - circuit_temp_c


def worst(values, kind):
    """Worst of a sweep: 'max' or 'min'; every value must be a number."""
    values = np.asarray(values, dtype=float)
    check_finite(values, "sweep")
    if kind == "max":
        return float(np.max(values))
    if kind == "min":
        return float(np.min(values))
    raise MeasurementError(f"unknown kind {kind!r}")


def transfer_peak(frequency, transfer, f0=F0):
    """Resonance of the cascode node from its measured current transfer.

    transfer is the current into M2's drain for 1 A into M1's drain, with
    M1's gate and source and M2's drain at AC ground. The resonance is the
    frequency of its largest magnitude, refined by a parabola through the
    largest sample and its neighbours; a peak on either end of the sweep is
    no resonance, since the true one may lie outside.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(transfer, dtype=complex))
    if frequency.ndim != 1 or frequency.size != magnitude.size:
        raise MeasurementError(f"{frequency.size} frequencies for {magnitude.size} transfer points")
    if frequency.size < 3:
        raise MeasurementError(f"{frequency.size} transfer points; a peak needs 3 or more")
    check_finite(frequency, "transfer frequency")
    check_finite(magnitude, "current transfer")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("transfer frequencies do not rise")
    index = int(np.argmax(magnitude))
    if index in (0, frequency.size - 1):
        raise MeasurementError(f"the current transfer peaks at the sweep's edge, "
                               f"{frequency[index] / 1e9:g} GHz: widen the sweep")

    # vertex of the parabola through the three samples around the largest
    x = frequency[index - 1:index + 2]
    y = magnitude[index - 1:index + 2]
    scale = x[2] - x[0]
    a, b, c = np.polyfit((x - x[1]) / scale, y, 2)
    offset = -b / (2 * a) if a < 0 else 0.0
    offset = float(np.clip(offset, (x[0] - x[1]) / scale, (x[2] - x[1]) / scale))
    return {"lm_resonance_ghz": (x[1] + offset * scale) / 1e9,
            "lm_transfer_peak": float(a * offset ** 2 + b * offset + c),
            "lm_transfer": float(at_frequency(frequency, magnitude, f0))}


def drain_impedance(frequency, voltage, f0=F0):
    """Magnitude of the impedance at M1's drain at f0, in ohm.

    voltage is M1's drain voltage in the cascode node's sweep, where 1 A is
    injected at that drain, so it reads as the impedance there.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(voltage, dtype=complex))
    if frequency.ndim != 1 or frequency.size != magnitude.size or frequency.size < 2:
        raise MeasurementError(f"{frequency.size} frequencies for {magnitude.size} drain voltages")
    check_finite(frequency, "drain frequency")
    check_finite(magnitude, "drain voltage")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("drain frequencies do not rise")
    return {"z_d1_ohm": float(at_frequency(frequency, magnitude, f0))}


def high_figures(net):
    """Stability above the K window: least mu and the largest |S11| and |S22|.

    Rollett K is left out here, because |S12 S21| falls below -160 dB and K
    turns ill-conditioned.
    """
    s = net.s
    check_finite(s, "S-parameters")
    _, mu = rollett(net)
    check_finite(mu, "mu")
    return {"mu_high_min": float(np.min(mu)),
            "s11_high_max": float(np.max(np.abs(s[:, 0, 0]))),
            "s22_high_max": float(np.max(np.abs(s[:, 1, 1])))}
