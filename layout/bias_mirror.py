"""Draws bias_mirror into build/gds/bias_mirror.gds: every NMOS unit of the block's
one unit geometry in one group inside a ring of dummies, the input diode and the
IREF copy on a common centroid, and the block's small devices in two rows below,
joined through a channel of Metal3 lines.

Units sit in one orientation. Each net of the group carries its schematic name as
a label on its Metal2 line, which the gradient bench reads.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from glassbias.drawing import METAL, PIN, TEXT, VIA, Drawing as KitDrawing  # noqa: E402
from glassbias.layers import ACTIV, CONT, GATPOLY, NWELL, PSD, THICKOX  # noqa: E402


# Placement of the group, top row first. I is a unit of the input diode XMN0, C
# of the IREF copy XNC, 1 to 3 of the master legs XML1 to XML3, v and w of the
# VBC units XMC1 and XMC2, b of the VBNC bias XMB1, and D a dummy. The copy is
# the input diode turned through 180 degrees about the centre, so the two share
# centroid and spread. Every other kind is mirrored in both axes, and XMC2's one
# unit is the centre.
PLACEMENT = """
C I C I C I I C I C I
2 C I 1 2 C 2 1 C I 2
C I b C C I I C b C I
I C I 3 I v C 3 C I C
3 1 2 I 2 I 2 C 2 1 3
I C I C I C C I C I I
D I C I C w I C I C D
C C I C I I C I C I C
3 1 2 I 2 C 2 C 2 1 3
I C I 3 I v C 3 C I C
C I b I C C I I b C I
2 C I 1 2 I 2 1 C I 2
C I C I C C I C I C I
"""

# Mid net and drain net of each kind. XMB1 has no cascode: its unit keeps the
# cascode's gate for the geometry, with every side of that device on bias_p.
UNITS = {
    "I": ("input_tail", "iref"),
    "C": ("copy_low", "iref_copy"),
    "1": ("leg_low", "vbp"),
    "2": ("leg_high", "leg_high_drain"),
    "3": ("leg_middle", "leg_middle_drain"),
    "v": ("vbc_low", "vbc"),
    "w": ("vbc_high", "vbc_high_drain"),
    "b": ("bias_p", "bias_p"),
}

# unit, W 4u L 4u under a W 4u L 2u cascode, relative to the lower left of its active area
ACTIVE_W, ACTIVE_H = 7.06, 4.0
SOURCE_X, MID_X, DRAIN_X = 0.15, 4.53, 6.91  # contact columns
SOURCE_GATE = (0.34, 4.34)
CASCODE_GATE = (4.72, 6.72)
PITCH_X, PITCH_Y = 7.5, 6.08
SOURCE_PAD_Y = -0.42  # gate contacts under and over the active, on the gate lines
CASCODE_PAD_Y = ACTIVE_H + 0.42
TIE = (-1.29, -0.79)  # substrate tie under each row
TRACK_Y = [0.42 * slot for slot in range(10)]  # Metal2 over a row
TRACK_LEFT = PITCH_X - 0.3

# Current density, SG13G2 Process Specification, section 2.15 (Maximum Current
# Densities, 11 years at 105 C). The block draws about 0.3 mA, so VDDA and VSS are
# held to 0.5 mA: their Metal1 0.5 um wide and two cuts at each joint. IREF, its
# copy and VBP carry at most 0.1 mA, which minimum lines and one cut carry.
RAIL_M1 = 0.5
RAIL_NETS = ("vdda", "vss")
BUS_PITCH = 0.6
CHANNEL_PITCH = 0.46
WIDE_LINE = 0.7  # VDDA in the channel, two vias across it

# The small devices in two rows under the group, each an active strip: (names,
# W, parts). Along the strip a column is its net (None for a plain joint) and a
# gate is (L, net). Each row's rail columns join the rail in Metal1, and every
# other column and gate reaches its line in the channel on Metal2.
NMOS_ROW = [
    ("XMB4", 2.0, ["vss", (4.0, "vbnc"), "vbnc"]),
    ("XMSN1", 4.0, ["vss", (0.45, "range1"), "shift_b"]),
    ("XMSN2", 4.0, ["vss", (0.45, "range_b"), "range_h"]),
    ("XM2SN1", 4.0, ["vss", (0.45, "range2"), "shift2_b"]),
    ("XM2SN2", 4.0, ["vss", (0.45, "range2_b"), "range2_h"]),
    ("XML2S XML2D", 4.0, ["vbp", (0.45, "range_h"), "leg_high_drain", (0.45, "shift_b"), "vdda"]),
    ("XML3S XML3D", 4.0, ["vbp", (0.45, "range2_h"), "leg_middle_drain", (0.45, "shift2_b"), "vdda"]),
    ("XMC2S XMC2D", 4.0, ["vbc", (0.45, "range2_h"), "vbc_high_drain", (0.45, "shift2_b"), "vdda"]),
    ("XDETECTN", 1.0, ["vss", (0.45, "vddd"), "vddd_low"]),
    ("XRESTrange", 1.0, ["vss", (0.45, "vddd_low"), "range_h"]),
    ("XRESTrange2", 1.0, ["vss", (0.45, "vddd_low"), "range2_h"]),
]
NMOS_LOW = [
    ("XNORN0 XNORN1", 0.5, ["vss", (0.13, "range0"), "range2_b", (0.13, "range1"), "vss"]),
    ("XNORIN", 0.5, ["vss", (0.13, "range2_b"), "range2"]),
    ("XMRN", 0.5, ["vss", (0.13, "range1"), "range_b"]),
]
# the master's units as the array's, L 0.9u under L 0.5u, each with its own
# contacted middle node that nothing else joins
LOCAL = ("master_mid",)
MASTER = ["vdda", (0.9, "vbp"), "master_mid", (0.5, "vbc"), "vbp"]
PMOS_ROW = [
    *[(f"XMM{unit}S XMM{unit}C", 2.7, MASTER) for unit in range(1, 5)],
    ("XMB2 XMB3", 4.0, ["bias_p", (2.0, "bias_p"), "vdda", (2.0, "bias_p"), "vbnc"]),
    ("XMCD", 1.0, ["vdda", (3.0, "vbc"), "vbc"]),
    ("XDETECTP", 0.3, ["vdda", (20.0, "vddd"), "vddd_low"]),
    ("XMSP1", 0.5, ["vdda", (2.0, "range_h"), "shift_b"]),
    ("XMSP2", 0.5, ["vdda", (2.0, "shift_b"), "range_h"]),
    ("XM2SP1", 0.5, ["vdda", (2.0, "range2_h"), "shift2_b"]),
    ("XM2SP2", 0.5, ["vdda", (2.0, "shift2_b"), "range2_h"]),
]
PMOS_LOW = [
    ("XNORP0 XNORP1", 2.0, ["vddd", (0.13, "range0"), None, (0.13, "range1"), "range2_b"]),
    ("XNORIP", 1.0, ["vddd", (0.13, "range2_b"), "range2"]),
    ("XMRP", 1.0, ["vddd", (0.13, "range1"), "range_b"]),
]
DEVICE_SPACE = 1.2
# ports that leave at the channel's right end; vdda and vss leave on their rails at the left
CHANNEL_PORTS = ("iref", "iref_copy", "vbp", "vbc", "vbnc", "range0", "range1", "vddd")


class Drawing(KitDrawing):
    def __init__(self):
        super().__init__("bias_mirror")
        # (net, x, y, side): a via1 that the channel must reach, side -1 from above, +1 from below
        self.terminals = []

    def gate_contact(self, x, y, count=1):
        """Poly and Metal1 round one contact, or two side by side"""
        half = 0.15 if count == 1 else 0.32
        self.box(GATPOLY, x - half, y - 0.15, x + half, y + 0.15)
        self.box(METAL[1], x - half, y - 0.15, x + half, y + 0.15)
        for offset in ((0,) if count == 1 else (-0.17, 0.17)):
            self.box(CONT, x + offset - 0.08, y - 0.08, x + offset + 0.08, y + 0.08)


def read_placement(text=PLACEMENT):
    rows = [line.split() for line in text.strip().splitlines()]
    if len({len(row) for row in rows}) != 1:
        raise ValueError("placement rows differ in length")
    return rows


def tie(drawing, x1, y1, x2, y2, implant=True, contacted=True):
    """Contacted active under its Metal1; p+ for the substrate, n+ in a well"""
    drawing.box(ACTIV, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
    if contacted:
        drawing.contacts(x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
    drawing.box(METAL[1], x1, y1, x2, y2)
    if implant:
        drawing.box(PSD, x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)


# Group

def unit(drawing, x, y, kind):
    """Source and cascode in one active strip; a dummy lies under one Metal1 plate at vss"""
    drawing.box(ACTIV, x, y, x + ACTIVE_W, y + ACTIVE_H)
    drawing.box(GATPOLY, x + SOURCE_GATE[0], y + SOURCE_PAD_Y, x + SOURCE_GATE[1], y + ACTIVE_H + 0.18)
    drawing.box(GATPOLY, x + CASCODE_GATE[0], y - 0.18, x + CASCODE_GATE[1], y + CASCODE_PAD_Y)
    for column in (SOURCE_X, MID_X, DRAIN_X):
        drawing.contacts(x + column - 0.15, y, x + column + 0.15, y + ACTIVE_H)
    pads = [(x + sum(SOURCE_GATE) / 2, y + SOURCE_PAD_Y), (x + sum(CASCODE_GATE) / 2, y + CASCODE_PAD_Y)]
    if kind == "D":
        # two contacts a gate, as every VSS joint has two cuts
        for pad_x, pad_y in pads:
            drawing.gate_contact(pad_x, pad_y, count=2)
        drawing.box(METAL[1], x - 0.12, y + TIE[1], x + DRAIN_X + 0.11, y + PITCH_Y + TIE[0])
        return
    for pad_x, pad_y in pads:
        drawing.gate_contact(pad_x, pad_y)
    drawing.via(1, *pads[0])
    if kind == "b":
        # XMB1 has no cascode, so the cascode gate of its unit joins the drain and
        # every side of that device is bias_p
        drawing.box(METAL[1], pads[1][0] - 0.15, pads[1][1] - 0.15, x + DRAIN_X + 0.11, pads[1][1] + 0.15)
        drawing.box(METAL[1], x + DRAIN_X - 0.11, y + ACTIVE_H, x + DRAIN_X + 0.11, pads[1][1] + 0.15)
    else:
        drawing.via(1, *pads[1])
    # source down to the tie, mid and drain under the row's Metal2
    drawing.box(METAL[1], x + SOURCE_X + 0.11 - RAIL_M1, y + TIE[1], x + SOURCE_X + 0.11, y + ACTIVE_H)
    for column in (MID_X, DRAIN_X):
        drawing.box(METAL[1], x + column - 0.11, y - 0.15, x + column + 0.11, y + ACTIVE_H)
    if kind == "I":
        # the input diode's drain is IREF, the gate line under the row
        drawing.box(METAL[1], x + DRAIN_X - 0.11, y + SOURCE_PAD_Y - 0.145, x + DRAIN_X + 0.11, y)
        drawing.via(1, x + DRAIN_X, y + SOURCE_PAD_Y)


def group(drawing, rows):
    """Units, dummies and ties; returns the Metal2 lines of each net by their y, and the ring's right edge"""
    columns = len(rows[0]) + 2
    grid_rows = len(rows) + 2
    right = (columns - 1) * PITCH_X + ACTIVE_W
    lines = {}
    for grid_row in range(grid_rows):
        y = grid_row * PITCH_Y
        inside = 0 < grid_row < grid_rows - 1
        kinds = ["D"] + rows[grid_rows - 2 - grid_row] + ["D"] if inside else ["D"] * columns
        tracks = []
        for kind in kinds:
            for net in UNITS.get(kind, ()):
                if net != "iref" and net not in tracks:
                    tracks.append(net)
        if len(tracks) > len(TRACK_Y):
            raise ValueError(f"row {grid_row} needs {len(tracks)} tracks, {len(TRACK_Y)} fit")
        for column, kind in enumerate(kinds):
            x = column * PITCH_X
            unit(drawing, x, y, kind)
            if kind == "D":
                continue
            mid, drain = UNITS[kind]
            drawing.via(1, x + MID_X, y + TRACK_Y[tracks.index(mid)])
            if drain != "iref":
                drawing.via(1, x + DRAIN_X, y + TRACK_Y[tracks.index(drain)])
        if inside:
            for net, offset in [("iref", SOURCE_PAD_Y), ("vbnc", CASCODE_PAD_Y)] + list(zip(tracks, TRACK_Y)):
                lines.setdefault(net, []).append(y + offset)
                drawing.label(2, net, TRACK_LEFT + 0.2, y + offset)
    # ties under every row and over the last, joined at both sides
    for grid_row in range(grid_rows + 1):
        y = grid_row * PITCH_Y
        tie(drawing, -1.05, y + TIE[0], right + 1.05, y + TIE[1])
    bottom, top = TIE[0], grid_rows * PITCH_Y + TIE[1]
    # the sides take their contacts between the rows' ties, so no two contacts merge
    for x in (-1.05, right + 0.55):
        tie(drawing, x, bottom, x + 0.5, top, contacted=False)
        for grid_row in range(grid_rows):
            y = grid_row * PITCH_Y
            drawing.contacts(x + 0.05, y + TIE[1] + 0.2, x + 0.45, y + PITCH_Y + TIE[0] - 0.2)
    return lines, right + 1.05, top


