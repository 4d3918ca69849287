#!/usr/bin/env python3
# yelmon core layout

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/yelmon_core.gds"

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "m1_pin": (8, 2), "m1_label": (8, 25),
          "m3_pin": (30, 2), "m3_label": (30, 25)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("yelmon_core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(net, layer, x, y):
    # pin shape and its text, on metal in the top cell
    box(layer + "_pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    top.shapes(index[layer + "_label"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def pcell(name, x, y, rotation=db.DTrans.R0, **params):
    # one kit PCell at a time, placed by its origin
    cell = layout.create_cell(name, "SG13_dev", {key: value for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(x, y))))


def via1(x, y):
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("m3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def bar(y, x1, x2):
    box("m2", min(x1, x2) - 0.15, y - 0.15, max(x1, x2) + 0.15, y + 0.15)


class Transistor:
    """A multi-finger kit transistor with its gate strapped above it and its strips widened."""

    def __init__(self, kind, w, l, ng, x, y):
        pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        pitch = l + 0.38
        self.x, self.y, self.height = x, y, w / ng
        self.right = x + ng * pitch + 0.30
        strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.outer, self.inner = strips[0::2], strips[1::2]
        fingers = [x + 0.34 + i * pitch + l / 2 for i in range(ng)]
        top_edge = y + self.height

        # join the gate fingers in poly above the channel
        box("poly", x + 0.34, top_edge + 0.10, fingers[-1] + l / 2, top_edge + 0.60)
        for finger in fingers:
            box("cont", finger - 0.08, top_edge + 0.27, finger + 0.08, top_edge + 0.43)
        box("m1", fingers[0] - 0.13, top_edge + 0.22, fingers[-1] + 0.13, top_edge + 0.48)
        self.gate_x, self.gate_y = fingers[-1], top_edge + 0.35

        # widen the source and drain strips for their vias
        for strip in strips:
            box("m1", strip - 0.14, y, strip + 0.14, top_edge)

    def strap(self, strips, fraction):
        """Join strips with a metal-2 bar at a fraction of the height; return its y."""
        level = self.y + fraction * self.height
        for strip in strips:
            via1(strip, level)
        bar(level, strips[0], strips[-1])
        return level

    def to_rail(self, strips, rail_y):
        # run strips down in metal 1 to the tie strip below
        for strip in strips:
            box("m1", strip - 0.14, rail_y, strip + 0.14, self.y)


class Trunks:
    """Vertical metal-3 trunks, one for each net, fed by metal-2 bars."""

    def __init__(self, nets, x0):
        self.x = {net: x0 + i * 1.0 for i, net in enumerate(nets)}
        self.levels = {net: [] for net in nets}

    def tap(self, net, y, x_from):
        bar(y, x_from, self.x[net])
        via2(self.x[net], y)
        self.levels[net].append(y)

    def gate(self, net, device):
        via1(device.gate_x, device.gate_y)
        self.tap(net, device.gate_y, device.gate_x)

    def draw(self, ports):
        for net, levels in self.levels.items():
            x, low, high = self.x[net], min(levels), max(levels) + 2.0
            box("m3", x - 0.15, low - 0.15, x + 0.15, high)
            if net in ports:
                label(net, "m3", x, high - 0.3)


# Floor plan, in um
SPINE = 0.8             # rail spine at the left edge, in metal 1
LEFT_DUMMY = 1.8        # left dummy finger
GAP = 1.0               # dummy to unit, over the 0.6 um wide-metal rule
CHANNEL1 = 152.0        # trunks of the bottom devices
CASCODES = 172.0        # cascode column
CHANNEL2 = 198.0        # trunks of the cascodes
PORTS = "VDD VSS IREF VBP VBPC VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM".split()

UNITS = ["dac1", "ped1", "dac2", "dac3", "ref", "dac4", "ped2", "dac5"]
CASCODED = [unit for unit in UNITS if not unit.startswith("ped")]
channel1 = Trunks(["IGATE", "MI_X", "MO_X", "VBP"] + [unit + "_s" for unit in UNITS]
                  + [unit + "_c" for unit in CASCODED], CHANNEL1)
channel2 = Trunks(["VBNC", "MO_G", "SUM", "IIN_INT", "STEER", "IREF", "VBPC"], CHANNEL2)


def tie_row(kind, y, height):
    # substrate or well tie across the whole row, the rail of the row's sources and dummies
    pcell(kind, 0.0, y, w=f"{CHANNEL2 - 1.0:g}u", l=f"{height:g}u")
    box("m1", 0.0, y + 0.09, CHANNEL2 - 1.0, y + height - 0.09)


def dummy_plate(x1, x2, row_y, pitch, tie):
    # short a dummy's gate, source and drain to the ties above and below
    box("m1", x1, row_y + 0.09, x2, row_y + pitch + tie - 0.09)


def stack(kind, tie_kind, tie, pitch, y0, bottom, rows, cascode_of):
    """Draw a column of matched units between dummy rows, each row on its own tie strip."""
    w, l, ng = bottom
    for row in range(len(rows) + 3):
        tie_row(tie_kind, y0 + row * pitch, tie)
    box("m1", 0.0, y0 + 0.09, SPINE, y0 + (len(rows) + 2) * pitch + tie - 0.09)
    units = []
    for row, unit in enumerate([None] + rows + [None]):
        row_y = y0 + row * pitch
        device_y = row_y + tie + 0.6
        left = Transistor(kind, w / ng, l, 1, LEFT_DUMMY, device_y)
        main = Transistor(kind, w, l, ng, left.right + GAP, device_y)
        right = Transistor(kind, w / ng, l, 1, main.right + GAP, device_y)
        dummy_plate(0.0, left.right, row_y, pitch, tie)
        dummy_plate(right.x, right.right, row_y, pitch, tie)
        cascode = cascode_of(unit)
        if cascode:
            cw, cl, cng = cascode
            cascode = Transistor(kind, cw, cl, cng, CASCODES, device_y)
        if unit is None:
            # dummy row: the whole row is one plate on the rail
            dummy_plate(0.0, right.right, row_y, pitch, tie)
            if cascode:
                dummy_plate(cascode.x, cascode.right, row_y, pitch, tie)
        else:
            units.append((unit, main, cascode, row_y + tie))
    return units


# Input mirror: eight input units around the output unit, each row bottom device and cascode
NMOS_TIE, NMOS_PITCH = 0.78, 12.5
mirror_rows = ["mi1", "mi2", "mi3", "mi4", "mo", "mi5", "mi6", "mi7", "mi8"]
mirror = stack("nmos", "ptap1", NMOS_TIE, NMOS_PITCH, 0.0, (120, 10, 12), mirror_rows,
               lambda unit: (100, 2, 10) if unit is None or unit.startswith("mi") else (40, 2, 4))
for unit, main, cascode, rail in mirror:
    main.to_rail(main.outer, rail - 0.1)
    node = main.strap(main.inner, 0.75)
    cascode.strap(cascode.outer, 0.75)
    bar(node, main.inner[0], cascode.outer[-1])
    channel1.tap("MO_X" if unit == "mo" else "MI_X", node, main.inner[-1])
    channel1.gate("IGATE", main)
    drain = cascode.strap(cascode.inner, 0.25)
    channel2.tap("IIN_INT" if unit.startswith("mi") else "SUM", drain, cascode.inner[0])
    channel2.gate("VBNC" if unit.startswith("mi") else "MO_G", cascode)

# PMOS units: each unit's two parallel halves sit point-symmetric about the array's centre
OUTPUT = {"ref": "IREF"}
halves = [(unit, "a" if i % 2 == 0 else "b") for i, unit in enumerate(UNITS)]
halves += [(unit, "b" if half == "a" else "a") for unit, half in reversed(halves)]
PMOS_TIE, PMOS_PITCH = 1.0, 11.2
PMOS_Y = 11 * NMOS_PITCH + NMOS_TIE + 6.0
sources = stack("pmos", "ntap1", PMOS_TIE, PMOS_PITCH, PMOS_Y, (64, 8, 10), halves,
                lambda half: (20, 2, 5) if half is None or half[1] == "b" else None)
for (unit, half), main, cascode, rail in sources:
    channel1.gate("VBP", main)
    channel1.tap(unit + "_s", main.strap(main.outer, 0.75), main.outer[-1])
    drain = main.strap(main.inner, 0.25)

    # pedestal halves drain straight into the mirror input, past a dummy cascode in the b rows
    if unit not in CASCODED:
        channel2.tap("IIN_INT", drain, main.inner[-1])
        if cascode:
            dummy_plate(cascode.x, cascode.right, rail - PMOS_TIE, PMOS_PITCH, PMOS_TIE)
        continue

    # join both halves' drains on a trunk, and the b half's to its cascode
    channel1.tap(unit + "_c", drain, main.inner[-1])
    if cascode:
        cascode.strap(cascode.outer, (drain - cascode.y) / cascode.height)
        bar(drain, main.inner[0], cascode.outer[-1])
        output = cascode.strap(cascode.inner, 0.75)
        channel2.tap(OUTPUT.get(unit, "STEER"), output, cascode.inner[0])
        channel2.gate("VBPC", cascode)

# One n-well over the PMOS array and its ties
top_y = PMOS_Y + (len(halves) + 2) * PMOS_PITCH + PMOS_TIE
box("nwell", -2.0, PMOS_Y - 2.0, CHANNEL2 + 1.0, top_y + 2.0)

# IREF to VBP through the poly resistor, above the well
res_x, res_y = CASCODES + 4.0, top_y + 6.0
pcell("rppd", res_x, res_y, w="2u", l="1u")
for level, net in ((res_y - 0.28, "IREF"), (res_y + 1.28, "VBP")):
    for x in (res_x + 0.5, res_x + 1.0, res_x + 1.5):
        via1(x, level)
    bar(level, res_x + 0.5, res_x + 1.5)
    channel = channel2 if net == "IREF" else channel1
    channel.tap(net, level, res_x + 1.0)

# Source resistor row above the well: a dummy, the a halves, the b halves mirrored, a dummy
# The bodies stand along y. The b half of the unit in column k sits in column 17 - k, so every unit
# has the row's centre as its centroid.
RES_X, RES_PITCH, RES_LENGTH, RES_LEVEL = 4.0, 3.5, 56, 0.8
res_base = top_y + 10.0
res_units = len(UNITS)
columns = ["dummy"] + [(unit, "a") for unit in UNITS] + [(unit, "b") for unit in reversed(UNITS)] + ["dummy"]
bottom_contact, top_contact = res_base - 0.28, res_base + RES_LENGTH + 0.28
dummy_level = res_base - 1.0 - res_units * RES_LEVEL
vdd_level = top_contact + 0.55
centres = []
for column, half in enumerate(columns):
    x = RES_X + column * RES_PITCH
    pcell("rppd", x, res_base, w="2u", l=f"{RES_LENGTH:g}u")
    centre = x + 1.0
    centres.append(centre)
    if half == "dummy":
        box("m1", centre - 0.25, dummy_level, centre + 0.25, bottom_contact)
        via1(centre, dummy_level)
        continue
    unit, side = half
    rank = UNITS.index(unit)

    # run the mid node down to its own bar level, the outer units lowest
    level = res_base - 1.0 - (res_units - 1 - rank) * RES_LEVEL
    box("m1", centre - 0.25, level, centre + 0.25, bottom_contact)
    via1(centre, level)
    if side == "b":
        bar(level, centres[len(columns) - 1 - column], centre)

        # take the top end up to its own level and across to the source trunk
        level = vdd_level + 0.6 + rank * RES_LEVEL
        box("m1", centre - 0.25, top_contact, centre + 0.25, level)
        channel1.tap(unit + "_s", level, centre)
        via1(centre, level)

# Tie the a halves' tops and the left dummy to the spine with a plate
res_top = vdd_level + 0.3
a_right = RES_X + res_units * RES_PITCH + 2.0
box("m1", 0.0, top_y - 1.0, SPINE, res_top)
box("m1", 0.0, top_contact - 0.15, a_right, res_top)

# Tie the right dummy's top to the plate and both dummies' bottoms to the spine in metal 2
right = centres[-1]
box("m1", right - 0.25, top_contact, right + 0.25, vdd_level)
via1(right, vdd_level)
via1(a_right - 1.0, vdd_level)
bar(vdd_level, a_right - 1.0, right)
via1(SPINE / 2, dummy_level)
bar(dummy_level, SPINE / 2, right)

# Trunks, rails and port labels
channel1.draw(PORTS)
channel2.draw(PORTS)
label("VSS", "m1", SPINE / 2, NMOS_PITCH / 2)
label("VDD", "m1", SPINE / 2, PMOS_Y + PMOS_PITCH / 2)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
