import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import junctions  # noqa: E402


def write_transistor(path):
    """One nfet finger: source 0.82 um and drain 1.29 um wide, 5 um tall, each on labelled metal 1."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("toy")

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    box((65, 20), 0, 0, 2.46, 5)
    box((66, 20), 0.82, -0.13, 1.17, 5.13)
    for name, x in (("S", 0.3), ("D", 1.7)):
        for layer in ((66, 44), (67, 20), (67, 44), (68, 20)):
            box(layer, x, 2.4, x + 0.17, 2.57)
        cell.shapes(layout.layer(68, 5)).insert(db.DText(name, x + 0.08, 2.48))
    layout.write(str(path))


def test_drawn_areas_and_perimeters(tmp_path):
    gds = tmp_path / "toy.gds"
    write_transistor(gds)
    figures = junctions.drawn(gds, "toy")
    assert figures["S"] == pytest.approx((4.1, 11.64))
    assert figures["D"] == pytest.approx((6.45, 12.58))


def test_extracted_sums(tmp_path):
    netlist = tmp_path / "toy.spice"
    netlist.write_text(
        "* toy\n"
        "X0 D G S B sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725\n+ ps=5.29 w=5 l=0.35\n"
        "X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=2 ps=3 w=5 l=0.35\n"
        "X2 S B B sky130_fd_pr__res_high_po l=1\n")
    figures = junctions.extracted(netlist)
    assert figures["D"] == pytest.approx((3.45, 13.58))
    assert figures["S"] == pytest.approx((1.45, 10.58))


def test_extracted_without_junctions_fails(tmp_path):
    netlist = tmp_path / "toy.spice"
    netlist.write_text("X0 D G S B sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 w=5 l=0.35\n")
    with pytest.raises(ValueError, match="as, ps"):
        junctions.extracted(netlist)
    netlist.write_text("X0 D G S B sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=x ps=1 w=5 l=0.35\n")
    with pytest.raises(ValueError, match="could not convert"):
        junctions.extracted(netlist)
    netlist.write_text("R1 a b 1k\n")
    with pytest.raises(ValueError, match="no MOSFET"):
        junctions.extracted(netlist)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(RuntimeError, match="Unable to open"):
        junctions.drawn(tmp_path / "absent.gds")


def test_layout_without_diffusion_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError, match="no source or drain"):
        junctions.drawn(tmp_path / "empty.gds", "empty")
