#!/usr/bin/env python3
"""Draws the bias cell pb_bias, flat, into build/layout/pb_bias.gds."""

import math
import os
import sys

from draw import GRID, OUT, Channel, Device, Layout, extent, lift, magic_devices, mos, row, shared_rail, snap, terminals

# device sizes: model, finger width, length, fingers
DEVICES = {
    "gm": ("nfet_01v8_lvt", 6, 0.5, 2),          # xmn1a..b, xmn2a..h, two units per device
    "gm_dummy": ("nfet_01v8_lvt", 6, 0.5, 1),
    "xmnc": ("nfet_01v8_lvt", 4, 0.5, 4),        # xmnc1, xmnc2
    "xmncd": ("nfet_01v8_lvt", 2, 0.5, 1),       # xmncd, xmnsa, xmsense
    "xmnct": ("nfet_01v8_lvt", 1.35, 2, 1),      # xmnct, xmnsb
    "xmstart": ("nfet_01v8", 1, 1, 1),
    "mirror": ("pfet_01v8", 6, 2, 40),           # xmp1a..b, xmp2a..b, xmp3, xmpout1..5, two dummies
    "xmpc": ("pfet_01v8_lvt", 8, 0.5, 4),        # xmpc1, xmpc2
    "xmpcout": ("pfet_01v8_lvt", 8, 0.5, 2),
    "xmpcd": ("pfet_01v8_lvt", 8, 0.5, 1),
    "xmpct": ("pfet_01v8_lvt", 2.6, 2, 1),
    "xmpull": ("pfet_01v8", 0.42, 5, 1),         # xmpulla..d in series
}
RES_L = 13.4

WORK = os.path.join(OUT, "pb_bias")


def centred(half, centre):
    """Left to right: the half reversed, the centre, then the half again."""
    return list(reversed(half)) + [centre] + list(half)


def generator_specs():
    specs = {name: mos(DEVICES[name], "top") for name in ("gm", "gm_dummy", "xmnc", "xmncd", "xmnct", "xmstart")}
    specs.update({name: mos(DEVICES[name], "top") for name in ("xmpc", "xmpcout", "xmpcd", "xmpct", "xmpull")})
    specs["mirror"] = mos(DEVICES["mirror"], "bottom")
    specs["res"] = ("res_high_po_5p73", {"l": RES_L, "nx": 4, "guard": 0})
    return specs


