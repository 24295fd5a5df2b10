#!/usr/bin/env python3
"""Draws pb_gm with its pb_cmfb, flat, into build/layout/pb_gm.gds."""

import os
import subprocess
import sys

import klayout.db as db

# device sizes: model, finger width, length, fingers
DEVICES = {
    "xm1": ("nfet_01v8_lvt", 6, 0.5, 8),
    "xm2": ("nfet_01v8", 2.4, 1, 16),
    "xmns": ("nfet_01v8", 2.4, 1, 16),
    "xmb0": ("nfet_01v8", 2.4, 1, 2),
    "xm3": ("pfet_01v8", 4.6, 1, 20),
    "xm3c": ("pfet_01v8", 2.5, 0.5, 8),
    "xm4": ("pfet_01v8_lvt", 5, 0.35, 16),
    "xm5": ("nfet_01v8", 8, 0.5, 2),
    "xmbp1": ("nfet_01v8", 2.4, 1, 1),
    "xmbp2": ("pfet_01v8", 3.96, 1, 1),
    "xmbp3": ("pfet_01v8_lvt", 5, 0.35, 1),
    "xmbc1": ("nfet_01v8", 1.2, 1, 1),
    "xmbc2": ("pfet_01v8_lvt", 1.6, 2, 1),
    "xmbn1": ("pfet_01v8_lvt", 4, 1, 1),
    "xmbn2": ("nfet_01v8", 0.42, 3, 1),
    "xmbn3": ("nfet_01v8", 1.2, 1, 1),
    "xmbn4": ("pfet_01v8_lvt", 4, 1, 1),
    "xma": ("nfet_01v8", 8, 1, 2),        # xma1, xma2, xmb1, xmb2
    "xmt": ("nfet_01v8", 2.4, 1, 1),     # xmta, xmtb
    "xmlx": ("pfet_01v8", 2.5, 0.5, 1),
    "xmlxc": ("pfet_01v8_lvt", 2, 0.35, 1),
    "xmly": ("pfet_01v8", 2.5, 0.5, 1),
    "xmlyc": ("pfet_01v8_lvt", 2, 0.35, 1),
}
RES_L = 13
MIM_W = MIM_L = 9.75

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

LAYERS = {
    "nwell": (64, 20), "tap": (65, 44), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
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
    os.makedirs(OUT, exist_ok=True)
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
    with open(os.path.join(OUT, "devices.tcl"), "w") as f:
        f.write("\n".join(lines) + "\n")
    for name in specs:
        if os.path.exists(os.path.join(OUT, f"dev_{name}.gds")):
            os.remove(os.path.join(OUT, f"dev_{name}.gds"))

    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    log = os.path.join(OUT, "devices.log")
    with open(log, "w") as f:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "devices.tcl"], cwd=OUT,
                       stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    paths = {name: os.path.join(OUT, f"dev_{name}.gds") for name in specs}
    for path in paths.values():
        if not os.path.exists(path):
            sys.exit(f"Magic wrote no {path}, see {log}")
    return paths


def mos(device, w, l, nf, gates):
    """A MOS without guard ring, gate contacts on one side only."""
    return (device, {"w": w, "l": l, "nf": nf, "guard": 0,
                     "topc": int(gates == "top"), "botc": int(gates == "bottom")})


# drawing

class Layout:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("pb_gm")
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

    def via3(self, x, y):
        # m3 at 0.5 um meets the minimum area where this stack has no other m3
        self.square("via3", x, y, 0.2)
        self.square("m3", x, y, 0.5)
        self.square("m4", x, y, 0.4)

    def label(self, layer, text, x, y):
        for purpose in ("label", "pin"):
            where = db.DTrans(db.DVector(snap(x), snap(y)))
            self.top.shapes(self.idx[f"{layer}.{purpose}"]).insert(db.DText(text, where))
        self.square(layer + ".pin", x, y, 0.2)

    def cell(self, gds):
        if gds not in self.cells:
            lib = db.Layout()
            lib.read(gds)
            cell = self.ly.create_cell(os.path.basename(gds)[4:-4])
            cell.copy_tree(lib.top_cell())
            self.cells[gds] = cell
        return self.cells[gds]


