"""Writes the small layouts that test layout/rules.py, each breaking or keeping one rule.

Run as a script it writes them into the folder given; the test writes them into
its own temporary folder. Each case names the figure that it sets and its value.
"""

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def tie_case(tie_x):
    """N+ at x 0 to 2 and a 1 um tie from tie_x, level with it, so the far edge of
    the N+ lies tie_x from the tie. An N+ tap in an n-well further out is no N+
    area outside a well."""
    return [
        (ACTIV, box(0, 0, 2, 2)),
        (ACTIV, box(tie_x, 0, tie_x + 1, 2)),
        (PSD, box(tie_x - 0.5, -0.5, tie_x + 1.5, 2.5)),
        (NWELL, box(60, -5, 70, 5)),
        (ACTIV, box(64, -1, 66, 1)),
    ]


def strip_case():
    """A 30 um N+ strip with a tie 1 um beyond its right end, so its left end lies
    31 um from the tie although the strip as a whole touches the tie's 20 um zone."""
    return [
        (ACTIV, box(0, 0, 30, 2)),
        (ACTIV, box(31, 0, 32, 2)),
        (PSD, box(30.5, -0.5, 32.5, 2.5)),
    ]


def diagonal_case():
    """N+ and a tie offset along both axes, 20 um apart on each."""
    return [
        (ACTIV, box(0, 0, 2, 2)),
        (ACTIV, box(22, 22, 23, 23)),
        (PSD, box(21.5, 21.5, 23.5, 23.5)),
    ]


def pair_case(layer, wide, narrow, space, run):
    """A line of width wide and a line of width narrow, both run long, space apart."""
    return [
        (layer, box(0, 0, run, wide)),
        (layer, box(0, wide + space, run, wide + space + narrow)),
    ]


# name: (shapes, figure, value)
CASES = {
    "tie_far": (tie_case(27.0), "nplus_tie_distance_um", 27.0),
    "tie_near": (tie_case(17.0), "nplus_tie_distance_um", 17.0),
    "tie_strip": (strip_case(), "nplus_tie_distance_um", 31.0),
    "tie_diagonal": (diagonal_case(), "nplus_tie_distance_um", 22 * 2 ** 0.5),
    "metal1_close": (pair_case(METAL1, 0.5, 0.16, 0.20, 5.0), "wide_space_margin_um", -0.02),
    "metal1_apart": (pair_case(METAL1, 0.5, 0.16, 0.25, 5.0), "wide_space_margin_um", 0.03),
    "metal1_short_run": (pair_case(METAL1, 0.5, 0.16, 0.20, 0.8), "wide_space_margin_um", 1.0),
    "metal1_not_wide": (pair_case(METAL1, 0.3, 0.16, 0.20, 5.0), "wide_space_margin_um", 1.0),
    "metal3_close": (pair_case(METAL3, 0.5, 0.2, 0.23, 5.0), "wide_space_margin_um", -0.01),
    "metal1_very_wide": (pair_case(METAL1, 12.0, 0.3, 0.5, 12.0), "wide_space_margin_um", -0.1),
    "topmetal2_close": (pair_case(TOPMETAL2, 6.0, 2.0, 4.0, 60.0), "wide_space_margin_um", -1.0),
    "topmetal2_apart": (pair_case(TOPMETAL2, 6.0, 2.0, 5.5, 60.0), "wide_space_margin_um", 0.5),
}


def write(name, shapes, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for (layer, datatype), shape in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(shape)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def write_all(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return {name: (write(name, shapes, folder), figure, value)
            for name, (shapes, figure, value) in CASES.items()}


if __name__ == "__main__":
    write_all(sys.argv[1])