def buses(drawing, lines, bus_x):
    """Each row's Metal2 line to its net's Metal4 bus at the right of the group"""
    for net, ys in lines.items():
        x = bus_x[net]
        for y in ys:
            drawing.box(METAL[2], TRACK_LEFT, y - 0.1, x + 0.15, y + 0.1)
            drawing.via(2, x, y)
            drawing.box(METAL[3], x - 0.19, y - 0.19, x + 0.19, y + 0.19)
            drawing.via(3, x, y)


# Small devices

def gap(length, reached):
    """Space from a contact column to a gate; under a short gate, wide enough that
    both the column's and the gate's Metal2 reach the channel"""
    return max(0.11, round(0.415 - length / 2 - 0.08 + 0.0049, 2)) if reached else 0.11


def plan(parts, width, rails):
    """Spans (net, start, stop, is_gate) along a strip from 0, and its length"""
    double = width < 0.64  # a rail column with two contacts across it where one row is all that fits

    def reached(part):
        return part is not None and part not in rails and part not in LOCAL

    spans = []
    position = 0.07
    for index, part in enumerate(parts):
        if isinstance(part, tuple):
            length, net = part
            position += gap(length, reached(parts[index - 1]))
            spans.append((net, position, position + length, True))
            position += length + gap(length, reached(parts[index + 1]))
        else:
            size = 0.35 if part is None else 0.5 if part in rails and double else 0.16
            spans.append((part, position, position + size, False))
            position += size
    return spans, position + 0.07


