#!/usr/bin/env python3
"""Draws a GDS cell to a PNG with the kit's layer colours, for the documents."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

KIT = "ihp-sg13g2"
LAYER_PROPERTIES = Path("libs.tech") / "klayout" / "tech" / "sg13g2.lyp"
# Pin and text purposes and the outline are hidden, because they would cover the drawing at this scale.
HIDDEN_DATATYPES = {2, 25}
PIXELS_PER_UM = 12


def fail(message):
    print(f"picture.py: {message}", file=sys.stderr)
    sys.exit(1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True, type=Path, help="PNG file to write")
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set, so the kit's layer colours cannot be read")
    properties = Path(pdk_root) / KIT / LAYER_PROPERTIES
    if not properties.is_file():
        fail(f"the kit's layer properties {properties} are missing")
    if not arguments.gds.is_file():
        fail(f"no GDS {arguments.gds}")

    layout = db.Layout()
    layout.read(str(arguments.gds))
    cell = layout.cell(arguments.cell)
    if cell is None:
        fail(f"{arguments.gds} holds no cell {arguments.cell}")
    box = cell.dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell(arguments.cell)
    view.load_layer_props(str(properties))
    view.max_hier()

    # only drawn layers
    for node in view.each_layer():
        if node.source_datatype in HIDDEN_DATATYPES:
            node.visible = False

    view.zoom_box(box)
    width = round(box.width() * PIXELS_PER_UM)
    height = round(box.height() * PIXELS_PER_UM)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.out), width, height)
    print(f"picture.py: wrote {arguments.out}")


if __name__ == "__main__":
    main()
