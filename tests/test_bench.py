from dataclasses import dataclass

import pytest

from lna import bench, kit, ngspice

EXTRACTED = """* lna_core, extracted by Magic
.subckt lna_core G1 S1 D1 S2 D2 VCAS VB SLICE VSS
X0 S1 G1 D1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.35
X7 D1 G1 S1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.35
X9 ms_d VB ms_s VSS sky130_fd_pr__nfet_01v8 w=5 l=0.35
X11 mr_d VB mr_s VSS sky130_fd_pr__nfet_01v8 w=5 l=0.35
X12 SLICE VCAS msc_s VSS sky130_fd_pr__nfet_01v8 w=4 l=0.2
X13 msc_s ms_d VSS sky130_fd_pr__res_high_po_2p85 l=1.1
.ends lna_core
.subckt other A B
X1 D1 G1 S1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
* test_mux, extracted by Magic
.subckt test_mux DET SLICE TEST VDDA VSS EN TEST_EN TEST_SEL
X3 SLICE slice_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.15
X4 TEST slice_b SLICE VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.15
X5 VDDA slice_on SLICE VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.15
X6 slice_on slice_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends test_mux
"""


@dataclass
class Context:
    netlist: object
    vdd: float = 1.8


def write_cells(tmp_path, text):
    core = tmp_path / "lna_core.spice"
    core.write_text(text)
    cells = tmp_path / "cells.spice"
    cells.write_text(f'.include "{core}"\n')
    return Context(netlist=cells)


def test_core_devices_found_by_nets_through_includes(tmp_path):
    found = bench.core_devices(write_cells(tmp_path, EXTRACTED))
    # the reversed finger X0 is skipped for X7, whose drain is D1
    assert found == {
        "m1": "@m.xlna.xcore.x7.msky130_fd_pr__nfet_01v8",
        "ms": "@m.xlna.xcore.x9.msky130_fd_pr__nfet_01v8",
        "mr": "@m.xlna.xcore.x11.msky130_fd_pr__nfet_01v8",
        "msc": "@m.xlna.xcore.x12.msky130_fd_pr__nfet_01v8",
    }


def test_core_device_missing_fails(tmp_path):
    text = EXTRACTED.replace("X11 mr_d VB mr_s", "X11 mr_s VB mr_d")
    with pytest.raises(ngspice.SimulationError, match="mr"):
        bench.core_devices(write_cells(tmp_path, text))


def test_core_subcircuit_missing_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no lna_core"):
        bench.core_devices(write_cells(tmp_path, EXTRACTED.replace("lna_core", "core")))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no netlist"):
        bench.core_devices(Context(netlist=tmp_path / "absent.spice"))


@pytest.mark.parametrize("code, levels", [(0, [0, 0, 0, 0]), (5, [1, 0, 1, 0]),
                                          (10, [0, 1, 0, 1]), (15, [1, 1, 1, 1])])
def test_bits_of_a_code(code, levels):
    assert bench.bits(code) == levels


@pytest.mark.parametrize("code", [-1, 16, 3.5])
def test_bits_reject_a_code_outside_four_bits(code):
    with pytest.raises(ValueError):
        bench.bits(code)


@pytest.mark.parametrize("codes", [[3, 16], [], [2.5]])
def test_slice_currents_refuse_bad_codes_before_running(codes):
    with pytest.raises(ValueError):
        bench.slice_currents(Context(netlist=None), codes)


def test_probes_name_the_bias_deck_variables(tmp_path):
    probes = bench.probes(write_cells(tmp_path, EXTRACTED))
    assert probes["m1_probe"] == "@m.xlna.xcore.x7.msky130_fd_pr__nfet_01v8"
    assert set(probes) == {"m1_probe", "ms_probe", "mr_probe", "msc_probe", "steer_current"}
    assert set(probes) <= ngspice.deck_settings("bias")


def test_steering_fingers_summed_with_reversed_finger_negated(tmp_path):
    # X4 is the slice gate and X6 an inverter; X5 has its drain on VDDA
    current = bench.steer_current(write_cells(tmp_path, EXTRACTED))
    assert current == ('"@m.xlna.xmux.x3.msky130_fd_pr__pfet_01v8[id]'
                       ' + -@m.xlna.xmux.x5.msky130_fd_pr__pfet_01v8[id]"')


def test_steering_in_the_schematic_is_one_device():
    current = bench.steer_current(Context(netlist=kit.ROOT / "cells" / "test_mux.spice"))
    assert current == '"@m.xlna.xmux.xsteer.msky130_fd_pr__pfet_01v8[id]"'


@pytest.mark.parametrize("edit", [("X3 SLICE slice_on VDDA", "X3 SLICE slice_b VDDA"),
                                  ("test_mux", "mux")])
def test_steering_missing_fails(tmp_path, edit):
    text = EXTRACTED.replace("X5 VDDA slice_on SLICE", "X5 VDDA slice_b SLICE").replace(*edit)
    with pytest.raises(ngspice.SimulationError, match="test_mux"):
        bench.steer_current(write_cells(tmp_path, text))


@pytest.mark.parametrize("drawn, text", [
    (("lna_core", "bias_dac", "test_mux"),
     "extracted lna_core, bias_dac and test_mux, schematic detector and lna_top"),
    (("test_mux", "lna_core"),
     "extracted lna_core and test_mux, schematic bias_dac, detector and lna_top"),
    ((), "schematic lna_core, bias_dac, detector, test_mux and lna_top"),
])
def test_netlist_description_names_each_block_once(drawn, text):
    assert ngspice.netlist_description(drawn) == text


def test_netlist_description_refuses_an_unknown_block():
    with pytest.raises(ngspice.SimulationError, match="lna_top"):
        ngspice.netlist_description(("lna_core", "lna_top"))


def test_netlist_description_follows_the_configuration():
    assert ngspice.netlist_description() == ngspice.netlist_description(kit.drawn_cells())
    assert "test_mux" in ngspice.netlist_description().split("schematic")[0]