L = Layout()
VERTICALS = {}     # net -> x of its m3 verticals
VERT = {}          # (net, x) -> y of every via2 on that vertical
LATER = []         # drawing that waits for the final row heights


class Device:
    """A generated device placed in the top cell, its terminals found from its metal1."""

    def __init__(self, gds, mirror=False):
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0)
        self.inst = L.top.insert(db.DCellInstArray(L.cell(gds).cell_index(), trans))
        box = self.bbox()
        self.move(-box.left, -box.bottom)

    def bbox(self):
        return self.inst.dbbox()

    def move(self, dx, dy):
        self.inst.transform(db.DTrans(db.DVector(snap(dx), snap(dy))))

    def place(self, left=None, bottom=None, cx=None):
        box = self.bbox()
        if cx is not None:
            left = cx - box.width() / 2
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


# finger patterns

def abba(count, p, n):
    """count fingers' drains of each of p and n, from the axis outward: p n n p p n n p ..."""
    return [(p, n, n, p)[i % 4] for i in range(2 * count)]


def swap(net):
    return {"fp": "fn", "fn": "fp", "s1p": "s1n", "s1n": "s1p", "dp": "dn", "dn": "dp"}.get(net, net)


def mirrored(half, centre=()):
    """Left to right: the half reversed, the centre, then the half with its sides swapped."""
    return list(reversed(half)) + list(centre) + [swap(x) for x in half]


def shared_rail(rail, drains, gate):
    """Nets of a multi-finger device with every source on the rail and a dummy finger at each end."""
    strips = [rail, rail]
    for d in drains:
        strips += [d, rail]
    strips.append(rail)
    return strips, ["tie"] + [gate] * (2 * len(drains)) + ["tie"]


# routing: rows of devices with a channel of m2 tracks on each side, m3 verticals between channels

class Channel:
    def __init__(self, name, rail=None, order=()):
        self.name = name
        self.rail = rail
        self.order = list(order)
        self.stubs = []       # (x, net, y of the terminal's end, width)
        self.extra = []       # (x, net): connections that arrive from above on m3 or m4

    def add(self, x, net, y, width=0.23, dev=None):
        """The terminal's end y is kept relative to dev, which moves once the rows are stacked."""
        if dev is not None:
            offset = y - dev.bbox().bottom
            y = (lambda d, dy: lambda: d.bbox().bottom + dy)(dev, offset)
        self.stubs.append((x, net, y, width))

    def nets(self):
        return {n for _, n, _, _ in self.stubs if n != self.rail} | {n for _, n in self.extra}

    def assign(self, verticals):
        xs = {}
        for x, n, _, _ in self.stubs:
            if n != self.rail:
                xs.setdefault(n, []).append(x)
        for x, n in self.extra:
            xs.setdefault(n, []).append(x)
        self.via2 = {}
        for n, points in xs.items():
            if n in verticals:
                vx = min(verticals[n], key=lambda v: abs(v - sum(points) / len(points)))
                points.append(vx)
                self.via2[n] = vx
        self.span = {n: (min(p) - 0.3, max(p) + 0.3) for n, p in xs.items()}

        # ordered nets first, then the rest packed wherever their spans leave room
        slots = [[] for _ in self.order]
        self.slot = {}
        for i, group in enumerate(self.order):
            for n in (group,) if isinstance(group, str) or group is None else group:
                if n in self.span:
                    slots[i].append(self.span[n])
                    self.slot[n] = i
        for n, (a, b) in sorted(self.span.items(), key=lambda kv: kv[1][0]):
            if n in self.slot:
                continue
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


