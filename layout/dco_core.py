#!/usr/bin/env python3
"""DCO core layout."""
import argparse
import math
import pathlib

import gdstk

GRID = 0.005

# layers (number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
VMIM = (129, 0)
PIN = 2
TEXT = 25

# tank lines, distance from the axis of their inner and outer edges
LINE_IN = 5.0
LINE_OUT = 8.0
LINE_MID = (LINE_IN + LINE_OUT) / 2

# cross-coupled pairs at the kit's contacted pitch, widths as in the schematic
FINGER_PITCH = 0.51
PAIR_FINGERS = 40
PAIR_START = 2.5
NMOS_WIDTH = 100.0
PMOS_WIDTH = 100.0
NMOS_FINGER = NMOS_WIDTH / PAIR_FINGERS
PMOS_FINGER = PMOS_WIDTH / PAIR_FINGERS

# pair rows: tie strip to NMOS, NMOS to PMOS for the gate bars and crossings, PMOS to well tie
TIE_TO_NMOS = 0.5
PAIR_GAP = 2.4
PMOS_TO_WELL_TIE = 0.8

# pair tail, one rppd a side from the tail strap to vss
TAIL_WIDTH = 8.0
TAIL_LENGTH = 2.4

# bank cells
VSS_BUS = (6.0, 6.6)
SWITCH_START = 7.1
STACK_MIN = 8.8
FINE_PITCH = 3.0
INTER_PITCH = 4.0

# ground shield beside each tank line, at TopMetal1's least space, over the shunt MIMs
SHIELD = (LINE_OUT + 1.64, LINE_OUT + 3.64)
SHUNT_CENTRE = (SHIELD[0] + SHIELD[1]) / 2

# port edge and substrate ring
EDGE = 49.0
RING = 0.6

# fine cells, by thermometer order, spread from the middle of each column
LEFT_SLOTS = [7, 8, 6, 9, 5, 10, 4, 11, 3, 12, 2, 13, 1, 14, 0, 15]
RIGHT_SLOTS = [7, 6, 8, 5, 9, 4, 10, 3, 11, 2, 12, 1, 13, 0, 14]


def snap(value):
    return round(value / GRID) * GRID


class Block:
    """Shapes of one cell. Boxes are given in u, the distance from the tank axis on the current side."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.side = 1
        self.count = {}

    def box(self, layer, u0, y0, u1, y1):
        x0, x1 = sorted((snap(self.side * u0), snap(self.side * u1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"empty box on {layer} at {x0}, {y0}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, metal, name, u0, y0, u1, y1):
        self.box((metal[0], PIN), u0, y0, u1, y1)
        x, y = snap(self.side * (u0 + u1) / 2), snap((y0 + y1) / 2)
        self.cell.add(gdstk.Label(name, (x, y), layer=metal[0], texttype=TEXT))
        print(f"port  {name:9s} on layer {metal[0]} at ({x:.2f}, {y:.2f})", flush=True)

    def placed(self, kind, name, text):
        self.count[kind] = self.count.get(kind, 0) + 1
        where = "left " if self.side < 0 else "right"
        print(f"placed {kind:5s} {name:5s} {where} {text}", flush=True)


# vias: cut, lower and upper metal, size, space, lower and upper enclosure
VIAS = {
    "Via1": (VIA1, METAL1, METAL2, 0.19, 0.22, 0.05, 0.05),
    "Via2": (VIA2, METAL2, METAL3, 0.19, 0.22, 0.05, 0.05),
    "Via3": (VIA3, METAL3, METAL4, 0.19, 0.22, 0.05, 0.05),
    "Via4": (VIA4, METAL4, METAL5, 0.19, 0.22, 0.05, 0.05),
    "TopVia1": (TOPVIA1, METAL5, TOPMETAL1, 0.42, 0.42, 0.1, 0.42),
}
STACK = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# least pad side on each metal: Metal1 and Metal2 pads always sit on a wider wire
LEAST_PAD = {METAL1: 0.29, METAL2: 0.29, METAL3: 0.4, METAL4: 0.4, METAL5: 0.4, TOPMETAL1: 1.64}


def via_array(block, name, u, y, columns=1, rows=1, pad=0.0):
    """Vias centred on (u, y) with their metal pads, at least pad or the layer's least side."""
    cut, lower, upper, size, space, lower_enclosure, upper_enclosure = VIAS[name]
    pitch = size + space
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    for column in range(columns):
        for row in range(rows):
            vu = u - width / 2 + column * pitch
            vy = y - height / 2 + row * pitch
            block.box(cut, vu, vy, vu + size, vy + size)
    for metal, enclosure in ((lower, lower_enclosure), (upper, upper_enclosure)):
        least = max(LEAST_PAD[metal], pad)
        half_w = max(width / 2 + enclosure, least / 2)
        half_h = max(height / 2 + enclosure, least / 2)
        block.box(metal, u - half_w, y - half_h, u + half_w, y + half_h)


