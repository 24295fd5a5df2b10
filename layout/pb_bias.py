#!/usr/bin/env python3
"""Draws the bias cell pb_bias, flat, into build/layout/pb_bias.gds."""

import os
import subprocess
import sys

import klayout.db as db

# device sizes: model, finger width, length, fingers
DEVICES = {
    "gm": ("nfet_01v8_lvt", 6, 0.5, 2),          # xmn1a..b, xmn2a..h, two units per device
    "gm_dummy": ("nfet_01v8_lvt", 6, 0.5, 1),
    "xmnc": ("nfet_01v8_lvt", 4, 0.5, 2),        # xmnc1, xmnc2
    "xmncd": ("nfet_01v8_lvt", 2, 0.5, 1),       # xmncd, xmnsa, xmsense
    "xmnct": ("nfet_01v8_lvt", 1.25, 2, 1),      # xmnct, xmnsb
    "xmstart": ("nfet_01v8", 1, 1, 1),
    "mirror": ("pfet_01v8", 6, 2, 36),           # xmp1a..b, xmp2a..b, xmp3, xmpout1..4, two dummies
    "xmpc": ("pfet_01v8_lvt", 8, 0.5, 4),        # xmpc1, xmpc2
    "xmpcout": ("pfet_01v8_lvt", 8, 0.5, 2),
    "xmpcd": ("pfet_01v8_lvt", 8, 0.5, 1),
    "xmpct": ("pfet_01v8_lvt", 2.6, 2, 1),
    "xmpull": ("pfet_01v8", 0.42, 20, 1),
}
RES_L = 13.4

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")
WORK = os.path.join(OUT, "pb_bias")

LAYERS = {
    "nwell": (64, 20), "tap": (65, 44), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
    "m2.label": (69, 5), "m2.pin": (69, 16), "m3.label": (70, 5), "m3.pin": (70, 16),
}

TRACK = 0.6        # m2 track pitch in a channel
TRACK_W = 0.32
VERT_W = 0.4       # m3 verticals
GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 3)


# devices from Magic's generators

def magic_devices(specs):
    """Runs Magic once; specs maps a name to (device, generator parameters). One GDS per name."""
    os.makedirs(WORK, exist_ok=True)
    lines = [
        "proc gen {device name args} {",
        "  load $name",
        "  box values 0 0 0 0",
        "  set p [sky130::sky130_fd_pr__${device}_defaults]",
        "  foreach {k v} $args { dict set p $k $v }",
        "  magic::gencell sky130::sky130_fd_pr__$device x$name {*}$p",
        "  gds write dev_$name.gds",
        "}",
    ]
    for name, (device, params) in specs.items():
        lines.append(f"gen {device} {name} " + " ".join(f"{k} {v}" for k, v in params.items()))
    lines.append("quit -noprompt")
    with open(os.path.join(WORK, "devices.tcl"), "w") as f:
        f.write("\n".join(lines) + "\n")
    paths = {name: os.path.join(WORK, f"dev_{name}.gds") for name in specs}
    for path in paths.values():
        if os.path.exists(path):
            os.remove(path)

    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    log = os.path.join(WORK, "devices.log")
    with open(log, "w") as f:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "devices.tcl"], cwd=WORK,
                       stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    for path in paths.values():
        if not os.path.exists(path):
            sys.exit(f"Magic wrote no {path}, see {log}")
    return paths


def mos(name, gates, fingers=None):
    """A MOS without guard ring, gate contacts on one side only."""
    device, w, l, nf = DEVICES[name]
    return (device, {"w": w, "l": l, "nf": nf if fingers is None else fingers, "guard": 0,
                     "topc": int(gates == "top"), "botc": int(gates == "bottom")})


# drawing

