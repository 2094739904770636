"""Measures two of the kit's layout rules on a GDS and prints the worst figure of each.

LU.b: every part of an N+ area outside a well lies within 20 um of a substrate
tie. Wide-line spacing: the space beside a line wider than a threshold, over a
parallel run longer than another, on Metal1 to Metal5 and TopMetal2. Layer
numbers and the derived layers follow the kit's KLayout layer definitions and
DRC derivations for IHP SG13G2.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layer, datatype
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure, where the GDS has several top cells")
    parser.add_argument("--check", action="store_true", help="exit 2 when either rule is broken")
    arguments = parser.parse_args(argv)
    try:
        layout, cell = load(arguments.gds, arguments.cell)
        figures = measure(layout, cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    broken = [name for name in ("nplus_tie_margin_um", "wide_space_margin_um") if figures[name] < 0]
    if arguments.check and broken:
        print(f"rules: broken in {arguments.gds}: {', '.join(broken)}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
