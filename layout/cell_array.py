"""Draws cell_array: the 16 by 16 current units in the centroid placement of
design/centroid.txt inside a ring of dummies, each cell's drain line, its three
switches, the bias lines, the VDDA mesh and the ties, into build/gds/cell_array.gds.

Units sit in one orientation. Each unit's internal node carries a label
unit_rRRcCC and each drain track a label d_CELL, which the gradient bench reads.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from glassbias import centroid  # noqa: E402
from glassbias.drawing import METAL, PIN, TEXT, VIA, Drawing as KitDrawing  # noqa: E402
from glassbias.layers import ACTIV, CONT, GATPOLY, NWELL, PSD, THICKOX  # noqa: E402


# unit pitch, um
PITCH_X = 3.0
PITCH_Y = 4.4  # room for an n-well tie between rows
SIZE = centroid.SIZE
GRID = SIZE + 2  # with the dummy ring

# unit, relative to the lower left of its active area
ACTIVE_W, ACTIVE_H = 2.46, 2.7
SOURCE_X, MID_X, DRAIN_X = 0.15, 1.43, 2.31  # contact columns
SOURCE_GATE = (0.34, 1.24)  # L 0.9
CASCODE_GATE = (1.62, 2.12)  # L 0.5
VBP_LINE = (-0.55, -0.29)  # M1 line under each row
VBC_LINE = (2.99, 3.25)  # M1 line over each row
TIE = (3.40, 3.70)  # n-well tie between rows, within 20 um of every unit (LU.a)
STRIP = (-0.06, 2.76)  # M1 over the contact columns
TRACK_Y = [0.09 + 0.42 * slot for slot in range(7)]  # M2 centres, slot 0 is vdda

# tie rings: n-well ring inset from the lines, well past it, substrate ring past the well
RING_WIDTH = 0.6
RING_INSET = 1.2
WELL_MARGIN = 1.0
SUBSTRATE_GAP = 1.5

# switches, drawn with their width along x
SWITCH_L = 0.45
ROW = 0.42  # contacted diffusion row
BUS_PITCH = 0.6

# Current density, SG13G2 Process Specification, section 2.15 (Maximum Current
# Densities, 11 years at 105 C). Full scale is 4.28 mA at trim code 31 on the
# 4 mA range, so IOUTP, IOUTN, the CAL bus and VDDA are sized for 5 mA. A unit
# carries 16.8 uA there and a unary cell 0.27 mA, which a 0.2 um Metal2 track
# (0.6 mA), a 0.22 um Metal1 row (0.36 mA) and one via (0.4 mA) carry, so each
# cell's drain track, switch rows, stack vias and each row's source track keep
# their minimum sizes.
OUTPUT_WIDTH = 2.6  # Metal2 at 2 mA/um, 5.2 mA
LINE_SPACE = 0.5
# lines right of the switches, with their widths: the swc gate line, the outputs, the CAL bus
LINES = (("swc", 0.3), ("ioutp", OUTPUT_WIDTH), ("ioutn", OUTPUT_WIDTH), ("calbus", OUTPUT_WIDTH))

# VDDA mesh on TopMetal1 (15 mA/um, 18 mohm/sq): a strap over each row of
# units, fed from bars on both sides, and three via stacks a unit down to the
# row's Metal2 source track. A stack carries a third of a unit.
STRAP_WIDTH = 2.0  # TopMetal1 width and space are 1.64 um
STRAP_SPACE = 1.8
SIDE_BAR_WIDTH = 10.0
TOP_VIA = 0.42
STACK_X = (SOURCE_X, SOURCE_X + 1.0, SOURCE_X + 2.0)


class Drawing(KitDrawing):
    def __init__(self):
        super().__init__("cell_array")
        self.well_ties = []


def unit_origin(grid_column, grid_row):
    """Lower left of a unit's active area; grid row 0 is the bottom dummy row"""
    return grid_column * PITCH_X, grid_row * PITCH_Y


