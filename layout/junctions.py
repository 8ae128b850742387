"""Drawn junction areas against an extraction"""

import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# SKY130 GDS layers: (layer, datatype)
DIFF, TAP, POLY, POLY_RESISTOR = (65, 20), (65, 44), (66, 20), (66, 13)
CONTACTS = [(66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)]
LABELS = {(68, 20): (68, 5), (69, 20): (69, 5), (70, 20): (70, 5), (71, 20): (71, 5)}
JUNCTION_KEYS = ("ad", "as", "pd", "ps")


def drawn(gds, cell=None):
    """Area (um2) and perimeter (um) of the source and drain diffusion of each net.

    Source and drain diffusion is diff not under poly. Poly resistor bodies are cut,
    so that a resistor does not join its two ends. Nets without a label keep
    KLayout's own names ($N).
    """
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    # build the stack from diffusion and poly up to metal 4
    diff = l2n.make_layer(layout.layer(*DIFF), "diff")
    poly = l2n.make_layer(layout.layer(*POLY), "poly")
    resistor = l2n.make_layer(layout.layer(*POLY_RESISTOR), "poly_resistor")
    tap = l2n.make_layer(layout.layer(*TAP), "tap")
    source_drain = diff - poly
    gate_poly = poly - resistor
    l2n.register(source_drain, "source_drain")
    l2n.register(gate_poly, "gate_poly")
    stack = [l2n.make_layer(layout.layer(*key), f"l{key[0]}_{key[1]}") for key in CONTACTS]
    for layer in [source_drain, gate_poly, tap] + stack:
        l2n.connect(layer)
    for layer in (source_drain, gate_poly, tap):
        l2n.connect(layer, stack[0])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    for key, label in LABELS.items():
        text = l2n.make_text_layer(layout.layer(*label), f"t{label[0]}")
        l2n.connect(stack[CONTACTS.index(key)], text)
    l2n.extract_netlist()

    # sum each net's diffusion
    circuit = l2n.netlist().circuit_by_name(top.name)
    dbu = layout.dbu
    figures = {}
    for net in circuit.each_net():
        region = l2n.shapes_of_net(net, source_drain, True)
        if region.is_empty():
            continue
        region.merge()
        figures[net.expanded_name()] = (region.area() * dbu * dbu, region.perimeter() * dbu)
    if not figures:
        raise ValueError(f"{gds}: no source or drain diffusion found")
    return figures


def extracted(netlist):
    """Sums of ad/as (um2) and pd/ps (um) of every MOSFET terminal, by net."""
    areas = defaultdict(float)
    perimeters = defaultdict(float)
    lines = Path(netlist).read_text().replace("\n+", " ").splitlines()
    devices = 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][0] in "Xx" or not re.search(r"[np]fet", line):
            continue
        values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        missing = [key for key in JUNCTION_KEYS if key not in values]
        if missing or len(fields) < 5:
            raise ValueError(f"{netlist}:{number}: MOSFET without {', '.join(missing) or 'terminals'}")
        drain, source = fields[1], fields[3]
        try:
            areas[drain] += float(values["ad"])
            areas[source] += float(values["as"])
            perimeters[drain] += float(values["pd"])
            perimeters[source] += float(values["ps"])
        except ValueError as error:
            raise ValueError(f"{netlist}:{number}: {error}") from None
        devices += 1
    if not devices:
        raise ValueError(f"{netlist}: no MOSFET")
    return {net: (areas[net], perimeters[net]) for net in areas}


def main(argv):
    cell = argv[0] if argv else "lna_core"
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    for path, hint in ((gds, "make layout"), (netlist, f"signoff extract signoff/{cell}.toml {cell}")):
        if not path.is_file():
            raise SystemExit(f"junctions: no {path}; run {hint}")
    print(f"junctions: {cell}, drawn from {gds.relative_to(ROOT)}, extracted from {netlist.relative_to(ROOT)}")
    layout_figures = drawn(gds, cell)
    netlist_figures = extracted(netlist)

    # one row a net, labelled nets first; unlabelled nets have no extracted name to match
    print(f"{'net':8s} {'drawn um2':>10s} {'extracted um2':>14s} {'drawn um':>10s} {'extracted um':>13s}")
    for name in sorted(layout_figures, key=lambda name: (name.startswith("$"), name)):
        area, perimeter = layout_figures[name]
        if name in netlist_figures:
            other_area, other_perimeter = (f"{value:.3f}" for value in netlist_figures[name])
        else:
            other_area = other_perimeter = "-"
        print(f"{name:8s} {area:10.3f} {other_area:>14s} {perimeter:10.3f} {other_perimeter:>13s}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
