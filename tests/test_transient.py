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


def charging(tau, start=1e-6, stop=6e-6, final=2.5e-3, points=5001):
    """A current that is zero until start, then rises to final with time constant tau."""
    t = np.linspace(0, stop, points)
    rise = np.clip(t - start, 0, None)
    return t, final * (1 - np.exp(-rise / tau))


def test_settle_time_of_an_exponential():
    # within 2 % after tau ln 50
    t, i = charging(270e-9)
    settle = transient.settle_time(t, i, 1e-6, 6e-6, 2.5e-3, 0.02 * 2.5e-3)
    assert settle == pytest.approx(270e-9 * math.log(50), rel=2e-3)


def test_settle_time_follows_the_time_constant():
    t, slow = charging(540e-9)
    settle = transient.settle_time(t, slow, 1e-6, 6e-6, 2.5e-3, 0.05e-3)
    assert settle == pytest.approx(540e-9 * math.log(50), rel=2e-3)


def test_settle_time_of_a_decay_to_zero():
    # 2.5 mA falling with 40 ns is below 1 uA after 40 ns ln 2500
    t = np.linspace(0, 2e-6, 20001)
    i = np.where(t < 0.5e-6, 2.5e-3, 2.5e-3 * np.exp(-(t - 0.5e-6) / 40e-9))
    settle = transient.settle_time(t, i, 0.5e-6, 2e-6, 0.0, 1e-6)
    assert settle == pytest.approx(40e-9 * math.log(2500), rel=2e-3)


def test_settle_time_counts_the_last_excursion():
    # inside the band at 100 ns, out again from 300 to 400 ns, inside after 400 ns
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t < 100e-9, 0.0, 1.0)
    v = np.where((t > 300e-9) & (t < 400e-9), 1.5, v)
    settle = transient.settle_time(t, v, 0.0, 1e-6, 1.0, 0.01)
    assert settle == pytest.approx(400e-9, abs=1.5e-9)


def test_settle_time_inside_from_the_start_is_zero():
    t = np.linspace(0, 1e-6, 101)
    assert transient.settle_time(t, np.full_like(t, 1.0), 0.2e-6, 1e-6, 1.0, 0.01) == 0.0


@pytest.mark.parametrize("bad", ["never", "band", "window", "nan", "unequal"])
def test_bad_settling_input_fails(bad):
    t, i = charging(270e-9)
    start, stop, target, tolerance = 1e-6, 6e-6, 2.5e-3, 0.05e-3
    if bad == "never":
        target = 3e-3
    elif bad == "band":
        tolerance = -tolerance
    elif bad == "window":
        stop = 7e-6
    elif bad == "nan":
        i[100] = np.nan
    else:
        i = i[:-1]
    with pytest.raises(MeasurementError):
        transient.settle_time(t, i, start, stop, target, tolerance)


@pytest.mark.parametrize("levels, first, second", [
    ([0, 0, 1.8, 1.8, 0, 0], 2.0005e-6, 5.0005e-6),
    ([1.8, 1.8, 0, 0, 1.8, 1.8], 5.0005e-6, 2.0005e-6),
], ids=["pulse", "inverted pulse"])
def test_edges_of_a_pulse_in_either_sense(levels, first, second):
    t = np.linspace(0, 10e-6, 10001)
    v = np.interp(t, [0, 2e-6, 2.001e-6, 5e-6, 5.001e-6, 10e-6], levels)
    rising, falling = transient.edges(t, v, 0.9)
    assert rising == pytest.approx([first], abs=1e-12)
    assert falling == pytest.approx([second], abs=1e-12)


def test_edges_of_a_garbled_record_fail():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        transient.edges(t[::-1], t, 0.5e-6)
    with pytest.raises(MeasurementError):
        transient.edges(t, t, float("nan"))


def test_window_average_of_a_ramp():
    # a ramp from 0 to 1 V over 1 us averages 0.3 V from 200 to 400 ns
    t = np.linspace(0, 1e-6, 7)
    v = t / 1e-6
    assert transient.window_average(t, v, 0.2e-6, 0.4e-6) == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(0.5e-6, 0.4e-6), (-1e-9, 0.4e-6), (0.2e-6, 2e-6)])
def test_window_outside_the_record_fails(start, stop):
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        transient.window_average(t, t, start, stop)


@pytest.mark.parametrize("figures, expected", [
    ({"zero": 0.2e-6, "vdda": -0.5e-6}, ("vdda", -0.5e-6)),
    ({"vdda": -0.5e-6, "zero": 0.2e-6}, ("vdda", -0.5e-6)),
    ({"core": 0.4e-6, "vcas": 0.7e-6}, ("vcas", 0.7e-6)),
    ({"vcas": 0.7e-6, "core": 0.4e-6}, ("vcas", 0.7e-6)),
])
def test_worst_in_either_order(figures, expected):
    assert transient.worst(figures) == expected


@pytest.mark.parametrize("figures", [{}, {"core": float("nan"), "vb": 1.0}, {"vb": None}])
def test_worst_of_nothing_fails(figures):
    with pytest.raises(MeasurementError):
        transient.worst(figures)


def test_moving_average_of_a_ringing_step():
    # a 1 GHz ring on a level of 0.5 averages to 0.5 over whole periods
    t = np.linspace(0, 100e-9, 10001)
    v = 0.5 + 0.4 * np.sin(2 * math.pi * 1e9 * t)
    centre, average = transient.moving_average(t, v, 10e-9)
    assert centre[0] == pytest.approx(5e-9) and centre[-1] == pytest.approx(95e-9)
    assert np.max(np.abs(average - 0.5)) < 1e-4


def test_moving_average_keeps_a_ramp_in_place():
    # a centred average neither delays nor scales a ramp
    t = np.linspace(0, 100e-9, 1001)
    centre, average = transient.moving_average(t, 2e6 * t, 10e-9)
    assert average == pytest.approx(2e6 * centre, rel=1e-9)


@pytest.mark.parametrize("width", [0.0, -1e-9, float("nan"), 200e-9])
def test_moving_average_of_a_bad_width_fails(width):
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        transient.moving_average(t, t, width)
