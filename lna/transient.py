"""Amplitude and gain from transient waveforms."""

import math

import numpy as np

from .rf import MeasurementError


def waveform(time, value, least=8):
    """Time and value as arrays, checked: equal lengths, numbers, time rising."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < least:
        raise MeasurementError("waveform too short or of unequal lengths")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform has values that are not numbers")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def last_cycles(time, value, frequency):
    """The samples of the whole cycles at the end of a record, checked."""
    time, value = waveform(time, value)
    if frequency is None or not math.isfinite(frequency) or frequency <= 0:
        raise MeasurementError(f"frequency {frequency!r} is not positive")
    whole = math.floor((time[-1] - time[0]) * frequency * (1 + 1e-9))
    if whole < 1:
        raise MeasurementError("record shorter than one cycle")
    # keep one sample before the window, so that interpolation reaches its start
    first = max(int(np.searchsorted(time, time[-1] - whole / frequency)) - 1, 0)
    return time[first:], value[first:], whole


def sine_amplitude(time, value, frequency):
    """Amplitude (half the peak-to-peak) of the component at frequency.

    A least-squares fit of a sine, a cosine, an offset and a slope over whole
    cycles at the end of the record, so that an offset or a slow drift does
    not count.
    """
    t, v, _ = last_cycles(time, value, frequency)
    phase = 2 * math.pi * frequency * t
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(t), t - t[0]])
    weights = np.gradient(t)
    solution, *_ = np.linalg.lstsq(basis * weights[:, None] ** 0.5,
                                   v * weights ** 0.5, rcond=None)
    return float(math.hypot(solution[0], solution[1]))


def cycle_average(time, value, frequency):
    """Mean over the whole cycles at the end of the record."""
    t, v, whole = last_cycles(time, value, frequency)
    grid = np.linspace(t[-1] - whole / frequency, t[-1], 64 * whole + 1)
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (grid[-1] - grid[0]))


def gain_db(out_amplitude, emf_amplitude):
    """Transducer gain into a matched load: output amplitude over half the source EMF."""
    if out_amplitude <= 0 or emf_amplitude <= 0:
        raise MeasurementError("amplitudes must be positive")
    return 20 * math.log10(out_amplitude / (emf_amplitude / 2))


def emf_amplitude(p_dbm, rs=50.0):
    """Source EMF amplitude that delivers p_dbm into a matched load."""
    power = 1e-3 * 10 ** (p_dbm / 10)
    return 2 * math.sqrt(2 * rs * power)


def window(time, value, start, stop):
    """The samples from start to stop, with both ends interpolated."""
    time, value = waveform(time, value, least=2)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasurementError(f"window {start!r} to {stop!r} is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record "
                               f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return t, v


def window_average(time, value, start, stop):
    """Time average from start to stop."""
    t, v = window(time, value, start, stop)
    return float(np.trapezoid(v, t) / (stop - start))


def edges(time, value, threshold):
    """Times at which a waveform crosses threshold upwards and downwards, interpolated."""
    time, value = waveform(time, value, least=2)
    if not math.isfinite(threshold):
        raise MeasurementError(f"threshold {threshold!r} is not a number")
    above = value > threshold
    rising, falling = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        crossing = float(t0 + (threshold - v0) / (v1 - v0) * (t1 - t0))
        (rising if above[index + 1] else falling).append(crossing)
    return rising, falling


def settle_time(time, value, start, stop, target, tolerance):
    """Time after start from which the value stays within tolerance of target until stop.

    The last excursion is interpolated to where it crosses into the band. A
    record that ends outside the band, or a band that is not positive, is an
    error.
    """
    if not (math.isfinite(target) and math.isfinite(tolerance)) or tolerance <= 0:
        raise MeasurementError(f"band {target!r} +- {tolerance!r} is not a band")
    t, v = window(time, value, start, stop)
    deviation = v - target
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasurementError(f"still {deviation[-1]:.4g} from {target:.4g} at {stop:.4g} s, "
                               f"outside +-{tolerance:.4g}")
    edge = math.copysign(tolerance, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def worst(figures, key=abs):
    """The name and value of the largest figure by key (by magnitude unless given)."""
    if not figures:
        raise MeasurementError("no figures to choose from")
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{name} is {value!r}")
    name = max(figures, key=lambda item: key(figures[item]))
    return name, figures[name]


def moving_average(time, value, width):
    """Average over the width centred on each sample, where the record allows it.

    Returns the times and averages of the samples at least half the width from
    either end of the record.
    """
    time, value = waveform(time, value, least=2)
    if not math.isfinite(width) or width <= 0:
        raise MeasurementError(f"width {width!r} is not positive")
    inside = (time >= time[0] + width / 2) & (time <= time[-1] - width / 2)
    if not np.any(inside):
        raise MeasurementError(f"record shorter than the width {width:g} s")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    centre = time[inside]
    upper = np.interp(centre + width / 2, time, area)
    lower = np.interp(centre - width / 2, time, area)
    return centre, (upper - lower) / width
