import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
CUTS = {"li": ("mcon", 0.17), "m1": ("via1", 0.15), "m2": ("via2", 0.2), "m3": ("via3", 0.2), "m4": ("via4", 0.8)}
PAD = {"li": 0.33, "m1": 0.32, "m2": 0.37, "m3": 0.49, "m4": 0.49, "m5": 1.42}   # landing squares of a via stack
WIDTH = {"li": 0.17, "m1": 0.23, "m2": 0.23, "m3": 0.3, "m4": 0.3, "m5": 1.6}
GRID = 0.005

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
label_layer = {name: layout.layer(LAYERS[name][0], 5) for name in ["li", "m1", "m2", "m3", "m4"]}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# DRAWING FUNCTIONS

def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer[name]).insert(box)
    return box


def square(cell, name, x, y, size):
    return rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, metal, text, x, y):
    cell.shapes(label_layer[metal]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def via(cell, x, y, bottom, top):
    """A stack of single cuts from metal bottom up to metal top, with landing pads."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high):
        cut, size = CUTS[METALS[level]]
        square(cell, cut, x, y, size)
    for level in range(low, high + 1):
        size = 1.18 if METALS[level] == "m4" and high == 5 else PAD[METALS[level]]
        square(cell, METALS[level], x, y, size)


def wire(cell, metal, points, width=None):
    """Straight Manhattan segments through the points, each end squared off by half a width."""
    width = width or WIDTH[metal]
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(cell, metal, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def contacts(cell, cut, x1, y1, x2, y2, size, pitch):
    """A row or column of cuts centred in a box, as many as fit."""
    count_x = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    count_y = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - (count_x - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (count_y - 1) * pitch / 2
    for i in range(count_x):
        for j in range(count_y):
            square(cell, cut, snap(x0 + i * pitch), snap(y0 + j * pitch), size)


def tap(cell, kind, x1, y1, x2, y2, metal=True):
    """A substrate (ptap) or well (ntap) tie strip with licons, li and mcons to a met1 strip of the same box."""
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "n":
        rect(cell, "nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    horizontal = x2 - x1 > y2 - y1
    inset = (0.12, 0.2) if horizontal else (0.2, 0.12)
    contacts(cell, "licon", x1 + inset[0], y1 + inset[1], x2 - inset[0], y2 - inset[1], 0.17, 0.36)
    rect(cell, "li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    if metal:
        contacts(cell, "mcon", x1 + inset[0], y1 + inset[1], x2 - inset[0], y2 - inset[1], 0.17, 0.36)
        rect(cell, "m1", x1, y1, x2, y2)


class Mos:
    """Gate fingers along x over one diffusion, each strip of it named by its net. The first gate net
    has its poly bar on the near side (up, or down when flipped), a second one on the far side. Strips
    of the net far end in one met1 bus on the far side, every other strip ends in a met1 pin on the
    near side. Each bar ends in an li strap and a met1 pad on the right."""

    GAP = 0.29      # diffusion strip between fingers: a licon and 0.06 to each gate

    def __init__(self, cell, kind, l, finger, strips, gates, x, y, flip=False, far=None):
        pitch = l + self.GAP
        self.width = len(gates) * pitch + self.GAP
        sign = -1 if flip else 1
        top = y + sign * finger
        y1, y2 = min(y, top), max(y, top)
        right = x + self.width
        rect(cell, "diff", x, y1, right, y2)
        rect(cell, "nsdm" if kind.startswith("n") else "psdm", x - 0.125, y1 - 0.125, right + 0.125, y2 + 0.125)
        if kind.startswith("p"):
            rect(cell, "nwell", x - 0.18, y1 - 0.18, right + 0.18, y2 + 0.18)
        if kind.endswith("lvt"):
            rect(cell, "lvtn", x - 0.18, y1 - 0.18, right + 0.18, y2 + 0.18)

        # GATES AND BARS
        self.pins = []
        nets = list(dict.fromkeys(gates))
        bars = {nets[0]: (top + sign * 0.36, top + sign * 0.69, y - sign * 0.13)}
        if len(nets) > 1:
            bars[nets[1]] = (y - sign * 0.36, y - sign * 0.69, top + sign * 0.13)
        for i, net in enumerate(gates):
            gx = x + self.GAP + i * pitch
            rect(cell, "poly", gx, bars[net][2], gx + l, bars[net][1])
        for net, (inner, outer, _) in bars.items():
            rect(cell, "poly", x + self.GAP, inner, right + 0.55, outer)
            mid = (inner + outer) / 2
            contacts(cell, "licon", x + self.GAP + 0.1, mid - 0.085, right + 0.45, mid + 0.085, 0.17, 0.5)
            rect(cell, "npc", x + self.GAP - 0.1, mid - 0.185, right + 0.65, mid + 0.185)
            rect(cell, "li", x + self.GAP, mid - 0.085, right + 0.55, mid + 0.085)
            square(cell, "mcon", right + 0.385, mid, 0.17)
            square(cell, "m1", right + 0.385, mid, 0.32)
            self.pins.append((net, right + 0.385, mid))
        near = bars[nets[0]][1] + sign * 0.45
        self.far = (bars[nets[1]][1] if len(nets) > 1 else y) - sign * 0.45

        # DIFFUSION STRIPS
        bus = []
        for i, net in enumerate(strips):
            sx = x + i * pitch + self.GAP / 2
            contacts(cell, "licon", sx - 0.085, y1 + 0.06, sx + 0.085, y2 - 0.06, 0.17, 0.36)
            rect(cell, "li", sx - 0.085, y1 - 0.02, sx + 0.085, y2 + 0.02)
            contacts(cell, "mcon", sx - 0.085, y1 + 0.09, sx + 0.085, y2 - 0.09, 0.17, 0.36)
            rect(cell, "m1", sx - 0.115, y1, sx + 0.115, y2)
            end = self.far if net == far else near
            rect(cell, "m1", sx - 0.115, (y1 + y2) / 2, sx + 0.115, end)
            if net == far:
                bus.append(sx)
            else:
                self.pins.append((net, sx, end))
        if bus:
            wire(cell, "m1", [(bus[0], self.far), (bus[-1], self.far)], 0.3)
            self.bus = (far, bus[0], self.far)


def single(cell, kind, w, l, source, gate, drain, x, y, flip=False):
    return Mos(cell, kind, l, w, [source, drain], [gate], x, y, flip)


def many(cell, kind, w, l, nf, source, gate, drain, x, y, flip=False):
    """A plain device of nf fingers, sources to the far bus."""
    return Mos(cell, kind, l, w / nf, [[source, drain][i % 2] for i in range(nf + 1)], [gate] * nf, x, y, flip, far=source)


def mim(cell, x, y, size):
    """A cap_mim_m3_1 unit with its lower-left capm corner at x, y: met3 bottom plate 0.14 wider on each
    side, via3 grid to a met4 top plate inside the capm."""
    rect(cell, "capm", x, y, x + size, y + size)
    rect(cell, "m3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    rect(cell, "m4", x + 0.1, y + 0.1, x + size - 0.1, y + size - 0.1)
    contacts(cell, "via3", x + 0.4, y + 0.4, x + size - 0.4, y + size - 0.4, 0.2, 1.2)


VERTICALS = {}


def channel(cell, pins, order, y0, pitch, vertical="m1", track="m2", width=None, min_space=0.42, reach=(), by_metal=False):
    """Horizontal tracks, one a net in the given order from y0 upward, and a straight vertical from each
    pin (net, x, y, metal) to its track. Verticals of different nets that would touch are an error, and
    by_metal compares only verticals on one metal, for pins on either side of the channel.
    Each track also spans the (net, x) points of reach."""
    width = width or WIDTH[track]
    levels = {net: y0 + (i + 0.5) * pitch for i, net in enumerate(order)}
    landed = []
    drawn = VERTICALS.setdefault(cell.name, [])
    spans = {}
    for net, x, *_ in list(pins) + list(reach):
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        if len(set(xs)) > 1:
            wire(cell, track, [(min(xs), levels[net]), (max(xs), levels[net])], width)
    for net, x, y, *metal in pins:
        level = levels[net]
        run = metal[0] if metal and METALS.index(metal[0]) > METALS.index(vertical) else vertical
        for other, ox, oy1, oy2, other_run in drawn:
            if other != net and (other_run == run or not by_metal) and abs(ox - x) < min_space and min(oy2, max(y, level)) > max(oy1, min(y, level)):
                raise ValueError(f"verticals of {net} and {other} touch at x={x}")
        drawn.append((net, x, min(y, level), max(y, level), run))
        if metal and metal[0] != run:
            via(cell, x, y, *sorted([metal[0], run], key=METALS.index))
        wire(cell, run, [(x, y), (x, level)])
        if not any(net == other and level == oy and run == other_run and abs(x - ox) < 0.4 for other, ox, oy, other_run in landed):
            via(cell, x, level, *sorted([run, track], key=METALS.index))
            landed.append((net, x, level, run))
    return levels


def row(cell, kind, devices, x, y, gap=0.9, flip=False):
    """Single devices side by side: (name, w, l, source, gate, drain). Returns their pins and right edge."""
    pins = []
    for name, w, l, source, gate, drain in devices:
        device = single(cell, kind, w, l, source, gate, drain, x, y, flip)
        pins += device.pins
        x += device.width + gap
    return pins, x - gap


# BOOTSTRAPPED SWITCH

def bootstrap(wsw):
    """Devices in one row with their pins up, the channel above them and the boost capacitor on top.
    The ports leave on met3 through the bottom edge."""
    cell = layout.create_cell(f"bootstrap_w{wsw:g}")
    nmos = [("main", wsw, 0.15, "in", "gate", "out"), ("bottomin", 0.42, 0.15, "in", "gate", "bottom"),
            ("bottom", 1, 0.15, "vss", "onb", "bottom"), ("guarddown", 1, 0.15, "bottom", "onb", "guard"),
            ("gatedown", 1, 0.5, "guard", "vdd", "gate"), ("pgatehold", 0.42, 0.15, "bottom", "gate", "pgate"),
            ("pgatestart", 1, 0.15, "bottom", "on", "pgate")]
    pins, right = row(cell, "nfet", nmos, 0, 0)
    tap(cell, "p", -0.6, -1.01, right + 0.4, -0.6)
    pins.append(("vss", -0.4, -0.8))

    # PMOS IN THE BOOSTED WELL AND THE SUPPLY WELL
    start = right + 1.6
    boosted = [("charge", 0.5, 0.5, "vdd", "gate", "top"), ("topgate", 1.5, 0.25, "top", "pgate", "gate"),
               ("pgateup", 0.42, 0.5, "top", "gate", "pgate")]
    well_pins, well_right = row(cell, "pfet", boosted, start, 0)
    tap(cell, "n", start - 0.5, -1.01, well_right + 0.3, -0.6)
    rect(cell, "nwell", start - 0.7, -1.2, well_right + 0.5, 3.0)
    supply_x = well_right + 2.4
    supply_pins, supply_right = row(cell, "pfet", [("guardup", 0.42, 0.5, "vdd", "onb", "guard")], supply_x, 0)
    tap(cell, "n", supply_x - 0.3, -1.01, supply_right + 1.1, -0.6)
    rect(cell, "nwell", supply_x - 0.5, -1.2, supply_right + 1.3, 3.0)
    pins += well_pins + supply_pins + [("top", start - 0.3, -0.8), ("vdd", supply_right + 0.9, -0.8)]

    # CHANNEL AND PORTS
    order = ["vss", "in", "out", "gate", "bottom", "onb", "on", "guard", "pgate", "vdd", "top"]
    width = supply_right + 1.3
    ports = {net: 0.5 + i * (width - 3.0) / 5 for i, net in enumerate(["in", "out", "on", "onb", "vss", "vdd"])}
    y0 = max(wsw, 1.5) + 1.4
    levels = channel(cell, pins, order, y0, 0.6, reach=list(ports.items()) + [("bottom", 0.8), ("top", width - 0.6)])
    for net, x in ports.items():
        via(cell, x, levels[net], "m2", "m3")
        wire(cell, "m3", [(x, levels[net]), (x, -1.6)])
        label(cell, "m3", net, x, -1.4)
    ports = [(net, x, -1.6) for net, x in ports.items()]
    for net, x in [("gate", pins[0][1]), ("top", width - 0.6), ("bottom", 0.8)]:
        label(cell, "m2", net, x, levels[net])

    # BOOST CAPACITOR
    cap_y = y0 + len(order) * 0.6 + 1.5
    mim(cell, 0.5, cap_y, 10)
    rect(cell, "m3", 0.36, levels["bottom"] - 0.25, 1.2, cap_y)
    via(cell, 0.8, levels["bottom"], "m2", "m3")
    island = width - 0.6
    via(cell, island, levels["top"], "m2", "m4")
    wire(cell, "m4", [(island, levels["top"]), (island, cap_y + 1)], 0.6)
    wire(cell, "m4", [(island, cap_y + 1), (9, cap_y + 1)], 0.6)
    return cell, ports


def abba(a, b, shared, fingers):
    """Strips a, shared, b, shared, a, ... so that the fingers run A B B A and each pair keeps its own drain."""
    strips = [[a, shared, b, shared][i % 4] for i in range(fingers + 1)]
    owners = [a in (strips[i], strips[i + 1]) for i in range(fingers)]
    return strips, owners


def stubs(cell, levels, ports, top, track="m2"):
    """Ports leave their tracks on met3 and run up to the top edge of the block."""
    for net, x in ports:
        via(cell, x, levels[net], track, "m3")
        wire(cell, "m3", [(x, levels[net]), (x, top)])


# AMPLIFIER

def amplifier():
    """OTA1 in four rows between three channels: sinks, NMOS cascodes and the input clamps, input pair
    and PMOS cascodes, tail and top sources."""
    cell = layout.create_cell("ota1_core")

    # FOLDING SINKS
    strips, owners = abba("foldp", "foldn", "vss", 28)
    sinks = Mos(cell, "nfet_lvt", 2, 5, strips, ["vbn"] * 28, 0, 0, far="vss")
    tap(cell, "p", -0.5, -1.3, sinks.width + 0.5, -0.89)
    for x in sinks.bus[1], sinks.width - 2 * 2.29 - 0.145:
        rect(cell, "m1", x - 0.15, -0.89, x + 0.15, -0.5)
    c3 = sinks.pins

    # NMOS CASCODES AND SMALL SWITCHES
    y3 = 8.9
    pair_x, casp_x = 1.5, 30.5
    casnp = many(cell, "nfet", 40, 1, 8, "foldp", "vbnc", "outp", casp_x, y3)
    casnn = many(cell, "nfet", 40, 1, 8, "foldn", "vbnc", "outn", casp_x + 37.9, y3)
    small_n = [("clampinp", 1, 0.15, "vcmi", "rst", "inp", "nfet_lvt"), ("clampinn", 1, 0.15, "vcmi", "rst", "inn", "nfet_lvt")]
    c2 = casnp.pins + casnn.pins
    c3 += [casnp.bus, casnn.bus]
    x = casp_x + 12.5
    for name, w, l, source, gate, drain, kind in small_n:
        device = single(cell, kind, w, l, source, gate, drain, x, y3)
        c2 += device.pins
        x += device.width + 1.0

    # INPUT PAIR AND PMOS CASCODES
    y2 = 29.4 + 1.14
    strips, owners = abba("foldn", "foldp", "tail", 20)
    pair = Mos(cell, "pfet_lvt", 1, 10, strips, ["inp" if owner else "inn" for owner in owners], pair_x, y2 + 10, flip=True, far="tail")
    tap(cell, "n", pair_x, pair.far + 0.4, pair_x + pair.width, pair.far + 0.81)
    rect(cell, "m1", pair_x + 0.1, pair.far, pair_x + 0.4, pair.far + 0.4)
    rect(cell, "nwell", pair_x - 0.2, y2 - 0.2, pair_x + pair.width + 0.2, pair.far + 1.0)
    c3 += [pin for pin in pair.pins if pin[0].startswith("fold")]
    c2 += [pin for pin in pair.pins if pin[0] == "inp"]
    c1 = [pin for pin in pair.pins if pin[0] == "inn"] + [pair.bus]
    caspp = many(cell, "pfet_lvt", 140, 1, 28, "topp", "vbpc", "outp", casp_x, y2 + 5, flip=True)
    caspn = many(cell, "pfet_lvt", 140, 1, 28, "topn", "vbpc", "outn", casp_x + 37.9, y2 + 5, flip=True)
    c2 += caspp.pins + caspn.pins
    c1 += [caspp.bus, caspn.bus]
    tap(cell, "n", casp_x, caspp.far + 0.45, casp_x + 37.9 + caspn.width, caspp.far + 0.86, metal=False)
    x = casp_x + 37.9 + caspn.width + 1.5
    right = x + 1.0

    # TAIL, TOP SOURCES AND CMFB SOURCES
    c1_y0 = pair.far + 1.2
    y1 = c1_y0 + 6 * 0.6 + 0.3 + 1.14 + 10
    tail = many(cell, "pfet", 140, 1, 14, "vdd", "vbp", "tail", pair_x, y1, flip=True)
    strips, owners = abba("topp", "topn", "vdd", 10)
    tops = Mos(cell, "pfet", 1, 10, strips, ["vbp"] * 10, pair_x + tail.width + 2, y1, flip=True, far="vdd")
    strips, owners = abba("topp", "topn", "vdd", 4)
    controls = Mos(cell, "pfet", 1, 10, strips, ["ctl"] * 4, pair_x + tail.width + tops.width + 4, y1, flip=True, far="vdd")
    c1 += tail.pins + tops.pins + controls.pins
    wire(cell, "m1", [(pair_x + 0.145, y1 + 0.45), (pair_x + tail.width + tops.width + controls.width + 4, y1 + 0.45)], 0.3)
    tap(cell, "n", 0, y1 + 0.9, right, y1 + 1.31)
    rect(cell, "m1", pair_x, y1 + 0.45, pair_x + 0.3, y1 + 0.9)
    rect(cell, "nwell", -0.2, y1 - 10.3, right + 0.2, y1 + 1.5)
    rect(cell, "nwell", casp_x - 0.5, y2 - 5.3, right + 0.2, y1)

    # CHANNELS AND PORTS
    order = ["rst", "vcmi", "inp", "inn", "vbnc", "vbpc", "outn", "outp"]
    upper = ["inn", "vbp", "ctl"]
    x = iter(casp_x + 1.4 + 1.2 * i for i in range(40))
    reach3, reach2, reach1 = [("vbn", next(x))], [(net, next(x)) for net in order], [(net, next(x)) for net in upper]
    stubs(cell, channel(cell, c3, ["vbn", "foldp", "foldn"], 6.3, 0.6, reach=reach3), reach3, y1 + 1.8)
    stubs(cell, channel(cell, c2, order, 15.3, 0.6, reach=reach2), reach2, y1 + 1.8)
    stubs(cell, channel(cell, c1, ["topp", "topn", "tail", "inn", "vbp", "ctl"], c1_y0, 0.6, reach=reach1), reach1, y1 + 1.8)
    supply = [("vss", next(x), -1.1), ("vdd", next(x), y1 + 1.1)]
    for net, x, y in supply:
        via(cell, x, y, "m1", "m3")
        wire(cell, "m3", [(x, y), (x, y1 + 1.8)])
    ports = [(net, x, y1 + 1.8) for net, x in reach3 + reach2 + reach1 + [pin[:2] for pin in supply]]
    return cell, ports, right


# REFERENCE DAC AND TOP-PLATE SWITCHES

SWITCH_PORTS = {"p2", "p2b", "v1", "v1b", "vrefp", "vrefn", "bp", "bn", "tp", "tn", "vgp", "vgn", "p1e", "p2e", "vcmi", "vdd", "vss"}

def switches():
    """The DAC gates, reference switches and top-plate switches in one row, NMOS then PMOS, pins up."""
    cell = layout.create_cell("switches")
    nmos = [("gppa", 1, 0.25, "mid_gpp", "p2", "gpp"), ("gppb", 1, 0.25, "vss", "v1", "mid_gpp"),
            ("gpna", 1, 0.25, "mid_gpn", "p2", "gpn"), ("gpnb", 1, 0.25, "vss", "v1b", "mid_gpn"),
            ("gnpa", 0.5, 0.25, "vss", "p2b", "gnp"), ("gnpb", 0.5, 0.25, "vss", "v1", "gnp"),
            ("gnna", 0.5, 0.25, "vss", "p2b", "gnn"), ("gnnb", 0.5, 0.25, "vss", "v1b", "gnn"),
            ("mrnp", 4, 0.15, "vrefn", "gnp", "bp"), ("mrnn", 4, 0.15, "vrefn", "gnn", "bn"),
            ("mtcp", 2, 0.15, "vcmi", "p1e", "tp"), ("mtcn", 2, 0.15, "vcmi", "p1e", "tn"),
            ("mvgp", 5.5, 0.15, "vgn", "p2e", "tp"), ("mvgn", 5.5, 0.15, "vgp", "p2e", "tn")]
    pins, right = row(cell, "nfet", nmos, 0, 0)
    tap(cell, "p", -0.6, -1.01, right + 0.4, -0.6)
    pins.append(("vss", -0.4, -0.8))
    pmos = [("gppa", 1, 0.25, "vdd", "p2", "gpp"), ("gppb", 1, 0.25, "vdd", "v1", "gpp"),
            ("gpna", 1, 0.25, "vdd", "p2", "gpn"), ("gpnb", 1, 0.25, "vdd", "v1b", "gpn"),
            ("gnpa", 2, 0.25, "vdd", "p2b", "mid_gnp"), ("gnpb", 2, 0.25, "mid_gnp", "v1", "gnp"),
            ("gnna", 2, 0.25, "vdd", "p2b", "mid_gnn"), ("gnnb", 2, 0.25, "mid_gnn", "v1b", "gnn"),
            ("mrpp", 11, 0.15, "vrefp", "gpp", "bp"), ("mrpn", 11, 0.15, "vrefp", "gpn", "bn")]
    start = right + 1.6
    more, right = row(cell, "pfet", pmos, start, 0)
    tap(cell, "n", start - 0.5, -1.01, right + 1.1, -0.6)
    rect(cell, "nwell", start - 0.7, -1.2, right + 1.3, 11.5)
    pins += more + [("vdd", right + 0.9, -0.8)]
    order = ["vss", "vdd", "p2", "p2b", "v1", "v1b", "mid_gpp", "mid_gpn", "mid_gnp", "mid_gnn", "gpp", "gpn", "gnp", "gnn",
             "vrefp", "vrefn", "bp", "bn", "p1e", "p2e", "vcmi", "tp", "tn", "vgp", "vgn"]
    reach = [(net, 1.0 + 1.2 * i) for i, net in enumerate(order) if net in SWITCH_PORTS]
    stubs(cell, channel(cell, pins, order, 12.4, 0.6, reach=reach), reach, 28.0)
    return cell, [(net, x, 28.0) for net, x in reach], right + 1.3


# CMFB

def cmfb():
    """Sense and refresh units in one row with their plates up into a channel, and the CMFB switches in a
    row above it with their pins down. refr and the refresh halves stay inside the block."""
    cell = layout.create_cell("cmfb")
    units = [("ctl", "outp", 8.4)] + [("refr", net, 3.39) for net in ["rpa", "rpa", "rpb", "rpb", "rna", "rna", "rnb", "rnb"]] + [("ctl", "outn", 8.4)]
    pins, x = [], 0
    for top, bottom, size in units:
        mim(cell, x, 0, size)
        pins += [(bottom, x + 0.5, size + 0.14, "m3"), (top, x + size - 1.0, size - 0.4, "m4")]
        x += size + 2.0
    width = x - 2.0

    # SWITCHES
    y, start = 26.6, 12.0
    lvt = [("sharectl", 1, 0.15, "ctl", "p1", "refr"), ("chargebias", 1, 0.15, "vbp", "p2", "refr"),
           ("resetctl", 1, 0.15, "vbp", "clear", "ctl")]
    nmos = [("chargepb", 0.5, 0.15, "vrefn", "p2", "rpb"), ("chargenb", 0.5, 0.15, "vrefn", "p2", "rnb")]
    pmos = [("chargepa", 0.5, 0.15, "vrefp", "p2b", "rpa"), ("chargena", 0.5, 0.15, "vrefp", "p2b", "rna")]
    more, right = row(cell, "nfet_lvt", lvt, start, y, flip=True)
    pins += more
    more, right = row(cell, "nfet", nmos, right + 0.9, y, flip=True)
    pins += more
    tap(cell, "p", start - 0.6, y + 0.6, right + 0.4, y + 1.01)
    pins.append(("vss", start - 0.4, y + 0.8))
    well = right + 1.6
    more, right = row(cell, "pfet", pmos, well, y, flip=True)
    pins += more
    tap(cell, "n", well - 0.5, y + 0.6, right + 1.1, y + 1.01)
    rect(cell, "nwell", well - 0.7, y - 2.2, right + 1.3, y + 1.2)
    pins.append(("vdd", right + 0.9, y + 0.8))

    # CHANNEL AND PORTS
    # refr has only ctl and vbp beside it, a vss track runs the length of the block between ctl and
    # the refresh halves, and the phase tracks sit at the top, where only switch pins cross them.
    order = ["outp", "outn", "rpa", "rpb", "rna", "rnb", "vss", "ctl", "refr", "vbp", "vrefn", "vrefp", "vdd",
             "clear", "p2b", "p2", "p1"]
    left = [("rpa", 1.0), ("rpb", 2.2), ("outp", 3.4), ("vss", 4.6), ("ctl", 5.8)]
    middle = [(net, right + 2.0 + 1.2 * i) for i, net in enumerate(["vbp", "vrefn", "vrefp", "vdd", "clear", "p2b", "p2", "p1"])]
    far = [(net, width - 5.0 + 1.2 * i) for i, net in enumerate(["outn", "rna", "rnb"])]
    reach = left + middle + far
    top = y + 2.0
    levels = channel(cell, pins, order, 8.4 + 1.8, 0.8, reach=reach + [("vss", width)], by_metal=True)
    stubs(cell, levels, reach, top)
    return cell, [(net, x, top) for net, x in reach], width


# RESET SEQUENCER

def nor2(a, b, y):
    """The NMOS and PMOS of one nor2 as in its schematic, the PMOS stack with a on the vdd side."""
    return ([(f"{y}_na", 0.5, 0.25, "vss", a, y), (f"{y}_nb", 0.5, 0.25, "vss", b, y)],
            [(f"{y}_pa", 2, 0.25, "vdd", a, f"mid_{y}"), (f"{y}_pb", 2, 0.25, f"mid_{y}", b, y)])


def sequencer():
    """The reset inverter, the four latches that count phases until clear falls and the clearb inverter,
    NMOS then PMOS, pins up."""
    cell = layout.create_cell("sequencer")
    gates = [nor2("rstb", "firstb", "first"), nor2("p2", "first", "firstb"), nor2("p1b", "firstb", "setsecond"),
             nor2("rstb", "secondb", "second"), nor2("setsecond", "second", "secondb"), nor2("p2b", "secondb", "setthird"),
             nor2("rstb", "thirdb", "third"), nor2("setthird", "third", "thirdb"), nor2("p1b", "thirdb", "setfourth"),
             nor2("rstb", "fourthb", "fourth"), nor2("setfourth", "fourth", "fourthb"), nor2("rstb", "fourth", "clear")]
    nmos = [("rstbn", 0.42, 1, "vss", "rst", "rstb")] + [device for n, _ in gates for device in n] + [("clearbn", 0.5, 0.25, "vss", "clear", "clearb")]
    pmos = [("rstbp", 0.42, 1, "vdd", "rst", "rstb")] + [device for _, p in gates for device in p] + [("clearbp", 1, 0.25, "vdd", "clear", "clearb")]
    pins, right = row(cell, "nfet", [device[:6] for device in nmos], 0, 0)
    tap(cell, "p", -0.6, -1.01, right + 0.4, -0.6)
    pins.append(("vss", -0.4, -0.8))
    start = right + 1.6
    more, right = row(cell, "pfet", pmos, start, 0)
    tap(cell, "n", start - 0.5, -1.01, right + 1.1, -0.6)
    rect(cell, "nwell", start - 0.7, -1.2, right + 1.3, 3.4)
    pins += more + [("vdd", right + 0.9, -0.8)]
    counted = ["first", "firstb", "setsecond", "second", "secondb", "setthird", "third", "thirdb", "setfourth",
               "fourth", "fourthb"]
    order = ["vss", "vdd", "rst", "rstb", "p1b", "p2", "p2b"] + counted + ["clear", "clearb"] + [f"mid_{net}" for net in counted + ["clear"]]
    ports = ["vss", "vdd", "rst", "rstb", "p1b", "p2", "p2b", "clear", "clearb"]
    reach = [(net, 1.0 + 1.2 * i) for i, net in enumerate(ports)]
    top = 4.0 + len(order) * 0.6 + 1.0
    stubs(cell, channel(cell, pins, order, 4.0, 0.6, reach=reach), reach, top)
    return cell, [(net, x, top) for net, x in reach], right + 1.3


# CAPACITOR ARRAY

def array():
    """Cs1 and Ci1 in rows that mirror about the middle one, inside a ring of dummy units. Each active
    row sends its top plate to a met4 track in the gap next to it, and the tracks reach met5 buses on
    either side. Bottom plates go down through via2 to met2 lines under the array."""
    cell = layout.create_cell("array")
    unit, pitch = 8.4, 10.0
    rows = {5: ("vgn", "x1p"), 4: ("vgp", "x1n"), 2: ("vgp", "x1n"), 1: ("vgn", "x1p")}
    middle = {1: ("tp", "bp"), 2: ("tp", "bp"), 3: ("tn", "bn"), 4: ("tn", "bn"), 5: ("tn", "bn"), 6: ("tn", "bn"), 7: ("tp", "bp"), 8: ("tp", "bp")}
    gap = {5: 5 * pitch + unit + 0.8, 4: 4 * pitch + unit + 0.8, 2: pitch + unit + 0.8, 1: unit + 0.8,
           "tp": 3 * pitch + unit + 0.8, "tn": 2 * pitch + unit + 0.8}
    drops = []

    # UNITS AND TOP PLATES
    for column in range(10):
        for line in range(7):
            x, y = column * pitch, line * pitch
            mim(cell, x, y, unit)
            if column in (0, 9) or line in (0, 6):
                # dummy: top plate down to its own bottom plate beside the capm, on the outer side
                dx, dy = (-0.55, unit / 2) if column == 0 else (unit + 0.55, unit / 2) if column == 9 else (unit / 2, -0.55 if line == 0 else unit + 0.55)
                wire(cell, "m3", [(x + dx, y + dy), (x + unit / 2, y + unit / 2)], 0.6)
                square(cell, "via3", x + dx, y + dy, 0.2)
                square(cell, "m4", x + dx, y + dy, 0.6)
                wire(cell, "m4", [(x + dx, y + dy), (x + unit / 2, y + unit / 2)], 0.6)
                continue
            net = rows[line][0] if line != 3 else middle[column][0]
            level = gap[line] if line != 3 else gap[net]
            wire(cell, "m4", [(x + unit / 2, y + unit / 2), (x + unit / 2, level)], 1.0)

    # BOTTOM PLATES
    left, right = pitch - 0.14, 8 * pitch + unit + 0.14
    for line in (1, 2, 4, 5):
        rect(cell, "m3", left, line * pitch - 0.14, right, line * pitch + unit + 0.14)
    for first, last in [(1, 2), (3, 6), (7, 8)]:
        rect(cell, "m3", first * pitch - 0.14, 3 * pitch - 0.14, last * pitch + unit + 0.14, 3 * pitch + unit + 0.14)
    rect(cell, "m3", -0.14, -0.14, 9 * pitch + unit + 0.14, unit + 0.14)
    rect(cell, "m3", -0.14, 6 * pitch - 0.14, 9 * pitch + unit + 0.14, 6 * pitch + unit + 0.14)
    rect(cell, "m3", -0.14, 0, unit + 0.14, 6 * pitch + unit)
    rect(cell, "m3", 9 * pitch - 0.14, 0, 9 * pitch + unit + 0.14, 6 * pitch + unit)
    bottom = -3.0
    lines = {"x1p": (3, [5, 1]), "x1n": (5, [4, 2]), "bp": (1, [3]), "bn": (4, [3]), "bp_right": (7, [3])}
    for net, (column, lines_at) in lines.items():
        x = column * pitch + unit + 0.8
        for line in lines_at:
            via(cell, x, line * pitch + unit / 2, "m2", "m3")
        wire(cell, "m2", [(x, max(lines_at) * pitch + unit / 2), (x, bottom)])
        via(cell, x, bottom, "m2", "m4")
        drops.append((net.split("_")[0], x, bottom))

    # TRACKS AND SIDE BUSES
    sides = {"vgn": -2.4, "tp": -5.6, "vgp": 9 * pitch + unit + 2.4, "tn": 9 * pitch + unit + 5.6}
    for key, level in gap.items():
        net = rows[key][0] if key in rows else key
        edge = sides[net]
        wire(cell, "m4", [(pitch + unit / 2 if edge > 0 else 8 * pitch + unit / 2, level), (edge, level)], 0.5)
        via(cell, edge, level, "m4", "m5")
    for net, x in sides.items():
        wire(cell, "m5", [(x, max(level for key, level in gap.items() if (rows[key][0] if key in rows else key) == net)), (x, bottom)])
        via(cell, x, bottom, "m4", "m5")
        drops.append((net, x, bottom))
    wire(cell, "m4", [(pitch + unit / 2, -0.55), (pitch + unit / 2, bottom)], 0.6)
    drops.append(("vss", pitch + unit / 2, bottom))
    return cell, drops


# FIRST INTEGRATOR

PORTS = ["vinp", "vinn", "x1p", "x1n", "vrefp", "vrefn", "vcm", "vcmi", "v1", "v1b", "p1", "p1b", "p1e", "p2", "p2b",
         "p2e", "rst", "vbp", "vbpc", "vbnc", "vbn", "vdd", "vss"]
# ctl and the refresh halves sit low in the channel, so their own verticals are short, with bias
# tracks beside them, because any coupling from a signal node to the CMFB control node that its
# twin lacks turns the differential output into a common-mode ripple. rst and rstb stay far from
# ctl, since their one step at the end of reset would shift the sensed level.
TRACKS = ["vdd", "rpb", "rpa", "rna", "rnb", "vbn", "vbnc", "vbpc", "ctl", "vbp", "vcmi", "vinp", "vinn", "vrefp",
          "vrefn", "vcm", "v1", "v1b", "p1", "p1b", "p1e", "p2", "p2b", "p2e", "rst", "rstb", "clear", "clearb",
          "vss", "x1p", "x1n", "bp", "bn", "tp", "vgp", "vgn", "tn"]


def integ1():
    top = layout.create_cell("integ1")
    pins, x = [], 0.0

    def place(cell, ports, width, nets={}, mirror=False):
        """Next block along the row, its port stubs ending on the lower edge of the channel at y = 0."""
        nonlocal x
        edge = ports[0][2]
        trans = db.DTrans(db.DTrans.M0, db.DVector(x, edge)) if mirror else db.DTrans(db.DVector(x, -edge))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        pins.extend((nets.get(net, net), x + px, 0.0, "m3") for net, px, _ in ports)
        x += width + 3.0

    # BLOCKS ALONG THE CHANNEL
    # The refresh switches flank the CMFB block, so that the refresh halves stay short.
    cells = {wsw: bootstrap(wsw) for wsw in (1, 2, 6)}
    boot_width = {wsw: cell.bbox().to_dtype(layout.dbu).width() for wsw, (cell, _) in cells.items()}

    def boot(wsw, source, drain, on, onb):
        cell, ports = cells[wsw]
        place(cell, ports, boot_width[wsw], {"in": source, "out": drain, "on": on, "onb": onb}, mirror=True)

    boot(2, "vcm", "x1p", "clear", "clearb")
    boot(6, "vinp", "bp", "p1", "p1b")
    place(*switches())
    array_x = x
    place(*amplifier(), nets={"inp": "vgp", "inn": "vgn", "outp": "x1p", "outn": "x1n"})
    boot(1, "x1p", "rpb", "p1", "p1b")
    boot(1, "x1p", "rpa", "p1", "p1b")
    place(*cmfb(), nets={"outp": "x1p", "outn": "x1n"})
    boot(1, "x1n", "rna", "p1", "p1b")
    boot(1, "x1n", "rnb", "p1", "p1b")
    boot(6, "vinn", "bn", "p1", "p1b")
    boot(2, "vcm", "x1n", "clear", "clearb")
    boot(1, "x1p", "x1n", "rst", "rstb")
    place(*sequencer())

    # CAPACITOR ARRAY OVER THE CHANNEL
    cell, drops = array()
    height = len(TRACKS) * 0.8 + 1.0
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(array_x, height + 3.5))))
    pins += [(net, array_x + px, height + 3.5 + py, "m4") for net, px, py in drops]
    levels = channel(top, pins, TRACKS, 0.5, 0.8, vertical="m3", min_space=0.8)
    for net in PORTS:
        label(top, "m2", net, min(px for other, px, *_ in pins if other == net), levels[net])
    return top


if __name__ == "__main__":
    integ1()
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/integ1.gds")