def row(devices, cx=0.0, gap=0.6):
    """Places devices side by side, centred on cx, bottoms at 0."""
    width = sum(d.bbox().width() for d in devices) + gap * (len(devices) - 1)
    x = cx - width / 2
    for d in devices:
        d.place(left=x, bottom=0)
        x += d.bbox().width() + gap
    return devices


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
    def size(name, gates, fingers=None):
        device, w, l, nf = DEVICES[name]
        return mos(device, w, l, nf if fingers is None else fingers, gates)

    w, l = DEVICES["xm2"][1:3]
    if DEVICES["xmns"][1:3] != (w, l) or DEVICES["xmb0"][1:3] != (w, l) or DEVICES["xmb0"][3] != 2:
        sys.exit("tails, sinks and diode share one device: same finger width and length, one diode drain")
    if DEVICES["xm1"][3] != 8:
        sys.exit("the common-centroid input rows are drawn for 8 fingers per device")

    specs = {
        "tail": size("xm2", "top", 2 + DEVICES["xm2"][3] * 2 + DEVICES["xmns"][3] * 2 + 2),
        "fold": size("xm3", "bottom", 2 + DEVICES["xm3"][3] * 2),
        "steer": size("xm3c", "bottom", 2 + DEVICES["xm3c"][3]),
        "xm5": size("xm5", "top"),
        "xm4": size("xm4", "bottom"),
        "xma": size("xma", "top", 2 * DEVICES["xma"][3]),
        "res": ("res_high_po_5p73", {"l": RES_L, "nx": 4, "guard": 0}),
        "mim": ("cap_mim_m3_1", {"w": MIM_W, "l": MIM_L}),
    }
    for side in ("top", "bottom"):
        for fingers in (1, 2, 4):
            specs[f"in{fingers}_{side}"] = size("xm1", side, fingers)
    for name in ("xmbp1", "xmbc1", "xmbn2", "xmbn3", "xmt"):
        specs[name] = size(name, "top")
    for name in ("xmbp2", "xmbp3", "xmbc2", "xmbn1", "xmbn4", "xmlx", "xmlxc", "xmly", "xmlyc"):
        specs[name] = size(name, "bottom")
    return specs


