import math
import re
from pathlib import Path

import numpy as np
import pytest

from lna import model
from lna.model import ModelError

F0 = 2.44e9
FREQUENCY = np.linspace(2.04e9, 2.84e9, 81)
TRUE = {"rin": 45.0, "gm_nom": 0.06, "gm_exp": 0.4,
        "rt": 900.0, "lt": 8e-9,
        "ct": 1.3e-13, "c1": 5e-13, "c2": 1.2e-12, "rdc": 1e6}


def synthetic_sweeps(parameters=TRUE, codes=(0, 15)):
    magnitudes = {code: np.abs(model.s21(FREQUENCY, parameters, code)) for code in codes}
    s22 = complex(model.output_reflection(F0, parameters["rt"], parameters["lt"], parameters["ct"],
                                          parameters["c1"], parameters["c2"], parameters["rdc"]))
    return magnitudes, s22


def test_tank_and_gm_law_from_two_codes():
    magnitudes, s22 = synthetic_sweeps()
    tank, worst = model.fit_tank(FREQUENCY, magnitudes, F0, s22, lt=TRUE["lt"])
    assert worst < 1e-3
    for name in ("rt", "ct", "c1", "c2"):
        assert tank[name] == pytest.approx(TRUE[name], rel=1e-3)

    index = int(np.argmin(abs(FREQUENCY - F0)))
    gm_nom, gm_exp = model.fit_transconductance(
        {code: m[index] for code, m in magnitudes.items()}, F0, tank, TRUE["rin"])
    assert gm_exp == pytest.approx(0.4, rel=1e-3)
    assert gm_nom == pytest.approx(0.06, rel=1e-3)

    # a code between the two that the fit never saw
    fitted = {**TRUE, **tank, "gm_nom": gm_nom, "gm_exp": gm_exp}
    assert abs(model.s21(F0, fitted, 7)) == pytest.approx(abs(model.s21(F0, TRUE, 7)), rel=1e-4)


def test_gm_law_reads_codes_in_either_order():
    tank = {name: TRUE[name] for name in ("rt", "lt", "ct", "c1", "c2", "rdc")}
    high = abs(complex(model.s21(F0, TRUE, 15)))
    low = abs(complex(model.s21(F0, TRUE, 0)))
    for readings in ({0: low, 15: high}, {15: high, 0: low}):
        _, gm_exp = model.fit_transconductance(readings, F0, tank, TRUE["rin"])
        assert gm_exp == pytest.approx(0.4, rel=1e-9)


def test_gm_law_of_a_falling_gain_is_negative():
    tank = {name: TRUE[name] for name in ("rt", "lt", "ct", "c1", "c2", "rdc")}
    _, gm_exp = model.fit_transconductance({0: 2.0, 15: 1.0}, F0, tank, 50.0)
    assert gm_exp == pytest.approx(math.log(0.5) / math.log(1.3 / 0.7))


def test_power_law_through_the_dac_ratio():
    # 0.70 + 0.04 x code: code 15 carries 1.3/0.7 of code 0's current
    assert model.current_ratio(0) == pytest.approx(0.70)
    assert model.current_ratio(15) == pytest.approx(1.30)
    assert model.transconductance(0.05, 1.0, 15) == pytest.approx(0.065)


def test_input_resistance_from_s11():
    zin = np.array([40 + 5j, 46 - 3j])
    s11 = (zin - 50) / (zin + 50)
    assert model.input_resistance(s11) == pytest.approx(43.0)


LAW_LEVELS = (-34, -28, -21)


def law_levels(a3, knee, rin, gain=6.0, levels=LAW_LEVELS):
    """EMFs and output amplitudes of the compression law at CW levels."""
    emf = np.array([model.emf_from_dbm(p) for p in levels])
    a_in = emf * rin / (rin + 50)
    return emf, gain * model.fundamental(a_in, a3, knee)


def test_law_series_at_small_levels():
    print("model: the law's fundamental against its cubic term by hand")
    a3, knee, amplitude = 120.0, 40.0, 2e-3
    # fundamental of v - a3 v^3 is A (1 - 3/4 a3 A^2); the fifth-order term is 1e-6 of A here
    expected = amplitude * (1 - 0.75 * a3 * amplitude ** 2)
    assert model.fundamental(amplitude, a3, knee)[0] == pytest.approx(expected, rel=2e-5)
    assert model.fundamental(amplitude, 2 * a3, knee)[0] != pytest.approx(expected, rel=2e-5)
    # the law rises with the input and stays bounded
    v = np.linspace(0, 5, 501)
    out = model.compression_law(v, a3, knee)
    assert np.all(np.diff(out) > 0)
    assert out[-1] < (knee * a3 ** 2) ** -0.25


