import math
import re
from pathlib import Path

import numpy as np
import pytest

from lna import model
from lna.model import ModelError

F0 = 2.44e9
FREQUENCY = np.linspace(2.04e9, 2.84e9, 81)
TRUE = {"rin": 45.0, "gm_nom": 0.06, "gm_exp": 0.4, "a3_nom": 50.0, "a3_exp": -0.8,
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


def test_known_cubic():
    rin, a3, gain = 45.0, 60.0, 6.0
    emf = np.array([model.emf_from_dbm(p) for p in (-30, -25, -16)])
    a_in = emf * rin / (rin + 50)
    out = gain * (a_in - 0.75 * a3 * a_in ** 3)
    assert model.fit_cubic(emf, out, rin) == pytest.approx(a3, rel=1e-9)
    # the levels in another order give the same answer
    assert model.fit_cubic(emf[::-1], out[::-1], rin) == pytest.approx(a3, rel=1e-9)


def cubic_levels(a3, rin, gain=6.0, levels=(-25, -16)):
    emf = np.array([model.emf_from_dbm(p) for p in levels])
    a_in = emf * rin / (rin + 50)
    return emf, gain * (a_in - 0.75 * a3 * a_in ** 3)


def test_compression_law_from_two_codes():
    print("model: a3 law through codes 0 and 15, read at code 7")
    rin = TRUE["rin"]
    a3 = {code: model.cubic_coefficient(TRUE["a3_nom"], TRUE["a3_exp"], code) for code in (0, 15)}
    # less current compresses sooner: code 0 carries 0.7 of nominal
    assert a3[0] == pytest.approx(50.0 * 0.7 ** -0.8)
    assert a3[0] > a3[15]
    levels = {15: cubic_levels(a3[15], rin, gain=7.0), 0: cubic_levels(a3[0], rin, gain=5.0)}
    a3_nom, a3_exp, fitted = model.fit_compression(levels, rin)
    assert a3_nom == pytest.approx(50.0, rel=1e-9)
    assert a3_exp == pytest.approx(-0.8, rel=1e-9)
    assert fitted[0] == pytest.approx(a3[0], rel=1e-9)
    assert model.cubic_coefficient(a3_nom, a3_exp, 7) == pytest.approx(50.0 * 0.98 ** -0.8)

    # the codes swapped give a rising law, not the same one
    swapped = {15: levels[0], 0: levels[15]}
    assert model.fit_compression(swapped, rin)[1] == pytest.approx(0.8, rel=1e-9)


def test_compression_law_needs_two_compressing_codes():
    rin = TRUE["rin"]
    with pytest.raises(ModelError, match="not 2"):
        model.fit_compression({15: cubic_levels(40.0, rin)}, rin)
    emf = np.array([0.02, 0.04, 0.1])
    with pytest.raises(ModelError, match="compress"):
        model.fit_compression({0: (emf, 3.0 * emf * (1 + emf ** 2)), 15: cubic_levels(40.0, rin)},
                              rin)
    with pytest.raises(ModelError):
        model.fit_compression({0: cubic_levels(40.0, rin), 15: ([0.02, float("nan")], [0.1, 0.2])},
                              rin)


def test_expanding_gain_has_no_cubic():
    emf = np.array([0.02, 0.04, 0.1])
    with pytest.raises(ModelError, match="compress"):
        model.fit_cubic(emf, 3.0 * emf * (1 + emf ** 2), 50.0)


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
    """Output amplitudes of the clamped cubic with unit gain, and their EMFs."""
    emf = np.array([model.emf_from_dbm(p) for p in levels])
    a_in = emf * rin / (rin + 50)
    return emf, a_in - 0.75 * a3 * a_in ** 3


def test_p1db_of_a_known_cubic():
    rin, a3 = 45.0, 60.0
    expected = model.p1db_estimate(a3, rin)
    # by hand: A^2 = (1 - 10^(-1/20)) / (0.75 a3) across rin
    a_in = math.sqrt((1 - 10 ** (-0.05)) / (0.75 * a3))
    assert expected == pytest.approx(model.dbm_from_emf(a_in * (rin + 50) / rin))
    levels = np.arange(expected - 2, expected + 2.01, 0.2)
    emf, out = compression_sweep(a3, rin, levels)
    ref_emf, ref_out = compression_sweep(a3, rin, [-50])
    assert model.p1db(levels, emf, out, ref_emf[0], ref_out[0]) == pytest.approx(expected, abs=0.02)


def test_p1db_outside_the_sweep_fails():
    rin, a3 = 45.0, 60.0
    expected = model.p1db_estimate(a3, rin)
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
        model.fit_cubic([0.02, 0.04, 0.1], [0.1, 0.2, bad], 45.0)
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
        model.fit_cubic([0.02, 0.04, 0.1], [0.1, 0.2], 45.0)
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
