#!/usr/bin/env python3
"""Draws the trim banks pb_capbank1 and pb_capbank2 into build/layout/pb_capbank1.gds and pb_capbank2.gds."""

import os
import sys

import klayout.db as db

from draw import OUT, Layout, magic_devices, mos, snap

WORK = os.path.join(OUT, "pb_capbank")

# MIM unit from the generator, in its own frame: capm from 0.2, bottom plate (m3) from 0, top plate
# (m4) from 0.395, and the bottom plate's own m4 strip beside the top plate.
# The 7.77 um unit makes a node-2 step, its MIM and its coupling to the node strips, 138 fF at tt.
# It puts code 31 at -40 C on ff_hot's process and code 0 at 85 C on ss_cold's about 1.7% inside
# the cutoff window, so a loop that trims at any temperature stays within reach.
UNIT = 7.77
CAPM = (0.2, UNIT + 0.2)
PLATE_X = UNIT + 1.86
PLATE_Y = UNIT + 0.4
TOP_PLATE = (0.395, UNIT + 0.005)
STRIP_X = (UNIT + 1.36, UNIT + 1.84)
MIDDLE = (TOP_PLATE[0] + TOP_PLATE[1]) / 2

# Metal3 of another net keeps 1.34 um from a capm (Magic's capm.11). The pitch leaves room for a
# strip of node metal3 between every two switched units, so no two bottom plates face each other:
# plate to plate coupling between bits adds capacitance only while one of the two is on, which bows
# the line. The rim under a switched plate takes its via to the track.
RIM = 0.6
SLOT_HALF = 0.65
MIM_SPACE = 1.34
WIDE_SPACE = 0.4
SHIELD = 0.4
KEEP_LEFT = MIM_SPACE - CAPM[0]
PITCH_X = PLATE_X + WIDE_SPACE + SHIELD + KEEP_LEFT + 0.04
PITCH_Y = CAPM[1] + MIM_SPACE + SHIELD + KEEP_LEFT + 0.11
AXIS_GAP = 1.0

SWITCH_W, SWITCH_L = 2, 0.15
TRACK = 0.8
WIRE = 0.4
TRACK_W = 0.2

# Per node: bit weights in units, fixed units, the width of the top-plate straps, and the switched
# block (rows, and the contents of its two centre columns, row by row from the bottom; every other
# column holds one bit).
# Node 1's straps are wider than node 2's. Over the fixed units they couple to the vss sheet in
# the row gaps, which adds to node 1's C0 and hardly to its step. That lowers the increment per
# code by about 0.15%, a finer setting between the span and step rows than one fixed unit (1.1%).
BANKS = {
    1: {"weights": [2, 4, 8, 16, 32], "fixed": 90, "rows": 8, "strap": 6.8,
        "centre": [(2, 2), (2, 2), (1, 1), (0, "fix"), ("fix", 0), (1, 1), (2, 2), (2, 2)]},
    2: {"weights": [1, 2, 4, 8, 16], "fixed": 31, "rows": 4, "strap": 4.6,
        "centre": [(2, 2), (1, "fix"), (0, 1), (2, 2)]},
}
# bits of the block's columns, from the axis outward; "c" is a centre column
BLOCK_COLUMNS = [4, 3, 4, "c", "c", 4, 3, 4]