def unit(drawing, x, y, kind):
    """Source and cascode in one active strip; kind is unit, spare or dummy"""
    drawing.box(ACTIV, x, y, x + ACTIVE_W, y + ACTIVE_H)
    drawing.box(GATPOLY, x + SOURCE_GATE[0], y - 0.57, x + SOURCE_GATE[1], y + ACTIVE_H + 0.18)
    drawing.box(GATPOLY, x + CASCODE_GATE[0], y - 0.18, x + CASCODE_GATE[1], y + 3.27)
    for column in (SOURCE_X, MID_X, DRAIN_X):
        drawing.contacts(x + column - 0.15, y, x + column + 0.15, y + ACTIVE_H)
        drawing.box(METAL[1], x + column - 0.11, y + STRIP[0], x + column + 0.11, y + STRIP[1])
    gate_x = sum(SOURCE_GATE) / 2
    drawing.box(CONT, x + gate_x - 0.08, y - 0.50, x + gate_x + 0.08, y - 0.34)
    cascode_x = sum(CASCODE_GATE) / 2
    drawing.box(CONT, x + cascode_x - 0.08, y + 3.04, x + cascode_x + 0.08, y + 3.20)
    # every terminal of a dummy at vdda
    if kind == "dummy":
        drawing.box(METAL[1], x + 0.04, y + VBP_LINE[0], x + ACTIVE_W - 0.04, y + VBP_LINE[1])
        drawing.box(METAL[1], x + 0.04, y + VBC_LINE[0], x + ACTIVE_W - 0.04, y + VBC_LINE[1])
        for column in (SOURCE_X, MID_X, DRAIN_X):
            drawing.box(METAL[1], x + column - 0.11, y + VBP_LINE[0], x + column + 0.11, y + STRIP[1])
        drawing.box(METAL[1], x + SOURCE_X - 0.11, y + STRIP[0], x + SOURCE_X + 0.11, y + VBC_LINE[1])
    # source to the vdda track, and the drain too on a dummy or the spare
    drawing.via(1, x + SOURCE_X, y + TRACK_Y[0])
    if kind in ("dummy", "spare"):
        drawing.via(1, x + DRAIN_X, y + TRACK_Y[0])


def bias_lines(drawing, grid_row, bus_x, spares):
    """VBP and VBC M1 lines across the 16 units of a row, each taken to its bus over the dummy

    The VBP line breaks around a spare unit, whose source gate is at vdda, and
    an M2 bridge joins its two pieces.
    """
    x_start, y = unit_origin(1, grid_row)
    x_stop = unit_origin(SIZE, grid_row)[0] + ACTIVE_W
    for line, bus in zip((VBP_LINE, VBC_LINE), bus_x):
        centre = y + sum(line) / 2
        pieces = [(x_start, x_stop)]
        if line == VBP_LINE:
            for x in spares:
                low, high = pieces.pop()
                pieces += [(low, x - 0.2), (x + 1.2, high)]
                drawing.via(1, x - 0.35, centre)
                drawing.via(1, x + 1.4, centre)
                drawing.box(METAL[2], x - 0.5, centre - 0.1, x + 1.55, centre + 0.1)
        for low, high in pieces:
            drawing.box(METAL[1], low, y + line[0], high, y + line[1])
        drawing.via(1, x_start + 0.2, centre)
        drawing.box(METAL[2], bus - 0.15, centre - 0.1, x_start + 0.35, centre + 0.1)
        drawing.via(2, bus, centre)


def spare_gate(drawing, x, y):
    """The spare's source gate pad joins its source strip, clear of the VBP line"""
    gate_x = x + sum(SOURCE_GATE) / 2
    drawing.box(METAL[1], x + SOURCE_X - 0.11, y + VBP_LINE[0], gate_x + 0.13, y + VBP_LINE[1])
    drawing.box(METAL[1], x + SOURCE_X - 0.11, y + VBP_LINE[0], x + SOURCE_X + 0.11, y + STRIP[1])


def drain_tracks(drawing, grid_row, cells, bus_x, x_left):
    """One M2 track a cell in this row, from the row's start to the cell's bus"""
    y = unit_origin(0, grid_row)[1]
    for slot, cell in enumerate(cells, 1):
        centre = y + TRACK_Y[slot]
        bus = bus_x[centroid.channel(cell)]
        drawing.box(METAL[2], x_left, centre - 0.1, bus + 0.15, centre + 0.1)
        drawing.via(2, bus, centre)
        drawing.label(2, f"d_{cell}", x_left + 0.2, centre)


