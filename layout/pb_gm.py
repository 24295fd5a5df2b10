#!/usr/bin/env python3
"""Draws pb_gm with its pb_cmfb, flat, into build/layout/pb_gm.gds."""

import os
import sys

from draw import OUT, Channel, Device, Layout, extent, lift, magic_devices, mos, row, shared_rail, snap, terminals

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


# finger patterns

def abba(count, p, n):
    """count fingers' drains of each of p and n, from the axis outward: p n n p p n n p ..."""
    return [(p, n, n, p)[i % 4] for i in range(2 * count)]


def swap(net):
    return {"fp": "fn", "fn": "fp", "s1p": "s1n", "s1n": "s1p", "dp": "dn", "dn": "dp"}.get(net, net)


def mirrored(half, centre=()):
    """Left to right: the half reversed, the centre, then the half with its sides swapped."""
    return list(reversed(half)) + list(centre) + [swap(x) for x in half]


def generator_specs():
    def size(name, gates, fingers=None):
        return mos(DEVICES[name], gates, fingers)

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
    gds = magic_devices(generator_specs(), OUT)
    L = Layout("pb_gm")

    def dev(name, mirror=False):
        return Device(L, gds[name], mirror)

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
    L.verticals.update({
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
    ch = {name: Channel(L, name, rail_net, order) for name, rail_net, order in [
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
    L.place_verticals(list(ch.values()))

    # stack from the bottom: bias, tail row, degeneration band, input rows, PMOS rows
    y = 0.35
    L.rail("vss", y, *rail_x)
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
    L.rail("vdd", y, *rail_x, well=True)
    L.rect("nwell", rail_x[0] - 0.2, well_bottom, rail_x[1] + 0.2, y + 0.45)

    y += 1.7
    L.rail("vss", y, *rail_x)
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
    L.rail("vss", y, *rail_x)
    rail_y = y
    y += 0.35 + ch["in_top_sd"].height()
    lift(in_top + [ncasc_p, ncasc_n], y)
    ch["in_top_sd"].draw(y, -1, rail_y=rail_y)
    y = extent(in_top + [ncasc_p, ncasc_n]).top
    ch["in_top_g"].draw(y, 1)

    y += ch["in_top_g"].height() + 0.85
    well_bottom = y - 0.8
    L.rail("vdd", y, *rail_x, well=True)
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
    L.rail("vdd", y, *rail_x, well=True)
    L.rect("nwell", rail_x[0] - 0.2, well_bottom, rail_x[1] + 0.2, y + 0.45)

    L.finish()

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

    # ports
    for net in ("inp", "inn", "outp", "outn", "ib", "vdd", "vss"):
        L.port(net)
    for net in ("sp", "sn", "vcm"):
        ch["bias_n_g"].port(net)

    path = os.path.join(OUT, "pb_gm.gds")
    L.ly.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    build()
