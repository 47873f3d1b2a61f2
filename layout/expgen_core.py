#!/usr/bin/env python3
# --------------------------------------------------------------------------
# expgen_core.py   Draws the exponential generator core in GDS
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
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
RPM     = (86, 20)
LABEL   = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID          = 0.005
PNP_CELL      = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_SIZE      = 6.7
PNP_PITCH     = 7.2
# The heads follow Magic's res_high_po generator. With licon slots that start
# at the body's edge, Magic extracts the poly.res marker at its drawn length.
RES_WIDTH     = 1.41
RES_BODY      = 2.0
RES_PITCH     = 2.0
RES_HEAD      = 2.08
FET_WIDTH     = 16.0
FET_LENGTH    = 2.0
FET_SD        = 0.29
FET_PITCH     = 3.6
TRACK_PITCH   = 1.0
TRACK_WIDTH   = 0.5
STUB_WIDTH    = 0.3
TRUNK_PITCH   = 1.4
TRUNK_WIDTH   = 0.8
RING_WIDTH    = 0.5


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def box(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def cuts(cell, layer, x0, y0, x1, y1, size, pitch):
    """Contact array centred in a rectangle."""
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1) / 2 - (columns - 1) * pitch / 2
    bottom = (y0 + y1) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            box(cell, layer, left + column * pitch, bottom + row * pitch, size, size)


# ==========================================================================
# Helpers
# ==========================================================================

def via_stack(cell, x, y, bottom, top):
    """Single-cut vias from li or a metal up to a higher metal."""
    stack = [LI, MET1, MET2, MET3, MET4]
    cut = {LI: (MCON, 0.17), MET1: (VIA1, 0.15), MET2: (VIA2, 0.2), MET3: (VIA3, 0.2)}
    pad = {LI: 0.4, MET1: 0.4, MET2: 0.45, MET3: 0.5, MET4: 0.6}
    levels = stack[stack.index(bottom):stack.index(top) + 1]
    for level in levels:
        box(cell, level, x, y, pad[level], pad[level])
    for level in levels[:-1]:
        layer, size = cut[level]
        box(cell, layer, x, y, size, size)


def label(cell, layer, x, y, text):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0],
                         texttype=LABEL[layer][1]))


def unit_resistor(cell, x, y):
    """res_high_po unit, w = 1.41, body centred at (x, y). Returns head centres."""
    half_width = RES_WIDTH / 2
    body = RES_BODY / 2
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


def unit_pfet(cell, x, y, dummy=False):
    """pfet_01v8 unit, w = 16 l = 2, one finger. Returns the strips and gate contact."""
    half_width = FET_WIDTH / 2
    half_length = FET_LENGTH / 2
    edge = half_length + FET_SD
    rect(cell, DIFF, x - edge, y - half_width, x + edge, y + half_width)
    rect(cell, PSDM, x - edge - 0.125, y - half_width - 0.125,
         x + edge + 0.125, y + half_width + 0.125)
    rect(cell, POLY, x - half_length, y - half_width - 0.485, x + half_length, y + half_width + 0.485)

    # gate contact on top
    top = y + half_width + 0.32
    rect(cell, NPC, x - 0.865, top - 0.185, x + 0.865, top + 0.185)
    cuts(cell, LICON, x - 0.85, top - 0.085, x + 0.85, top + 0.085, 0.17, 0.34)
    rect(cell, LI, x - half_length, top - 0.085, x + half_length, top + 0.085)

    # source and drain strips
    strips = []
    for side in (-1, 1):
        centre = x + side * (half_length + FET_SD / 2)
        cuts(cell, LICON, centre - 0.085, y - 7.905, centre + 0.085, y + 7.905, 0.17, 0.34)
        rect(cell, LI, centre - 0.085, y - half_width - 0.02, centre + 0.085, y + half_width + 0.02)
        cuts(cell, MCON, centre - 0.085, y - 7.825, centre + 0.085, y + 7.825, 0.17, 0.36)
        rect(cell, MET1, centre - 0.16, y - half_width, centre + 0.16, y + half_width)
        strips.append(centre)

    if dummy:
        # gate tied to the source through li
        rect(cell, LI, strips[0] - 0.085, top - 0.085, x + half_length, top + 0.085)
        rect(cell, LI, strips[0] - 0.085, y, strips[0] + 0.085, top + 0.085)
    else:
        cuts(cell, MCON, x - 0.9, top - 0.085, x + 0.9, top + 0.085, 0.17, 0.36)
        rect(cell, MET1, x - 0.98, top - 0.115, x + 0.98, top + 0.115)
    return {"source": strips[0], "drain": strips[1], "gate_top": top}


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


# ==========================================================================
# Channels and trunks
# ==========================================================================
# Pins reach a channel on metal2 stubs and join on metal3 tracks. Ports, and
# nets that leave a channel, run on metal4 trunks to the left of the core,
# which carry the port labels.

