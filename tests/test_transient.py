import math

import numpy as np
import pytest

from lna import transient
from lna.rf import MeasurementError

F = 2.44e9


def record(amplitude, offset=0.4, cycles=40, points_per_cycle=50, phase=0.3):
    t = np.arange(cycles * points_per_cycle + 1) / (F * points_per_cycle)
    return t, offset + amplitude * np.sin(2 * math.pi * F * t + phase)


def test_amplitude_is_half_the_peak_to_peak():
    t, v = record(0.3)
    assert transient.sine_amplitude(t, v, F) == pytest.approx(0.3, rel=1e-4)


def test_gain_against_known_emf():
    t, v = record(0.3)
    out = transient.sine_amplitude(t, v, F)
    # 0.3 V out of an EMF of 0.2 V amplitude (0.1 V across a matched input)
    assert transient.gain_db(out, 0.2) == pytest.approx(20 * math.log10(3), abs=1e-3)


def test_emf_for_minus_25_dbm():
    # -25 dBm into 50 ohm is 17.78 mV amplitude, so 35.57 mV of EMF
    assert transient.emf_amplitude(-25) == pytest.approx(0.035566, rel=1e-4)


def test_drift_does_not_count():
    t, v = record(0.1)
    v = v + 2e6 * t
    assert transient.sine_amplitude(t, v, F) == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("bad", ["nan", "short", "frequency", "backwards"])
def test_bad_waveform_fails(bad):
    t, v = record(0.1)
    frequency = F
    if bad == "nan":
        v[10] = np.nan
    elif bad == "short":
        t, v = t[:20], v[:20]
    elif bad == "frequency":
        frequency = float("nan")
    else:
        t = t[::-1]
    with pytest.raises(MeasurementError):
        transient.sine_amplitude(t, v, frequency)


def test_cycle_average_is_the_offset():
    t, v = record(0.2, offset=0.337)
    assert transient.cycle_average(t, v, F) == pytest.approx(0.337, abs=1e-6)


def test_cycle_average_over_uneven_samples():
    t = np.sort(np.random.default_rng(7).uniform(0, 20 / F, 4000))
    v = 0.5 + 0.1 * np.sin(2 * math.pi * F * t)
    assert transient.cycle_average(t, v, F) == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("bad", ["nan", "short", "unequal"])
def test_bad_average_input_fails(bad):
    t, v = record(0.1)
    if bad == "nan":
        v[5] = np.nan
    elif bad == "short":
        t, v = t[:30], v[:30]
    else:
        v = v[:-1]
    with pytest.raises(MeasurementError):
        transient.cycle_average(t, v, F)
