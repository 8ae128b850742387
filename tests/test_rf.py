import math
import shutil
import subprocess

import numpy as np
import pytest

from lna import ngspice, rf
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


@pytest.mark.parametrize("index", [0, F.size - 1])
def test_largest_s22_in_the_k_window_first_and_last(index):
    s = two_port()
    s[index, 1, 1] = 0.9
    figures = rf.figures(rf.network(F, s))
    assert figures["s22_sweep_max"] == pytest.approx(0.9, abs=1e-12)
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-9)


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


def pi_network_transfer(c1, c2, inductance, resistance, conductance, f):
    """Current into the conductance behind C2 for 1 A into the C1 node of a C-L-C network."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    z1 = 1 / (1j * w * c1)
    z2 = 1 / (1j * w * c2 + conductance)
    branch = 1j * w * inductance + resistance + z2
    return z1 / (z1 + branch) * z2 * conductance


# a resonant middle inductor: 250 fF at M1's drain, 400 fF and 1/gm2 of 20 ohm at M2's source
NODE = dict(c1=250e-15, c2=400e-15, inductance=17e-9, resistance=26.0, conductance=0.05)


def pi_network_impedance(c1, c2, inductance, resistance, conductance, f):
    """Impedance at the C1 node of the same C-L-C network."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    z1 = 1 / (1j * w * c1)
    branch = 1j * w * inductance + resistance + 1 / (1j * w * c2 + conductance)
    return z1 * branch / (z1 + branch)


def true_peak(c1, c2, inductance, resistance, conductance):
    from scipy.optimize import minimize_scalar
    result = minimize_scalar(lambda f: -abs(pi_network_transfer(c1, c2, inductance, resistance,
                                                                 conductance, f)),
                             bounds=(1e9, 5e9), method="bounded", options={"xatol": 1e3})
    return result.x, -result.fun


def test_transfer_peak_of_a_known_pi_network():
    f = np.linspace(0.5e9, 10e9, 951)
    node = rf.transfer_peak(f, pi_network_transfer(f=f, **NODE), rf.F0)
    f_peak, peak = true_peak(**NODE)
    assert node["lm_resonance_ghz"] * 1e9 == pytest.approx(f_peak, abs=1e6)
    assert node["lm_transfer_peak"] == pytest.approx(peak, rel=1e-3)
    assert node["lm_transfer"] == pytest.approx(abs(pi_network_transfer(f=rf.F0, **NODE)),
                                                rel=1e-3)

    # the inductor resonates with C1 alone, far from the sum of both capacitances
    summed = 1 / (2 * np.pi * np.sqrt(NODE["inductance"] * (NODE["c1"] + NODE["c2"])))
    alone = 1 / (2 * np.pi * np.sqrt(NODE["inductance"] * NODE["c1"]))
    assert abs(f_peak - summed) > 0.5e9
    assert abs(f_peak - alone) < 0.15e9


def test_transfer_peak_does_not_depend_on_phase():
    f = np.linspace(0.5e9, 10e9, 951)
    transfer = pi_network_transfer(f=f, **NODE)
    plain = rf.transfer_peak(f, transfer)
    turned = rf.transfer_peak(f, -1j * np.conj(transfer))
    assert turned == pytest.approx(plain, rel=1e-12)


def test_transfer_peak_at_the_sweep_edge_fails():
    # a sweep that stops below the resonance rises to its last point
    f = np.linspace(0.5e9, 2.0e9, 151)
    with pytest.raises(MeasurementError, match="edge"):
        rf.transfer_peak(f, pi_network_transfer(f=f, **NODE))
    f = np.linspace(4e9, 10e9, 601)
    with pytest.raises(MeasurementError, match="edge"):
        rf.transfer_peak(f, pi_network_transfer(f=f, **NODE), f0=5e9)


