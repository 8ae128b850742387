import math

import numpy as np
import pytest

from lna import rf
from lna.rf import MeasurementError

F = np.array([0.1e9, 1e9, 2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9, 5e9, 10e9])


def two_port(s11=0.2, s21=5.0, s12=0.02, s22=0.3, n=F.size):
    s = np.zeros((n, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


def test_known_two_port_from_touchstone(cases):
    figures = rf.figures(rf.read_touchstone(cases / "amplifier.s2p"))
    assert figures["s21_db"] == pytest.approx(20 * math.log10(5), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-6)
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)
    assert figures["s12_max_db"] == pytest.approx(20 * math.log10(0.02), abs=1e-6)
    assert figures["k_min"] == pytest.approx(4.358, abs=1e-6)
    assert figures["mu_min"] == pytest.approx(0.96 / 0.408, abs=1e-6)
    assert figures["re_zin_f0_ohm"] == pytest.approx(50 * 1.2 / 0.8, abs=1e-6)


def test_swapped_ports_read_as_reverse_gain():
    forward = rf.figures(rf.network(F, two_port()))
    swapped = rf.figures(rf.network(F, two_port(s21=0.02, s12=5.0, s11=0.3, s22=0.2)))
    assert forward["s21_db"] == pytest.approx(13.979, abs=1e-3)
    assert swapped["s21_db"] == pytest.approx(-33.979, abs=1e-3)
    assert swapped["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)
    # K is symmetric in the ports, so it alone would not show the swap
    assert swapped["k_min"] == pytest.approx(forward["k_min"])


@pytest.mark.parametrize("index", [0, F.size - 1])
def test_worst_k_first_and_last(index):
    s = two_port()
    s[index, 0, 1] = 0.05
    figures = rf.figures(rf.network(F, s))
    delta = abs(0.2 * 0.3 - 5 * 0.05)
    expected = (1 - 0.04 - 0.09 + delta ** 2) / (2 * 5 * 0.05)
    assert figures["k_min"] == pytest.approx(expected, rel=1e-9)
    assert figures["s12_max_db"] == pytest.approx(20 * math.log10(0.05), abs=1e-9)


UNILATERAL = [1, 4, 8]


def test_unilateral_points_read_as_infinite_k():
    print("rf: K and mu with S12 = 0 at 1, 2.44 and 10 GHz")
    s = two_port()
    s[UNILATERAL, 0, 1] = 0
    k, mu = rf.rollett(rf.network(F, s))
    assert np.all(np.isposinf(k[UNILATERAL]))
    # with S12 = 0, mu reduces to 1 / |S22|
    assert mu[UNILATERAL] == pytest.approx(1 / 0.3, rel=1e-12)
    figures = rf.figures(rf.network(F, s))
    assert figures["k_min"] == pytest.approx(4.358, abs=1e-6)
    assert figures["mu_min"] == pytest.approx(0.96 / 0.408, abs=1e-6)


def test_unilateral_points_do_not_hide_a_low_k():
    print("rf: a K below 1 at 5 GHz among unilateral points")
    s = two_port()
    s[UNILATERAL, 0, 1] = 0
    s[7, 0, 1] = 0.2
    figures = rf.figures(rf.network(F, s))
    delta = abs(0.2 * 0.3 - 5 * 0.2)
    expected = (1 - 0.04 - 0.09 + delta ** 2) / (2 * 5 * 0.2)
    assert expected < 1
    assert figures["k_min"] == pytest.approx(expected, rel=1e-9)


def test_unilateral_point_with_gain_at_the_input_is_unstable():
    print("rf: |S11| = 1.2 with S12 = 0 gives K = -inf")
    s = two_port()
    s[UNILATERAL, 0, 1] = 0
    s[4, 0, 0] = 1.2
    figures = rf.figures(rf.network(F, s))
    assert figures["k_min"] == -math.inf
    assert figures["mu_min"] == pytest.approx((1 - 1.44) / (0.3 * abs(1 - 1.44)), rel=1e-9)


def test_unilateral_point_on_the_unit_circle_fails():
    # K and mu are 0/0 there, which no limit settles
    s = two_port()
    s[4, 0, 1] = 0
    s[4, 0, 0] = 1.0
    with pytest.raises(MeasurementError, match="not a number"):
        rf.figures(rf.network(F, s))


@pytest.mark.parametrize("index", [2, 6])
def test_worst_s11_at_band_edges(index):
    s = two_port()
    s[index, 0, 0] = 0.5
    figures = rf.figures(rf.network(F, s))
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-9)


@pytest.mark.parametrize("index", [0, F.size - 1])
def test_negative_input_resistance_first_and_last(index):
    s = two_port()
    s[index, 0, 0] = 1.2
    figures = rf.figures(rf.network(F, s))
    assert figures["re_zin_min_ohm"] == pytest.approx(50 * 2.2 / -0.2, rel=1e-9)


@pytest.mark.parametrize("keep", [slice(1, None), slice(None, -1)])
def test_sweep_missing_an_end_fails(keep):
    with pytest.raises(MeasurementError, match="does not cover"):
        rf.figures(rf.network(F[keep], two_port(n=F[keep].size)))


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no Touchstone"):
        rf.read_touchstone(tmp_path / "absent.s2p")


def test_garbled_touchstone_fails(cases):
    with pytest.raises(MeasurementError):
        rf.read_touchstone(cases / "garbled.s2p")


def test_nan_touchstone_fails(cases):
    with pytest.raises(MeasurementError, match="not a number"):
        rf.read_touchstone(cases / "nan.s2p")


def test_nan_in_network_fails():
    s = two_port()
    s[4, 1, 0] = np.nan
    with pytest.raises(MeasurementError):
        rf.figures(rf.network(F, s))


@pytest.mark.parametrize("index", [0, 1])
def test_highest_s21_below_band_first_and_last(index):
    s = two_port(s21=0.1)
    s[index, 1, 0] = 2.0
    figures = rf.figures(rf.network(F, s))
    assert figures["s21_low_max_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-9)


def test_peaks_above_floor_counts_inner_maxima_only():
    # a rising edge at the end is no peak; one inner maximum above 0 dB and one below
    values = [-10.0, 3.0, -5.0, -2.0, -6.0, 1.0, 4.0]
    assert rf.peaks_above(values, 0.0) == 1
    assert rf.peaks_above(values[::-1], 0.0) == 1
    assert rf.peaks_above([-3.0, -1.0, -4.0], 0.0) == 0


def pi_network_z(c1, c2, inductance, resistance, conductance, f):
    w = 2 * math.pi * f
    branch = 1 / (1j * w * inductance + resistance)
    y = np.array([[1j * w * c1 + branch, -branch],
                  [-branch, 1j * w * c2 + conductance + branch]])
    return np.linalg.inv(y)


def test_cascode_node_of_a_known_pi_network():
    z = pi_network_z(190e-15, 250e-15, 7e-9, 10.7, 0.03, rf.F0)
    node = rf.cascode_node(z, rf.F0)
    assert node["lm_nh"] == pytest.approx(7.0, rel=1e-9)
    assert node["c_d1_ff"] == pytest.approx(190.0, rel=1e-9)
    assert node["c_s2_ff"] == pytest.approx(250.0, rel=1e-9)
    expected = 1 / (2 * math.pi * math.sqrt(7e-9 * 440e-15)) / 1e9
    assert node["lm_resonance_ghz"] == pytest.approx(expected, rel=1e-9)


def test_cascode_node_with_nodes_exchanged():
    z = pi_network_z(250e-15, 190e-15, 7e-9, 10.7, 0.0, rf.F0)
    node = rf.cascode_node(z, rf.F0)
    assert node["c_d1_ff"] == pytest.approx(250.0, rel=1e-9)
    assert node["c_s2_ff"] == pytest.approx(190.0, rel=1e-9)


def test_cascode_node_without_inductor_fails():
    # a shorted middle inductor leaves no resonance to report
    z = np.full((2, 2), 30.0 + 0j)
    with pytest.raises(MeasurementError, match="singular"):
        rf.cascode_node(z, rf.F0)


@pytest.mark.parametrize("z", [np.full((2, 2), np.nan, dtype=complex), np.ones((3, 3))])
def test_cascode_node_garbled_fails(z):
    with pytest.raises(MeasurementError):
        rf.cascode_node(z, rf.F0)
