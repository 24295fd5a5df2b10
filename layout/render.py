#!/usr/bin/env python3
"""Renders a drawn cell's GDS to a PNG with the main layers coloured."""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, dither pattern, shown in this order
STYLE = [
    ((64, 20), 0xf0e6c8, 0),    # nwell
    ((65, 20), 0x40b040, 0),    # diff
    ((65, 44), 0x90d090, 0),    # tap
    ((66, 20), 0xd03030, 0),    # poly
    ((68, 20), 0x3060ff, 2),    # met1
    ((69, 20), 0xd040d0, 2),    # met2
    ((70, 20), 0x00a0a0, 2),    # met3
    ((89, 44), 0xff9000, 0),    # capm
    ((71, 20), 0x806000, 3),    # met4
]

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pb_gm.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/pb_gm_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, True)
layout = view.cellview(index).layout()
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, dither in STYLE:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    props.width = 0
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
box = layout.top_cell().dbbox()
width = 1000
view.save_image(target, width, int(width * box.height() / box.width()))
print(f"wrote {target}")