class Channel:

    def __init__(self):
        self.pins = {}

    def pin(self, net, x, y):
        self.pins.setdefault(net, []).append((x, y))

    def draw(self, cell, base, direction, trunks):
        """Assigns tracks from the left edge and draws them."""
        spans = []
        for net, pins in self.pins.items():
            xs = [x for x, _ in pins]
            if net in trunks:
                xs.append(trunks[net]["x"])
            spans.append((min(xs) - 0.4, max(xs) + 0.4, net))
        spans.sort()
        ends = []
        for left, right, net in spans:
            track = next((index for index, end in enumerate(ends) if end + 0.5 < left), None)
            if track is None:
                track = len(ends)
                ends.append(right)
            ends[track] = right
            y = base + direction * (0.75 + track * TRACK_PITCH)
            rect(cell, MET3, left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
            for x, pin_y in self.pins[net]:
                rect(cell, MET2, x - STUB_WIDTH / 2, min(y, pin_y), x + STUB_WIDTH / 2, max(y, pin_y))
                via_stack(cell, x, y, MET2, MET3)
            if net in trunks:
                via_stack(cell, trunks[net]["x"], y, MET3, MET4)
                trunks[net]["ys"].append(y)


def draw_trunks(cell, trunks):
    for net, trunk in trunks.items():
        ys = trunk["ys"]
        x = trunk["x"]
        rect(cell, MET4, x - TRUNK_WIDTH / 2, min(ys) - 0.3, x + TRUNK_WIDTH / 2, max(ys) + 0.3)
        label(cell, MET4, x, (min(ys) + max(ys)) / 2, net)


# ==========================================================================
# Placement
# ==========================================================================

def build(pdk_root):
    library = gdstk.Library("expgen_core", unit=1e-6, precision=1e-9)
    kit = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_pr", "gds", "sky130_fd_pr.gds")
    pnp = gdstk.read_rawcells(kit)[PNP_CELL]
    library.add(pnp)
    top = library.new_cell("expgen_core")

    ports = ["vdd", "vss", "vbp_ptat", "e1", "rtop", "e8", "m_out", "base_a", "ea", "eb"]
    trunk_nets = ports + ["base_b"]
    trunks = {net: {"x": -2.0 - TRUNK_PITCH * index, "ys": []}
              for index, net in enumerate(trunk_nets)}

    # ---- resistor array -----------------------------------------------------
    # Dummies at both ends, R1 (a) and R2 (b) spread through R_P (p) about
    # the centre unit, so all three strings share one centroid.
    pattern = "dppp a ppp b ppp a ppp b p b ppp a ppp b ppp a pppd".replace(" ", "")
    strings = {"p": ["rtop"] + [f"rp{k}" for k in range(1, 25)] + ["e8"],
               "a": ["base_a", "r1_1", "r1_2", "r1_3", "vss"],
               "b": ["base_b", "r2_1", "r2_2", "r2_3", "vss"]}
    array_width = len(pattern) * RES_PITCH
    centre_x = array_width / 2

    bottom_channel = Channel()
    middle_channel = Channel()
    top_channel = Channel()

    # pnp row, ABBA with a dummy at each end
    row = "dabbad"
    row_width = len(row) * PNP_PITCH - (PNP_PITCH - PNP_SIZE)
    pnp_x = centre_x - row_width / 2
    pnp_y = 10.0
    for index, kind in enumerate(row):
        x = pnp_x + index * PNP_PITCH
        top.add(gdstk.Reference(pnp, (snap(x), pnp_y)))
        emitter = {"a": "ea", "b": "eb", "d": "vss"}[kind]
        base = {"a": "base_a", "b": "base_b", "d": "vss"}[kind]
        # emitter on metal1 in the kit cell
        via_stack(top, x + 3.35, pnp_y + 2.2, MET1, MET2)
        bottom_channel.pin(emitter, x + 3.35, pnp_y + 2.2)
        # base ring, li only
        via_stack(top, x + 2.0, pnp_y + 1.125, LI, MET2)
        bottom_channel.pin(base, x + 2.0, pnp_y + 1.125)
        # collector ring, li only
        via_stack(top, x + 4.7, pnp_y + 0.3775, LI, MET2)
        bottom_channel.pin("vss", x + 4.7, pnp_y + 0.3775)

    # resistor units
    res_y = pnp_y + PNP_SIZE + 11.0
    counts = {"p": 0, "a": 0, "b": 0}
    half = RES_BODY / 2 + RES_HEAD
    for index, kind in enumerate(pattern):
        x = RES_PITCH * (index + 0.5)
        heads = unit_resistor(top, x, res_y)
        for side in ("top", "bottom"):
            via_stack(top, *heads[side], MET1, MET2)
        if kind == "d":
            top_channel.pin("vss", *heads["top"])
            middle_channel.pin("vss", *heads["bottom"])
            continue
        unit = counts[kind]
        counts[kind] += 1
        nets = strings[kind]
        # the string alternates between upper and lower heads
        lower, upper = (nets[unit], nets[unit + 1]) if unit % 2 == 0 else (nets[unit + 1], nets[unit])
        middle_channel.pin(lower, *heads["bottom"])
        top_channel.pin(upper, *heads["top"])

    # implants over the whole array
    rect(top, RPM, -0.2 + RES_PITCH / 2 - RES_WIDTH / 2, res_y - half - 0.2,
         array_width - RES_PITCH / 2 + RES_WIDTH / 2 + 0.2, res_y + half + 0.2)
    rect(top, PSDM, RES_PITCH / 2 - RES_WIDTH / 2 - 0.11, res_y - half - 0.11,
         array_width - RES_PITCH / 2 + RES_WIDTH / 2 + 0.11, res_y + half + 0.11)
    rect(top, NPC, RES_PITCH / 2 - RES_WIDTH / 2 - 0.095, res_y - half - 0.095,
         array_width - RES_PITCH / 2 + RES_WIDTH / 2 + 0.095, res_y + half + 0.095)

    # substrate ring, the only tie of vss to the substrate besides the pnp collectors
    ring = tap_ring(top, -1.0, res_y - half - 1.2, array_width + 1.0, res_y + half + 1.2, PSDM)
    via_stack(top, centre_x + RES_PITCH / 2, ring[1] + RING_WIDTH / 2, MET1, MET2)
    middle_channel.pin("vss", centre_x + RES_PITCH / 2, ring[1] + RING_WIDTH / 2)

    # ---- PTAT mirror ----------------------------------------------------------
    # Common centroid: e (xpe), r (xpr) and m (xpm) about the row's centre.
    mirror = "dmmrmemmmmemrmmd"
    drains = {"e": "e1", "r": "rtop", "m": "m_out", "d": "vdd"}
    fet_y = ring[3] + 8.5 + FET_WIDTH / 2
    first = centre_x - (len(mirror) - 1) * FET_PITCH / 2
    buses = {"vdd": fet_y - 6.0, "e1": fet_y - 2.0, "rtop": fet_y + 2.0, "m_out": fet_y + 6.0}
    units = []
    for index, kind in enumerate(mirror):
        x = first + index * FET_PITCH
        unit = unit_pfet(top, x, fet_y, dummy=(kind == "d"))
        units.append(unit)
        via_stack(top, unit["source"], buses["vdd"], MET1, MET2)
        via_stack(top, unit["drain"], buses[drains[kind]], MET1, MET2)

    # gate bus
    gate_y = fet_y + FET_WIDTH / 2 + 0.9
    active = [first + index * FET_PITCH for index, kind in enumerate(mirror) if kind != "d"]
    for x in active:
        rect(top, MET1, x - 0.98, units[0]["gate_top"], x + 0.98, gate_y + 0.2)
    rect(top, MET1, active[0] - 0.98, gate_y - 0.2, active[-1] + 0.98, gate_y + 0.2)
    via_stack(top, active[0] - 0.6, gate_y, MET1, MET2)

    # n-well and its tap ring
    left = first - FET_LENGTH / 2 - FET_SD - 0.6
    right = first + (len(mirror) - 1) * FET_PITCH + FET_LENGTH / 2 + FET_SD + 0.6
    well = tap_ring(top, left, fet_y - FET_WIDTH / 2 - 0.9, right, gate_y + 0.7, NSDM)
    rect(top, NWELL, well[0] - 0.3, well[1] - 0.3, well[2] + 0.3, well[3] + 0.3)
    for x in (left - RING_WIDTH / 2, right + RING_WIDTH / 2):
        via_stack(top, x, buses["vdd"], MET1, MET2)

    # buses to the trunks
    for net, y in buses.items():
        end = right + RING_WIDTH / 2 + 0.3 if net == "vdd" else right - 0.3
        rect(top, MET2, trunks[net]["x"] - 0.3, y - 0.3, end, y + 0.3)
        via_stack(top, trunks[net]["x"], y, MET2, MET4)
        trunks[net]["ys"].append(y)
    rect(top, MET2, trunks["vbp_ptat"]["x"] - 0.3, gate_y - 0.3, active[0] - 0.4, gate_y + 0.3)
    via_stack(top, trunks["vbp_ptat"]["x"], gate_y, MET2, MET4)
    trunks["vbp_ptat"]["ys"].append(gate_y)

    # ---- channels -----------------------------------------------------------
    bottom_channel.draw(top, pnp_y - 0.5, -1, trunks)
    middle_channel.draw(top, ring[1] - 0.5, -1, trunks)
    top_channel.draw(top, ring[3] + 0.5, 1, trunks)
    draw_trunks(top, trunks)
    return library


def main():
    parser = argparse.ArgumentParser(description="Draws the exponential generator core")
    parser.add_argument("output", nargs="?", default="build/gds/expgen_core.gds")
    arguments = parser.parse_args()
    library = build(os.environ["PDK_ROOT"])
    os.makedirs(os.path.dirname(arguments.output) or ".", exist_ok=True)
    library.write_gds(arguments.output)


if __name__ == "__main__":
    main()