def via_stack(block, u, y, bottom, top, columns=1, rows=1, pad=0.0):
    """Vias from Metal<bottom> up to Metal<top>, TopMetal1 counted as 6."""
    for name in STACK[bottom - 1:top - 1]:
        if name == "TopVia1":
            via_array(block, name, u, y)
        else:
            via_array(block, name, u, y, columns, rows, pad)


def contacts(block, u0, y0, u1, y1, pitch=0.36):
    """0.16 um contacts in a line along the longer side of a box, centred in it."""
    size = 0.16
    along_u = u1 - u0 >= y1 - y0
    span = (u1 - u0) if along_u else (y1 - y0)
    count = max(1, int((span - size) / pitch + 1e-9) + 1)
    first = -(count - 1) * pitch / 2 - size / 2
    uc, yc = (u0 + u1) / 2, (y0 + y1) / 2
    for index in range(count):
        offset = first + index * pitch
        if along_u:
            block.box(CONT, uc + offset, yc - size / 2, uc + offset + size, yc + size / 2)
        else:
            block.box(CONT, uc - size / 2, yc + offset, uc + size / 2, yc + offset + size)


def mim(block, name, u, y, size, top_net, bottom_net):
    """cap_cmim of size (w, l) centred on (u, y): Metal5 bottom plate, TopMetal1 top plate."""
    width, length = size
    block.box(MIM, u - width / 2, y - length / 2, u + width / 2, y + length / 2)
    columns = math.floor((width - 1.14) / 1.26 + 1e-9) + 1
    rows = math.floor((length - 1.14) / 1.26 + 1e-9) + 1
    span_u = 0.42 + (columns - 1) * 1.26
    span_y = 0.42 + (rows - 1) * 1.26
    for column in range(columns):
        for row in range(rows):
            vu = u - span_u / 2 + column * 1.26
            vy = y - span_y / 2 + row * 1.26
            block.box(VMIM, vu, vy, vu + 0.42, vy + 0.42)
    block.box(TOPMETAL1, u - span_u / 2 - 0.42, y - span_y / 2 - 0.42, u + span_u / 2 + 0.42, y + span_y / 2 + 0.42)
    block.box(METAL5, u - width / 2 - 0.6, y - length / 2 - 0.6, u + width / 2 + 0.6, y + length / 2 + 0.6)
    block.placed("mim", name, f"w={width:g}u l={length:g}u at u={u:.2f}, y={y:.2f}, top {top_net}, bottom {bottom_net}")


def mos(block, name, u, y, finger_width, fingers, pmos=False):
    """Fingers across y from (u, y) outward; returns source and drain strip centres, gate centres and far end.

    Strip 0 and every even strip is a source. Each strip's Metal1 is 0.21 um wide, so it encloses a Via1.
    """
    length = fingers * FINGER_PITCH + 0.3
    block.box(ACTIV, u, y, u + length, y + finger_width)
    strips = []
    for index in range(fingers + 1):
        su = u + index * FINGER_PITCH
        strips.append(su + 0.15)
        contacts(block, su + 0.07, y + 0.07, su + 0.23, y + finger_width - 0.07, pitch=0.34)
        block.box(METAL1, su + 0.045, y, su + 0.255, y + finger_width)
    gates = []
    for index in range(fingers):
        gu = u + index * FINGER_PITCH + 0.34
        gates.append(gu + 0.065)
        block.box(GATPOLY, gu, y - 0.18, gu + 0.13, y + finger_width + 0.18)
    if pmos:
        block.box(PSD, u - 0.18, y - 0.3, u + length + 0.18, y + finger_width + 0.3)
    kind = "pmos" if pmos else "nmos"
    block.placed(kind, name, f"w={finger_width * fingers:g}u l=0.13u ng={fingers} at u={u:.2f}, y={y:.2f}")
    return strips[0::2], strips[1::2], gates, u + length


