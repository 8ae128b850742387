import math
import re
from pathlib import Path

import numpy as np
import pytest

from lna import model
from lna.model import ModelError

F0 = 2.44e9
FREQUENCY = np.linspace(2.04e9, 2.84e9, 81)
TRUE = {"rin": 45.0, "gm_nom": 0.06, "gm_exp": 0.4, "gm_bend": -0.5,
        "rt": 900.0, "lt": 8e-9,
        "ct": 1.3e-13, "c1": 5e-13, "c2": 1.2e-12, "rdc": 1e6}


def synthetic_sweeps(parameters=TRUE, codes=(0, 4, 15)):
    magnitudes = {code: np.abs(model.s21(FREQUENCY, parameters, code)) for code in codes}
    s22 = complex(model.output_reflection(F0, parameters["rt"], parameters["lt"], parameters["ct"],
                                          parameters["c1"], parameters["c2"], parameters["rdc"]))
    return magnitudes, s22


TANK = {name: TRUE[name] for name in ("rt", "lt", "ct", "c1", "c2", "rdc")}


def test_tank_and_gm_law_from_three_codes():
    print("model: tank and bent gm law fitted back from codes 0, 4 and 15")
    magnitudes, s22 = synthetic_sweeps()
    tank, worst = model.fit_tank(FREQUENCY, magnitudes, F0, s22, lt=TRUE["lt"])
    assert worst < 1e-3
    for name in ("rt", "ct", "c1", "c2"):
        assert tank[name] == pytest.approx(TRUE[name], rel=1e-3)

    index = int(np.argmin(abs(FREQUENCY - F0)))
    gm_nom, gm_exp, gm_bend = model.fit_transconductance(
        {code: m[index] for code, m in magnitudes.items()}, F0, tank, TRUE["rin"])
    assert (gm_nom, gm_exp, gm_bend) == pytest.approx((0.06, 0.4, -0.5), rel=1e-3)

    # a code that the fit never saw, at full power and in low-power mode
    fitted = {**TRUE, **tank, "gm_nom": gm_nom, "gm_exp": gm_exp, "gm_bend": gm_bend}
    for low_power in (False, True):
        assert abs(model.s21(F0, fitted, 7, low_power=low_power)) == pytest.approx(
            abs(model.s21(F0, TRUE, 7, low_power=low_power)), rel=1e-4)


def test_gm_law_reads_codes_in_any_order():
    readings = {code: abs(complex(model.s21(F0, TRUE, code))) for code in (0, 4, 15)}
    for order in ((0, 4, 15), (15, 0, 4), (4, 15, 0)):
        law = model.fit_transconductance({code: readings[code] for code in order}, F0, TANK,
                                         TRUE["rin"])
        assert law == pytest.approx((0.06, 0.4, -0.5), rel=1e-9)


def test_gm_law_of_a_falling_gain_is_negative():
    # gm halves from code 0 to code 15 as a plain power law, so the bend is zero
    exponent = math.log(0.5) / math.log(1.3 / 0.7)
    readings = {code: 2.0 * (model.current_ratio(code) / 0.7) ** exponent for code in (0, 4, 15)}
    _, gm_exp, gm_bend = model.fit_transconductance(readings, F0, TANK, 50.0)
    assert gm_exp == pytest.approx(exponent)
    assert gm_bend == pytest.approx(0.0, abs=1e-9)


def test_bent_law_by_hand():
    print("model: bent power law through three codes against its parabola by hand")
    # ln(v) = ln 2 + 0.3 x - 0.2 x^2 with x = ln(I/I_nom): exponent 0.3, bend -0.4
    values = {code: 2.0 * math.exp(0.3 * math.log(model.current_ratio(code))
                                   - 0.2 * math.log(model.current_ratio(code)) ** 2)
              for code in (0, 4, 15)}
    assert model.bent_power_law(values, "v") == pytest.approx((2.0, 0.3, -0.4), rel=1e-9)
    # with a negative bend the exponent is larger between codes 0 and 4 than between 4 and 15
    def exponent(first, second):
        return (math.log(model.transconductance(1.0, 0.3, -0.4, second)
                         / model.transconductance(1.0, 0.3, -0.4, first))
                / math.log(model.current_ratio(second) / model.current_ratio(first)))
    assert exponent(0, 4) > 0.3 + 0.05 > exponent(4, 15)


def test_bent_law_needs_three_different_codes():
    with pytest.raises(ModelError, match="not 3"):
        model.bent_power_law({0: 1.0, 15: 2.0}, "gm")
    with pytest.raises(ModelError, match="not 3"):
        model.bent_power_law({0: 1.0, 4: 1.5, 8: 1.7, 15: 2.0}, "gm")
    with pytest.raises(ModelError, match="not positive"):
        model.bent_power_law({0: 1.0, 4: -1.5, 15: 2.0}, "gm")


