#!/usr/bin/env python3
# --------------------------------------------------------------------------
# gain_cell.py   Draws the gain cell in GDS
# --------------------------------------------------------------------------

import argparse
import os

import gdstk

# ==========================================================================
# Layers and rules
# ==========================================================================

NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
CAPM    = (89, 44)
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
RPM     = (86, 20)
LVTN    = (125, 44)
LABEL   = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID          = 0.005
RES_WIDTH     = 1.41
RES_LENGTH    = 14.0
RES_PITCH     = 2.0
RES_HEAD      = 2.08
FET_SD        = 0.36
FET_ENDCAP    = 0.13
BAR_GAP       = 0.2
BAR_HEIGHT    = 0.33
STRIP_WIDTH   = 0.26
RING_WIDTH    = 0.5
MIM_SIZE      = 27.0

# cut layer, size, pitch and enclosure of each via above a metal
VIAS = {MET1: (VIA1, 0.15, 0.32, 0.085),
        MET2: (VIA2, 0.20, 0.40, 0.085),
        MET3: (VIA3, 0.20, 0.40, 0.09)}
METALS = [MET1, MET2, MET3, MET4]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def box(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def centres(low, high, size, pitch):
    """Cut centres spread evenly from low to high."""
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, size, pitch):
    for x in centres(x0, x1, size, pitch):
        for y in centres(y0, y1, size, pitch):
            box(cell, layer, x, y, size, size)


def via_block(cell, x0, y0, x1, y1, bottom, top):
    """Via arrays filling a rectangle from one metal up to another."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for level in levels:
        rect(cell, level, x0, y0, x1, y1)
    for level in levels[:-1]:
        layer, size, pitch, margin = VIAS[level]
        cuts(cell, layer, min(x0, x1) + margin, min(y0, y1) + margin,
             max(x0, x1) - margin, max(y0, y1) - margin, size, pitch)


def via_stack(cell, x, y, bottom, top, size=0.5):
    via_block(cell, x - size / 2, y - size / 2, x + size / 2, y + size / 2, bottom, top)


def wire(cell, layer, points, width):
    """Manhattan path as overlapping rectangles."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, layer, min(xa, xb) - width / 2, min(ya, yb) - width / 2,
             max(xa, xb) + width / 2, max(ya, yb) + width / 2)


def label(cell, layer, x, y, text):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0],
                         texttype=LABEL[layer][1]))


# ==========================================================================
# Devices
# ==========================================================================

