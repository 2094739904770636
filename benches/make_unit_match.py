"""Writes the unit matching deck: bias_mirror at its master current and 128 array units,
each with its drain at 1.8 V through its own source, so each draws its own mismatch."""

import sys
from pathlib import Path

UNITS = 128


def deck():
    lines = [
        "unit_match: spread of 128 array units biased by the master",
        "VA vdda 0 {vdd}",
        "VD vddd 0 {vddd}",
        "IREF 0 iref 100u",
        "VRANGE0 range0 0 {range_ma == 2 ? vddd : 0}",
        "VRANGE1 range1 0 {range_ma == 4 ? vddd : 0}",
        "XBIAS vdda vddd 0 iref range0 range1 vbp vbc vbnc iref_copy bias_mirror",
        "XTRIM vdda vddd 0 range0 range1 0 0 0 0 vddd iref vbnc vbp trim_dac",
        ".include $ROOT/spice/cell_array.spice",
    ]
    for unit in range(UNITS):
        lines += [f"XU{unit} vdda vbp vbc drain{unit} current_unit", f"VU{unit} drain{unit} 0 1.8"]
    lines += [
        ".option klu",
        ".control",
        "op",
        "wrdata unit_match.dat " + " ".join(f"i(vu{unit})" for unit in range(UNITS)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    Path(sys.argv[1]).write_text(deck())