def test_power_law_through_the_dac_ratio():
    # 0.70 + 0.04 x code: code 15 carries 1.3/0.7 of code 0's current
    assert model.current_ratio(0) == pytest.approx(0.70)
    assert model.current_ratio(15) == pytest.approx(1.30)
    assert model.transconductance(0.05, 1.0, 0.0, 15) == pytest.approx(0.065)


def test_low_power_halves_the_current():
    print("model: low-power mode at code 7 against half of full power")
    assert model.current_ratio(7, low_power=True) == pytest.approx(0.49)
    assert model.current_ratio(0, low_power=True) == pytest.approx(0.35)
    # gm_exp 0.4 and no bend: S21 falls by 20 x 0.4 x log10(2) = 2.408 dB
    plain = {**TRUE, "gm_bend": 0.0}
    full = abs(complex(model.s21(F0, plain, 7)))
    low = abs(complex(model.s21(F0, plain, 7, low_power=True)))
    assert 20 * math.log10(full / low) == pytest.approx(8 * math.log10(2), abs=1e-9)
    # a negative bend steepens the law below the nominal current
    assert abs(complex(model.s21(F0, TRUE, 7, low_power=True))) < low
    for level in (2, 0.5, "1", None):
        with pytest.raises(ModelError, match="pin level"):
            model.current_ratio(7, low_power=level)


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
        model.fit_transconductance({0: 5.0, 4: 5.5, 15: bad}, F0, TRUE, 45.0)
    with pytest.raises(ModelError):
        model.iip3(-26, [1e-5, bad], [15.0, 15.0])


def test_missing_inputs_fail():
    magnitudes, s22 = synthetic_sweeps()
    with pytest.raises(ModelError):
        model.fit_tank(FREQUENCY, {0: magnitudes[0][:-1]}, F0, s22)
    with pytest.raises(ModelError):
        model.fit_tank(FREQUENCY, {}, F0, s22)
    with pytest.raises(ModelError):
        model.fit_transconductance({0: 5.0, 15: 6.0}, F0, TRUE, 45.0)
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
    assert re.search(r"ratio\s*=\s*\(0\.70 \+ 0\.04\*code\)\*\(low_power \? 0\.5 : 1\.0\)",
                     source)
    assert re.search(r"gm\s*=\s*gm_nom\*pow\(ratio,\s*gm_exp \+ 0\.5\*gm_bend\*ln\(ratio\)\)",
                     source)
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


def carrier_network(s21, frequency=(2.43e9, 2.44e9, 2.45e9)):
    from lna import rf

    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 1, 0] = s21
    s[:, 0, 0] = s[:, 1, 1] = 0.1
    return rf.network(frequency, s)


def test_carrier_s21_by_hand():
    print("model: S21 on the carrier of a known network")
    from lna.benches import model as model_bench

    network = carrier_network([1.0, -5.0j, 2.0])
    assert model_bench.carrier_s21_db(network) == pytest.approx(20 * math.log10(5.0))
    with pytest.raises(ModelError, match="no point"):
        model_bench.carrier_s21_db(carrier_network([1.0, 2.0], frequency=(2.40e9, 2.48e9)))
    with pytest.raises(ModelError, match="zero"):
        model_bench.carrier_s21_db(carrier_network([1.0, 0.0, 2.0]))


def test_code_lists_for_the_decks():
    from lna.benches import model as model_bench

    assert model_bench.code_list((0, 4, 15)) == "( 0 4 15 )"
    assert model_bench.code_list(()) == "(  )"
    for bad in (16, -1, 2.5):
        with pytest.raises(ValueError):
            model_bench.code_list((0, bad))


def test_missing_low_power_sweep_fails(tmp_path, monkeypatch):
    print("model: a run that writes the full-power sweep only must fail")
    from lna import ngspice
    from lna.benches import model as model_bench
    from lna.rf import MeasurementError

    source = tmp_path / "source.s2p"
    carrier_network([1.0, 5.0, 2.0]).write_touchstone(str(source.with_suffix("")))

    def full_power_only(ctx, name, text):
        assert "set codes = ( 7 )" in text and "set low_power_codes = ( 7 )" in text
        (ctx.workdir / "model_sp_7.s2p").write_text(source.read_text())

    monkeypatch.setattr(ngspice, "run", full_power_only)
    ctx = ngspice.Context(header=tmp_path / "h", netlist=tmp_path / "n", workdir=tmp_path,
                          corner="tt", vdd=1.8, temp=27)
    with pytest.raises(MeasurementError, match="model_sp_lp_7"):
        model_bench.transistor_s21_db(ctx, 7)
