# Writes doc/plots/ring_core_layout.png, which is committed: rerun `make layout-plot` after a layout change.

import argparse
import os
import sys

import klayout.lay as lay

WIDTH = 1400
HEIGHT = 640
MAX_BYTES = 200_000

# drawn layers worth seeing at this scale (layer, datatype)
SHOWN = {
    (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0),
    (31, 0), (128, 0),
}


def main():
    parser = argparse.ArgumentParser(description="PNG of a cell from its GDS, in the kit's colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="ring_core")
    args = parser.parse_args()

    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    for path in (args.gds, lyp):
        if not os.path.isfile(path):
            sys.exit(f"plot.py: {path}: no such file")

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(lyp)
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"plot.py: {args.gds} has no cell {args.cell}")
    view.select_cell(cell.cell_index(), 0)

    # Hatching compresses badly, so every layer is drawn as an outline.
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        node.dither_pattern = 1
        node.width = 1

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, WIDTH, HEIGHT)

    size = os.path.getsize(args.png)
    if size > MAX_BYTES:
        sys.exit(f"plot.py: {args.png} is {size} bytes, above {MAX_BYTES}")
    print(f"plot.py: wrote {args.png}, {size} bytes")


main()