class Row:
    """One diffusion with gate fingers, a letter each, which nets maps to the
    gate net and the side of its contact bar. A dummy (d) has its gate tied
    to its outer strip. Both of its strips must be one net, so that LVS drops
    it as a shorted device."""

    def __init__(self, cell, x, y, width, length, fingers, strips, nets, kind, lvt=False):
        self.cell = cell
        self.width = width
        self.top = y + width / 2
        self.bottom = y - width / 2
        self.pitch = length + FET_SD
        left = x - len(fingers) * self.pitch / 2
        self.xs = [left + index * self.pitch for index in range(len(strips))]
        self.gates = [strip + self.pitch / 2 for strip in self.xs[:-1]]
        self.nets = strips
        self.bars = []
        half_length = length / 2

        # diffusion and implants
        x0, x1 = self.xs[0] - FET_SD / 2, self.xs[-1] + FET_SD / 2
        rect(cell, DIFF, x0, self.bottom, x1, self.top)
        rect(cell, NSDM if kind == "n" else PSDM, x0 - 0.125, self.bottom - 0.125,
             x1 + 0.125, self.top + 0.125)
        if lvt:
            rect(cell, LVTN, x0 - 0.18, self.bottom - 0.18, x1 + 0.18, self.top + 0.18)

        # source and drain strips
        for strip in self.xs:
            for centre in centres(self.bottom + 0.1, self.top - 0.1, 0.17, 0.34):
                box(cell, LICON, strip, centre, 0.17, 0.17)
            rect(cell, LI, strip - 0.085, self.bottom + 0.02, strip + 0.085, self.top - 0.02)
            for centre in centres(self.bottom + 0.1, self.top - 0.1, 0.17, 0.36):
                box(cell, MCON, strip, centre, 0.17, 0.17)
            rect(cell, MET1, strip - STRIP_WIDTH / 2, self.bottom,
                 strip + STRIP_WIDTH / 2, self.top)

        # gates grouped into bars
        blocking = {"top": [], "bottom": []}
        groups = []
        for index, letter in enumerate(fingers):
            net, side = nets[letter]
            if groups and groups[-1][0] == letter and letter != "d":
                groups[-1][2].append(index)
            else:
                groups.append((letter, side, [index]))
        for letter, side, members in groups:
            net = nets[letter][0]
            sign = 1 if side == "top" else -1
            edge = self.top if side == "top" else self.bottom
            near = edge + sign * BAR_GAP
            far = near + sign * BAR_HEIGHT
            bar_x0 = self.gates[members[0]] - half_length
            bar_x1 = self.gates[members[-1]] + half_length
            if bar_x1 - bar_x0 < 0.37:
                middle = (bar_x0 + bar_x1) / 2
                bar_x0, bar_x1 = middle - 0.185, middle + 0.185
            for index in members:
                gate = self.gates[index]
                low = self.bottom - FET_ENDCAP if side == "top" else far
                high = far if side == "top" else self.top + FET_ENDCAP
                rect(cell, POLY, gate - half_length, low, gate + half_length, high)
            rect(cell, POLY, bar_x0, near, bar_x1, far)
            row_y = near + sign * BAR_HEIGHT / 2
            contacts = centres(bar_x0 + 0.05, bar_x1 - 0.05, 0.17, 0.34)
            for centre in contacts:
                box(cell, LICON, centre, row_y, 0.17, 0.17)
            rect(cell, LI, contacts[0] - 0.165, row_y - 0.085, contacts[-1] + 0.165, row_y + 0.085)
            inset = min(0.1, (bar_x1 - bar_x0 - 0.23) / 2)
            metal_x0, metal_x1 = bar_x0 + inset, bar_x1 - inset
            for centre in centres(metal_x0 + 0.03, metal_x1 - 0.03, 0.17, 0.36):
                box(cell, MCON, centre, row_y, 0.17, 0.17)
            rect(cell, MET1, metal_x0, row_y - 0.145, metal_x1, row_y + 0.145)
            blocking[side].append([bar_x0 - 0.05, near - sign * 0.02,
                                   bar_x1 + 0.05, far + sign * 0.02])
            bar = {"net": net, "side": side, "x0": metal_x0, "x1": metal_x1, "y": row_y}
            self.bars.append(bar)
            if letter == "d":
                outer = 0 if members[0] == 0 else len(self.xs) - 1
                self.extend(outer, row_y)
                rect(cell, MET1, min(self.xs[outer], metal_x0), row_y - 0.145,
                     max(self.xs[outer], metal_x1), row_y + 0.145)

        # nitride cuts closer than their spacing rule are merged
        for shapes in blocking.values():
            shapes.sort()
            merged = []
            for shape in shapes:
                if merged and shape[0] - merged[-1][2] < 0.4:
                    merged[-1][2] = max(merged[-1][2], shape[2])
                else:
                    merged.append(shape)
            for shape in merged:
                rect(cell, NPC, *shape)

    def extend(self, index, y):
        """Carries a strip's metal1 out of the diffusion to height y."""
        edge = self.top if y > self.top else self.bottom
        strip = self.xs[index]
        rect(self.cell, MET1, strip - STRIP_WIDTH / 2, edge, strip + STRIP_WIDTH / 2,
             y + (0.145 if y > self.top else -0.145))

    def bar(self, net):
        return [bar for bar in self.bars if bar["net"] == net]

    def bus(self, net, y, width, reach=(None, None)):
        """Metal2 bus over the diffusion, with a via on every strip of the net."""
        xs = [x for x, strip_net in zip(self.xs, self.nets) if strip_net == net]
        for x in xs:
            box(self.cell, VIA1, x, y, 0.15, 0.15)
        left = reach[0] if reach[0] is not None else xs[0] - 0.2
        right = reach[1] if reach[1] is not None else xs[-1] + 0.2
        rect(self.cell, MET2, min(left, xs[0] - 0.2), y - width / 2,
             max(right, xs[-1] + 0.2), y + width / 2)
        return xs