def gate_bar(block, gates, y, height=0.3):
    """Poly bar joining the gate ends from y, contacted along its length, under Metal1."""
    u0, u1 = gates[0] - 0.065, gates[-1] + 0.065
    if u1 - u0 < 0.3:
        middle = (u0 + u1) / 2
        u0, u1 = middle - 0.15, middle + 0.15
    low, high = sorted((y, y + height))
    block.box(GATPOLY, u0, low, u1, high)
    contacts(block, u0 + 0.07, low + 0.07, u1 - 0.07, high - 0.07)
    block.box(METAL1, u0 - 0.05, low, u1 + 0.05, high)


def rhigh(block, name, u, y, length, ends):
    """rhigh 0.5 um wide from u outward, body centred on y; returns the far head's contact centre."""
    half = 0.25
    body0, body1 = u + 0.43, u + 0.43 + length
    far = body1 + 0.43
    block.box(GATPOLY, u, y - half, body0, y + half)
    block.box(GATPOLY, body1, y - half, far, y + half)
    block.box(POLYRES, body0, y - half, body1, y + half)
    block.box(SALBLOCK, body0, y - half - 0.2, body1, y + half + 0.2)
    for layer in (PSD, NSD):
        block.box(layer, u - 0.18, y - half - 0.18, far + 0.18, y + half + 0.18)
    block.box(EXTBLOCK, u - 0.18, y - half - 0.2, far + 0.18, y + half + 0.2)
    for head in (u + 0.07, body1 + 0.2):
        block.box(CONT, head, y - 0.18, head + 0.16, y + 0.18)
        block.box(METAL1, head - 0.05, y - 0.23, head + 0.21, y + 0.23)
    block.placed("rhigh", name, f"w=0.5u l={length:g}u at u={u:.2f}, y={y:.2f}, {ends[0]} to {ends[1]}")
    return body1 + 0.28


def rppd(block, name, u, y, width, length, ends):
    """rppd from (u, y) upward, width along u; returns the centres of the lower and upper head contacts.

    Unlike rhigh it has no nSD, which Magic's extraction needs to tell the two apart.
    """
    head = 0.43
    body0, body1 = y + head, y + head + length
    top = body1 + head
    block.box(GATPOLY, u, y, u + width, body0)
    block.box(GATPOLY, u, body1, u + width, top)
    block.box(POLYRES, u, body0, u + width, body1)
    block.box(SALBLOCK, u - 0.2, body0, u + width + 0.2, body1)
    block.box(PSD, u - 0.18, y - 0.18, u + width + 0.18, top + 0.18)
    block.box(EXTBLOCK, u - 0.2, y - 0.18, u + width + 0.2, top + 0.18)
    centres = (y + 0.15, body1 + 0.28)
    for centre in centres:
        contacts(block, u + 0.07, centre - 0.08, u + width - 0.07, centre + 0.08)
        block.box(METAL1, u + 0.02, centre - 0.13, u + width - 0.02, centre + 0.13)
    block.placed("rppd", name, f"w={width:g}u l={length:g}u at u={u:.2f}, y={y:.2f}, {ends[0]} to {ends[1]}")
    return centres


def ptap(block, u0, y0, u1, y1):
    """Substrate tie: Activ in pSD, contacted along its length, under Metal1."""
    block.box(ACTIV, u0, y0, u1, y1)
    block.box(PSD, u0 - 0.03, y0 - 0.03, u1 + 0.03, y1 + 0.03)
    contacts(block, u0 + 0.07, y0 + 0.07, u1 - 0.07, y1 - 0.07)
    block.box(METAL1, u0, y0, u1, y1)


def ntap(block, u0, y0, u1, y1):
    """Well tie: Activ in the NWell, contacted along its length, under Metal1."""
    block.box(ACTIV, u0, y0, u1, y1)
    contacts(block, u0 + 0.07, y0 + 0.07, u1 - 0.07, y1 - 0.07)
    block.box(METAL1, u0, y0, u1, y1)


