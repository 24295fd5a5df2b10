"""Drawing helpers shared by the layout scripts: Magic's device generators, placement and m2/m3 wiring."""

import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

LAYERS = {
    "nwell": (64, 20), "tap": (65, 44), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
    "m2.label": (69, 5), "m2.pin": (69, 16), "m3.label": (70, 5), "m3.pin": (70, 16),
    "m4.label": (71, 5), "m4.pin": (71, 16),
}

TRACK = 0.6        # m2 track pitch in a channel
TRACK_W = 0.32
VERT_W = 0.4       # m3 verticals
GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 3)


# devices from Magic's generators

def magic_devices(specs, folder):
    """Runs Magic once in folder; specs maps a name to (device, generator parameters). One GDS per name."""
    os.makedirs(folder, exist_ok=True)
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
    with open(os.path.join(folder, "devices.tcl"), "w") as f:
        f.write("\n".join(lines) + "\n")
    paths = {name: os.path.join(folder, f"dev_{name}.gds") for name in specs}
    for path in paths.values():
        if os.path.exists(path):
            os.remove(path)

    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    log = os.path.join(folder, "devices.log")
    with open(log, "w") as f:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "devices.tcl"], cwd=folder,
                       stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    for path in paths.values():
        if not os.path.exists(path):
            sys.exit(f"Magic wrote no {path}, see {log}")
    return paths


def mos(size, gates, fingers=None):
    """A MOS of size (model, finger width, length, fingers) without guard ring, gate contacts on one side."""
    device, w, l, nf = size
    return (device, {"w": w, "l": l, "nf": nf if fingers is None else fingers, "guard": 0,
                     "topc": int(gates == "top"), "botc": int(gates == "bottom")})


# drawing

class Layout:
    """One top cell, the generated devices as its subcells, and the m3 verticals drawn so far."""

    def __init__(self, name, prefix=""):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.idx = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.prefix = prefix
        self.cells = {}
        self.verticals = {}    # net -> x of its m3 verticals
        self.vert = {}         # (net, x) -> y of every via2 on that vertical
        self.later = []        # drawing that waits for the final row heights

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

    def via3(self, x, y, m3=0.5):
        # m3 at 0.5 um meets the minimum area where this stack has no other m3
        self.square("via3", x, y, 0.2)
        self.square("m3", x, y, m3)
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
            cell = self.ly.create_cell(self.prefix + os.path.basename(gds)[4:-4])
            cell.copy_tree(lib.top_cell())
            self.cells[gds] = cell
        return self.cells[gds]

    def rail(self, net, y, x1, x2, well=False):
        """Tap strip with m1 on top: p+ for vss, n+ in its n-well for vdd."""
        self.rect("tap", x1, y - 0.25, x2, y + 0.25)
        self.rect("nsdm" if well else "psdm", x1 - 0.125, y - 0.375, x2 + 0.125, y + 0.375)
        if well:
            self.rect("nwell", x1 - 0.2, y - 0.45, x2 + 0.2, y + 0.45)
        count = int((x2 - x1 - 0.4) / 0.5)
        start = (x1 + x2) / 2 - count * 0.25
        for i in range(count + 1):
            self.square("licon", start + i * 0.5, y, 0.17)
            self.square("mcon", start + i * 0.5, y, 0.17)
        self.rect("li", x1, y - 0.17, x2, y + 0.17)
        self.rect("m1", x1, y - 0.2, x2, y + 0.2)
        for vx in self.verticals.get(net, []):
            self.via1(vx, y)
            self.via2(vx, y)
            self.vert.setdefault((net, vx), []).append(y)

    def place_verticals(self, channels, clear=None):
        """A vertical for every net that crosses channels and has none yet, near its own devices and
        right of clear; then the channels' tracks."""
        where = {}
        for c in channels:
            for n in c.nets():
                where.setdefault(n, set()).add(c.name)
        used = [x for xs in self.verticals.values() for x in xs]
        for n, names in sorted(where.items()):
            if len(names) > 1 and n not in self.verticals:
                xs = [x for c in channels for x, m, _, _ in c.stubs if m == n]
                centre = snap(sum(xs) / len(xs))
                for k in range(200):
                    x = snap(centre + (k + 1) // 2 * 0.8 * (1 if k % 2 else -1))
                    if (clear is None or x > clear) and all(abs(x - u) >= 0.8 for u in used):
                        break
                else:
                    sys.exit(f"no room for a vertical of {n}")
                self.verticals[n] = [x]
                used.append(x)
        for c in channels:
            c.assign(self.verticals)

    def finish(self):
        """The drawing held back for the row heights, then every vertical from its lowest via to its highest."""
        for draw in self.later:
            draw()
        for (net, x), ys in self.vert.items():
            if len(ys) > 1:
                self.rect("m3", x - VERT_W / 2, min(ys) - 0.2, x + VERT_W / 2, max(ys) + 0.2)

    def port(self, net):
        """Pin on the middle of the net's first vertical."""
        x = self.verticals[net][0]
        ys = self.vert[(net, x)]
        self.label("m3", net, x, (min(ys) + max(ys)) / 2)


class Device:
    """A generated device placed in the top cell, its terminals found from its metal1."""

    def __init__(self, layout, gds, mirror=False):
        self.layout = layout
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0)
        self.inst = layout.top.insert(db.DCellInstArray(layout.cell(gds).cell_index(), trans))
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
        top, index = self.layout.top, self.layout.idx[layer]
        it = top.begin_shapes_rec_touching(index, self.bbox())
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


# routing: rows of devices with a channel of m2 tracks on each side, m3 verticals between channels

class Channel:
    def __init__(self, layout, name, rail=None, order=()):
        self.layout = layout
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
        layout = self.layout
        for x, n, y, w in self.stubs:
            y = y() if callable(y) else y
            if n == self.rail:
                layout.rect("m1", x - w / 2, y, x + w / 2, rail_y)
                continue
            ty = self.track_y(n)
            layout.rect("m1", x - w / 2, y, x + w / 2, ty)
            layout.via1(x, ty)
        for n, (a, b) in self.span.items():
            ty = self.track_y(n)
            layout.rect("m2", a, ty - TRACK_W / 2, b, ty + TRACK_W / 2)
            if n in self.via2:
                layout.via2(self.via2[n], ty)
                layout.vert.setdefault((n, self.via2[n]), []).append(ty)

    def port(self, net):
        """Pin on the middle of the net's track."""
        a, b = self.span[net]
        self.layout.label("m2", net, (a + b) / 2, self.track_y(net))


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
        dev.layout.later.append((lambda d, x1, x2, y1, y2: lambda: d.layout.rect(
            "m1", x1, d.bbox().bottom + y1, x2, d.bbox().bottom + y2))(dev, x1, x2, end - base, edge - base))


# placement

def row(devices, left=None, cx=0.0, gap=0.6):
    """Places devices side by side from left, or centred on cx, bottoms at 0."""
    if left is None:
        width = sum(d.bbox().width() for d in devices) + gap * (len(devices) - 1)
        left = cx - width / 2
    x = left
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
