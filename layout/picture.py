#!/usr/bin/env python3
"""Writes a PNG of a GDS with KLayout. Usage: $PYTHON_EXE layout/picture.py CELL.gds OUT.png"""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype: colour, drawn from the bottom up
LAYERS = {
    (66, 20): "#b0b0b0",   # poly
    (65, 20): "#30a030",   # diffusion
    (67, 20): "#7070ff",   # local interconnect
    (68, 20): "#20a0e0",   # metal1
    (69, 20): "#e08020",   # metal2
    (70, 20): "#c040c0",   # metal3
    (89, 44): "#ff3030",   # MIM top plate
    (71, 20): "#30c060",   # metal4
    (72, 20): "#a0a000",   # metal5
}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    box = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_box(box)
    height = 1000
    view.save_image(png, int(height * box.width() / box.height()), height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
