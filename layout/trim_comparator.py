"""Draws trim_comparator into build/gds/trim_comparator.gds.

R_FS and R_REF share one row of rppd units on a common centroid, the PMOS
mirror into R_REF and the input pair each sit on a common centroid of their
own, and every other device stands in plain rows. Each device is drawn as the
schematic has it, one gate of its W and L a unit, its width along x.
"""

import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from glassbias.drawing import METAL, PIN, TEXT, VIA, Drawing as KitDrawing  # noqa: E402
from glassbias.layers import ACTIV, EXTBLOCK, GATPOLY, NWELL, POLYRES, PSD, SALBLOCK, THICKOX  # noqa: E402

GRID = 0.005

# Resistor row between its two dummies, left to right: F is an R_FS unit, R an
# R_REF unit. R_FS's units share R_REF's centroid, and units 3 and 4 stand where
# the four units' mean squared distance from it comes nearest R_REF's. Units 1
# and 2 conduct alone on the 1 and 2 mA ranges, so they take the middle.
RESISTOR_ROW = ["R1", "F3", "R2", "R3", "R4", "R5", "F2", "F1", "R6", "R7", "R8", "R9", "F4", "R10"]
RESISTOR_W, RESISTOR_L = 6.0, 18.23
RESISTOR_PITCH = 8.0
# Mirror into R_REF, A for XPA/XPAC and B for XPB/XPBC, in two rows on either
# side of their source strip. Five units a side can't share two rows evenly, so
# A has three in the rising row and B three in the hanging one.
MIRROR_RISING = "ABABA"
MIRROR_HANGING = "BABAB"
# Input pair, each column's gate at the strip first: P for XIP, M for XIM
PAIR = ["PM", "MP", "MP", "PM"]

# Current density, SG13G2 Process Specification, section 2.15 (Maximum Current
# Densities, 11 years at 105 C). R_FS takes the whole full scale, up to 5 mA,
# from the CAL bus to VSS, and each of its units about 1.07 mA. Metal1 carries
# 1 mA/um, Metal2 to Metal5 2 mA/um, a contact 0.3 mA and a via 0.4 mA. The
# project's rule check holds every piece of vss and the CAL bus to 5 mA and of
# vdda to 1 mA, so the small devices' rails are as wide as R_FS's return.
VSS_M1 = 5.2  # 5 mA on Metal1
CALBUS_M2 = 2.6  # 5 mA on Metal2 and Metal3
UNIT_M1 = 1.3  # one R_FS unit with margin, 1.25 mA
UNIT_LINE = 0.8  # 1.25 mA on Metal2 to Metal4
UNIT_PAD = 1.05  # pads of a line's two by two vias
VDDA_M1 = 1.05  # the comparator's supply, 1 mA with margin
VDDA_LINE = 0.7

# Columns, in um along the row (x) and away from the row's source strip (s)
DIFF = 0.40  # contacted diffusion beside a gate
JOIN = 0.30  # uncontacted diffusion between two gates of one column
STRIP = 0.50  # a rail row's source strip
TO_STRIP = 0.40  # strip to the first gate of a column on it, so its pad clears the rail
OFF_STRIP = 0.70  # strip to a column that is not on it
ENDCAP = 0.18
SLOT = 0.65  # stub pitch
LANE_START = 0.45  # column edge to its first gate pad
COLUMN_GAP = 0.65
HEAVY_SLOT = 1.6
MARGIN = 1.2  # row tips to the first track of a channel
TRACK = 0.5
HEAVY_TRACK = 1.7
BUS = 0.65
FAN_PITCH = 1.4
NWELL_MARGIN = 1.0

# rails across a row, in s from the rail's lower edge
NMOS_RAIL = 5.4  # a source strip each side of a substrate tie, under 5.4 um of Metal1
PMOS_RAIL = 2.4  # a source strip each side of an n-well tie
VDDD_RAIL = 1.45  # the logic PMOS's source strip and its n-well tie
RING = VSS_M1
RING_TIE = (2.3, 2.9)


