[library]
cells = ["pb_gm", "pb_cmfb"]
schematic = "cells/{cell}.spice"
layout = "build/layout/{cell}.gds"

[[cell]]
name = "pb_gm"
layout = ""