def switch_group(drawing, cell, x_right, y, stack_x, stub_bus, lines, substrate_x):
    """Switches to ioutp and ioutn in one strip around the cell's drain, the CAL switch above

    An M1 shield at vss lies over each output switch's gate, between the
    drain's M1 and the output's. Without it the two lines coupled 1.25 fF a
    unary cell, which carried the drain's fall into IOUTP when the switches
    first steer at power-up. A shield tied to the gate would triple the glitch
    charge of a full-scale step, and one at vdda couples the supply's ramp.
    """
    width = centroid.SWITCH_WIDTH_UM[cell]
    number = centroid.channel(cell)
    x_left = x_right - width
    shield_x = x_right - 0.45
    shields = []
    # rows from the bottom: ioutp, swp, drain, swn, ioutn; then drain, swc, calbus
    rows = []
    position = y
    for strip in (["ioutp", f"swp{number}", "drain", f"swn{number}", "ioutn"], ["drain", "swc", "calbus"]):
        start = position
        for name in strip:
            height = SWITCH_L if name.startswith("sw") else ROW
            rows.append((name, position, position + height))
            position += height
        drawing.box(ACTIV, x_left, start, x_right, position)
        position += 0.5
    drains = []
    for name, low, high in rows:
        centre = (low + high) / 2
        if name.startswith("sw"):
            drawing.box(GATPOLY, x_left - 0.18, low, x_right + 0.37, high)
            drawing.box(CONT, x_right + 0.14, centre - 0.08, x_right + 0.30, centre + 0.08)
            pad_right = lines["swc"] + 0.15 if name == "swc" else x_right + 0.69
            drawing.box(METAL[1], x_right + 0.09, centre - 0.105, pad_right, centre + 0.105)
            if name != "swc":
                drawing.box(METAL[1], x_left - 0.1, centre - 0.105, x_right - 0.1, centre + 0.105)
                drawing.box(VIA[1], shield_x - 0.095, centre - 0.095, shield_x + 0.095, centre + 0.095)
                shields.append(centre)
            if name == "swc":
                drawing.via(1, lines["swc"], centre)
            else:
                drawing.label(1, name, x_right + 0.4, centre, pin=True)
            continue
        drawing.contacts(x_left, low, x_right, high)
        if name == "drain":
            drawing.box(METAL[1], stack_x - 0.11, centre - 0.11, x_right - 0.04, centre + 0.11)
            drains.append(centre)
        else:
            drawing.box(METAL[1], x_left + 0.04, centre - 0.11, lines[name] + 0.15, centre + 0.11)
            drawing.via(1, lines[name], centre)
    # both shields joined on M2 and taken to the substrate ring on M3
    drawing.box(METAL[2], shield_x - 0.15, shields[0] - 0.15, shield_x + 0.15, shields[1] + 0.15)
    drawing.via(2, shield_x, drains[0])
    drawing.box(METAL[3], shield_x - 0.15, drains[0] - 0.15, substrate_x + 0.19, drains[0] + 0.15)
    drawing.via(2, substrate_x, drains[0], pad=0.38)
    drawing.via(1, substrate_x, drains[0], pad=0.38)
    # drain rows joined at the stack, then up to the M4 stub from the bus
    drawing.box(METAL[1], stack_x - 0.11, drains[0] - 0.11, stack_x + 0.11, drains[1] + 0.11)
    stack_y = round(sum(drains) / 2 / 0.005) * 0.005
    for level in (1, 2, 3):
        drawing.via(level, stack_x, stack_y, pad=0.38)
    drawing.box(METAL[4], stub_bus - 0.15, stack_y - 0.15, stack_x + 0.19, stack_y + 0.15)
    drawing.via(3, stub_bus, stack_y)
    return position


