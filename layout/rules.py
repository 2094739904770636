"""Measures two of the kit's layout rules on a GDS and prints the worst figure of each.

LU.b: every part of an N+ area outside a well lies within 20 um of a substrate
tie. Wide-line spacing: the space beside a line wider than a threshold, over a
parallel run longer than another, on Metal1 to Metal5 and TopMetal2. Layer
numbers and the derived layers follow the kit's KLayout layer definitions and
DRC derivations for IHP SG13G2.

With --currents it also holds the DC paths of a drawn block to the maximum current
densities of the kit's SG13G2 Process Specification, section 2.15 (Maximum
Current Densities, 11 years at 105 C), which no DRC deck checks. Each net's
metal is found from its labels, and held to the current that its block's table in
BLOCKS gives its net and layer.
"""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glassbias import layers  # noqa: E402
from glassbias.layers import ACTIV, GATPOLY, IND, METALS, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK, TEXT_DATATYPE  # noqa: E402

TIE_DISTANCE_UM = 20.0

# layer, wider than (um), parallel run above (um), space (um)
WIDE_SPACE_RULES = [
    ("metal1", 0.3, 1.0, 0.22),
    ("metal1", 10.0, 10.0, 0.6),
    *[(f"metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("topmetal2", 5.0, 50.0, 5.0),
]

# margins above this are printed as this
MARGIN_WINDOW_UM = 1.0

# inscribed polygon of the growth disk, so a distance reads at most 0.12% high
DISK_SIDES = 64
# bisection steps of the tie distance, about 1 nm on a 1 mm layout
DISTANCE_STEPS = 24


# Current density, SG13G2 Process Specification, section 2.15 (Maximum Current
# Densities, 11 years at 105 C). Conductor: least drawn width (um), widest
# narrow line (um) and what it carries (mA), then mA/um above that width.
CONDUCTORS = {
    "metal1": (0.16, 0.36, 0.36, 1.0),
    **{f"metal{n}": (0.2, 0.3, 0.6, 2.0) for n in range(2, 6)},
    "topmetal1": (1.64, 0.0, 0.0, 15.0),
    "topmetal2": (2.0, 0.0, 0.0, 16.0),
}
# mA a cut
CUT_MA = {"contact": 0.3, "via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "topvia1": 1.4, "topvia2": 10.0}
# cut: GDS layer, the conductor below (None for diffusion or poly), the one above, mA a cut
CUTS = {name: (*layers.CUTS[name], ma) for name, ma in CUT_MA.items()}

# Currents at trim code 31 on the 4 mA range, where full scale is 4.28 mA
UNIT_MA = 4.28 / 255
FULL_SCALE_MA = 5.0
CELL_UNITS = {**{f"u{index:02d}": 16 for index in range(15)}, "b8": 8, "b4": 4, "b2": 2, "b1": 1}
ALL_METALS = tuple(CONDUCTORS)
VIA_STACK = ("metal2", "metal3", "metal4", "metal5")
# net (a full match), conductors, current (mA), why
ARRAY_CURRENTS = [
    *[(net, VIA_STACK + ("topmetal1", "topmetal2"), FULL_SCALE_MA, "the whole full scale, 4.28 mA, with margin")
      for net in ("ioutp", "ioutn", "calbus")],
    *[(net, ("metal1",), 16 * UNIT_MA, "switch rows, each one cell's, a unary cell at most")
      for net in ("ioutp", "ioutn", "calbus")],
    ("vdda", ("topmetal1", "topmetal2"), FULL_SCALE_MA, "pin, bars and row straps of the mesh, full scale with margin"),
    ("vdda", VIA_STACK, 16 * UNIT_MA, "a row's source track and the via stacks down to it, 16 units"),
    ("vdda", ("metal1",), 16 * UNIT_MA,
     "unit source strips carry one unit, and the tie ring joins the row tracks' ends beside the mesh"),
    *[(f"d_{cell}", ALL_METALS, units * UNIT_MA, f"drain of cell {cell}, {units} units")
      for cell, units in CELL_UNITS.items()],
]

# bias_mirror draws about 0.3 mA in all: IREF and its copy, 100 uA each, the
# master's 67 uA at trim code 31 on the 4 mA range and the bias branches
BIAS_CURRENTS = [
    ("vdda|vss", ALL_METALS, 0.5, "the block's whole supply current, about 0.3 mA, with margin"),
    ("iref|iref_copy", ALL_METALS, 0.2, "IREF or its copy, 100 uA, with margin"),
    ("vbp", ALL_METALS, 0.2, "the master's current, 67 uA at trim code 31 on the 4 mA range, with margin"),
]

# R_FS takes the whole full scale from the CAL bus to VSS, and each of its units
# 1.07 mA at trim code 31 on any range
COMPARATOR_CURRENTS = [
    ("vss", ("metal2", "metal3"), 0.05, "the grounded shields beside the reference, the only vss above Metal1, which carry no DC"),
    ("calbus|vss", ALL_METALS, FULL_SCALE_MA, "the whole full scale, 4.28 mA, with margin"),
    ("fs_top[1-4]", ALL_METALS, 1.25, "one R_FS unit, 1.07 mA, with margin"),
    ("vdda", ALL_METALS, 1.0, "the comparator's, mirror's and shifters' supply, about 0.4 mA, with margin"),
]


@dataclasses.dataclass
class Block:
    # net (a full match), conductors, current (mA), why
    currents: list
    # The whole current enters at a pin, so each label of these nets lies on metal held to it
    pins: dict
    # nets that its drawing must have
    required: tuple


BLOCKS = {
    "cell_array": Block(ARRAY_CURRENTS, {net: FULL_SCALE_MA for net in ("ioutp", "ioutn", "calbus", "vdda")},
                        ("ioutp", "ioutn", "calbus", "vdda", *[f"d_{cell}" for cell in CELL_UNITS])),
    "bias_mirror": Block(BIAS_CURRENTS, {"vdda": 0.5, "vss": 0.5, "iref": 0.2, "iref_copy": 0.2},
                         ("vdda", "vss", "iref", "iref_copy", "vbp")),
    "trim_comparator": Block(COMPARATOR_CURRENTS, {"calbus": FULL_SCALE_MA, "vss": FULL_SCALE_MA},
                             ("calbus", "vss", "vdda", "fs_top1", "fs_top2", "fs_top3", "fs_top4")),
}


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def tie_layers(layout, cell):
    """N+ areas outside a well, and substrate ties, as the kit derives them."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    # The kit also leaves a 1 nm ring at the edge of DigiSub out of the p-well, which
    # can't hold a tie, so it is not drawn here.
    extent = db.Region(cell.dbbox().enlarged(1, 1).to_itype(layout.dbu))
    pwell = extent - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    return nplus, ties


def disk(radius_dbu):
    points = [
        db.Point(round(radius_dbu * math.cos(2 * math.pi * k / DISK_SIDES)),
                 round(radius_dbu * math.sin(2 * math.pi * k / DISK_SIDES)))
        for k in range(DISK_SIDES)
    ]
    return db.Polygon(points)


def tie_distance(nplus, ties, dbu):
    """Largest distance in um from any point of nplus to the nearest tie.

    Zero when there is no N+ area, infinite when there is N+ and no tie.
    """
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    box = (nplus + ties).bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 2
    for _ in range(DISTANCE_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        covered = ties.minkowski_sum(disk(middle)) if middle > 0 else ties
        if (nplus - covered).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def wide_space_margin(metal, wide_um, run_um, space_um, dbu, metal_name=None, ind=None):
    """Smallest space less the rule's space beside lines wider than wide_um over a
    parallel run above run_um, in um, capped at MARGIN_WINDOW_UM."""
    if metal_name == "topmetal2" and ind is not None:
        # the kit does not check this rule within inductor regions
        metal = metal - ind
    half = round(wide_um / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return MARGIN_WINDOW_UM
    window = round((space_um + MARGIN_WINDOW_UM) / dbu)
    pairs = metal.separation_check(wide, window, False, db.Region.Euclidian, None,
                                   round(run_um / dbu) + 1, None)
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        return MARGIN_WINDOW_UM
    return min(min(distances) * dbu - space_um, MARGIN_WINDOW_UM)


def measure(layout, cell):
    dbu = layout.dbu
    nplus, ties = tie_layers(layout, cell)
    figures = {
        "nplus_areas": nplus.count(),
        "substrate_ties": ties.count(),
        "nplus_tie_distance_um": tie_distance(nplus, ties, dbu),
    }
    figures["nplus_tie_margin_um"] = TIE_DISTANCE_UM - figures["nplus_tie_distance_um"]
    ind = region(layout, cell, IND)
    metals = {name: region(layout, cell, layer) for name, layer in METALS.items()}
    worst = MARGIN_WINDOW_UM
    for name, wide_um, run_um, space_um in WIDE_SPACE_RULES:
        margin = wide_space_margin(metals[name], wide_um, run_um, space_um, dbu, name, ind)
        key = f"{name}_{'wide' if wide_um < 10 else 'very_wide'}_space_margin_um"
        figures[key] = margin
        worst = min(worst, margin)
    figures["wide_space_margin_um"] = worst
    return figures


def capacity_ma(conductor, width_um):
    """Current that a line of this width may carry"""
    _, narrow_um, narrow_ma, density = CONDUCTORS[conductor]
    return narrow_ma if width_um <= narrow_um + 1e-9 else density * width_um


def required_width_um(conductor, current_ma, dbu):
    """Least width that carries the current"""
    least_um, narrow_um, narrow_ma, density = CONDUCTORS[conductor]
    if current_ma <= narrow_ma:
        return least_um
    return max(least_um, current_ma / density, narrow_um + dbu)


def current_of(net, conductor, currents):
    """Current of the table row for this net and conductor, and its reason"""
    rows = [(current, why) for pattern, conductors, current, why in currents
            if re.fullmatch(pattern, net) and conductor in conductors]
    if not rows:
        raise RuleError(f"no current in the table for {conductor} of net {net}")
    return rows[0]


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def nets_of(layout, cell):
    """Net of each labelled piece of metal: contacts join Metal1, and nothing joins diffusion"""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in CONDUCTORS:
        layer = METALS[name]
        layers[name] = l2n.make_polygon_layer(layout.layer(*layer), name)
        text = l2n.make_text_layer(layout.layer(layer[0], TEXT_DATATYPE), f"{name}_text")
        l2n.connect(layers[name])
        l2n.connect(layers[name], text)
    for name, (layer, below, above, _) in CUTS.items():
        layers[name] = l2n.make_polygon_layer(layout.layer(*layer), name)
        l2n.connect(layers[name])
        l2n.connect(layers[name], layers[above])
        if below:
            l2n.connect(layers[name], layers[below])
    l2n.extract_netlist()
    # a cell with no conductor gives no circuit, and so no nets
    circuit = l2n.netlist().circuit_by_name(cell.name)
    shapes = {}
    for net in circuit.each_net() if circuit else []:
        names = sorted(set(net.name.split(","))) if net.name else []
        if len(names) > 1:
            raise RuleError(f"nets {' and '.join(names)} are joined")
        for name in names:
            if name in shapes:
                raise RuleError(f"net {name} is in more than one piece")
            shapes[name] = {layer: l2n.shapes_of_net(net, region, True) for layer, region in layers.items()}
    return shapes


def polygon_index(polygons, point):
    for number, polygon in enumerate(polygons):
        if polygon.bbox().contains(point) and polygon.inside(point):
            return number
    return None


def current_density(layout, cell, block_name=None):
    """Paths of the table's nets that are too narrow or short of cuts for their current

    Returns the number of paths judged and a list of faults. A cut cluster is the
    cuts between one piece below and one piece above, and carries no more than
    the lesser of the two pieces' currents.
    """
    dbu = layout.dbu
    block = BLOCKS.get(block_name or cell.name)
    if block is None:
        raise RuleError(f"no current table for block {block_name or cell.name}")
    nets = nets_of(layout, cell)
    missing = [net for net in block.required if net not in nets]
    if missing:
        raise RuleError(f"no labelled net {', '.join(missing)}")
    lower = region(layout, cell, ACTIV) + region(layout, cell, GATPOLY)
    lower.merge()
    lower_polygons = list(lower.each())
    judged, faults = 0, []
    for net in sorted(nets):
        if not any(re.fullmatch(pattern, net) for pattern, *_ in block.currents):
            continue
        pieces = {}
        for conductor in CONDUCTORS:
            metal = nets[net][conductor].merged()
            pieces[conductor] = list(metal.each())
            if metal.is_empty():
                continue
            current, why = current_of(net, conductor, block.currents)
            width = required_width_um(conductor, current, dbu)
            judged += len(pieces[conductor])
            narrow = metal.width_check(round(width / dbu), False, db.Region.Projection)
            for pair in narrow.each():
                faults.append(f"{conductor} {net} {place(pair.bbox(), dbu)}: {pair.distance() * dbu:.3f} um wide, "
                              f"{width:.3f} um for {current:.3f} mA ({why})")
        for cut, (_, below, above, per_cut) in CUTS.items():
            clusters = {}
            for polygon in nets[net][cut].merged().each():
                centre = polygon.bbox().center()
                low = polygon_index(pieces[below] if below else lower_polygons, centre)
                high = polygon_index(pieces[above], centre)
                clusters.setdefault((low, high), []).append(polygon.bbox())
            for (low, high), boxes in clusters.items():
                currents = [current_of(net, above, block.currents)[0]] + ([current_of(net, below, block.currents)[0]] if below and low is not None else [])
                current = min(currents)
                needed = math.ceil(current / per_cut - 1e-9)
                judged += 1
                if len(boxes) < needed:
                    box = db.Box()
                    for each in boxes:
                        box += each
                    faults.append(f"{cut} {net} {place(box, dbu)}: {len(boxes)} cuts, "
                                  f"{needed} for {current:.3f} mA at {per_cut} mA a cut")
    for conductor in CONDUCTORS:
        index = layout.find_layer(METALS[conductor][0], TEXT_DATATYPE)
        if index is None:
            continue
        for shape in cell.begin_shapes_rec(index).each():
            text = shape.shape().text
            if text.string not in block.pins:
                continue
            judged += 1
            held, _ = current_of(text.string, conductor, block.currents)
            if held < block.pins[text.string]:
                position = shape.trans() * text.trans.disp
                faults.append(f"pin {text.string} on {conductor} at ({position.x * dbu:.3f}, {position.y * dbu:.3f}) um: "
                              f"the table holds this metal to {held:.3f} mA and a pin takes {block.pins[text.string]:.3f} mA")
    return judged, faults


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure, where the GDS has several top cells")
    parser.add_argument("--check", action="store_true", help="exit 2 when a rule is broken")
    parser.add_argument("--currents", action="store_true", help="also hold the block's DC paths to their currents")
    parser.add_argument("--block", choices=sorted(BLOCKS), help="current table to use, by default the cell's name")
    arguments = parser.parse_args(argv)
    faults = []
    try:
        layout, cell = load(arguments.gds, arguments.cell)
        figures = measure(layout, cell)
        if arguments.currents:
            figures["current_paths"], faults = current_density(layout, cell, arguments.block)
            figures["current_faults"] = len(faults)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for fault in faults:
        print(f"rules: current density: {fault}", file=sys.stderr)
    broken = [name for name in ("nplus_tie_margin_um", "wide_space_margin_um") if figures[name] < 0]
    broken += ["current_faults"] if faults else []
    if arguments.check and broken:
        print(f"rules: broken in {arguments.gds}: {', '.join(broken)}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