class Drawing(Layout):
    """One top cell. Every coordinate is given for the n half (x from the axis outward) and drawn
    again mirrored for the p half."""

    def __init__(self, name, gds):
        super().__init__(name, "bank_")
        self.gds = gds
        self.side = 1

    def rect(self, layer, x1, y1, x2, y2, whole=False):
        """whole: x is already absolute (shapes that cross the axis)."""
        s = 1 if whole else self.side
        xa, xb = sorted((snap(s * x1), snap(s * x2)))
        box = db.DBox(xa, snap(min(y1, y2)), xb, snap(max(y1, y2)))
        self.top.shapes(self.idx[layer]).insert(box)

    def region(self, layer, region):
        shapes = region.transformed(db.Trans(db.Trans.M90)) if self.side < 0 else region
        self.top.shapes(self.idx[layer]).insert(shapes)

    def label(self, layer, text, x, y):
        """x is absolute."""
        for purpose in ("label", "pin"):
            self.top.shapes(self.idx[f"{layer}.{purpose}"]).insert(
                db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        self.rect(layer + ".pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1, whole=True)

    def load(self, name):
        return self.cell(self.gds[name])

    def place(self, name, x, y):
        if self.side > 0:
            trans = db.DTrans(db.DTrans.R0, db.DVector(snap(x), snap(y)))
        else:
            trans = db.DTrans(db.DTrans.M90, db.DVector(snap(-x), snap(y)))
        self.top.insert(db.DCellInstArray(self.load(name).cell_index(), trans))

    def m1_boxes(self, name):
        """m1 shapes of a generated device in its own frame."""
        cell = self.load(name)
        out = []
        it = cell.begin_shapes_rec(self.idx["m1"])
        while not it.at_end():
            out.append(it.shape().dbbox().transformed(it.dtrans()))
            it.next()
        return out


# floorplan of one half

def block_roles(bank):
    """Role of every unit of the switched block, [row][column]: a bit number or 'spare', a fixed unit."""
    roles = []
    for row in range(bank["rows"]):
        centre = iter(bank["centre"][row])
        roles.append([next(centre) if c == "c" else c for c in BLOCK_COLUMNS])
    counts = [sum(r.count(bit) for r in roles) for bit in range(5)]
    if counts != bank["weights"]:
        sys.exit(f"block holds {counts} units per bit, {bank['weights']} wanted")
    return [["spare" if role == "fix" else role for role in r] for r in roles]


def floorplan(bank):
    """Roles of the whole half, [row][column], inside one ring of dummies."""
    block = block_roles(bank)
    spares = sum(r.count("spare") for r in block)
    rows, cols = len(block), len(block[0])
    need = bank["fixed"] - spares

    # smallest inner region around the block that holds the fixed units
    best = None
    for inner_rows in range(rows + 2, rows + 12):
        for inner_cols in range(cols + 2, cols + 12):
            if inner_rows * inner_cols - rows * cols < need:
                continue
            key = (inner_rows * inner_cols * PITCH_X * PITCH_Y, abs(inner_rows * PITCH_Y - inner_cols * PITCH_X))
            if best is None or key < best[0]:
                best = (key, inner_rows, inner_cols)
    _, inner_rows, inner_cols = best

    grid = [["dummy"] * (inner_cols + 2) for _ in range(inner_rows + 2)]
    r0 = 1 + (inner_rows - rows) // 2
    c0 = 1 + (inner_cols - cols) // 2
    for r in range(rows):
        for c in range(cols):
            grid[r0 + r][c0 + c] = block[r][c]

    # fixed units nearest the block's centre first
    cy, cx = r0 + (rows - 1) / 2, c0 + (cols - 1) / 2
    free = [(r, c) for r in range(1, inner_rows + 1) for c in range(1, inner_cols + 1) if grid[r][c] == "dummy"]
    free.sort(key=lambda rc: (round(((rc[0] - cy) * PITCH_Y) ** 2 + ((rc[1] - cx) * PITCH_X) ** 2, 6), rc))

    # in pairs mirrored about the centre row, so each column's run crosses the centre gap
    for r, c in free:
        twin = int(round(2 * cy - r))
        if need >= 2 and grid[r][c] == "dummy" and grid[twin][c] == "dummy":
            grid[r][c] = grid[twin][c] = "fix"
            need -= 2
    if need:
        for r, c in free:
            centre_row = r in (r0 + rows // 2 - 1, r0 + rows // 2)
            if grid[r][c] == "dummy" and (centre_row or grid[r - 1][c] != "dummy" or grid[r + 1][c] != "dummy"):
                grid[r][c] = "fix"
                break
    return grid, (r0, c0, rows, cols)


def dbu_box(x1, y1, x2, y2):
    return db.Box(*[int(round(v * 1000)) for v in (x1, y1, x2, y2)])


def unit_origin(r, c):
    return AXIS_GAP + c * PITCH_X, r * PITCH_Y


def on_node(role):
    return role != "dummy"


def draw_half(d, bank, grid, block, side):
    d.side = side
    r0, c0, rows, cols = block
    nrows, ncols = len(grid), len(grid[0])

    # units
    for r in range(nrows):
        for c in range(ncols):
            d.place("mim", *unit_origin(r, c))

    # m3: one vss sheet over the fixed units and dummies, around the switched block
    islands = []
    keep = db.Region()
    for r in range(nrows):
        for c in range(ncols):
            role = grid[r][c]
            if role in ("dummy", "fix"):
                continue
            x, y = unit_origin(r, c)
            islands.append((r, c, role))
            keep.insert(dbu_box(x - KEEP_LEFT, y - KEEP_LEFT, x + PLATE_X + WIDE_SPACE, y + CAPM[1] + MIM_SPACE))
            d.rect("m3", x, y - RIM, x + PLATE_X, y)
    top = unit_origin(nrows - 1, 0)[1] + PLATE_Y + RIM
    block_box = db.Region(keep.bbox())
    d.region("m3", db.Region(dbu_box(0, -RIM, unit_origin(0, ncols - 1)[0] + PLATE_X, top)) - block_box)

    # m2 tracks under each block column, one per net, from its top unit down to the collector
    tracks = {}     # (column, net) -> x
    tops = {}
    for r, c, role in islands:
        net = "vss" if role == "spare" else role
        tracks.setdefault((c, net), None)
        tops[(c, net)] = max(tops.get((c, net), -1), r)
    order = [2, 1, 0, "vss", 3, 4]
    for c in sorted({c for c, _ in tracks}):
        nets = sorted((n for cc, n in tracks if cc == c), key=order.index)
        for i, net in enumerate(nets):
            tracks[(c, net)] = unit_origin(0, c)[0] + 1.0 + 2.6 * i
    for r, c, role in islands:
        net = "vss" if role == "spare" else role
        x, y = unit_origin(r, c)
        d.via2(tracks[(c, net)], y - RIM / 2)

    # Inside the block the node owns the strips of m3 between the units and strips of m2 under them,
    # between the tracks. The bottom plates then see the node, not vss or the substrate, so the
    # capacitance that a code switches is mostly as fixed a fraction of its MIM as the fixed part is,
    # and the trim ratio holds over the cap corner.
    # The strips keep 0.05 um more than 1.34 from the capm, because KLayout's capm.2b_a wants 1.2 um
    # from the plate outline, which is the capm grown by 0.14.
    # The m2 sheet leaves a slot of 2 SLOT_HALF around each track, wider than spacing needs. A track
    # couples to the sheet over its whole length, which adds most to the bits with few units, and the
    # wide slots take back as much sheet from under the centre columns, where those bits sit.
    inner = block_box.sized(-int(WIDE_SPACE * 1000))
    node_m3 = inner - keep.sized(50)
    d.region("m3", node_m3)
    node_m2 = inner.dup()
    for (c, net), x in tracks.items():
        node_m2 -= db.Region(dbu_box(x - SLOT_HALF, -1000, x + SLOT_HALF, top + 1000))
    d.region("m2", node_m2)
    for r in range(r0, r0 + rows - 1):
        y = unit_origin(r, 0)[1] + (CAPM[1] + MIM_SPACE + PITCH_Y - KEEP_LEFT) / 2
        for c in range(c0, c0 + cols):
            d.via3(unit_origin(r, c)[0] + MIDDLE, y, m3=0.4)
        for strip in node_m2.each():
            box = strip.bbox()
            if box.width() >= 500:
                d.via2(box.center().x / 1000, y)

    # collector under the array: the bits' m3 tracks with a vss track between every two
    collector_top = -1.25
    collector = {net: collector_top - WIRE / 2 - TRACK * i
                 for i, net in enumerate(["vss4", 4, "vss3", 3, "vss2", 2, "vss1", 1, "vss0", 0, "vss"])}
    for (c, net), x in tracks.items():
        y_top = unit_origin(tops[(c, net)], c)[1] - RIM / 2
        if net == "vss":
            # the block's spare fixed units reach the sheet in the row gap under the block
            y_end = unit_origin(r0, c)[1] - 1.47
            d.via2(x, y_end)
        else:
            y_end = collector[net]
            d.via2(x, y_end)
        d.rect("m2", x - TRACK_W / 2, y_end, x + TRACK_W / 2, y_top)

    # top plates: each column's run of node units joined on m4, the runs joined across the centre gap
    half = bank["strap"] / 2
    gap_row = r0 + rows // 2 - 1
    y_gap = unit_origin(gap_row, 0)[1]
    strap = (y_gap + PLATE_Y + 0.35, y_gap + PITCH_Y - 0.35)
    columns = []
    for c in range(ncols):
        run = [r for r in range(nrows) if on_node(grid[r][c])]
        if not run:
            continue
        if run != list(range(run[0], run[-1] + 1)) or not run[0] <= gap_row + 1 or not run[-1] >= gap_row:
            sys.exit(f"node units of column {c} are not one run at the centre gap: {run}")
        x, _ = unit_origin(0, c)
        low = min(unit_origin(run[0], c)[1] + UNIT / 2, strap[0])
        high = max(unit_origin(run[-1], c)[1] + UNIT / 2, strap[1])
        d.rect("m4", x + MIDDLE - half, low, x + MIDDLE + half, high)
        columns.append(x)
    d.rect("m4", columns[0] + MIDDLE - half, strap[0], columns[-1] + MIDDLE + half, strap[1])

    # dummies: top plate onto the bottom plate's own strip, so both plates are vss and LVS drops them
    for r in range(nrows):
        for c in range(ncols):
            if grid[r][c] == "dummy":
                x, y = unit_origin(r, c)
                d.rect("m4", x + TOP_PLATE[1] - 0.26, y + MIDDLE - 0.7, x + STRIP_X[1], y + MIDDLE + 0.7)

    return tracks, collector, strap


def switch_row(d, bank, block, tracks, collector):
    """Unit switches in one row under the block, one multi-finger device per bit."""
    r0, c0, rows, cols = block
    centre = (unit_origin(0, c0)[0] + unit_origin(0, c0 + cols - 1)[0] + PLATE_X) / 2
    y_dev = collector["vss"] - WIRE / 2 - 0.7 - 2.9
    order = [3, 1, 0, 2, 4]
    gap = 1.6
    widths = {bit: d.load(f"sw{bank['weights'][bit]}").dbbox().width() for bit in order}
    x = centre - (sum(widths.values()) + gap * (len(order) - 1)) / 2
    busy = sorted(tracks.values())

    def free(xx):
        return all(abs(xx - b) >= 0.9 for b in busy)

    def free_x(near, low, high):
        for k in range(400):
            xx = snap(near + (k + 1) // 2 * 0.1 * (1 if k % 2 else -1))
            if low <= xx <= high and free(xx):
                return xx
        sys.exit(f"no free x for a switch drop near {near} in {low} to {high}")

    t_y = {bit: y_dev - 0.6 - TRACK * bit for bit in range(5)}
    gates = {}
    source_y, drain_y = y_dev + 0.95, y_dev + 1.9
    first = None
    for bit in order:
        name = f"sw{bank['weights'][bit]}"
        box = d.load(name).dbbox()
        boxes = d.m1_boxes(name)
        strips = sorted((b for b in boxes if b.height() > 1.5), key=lambda b: b.center().x)

        # slide the device until its drains can rise between the array's tracks
        odd = [s.center().x for s in strips[1::2]]
        while not any(free(x - box.left + sx) for sx in odd):
            x += 0.1
        left = x - box.left
        d.place(name, left, y_dev)
        pads = [b for b in boxes if b.height() < 0.3]
        top = [b for b in pads if b.center().y > 1.5]
        bottom = [b for b in pads if b.center().y < 1.5]

        # gate: pads joined on m1 at top and bottom, down the device's left side, stub to its t track
        gx = left - 0.31
        d.rect("m1", left - 0.45, y_dev + 0.05, left + max(b.right for b in bottom), y_dev + 0.28)
        if top:
            d.rect("m1", left - 0.45, y_dev + 2.6, left + max(b.right for b in top), y_dev + 2.83)
            d.rect("m1", left - 0.45, y_dev + 0.05, left - 0.17, y_dev + 2.83)
        d.rect("m1", gx - 0.115, t_y[bit], gx + 0.115, y_dev + 0.28)
        d.via1(gx, t_y[bit])
        gates[bit] = gx

        # sources and drains: even strips on vss, odd strips on the bit
        drains = []
        for i, s in enumerate(strips):
            sx = left + s.center().x
            d.via1(sx, source_y if i % 2 == 0 else drain_y)
            if i % 2:
                drains.append(sx)
        middle = sum(drains) / len(drains)
        drop = min((sx for sx in drains if free(sx)), key=lambda sx: abs(sx - middle))
        d.rect("m2", min(drains + [drop]) - 0.16, drain_y - 0.16, max(drains + [drop]) + 0.16, drain_y + 0.16)
        d.rect("m2", drop - WIRE / 2, drain_y, drop + WIRE / 2, collector[bit])
        d.via2(drop, collector[bit])
        tracks[("drop", bit)] = drop
        if first is None:
            first = left - 1.2
        x += box.width() + gap
    last = x - gap + 0.6

    # sources on one m2 line, down to the tap rail and up to the sheet at both ends
    d.rect("m2", first - 0.16, source_y - 0.16, last + 0.16, source_y + 0.16)
    rail_y = t_y[4] - 0.9
    for end in (first, last):
        d.via1(end, source_y)
        d.rect("m1", end - 0.13, rail_y, end + 0.13, source_y)
    up = free_x(last, last, last + PITCH_X)
    d.rect("m2", last, source_y - 0.16, up, source_y + 0.16)
    d.rect("m2", up - WIRE / 2, source_y, up + WIRE / 2, -RIM / 2)
    d.via2(up, -RIM / 2)

    # collector: one m3 track per bit over its array tracks and its drop, vss tracks over them all
    spans = {}
    for bit in range(5):
        xs = [x for (c, net), x in tracks.items() if net == bit]
        spans[bit] = (min(xs) - WIRE / 2 - 0.1, max(xs) + WIRE / 2 + 0.1)
    shield = (min(a for a, _ in spans.values()) - 0.6, max(max(b for _, b in spans.values()) + 0.6, up + 0.3))
    for net, y in collector.items():
        a, b = spans[net] if net in spans else shield
        d.rect("m3", a, y - WIRE / 2, b, y + WIRE / 2)
        if net not in spans:
            d.via2(up, y)
    return gates, t_y, rail_y, (first, last)


def build(node, gds):
    bank = BANKS[node]
    name = f"pb_capbank{node}"
    d = Drawing(name, gds)
    grid, block = floorplan(bank)
    for weight in bank["weights"]:
        d.load(f"sw{weight}")

    rows = []
    for side in (-1, 1):
        tracks, collector, strap = draw_half(d, bank, grid, block, side)
        rows.append((side, switch_row(d, bank, block, tracks, collector), strap))

    # trim pins: each t track from the p switch to the n switch, labelled on the axis
    d.side = 1
    (_, (gates_p, t_y, rail_y, ends_p), strap_p), (_, (gates_n, _, _, ends_n), strap_n) = rows
    for bit in range(5):
        x = max(gates_p[bit], gates_n[bit])
        d.rect("m2", -x - 0.16, t_y[bit] - 0.16, x + 0.16, t_y[bit] + 0.16, whole=True)
        d.label("m2", f"t{bit}", 0, t_y[bit])
    span = max(ends_p[1], ends_n[1]) + 0.5
    d.rail("vss", rail_y, -span, span)

    # ports on their metal
    x_block = unit_origin(0, block[1])[0] + MIDDLE
    d.label("m4", "p", -x_block, (strap_p[0] + strap_p[1]) / 2)
    d.label("m4", "n", x_block, (strap_n[0] + strap_n[1]) / 2)
    d.label("m3", "vss", 0, PITCH_Y / 2)

    counts = {"fix": 0, "spare": 0, "dummy": 0}
    for row in grid:
        for role in row:
            if role in counts:
                counts[role] += 1
    path = os.path.join(OUT, f"{name}.gds")
    d.ly.write(path)
    box = d.top.dbbox()
    print(f"wrote {path}: {len(grid)} x {len(grid[0])} units per side, {counts['fix'] + counts['spare']} fixed, "
          f"{counts['dummy']} dummies, {box.width():.2f} x {box.height():.2f} um")


def main():
    specs = {"mim": ("cap_mim_m3_1", {"w": UNIT, "l": UNIT})}
    for bank in BANKS.values():
        for weight in bank["weights"]:
            specs[f"sw{weight}"] = mos(("nfet_01v8", SWITCH_W, SWITCH_L, weight), "bottom")
    gds = magic_devices(specs, WORK)
    for node in BANKS:
        build(node, gds)


if __name__ == "__main__":
    main()
