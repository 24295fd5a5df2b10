# replica generator case: no cell is drawn, so every net keeps its hierarchical name
[library]
cells = ["pb_gm", "pb_cmfb", "pb_bias", "pb_capbank1", "pb_capbank2"]
schematic = "cells/{cell}.spice"