def supply_stack(drawing, x, y):
    """Via2 on a row's vdda track at a unit's source, up to the TopMetal1 strap

    The Metal2 track takes no pad, since the next drain track lies 0.22 um away.
    """
    drawing.via(2, x, y)
    drawing.via(3, x, y, pad=0.38)
    drawing.via(4, x, y, pad=0.38)
    pad = TOP_VIA + 0.2  # Metal5 encloses TopVia1 by 0.1 um
    drawing.box(METAL[5], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    drawing.box(VIA[5], x - TOP_VIA / 2, y - TOP_VIA / 2, x + TOP_VIA / 2, y + TOP_VIA / 2)


def supply_mesh(drawing, left, right, bottom, top, pin_x):
    """TopMetal1 bars on four sides and a strap over each row of units

    Each strap is fed at both ends, so a row's middle unit sees a quarter of
    its strap. The pin takes the whole bottom bar's height.
    """
    centres = [unit_origin(0, grid_row)[1] + TRACK_Y[0] for grid_row in range(1, GRID - 1)]
    for grid_row, centre in enumerate(centres, 1):
        drawing.box(METAL[6], left, centre - STRAP_WIDTH / 2, right, centre + STRAP_WIDTH / 2)
        for grid_column in range(1, GRID - 1):
            for offset in STACK_X:
                supply_stack(drawing, unit_origin(grid_column, grid_row)[0] + offset, centre)
    bottom_bar = centres[0] - STRAP_WIDTH / 2 - STRAP_SPACE
    top_bar = centres[-1] + STRAP_WIDTH / 2 + STRAP_SPACE
    drawing.box(METAL[6], left, bottom, left + SIDE_BAR_WIDTH, top)
    drawing.box(METAL[6], right - SIDE_BAR_WIDTH, bottom, right, top)
    drawing.box(METAL[6], left, bottom, right, bottom_bar)
    drawing.box(METAL[6], left, top_bar, right, top)
    height = bottom_bar - bottom
    drawing.label(6, "vdda", pin_x, bottom + height / 2, pin=True, size=(height, height))


def well_tie(drawing, x1, y1, x2, y2):
    """Contacted n+ active at vdda, kept clear of the p+ implant"""
    drawing.box(ACTIV, x1, y1, x2, y2)
    drawing.contacts(x1, y1, x2, y2)
    drawing.box(METAL[1], x1, y1 + 0.05, x2, y2 - 0.05)
    drawing.well_ties.append(db.DBox(x1, y1, x2, y2))


def tie_ring(drawing, x1, y1, x2, y2, width, implant):
    """Contacted active ring with its M1; p+ outside the n-well is the substrate tie"""
    for (a, b, c, d) in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        drawing.box(ACTIV, a, b, c, d)
        drawing.box(METAL[1], a + 0.04, b + 0.04, c - 0.04, d - 0.04)
        if implant:
            drawing.box(PSD, a - 0.2, b - 0.2, c + 0.2, d + 0.2)
        else:
            drawing.well_ties.append(db.DBox(a, b, c, d))
    for (a, b, c, d) in ((x1 + width, y1, x2 - width, y1 + width), (x1 + width, y2 - width, x2 - width, y2),
                         (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        drawing.contacts(a, b, c, d)


def draw(grid):
    drawing = Drawing()
    cells = [f"u{index:02d}" for index in range(centroid.UNARY)] + list(centroid.BINARY)
    array_right = unit_origin(GRID - 1, 0)[0] + ACTIVE_W
    array_top = unit_origin(0, GRID - 1)[1] + VBC_LINE[1]
    left_bus = {"vbp": -2.0, "vbc": -1.4}
    bus_x = {number: array_right + 1.0 + BUS_PITCH * number for number in range(len(cells))}
    stack_x = bus_x[len(cells) - 1] + 1.2
    switch_right = stack_x + max(centroid.SWITCH_WIDTH_UM.values()) + 0.6
    # each line's edges, and where the switch rows land on it
    edges = {}
    x = switch_right + 1.05
    for name, width in LINES:
        edges[name] = (x, x + width)
        x += width + LINE_SPACE
    lines = {name: left + min(width / 2, 0.25) for (name, width), (left, _) in zip(LINES, edges.values())}
    lines_right = edges["calbus"][1]
    # centre of the substrate ring's right side
    substrate_x = lines_right + RING_INSET + WELL_MARGIN + SUBSTRATE_GAP - RING_WIDTH / 2

    # units, dummies and their rows
    for grid_row in range(GRID):
        row_cells = []
        for grid_column in range(GRID):
            x, y = unit_origin(grid_column, grid_row)
            inside = 0 < grid_row < GRID - 1 and 0 < grid_column < GRID - 1
            cell = grid[SIZE - grid_row][grid_column - 1] if inside else None
            kind = "dummy" if cell is None else "spare" if cell == "sp" else "unit"
            unit(drawing, x, y, kind)
            if kind == "spare":
                spare_gate(drawing, x, y)
            if kind == "unit":
                row_cells += [cell] if cell not in row_cells else []
                slot = 1 + row_cells.index(cell)
                drawing.via(1, x + DRAIN_X, y + TRACK_Y[slot])
                drawing.label(1, f"unit_r{SIZE - grid_row:02d}c{grid_column - 1:02d}", x + MID_X, y + ACTIVE_H / 2)
        y = unit_origin(0, grid_row)[1]
        drawing.box(METAL[2], -4.0, y + TRACK_Y[0] - 0.1, array_right, y + TRACK_Y[0] + 0.1)
        drawing.via(1, -3.6, y + TRACK_Y[0])
        # row ties run on under the buses, so the wide switches lie within 20 um of one
        if grid_row < GRID - 1:
            well_tie(drawing, -3.4, y + TIE[0], stack_x - 0.8, y + TIE[1])
        if 0 < grid_row < GRID - 1:
            spares = [unit_origin(column + 1, 0)[0] for column, cell in enumerate(grid[SIZE - grid_row]) if cell == "sp"]
            bias_lines(drawing, grid_row, (left_bus["vbp"], left_bus["vbc"]), spares)
            drain_tracks(drawing, grid_row, row_cells, bus_x, unit_origin(1, 0)[0])

    # switches, one group a cell, in channel order from the bottom
    y = 0.0
    for number in range(len(cells)):
        cell = next(name for name in cells if centroid.channel(name) == number)
        y = switch_group(drawing, cell, switch_right, y, stack_x, bus_x[number], lines, substrate_x)
    switch_top = y

    # vertical buses and lines
    bottom = VBP_LINE[0] - 0.6
    top = max(array_top, switch_top) + 0.3
    for x in list(left_bus.values()) + list(bus_x.values()):
        drawing.box(METAL[3], x - 0.15, bottom, x + 0.15, top)
    for left, right in edges.values():
        drawing.box(METAL[2], left, bottom, right, top)
    drawing.label(3, "vbp", left_bus["vbp"], bottom + 0.3, pin=True)
    drawing.label(3, "vbc", left_bus["vbc"], bottom + 0.3, pin=True)
    # pins as wide as their lines, so the level above lands the whole current
    for name, (left, right) in edges.items():
        drawing.label(2, name, (left + right) / 2, bottom + 0.5, pin=True, size=(right - left, 1.0))

    # n-well ties at vdda inside the well, substrate ties at vss outside it
    inner = (-4.0, bottom - RING_INSET, lines_right + RING_INSET, top + RING_INSET)
    tie_ring(drawing, *inner, RING_WIDTH, implant=False)
    drawing.box(METAL[1], inner[0], inner[1], inner[0] + RING_WIDTH, inner[3])
    well = (inner[0] - WELL_MARGIN, inner[1] - WELL_MARGIN, inner[2] + WELL_MARGIN, inner[3] + WELL_MARGIN)
    drawing.box(NWELL, *well)
    drawing.box(THICKOX, well[0] - 0.4, well[1] - 0.4, well[2] + 0.4, well[3] + 0.4)
    implant = db.Region(db.Box(db.DBox(inner[0] + 1.1, inner[1] + 1.1, inner[2] - 1.1, inner[3] - 1.1).to_itype(0.001)))
    for tie in drawing.well_ties:
        implant -= db.Region(tie.enlarged(0.3, 0.3).to_itype(0.001))
    drawing.top.shapes(drawing.layout.layer(*PSD)).insert(implant)
    outer = (well[0] - SUBSTRATE_GAP, well[1] - SUBSTRATE_GAP, well[2] + SUBSTRATE_GAP, well[3] + SUBSTRATE_GAP)
    tie_ring(drawing, *outer, RING_WIDTH, implant=True)
    # vss carries no DC current, only the substrate ties and the shields
    drawing.label(1, "vss", outer[0] + 0.3, outer[1] + 0.3, pin=True)

    # VDDA mesh inside the substrate ring, its bars over the left buses and right of the array
    centre_x = (unit_origin(1, 0)[0] + unit_origin(SIZE, 0)[0] + ACTIVE_W) / 2
    supply_mesh(drawing, outer[0] + RING_WIDTH, array_right + 1.0 + SIDE_BAR_WIDTH,
                outer[1] + RING_WIDTH, unit_origin(0, GRID - 1)[1] + 4.5, centre_x)
    return drawing


def main():
    grid = centroid.read(ROOT / "design/centroid.txt").grid
    drawing = draw(grid)
    output = ROOT / "build/gds/cell_array.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))
    box = drawing.top.dbbox()
    print(f"cell_array: {box.width():.2f} um by {box.height():.2f} um, {output.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
