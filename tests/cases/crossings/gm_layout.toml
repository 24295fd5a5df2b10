[library]
cells = ["pb_gm", "pb_cmfb"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "pb_gm"
layout = "build/layout/pb_gm.gds"