def bar_via(cell, bar, x=None):
    """Via from a gate bar up to metal2, at x or the bar's centre."""
    x = (bar["x0"] + bar["x1"]) / 2 if x is None else x
    box(cell, VIA1, x, bar["y"], 0.15, 0.15)
    box(cell, MET2, x, bar["y"], 0.32, 0.32)
    return x, bar["y"]


def unit_resistor(cell, x, y):
    """res_high_po unit, w = 1.41, body centred at (x, y). Returns head centres."""
    half_width = RES_WIDTH / 2
    body = RES_LENGTH / 2
    rect(cell, POLYRES, x - half_width, y - body, x + half_width, y + body)
    rect(cell, POLY, x - half_width, y - body - RES_HEAD, x + half_width, y + body + RES_HEAD)
    heads = []
    for side in (1, -1):
        near = y + side * body
        far = y + side * (body + 2.0)
        for offset in (-0.355, 0.355):
            rect(cell, LICON, x + offset - 0.095, near, x + offset + 0.095, far)
        rect(cell, LI, x - half_width, near - side * 0.08, x + half_width, near + side * RES_HEAD)
        rect(cell, MET1, x - 0.655, near - side * 0.055, x + 0.655, near + side * 2.05)
        cuts(cell, MCON, x - 0.625, min(near, far) + 0.01, x + 0.625, max(near, far) - 0.01,
             0.17, 0.36)
        heads.append((x, y + side * (body + 1.0)))
    return {"top": heads[0], "bottom": heads[1]}


