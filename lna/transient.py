"""Amplitude and gain from transient waveforms."""

import math

import numpy as np

from .rf import MeasurementError


def last_cycles(time, value, frequency):
    """The samples of the whole cycles at the end of a record, checked."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 8:
        raise MeasurementError("waveform too short or of unequal lengths")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform has values that are not numbers")
    if frequency is None or not math.isfinite(frequency) or frequency <= 0:
        raise MeasurementError(f"frequency {frequency!r} is not positive")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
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
