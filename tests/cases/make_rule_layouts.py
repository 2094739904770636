"""Writes the small layouts that test layout/rules.py, each breaking or keeping one rule.

Run as a script it writes them into the folder given; the test writes them into
its own temporary folder. Each case names the figure that it sets and its value,
and each current case the faults that --currents must name.
"""

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
CONT = (6, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
CELLS = [f"u{index:02d}" for index in range(15)] + ["b8", "b4", "b2", "b1"]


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


def square(centre_x, centre_y, size):
    return box(centre_x - size / 2, centre_y - size / 2, centre_x + size / 2, centre_y + size / 2)


def label(layer, name, x, y):
    """Text on the layer's label datatype"""
    return ((layer[0], 25), db.DText(name, db.DTrans(db.DVector(x, y))))


def output_line(name, left, width, pin_on_metal3=False, pin_vias=13):
    """An output line on Metal2 from y 0 to 20 and one switch row joined to it by a via at y 10.

    With pin_on_metal3 the pin is a Metal3 square over the line's foot, joined by
    pin_vias vias in rows of six at 0.41 um pitch.
    """
    shapes = [
        (METAL2, box(left, 0, left + width, 20)),
        (METAL1, box(left - 4, 10.0, left + 0.4, 10.22)),
        (VIA1, square(left + 0.15, 10.11, 0.19)),
        (ACTIV, box(left - 4, 9.9, left - 1, 10.32)),
        (CONT, square(left - 3, 10.11, 0.16)),
    ]
    if not pin_on_metal3:
        return shapes + [label(METAL2, name, left + width / 2, 1.0)]
    shapes += [(METAL3, box(left, 0, left + width, width)), label(METAL3, name, left + width / 2, 0.5)]
    return shapes + [(VIA2, square(left + 0.2 + 0.41 * (n % 6), 0.3 + 0.41 * (n // 6), 0.19)) for n in range(pin_vias)]


def supply(pin_layer=TOPMETAL1):
    """A TopMetal1 bar at vdda and one via stack down to a source track on Metal2 and a strip on Metal1"""
    shapes = [
        (TOPMETAL1, box(40, 0, 46, 20)),
        (TOPVIA1, square(43, 10, 0.42)),
        (METAL5, square(43, 10, 0.62)),
        (VIA4, square(43, 10, 0.19)),
        (METAL4, square(43, 10, 0.38)),
        (VIA3, square(43, 10, 0.19)),
        (METAL3, square(43, 10, 0.38)),
        (VIA2, square(43, 10, 0.19)),
        (METAL2, box(35, 9.9, 50, 10.1)),
        (VIA1, square(36, 10, 0.19)),
        (METAL1, box(35.89, 9.0, 36.11, 12.0)),
        (ACTIV, box(35.5, 10.5, 36.5, 12.0)),
        (CONT, square(36, 11, 0.16)),
    ]
    if pin_layer == TOPMETAL1:
        return shapes + [label(TOPMETAL1, "vdda", 43, 3)]
    return shapes + [label(METAL1, "vdda", 36, 9.2)]


def drain_tracks():
    """A labelled Metal2 track for each cell's drain"""
    shapes = []
    for number, cell in enumerate(CELLS):
        y = 30 + 0.5 * number
        shapes += [(METAL2, box(0, y, 10, y + 0.2)), label(METAL2, f"d_{cell}", 0.2, y + 0.1)]
    return shapes


def current_case(ioutp_width=2.6, pin_on_metal3=False, pin_vias=13, supply_pin=TOPMETAL1):
    """All the nets that --currents needs, in an n-well so that no N+ area lacks a tie"""
    return ([(NWELL, box(-10, -5, 60, 45))] + output_line("ioutp", 0, ioutp_width, pin_on_metal3, pin_vias)
            + output_line("ioutn", 10, 2.6) + output_line("calbus", 20, 2.6) + supply(supply_pin) + drain_tracks())


# name: (shapes, faults that --currents names, as words each fault line holds)
CURRENT_CASES = {
    "currents_kept": (current_case(), []),
    "currents_ioutp_narrow": (current_case(ioutp_width=0.3),
                              [["metal2 ioutp", "(0.000, 0.000; 0.300, 20.000) um", "0.300 um wide", "2.500 um for 5.000 mA"]]),
    "currents_ioutp_at_limit": (current_case(ioutp_width=2.5), []),
    "currents_ioutp_under_limit": (current_case(ioutp_width=2.4), [["metal2 ioutp", "2.400 um wide"]]),
    "currents_pin_vias_short": (current_case(pin_on_metal3=True, pin_vias=12),
                                [["via2 ioutp", "12 cuts, 13 for 5.000 mA"]]),
    "currents_pin_vias_kept": (current_case(pin_on_metal3=True, pin_vias=13), []),
    "currents_supply_pin_on_metal1": (current_case(supply_pin=METAL1), [["pin vdda on metal1 at (36.000, 9.200) um"]]),
}

# name: (shapes, what --currents says as it fails to judge them)
UNJUDGED_CASES = {
    "currents_outputs_joined": (current_case() + [(METAL2, box(2.6, 15, 10, 15.3))], "nets ioutn and ioutp are joined"),
    "currents_no_calbus": ([(layer, shape) for layer, shape in current_case()
                            if not (isinstance(shape, db.DText) and shape.string == "calbus")], "no labelled net calbus"),
}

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
    cases = {name: (write(name, shapes, folder), figure, value)
             for name, (shapes, figure, value) in CASES.items()}
    cases.update({name: (write(name, shapes, folder), faults) for name, (shapes, faults) in CURRENT_CASES.items()})
    cases.update({name: (write(name, shapes, folder), error) for name, (shapes, error) in UNJUDGED_CASES.items()})
    return cases


if __name__ == "__main__":
    write_all(sys.argv[1])