def build():
    gds = magic_devices(generator_specs())

    def dev(name, mirror=False):
        return Device(gds[name], mirror)

    # drains of the shared-source rows, mirrored about the axis
    tail_drains = mirrored(abba(DEVICES["xm2"][3] // 4, "s1p", "s1n") + abba(DEVICES["xmns"][3] // 4, "dp", "dn"),
                           centre=["ib"])
    fold_drains = mirrored(abba(DEVICES["xm3"][3] // 4, "fp", "fn"))
    steer_half = abba(DEVICES["xm3c"][3] // 4, "fp", "fn")

    # rows, left to right
    bias_n_left = row([dev("xmbn2"), dev("xmbc1"), dev("xmt"), dev("xma")])
    bias_n_right = row([dev("xma"), dev("xmt"), dev("xmbp1"), dev("xmbn3")])
    shift = -0.6 - extent(bias_n_left).right
    for d in bias_n_left:
        d.move(shift, 0)
    shift = 0.6 - extent(bias_n_right).left
    for d in bias_n_right:
        d.move(shift, 0)
    bias_n = bias_n_left + bias_n_right
    bias_p = row([dev(name) for name in ("xmbp2", "xmbp3", "xmbc2", "xmbn4", "xmbn1", "xmlx", "xmlxc",
                                         "xmly", "xmlyc")], gap=1.0)
    tail = row([dev("tail")])
    res = row([dev("res")])
    mim_p, mim_n = dev("mim"), dev("mim", mirror=True)
    mim_p.place(left=res[0].bbox().left - 1.5 - mim_p.bbox().width(), bottom=0)
    mim_n.place(left=res[0].bbox().right + 1.5, bottom=0)
    in_bot = row([dev(f"in{n}_bottom") for n in (1, 2, 4, 2, 1)])
    in_top = row([dev(f"in{n}_top") for n in (1, 2, 4, 2, 1)])
    ncasc_p, ncasc_n = dev("xm5"), dev("xm5")
    ncasc_p.place(cx=-(mim_n.bbox().right + 3.5), bottom=0)
    ncasc_n.place(cx=mim_n.bbox().right + 3.5, bottom=0)
    pcasc = row([dev("xm4"), dev("xm4")], gap=1.4)
    fold = row([dev("steer"), dev("fold"), dev("steer")], gap=1.0)

    # m3 verticals: supplies and bias at the edges, the signal pairs beside the axis
    everything = bias_n + bias_p + tail + res + [mim_p, mim_n] + in_bot + in_top + [ncasc_p, ncasc_n] + \
        pcasc + fold
    xe = snap(max(-extent(everything).left, extent(everything).right) + 1.5)
    VERTICALS.update({
        "vss": [-xe, xe], "vdd": [-xe + 0.8, xe - 0.8],
        "vbp": [-xe + 1.6], "vbpc": [-xe + 2.4], "vbnc": [-xe + 3.2], "ctl": [-xe + 4.0],
        "ib": [0.0], "inp": [-0.4], "inn": [0.4], "fp": [-1.2], "fn": [1.2], "s1p": [-2.0], "s1n": [2.0],
        "outp": [snap(ncasc_p.bbox().left - 0.6)], "dp": [snap(ncasc_p.bbox().left - 1.4)],
        "outn": [snap(ncasc_n.bbox().right + 0.6)], "dn": [snap(ncasc_n.bbox().right + 1.4)],
    })
    rail_x = (-xe - 0.4, xe + 0.4)

    # A folding node beside its own input's source or beside the other folding node adds lag, beside
    # the other source it adds lead, so those tracks keep this order.
    inner = ["fp", "s1p", "s1n", "fn"]
    ch = {name: Channel(name, rail_net, order) for name, rail_net, order in [
        ("bias_n_sd", "vss", ()), ("bias_n_g", None, ()),
        ("bias_p_g", None, ()), ("bias_p_sd", "vdd", ()),
        ("tail_sd", "vss", ["dp", "s1p", "s1n", "dn"]), ("tail_g", None, ()),
        ("res_bot", None, ()), ("res_top", None, ()),
        ("in_bot_g", None, ()), ("in_bot_sd", "vss", inner),
        ("in_top_sd", "vss", list(reversed(inner))), ("in_top_g", None, ()),
        ("pcasc_g", None, ()), ("pcasc_sd", None, [("outp", "outn"), ("fp", "fn")]),
        ("fold_g", None, ()), ("fold_sd", "vdd", ["fp", None, "fn"])]}

    # local bias and common-mode feedback, sources and drains as drawn left to right
    nmos = [(["vss", "vbnc"], ["vbnc"]), (["vss", "vbpc"], ["ib"]), (["vss", "ta"], ["ib"]),
            (["x", "ta", "ctl", "ta", "x"], ["sp", "vcm", "vcm", "sp"]),
            (["x", "tb", "ctl", "tb", "x"], ["sn", "vcm", "vcm", "sn"]), (["tb", "vss"], ["ib"]),
            (["vss", "vbp"], ["ib"]), (["vss", "vbnq"], ["ib"])]
    for d, (s, g) in zip(bias_n, nmos):
        terminals(d, s, g, ch["bias_n_sd"], ch["bias_n_g"])
    pmos = [(["vdd", "vbpx"], ["vbp"]), (["vbpx", "vbp"], ["vbpc"]), (["vdd", "vbpc"], ["vbpc"]),
            (["vdd", "vbnq"], ["vbnq"]), (["vdd", "vbnc"], ["vbnq"]), (["vdd", "xs"], ["x"]),
            (["xs", "x"], ["vbpc"]), (["vdd", "cs"], ["ctl"]), (["cs", "ctl"], ["vbpc"])]
    for d, (s, g) in zip(bias_p, pmos):
        terminals(d, s, g, ch["bias_p_sd"], ch["bias_p_g"])

    # core
    terminals(tail[0], *shared_rail("vss", tail_drains, "ib"), ch["tail_sd"], ch["tail_g"])
    terminals(fold[0], *shared_rail("vdd", list(reversed(steer_half)), "ctl"), ch["fold_sd"], ch["fold_g"])
    terminals(fold[1], *shared_rail("vdd", fold_drains, "vbp"), ch["fold_sd"], ch["fold_g"])
    terminals(fold[2], *shared_rail("vdd", [swap(x) for x in steer_half], "ctl"), ch["fold_sd"], ch["fold_g"])

    a = (["s1p", "fn", "s1p"], ["inp", "inp"])
    b = (["s1n", "fp", "s1n"], ["inn", "inn"])
    aa = (["s1p", "fn", "s1p", "fn", "s1p"], ["inp"] * 4)
    bb = (["s1n", "fp", "s1n", "fp", "s1n"], ["inn"] * 4)
    dummy = (["vss", "vss"], ["tie"])
    for d, nets in zip(in_top, [dummy, a, bb, a, dummy]):
        terminals(d, *nets, ch["in_top_sd"], ch["in_top_g"])
    for d, nets in zip(in_bot, [dummy, b, aa, b, dummy]):
        terminals(d, *nets, ch["in_bot_sd"], ch["in_bot_g"])
    terminals(ncasc_p, ["dp", "outp", "dp"], ["vbnc"] * 2, ch["in_top_sd"], ch["in_top_g"])
    terminals(ncasc_n, ["dn", "outn", "dn"], ["vbnc"] * 2, ch["in_top_sd"], ch["in_top_g"])

    fingers = DEVICES["xm4"][3]
    terminals(pcasc[0], ["fp", "outp"] * (fingers // 2) + ["fp"], ["vbpc"] * fingers, ch["pcasc_sd"], ch["pcasc_g"])
    terminals(pcasc[1], ["fn", "outn"] * (fingers // 2) + ["fn"], ["vbpc"] * fingers, ch["pcasc_sd"], ch["pcasc_g"])

    # degeneration strips: source nodes at the top, smid joined below; lead MIMs beside them
    heads = sorted(res[0].shapes("m1"), key=lambda b: (b.center().x, b.center().y))
    for i, net in enumerate(["vss", "s1p", "s1n", "vss"]):
        low, high = heads[2 * i], heads[2 * i + 1]
        ch["res_top"].add(high.center().x, net, high.top, width=0.5, dev=res[0])
        ch["res_bot"].add(low.center().x, "vss" if net == "vss" else "smid", low.bottom, width=0.5, dev=res[0])
    mims = []
    for mim, net, inner_side in ((mim_p, "s1p", 1), (mim_n, "s1n", -1)):
        plate = max(mim.shapes("m4"), key=lambda b: b.area())
        bottom = mim.shapes("m3")[0]
        x_top = plate.right - 0.6 if inner_side > 0 else plate.left + 0.6
        x_bottom = bottom.right - 0.4 if inner_side > 0 else bottom.left + 0.4
        ch["res_top"].extra.append((x_top, net))
        ch["res_bot"].extra.append((x_bottom, "smid"))
        mims.append((mim, net, x_top, x_bottom))

    # verticals of the bias nets that cross channels, near their own devices
    where = {}
    for c in ch.values():
        for n in c.nets():
            where.setdefault(n, set()).add(c.name)
    used = [x for xs in VERTICALS.values() for x in xs]
    for n, names in sorted(where.items()):
        if len(names) > 1 and n not in VERTICALS:
            xs = [x for c in ch.values() for x, m, _, _ in c.stubs if m == n]
            centre = snap(sum(xs) / len(xs))
            for k in range(200):
                x = snap(centre + (k + 1) // 2 * 0.8 * (1 if k % 2 else -1))
                if all(abs(x - u) >= 0.8 for u in used):
                    break
            VERTICALS[n] = [x]
            used.append(x)
    for c in ch.values():
        c.assign(VERTICALS)

    # stack from the bottom: bias, tail row, degeneration band, input rows, PMOS rows
    y = 0.35
    rail("vss", y, *rail_x)
    y += 0.35 + ch["bias_n_sd"].height()
    lift(bias_n, y)
    ch["bias_n_sd"].draw(y, -1, rail_y=0.35)
    y = extent(bias_n).top
    ch["bias_n_g"].draw(y, 1)
    y += ch["bias_n_g"].height() + ch["bias_p_g"].height()
    lift(bias_p, y)
    ch["bias_p_g"].draw(y, -1)
    well_bottom = y
    y = extent(bias_p).top
    ch["bias_p_sd"].draw(y, 1, rail_y=y + ch["bias_p_sd"].height() + 0.35)
    y += ch["bias_p_sd"].height() + 0.35
    rail("vdd", y, *rail_x, well=True)
    L.rect("nwell", rail_x[0] - 0.2, well_bottom, rail_x[1] + 0.2, y + 0.45)

    y += 1.7
    rail("vss", y, *rail_x)
    rail_y = y
    y += 0.35 + ch["tail_sd"].height()
    lift(tail, y)
    ch["tail_sd"].draw(y, -1, rail_y=rail_y)
    y = extent(tail).top
    ch["tail_g"].draw(y, 1)

    y += ch["tail_g"].height() + ch["res_bot"].height()
    lift(res, y)
    band_top = extent(res).top
    lift([mim_p, mim_n], band_top - 0.5, align="top")
    ch["res_bot"].draw(y, -1)
    ch["res_top"].draw(band_top, 1)

    y = band_top + ch["res_top"].height() + ch["in_bot_g"].height()
    lift(in_bot, y)
    ch["in_bot_g"].draw(y, -1)
    y = extent(in_bot).top
    ch["in_bot_sd"].draw(y, 1, rail_y=y + ch["in_bot_sd"].height() + 0.35)
    y += ch["in_bot_sd"].height() + 0.35
    rail("vss", y, *rail_x)
    rail_y = y
    y += 0.35 + ch["in_top_sd"].height()
    lift(in_top + [ncasc_p, ncasc_n], y)
    ch["in_top_sd"].draw(y, -1, rail_y=rail_y)
    y = extent(in_top + [ncasc_p, ncasc_n]).top
    ch["in_top_g"].draw(y, 1)

    y += ch["in_top_g"].height() + 0.85
    well_bottom = y - 0.8
    rail("vdd", y, *rail_x, well=True)
    y += 0.35 + ch["pcasc_g"].height()
    lift(pcasc, y)
    ch["pcasc_g"].draw(y, -1)
    y = extent(pcasc).top
    ch["pcasc_sd"].draw(y, 1)
    y += ch["pcasc_sd"].height() + ch["fold_g"].height()
    lift(fold, y)
    ch["fold_g"].draw(y, -1)
    y = extent(fold).top
    ch["fold_sd"].draw(y, 1, rail_y=y + ch["fold_sd"].height() + 0.35)
    y += ch["fold_sd"].height() + 0.35
    rail("vdd", y, *rail_x, well=True)
    L.rect("nwell", rail_x[0] - 0.2, well_bottom, rail_x[1] + 0.2, y + 0.45)

    for draw in LATER:
        draw()

    # lead MIMs: top plate up on m4 to its source node's track, bottom plate down on m3 to smid
    for mim, net, x_top, x_bottom in mims:
        plate = max(mim.shapes("m4"), key=lambda b: b.area())
        bottom = mim.shapes("m3")[0]
        ty = ch["res_top"].track_y(net)
        L.rect("m4", x_top - 0.2, plate.top - 0.2, x_top + 0.2, ty + 0.2)
        L.via3(x_top, ty)
        L.via2(x_top, ty)
        ty = ch["res_bot"].track_y("smid")
        L.rect("m3", x_bottom - 0.2, bottom.bottom + 0.1, x_bottom + 0.2, ty - 0.2)
        L.via2(x_bottom, ty)

    for (net, x), ys in VERT.items():
        if len(ys) > 1:
            L.rect("m3", x - VERT_W / 2, min(ys) - 0.2, x + VERT_W / 2, max(ys) + 0.2)

    # ports
    for net in ("inp", "inn", "outp", "outn", "ib", "vdd", "vss"):
        x = VERTICALS[net][0]
        ys = VERT[(net, x)]
        L.label("m3", net, x, (min(ys) + max(ys)) / 2)
    for net in ("sp", "sn", "vcm"):
        a, b = ch["bias_n_g"].span[net]
        L.label("m2", net, (a + b) / 2, ch["bias_n_g"].track_y(net))

    path = os.path.join(OUT, "pb_gm.gds")
    L.ly.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    build()
