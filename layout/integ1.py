import math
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
        if not (level == low == 0 and bottom == "li" and high == low):
            square(cell, METALS[level], x, y, PAD[METALS[level]])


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


def tap(cell, kind, x1, y1, x2, y2):
    """A substrate (ptap) or well (ntap) tie strip with licons, li and mcons to a met1 strip of the same box."""
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "n":
        rect(cell, "nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    horizontal = x2 - x1 > y2 - y1
    inset = (0.12, 0.2) if horizontal else (0.2, 0.12)
    contacts(cell, "licon", x1 + inset[0], y1 + inset[1], x2 - inset[0], y2 - inset[1], 0.17, 0.36)
    rect(cell, "li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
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
        bars = {nets[0]: (top + sign * 0.3, top + sign * 0.63, y - sign * 0.13)}
        if len(nets) > 1:
            bars[nets[1]] = (y - sign * 0.3, y - sign * 0.63, top + sign * 0.13)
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
            self.bus = (bus[0], bus[-1])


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


def channel(cell, pins, order, y0, pitch, vertical="m1", track="m2", width=None, min_space=0.42, reach=()):
    """Horizontal tracks, one a net in the given order from y0 upward, and a straight vertical from each
    pin (net, x, y, metal) to its track. Verticals of different nets that would touch are an error.
    Each track also spans the (net, x) points of reach."""
    width = width or WIDTH[track]
    levels = {net: y0 + (i + 0.5) * pitch for i, net in enumerate(order)}
    spans = {}
    for net, x, *_ in list(pins) + list(reach):
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        if len(set(xs)) > 1:
            wire(cell, track, [(min(xs), levels[net]), (max(xs), levels[net])], width)
    drawn = []
    for net, x, y, *metal in pins:
        level = levels[net]
        for other, ox, oy1, oy2 in drawn:
            if other != net and abs(ox - x) < min_space and min(oy2, max(y, level)) > max(oy1, min(y, level)):
                raise ValueError(f"verticals of {net} and {other} touch at x={x}")
        drawn.append((net, x, min(y, level), max(y, level)))
        if metal and metal[0] != vertical:
            via(cell, x, y, *sorted([metal[0], vertical], key=METALS.index))
        wire(cell, vertical, [(x, y), (x, level)])
        via(cell, x, level, *sorted([vertical, track], key=METALS.index))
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