class Drawing(KitDrawing):
    def __init__(self):
        super().__init__("trim_comparator", grid=GRID, label_size=0.2)

    def region(self, layer, region):
        self.top.shapes(self.layout.layer(*layer)).insert(region)

    def vias(self, level, x, y, count, pad, pitch=0.41):
        """count by count vias centred on x, y, with pads on both metals"""
        offset = (count - 1) * pitch / 2
        for i in range(count):
            for j in range(count):
                self.via(level, x - offset + i * pitch, y - offset + j * pitch)
        for metal in (level, level + 1):
            self.box(METAL[metal], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


# Devices

def gate(net, length):
    return ("gate", net, length)


def diff(net, height=DIFF):
    return ("diff", net, height)


@dataclasses.dataclass
class Column:
    names: str  # schematic instances
    width: float
    parts: list  # from the row's strip outward, gates and diffusions
    rail: bool = True  # its first diffusion is the row's source strip
    dummy: bool = False  # every terminal on the rail's net, under one plate


@dataclasses.dataclass
class Row:
    name: str
    kind: str  # n or p
    direction: int  # +1 columns rise from the strip, -1 they hang from it
    columns: list
    base: float = 0.0  # y of the strip's edge that faces the columns
    x_start: float = 0.0
    x_end: float = 0.0
    tip: float = 0.0  # farthest y of any column
    channel: int = 0  # the channel at its columns' tips


@dataclasses.dataclass
class Terminal:
    net: str
    x: float
    y: float
    upward: bool  # a rising row's terminal, whose stub rises on Metal2 to its channel
    channel: int


HEAVY = {"vdda"}
# The comparator's inputs and the nets of the current paths that set them run
# their tracks and buses as one group between grounded lines. Ordered by name
# among the others, ref_top and then ref_mid ran beside second_out, whose
# rail-to-rail swing kicked the reference through 34 fF and made CMP toggle
# near balance.
REFERENCE = ("fs_sense", "iref_copy", "p_mid", "pcas", "pgate", "ref_mid", "ref_top", "vbn", "vbnc")
SHIELD = "shield"  # a grounded track


def mirror_column(side, dummy=False):
    drain = "pgate" if side == "A" else "ref_top"
    middle = "p_mid" if side == "A" else "ref_mid"
    names = "dummy" if dummy else ("XPA/XPAC" if side == "A" else "XPB/XPBC")
    return Column(names, 20.0, [gate("pgate", 5.0), diff(middle), gate("pcas", 1.0), diff(drain)], dummy=dummy)


def pair_column(order, dummy=False):
    gates = {"P": ("fs_sense", "first_minus"), "M": ("ref_top", "first_out")}
    near, far = gates[order[0]], gates[order[1]]
    names = "dummy" if dummy else f"XI{order[0]}/XI{order[1]}"
    return Column(names, 20.0, [diff(near[1]), gate(near[0], 0.5), diff("tail"), gate(far[0], 0.5), diff(far[1])],
                  rail=False, dummy=dummy)


def simple(names, width, gate_net, length, drain):
    return Column(names, width, [gate(gate_net, length), diff(drain)])


def switch(names, width, source, gate_net, length, drain):
    return Column(names, width, [diff(source), gate(gate_net, length), diff(drain)], rail=False)


def rows():
    """Every row of transistors, from the bottom"""
    fs = {k: f"fs_top{k}" for k in range(1, 5)}
    switches = Row("switches", "n", +1, [
        switch("XTS3", 2.0, fs[3], "range_h", 0.45, "fs_sense"),
        Column("XFS3/XFS2", 40.0, [diff(fs[3], UNIT_M1), gate("range_h", 0.45), diff("calbus", VSS_M1),
                                   gate("range2_h", 0.45), diff(fs[2], UNIT_M1)], rail=False),
        switch("XTS2", 2.0, fs[2], "range2_h", 0.45, "fs_sense"),
        switch("XTS1", 2.0, fs[1], "vdda", 0.45, "fs_sense"),
        Column("XFS1/XFS4", 40.0, [diff(fs[1], UNIT_M1), gate("vdda", 0.45), diff("calbus", VSS_M1),
                                   gate("range_h", 0.45), diff(fs[4], UNIT_M1)], rail=False),
        switch("XTS4", 2.0, fs[4], "range_h", 0.45, "fs_sense"),
    ])
    for column in switches.columns:
        column.parts[0] = diff(column.parts[0][1], UNIT_M1)
    bias = Row("bias", "n", -1, [
        *[Column("XNCB/XNCBC", 4.0, [gate("vbn", 4.0), diff("bias_low"), gate("vbnc", 2.0), diff("bias_drain")]) for _ in range(4)],
        *[Column("XNB/XNBC", 4.0, [gate("vbn", 4.0), diff("cas_low"), gate("vbnc", 2.0), diff("cas_drain")]) for _ in range(2)],
        *[Column("XNCB/XNCBC", 4.0, [gate("vbn", 4.0), diff("bias_low"), gate("vbnc", 2.0), diff("bias_drain")]) for _ in range(4)],
        switch("XNCBS", 4.0, "bias_drain", "cal_h", 0.45, "comparator_bias"),
        switch("XNBS", 1.0, "cas_drain", "cal_h", 0.45, "pcas"),
        switch("XNCS", 10.0, "iref_copy", "cal_h", 0.45, "pgate"),
    ])
    loads = Row("loads", "n", +1, [
        simple("XLD", 4.0, "first_minus", 4.0, "first_minus"),
        simple("XLO", 4.0, "first_minus", 4.0, "first_out"),
        simple("XSN", 4.0, "first_out", 4.0, "second_out"),
        simple("XOFF1", 1.0, "cal_b_h", 0.45, "first_minus"),
        simple("XOFF2", 1.0, "cal_b_h", 0.45, "first_out"),
        switch("XSHUNT", 1.0, "first_minus", "cal_h", 4.0, "first_out"),
    ])
    mirror_low = Row("mirror_hanging", "p", -1, [
        mirror_column("A", dummy=True), *[mirror_column(side) for side in MIRROR_HANGING], mirror_column("A", dummy=True),
        simple("XPOFF1", 1.0, "cal_h", 0.45, "pgate"),
        simple("XPOFF2", 1.0, "cal_h", 0.45, "pcas"),
        simple("XPCD", 1.0, "pcas", 5.0, "pcas"),
    ])
    mirror_high = Row("mirror_rising", "p", +1, [
        mirror_column("A", dummy=True), *[mirror_column(side) for side in MIRROR_RISING], mirror_column("A", dummy=True),
        simple("XPOFF4", 1.0, "cal_h", 0.45, "comparator_bias"),
        simple("XOFF3", 1.0, "cal_h", 0.45, "second_out"),
    ])
    pair = Row("pair", "p", -1, [
        pair_column("PM", dummy=True), *[pair_column(order) for order in PAIR], pair_column("PM", dummy=True),
    ])
    sources = Row("sources", "p", +1, [
        *[simple("XCT", 20.0, "comparator_bias", 5.0, "tail") for _ in range(4)],
        *[simple("XSP", 20.0, "comparator_bias", 5.0, "second_out") for _ in range(2)],
        simple("XPCB", 16.0, "comparator_bias", 5.0, "comparator_bias"),
        simple("XSCP1", 0.5, "cal_h", 2.0, "cal_b_h"),
        simple("XSCP2", 0.5, "cal_b_h", 2.0, "cal_h"),
        simple("XSRP1", 0.5, "range_h", 2.0, "range_b_h"),
        simple("XSRP2", 0.5, "range_b_h", 2.0, "range_h"),
        simple("XSR2P1", 0.5, "range2_h", 2.0, "range2_b_h"),
        simple("XSR2P2", 0.5, "range2_b_h", 2.0, "range2_h"),
        simple("XV1P", 2.0, "second_out", 0.45, "decision"),
        simple("XV2P", 2.0, "decision", 0.45, "decision_b"),
        simple("XDETECTP", 0.3, "vddd", 20.0, "vddd_low"),
    ])
    shifters = Row("shifters", "n", -1, [
        simple("XSCN1", 4.0, "cal", 0.45, "cal_b_h"),
        simple("XSCN2", 4.0, "cal_b", 0.45, "cal_h"),
        simple("XSRN1", 4.0, "range1", 0.45, "range_b_h"),
        simple("XSRN2", 4.0, "range_b", 0.45, "range_h"),
        simple("XSR2N1", 4.0, "range2", 0.45, "range2_b_h"),
        simple("XSR2N2", 4.0, "range2_b", 0.45, "range2_h"),
        simple("XV1N", 1.0, "second_out", 0.45, "decision"),
        simple("XV2N", 1.0, "decision", 0.45, "decision_b"),
        simple("XDN1", 2.0, "decision", 0.45, "low_a"),
        simple("XDN2", 2.0, "decision_b", 0.45, "low_b"),
        simple("XDETECTN", 1.0, "vddd", 0.45, "vddd_low"),
        simple("XRESTrange", 1.0, "vddd_low", 0.45, "range_h"),
        simple("XRESTrange2", 1.0, "vddd_low", 0.45, "range2_h"),
        simple("XRESTcal", 1.0, "vddd_low", 0.45, "cal_h"),
    ])
    logic_n = Row("logic_n", "n", +1, [
        simple("XICN", 0.5, "cal", 0.13, "cal_b"),
        simple("XNORN0", 0.5, "range0", 0.13, "range2_b"),
        simple("XNORN1", 0.5, "range1", 0.13, "range2_b"),
        simple("XNORIN", 0.5, "range2_b", 0.13, "range2"),
        simple("XIRN", 0.5, "range1", 0.13, "range_b"),
        simple("XON", 0.5, "low_a", 0.13, "cmp"),
    ])
    logic_p = Row("logic_p", "p", -1, [
        simple("XICP", 1.0, "cal", 0.13, "cal_b"),
        Column("XNORP0/XNORP1", 2.0, [gate("range0", 0.13), diff(None, JOIN), gate("range1", 0.13), diff("range2_b")]),
        simple("XNORIP", 1.0, "range2_b", 0.13, "range2"),
        simple("XIRP", 1.0, "range1", 0.13, "range_b"),
        simple("XDP1", 0.5, "low_b", 0.13, "low_a"),
        simple("XDP2", 0.5, "low_a", 0.13, "low_b"),
        simple("XOP", 1.0, "low_a", 0.13, "cmp"),
    ])
    return [switches, bias, loads, mirror_low, mirror_high, pair, sources, shifters, logic_n, logic_p]


# Drawing of rows

def column_length(column):
    return (TO_STRIP if column.rail else OFF_STRIP) + sum(part[2] for part in column.parts)


def row_height(row):
    return max(column_length(column) for column in row.columns)


def inside_slots(x0, width):
    """Stub places over the column itself"""
    if width < 1.0:
        return [x0 + width / 2]
    slots, x = [], x0 + 0.35
    while x <= x0 + width - 0.35 + 1e-9:
        slots.append(x)
        x += SLOT
    return slots


def lane_parts(column):
    """Indices of the parts that take a place in the lane right of the column

    Diffusions beyond the column's own places come first, nearest the column,
    so their Metal1 passes no gate pad; gates follow.
    """
    diffs = [index for index, part in enumerate(column.parts)
             if part[0] == "diff" and part[1] and part[2] <= DIFF and not column.dummy]
    gates = [index for index, part in enumerate(column.parts) if part[0] == "gate"]
    return diffs[len(inside_slots(0.0, column.width)):] + gates


def lane_slots(column):
    """x of each lane place from the column's right edge, by part index"""
    slots, x = {}, LANE_START
    for index in lane_parts(column):
        if column.parts[index][1] in HEAVY and not column.dummy:
            x += (HEAVY_SLOT - SLOT) / 2
            slots[index] = x
            x += HEAVY_SLOT / 2 + SLOT / 2
        else:
            slots[index] = x
            x += SLOT
    return slots


def lane_end(column, x1):
    slots = lane_slots(column)
    return x1 + (max(slots.values()) + 0.6 if slots else 0.3)


class Builder:
    def __init__(self, drawing):
        self.drawing = drawing
        self.terminals = []
        self.special = {}  # net: (x0, x1, y1, y2) of each diffusion sized for R_FS's current

    @staticmethod
    def y(row, s):
        return row.base + row.direction * s

    def span(self, row, s1, s2):
        a, b = self.y(row, s1), self.y(row, s2)
        return min(a, b), max(a, b)

    def terminal(self, row, net, x, y):
        """Cuts from a terminal's Metal1 to its stub's metal"""
        drawing = self.drawing
        heavy = net in HEAVY
        if row.direction < 0:
            # a hanging row's stub runs down on Metal4, clear of the rising row's Metal2 stubs
            for level in (1, 2, 3):
                if heavy:
                    drawing.vias(level, x, y, 2, VDDA_M1)
                else:
                    drawing.via(level, x, y, pad=0.39 if level > 1 else 0.0)
        elif heavy:
            drawing.vias(1, x, y, 2, VDDA_M1)
        else:
            drawing.via(1, x, y)
        self.terminals.append(Terminal(net, x, y, row.direction > 0, row.channel))

    def column(self, row, column, x0):
        drawing = self.drawing
        x1 = x0 + column.width
        s = TO_STRIP if column.rail else OFF_STRIP
        start = -STRIP / 2 if column.rail else s
        slots = iter(inside_slots(x0, column.width))
        lanes = {index: x1 + offset for index, offset in lane_slots(column).items()}
        end = lane_end(column, x1)
        for index, (kind, net, length) in enumerate(column.parts):
            low, high = self.span(row, s, s + length)
            centre = (low + high) / 2
            s += length
            if kind == "gate":
                heavy = net in HEAVY and not column.dummy
                pad_x = lanes[index]
                pad = 0.64 if heavy else 0.30
                neck = min(length, 0.6)
                drawing.box(GATPOLY, x0 - ENDCAP, low, x1 + ENDCAP, high)
                drawing.box(GATPOLY, x1, centre - neck / 2, pad_x + pad / 2, centre + neck / 2)
                drawing.box(GATPOLY, pad_x - pad / 2, centre - pad / 2, pad_x + pad / 2, centre + pad / 2)
                drawing.contacts(pad_x - pad / 2, centre - pad / 2, pad_x + pad / 2, centre + pad / 2)
                metal = VDDA_M1 if heavy else 0.32
                drawing.box(METAL[1], pad_x - metal / 2, centre - metal / 2, pad_x + metal / 2, centre + metal / 2)
                if not column.dummy:
                    self.terminal(row, net, pad_x, centre)
                continue
            if not net:
                continue
            if length > 2.0:
                # two rows of contacts beside each gate
                drawing.contacts(x0, low, x1, low + 0.76)
                drawing.contacts(x0, high - 0.76, x1, high)
            else:
                drawing.contacts(x0, low, x1, high)
            if length > DIFF:
                drawing.box(METAL[1], x0, low, x1, high)
                if not column.dummy:
                    self.special.setdefault(net, []).append((x0, x1, low, high))
                continue
            width = max(column.width, 0.4)
            drawing.box(METAL[1], (x0 + x1) / 2 - width / 2, centre - 0.13, (x0 + x1) / 2 + width / 2, centre + 0.13)
            if column.dummy:
                continue
            if index in lanes:
                slot = lanes[index]
                drawing.box(METAL[1], x1 - 0.1, centre - 0.13, slot + 0.16, centre + 0.13)
            else:
                slot = next(slots)
            self.terminal(row, net, slot, centre)
        low, high = self.span(row, start, s)
        drawing.box(ACTIV, x0, low, x1, high)
        if column.dummy:
            # one plate over every terminal, joined to the rail
            low, high = self.span(row, -STRIP / 2, s)
            drawing.box(METAL[1], x0 - 0.1, low, end + 0.25, high)
        return end

    def row(self, row, x_start, base, channel):
        """Columns left to right, and the source strip under those on it"""
        row.base, row.x_start, row.channel = base, x_start, channel
        x, rails = x_start, []
        for column in row.columns:
            end = self.column(row, column, x)
            if column.rail:
                rails.append((x, x + column.width))
            x = end + COLUMN_GAP
        row.x_end = x - COLUMN_GAP
        row.tip = self.y(row, row_height(row))
        drawing = self.drawing
        if rails:
            low, high = self.span(row, -STRIP, 0.0)
            drawing.box(ACTIV, rails[0][0] - 0.6, low, rails[-1][1] + 0.6, high)
            drawing.contacts(rails[0][0] - 0.6, low, rails[-1][1] + 0.6, high)
        if row.kind == "p":
            low, high = self.span(row, -STRIP - 0.18, row_height(row) + 0.18)
            drawing.box(PSD, row.x_start - 0.8, low, row.x_end + 0.2, high)


def tie(drawing, x1, y1, x2, y2, substrate):
    """Contacted tie strip; p+ outside the n-well is the substrate tie"""
    drawing.box(ACTIV, x1, y1, x2, y2)
    drawing.contacts(x1, y1, x2, y2)
    if substrate:
        drawing.box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


# Resistor row

def resistor(drawing, x, y):
    """One straight rppd unit, its body from y to y + L, as the kit's PCell draws it with b = 0

    Each head has one row of contacts 0.2 um from the SalBlock, as Rppd.c asks,
    in place of the PCell's contact bar. Returns the y of the two contact rows.
    """
    top = y + RESISTOR_L
    drawing.box(GATPOLY, x, y, x + RESISTOR_W, top)
    drawing.box(POLYRES, x, y, x + RESISTOR_W, top)
    drawing.box(SALBLOCK, x - 0.2, y, x + RESISTOR_W + 0.2, top)
    drawing.box(EXTBLOCK, x - 0.2, y, x + RESISTOR_W + 0.2, top)
    drawing.box(PSD, x - 0.18, y - 0.61, x + RESISTOR_W + 0.18, top + 0.61)
    heads = []
    for edge, sign in ((y, -1), (top, +1)):
        drawing.box(GATPOLY, x, edge, x + RESISTOR_W, edge + sign * 0.43)
        drawing.box(EXTBLOCK, x - 0.18, edge, x + RESISTOR_W + 0.18, edge + sign * 0.61)
        drawing.contacts(x, edge + sign * 0.2, x + RESISTOR_W, edge + sign * 0.36, inside_y=0.0)
        drawing.box(METAL[1], x + 0.02, edge + sign * 0.13, x + RESISTOR_W - 0.02, edge + sign * 0.43)
        heads.append(edge + sign * 0.28)
    return heads


def chain(row):
    """Bottom and top head nets of each unit: R_REF in series from ref_top, R_FS from fs_topK to vss"""
    references = [name for name in row if name.startswith("R")]
    assert references == [f"R{number}" for number in range(1, 11)], "R_REF's units run left to right"
    nets = {}
    for number in range(1, 11):
        first = "ref_top" if number == 1 else f"ref{number - 1}"
        second = "vss" if number == 10 else f"ref{number}"
        # units alternate, so each link joins two neighbours' heads on one side
        nets[f"R{number}"] = (second, first) if number % 2 else (first, second)
    for name in row:
        if name.startswith("F"):
            nets[name] = ("vss", f"fs_top{name[1:]}")
    return nets


def resistor_row(drawing, x_start, y, ring_top, band_bottom):
    """Units, dummies, R_REF's links and the vss fingers

    Returns the force and sense places on R_FS's heads and the place of ref_top.
    """
    nets = chain(RESISTOR_ROW)
    heads = {}
    top_y = y + RESISTOR_L
    fingers = []
    for column, name in enumerate(["D"] + RESISTOR_ROW + ["D"]):
        x = x_start + column * RESISTOR_PITCH
        bottom, top = resistor(drawing, x, y)
        if name == "D":
            # a dummy is shorted to vss
            fingers.append((x, ring_top, band_bottom))
            continue
        heads[name] = (x, bottom, top)
        lower, upper = nets[name]
        if lower == "vss":
            fingers.append((x, ring_top, y - 0.13))
        if upper == "vss":
            fingers.append((x, top_y + 0.13, band_bottom))
        for net, head_y in ((lower, bottom), (upper, top)):
            if net != "vss":
                drawing.label(1, net, x + RESISTOR_W / 2, head_y)
    for x, low, high in fingers:
        drawing.box(METAL[1], x + 0.02, low, x + RESISTOR_W - 0.02, high)
    references = [name for name in RESISTOR_ROW if name.startswith("R")]
    for first, second in zip(references, references[1:]):
        lower, upper = nets[first]
        side = 2 if upper in nets[second] else 1
        x1, x2, head_y = heads[first][0], heads[second][0], heads[first][side]
        if x2 - x1 < RESISTOR_PITCH + 0.1:
            drawing.box(METAL[1], x1 + RESISTOR_W - 0.1, head_y - 0.15, x2 + 0.1, head_y + 0.15)
        else:
            # over the R_FS units between them, on Metal2
            for x in (x1, x2):
                for offset in (2.7, 3.3):
                    drawing.via(1, x + offset, head_y)
            drawing.box(METAL[2], x1 + 2.5, head_y - 0.15, x2 + 3.5, head_y + 0.15)
    # R_FS heads carry a unit's current: force on the left, Kelvin sense on the right
    places = []
    for name, (x, bottom, top) in heads.items():
        if name.startswith("F"):
            pad_top = top_y + 0.13 + UNIT_M1 + 0.1
            drawing.box(METAL[1], x + 0.02, top_y + 0.13, x + RESISTOR_W - 0.02, pad_top)
            places.append((nets[name][1], "force", x + 1.5, pad_top - 0.6))
            places.append((nets[name][1], "sense", x + RESISTOR_W - 1.5, pad_top - 0.6))
    x, _, top = heads["R1"]
    return places, (x + RESISTOR_W / 2, top)


def fan(drawing, places, special, levels):
    """Force lines from R_FS's heads to XFS's drains and sense lines to XTS's sources

    Each rises on Metal2, crosses on Metal3 at a level of its own and rises on
    Metal4 to its switch, so no two lines meet whatever the row's order.
    """
    lines = []
    for net, kind, x, y in places:
        # force into the 40 um switch, sense into the 2 um one
        target = next(box for box in special[net] if (box[1] - box[0] > 10) == (kind == "force"))
        x0, x1, low, high = target
        if kind == "force":
            # the switch's two drains take a half each, so their lines never share an x
            same = [box for boxes in special.values() for box in boxes if box[:2] == (x0, x1)]
            first = low == min(box[2] for box in same)
            x0, x1 = (x0, (x0 + x1) / 2) if first else ((x0 + x1) / 2, x1)
        lines.append((x, y, min(max(x, x0 + 1.0), x1 - 1.0), (low + high) / 2))
    for level, (x, y, target_x, target_y) in zip(levels, sorted(lines)):
        drawing.vias(1, x, y, 2, UNIT_PAD)
        drawing.box(METAL[2], x - UNIT_LINE / 2, y, x + UNIT_LINE / 2, level)
        drawing.vias(2, x, level, 2, UNIT_PAD)
        drawing.box(METAL[3], x, level - UNIT_LINE / 2, target_x, level + UNIT_LINE / 2)
        drawing.vias(3, target_x, level, 2, UNIT_PAD)
        drawing.box(METAL[4], target_x - UNIT_LINE / 2, level, target_x + UNIT_LINE / 2, target_y)
        for cut in (3, 2, 1):
            drawing.vias(cut, target_x, target_y, 2, UNIT_PAD)


PORTS = ["vdda", "vddd", "vss", "calbus", "range0", "range1", "cal", "vbn", "vbnc", "iref_copy", "cmp"]


def channel_nets(row_list, extra=()):
    """Nets that the rows' terminals need in their shared channel, heavy first, by name, the reference between shields"""
    nets = set(extra)
    for row in row_list:
        for column in row.columns:
            if not column.dummy:
                nets.update(part[1] for part in column.parts if part[1] and not (part[0] == "diff" and part[2] > DIFF))
    return grouped(sorted(nets, key=lambda net: (net not in HEAVY, net)))


def grouped(names):
    """The names with the reference nets together between two shields, where the first of them stands

    There the group falls between first_out and second_out in the channels, so
    the outputs of the two gain stages stay apart as well.
    """
    reference = [net for net in names if net in REFERENCE]
    if not reference:
        return names
    place = names.index(reference[0])
    others = [net for net in names if net not in REFERENCE]
    return others[:place] + [SHIELD] + reference + [SHIELD] + others[place:]


def stack_rows(builder, row_list, x_start, band_top):
    """Rows upward from the switches, with a channel at the tips of each facing pair and a rail between

    Returns the channels as (lowest y, nets), the rails as (lower edge, height,
    row below, row above) and the y of the n-well tie over the current sources.
    """
    switches, bias, loads, mirror_low, mirror_high, pair, sources, shifters, logic_n, logic_p = row_list
    builder.row(switches, x_start + 2 * RESISTOR_PITCH - 1.0, band_top, 0)
    stack = [(bias, NMOS_RAIL, loads), (mirror_low, PMOS_RAIL, mirror_high), (pair, PMOS_RAIL, sources),
             (shifters, NMOS_RAIL, logic_n), (logic_p, VDDD_RAIL, None)]
    channels, rails = [], []
    below, extra, well_tie = switches, ["ref_top"], None
    for number, (hanging, rail, rising) in enumerate(stack):
        low = below.tip + MARGIN
        if below is sources:
            # an n-well tie over the sources' tips, within 20 um of XDETECTP's drain (LU.a)
            well_tie = below.tip + 0.8
            low = well_tie + STRIP / 2 + VDDA_M1 / 2 + MARGIN
        nets = channel_nets([below, hanging], extra)
        room = sum(HEAVY_TRACK if net in HEAVY else TRACK for net in nets) + 0.3
        channels.append((low, nets))
        base = low + room + MARGIN + row_height(hanging)
        builder.row(hanging, x_start, base, number)
        if rising:
            builder.row(rising, x_start, base + rail, number + 1)
        rails.append((base, rail, hanging, rising))
        below, extra = rising, []
    return channels, rails, well_tie


def buses(channels, x):
    """x of each bus line right of the rows: vdda, vddd, then each net in two channels or at a port

    Returns the places by net, the places of the shields on either side of the
    reference and the right edge.
    """
    seen = {}
    for number, (_, nets) in enumerate(channels):
        for net in nets:
            if net != SHIELD:
                seen.setdefault(net, []).append(number)
    names = ["vdda", "vddd"] + grouped(sorted(net for net in seen if net not in ("vdda", "vddd")
                                              and (len(seen[net]) > 1 or net in PORTS)))
    places, shields = {}, []
    for net in names:
        # the supplies' lines take their rails' via pads
        room = VDDA_M1 if net in ("vdda", "vddd") else 0.22
        if net == SHIELD:
            shields.append(x + room / 2)
        else:
            places[net] = x + room / 2
        x += room + (0.4 if net in ("vdda", "vddd") else BUS - 0.22)
    return places, shields, x


def route(drawing, builder, channels, bus_x, shield_x, top, ground):
    """Stubs from the terminals to their tracks, tracks to the buses, buses to the top edge at a port

    The shields run from left of the reference's terminals to the last shield
    bus, and the shield buses from the vss band at ground as high as the
    reference's buses.
    """
    track_y, shields = {}, {}
    for number, (low, nets) in enumerate(channels):
        y = low + 0.3
        for net in nets:
            pitch = HEAVY_TRACK if net in HEAVY else TRACK
            if net == SHIELD:
                shields.setdefault(number, []).append(y + pitch / 2 - 0.15)
            else:
                track_y[(number, net)] = y + pitch / 2 - 0.15
            y += pitch
    spans = {}
    for terminal in builder.terminals:
        y = track_y[(terminal.channel, terminal.net)]
        heavy = terminal.net in HEAVY
        line = VDDA_LINE if heavy else 0.22
        level = 2 if terminal.upward else 4
        # each end 0.05 um past its via (M2.c1, M4.c1)
        start = terminal.y + (-0.145 if terminal.upward else 0.145)
        end = y + (0.145 if terminal.upward else -0.145)
        drawing.box(METAL[level], terminal.x - line / 2, start, terminal.x + line / 2, end)
        cut = 2 if terminal.upward else 3
        if heavy:
            drawing.vias(cut, terminal.x, y, 2, VDDA_M1)
        else:
            drawing.via(cut, terminal.x, y)
        spans.setdefault((terminal.channel, terminal.net), []).append(terminal.x)
    for (number, net), xs in spans.items():
        y = track_y[(number, net)]
        if net in bus_x:
            xs = xs + [bus_x[net]]
            if net in HEAVY:
                drawing.vias(2, bus_x[net], y, 2, VDDA_M1)
            else:
                drawing.via(2, bus_x[net], y)
        line = VDDA_LINE if net in HEAVY else 0.22
        drawing.box(METAL[3], min(xs) - 0.2, y - line / 2, max(xs) + 0.2, y + line / 2)
        drawing.label(3, net, min(xs), y)
    for net, x in bus_x.items():
        ys = [y for key, y in track_y.items() if key[1] == net and key in spans]
        line = 1.0 if net == "vdda" else 0.22
        high = top if net in PORTS else max(ys) + 0.3
        drawing.box(METAL[2], x - line / 2, min(ys) - 0.3 if ys else high - 1.0, x + line / 2, high)
        if net in PORTS:
            drawing.label(2, net, x, high - 0.5, pin=True, size=(line, 1.0))
    for number, ys in shields.items():
        left = min(terminal.x for terminal in builder.terminals if terminal.channel == number and terminal.net in REFERENCE)
        for y in ys:
            drawing.box(METAL[3], left - 0.5, y - 0.11, max(shield_x) + 0.2, y + 0.11)
            for x in shield_x:
                drawing.via(2, x, y)
    high = max(y for ys in shields.values() for y in ys) + 0.3
    if any(net in PORTS for net in REFERENCE if net in bus_x):
        high = top
    for x in shield_x:
        drawing.box(METAL[2], x - 0.11, ground - 0.6, x + 0.11, high)
        for offset in (-0.3, 0.3):
            drawing.via(1, x, ground + offset)


def supplies(drawing, rails, well_tie, sources, bus_x, x_start, x_end, width):
    """Rails with their ties: vss across the block to the ring, vdda and vddd to their buses"""
    for base, rail, hanging, rising in rails:
        if rail == NMOS_RAIL:
            drawing.box(METAL[1], 0, base, width, base + rail)
            tie(drawing, x_start - 0.5, base + 2.4, x_end, base + 3.0, True)
            continue
        supply = "vdda" if rising else "vddd"
        drawing.box(METAL[1], x_start - 0.7, base, bus_x[supply] + 0.6, base + rail)
        drawing.vias(1, bus_x[supply], base + rail / 2, 2, VDDA_M1)
        tie(drawing, x_start - 0.5, base + 0.95, max(row.x_end for row in (hanging, rising) if row), base + 1.45, False)
    tie(drawing, x_start - 0.5, well_tie, sources.x_end, well_tie + STRIP, False)
    centre = well_tie + STRIP / 2
    drawing.box(METAL[1], x_start - 0.7, centre - VDDA_M1 / 2, bus_x["vdda"] + 0.6, centre + VDDA_M1 / 2)
    drawing.vias(1, bus_x["vdda"], centre, 2, VDDA_M1)


def ring(drawing, width, height):
    """Substrate tie ring under Metal1 as wide as the block's vss, with the vss pin"""
    for x1, y1, x2, y2 in ((0, 0, width, RING), (0, height - RING, width, height), (0, 0, RING, height),
                           (width - RING, 0, width, height)):
        drawing.box(METAL[1], x1, y1, x2, y2)
    outer, inner = RING_TIE
    tie_ring = db.Region(db.DBox(outer, outer, width - outer, height - outer).to_itype(0.001))
    tie_ring -= db.Region(db.DBox(inner, inner, width - inner, height - inner).to_itype(0.001))
    drawing.region(ACTIV, tie_ring)
    drawing.region(PSD, tie_ring.sized(30))
    for x1, y1, x2, y2 in ((outer, outer, width - outer, inner), (outer, height - inner, width - outer, height - outer),
                           (outer, inner + 0.1, inner, height - inner - 0.1),
                           (width - inner, inner + 0.1, width - outer, height - inner - 0.1)):
        drawing.contacts(x1, y1, x2, y2)
    drawing.label(1, "vss", RING / 2, RING / 2, pin=True, size=(RING, RING))


def calbus(drawing, plates):
    """Via stacks on both switches' CAL bus plates and a Metal3 line from them to the left edge"""
    plates = sorted(plates)
    for x0, x1, low, high in plates:
        drawing.vias(1, x0 + 8.0, (low + high) / 2, 4, CALBUS_M2, pitch=0.48)
        drawing.vias(2, x0 + 8.0, (low + high) / 2, 4, CALBUS_M2, pitch=0.48)
    centre = (plates[0][2] + plates[0][3]) / 2
    drawing.box(METAL[3], 0, centre - CALBUS_M2 / 2, plates[-1][0] + 8.0 + CALBUS_M2 / 2, centre + CALBUS_M2 / 2)
    drawing.label(3, "calbus", CALBUS_M2 / 2, centre, pin=True, size=(CALBUS_M2, CALBUS_M2))


def draw():
    drawing = Drawing()
    builder = Builder(drawing)
    row_list = rows()
    names = {row.name: row for row in row_list}
    x_start = RING + 3.0

    # the resistor row over the ring, the fan of R_FS's lines, the switches' substrate band
    resistor_y = RING + 2.8
    fan_bottom = resistor_y + RESISTOR_L + 0.13 + UNIT_M1 + 1.2
    levels = [fan_bottom + 0.6 + FAN_PITCH * level for level in range(8)]
    band_bottom = levels[-1] + 1.4
    band_top = band_bottom + VSS_M1
    places, ref_top = resistor_row(drawing, x_start, resistor_y, RING, band_bottom)
    drawing.via(1, *ref_top)
    builder.terminals.append(Terminal("ref_top", ref_top[0], ref_top[1], True, 0))
    channels, rails, well_tie = stack_rows(builder, row_list, x_start, band_top)

    x_end = max([row.x_end for row in row_list] + [x_start + 16 * RESISTOR_PITCH])
    bus_x, shield_x, bus_end = buses(channels, x_end + 2.5)
    width = bus_end + 2.0 + RING
    logic_p = names["logic_p"]
    height = logic_p.base + VDDD_RAIL + NWELL_MARGIN + 2.0 + RING
    route(drawing, builder, channels, bus_x, shield_x, height, (band_bottom + band_top) / 2)
    supplies(drawing, rails, well_tie, names["sources"], bus_x, x_start, x_end, width)
    drawing.box(METAL[1], 0, band_bottom, width, band_top)
    tie(drawing, x_start - 0.5, band_bottom + 2.3, x_end, band_bottom + 2.9, True)
    ring(drawing, width, height)

    # n-wells: vdda's over the mirror, pair and sources, vddd's over the logic's PMOS
    well_right = max(row.x_end for row in row_list if row.kind == "p") + NWELL_MARGIN
    drawing.box(NWELL, x_start - 1.5, names["mirror_hanging"].tip - NWELL_MARGIN, well_right,
                well_tie + STRIP + NWELL_MARGIN)
    drawing.box(NWELL, x_start - 1.5, logic_p.tip - NWELL_MARGIN, well_right, logic_p.base + VDDD_RAIL + NWELL_MARGIN)
    # thick oxide over all but the 1.2 V logic, whose hole starts past rail B's substrate tie
    logic_rail = next(base for base, rail, _, rising in rails if rising is names["logic_n"])
    thick = db.Region(db.DBox(0, 0, width, height).to_itype(0.001))
    hole_right = max(names["logic_n"].x_end, logic_p.x_end) + 2.0
    thick -= db.Region(db.DBox(x_start - 2.0, logic_rail + 3.6, hole_right,
                               logic_p.base + VDDD_RAIL + NWELL_MARGIN + 0.6).to_itype(0.001))
    drawing.region(THICKOX, thick)

    # R_FS's lines and the CAL bus, sized for their currents
    fan(drawing, places, builder.special, levels)
    calbus(drawing, builder.special["calbus"])
    for net, boxes in builder.special.items():
        if net.startswith("fs_top"):
            for x0, x1, low, high in boxes:
                drawing.label(1, net, (x0 + x1) / 2, (low + high) / 2)
    return drawing


def main():
    drawing = draw()
    output = ROOT / "build/gds/trim_comparator.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))
    box = drawing.top.dbbox()
    print(f"trim_comparator: {box.width():.2f} um by {box.height():.2f} um, {output.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