def tap_ring(cell, x0, y0, x1, y1, implant):
    """Tap ring with li and metal1, inner edges at the given box."""
    outer = (x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y1 + RING_WIDTH)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    for side in sides:
        rect(cell, TAP, *side)
        rect(cell, LI, *side)
        rect(cell, MET1, *side)
    for side in sides[:2]:
        cuts(cell, LICON, side[0] + 0.2, side[1], side[2] - 0.2, side[3], 0.17, 0.5)
        cuts(cell, MCON, side[0] + 0.2, side[1], side[2] - 0.2, side[3], 0.17, 0.5)
    for side in sides[2:]:
        cuts(cell, LICON, side[0], side[1] + 0.3, side[2], side[3] - 0.3, 0.17, 0.5)
        cuts(cell, MCON, side[0], side[1] + 0.3, side[2], side[3] - 0.3, 0.17, 0.5)
    rect(cell, implant, outer[0] - 0.125, outer[1] - 0.125, x0 + 0.125, outer[3] + 0.125)
    rect(cell, implant, x1 - 0.125, outer[1] - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    rect(cell, implant, outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, y0 + 0.125)
    rect(cell, implant, outer[0] - 0.125, y1 - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    return outer


def bar_stack(cell, bar, x, top):
    """Vias from a gate bar up to metal2 or higher, at x."""
    y = bar["y"]
    box(cell, VIA1, x, y, 0.15, 0.15)
    via_block(cell, x - 0.2, y - 0.2, x + 0.2, y + 0.2, MET2, top)
    return x, y


# ==========================================================================
# Placement
# ==========================================================================

def build():
    library = gdstk.Library("gain_cell", unit=1e-6, precision=1e-9)
    top = library.new_cell("gain_cell")
    lead = -15.3

    # ---- tail ---------------------------------------------------------------
    # sixteen units of w = 4, sources down to the ring
    tail = Row(top, 0.0, 0.0, 4.0, 1.0, "d" + "T" * 16 + "d",
               ["vss"] + ["vss" if k % 2 else "tail" for k in range(1, 18)] + ["vss"],
               {"T": ("vbn", "top"), "d": (None, "bottom")}, "n")
    ring_nmos = tap_ring(top, -13.1, -3.0, 13.1, 10.68, PSDM)
    for index, net in enumerate(tail.nets):
        if net == "vss":
            x = tail.xs[index]
            rect(top, MET1, x - STRIP_WIDTH / 2, -3.1, x + STRIP_WIDTH / 2, tail.bottom)
    tail.bus("tail", 0.5, 2.0)
    vbn_bar = tail.bar("vbn")[0]
    bar_stack(top, vbn_bar, vbn_bar["x0"] + 0.3, MET2)
    wire(top, MET2, [(vbn_bar["x0"] + 0.3, vbn_bar["y"]), (lead - 2.0, vbn_bar["y"])], 0.32)
    label(top, MET2, lead - 1.8, vbn_bar["y"], "vbn")

    # ---- input pair ---------------------------------------------------------
    # AABBBBAA about the row's centre with a dummy at each end. The tail
    # strips close both ends, so the dummies sit between two tail strips.
    pair_y = 4.75
    pair = Row(top, 0.0, pair_y, 2.5, 0.15, "dAABBBBAAd",
               ["tail", "tail", "dn", "tail", "dp", "tail", "dp", "tail", "dn", "tail", "tail"],
               {"A": ("inp", "top"), "B": ("inn", "bottom"), "d": (None, "top")}, "n")
    pair.bus("tail", pair_y - 0.8, 0.5)
    pair.bus("dp", pair_y, 0.5, reach=(-1.5, 1.5))
    pair.bus("dn", pair_y + 0.8, 0.5)

    # tail straps, short and wide
    for x in (-2.04, 0.0, 2.04):
        rect(top, MET2, x - 0.3, 1.4, x + 0.3, pair_y - 0.7)

    inn_bar = pair.bar("inn")[0]
    rect(top, MET1, -4.8, inn_bar["y"] - 0.145, inn_bar["x1"], inn_bar["y"] + 0.145)
    box(top, VIA1, -4.6, inn_bar["y"], 0.15, 0.15)
    wire(top, MET2, [(-4.6, inn_bar["y"]), (lead, inn_bar["y"])], 0.32)
    label(top, MET2, lead + 0.2, inn_bar["y"], "inn")
    inp_bars = pair.bar("inp")
    for bar in inp_bars:
        bar_via(top, bar)
    inp_y = inp_bars[0]["y"]
    wire(top, MET2, [(lead, inp_y), ((inp_bars[1]["x0"] + inp_bars[1]["x1"]) / 2, inp_y)], 0.32)
    label(top, MET2, lead + 0.2, inp_y, "inp")

    # ---- cascodes -----------------------------------------------------------
    # one lvt island a side, above its half of the pair
    # dn and dp rise on wide metal3
    cascode_y = 8.35
    cascode_n = Row(top, -2.1, cascode_y, 2.5, 0.35, "CCCC", ["dn", "outn", "dn", "outn", "dn"],
                    {"C": ("vgain", "top")}, "n", lvt=True)
    cascode_p = Row(top, 2.1, cascode_y, 2.5, 0.35, "CCCC", ["dp", "outp", "dp", "outp", "dp"],
                    {"C": ("vgain", "top")}, "n", lvt=True)
    cascode_n.bus("dn", cascode_y - 0.6, 0.6)
    cascode_p.bus("dp", cascode_y - 0.6, 0.6)
    cascode_n.bus("outn", cascode_y + 0.6, 0.6)
    cascode_p.bus("outp", cascode_y + 0.6, 0.6)
    for x, low in ((-1.1, pair_y + 0.8), (1.1, pair_y)):
        rect(top, MET3, x - 0.4, low, x + 0.4, cascode_y - 0.6)
        via_block(top, x - 0.4, low - 0.25, x + 0.4, low + 0.25, MET2, MET3)
        via_block(top, x - 0.4, cascode_y - 0.9, x + 0.4, cascode_y - 0.3, MET2, MET3)
    vgain_bars = cascode_n.bar("vgain") + cascode_p.bar("vgain")
    for bar in vgain_bars:
        bar_via(top, bar)
    vgain_y = vgain_bars[0]["y"]
    wire(top, MET2, [(lead, vgain_y), ((vgain_bars[1]["x0"] + vgain_bars[1]["x1"]) / 2, vgain_y)],
         0.32)
    label(top, MET2, lead + 0.2, vgain_y, "vgain")

    # ---- PMOS loads ---------------------------------------------------------
    # M6 (a) and M7 (b) in pairs sharing a drain, ABAB BABA, so both have one
    # centroid. The diode M16 stands apart at the right end.
    load_y = 16.81
    drains = ["outn" if kind == "a" else "outp" for kind in "ababbaba"]
    strips = ["vdd", "vdd"]
    for drain in drains:
        strips += [drain, "vdd"]
    strips.append("vdd")
    load = Row(top, 0.0, load_y, 6.5, 1.0, "d" + "L" * 16 + "d", strips,
               {"L": ("vbp_loc", "bottom"), "d": (None, "top")}, "p")
    diode = Row(top, 14.76, load_y - 1.25, 4.0, 1.0, "MM", ["vdd", "vbp_loc", "vdd"],
                {"M": ("vbp_loc", "bottom")}, "p")
    diode.extend(1, diode.bars[0]["y"])
    vbp_bar = load.bar("vbp_loc")[0]
    rect(top, MET1, vbp_bar["x1"] - 0.2, vbp_bar["y"] - 0.145, diode.bars[0]["x0"] + 0.2,
         vbp_bar["y"] + 0.145)
    load.bus("outn", load_y - 1.4, 1.0)
    load.bus("outp", load_y + 1.4, 1.0)

    # ---- CMFB loads ---------------------------------------------------------
    # M14 (pcm diode), M8, M9, M9, M8, M13 (cmd diode), lvt
    small_y = load.top + 2.5
    small = Row(top, 0.0, small_y, 2.0, 1.0, "d" + "f" * 10 + "cc" + "d",
                ["vdd", "vdd", "pcm", "vdd", "outn", "vdd", "outp", "vdd", "outp", "vdd", "outn",
                 "vdd", "cmd", "vdd", "vdd"],
                {"f": ("pcm", "top"), "c": ("cmd", "top"), "d": (None, "bottom")}, "p", lvt=True)
    small.extend(2, small.bar("pcm")[0]["y"])
    small.extend(12, small.bar("cmd")[0]["y"])
    small.bus("outn", small_y - 0.45, 0.5)
    small.bus("outp", small_y + 0.45, 0.5, reach=(-2.7, 2.7))

    # vdd rail between the two rows, joined to the ring
    rail = (load.top + 0.17, small.bottom - 0.17)
    rect(top, MET1, -13.2, rail[0], 16.7, rail[1])
    for row, edge in ((load, load.top), (small, small.bottom)):
        for index, net in enumerate(row.nets):
            if net == "vdd":
                x = row.xs[index]
                rect(top, MET1, x - STRIP_WIDTH / 2, min(edge, rail[0]), x + STRIP_WIDTH / 2,
                     max(edge, rail[1]))
    for index in (0, 2):
        x = diode.xs[index]
        rect(top, MET1, x - STRIP_WIDTH / 2, diode.top, x + STRIP_WIDTH / 2, rail[1])

    ring_well = tap_ring(top, -13.2, 12.58, 16.7, 24.9, NSDM)
    rect(top, NWELL, ring_well[0] - 0.3, ring_well[1] - 0.3, ring_well[2] + 0.3, ring_well[3] + 0.3)
    label(top, MET1, ring_well[0] + RING_WIDTH / 2, load_y, "vdd")
    label(top, MET1, 0.0, ring_nmos[1] + RING_WIDTH / 2, "vss")

    # ---- outputs ------------------------------------------------------------
    trunks = {"outn": (-2.1, [cascode_y + 0.6, load_y - 1.4, small_y - 0.45]),
              "outp": (2.1, [cascode_y + 0.6, load_y + 1.4, small_y + 0.45])}
    for net, (x, ys) in trunks.items():
        rect(top, MET3, x - 0.5, ys[0] - 0.3, x + 0.5, ys[-1] + 0.25)
        via_block(top, x - 0.5, ys[0] - 0.3, x + 0.5, ys[0] + 0.3, MET2, MET3)
        via_block(top, x - 0.5, ys[1] - 0.5, x + 0.5, ys[1] + 0.5, MET2, MET3)
        via_block(top, x - 0.5, ys[2] - 0.25, x + 0.5, ys[2] + 0.25, MET2, MET3)
        label(top, MET3, x, (ys[0] + ys[1]) / 2, net)

    # ---- CMFB amplifier -----------------------------------------------------
    # M15, M12, then the pair M10 (a) and M11 (b) as ABBA
    amp_y = 28.68
    amp = Row(top, 4.0, amp_y, 1.0, 4.0, "abba", ["cmd", "vcmt", "pcm", "vcmt", "cmd"],
              {"a": ("mid", "bottom"), "b": ("vcm", "top")}, "n")
    unit = Row(top, -7.14, amp_y, 2.0, 1.0, "UU", ["vss", "vcmt", "vss"],
               {"U": ("vbn", "bottom")}, "n")
    slow = Row(top, -11.74, amp_y, 2.0, 4.0, "S", ["vss", "vbp_loc"],
               {"S": ("slw", "top")}, "n")
    ring_amp = tap_ring(top, -14.5, 26.8, 13.5, 31.2, PSDM)
    for row, index in ((unit, 0), (unit, 2), (slow, 0)):
        x = row.xs[index]
        rect(top, MET1, x - STRIP_WIDTH / 2, 26.7, x + STRIP_WIDTH / 2, row.bottom)

    # cmd on the strips' upper ends, vcmt on metal2 below it
    cmd_y, vcmt_y = 30.7, 30.1
    for index in (0, 4):
        x = amp.xs[index]
        rect(top, MET1, x - STRIP_WIDTH / 2, amp.top, x + STRIP_WIDTH / 2, cmd_y + 0.15)
    rect(top, MET1, amp.xs[0] - STRIP_WIDTH / 2, cmd_y - 0.15, amp.xs[4] + STRIP_WIDTH / 2,
         cmd_y + 0.15)
    for row, index in ((amp, 1), (amp, 3), (unit, 1)):
        x = row.xs[index]
        rect(top, MET1, x - STRIP_WIDTH / 2, row.top, x + STRIP_WIDTH / 2, vcmt_y + 0.17)
        box(top, VIA1, x, vcmt_y, 0.15, 0.15)
    wire(top, MET2, [(unit.xs[1], vcmt_y), (amp.xs[3], vcmt_y)], 0.32)

    # vcm to its port
    vcm_bar = amp.bar("vcm")[0]
    vcm_x, _ = bar_via(top, vcm_bar)
    wire(top, MET2, [(vcm_x, vcm_bar["y"]), (lead, vcm_bar["y"])], 0.3)
    label(top, MET2, lead + 0.2, vcm_bar["y"], "vcm")

    # pcm and cmd down to the diodes' bars
    drop = amp.bottom - 0.95
    for index in (2, 4):
        x = amp.xs[index]
        rect(top, MET1, x - STRIP_WIDTH / 2, drop - 0.2, x + STRIP_WIDTH / 2, amp.bottom)
        box(top, VIA1, x, drop, 0.15, 0.15)
    pcm_bar = small.bar("pcm")[0]
    cmd_bar = small.bar("cmd")[0]
    bar_via(top, pcm_bar, amp.xs[2])
    wire(top, MET2, [(amp.xs[2], pcm_bar["y"]), (amp.xs[2], drop)], 0.32)
    cmd_x = (cmd_bar["x0"] + cmd_bar["x1"]) / 2
    bar_via(top, cmd_bar, cmd_x)
    jog = small.top + 0.92
    wire(top, MET2, [(cmd_x, cmd_bar["y"]), (cmd_x, jog), (amp.xs[4], jog), (amp.xs[4], drop)],
         0.32)

    # vbn and vbp_loc rise on metal3 from the tail and load bars
    vbn_x, vbp_x = -7.0, slow.xs[1]
    bar_stack(top, vbn_bar, vbn_x, MET3)
    bar_stack(top, unit.bar("vbn")[0], vbn_x, MET3)
    rect(top, MET3, vbn_x - 0.2, vbn_bar["y"], vbn_x + 0.2, unit.bar("vbn")[0]["y"])
    bar_stack(top, vbp_bar, vbp_x, MET3)
    rect(top, MET1, vbp_x - STRIP_WIDTH / 2, slow.bottom - 0.6, vbp_x + STRIP_WIDTH / 2,
         slow.bottom)
    via_stack(top, vbp_x, slow.bottom - 0.4, MET1, MET3, 0.4)
    rect(top, MET3, vbp_x - 0.2, vbp_bar["y"], vbp_x + 0.2, slow.bottom - 0.4)

    # ---- load resistors -----------------------------------------------------
    # dummy, R1, R4, R3, R2, dummy, so each half of the split load has its
    # centroid in the middle of the row
    res_x0, res_y = 19.8, 6.5
    half = RES_LENGTH / 2 + RES_HEAD
    heads = []
    for index in range(6):
        heads.append(unit_resistor(top, res_x0 + RES_PITCH * (index + 0.5), res_y))
    array_x1 = res_x0 + 6 * RES_PITCH
    rect(top, RPM, res_x0 + RES_PITCH / 2 - RES_WIDTH / 2 - 0.2, res_y - half - 0.2,
         array_x1 - RES_PITCH / 2 + RES_WIDTH / 2 + 0.2, res_y + half + 0.2)
    rect(top, PSDM, res_x0 + RES_PITCH / 2 - RES_WIDTH / 2 - 0.11, res_y - half - 0.11,
         array_x1 - RES_PITCH / 2 + RES_WIDTH / 2 + 0.11, res_y + half + 0.11)
    rect(top, NPC, res_x0 + RES_PITCH / 2 - RES_WIDTH / 2 - 0.095, res_y - half - 0.095,
         array_x1 - RES_PITCH / 2 + RES_WIDTH / 2 + 0.095, res_y + half + 0.095)
    ring_res = tap_ring(top, res_x0 - 1.0, res_y - half - 1.2, array_x1 + 1.0, res_y + half + 1.2,
                        PSDM)
    for side in ("top", "bottom"):
        x, y = heads[0][side]
        rect(top, MET1, res_x0 - 1.1, y - 0.3, x, y + 0.3)
        x, y = heads[5][side]
        rect(top, MET1, x, y - 0.3, array_x1 + 1.1, y + 0.3)

    # outp on R1, outn on R4, mid between R3 and R2, midb and mida below
    r1, r4, r3, r2 = heads[1:5]
    for head, y in ((r1, load_y + 1.4), (r4, load_y - 1.4)):
        x, head_y = head["top"]
        via_stack(top, x, head_y, MET1, MET3)
        rect(top, MET3, x - 0.3, head_y, x + 0.3, y + 0.3)
        via_block(top, x - 0.3, y - 0.3, x + 0.3, y + 0.3, MET2, MET3)
        rect(top, MET2, 0.0, y - 0.3, x + 0.3, y + 0.3)
    mid_x = (r3["top"][0] + r2["top"][0]) / 2
    mid_y = r3["top"][1]
    rect(top, MET1, r3["top"][0], mid_y - 0.4, r2["top"][0], mid_y + 0.4)
    via_stack(top, mid_x, mid_y, MET1, MET3)
    rect(top, MET1, r4["bottom"][0], r4["bottom"][1] - 0.4, r3["bottom"][0], r4["bottom"][1] + 0.4)
    for head in (r1, r2):
        via_block(top, head["bottom"][0] - 0.3, head["bottom"][1] - 0.3, head["bottom"][0] + 0.3,
                  head["bottom"][1] + 0.3, MET1, MET2)
    rect(top, MET2, r1["bottom"][0], r1["bottom"][1] - 0.3, r2["bottom"][0], r1["bottom"][1] + 0.3)

    # mid up to the pair's gates
    mid_bars = amp.bar("mid")
    for bar in mid_bars:
        bar_stack(top, bar, (bar["x0"] + bar["x1"]) / 2, MET3)
    link_y = mid_bars[0]["y"]
    rect(top, MET3, (mid_bars[0]["x0"] + mid_bars[0]["x1"]) / 2 - 0.2, link_y - 0.2, mid_x + 0.2,
         link_y + 0.2)
    rect(top, MET3, mid_x - 0.2, mid_y, mid_x + 0.2, link_y)
    label(top, MET3, mid_x, (mid_y + link_y) / 2, "mid")

    # ---- slow-loop capacitor ------------------------------------------------
    # CS on the left, top plate (slw) on metal4, bottom plate (vss) on metal3.
    # Other metal3 must keep 1.2 um from the bottom plate, so the plate is
    # reached on metal2 and slw climbs to metal4 outside that margin.
    cap_x0, cap_y0 = -45.5, 1.0
    cap_x1, cap_y1 = cap_x0 + MIM_SIZE, cap_y0 + MIM_SIZE
    rect(top, CAPM, cap_x0, cap_y0, cap_x1, cap_y1)
    rect(top, MET3, cap_x0 - 0.2, cap_y0 - 2.5, cap_x1 + 0.2, cap_y1 + 0.2)
    rect(top, MET4, cap_x0 + 0.195, cap_y0 + 0.195, cap_x1 - 0.195, cap_y1 - 0.195)
    cuts(top, VIA3, cap_x0 + 0.4, cap_y0 + 0.4, cap_x1 - 0.4, cap_y1 - 0.4, 0.2, 0.4)
    via_block(top, cap_x1 - 3.0, cap_y0 - 2.3, cap_x1, cap_y0 - 0.6, MET2, MET3)
    rect(top, MET2, cap_x1 - 3.0, cap_y0 - 2.3, ring_nmos[0] + RING_WIDTH, cap_y0 - 1.3)
    via_block(top, ring_nmos[0], cap_y0 - 2.3, ring_nmos[0] + RING_WIDTH, cap_y0 - 1.3, MET1, MET2)

    slw_bar = slow.bar("slw")[0]
    bar_x, _ = bar_via(top, slw_bar)
    slw_x = -16.5
    wire(top, MET2, [(bar_x, slw_bar["y"]), (slw_x, slw_bar["y"])], 0.3)
    via_stack(top, slw_x, slw_bar["y"], MET2, MET4)
    rect(top, MET4, cap_x1 - 1.0, cap_y1 - 1.0, slw_x + 0.25, slw_bar["y"] + 0.25)
    label(top, MET4, (cap_x0 + cap_x1) / 2, (cap_y0 + cap_y1) / 2, "slw")

    # ---- substrate ties -----------------------------------------------------
    # every p ring on vss through metal
    tie_x = ring_amp[0] + RING_WIDTH / 2
    via_stack(top, tie_x, ring_amp[1] + 1.0, MET1, MET3)
    via_stack(top, ring_nmos[0] + RING_WIDTH / 2, ring_nmos[3] - 0.4, MET1, MET3)
    wire(top, MET3, [(tie_x, ring_amp[1] + 1.0), (tie_x, ring_nmos[3] - 0.4),
                     (ring_nmos[0] + RING_WIDTH / 2, ring_nmos[3] - 0.4)], 0.5)
    tie_y = ring_nmos[1] + RING_WIDTH / 2
    via_stack(top, ring_nmos[2] - RING_WIDTH / 2, tie_y, MET1, MET2)
    via_stack(top, ring_res[0] + RING_WIDTH / 2, tie_y, MET1, MET2)
    wire(top, MET2, [(ring_nmos[2] - RING_WIDTH / 2, tie_y), (ring_res[0] + RING_WIDTH / 2, tie_y)],
         0.5)
    return library


def main():
    parser = argparse.ArgumentParser(description="Draws the gain cell")
    parser.add_argument("output", nargs="?", default="build/gds/gain_cell.gds")
    arguments = parser.parse_args()
    library = build()
    os.makedirs(os.path.dirname(arguments.output) or ".", exist_ok=True)
    library.write_gds(arguments.output)


if __name__ == "__main__":
    main()