def test_law_fifth_order_term():
    # the series holds -(knee - 10)/4 a3^2 v^5: knee 10 leaves the cubic alone
    a3, v = 100.0, 5e-3
    cubic = v - a3 * v ** 3
    assert float(model.compression_law(v, a3, 10.0)) == pytest.approx(cubic, rel=1e-6)
    fifth = -(50.0 - 10) / 4 * a3 ** 2 * v ** 5
    assert float(model.compression_law(v, a3, 50.0)) == pytest.approx(cubic + fifth, rel=1e-6)


def test_known_law():
    print("model: a3 and knee fitted back from three levels")
    rin, a3, knee = 45.0, 120.0, 40.0
    emf, out = law_levels(a3, knee, rin)
    fitted = model.fit_saturation(emf, out, rin)
    assert fitted == pytest.approx((a3, knee), rel=1e-5)
    # the levels in another order give the same answer
    assert model.fit_saturation(emf[::-1], out[::-1], rin) == pytest.approx((a3, knee), rel=1e-5)
    # a softer knee
    emf, out = law_levels(300.0, 3.0, rin)
    assert model.fit_saturation(emf, out, rin) == pytest.approx((300.0, 3.0), rel=1e-4)


def test_compression_law_through_two_codes():
    print("model: a3 law and knee line through the trimmed code and code 15, read at code 9")
    rin = TRUE["rin"]
    a3 = {7: 110.0, 15: 240.0}
    knee = {7: 60.0, 15: 15.0}
    levels = {code: law_levels(a3[code], knee[code], rin) for code in (15, 7)}
    a3_nom, a3_exp, knee_nom, knee_slope, fitted = model.fit_compression(levels, rin)
    exponent = math.log(240 / 110) / math.log(1.3 / 0.98)
    assert a3_exp == pytest.approx(exponent, rel=1e-4)
    assert a3_nom == pytest.approx(110 / 0.98 ** exponent, rel=1e-4)
    assert knee_slope == pytest.approx(-45 / 0.32, rel=1e-4)
    assert model.cubic_coefficient(a3_nom, a3_exp, 7) == pytest.approx(110.0, rel=1e-4)
    assert model.compression_knee(knee_nom, knee_slope, 15) == pytest.approx(15.0, rel=1e-4)
    # code 9 lies a quarter of the way from 7 to 15
    assert model.compression_knee(knee_nom, knee_slope, 9) == pytest.approx(48.75, rel=1e-4)
    assert fitted[7] == pytest.approx((110.0, 60.0), rel=1e-4)

    # the codes swapped give a falling law, not the same one
    swapped = {15: levels[7], 7: levels[15]}
    assert model.fit_compression(swapped, rin)[1] == pytest.approx(-exponent, rel=1e-4)


def test_shape_never_below_zero():
    assert model.compression_knee(5.0, -100.0, 15) == 0.0


def test_compression_law_needs_two_compressing_codes():
    rin = TRUE["rin"]
    with pytest.raises(ModelError, match="not 2"):
        model.fit_compression({15: law_levels(100.0, 20.0, rin)}, rin)
    emf = np.array([0.02, 0.04, 0.1])
    with pytest.raises(ModelError, match="compress"):
        model.fit_compression({7: (emf, 3.0 * emf * (1 + emf ** 2)),
                               15: law_levels(100.0, 20.0, rin)}, rin)
    with pytest.raises(ModelError):
        model.fit_compression({7: law_levels(100.0, 20.0, rin),
                               15: ([0.02, 0.04, float("nan")], [0.1, 0.2, 0.3])}, rin)


def test_law_needs_three_distinct_levels():
    emf, out = law_levels(100.0, 20.0, 45.0)
    with pytest.raises(ModelError, match="three levels"):
        model.fit_saturation(emf[:2], out[:2], 45.0)
    with pytest.raises(ModelError, match="differ"):
        model.fit_saturation([emf[0], emf[0], emf[2]], out, 45.0)


def test_expanding_gain_has_no_law():
    emf = np.array([0.02, 0.04, 0.1])
    with pytest.raises(ModelError, match="compress"):
        model.fit_saturation(emf, 3.0 * emf * (1 + emf ** 2), 50.0)


def test_known_square_law():
    amplitude = np.array([0.06, 0.11])
    step = 2.5 * amplitude ** 2 / 2
    assert model.fit_square_law(amplitude, step) == pytest.approx(2.5)


def test_output_resistance_and_capacitance():
    w = 2 * math.pi * 1e6
    z = 1 / (1 / 2400 + 1j * w * 0.6e-12)
    r, c = model.fit_output(z, 1e6)
    assert r == pytest.approx(2400)
    assert c == pytest.approx(0.6e-12)