def build():
    gds = magic_devices(generator_specs(), WORK)
    L = Layout("pb_bias", "pb_bias_")

    def dev(name):
        return Device(L, gds[name])

    # mirror drains from the axis outward with xmp3 on the axis, so every unit's centroid lies on it
    # The fifth output (ibt) has a drain on each side between psrc1 and psrcout2, with the same
    # neighbours as psrcout4, so it matches the filter's four outputs as they match each other.
    mirror_drains = centred(["psrc2", "psrc1", "psrcout4", "psrcout3", "psrc2", "psrc1", "psrcout5",
                             "psrcout2", "psrcout1"], "ncasc")
    if len(mirror_drains) * 2 + 2 != DEVICES["mirror"][3]:
        sys.exit("the mirror row is drawn for 19 drains of two fingers each")

    # rows, left to right: the resistor beside the gm array, which sits on the axis under the
    # mirror, and start-up and cascode bias at the right-hand end
    gm = row([dev("gm_dummy"), dev("gm"), dev("gm"), dev("gm"), dev("gm"), dev("gm"), dev("gm_dummy")])
    nbias = row([dev(name) for name in ("xmnc", "xmnc", "xmncd", "xmnct", "xmncd", "xmnct", "xmncd")],
                extent(gm).right + 1.5)
    start = row([dev("xmstart")], extent(nbias).right + 1.5)
    nmos = gm + nbias + start
    res = [dev("res")]
    res[0].place(left=extent(gm).left - 3.0 - res[0].bbox().width())
    # ibt's cascode on the axis between xmpc1 and xmpc2, under its own drains' centroid
    casc = row([dev(name) for name in ("xmpcout", "xmpcout", "xmpc", "xmpcout", "xmpc", "xmpcout", "xmpcout")])
    pbias = row([dev("xmpcd"), dev("xmpct")] + [dev("xmpull") for _ in range(4)], extent(casc).right + 1.5)
    mirror = row([dev("mirror")])
    pmos = casc + pbias

    everything = nmos + res + pmos + mirror
    box = extent(everything)
    x_left, x_right = snap(box.left - 1.5), snap(box.right + 1.5)
    # an even number of grid steps keeps the rails' contacts on the grid, centred on the cell
    x_right = snap(x_left + 2 * GRID * math.ceil((x_right - x_left) / (2 * GRID) - 1e-6))
    L.verticals.update({"vss": [x_left, x_right], "vdd": [x_left + 0.8, x_right - 0.8]})
    rail_x = (x_left - 0.4, x_right + 0.4)

    ch = {name: Channel(L, name, rail_net) for name, rail_net in [
        ("n_sd", "vss"), ("n_g", None), ("res_bot", None), ("res_top", None),
        ("p_sd", "vdd"), ("p_g", None), ("mir_g", None), ("mir_sd", "vdd")]}

    # gm array, the two units of xmn1 on the axis and four of xmn2 on each side, a dummy at each end
    unit_b = (["rtop", "ndrain2", "rtop"], ["ngate"] * 2)
    unit_a = (["vss", "ndrain1", "vss"], ["ngate"] * 2)
    dummy = (["vss", "vss"], ["tie"])
    for d, nets in zip(gm, [dummy, unit_b, unit_b, unit_a, unit_b, unit_b, dummy]):
        terminals(d, *nets, ch["n_sd"], ch["n_g"])

    # NMOS cascodes, their bias stacks and the start-up switch
    nets = [(["ndrain1", "ngate", "ndrain1", "ngate", "ndrain1"], ["ncasc"] * 4),
            (["ndrain2", "pgate", "ndrain2", "pgate", "ndrain2"], ["ncasc"] * 4),
            (["ntriode", "ncasc"], ["ncasc"]), (["vss", "ntriode"], ["ncasc"]),
            (["nsink", "pcasc"], ["ncasc"]), (["vss", "nsink"], ["ncasc"]),
            (["vss", "kick"], ["ngate"]), (["vss", "pgate"], ["kick"])]
    for d, (s, g) in zip(nbias + start, nets):
        terminals(d, s, g, ch["n_sd"], ch["n_g"])

    # PMOS cascodes and their bias, start-up pull-up stack
    nets = [(["psrcout1", "ib1", "psrcout1"], ["pcasc"] * 2), (["psrcout2", "ib2", "psrcout2"], ["pcasc"] * 2),
            (["psrc1", "ngate"] * 2 + ["psrc1"], ["pcasc"] * 4), (["psrcout5", "ibt", "psrcout5"], ["pcasc"] * 2),
            (["psrc2", "pgate"] * 2 + ["psrc2"], ["pcasc"] * 4),
            (["psrcout3", "ib3", "psrcout3"], ["pcasc"] * 2), (["psrcout4", "ib4", "psrcout4"], ["pcasc"] * 2),
            (["ptriode", "pcasc"], ["pcasc"]), (["vdd", "ptriode"], ["pcasc"]),
            (["vdd", "pull1"], ["vss"]), (["pull1", "pull2"], ["vss"]), (["pull2", "pull3"], ["vss"]),
            (["pull3", "kick"], ["vss"])]
    for d, (s, g) in zip(pmos, nets):
        terminals(d, s, g, ch["p_sd"], ch["p_g"])
    terminals(mirror[0], *shared_rail("vdd", mirror_drains, "pgate"), ch["mir_sd"], ch["mir_g"])

    # resistor: xr1 from rtop down to rmid, xr2 from rmid up to vss, a dummy strip each side
    heads = sorted(res[0].shapes("m1"), key=lambda b: (b.center().x, b.center().y))
    for i, (top_net, bottom_net) in enumerate([("vss", "vss"), ("rtop", "rmid"), ("vss", "rmid"), ("vss", "vss")]):
        low, high = heads[2 * i], heads[2 * i + 1]
        ch["res_top"].add(high.center().x, top_net, high.top, width=0.5, dev=res[0])
        ch["res_bot"].add(low.center().x, bottom_net, low.bottom, width=0.5, dev=res[0])

    # The resistor's channels share their height with the NMOS row's channels, so every vertical
    # stays to the right of the resistor, and no track of the NMOS row reaches over it.
    L.place_verticals(list(ch.values()), clear=extent(res).right + 1.0)

    # stack from the bottom: NMOS row with the resistor beside it, PMOS cascodes, mirror under the vdd rail
    y = 0.35
    L.rail("vss", y, *rail_x)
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
    L.rail("vdd", y, *rail_x, well=True)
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
    L.rail("vdd", y, *rail_x, well=True)
    L.rect("nwell", rail_x[0] - 0.2, well_bottom, rail_x[1] + 0.2, y + 0.45)

    L.finish()

    # ports: supplies on their verticals, outputs on their tracks
    for net in ("vdd", "vss"):
        L.port(net)
    for net in ("ib1", "ib2", "ib3", "ib4", "ibt"):
        ch["p_sd"].port(net)

    path = os.path.join(OUT, "pb_bias.gds")
    L.ly.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    build()