def bank_cell(block, y, pitch, name, nets, mim_size, fingers, res_length, shunt):
    """One switched capacitor hung on the tank line, cell bottom at y; returns the gate and bias wire ends.

    The series MIM sits under the tank line with its bottom plate on the switch node. A fine
    cell adds a shunt MIM on the same bottom plate, whose top plate is the ground shield beside
    the tank line. The switch node drops through a via stack to the switch and to its bias
    resistor, which runs out to the port edge.
    """
    centre = y + pitch / 2
    tank, node, _, bias = nets

    # capacitors on one bottom plate
    mim(block, f"C{name}", LINE_MID, centre, mim_size, tank, node)
    plate_half = max(mim_size) / 2 + 0.6
    plate_out = 0.0
    if shunt:
        mim(block, f"G{name}", SHUNT_CENTRE, centre, (1.48, 1.48), "vss", node)
        plate_half = max(plate_half, 0.74 + 0.6)
        plate_out = SHUNT_CENTRE + 0.74 + 0.6

    # switch
    bottom = centre - 0.3
    top = bottom + 0.5
    middle = bottom + 0.25
    sources, drains, gates, end = mos(block, f"M{name}", SWITCH_START, bottom, 0.5, fingers)
    stack = max(STACK_MIN, end + 0.45)
    stack_y = middle - 0.1
    plate_in = min(LINE_MID - mim_size[0] / 2 - 0.6, stack - 0.3)
    plate_out = max(plate_out, stack + 0.3, LINE_MID + mim_size[0] / 2 + 0.6)
    block.box(METAL5, plate_in, centre - plate_half, plate_out, centre + plate_half)

    # sources to the ground bus
    for source in sources:
        block.box(METAL1, source - 0.105, bottom - 0.45, source + 0.105, bottom)
    block.box(METAL1, VSS_BUS[0] + 0.3, bottom - 0.45, sources[-1] + 0.105, bottom - 0.2)

    # drains to the switch node
    for drain in drains:
        via_array(block, "Via1", drain, middle)
    block.box(METAL2, drains[0] - 0.15, middle - 0.15, stack, middle + 0.15)
    via_stack(block, stack, stack_y, 1, 5)

    # gate wire out to the port edge
    gate_bar(block, gates, top + 0.18)
    via_array(block, "Via1", gates[0], top + 0.33)
    gate_y = top + 0.33
    block.box(METAL2, gates[0] - 0.2, gate_y - 0.15, EDGE, gate_y + 0.15)

    # bias resistor from the switch node out to the port edge
    res_u = stack + 0.3
    res_y = centre - 0.95
    far = rhigh(block, f"R{name}", res_u, res_y, res_length, (node, bias))
    block.box(METAL1, stack - 0.2, res_y - 0.23, res_u + 0.28, stack_y + 0.2)
    via_array(block, "Via1", far, res_y)
    block.box(METAL2, far - 0.2, res_y - 0.15, EDGE, res_y + 0.15)
    return (gates[0], gate_y), (far, res_y)


def pair_straps(finger_width):
    """Lower and upper Metal2 strap across a pair device, from its bottom."""
    middle = finger_width / 2
    return (0.1, middle - 0.125), (middle + 0.125, finger_width - 0.1)


def pair_device(block, name, bottom, finger_width, nets, bar_y):
    """One device of a cross-coupled pair; returns its far end and its source strap.

    An NMOS has its source strap below the drain strap, a PMOS above it. The drain strap drops
    through a via stack into the tank line above it. The source strap is left to the caller.
    """
    drain_net, gate_net, source_net = nets
    pmos = source_net == "vdd"
    lower, upper = pair_straps(finger_width)
    source, drain = (upper, lower) if pmos else (lower, upper)
    source_y = snap(bottom + sum(source) / 2)
    drain_y = snap(bottom + sum(drain) / 2)
    sources, drains, gates, end = mos(block, name, PAIR_START, bottom, finger_width, PAIR_FINGERS, pmos=pmos)
    print(f"        drain {drain_net}, gate {gate_net}, source {source_net}", flush=True)
    for strip in sources:
        via_array(block, "Via1", strip, source_y)
    for strip in drains:
        via_array(block, "Via1", strip, drain_y)
    block.box(METAL2, PAIR_START, bottom + drain[0], end, bottom + drain[1])
    via_stack(block, LINE_MID, drain_y, 2, 5, columns=5, rows=2)
    via_array(block, "TopVia1", LINE_MID, drain_y, columns=2)
    gate_bar(block, gates, bar_y)
    return end, (bottom + source[0], bottom + source[1])


def edge_port(block, name, y):
    """Port label on a bank cell's Metal2 wire where it meets the port edge."""
    block.label(METAL2, name, EDGE - RING, y - 0.15, EDGE, y + 0.15)


