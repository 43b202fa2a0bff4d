#!/usr/bin/env python3
"""Picture of a drawn layout from its GDS, by KLayout's own image export."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# shown, in drawing order; everything else is hidden
LAYERS = {
    (1, 0): ("Activ", 0x2E7D32),
    (14, 0): ("pSD", 0xC0CA33),
    (26, 0): ("TRANS", 0x757575),
    (128, 0): ("PolyRes", 0x8D6E63),
    (8, 0): ("Metal1", 0x1565C0),
    (10, 0): ("Metal2", 0xEF6C00),
    (30, 0): ("Metal3", 0x6A1B9A),
    (50, 0): ("Metal4", 0xC62828),
    (67, 0): ("Metal5", 0x00838F),
    (36, 0): ("MIM", 0x9E9D24),
    (126, 0): ("TopMetal1", 0xAD1457),
    (8, 25): ("Metal1 text", 0x000000),
    (30, 25): ("Metal3 text", 0x000000),
    (50, 25): ("Metal4 text", 0x000000),
}
LIMIT_BYTES = 400_000


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1100, help="pixels")
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.max_hier()
    layout = view.active_cellview().layout()

    view.clear_layers()
    for (layer, datatype), (name, colour) in LAYERS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if layer in (1, 14, 26, 36, 67, 126) else 0
        node.transparent = True
        if datatype == 25:
            # pin labels of the top cell only: the kit cells' terminal names would cover the picture
            node.upper_hier_level = 1
        view.insert_layer(view.end_layers(), node)

    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.0")
    view.set_config("text-color", "#000000")
    view.set_config("grid-visible", "false")
    # the picture takes the cell's own proportions, not the view's
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box)
    height = round(arguments.width * box.height() / box.width())
    view.save_image(arguments.png, arguments.width, height)

    size = os.path.getsize(arguments.png)
    if size >= LIMIT_BYTES:
        Path(arguments.png).unlink()
        print(f"{arguments.png}: {size} bytes, over {LIMIT_BYTES}: removed", file=sys.stderr)
        return 1
    print(f"{arguments.png}: {arguments.width} x {height} px, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