def compression_sweep(a3, rin, levels):
    """Output amplitudes of a plain cubic with unit gain, and their EMFs."""
    emf = np.array([model.emf_from_dbm(p) for p in levels])
    a_in = emf * rin / (rin + 50)
    return emf, a_in - 0.75 * a3 * a_in ** 3


def cubic_p1db(a3, rin):
    # by hand: A^2 = (1 - 10^(-1/20)) / (0.75 a3) across rin
    a_in = math.sqrt((1 - 10 ** (-0.05)) / (0.75 * a3))
    return model.dbm_from_emf(a_in * (rin + 50) / rin)


def test_p1db_of_a_known_cubic():
    rin, a3 = 45.0, 60.0
    expected = cubic_p1db(a3, rin)
    levels = np.arange(expected - 2, expected + 2.01, 0.2)
    emf, out = compression_sweep(a3, rin, levels)
    ref_emf, ref_out = compression_sweep(a3, rin, [-50])
    assert model.p1db(levels, emf, out, ref_emf[0], ref_out[0]) == pytest.approx(expected, abs=0.02)


def test_p1db_estimate_of_the_law():
    print("model: the law's P1dB against an independent integral")
    from scipy.integrate import quad
    from scipy.optimize import brentq

    rin, a3 = 45.0, 60.0
    # knee 4 makes the law v / sqrt(1 + 2 a3 v^2)
    def ratio(a):
        value, _ = quad(lambda t: a * math.cos(t) / math.sqrt(1 + 2 * a3 * (a * math.cos(t)) ** 2)
                        * math.cos(t), 0, 2 * math.pi)
        return value / math.pi / a
    a_in = brentq(lambda a: ratio(a) - 10 ** (-1 / 20), 1e-4, 1.0)
    expected = model.dbm_from_emf(a_in * (rin + 50) / rin)
    assert model.p1db_estimate(a3, 4.0, rin) == pytest.approx(expected, abs=0.01)
    # a stiffer knee compresses sooner, and a cubic sits within 1 dB of the law at knee 10
    assert model.p1db_estimate(a3, 40.0, rin) < model.p1db_estimate(a3, 4.0, rin)
    assert model.p1db_estimate(a3, 10.0, rin) == pytest.approx(cubic_p1db(a3, rin), abs=1.0)
    with pytest.raises(ModelError):
        model.p1db_estimate(float("nan"), 4.0, rin)
    with pytest.raises(ModelError):
        model.p1db_estimate(0.0, 4.0, rin)


def test_p1db_outside_the_sweep_fails():
    rin, a3 = 45.0, 60.0
    expected = cubic_p1db(a3, rin)
    ref_emf, ref_out = compression_sweep(a3, rin, [-50])
    below = np.arange(expected - 4, expected - 1.9, 0.2)
    with pytest.raises(ModelError, match="not 1 dB"):
        model.p1db(below, *compression_sweep(a3, rin, below), ref_emf[0], ref_out[0])
    above = np.arange(expected + 1, expected + 3, 0.2)
    with pytest.raises(ModelError, match="already"):
        model.p1db(above, *compression_sweep(a3, rin, above), ref_emf[0], ref_out[0])


def im3_amplitude(a3, rin, p_tone, gain_db):
    """Output IM3 amplitude of the cubic for two tones at p_tone each."""
    a_in = model.emf_from_dbm(p_tone) * rin / (rin + 50)
    emf_equivalent = 0.75 * a3 * a_in ** 3 * (rin + 50) / rin
    return 10 ** (gain_db / 20) * emf_equivalent / 2


def test_iip3_of_a_known_cubic():
    rin, a3, p_tone = 45.0, 60.0, -26.0
    expected = model.dbm_from_emf(math.sqrt(4 / (3 * a3)) * (rin + 50) / rin)
    gains = [15.2, 15.6]
    amplitudes = [im3_amplitude(a3, rin, p_tone, g) for g in gains]
    assert model.iip3(p_tone, amplitudes, gains) == pytest.approx(expected, abs=1e-9)


def test_iip3_takes_the_worse_side_in_either_order():
    rin, a3, p_tone = 45.0, 60.0, -26.0
    good = im3_amplitude(a3, rin, p_tone, 15.0)
    bad = 2 * good
    worse = model.iip3(p_tone, [bad], [15.0])
    assert worse < model.iip3(p_tone, [good], [15.0])
    assert model.iip3(p_tone, [good, bad], [15.0, 15.0]) == pytest.approx(worse)
    assert model.iip3(p_tone, [bad, good], [15.0, 15.0]) == pytest.approx(worse)


