#!/usr/bin/env python3
"""Writes pb_probe.gds, a planted antenna violation for layout/antenna.py, into the folder given."""

import os
import subprocess
import sys

import klayout.db as db

GATE_TCL = """load gate
box values 0 0 0 0
set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w 0.42
dict set p l 0.15
dict set p nf 1
dict set p guard 0
dict set p topc 1
dict set p botc 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xgate {*}$p
gds write gate.gds
quit -noprompt
"""

M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
WIRE_W = 0.14


def main(out):
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "gate.tcl"), "w") as f:
        f.write(GATE_TCL)
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    with open(os.path.join(out, "gate.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "gate.tcl"], cwd=out,
                       stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True, timeout=120)

    ly = db.Layout()
    ly.read(os.path.join(out, "gate.gds"))
    device = next(c for c in ly.each_cell() if c.name.startswith("sky130_fd_pr__nfet_01v8"))
    top = ly.create_cell("pb_probe")

    # The generator puts the gate's met1 pad at y 0.215 to 0.445 above the device's origin,
    # clear of the source and drain pads below it. Two gates take a 400 um wire, one on met1
    # and one on met2 through a via on the pad (ratios near 4600 against the 400 allowed), and
    # a third a 5 um met1 wire (about 60), so exactly two violations are expected.
    for x, layer, length in ((0, M1, 400), (10, M2, 400), (20, M1, 5)):
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, 0))))
        top.shapes(ly.layer(*layer)).insert(db.DBox(x - WIRE_W / 2, 0.3, x + WIRE_W / 2, 0.3 + length))
        if layer == M2:
            top.shapes(ly.layer(*VIA1)).insert(db.DBox(x - 0.075, 0.255, x + 0.075, 0.405))

    for cell in list(ly.each_cell()):
        if cell.name == "gate":
            ly.delete_cell(cell.cell_index())
    path = os.path.join(out, "pb_probe.gds")
    ly.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: antenna_probe.py FOLDER")
    main(sys.argv[1])
