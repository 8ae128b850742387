"""Layout views for the datasheet"""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH = 900


def plot(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"plot: no {gds}; run make layout")
    out = ROOT / "doc" / "img" / f"{cell}_layout.png"

    # load the layout with the kit's colours, every level shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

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