class Layout:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("pb_bias")
        self.idx = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.cells = {}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.idx[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.rect("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.square("m2", x, y, 0.32)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("m2", x, y, 0.4)
        self.square("m3", x, y, 0.4)

    def label(self, layer, text, x, y):
        for purpose in ("label", "pin"):
            where = db.DTrans(db.DVector(snap(x), snap(y)))
            self.top.shapes(self.idx[f"{layer}.{purpose}"]).insert(db.DText(text, where))
        self.square(layer + ".pin", x, y, 0.2)

    def cell(self, gds):
        if gds not in self.cells:
            lib = db.Layout()
            lib.read(gds)
            cell = self.ly.create_cell("pb_bias_" + os.path.basename(gds)[4:-4])
            cell.copy_tree(lib.top_cell())
            self.cells[gds] = cell
        return self.cells[gds]


L = Layout()
VERTICALS = {}     # net -> x of its m3 verticals
VERT = {}          # (net, x) -> y of every via2 on that vertical
LATER = []         # drawing that waits for the final row heights


class Device:
    """A generated device placed in the top cell, its terminals found from its metal1."""

    def __init__(self, gds):
        self.inst = L.top.insert(db.DCellInstArray(L.cell(gds).cell_index(), db.DTrans()))
        box = self.bbox()
        self.move(-box.left, -box.bottom)

    def bbox(self):
        return self.inst.dbbox()

    def move(self, dx, dy):
        self.inst.transform(db.DTrans(db.DVector(snap(dx), snap(dy))))

    def place(self, left=None, bottom=None):
        box = self.bbox()
        self.move(0 if left is None else left - box.left, 0 if bottom is None else bottom - box.bottom)

    def shapes(self, layer):
        out = []
        it = L.top.begin_shapes_rec_touching(L.idx[layer], self.bbox())
        while not it.at_end():
            if it.path() and it.path()[0].inst() == self.inst:
                out.append(it.shape().dbbox().transformed(it.dtrans()))
            it.next()
        return out

    def strips(self):
        return sorted((b for b in self.shapes("m1") if b.width() < 0.28), key=lambda b: b.center().x)

    def pads(self):
        return sorted((b for b in self.shapes("m1") if b.width() >= 0.28), key=lambda b: b.center().x)


def shared_rail(rail, drains, gate):
    """Nets of a multi-finger device with every source on the rail and a dummy finger at each end."""
    strips = [rail, rail]
    for d in drains:
        strips += [d, rail]
    strips.append(rail)
    return strips, ["tie"] + [gate] * (2 * len(drains)) + ["tie"]


def centred(half, centre):
    """Left to right: the half reversed, the centre, then the half again."""
    return list(reversed(half)) + [centre] + list(half)


# routing: rows of devices with a channel of m2 tracks on each side, m3 verticals between channels

class Channel:
    def __init__(self, name, rail=None):
        self.name = name
        self.rail = rail
        self.stubs = []       # (x, net, y of the terminal's end, width)

    def add(self, x, net, y, width=0.23, dev=None):
        """The terminal's end y is kept relative to dev, which moves once the rows are stacked."""
        if dev is not None:
            offset = y - dev.bbox().bottom
            y = (lambda d, dy: lambda: d.bbox().bottom + dy)(dev, offset)
        self.stubs.append((x, net, y, width))

    def nets(self):
        return {n for _, n, _, _ in self.stubs if n != self.rail}

    def assign(self, verticals):
        xs = {}
        for x, n, _, _ in self.stubs:
            if n != self.rail:
                xs.setdefault(n, []).append(x)
        self.via2 = {}
        for n, points in xs.items():
            if n in verticals:
                vx = min(verticals[n], key=lambda v: abs(v - sum(points) / len(points)))
                points.append(vx)
                self.via2[n] = vx
        self.span = {n: (min(p) - 0.3, max(p) + 0.3) for n, p in xs.items()}

        # left-edge packing into the fewest tracks
        slots = []
        self.slot = {}
        for n, (a, b) in sorted(self.span.items(), key=lambda kv: kv[1][0]):
            for i, taken in enumerate(slots):
                if all(a > d + 0.4 or b < c - 0.4 for c, d in taken):
                    taken.append((a, b))
                    self.slot[n] = i
                    break
            else:
                self.slot[n] = len(slots)
                slots.append([(a, b)])
        self.count = len(slots)

    def height(self):
        return 0.9 + (self.count - 1) * TRACK if self.count else 0.6

    def track_y(self, net):
        return self.y0 + self.sign * (0.45 + self.slot[net] * TRACK)

    def draw(self, y0, sign, rail_y=None):
        """y0 is the row's edge; sign is +1 when the tracks stack upward from it."""
        self.y0, self.sign = y0, sign
        for x, n, y, w in self.stubs:
            y = y() if callable(y) else y
            if n == self.rail:
                L.rect("m1", x - w / 2, y, x + w / 2, rail_y)
                continue
            ty = self.track_y(n)
            L.rect("m1", x - w / 2, y, x + w / 2, ty)
            L.via1(x, ty)
        for n, (a, b) in self.span.items():
            ty = self.track_y(n)
            L.rect("m2", a, ty - TRACK_W / 2, b, ty + TRACK_W / 2)
            if n in self.via2:
                L.via2(self.via2[n], ty)
                VERT.setdefault((n, self.via2[n]), []).append(ty)


def rail(net, y, x1, x2, well=False):
    """Tap strip with m1 on top: p+ for vss, n+ in its n-well for vdd."""
    L.rect("tap", x1, y - 0.25, x2, y + 0.25)
    L.rect("nsdm" if well else "psdm", x1 - 0.125, y - 0.375, x2 + 0.125, y + 0.375)
    if well:
        L.rect("nwell", x1 - 0.2, y - 0.45, x2 + 0.2, y + 0.45)
    count = int((x2 - x1 - 0.4) / 0.5)
    start = (x1 + x2) / 2 - count * 0.25
    for i in range(count + 1):
        L.square("licon", start + i * 0.5, y, 0.17)
        L.square("mcon", start + i * 0.5, y, 0.17)
    L.rect("li", x1, y - 0.17, x2, y + 0.17)
    L.rect("m1", x1, y - 0.2, x2, y + 0.2)
    for vx in VERTICALS.get(net, []):
        L.via1(vx, y)
        L.via2(vx, y)
        VERT.setdefault((net, vx), []).append(y)


def terminals(dev, strip_nets, gate_nets, sd, gate):
    """Stubs of one device into its source-drain channel and its gate channel."""
    strips, pads = dev.strips(), dev.pads()
    if len(strips) != len(strip_nets) or len(pads) != len(gate_nets):
        sys.exit(f"{dev.inst.cell.name}: {len(strips)} strips and {len(pads)} gate pads "
                 f"for nets {strip_nets} {gate_nets}")
    pads_top = pads[0].center().y > dev.bbox().center().y
    for box, net in zip(strips, strip_nets):
        sd.add(box.center().x, net, box.bottom if pads_top else box.top, dev=dev)
    for i, (box, net) in enumerate(zip(pads, gate_nets)):
        if net != "tie":
            gate.add(box.center().x, net, box.top if pads_top else box.bottom, dev=dev)
            continue

        # dummy gate tied to the end strip beside it
        strip = strips[0] if i == 0 else strips[-1]
        end = strip.top if pads_top else strip.bottom
        edge = box.top if pads_top else box.bottom
        x1, x2 = (strip.left, box.left + 0.2) if i == 0 else (box.right - 0.2, strip.right)
        base = dev.bbox().bottom
        LATER.append((lambda d, x1, x2, y1, y2: lambda: L.rect(
            "m1", x1, d.bbox().bottom + y1, x2, d.bbox().bottom + y2))(dev, x1, x2, end - base, edge - base))


def row(devices, left, gap=0.6):
    """Places devices side by side from left, bottoms at 0."""
    x = left
    for d in devices:
        d.place(left=x, bottom=0)
        x += d.bbox().width() + gap
    return devices


def centre_row(devices, gap=0.6):
    width = sum(d.bbox().width() for d in devices) + gap * (len(devices) - 1)
    return row(devices, -width / 2, gap)


def lift(devices, y, align="bottom"):
    for d in devices:
        box = d.bbox()
        d.move(0, y - (box.bottom if align == "bottom" else box.top))


def extent(devices):
    box = db.DBox()
    for d in devices:
        box += d.bbox()
    return box


def generator_specs():
    specs = {name: mos(name, "top") for name in ("gm", "gm_dummy", "xmnc", "xmncd", "xmnct", "xmstart")}
    specs.update({name: mos(name, "top") for name in ("xmpc", "xmpcout", "xmpcd", "xmpct", "xmpull")})
    specs["mirror"] = mos("mirror", "bottom")
    specs["res"] = ("res_high_po_5p73", {"l": RES_L, "nx": 4, "guard": 0})
    return specs


def build():
    gds = magic_devices(generator_specs())

    def dev(name):
        return Device(gds[name])

    # mirror drains from the axis outward with xmp3 on the axis, so every unit's centroid lies on it
    mirror_drains = centred(["psrc2", "psrc1", "psrcout4", "psrcout3", "psrc2", "psrc1", "psrcout2",
                             "psrcout1"], "ncasc")
    if len(mirror_drains) * 2 + 2 != DEVICES["mirror"][3]:
        sys.exit("the mirror row is drawn for 17 drains of two fingers each")

    # rows, left to right: the resistor beside the gm array, which sits on the axis under the
    # mirror, and start-up and cascode bias at the right-hand end
    gm = centre_row([dev("gm_dummy"), dev("gm"), dev("gm"), dev("gm"), dev("gm"), dev("gm"), dev("gm_dummy")])
    nbias = row([dev(name) for name in ("xmnc", "xmnc", "xmncd", "xmnct", "xmncd", "xmnct", "xmncd")],
                extent(gm).right + 1.5)
    start = row([dev("xmstart")], extent(nbias).right + 1.5)
    nmos = gm + nbias + start
    res = [dev("res")]
    res[0].place(left=extent(gm).left - 3.0 - res[0].bbox().width())
    casc = centre_row([dev(name) for name in ("xmpcout", "xmpcout", "xmpc", "xmpc", "xmpcout", "xmpcout")])
    pbias = row([dev("xmpcd"), dev("xmpct"), dev("xmpull")], extent(casc).right + 1.5)
    mirror = centre_row([dev("mirror")])
    pmos = casc + pbias

    everything = nmos + res + pmos + mirror
    box = extent(everything)
    x_left, x_right = snap(box.left - 1.5), snap(box.right + 1.5)
    VERTICALS.update({"vss": [x_left, x_right], "vdd": [x_left + 0.8, x_right - 0.8]})
    rail_x = (x_left - 0.4, x_right + 0.4)

    ch = {name: Channel(name, rail_net) for name, rail_net in [
        ("n_sd", "vss"), ("n_g", None), ("res_bot", None), ("res_top", None),
        ("p_sd", "vdd"), ("p_g", None), ("mir_g", None), ("mir_sd", "vdd")]}

    # gm array, the two units of xmn1 on the axis and four of xmn2 on each side, a dummy at each end
    unit_b = (["rtop", "ndrain2", "rtop"], ["ngate"] * 2)
    unit_a = (["vss", "ndrain1", "vss"], ["ngate"] * 2)
    dummy = (["vss", "vss"], ["tie"])
    for d, nets in zip(gm, [dummy, unit_b, unit_b, unit_a, unit_b, unit_b, dummy]):
        terminals(d, *nets, ch["n_sd"], ch["n_g"])

    # NMOS cascodes, their bias stacks and the start-up switch
    nets = [(["ndrain1", "ngate", "ndrain1"], ["ncasc"] * 2), (["ndrain2", "pgate", "ndrain2"], ["ncasc"] * 2),
            (["ntriode", "ncasc"], ["ncasc"]), (["vss", "ntriode"], ["ncasc"]),
            (["nsink", "pcasc"], ["ncasc"]), (["vss", "nsink"], ["ncasc"]),
            (["vss", "kick"], ["ngate"]), (["vss", "pgate"], ["kick"])]
    for d, (s, g) in zip(nbias + start, nets):
        terminals(d, s, g, ch["n_sd"], ch["n_g"])

    # PMOS cascodes and their bias, start-up pull-up
    nets = [(["psrcout1", "ib1", "psrcout1"], ["pcasc"] * 2), (["psrcout2", "ib2", "psrcout2"], ["pcasc"] * 2),
            (["psrc1", "ngate"] * 2 + ["psrc1"], ["pcasc"] * 4), (["psrc2", "pgate"] * 2 + ["psrc2"], ["pcasc"] * 4),
            (["psrcout3", "ib3", "psrcout3"], ["pcasc"] * 2), (["psrcout4", "ib4", "psrcout4"], ["pcasc"] * 2),
            (["ptriode", "pcasc"], ["pcasc"]), (["vdd", "ptriode"], ["pcasc"]), (["vdd", "kick"], ["vss"])]
    for d, (s, g) in zip(pmos, nets):
        terminals(d, s, g, ch["p_sd"], ch["p_g"])
    terminals(mirror[0], *shared_rail("vdd", mirror_drains, "pgate"), ch["mir_sd"], ch["mir_g"])

    # resistor: xr1 from rtop down to rmid, xr2 from rmid up to vss, a dummy strip each side
    heads = sorted(res[0].shapes("m1"), key=lambda b: (b.center().x, b.center().y))
    for i, (top_net, bottom_net) in enumerate([("vss", "vss"), ("rtop", "rmid"), ("vss", "rmid"), ("vss", "vss")]):
        low, high = heads[2 * i], heads[2 * i + 1]
        ch["res_top"].add(high.center().x, top_net, high.top, width=0.5, dev=res[0])
        ch["res_bot"].add(low.center().x, bottom_net, low.bottom, width=0.5, dev=res[0])

    # verticals of the nets that cross channels, near their own devices
    where = {}
    for c in ch.values():
        for n in c.nets():
            where.setdefault(n, set()).add(c.name)
    used = [x for xs in VERTICALS.values() for x in xs]

    # The resistor's channels share their height with the NMOS row's channels, so every vertical
    # stays to the right of the resistor, and no track of the NMOS row reaches over it.
    clear = extent(res).right + 1.0
    for n, names in sorted(where.items()):
        if len(names) > 1 and n not in VERTICALS:
            xs = [x for c in ch.values() for x, m, _, _ in c.stubs if m == n]
            centre = snap(sum(xs) / len(xs))
            for k in range(200):
                x = snap(centre + (k + 1) // 2 * 0.8 * (1 if k % 2 else -1))
                if x > clear and all(abs(x - u) >= 0.8 for u in used):
                    break
            else:
                sys.exit(f"no room for a vertical of {n}")
            VERTICALS[n] = [x]
            used.append(x)
    for c in ch.values():
        c.assign(VERTICALS)

    # stack from the bottom: NMOS row with the resistor beside it, PMOS cascodes, mirror under the vdd rail
    y = 0.35
    rail("vss", y, *rail_x)
    y += 0.35 + ch["n_sd"].height()
    lift(nmos, y)
    ch["n_sd"].draw(y, -1, rail_y=0.35)
    y = extent(nmos).top
    ch["n_g"].draw(y, 1)
    y += ch["n_g"].height()

    lift(res, max(extent(nmos).bottom, 0.35 + 0.5 + ch["res_bot"].height()))
    ch["res_bot"].draw(extent(res).bottom, -1)
    ch["res_top"].draw(extent(res).top, 1)

    y = max(y, extent(res).top + ch["res_top"].height()) + 1.7
    well_bottom = y - 0.8
    rail("vdd", y, *rail_x, well=True)
    rail_y = y
    y += 0.35 + ch["p_sd"].height()
    lift(pmos, y)
    ch["p_sd"].draw(y, -1, rail_y=rail_y)
    y = extent(pmos).top
    ch["p_g"].draw(y, 1)
    y += ch["p_g"].height() + ch["mir_g"].height()
    lift(mirror, y)
    ch["mir_g"].draw(y, -1)
    y = extent(mirror).top
    ch["mir_sd"].draw(y, 1, rail_y=y + ch["mir_sd"].height() + 0.35)
    y += ch["mir_sd"].height() + 0.35
    rail("vdd", y, *rail_x, well=True)
    L.rect("nwell", rail_x[0] - 0.2, well_bottom, rail_x[1] + 0.2, y + 0.45)

    for draw in LATER:
        draw()

    for (net, x), ys in VERT.items():
        if len(ys) > 1:
            L.rect("m3", x - VERT_W / 2, min(ys) - 0.2, x + VERT_W / 2, max(ys) + 0.2)

    # ports: supplies on their verticals, outputs on their tracks
    for net in ("vdd", "vss"):
        x = VERTICALS[net][0]
        ys = VERT[(net, x)]
        L.label("m3", net, x, (min(ys) + max(ys)) / 2)
    for net in ("ib1", "ib2", "ib3", "ib4"):
        a, b = ch["p_sd"].span[net]
        L.label("m2", net, (a + b) / 2, ch["p_sd"].track_y(net))

    path = os.path.join(OUT, "pb_bias.gds")
    L.ly.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    build()
