"""Layout views for the datasheet"""

import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH = 900

# Magic writes each instance name as GDS property 61
INSTANCE_NAME = 61

# Cells whose transistors are named on the view, with the rows whose centroid is marked
CENTROIDS = {"lna_core": [("M1", "MS", "MR"), ("M2", "MSC", "MRC")]}


def device(instance_name):
    """Device of an instance: XM1A and XM1B are halves of M1, XMSA and XMSB of MS."""
    name = re.sub(r"^X", "", instance_name or "")
    return re.sub(r"(?<=M1|M2|MS|SC)[AB]$", "", name)


def annotate(view, cell, groups):
    """Name each transistor group and draw one line through the centroid of each row."""
    centres = {}
    for instance in cell.each_inst():
        name = device(instance.property(INSTANCE_NAME))
        if "fet" not in instance.cell.name:
            continue
        box = instance.dbbox()
        centres.setdefault(name, []).append(box.center())
        label = lay.Annotation()
        label.p1 = label.p2 = db.DPoint(box.center().x + 0.3, box.bottom)
        label.fmt = name
        label.style = lay.Annotation.StyleLine
        label.outline = lay.Annotation.OutlineDiag
        label.main_position = lay.Annotation.PositionP1
        label.main_xalign = lay.Annotation.AlignLeft
        label.main_yalign = lay.Annotation.AlignTop
        view.insert_annotation(label)

    # mark the centroid of each row, and fail if its devices do not share it
    for group in groups:
        missing = [name for name in group if name not in centres]
        if missing:
            raise SystemExit(f"plot: {cell.name} has no {', '.join(missing)}")
        xs = [sum(point.x for point in centres[name]) / len(centres[name]) for name in group]
        if max(xs) - min(xs) > 0.01:
            raise SystemExit(f"plot: {'/'.join(group)} centroids differ: {xs}")
        boxes = [instance.dbbox() for instance in cell.each_inst()
                 if device(instance.property(INSTANCE_NAME)) in group]
        line = lay.Annotation()
        line.p1 = db.DPoint(xs[0], min(box.bottom for box in boxes) - 1.2)
        line.p2 = db.DPoint(xs[0], max(box.top for box in boxes))
        line.fmt = f"centroid of {', '.join(group)}"
        line.style = lay.Annotation.StyleArrowBoth
        line.outline = lay.Annotation.OutlineDiag
        line.main_position = lay.Annotation.PositionP2
        line.main_xalign = lay.Annotation.AlignLeft
        view.insert_annotation(line)
        print(f"plot: {', '.join(group)} centred at x = {round(xs[0], 3) + 0.0:.3f} um")


def plot(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"plot: no {gds}; run make layout")
    out = ROOT / "doc" / "img" / f"{cell}_layout.png"

    # load the layout with the kit's colours, every level shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("ruler-color", "#c00000")
    view.set_config("ruler-halo", "true")
    view.load_layout(str(gds))
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    if cell in CENTROIDS:
        annotate(view, view.active_cellview().cell, CENTROIDS[cell])

    # keep the aspect ratio of the cell's bounding box
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(out), WIDTH, min(height, 1200))
    print(f"plot: wrote {out} ({out.stat().st_size // 1024} kB)")


def main(cells):
    for cell in cells:
        plot(cell)


if __name__ == "__main__":
    main(sys.argv[1:] or ["lna_core", "bias_dac"])