def device(drawing, x, low, width, parts, side, rails):
    """One active strip from x with its lower edge at low; side -1 puts the gate
    contacts under it (channel below), +1 over it. Returns its right end."""
    high = low + width
    edge = low if side < 0 else high  # toward the channel
    pad_y = edge + side * 0.42
    spans, length = plan(parts, width, rails)
    spans = [(net, x + start, x + stop, is_gate) for net, start, stop, is_gate in spans]
    right = x + length
    drawing.box(ACTIV, x, low, right, high)
    for index, (net, start, stop, is_gate) in enumerate(spans):
        centre = (start + stop) / 2
        if is_gate:
            far = high + 0.18 if side < 0 else low - 0.18
            drawing.box(GATPOLY, start, min(far, pad_y), stop, max(far, pad_y))
            drawing.gate_contact(centre, pad_y)
            drawing.via(1, centre, pad_y)
            drawing.terminals.append((net, centre, pad_y, side))
            continue
        if net is None:
            continue
        for offset in ((-0.17, 0.17) if stop - start > 0.3 else (0,)):
            drawing.contacts(centre + offset - 0.08, low, centre + offset + 0.08, high)
        if net in LOCAL:
            drawing.box(METAL[1], centre - 0.11, low, centre + 0.11, high)
            continue
        if net in rails:
            # Metal1 to the rail, widened away from the gates at the strip's ends
            rail_y = rails[net]
            width = max(RAIL_M1, stop - start + 0.06)
            metal = (stop + 0.03 - width, stop + 0.03) if index == 0 else \
                (start - 0.03, start - 0.03 + width) if index == len(spans) - 1 else \
                (centre - width / 2, centre + width / 2)
            drawing.box(METAL[1], metal[0], min(low, rail_y), metal[1], max(high, rail_y))
            continue
        via_y = [edge - side * 0.2]
        if net in RAIL_NETS:
            via_y.append(edge - side * 0.61)
            half = RAIL_M1 / 2
            left = start - 0.03 if index == len(spans) - 1 else centre - half
            drawing.box(METAL[1], left, low, left + RAIL_M1, high)
        # at least 0.42 um long, over the least area of Metal1
        far_end = max(high, max(via_y) + 0.145, low + 0.42) if side < 0 else min(low, min(via_y) - 0.145, high - 0.42)
        drawing.box(METAL[1], centre - 0.11, min(low, far_end), centre + 0.11, max(high, far_end))
        for y in via_y:
            drawing.via(1, centre, y)
        drawing.terminals.append((net, centre, via_y[-1], side))
    return right


