"""Writes the small layouts and sweeps that test glassbias/wiring.py.

Run as a script it writes them into the folder given; the test writes them into
its own temporary folder. The layouts carry a vdda pin and labelled units whose
drops follow from the sheet and cut resistances alone, and the sweeps are pairs
of static sweeps whose difference is known.
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_rule_layouts import write  # noqa: E402

ACTIV = (1, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}


def square(x, y, size):
    return db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def text(level, name, x, y):
    return ((METAL[level][0], 25), db.DText(name, db.DTrans(db.DVector(x, y))))


def unit_at(x, label, vias=True):
    """A via from the line at y 0.2 to a Metal1 pad, one contact on the unit's active strip, its label off the pad

    The pad is no longer than one rectangle of the grid, so it adds no resistance.
    """
    shapes = [
        (METAL[1], db.DBox(x - 0.2, 0.0, x + 0.2, 1.0)),
        (CONT, square(x, 0.8, 0.16)),
        (ACTIV, db.DBox(x - 0.5, 0.6, x + 0.5, 1.2)),
        text(1, label, x + 0.4, 1.0),
    ]
    return shapes + ([(VIA[1], square(x, 0.2, 0.19))] if vias else [])


def line_case(units, pin=True, joined=True):
    """A Metal2 line 0.4 um wide from x 0 to 21 with its pin over x 0 to 1; units at the given x"""
    shapes = [(METAL[2], db.DBox(0, 0, 21, 0.4)), text(2, "vdda", 0.5, 0.2)]
    if pin:
        shapes.append(((METAL[2][0], 2), db.DBox(0, 0, 1, 0.4)))
    for x, label in units:
        shapes += unit_at(x, label, joined)
    return shapes


def stack_case():
    """A TopMetal1 pin with one cut of each kind below it, down to a unit's contact"""
    shapes = [(METAL[6], db.DBox(0, 0, 3, 3)), text(6, "vdda", 1.5, 2.5), ((METAL[6][0], 2), db.DBox(0, 0, 3, 3))]
    for level in (2, 3, 4, 5):
        shapes.append((METAL[level], square(1.5, 1.5, 0.62)))
    for level in (1, 2, 3, 4):
        shapes.append((VIA[level], square(1.5, 1.5, 0.19)))
    shapes.append((VIA[5], square(1.5, 1.5, 0.42)))
    shapes += [
        (METAL[1], db.DBox(1.3, 0.6, 1.7, 1.6)),
        (CONT, square(1.5, 0.8, 0.16)),
        (ACTIV, db.DBox(1.0, 0.5, 2.0, 1.1)),
        text(1, "unit_r00c00", 1.9, 0.8),
    ]
    return shapes


# name: (shapes, unit current in uA, drops in mV by label)
# line: 0.088 ohm/sq over 20 squares of 1 um by 0.4 um is 4.4 ohm, then 9 ohm a via and 17 a contact
LAYOUTS = {
    "one_unit": (line_case([(20.5, "unit_r00c00")]), 1000.0, {"unit_r00c00": 30.4}),
    # 2 mA over the first 10 um, 1 mA over the next 10 um
    "near_and_far": (line_case([(10.5, "unit_r00c00"), (20.5, "unit_r00c01")]), 1000.0,
                     {"unit_r00c00": 4.4 + 26.0, "unit_r00c01": 4.4 + 2.2 + 26.0}),
    "far_and_near": (line_case([(20.5, "unit_r00c00"), (10.5, "unit_r00c01")]), 1000.0,
                     {"unit_r00c00": 4.4 + 2.2 + 26.0, "unit_r00c01": 4.4 + 26.0}),
    # TopVia1 2.2 ohm, four vias of 9 ohm and a contact of 17
    "via_stack": (stack_case(), 1000.0, {"unit_r00c00": 2.2 + 36.0 + 17.0}),
}
# name: (shapes, what the error says)
BROKEN_LAYOUTS = {
    "no_pin": (line_case([(20.5, "unit_r00c00")], pin=False), "no pin box"),
    "unit_cut_off": (line_case([(10.5, "unit_r00c00"), (20.5, "unit_r00c01")], joined=False), "have no vdda contact"),
}

LSB_A = 15.6e-6


def sweep(scale=1.0, step_at=None, step_lsb=0.0):
    """IOUTP and IOUTN at each quarter code, ideal but for a scale and a step in one code's current"""
    rows = []
    for quarter in range(4 * 255 + 1):
        code = quarter / 4
        whole = int(code)
        positive = LSB_A * scale * (whole + (step_lsb if step_at is not None and whole >= step_at else 0.0))
        negative = LSB_A * scale * 255 - positive
        rows.append(f" {code:.10e}  {positive:.10e}  {code:.10e}  {negative:.10e} \n")
    return "".join(rows)


# name: (capacitance-only sweep, wiring sweep, differences dnl, inl, full scale %, whether within the limits)
# A step of s LSB at code 100 gives DNL 254 s / (255 + s) there and INL 155 s / (255 + s) at code 100.
SWEEPS = {
    "alike": (sweep(), sweep(scale=0.996), (0.0, 0.0, -0.4), True),
    "full_scale_low": (sweep(), sweep(scale=0.994), (0.0, 0.0, -0.6), False),
    "dnl_up": (sweep(), sweep(step_at=100, step_lsb=0.08), (0.08 * 254 / 255.08, 0.08 * 155 / 255.08, 100 * 0.08 / 255), False),
    "dnl_down": (sweep(step_at=100, step_lsb=0.08), sweep(), (-0.08 * 254 / 255.08, -0.08 * 155 / 255.08, -100 * 0.08 / 255.08), False),
}


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = {}
    for name, (shapes, *rest) in {**LAYOUTS, **BROKEN_LAYOUTS}.items():
        cases[name] = (write(name, shapes, folder), *rest)
    for name, (plain, wired, *rest) in SWEEPS.items():
        (folder / f"{name}_c.dat").write_text(plain)
        (folder / f"{name}_rc.dat").write_text(wired)
        cases[name] = (folder / f"{name}_c.dat", folder / f"{name}_rc.dat", *rest)
    return cases


if __name__ == "__main__":
    write_all(sys.argv[1])