def ring(block, x0, y0, x1, y1):
    """Substrate ring on the block's edge, with its Metal1."""
    block.side = 1
    ptap(block, x0, y0, x1, y0 + RING)
    ptap(block, x0, y1 - RING, x1, y1)
    ptap(block, x0, y0 + RING, x0 + RING, y1 - RING)
    ptap(block, x1 - RING, y0 + RING, x1, y1 - RING)


def draw():
    block = Block("dco_core")
    sides = {-1: "p", 1: "n"}

    # fine bank, two columns along the tank lines
    fine_base = 1.5
    fine_top = fine_base + 16 * FINE_PITCH
    for code in range(31):
        side = -1 if code % 2 == 0 else 1
        slot = (LEFT_SLOTS if side < 0 else RIGHT_SLOTS)[code // 2]
        block.side = side
        y = fine_base + (15 - slot) * FINE_PITCH
        nets = (f"tank_{sides[side]}", f"fine_cap{code}", f"fine{code}", f"fine_b{code}")
        (_, gate_y), (_, bias_y) = bank_cell(block, y, FINE_PITCH, f"F{code}", nets, (1.14, 1.15), 1, 34, True)
        edge_port(block, f"fine{code}", gate_y)
        edge_port(block, f"fine_b{code}", bias_y)

    # ground shields over the shunt MIMs, tied down to the ring
    for side in (-1, 1):
        block.side = side
        block.box(TOPMETAL1, SHIELD[0], 0.08, SHIELD[1], fine_top)
        via_stack(block, SHUNT_CENTRE, 0.9, 1, 6, pad=0.4)
        block.box(METAL1, SHUNT_CENTRE - 0.2, 0.0, SHUNT_CENTRE + 0.2, 1.1)

    # intermediate bank, one cell a side for each bit
    inter_base = fine_top + 0.5
    for bit, (size, fingers) in enumerate((((1.34, 1.34), 1), ((1.8, 1.8), 2), ((2.48, 2.48), 4))):
        y = inter_base + bit * INTER_PITCH
        ends = {}
        for side in (-1, 1):
            block.side = side
            nets = (f"tank_{sides[side]}", f"inter_{sides[side]}{bit}", f"inter{bit}", f"inter_b{bit}")
            ends[side] = bank_cell(block, y, INTER_PITCH, f"I{bit}{sides[side].upper()}", nets, size, fingers, 10, False)

            # gate wire in to the axis, bias wire joined at the resistor
            gate_u, gate_y = ends[side][0]
            block.box(METAL2, 3.3, gate_y - 0.15, gate_u, gate_y + 0.15)
            via_array(block, "Via2", 3.5, gate_y)
            via_array(block, "Via2", ends[side][1][0], ends[side][1][1])
        block.side = 1
        gate_y, bias_u, bias_y = ends[1][0][1], ends[1][1][0], ends[1][1][1]
        block.box(METAL3, -3.7, gate_y - 0.2, 3.7, gate_y + 0.2)
        block.box(METAL3, -bias_u - 0.2, bias_y - 0.2, bias_u + 0.2, bias_y + 0.2)
        block.side = -1
        edge_port(block, f"inter{bit}", gate_y)
        edge_port(block, f"inter_b{bit}", bias_y)
    inter_top = inter_base + 3 * INTER_PITCH

    # ground buses beside the switches, and the tie strip under the pair
    tie_y = inter_top + 0.5
    for side in (-1, 1):
        block.side = side
        ptap(block, VSS_BUS[0], RING, VSS_BUS[1], tie_y)
    block.side = 1
    ptap(block, -EDGE + RING, tie_y, EDGE - RING, tie_y + 0.6)

    # cross-coupled pairs, drains up into their own line
    n_bottom = tie_y + 0.6 + TIE_TO_NMOS
    n_top = n_bottom + NMOS_FINGER
    p_bottom = n_top + PAIR_GAP
    p_top = p_bottom + PMOS_FINGER
    tie_bottom = p_top + PMOS_TO_WELL_TIE
    gate_a, gate_b = p_bottom - 0.75, n_top + 0.75
    for side in (-1, 1):
        block.side = side
        nets = (f"tank_{sides[side]}", f"tank_{sides[-side]}")
        _, tail = pair_device(block, f"N{sides[side].upper()}", n_bottom, NMOS_FINGER, nets + ("tail",), n_top + 0.18)
        end, supply = pair_device(block, f"P{sides[side].upper()}", p_bottom, PMOS_FINGER, nets + ("vdd",),
                                  p_bottom - 0.48)

        # join both gate bars
        block.box(METAL1, PAIR_START, n_top + 0.18, end, p_bottom - 0.18)
    pair_end = end
    well = pair_end + 1.0 + 0.31

    # the gates cross to the other tank line, on Metal3 from the left and Metal4 from the right
    block.side = -1
    via_stack(block, 3.0, gate_a, 1, 3, pad=0.4)
    block.side = 1
    block.box(METAL3, -3.3, gate_a - 0.3, LINE_MID + 0.3, gate_a + 0.3)
    via_stack(block, LINE_MID, gate_a, 3, 6)
    via_stack(block, 3.0, gate_b, 1, 4, pad=0.4)
    block.box(METAL4, -LINE_MID - 0.3, gate_b - 0.3, 3.3, gate_b + 0.3)
    block.side = -1
    via_stack(block, LINE_MID, gate_b, 4, 6)

    # place the tail resistors beside the NMOS devices
    # They stand clear of the well and grow upward with their length, so only the block's height follows it.
    # Their pSD is kept at least 0.31 um (pSD.b) above the tie strip's.
    tail_u = well + 0.5
    tail_y = n_bottom + 0.1
    tail_end = tail_u + TAIL_WIDTH
    tail_vias = math.floor((TAIL_WIDTH - 0.4) / 0.41) + 1
    for side, number in ((-1, 1), (1, 2)):
        block.side = side
        tail_head, vss_head = rppd(block, f"RT{number}", tail_u, tail_y, TAIL_WIDTH, TAIL_LENGTH, ("tail", "vss"))
        via_array(block, "Via1", tail_u + TAIL_WIDTH / 2, tail_head, columns=tail_vias)
    top = max(tie_bottom + 0.6 + 0.31 + 0.5, vss_head + 1.0) + RING

    # join both NMOS sources on the tail strap, widened below the devices for the pair's current
    block.side = 1
    block.box(METAL2, -tail_end, tie_y + 0.3, tail_end, tail[1])

    # run the vdd strap across both halves
    block.box(METAL2, -EDGE, supply[0], EDGE, supply[1])

    # well tie above the PMOS pair, strapped to vdd
    ntap(block, -pair_end - 1.0, tie_bottom, pair_end + 1.0, tie_bottom + 0.6)
    for x in (-pair_end, 0.0, pair_end):
        via_array(block, "Via1", x, tie_bottom + 0.3, columns=3)
        block.box(METAL2, x - 0.4, supply[1], x + 0.4, tie_bottom + 0.5)
    block.box(NWELL, -well, p_bottom - 0.31, well, tie_bottom + 0.6 + 0.31)

    # take the resistors' vss heads up into the ring's top side
    for side in (-1, 1):
        block.side = side
        block.box(METAL1, tail_u + 0.02, vss_head - 0.13, tail_end - 0.02, top - RING / 2)

    # tank lines, equal on both sides, ports at the top edge where the coil joins
    line_bottom = fine_base + 0.6
    for side in (-1, 1):
        block.side = side
        block.box(TOPMETAL1, LINE_IN, line_bottom, LINE_OUT, top)
        block.label(TOPMETAL1, f"tank_{sides[side]}", LINE_IN, top - 1.64, LINE_OUT, top)

    # substrate ring and supply ports
    ring(block, -EDGE, 0.0, EDGE, top)
    block.side = -1
    block.label(METAL2, "vdd", EDGE - RING, supply[0], EDGE, supply[1])
    block.side = 1
    block.label(METAL1, "vss", -1.0, 0.0, 1.0, RING)
    width, height = 2 * EDGE, top
    print(f"block {width:.2f} x {height:.2f} um, {width * height:.0f} um2", flush=True)
    print("devices: " + ", ".join(f"{count} {kind}" for kind, count in sorted(block.count.items())), flush=True)
    return block


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=pathlib.Path)
    args = parser.parse_args()
    block = draw()
    library = gdstk.Library("fuslo", unit=1e-6, precision=1e-9)
    library.add(block.cell)
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)
    print(f"wrote {args.gds}", flush=True)


if __name__ == "__main__":
    main()