def row(drawing, devices, x, align, side, rails):
    """Devices left to right, aligned at the rail's side; returns the box of each"""
    boxes = []
    for _, width, parts in devices:
        low = align - width if side < 0 else align
        right = device(drawing, x, low, width, parts, side, rails)
        boxes.append(db.DBox(x, low, right, low + width))
        x = right + DEVICE_SPACE
    return boxes


def row_length(devices, rails):
    return sum(plan(parts, width, rails)[1] + DEVICE_SPACE for _, width, parts in devices) - DEVICE_SPACE


def bounds(boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total


def routed(devices, rails):
    """Nets that the channel carries for these devices, in order"""
    nets = []
    for _, _, parts in devices:
        for part in parts:
            net = part[1] if isinstance(part, tuple) else part
            if net and net not in rails and net not in LOCAL and net not in nets:
                nets.append(net)
    return nets


def channel_lines(nets, top):
    """Centre and width of one Metal3 line a net, from the top down, and the channel's bottom"""
    lines = {}
    y = top
    for net in nets:
        width, margin = (WIDE_LINE, 0.05) if net in RAIL_NETS else (0.2, 0.0)
        y -= width / 2 + margin
        lines[net] = (y, width)
        y -= width / 2 + margin + CHANNEL_PITCH - 0.2
    return lines, y


def reach(drawing, net, x, y, line_y, doubled):
    """Metal2 from a terminal's via1 to its channel line, with the via2 there"""
    offsets = (-0.205, 0.205) if doubled else (0,)
    low = min(y, line_y + min(offsets)) - 0.145
    high = max(y, line_y + max(offsets)) + 0.145
    drawing.box(METAL[2], x - 0.1, low, x + 0.1, high)
    for offset in offsets:
        drawing.via(2, x, line_y + offset)
    return db.DBox(x - 0.1, low, x + 0.1, high)


def check_clear(pieces):
    """Metal2 pieces of different nets must keep 0.21 um apart"""
    for index, (net, box) in enumerate(pieces):
        for other, second in pieces[index + 1:]:
            if net != other and box.enlarged(0.205, 0.205).overlaps(second):
                raise ValueError(f"Metal2 of {net} and {other} meet near ({box.center().x:.2f}, {box.center().y:.2f})")


def draw(rows):
    drawing = Drawing()
    lines, ring_right, group_top = group(drawing, rows)
    bus_x = {net: ring_right + 1.0 + BUS_PITCH * index for index, net in enumerate(lines)}
    buses(drawing, lines, bus_x)
    buses_right = max(bus_x.values()) + 1.0
    # NMOS and PMOS rows side by side, so that their Metal2 into the channel never meet
    nmos_left = 2.0
    pmos_left = nmos_left + row_length(NMOS_ROW, ("vss",)) + 2.0
    low_left = max(buses_right, pmos_left + row_length(PMOS_ROW, ("vdda",))) + 1.5
    pmos_low_left = low_left + row_length(NMOS_LOW, ("vss",)) + 2.0

    # NMOS row under the group, its sources on the group's lowest tie
    vss_rail = sum(TIE) / 2
    nmos_top = TIE[0] - 0.46
    nmos = row(drawing, NMOS_ROW, nmos_left, nmos_top, -1, {"vss": vss_rail})
    nmos_low = row(drawing, NMOS_LOW, low_left, nmos_top, -1, {"vss": vss_rail})
    low_end = max(bounds(nmos_low).right, 0)
    # the rail runs on over the low-voltage devices, with a tie of their own outside ThickGateOx
    drawing.box(METAL[1], ring_right, TIE[0], low_end + 0.6, TIE[1])
    tie(drawing, low_left - 0.6, TIE[0], low_end + 0.6, TIE[1])

    # channel under the NMOS row, with the nets that leave the group
    leaving = [drain for _, drain in UNITS.values()] + ["vbnc"]
    nets = list(dict.fromkeys(["vdda", "vddd", *routed(NMOS_ROW + NMOS_LOW, ("vss",)), *routed(PMOS_ROW, ("vdda",)),
                               *routed(PMOS_LOW, ("vddd",)), *leaving]))
    channel_top = min(box.bottom for box in nmos + nmos_low) - 0.57 - 0.5
    lines_at, channel_bottom = channel_lines(nets, channel_top)
    centres = {net: y for net, (y, _) in lines_at.items()}

    # PMOS row under the channel, its sources on the VDDA rail
    pmos_bottom = channel_bottom - 0.5 - 0.57 - max(width for _, width, _ in PMOS_ROW + PMOS_LOW)
    rail = (pmos_bottom - 1.8, pmos_bottom - 0.8)
    rail_y = sum(rail) / 2
    pmos = row(drawing, PMOS_ROW, pmos_left, pmos_bottom, 1, {"vdda": rail_y})
    pmos_low = row(drawing, PMOS_LOW, pmos_low_left, pmos_bottom, 1, {"vddd": rail_y})

    right = max(bounds(pmos_low).right, low_end, buses_right) + 3.0
    for net, (y, width) in lines_at.items():
        drawing.box(METAL[3], -1.05, y - width / 2, right, y + width / 2)
        drawing.label(3, net, -0.75, y)

    # wells, rails and their ties
    hv = bounds(pmos)
    well = (hv.left - 1.0, rail[0] - 0.7, hv.right + 1.0, hv.top + 1.0)
    drawing.box(NWELL, *well)
    tie(drawing, well[0] + 0.7, rail[0], well[2] - 0.7, rail[1], implant=False)
    drawing.box(METAL[1], -1.05, rail[0], well[2] - 0.7, rail[1])
    drawing.label(1, "vdda", -0.8, rail_y, pin=True, size=(0.4, 0.8))
    lv = bounds(pmos_low)
    vddd_x = max(lv.right, low_end) + 1.0
    low_well = (lv.left - 0.8, rail[0] - 0.3, vddd_x + 1.0, lv.top + 0.8)
    drawing.box(NWELL, *low_well)
    tie(drawing, low_well[0] + 0.5, rail[0], low_well[2] - 0.5, rail[1], implant=False)
    for box in pmos:
        drawing.box(PSD, box.left - 0.4, box.bottom - 0.4, box.right + 0.4, box.top + 0.4)
    for box in pmos_low:
        drawing.box(PSD, box.left - 0.3, box.bottom - 0.3, box.right + 0.3, box.top + 0.3)
    drawing.label(1, "vss", -0.8, vss_rail, pin=True, size=(0.4, 0.4))

    # rails up to their channel lines: VDDA at the left, VDDD at the right of its well
    pieces = []
    for net, x in (("vdda", -0.5), ("vddd", vddd_x)):
        for offset in (-0.205, 0.205):
            drawing.via(1, x, rail_y + offset)
        pieces.append((net, reach(drawing, net, x, rail_y - 0.205, centres[net], net in RAIL_NETS)))

    # every terminal to its line
    for net, x, y, side in drawing.terminals:
        pieces.append((net, reach(drawing, net, x, y, centres[net], net in RAIL_NETS)))
    check_clear(pieces)

    # buses down to the channel for the nets that leave the group
    for net, x in bus_x.items():
        ys = lines[net]
        low = centres[net] - 0.15 if net in centres else min(ys) - 0.15
        # at least 0.72 um long, the least area of Metal4
        drawing.box(METAL[4], x - 0.1, min(low, max(ys) - 0.57), x + 0.1, max(ys) + 0.15)
        if net in centres:
            drawing.via(3, x, centres[net])

    # ports at the right edge
    for net in CHANNEL_PORTS:
        drawing.label(3, net, right - 0.3, centres[net], pin=True, size=(0.5, 0.2))

    # thick gate oxide over every 3.3 V device, clear of the 1.2 V ones
    drawing.box(THICKOX, -1.35, well[1], low_left - 1.0, group_top + 0.3)
    return drawing


def main():
    drawing = draw(read_placement())
    output = ROOT / "build/gds/bias_mirror.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))
    box = drawing.top.dbbox()
    print(f"bias_mirror: {box.width():.2f} um by {box.height():.2f} um, {output.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
