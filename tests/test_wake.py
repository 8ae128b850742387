import math

import numpy as np
import pytest

from lna import wake
from lna.rf import MeasurementError

HIGH = 1.8
FORCE, RELEASE, WAKE, SLEEP, LOW_POWER, LOW_POWER_WAKE, END = (
    1.0005e-6, 1.8005e-6, 2.0005e-6, 5.0005e-6, 6.0005e-6, 6.1005e-6, 9.1e-6)


def pulse(t, edges):
    """A logic level that toggles at each edge, with 1 ns ramps centred on them."""
    level = np.zeros_like(t)
    for index, edge in enumerate(edges):
        step = np.clip((t - edge) / 1e-9 + 0.5, 0, 1) * HIGH
        level += step if index % 2 == 0 else -step
    return level


def rise(t, start, stop, final, tau):
    """Zero before start, an exponential approach to final until stop, zero after."""
    after = np.clip(t - start, 0, None)
    return np.where((t >= start) & (t < stop), final * (1 - np.exp(-after / tau)), 0.0)


def record(tau_core=90e-9, tau_vb=40e-9, tau_vcas=140e-9, offs=(0.2e-6, 0.5e-6, 0.3e-6)):
    """Vectors of a bias-only run with known time constants and off currents."""
    t = np.arange(0, END + 0.5e-9, 1e-9)
    core = rise(t, WAKE, SLEEP, 2.5e-3, tau_core) + rise(t, LOW_POWER_WAKE, 1, 1.25e-3, tau_core)
    vb = rise(t, WAKE, SLEEP, 0.8, tau_vb) + rise(t, LOW_POWER_WAKE, 1, 0.74, tau_vb)
    vcas = rise(t, WAKE, SLEEP, 1.36, tau_vcas) + rise(t, LOW_POWER_WAKE, 1, 1.36, tau_vcas)
    off = np.where(t < FORCE, offs[0], np.where(t < RELEASE, offs[1], 0.0))
    off = np.where(t >= RELEASE, core, off)
    decay = 2.5e-3 * np.exp(-np.clip(t - SLEEP, 0, None) / 40e-9) + offs[2]
    off = np.where((t >= SLEEP) & (t < LOW_POWER_WAKE), decay, off)
    test = np.where((t >= FORCE) & (t < RELEASE), -0.5e-9, 3e-9)
    power = rise(t, WAKE, SLEEP, 4.8e-3, tau_core) + rise(t, LOW_POWER_WAKE, 1, 2.4e-3, tau_core)
    return {"time": t, "off_current": off, "test_pin": test, "i(core_current)": core,
            "supply_power": power, "v(en_pin)": pulse(t, (WAKE, SLEEP, LOW_POWER_WAKE)),
            "v(low_power_pin)": pulse(t, (LOW_POWER,)),
            "v(tester_level)": pulse(t, (FORCE, RELEASE)), "v(vb)": vb, "v(vcas)": vcas,
            "v(g1)": vb}


def test_timeline_finds_every_edge():
    edges = wake.timeline(record())
    assert edges["force"] == pytest.approx(FORCE, abs=1e-12)
    assert edges["release"] == pytest.approx(RELEASE, abs=1e-12)
    assert edges["wake"] == pytest.approx(WAKE, abs=1e-12)
    assert edges["sleep"] == pytest.approx(SLEEP, abs=1e-12)
    assert edges["low_power"] == pytest.approx(LOW_POWER, abs=1e-12)
    assert edges["low_power_wake"] == pytest.approx(LOW_POWER_WAKE, abs=1e-12)


def test_wake_up_is_the_slowest_of_core_vb_and_vcas():
    figures, _ = wake.bias_figures(record())
    # VCAS within 1 % after 140 ns ln 100, the core within 2 % after 90 ns ln 50
    assert figures["wake_vcas_us"] == pytest.approx(0.140 * math.log(100), rel=5e-3)
    assert figures["wake_core_us"] == pytest.approx(0.090 * math.log(50), rel=5e-3)
    assert figures["wake_up_us"] == pytest.approx(0.140 * math.log(100), rel=5e-3)


def test_wake_up_follows_the_core_when_it_is_slowest():
    figures, hold = wake.bias_figures(record(tau_core=300e-9, tau_vcas=60e-9))
    assert figures["wake_up_us"] == pytest.approx(0.300 * math.log(50), rel=5e-3)
    assert figures["wake_core_error_pct"] == pytest.approx(2.0, rel=1e-2)
    # the bias to hold is that of the wake-up time, not the settled one
    assert hold["wake"][2] == pytest.approx(0.98 * 2.5e-3, rel=1e-4)
    assert hold["settled"][2] == pytest.approx(2.5e-3, rel=1e-4)


def test_off_current_is_the_worst_window_in_either_order():
    figures, _ = wake.bias_figures(record(offs=(0.2e-6, 0.5e-6, 0.3e-6)))
    assert figures["off_current_ua"] == pytest.approx(0.5, rel=1e-6)
    assert figures["off_0v_ua"] == pytest.approx(0.2, rel=1e-6)
    figures, _ = wake.bias_figures(record(offs=(0.5e-6, 0.2e-6, 0.7e-6)))
    assert figures["off_current_ua"] == pytest.approx(0.7, rel=1e-5)


def test_sleep_leakage_and_low_power():
    figures, _ = wake.bias_figures(record())
    # 2.5 mA falling with 40 ns on 0.3 uA is within 1 uA after 40 ns ln(2500 / 0.7)
    assert figures["sleep_us"] == pytest.approx(0.040 * math.log(2500 / 0.7), rel=5e-3)
    assert figures["test_leak_0v_na"] == pytest.approx(3.0, rel=1e-6)
    assert figures["test_leak_vdda_na"] == pytest.approx(-0.5, rel=1e-6)
    assert figures["lp_supply_mw"] == pytest.approx(2.4, rel=1e-6)
    assert figures["supply_mw"] == pytest.approx(4.8, rel=1e-6)
    assert figures["lp_core_ma"] == pytest.approx(1.25, rel=1e-6)
    assert figures["settled_core_ma"] == pytest.approx(2.5, rel=1e-6)


@pytest.mark.parametrize("fault", ["missing", "one_wake", "unsettled", "garbled"])
def test_bad_record_fails(fault):
    vectors = record()
    if fault == "missing":
        del vectors["v(vcas)"]
    elif fault == "one_wake":
        vectors["v(en_pin)"] = pulse(vectors["time"], (WAKE, SLEEP))
    elif fault == "unsettled":
        vectors = record(tau_vcas=2e-6)
    else:
        vectors["off_current"] = vectors["off_current"][:-5]
    with pytest.raises(MeasurementError):
        wake.bias_figures(vectors)


def test_held_top_holds_g1_and_vcas(tmp_path):
    path = wake.held_top(tmp_path / "held.spice")
    text = path.read_text()
    assert text.index("lhold_g1 hold_g1 g1 1") < text.lower().index(".ends lna_top")
    assert "vhold_vcas hold_vcas VSS dc 0" in text


def test_held_top_of_a_garbled_top_level_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("* top\n.subckt lna_top A B\nr1 A B 1k\n")
    with pytest.raises(MeasurementError):
        wake.held_top(tmp_path / "held.spice", top)
