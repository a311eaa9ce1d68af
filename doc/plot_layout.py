"""Draws the stage 1 layout from the built GDS into a small PNG with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", default="stage1")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        raise SystemExit(f"{args.gds} is missing; run make layout")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(LAYERS)
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        raise SystemExit(f"{args.gds} has no cell {args.cell}")
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    view.zoom_box(cell.dbbox())
    box = cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(str(args.png), args.width, height)
    print(f"{args.png}: {args.cell}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