def test_levels_and_amplitudes():
    # -25 dBm into 50 ohm: 17.78 mV amplitude, 35.57 mV of EMF
    assert model.emf_from_dbm(-25) == pytest.approx(0.035566, rel=1e-4)
    assert model.dbm_from_emf(model.emf_from_dbm(-17.3)) == pytest.approx(-17.3)
    assert model.dbm_from_amplitude(0.017783) == pytest.approx(-25, abs=1e-3)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "x"])
def test_non_finite_inputs_fail(bad):
    magnitudes, s22 = synthetic_sweeps()
    broken = {code: list(m) for code, m in magnitudes.items()}
    broken[15][40] = bad
    with pytest.raises(ModelError):
        model.fit_tank(FREQUENCY, broken, F0, s22)
    with pytest.raises(ModelError):
        model.fit_saturation([0.02, 0.04, 0.1], [0.1, 0.2, bad], 45.0)
    with pytest.raises(ModelError):
        model.fit_square_law([0.06, 0.11], [0.004, bad])
    with pytest.raises(ModelError):
        model.fit_transconductance({0: 5.0, 15: bad}, F0, TRUE, 45.0)
    with pytest.raises(ModelError):
        model.iip3(-26, [1e-5, bad], [15.0, 15.0])


def test_missing_inputs_fail():
    magnitudes, s22 = synthetic_sweeps()
    with pytest.raises(ModelError):
        model.fit_tank(FREQUENCY, {0: magnitudes[0][:-1]}, F0, s22)
    with pytest.raises(ModelError):
        model.fit_tank(FREQUENCY, {}, F0, s22)
    with pytest.raises(ModelError):
        model.fit_transconductance({0: 5.0}, F0, TRUE, 45.0)
    with pytest.raises(ModelError):
        model.fit_saturation([0.02, 0.04, 0.1], [0.1, 0.2], 45.0)
    with pytest.raises(ModelError):
        model.fit_square_law([0.06, 0.11], [])
    with pytest.raises(ModelError):
        model.p1db([-20], [0.06], [0.3], 1e-3, 5e-3)
    with pytest.raises(ModelError):
        model.input_resistance([])


def test_verilog_a_uses_continuous_time_constructs_only():
    source = (Path(__file__).resolve().parent.parent / "models" / "lna.va").read_text()
    for word in ("cross", "timer", "transition", "idtmod", "absdelay"):
        assert not re.search(rf"\b{word}\s*\(", source), word


def test_every_fitted_parameter_reaches_the_model():
    print("model: fitted names against the Verilog-A parameters and the model card")
    from lna.benches import model as model_bench

    root = Path(__file__).resolve().parent.parent
    source = (root / "models" / "lna.va").read_text()
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", source))
    card = (root / "benches" / "model_va.spice").read_text()
    passed = set(re.findall(r"(\w+)=\{\1\}", card))
    for name in model_bench.FITTED:
        assert name in declared, name
        assert name in passed, name
    assert re.search(r"a3\s*=\s*a3_nom\s*\*\s*pow\(ratio,\s*a3_exp\)", source)
    assert re.search(r"knee\s*=\s*max\(knee_nom\s*\+\s*knee_slope\s*\*\s*\(ratio - 1\),\s*0\)",
                     source)


def stepped_record(stop=18e-9):
    time = np.arange(0, stop + 1e-15, 20e-12)
    envelope = np.where(time <= 8e-9, 0.1, np.where(time <= 13e-9, 0.2, 0.4))
    return time, 0.3 + envelope * np.sin(2 * np.pi * F0 * time + 0.4)


def test_stepped_levels_read_each_window():
    print("model: amplitudes of a stepped CW record, one window a level")
    from lna.benches import model as model_bench

    time, value = stepped_record()
    amplitudes = model_bench.level_amplitudes(time, value, [8e-9, 13e-9, 18e-9],
                                              [4e-9, 2e-9, 2e-9])
    assert amplitudes == pytest.approx([0.1, 0.2, 0.4], rel=1e-3)


def test_stepped_levels_short_or_garbled_record_fails():
    from lna.benches import model as model_bench
    from lna.rf import MeasurementError

    stops, windows = [8e-9, 13e-9, 18e-9], [4e-9, 2e-9, 2e-9]
    with pytest.raises(ModelError, match="ends before"):
        model_bench.level_amplitudes(*stepped_record(15e-9), stops, windows)
    time, value = stepped_record()
    value[500] = float("nan")
    with pytest.raises(MeasurementError):
        model_bench.level_amplitudes(time, value, stops, windows)
    with pytest.raises(MeasurementError):
        model_bench.level_amplitudes([], [], stops, windows)