@pytest.mark.parametrize("case", ["nan", "short", "length", "order"])
def test_transfer_peak_garbled_fails(case):
    f = np.linspace(0.5e9, 10e9, 951)
    transfer = pi_network_transfer(f=f, **NODE)
    if case == "nan":
        transfer[400] = np.nan
    elif case == "short":
        f, transfer = f[:2], transfer[:2]
    elif case == "length":
        transfer = transfer[:-1]
    else:
        f = f[::-1]
    with pytest.raises(MeasurementError):
        rf.transfer_peak(f, transfer)


def test_drain_impedance_of_a_known_pi_network():
    f = np.linspace(0.5e9, 10e9, 951)
    z = pi_network_impedance(f=f, **NODE)
    known = abs(pi_network_impedance(f=rf.F0, **NODE))
    assert rf.drain_impedance(f, z, rf.F0)["z_d1_ohm"] == pytest.approx(known, rel=1e-3)
    # well off the resonance the node is the capacitance alone
    assert rf.drain_impedance(f, z, 9e9)["z_d1_ohm"] < known / 5


@pytest.mark.parametrize("case", ["nan", "length", "order", "outside"])
def test_drain_impedance_garbled_fails(case):
    f = np.linspace(0.5e9, 10e9, 951)
    z = pi_network_impedance(f=f, **NODE)
    f0 = rf.F0
    if case == "nan":
        z[10] = np.nan
    elif case == "length":
        z = z[:-1]
    elif case == "order":
        f = f[::-1]
    else:
        f0 = 12e9
    with pytest.raises(MeasurementError):
        rf.drain_impedance(f, z, f0)


PI_DECK = """ideal pi network with a resistor behind it
iprobe 0 d1 dc 0 ac 1
c1 d1 0 {c1}
lm d1 mid {inductance}
rm mid s2 {resistance}
c2 s2 0 {c2}
rgm s2 sense {r_gm}
vsense sense 0 dc 0
.control
set num_threads=1
set filetype=ascii
ac lin 951 0.5g 10g
let transfer = i(vsense)
let z_d1 = v(d1)
write node.raw transfer z_d1
.endc
.end
"""


def test_transfer_peak_of_an_ngspice_pi_network(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "pi.sp"
    deck.write_text(PI_DECK.format(c1=NODE["c1"], c2=NODE["c2"], inductance=NODE["inductance"],
                                   resistance=NODE["resistance"], r_gm=1 / NODE["conductance"]))
    subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                   check=True)
    vectors = ngspice.read_raw(tmp_path / "node.raw")[-1]["vectors"]
    node = rf.transfer_peak(np.real(vectors["frequency"]), vectors["i(transfer)"], rf.F0)
    f_peak, peak = true_peak(**NODE)
    assert node["lm_resonance_ghz"] * 1e9 == pytest.approx(f_peak, abs=1e6)
    assert node["lm_transfer_peak"] == pytest.approx(peak, rel=1e-3)
    drain = rf.drain_impedance(np.real(vectors["frequency"]), vectors["v(z_d1)"], rf.F0)
    assert drain["z_d1_ohm"] == pytest.approx(abs(pi_network_impedance(f=rf.F0, **NODE)), rel=1e-3)


def test_high_figures_of_a_passive_and_an_active_port():
    f = np.linspace(10e9, 30e9, 5)
    s = np.zeros((5, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.5
    s[:, 1, 1] = 0.9
    s[:, 1, 0] = 1e-9
    s[:, 0, 1] = 1e-9
    s[2, 1, 1] = 1.002
    figures = rf.high_figures(rf.network(f, s))
    assert figures["s22_high_max"] == pytest.approx(1.002)
    assert figures["s11_high_max"] == pytest.approx(0.5)
    # mu = (1 - |S11|^2) / (|S22 - delta conj(S11)| + |S12 S21|) is below 1 at the active point
    assert figures["mu_high_min"] == pytest.approx(0.75 / (1.002 * 0.75 + 1e-18), rel=1e-6)
    assert figures["mu_high_min"] < 1
