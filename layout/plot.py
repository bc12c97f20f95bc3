"""Small PNG of the drawn comparator, for the documentation."""
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/lectro_comparator.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/lectro_comparator_layout.png"

# layer, colour; drawn bottom first
LAYERS = [
    ((64, 20), 0xd0d0ff, "nwell"),
    ((65, 20), 0x40b040, "diff"),
    ((66, 20), 0xd03030, "poly"),
    ((67, 20), 0xa070c0, "li"),
    ((68, 20), 0x3060ff, "m1"),
    ((69, 20), 0xd0a000, "m2"),
    ((70, 20), 0x20a0a0, "m3"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(GDS, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if name in ("nwell", "m3") else 0
    props.name = name
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(PNG, 640, 720)
