#!/usr/bin/env python3
"""Ladder array plot

Generates doc/ladder_array_layout.png from build/gds/ladder_array.gds (make layout-png).
"""

import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, with fill colours
SHOWN = [
    ((64, 20), 0xc0c0ff, "nwell"),
    ((65, 20), 0x20a020, "diff"),
    ((65, 44), 0x80c080, "tap"),
    ((66, 20), 0xd03030, "poly"),
    ((66, 13), 0xff9090, "resistor marker"),
    ((68, 20), 0x3050d0, "metal1"),
    ((69, 20), 0xc040c0, "metal2"),
    ((70, 20), 0x20b0b0, "metal3"),
    ((71, 20), 0xd0a000, "metal4"),
    ((89, 44), 0x806000, "capm"),
]

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ladder_array.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/ladder_array_layout.png"

# Load the layout without the kit's layer table
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, False)
view.max_hier()

# Show only the drawing layers, outlined and lightly filled
view.clear_layers()
for (layer, datatype), colour, name in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.width = 1
    view.insert_layer(view.end_layers(), props)

# Render the whole cell
view.zoom_fit()
view.save_image(target, 1000, 500)
print(f"wrote {target}")
