"""Writes the IREF copy matching deck: independent pairs of bias_mirror and
trim_comparator, each fed its own IREF with CAL high, so that every input diode
and every copy draws its own mismatch.

The copy's current is read as the voltage at the top of R_REF against that of a
reference chain of ten units of R_REF's geometry fed IREF from an ideal source.
Node names survive extraction where device names do not, and the ratio keeps
R_REF's own mismatch, so it is no easier than the current itself.
"""

import sys
from pathlib import Path

PAIRS = 64
IREF = 100e-6


def deck(pairs=PAIRS):
    lines = [
        f"copy_match: copy of IREF into R_REF against IREF, {pairs} independent pairs",
        "VA vdda 0 {vdd}",
        "VD vddd 0 {vddd}",
        "VRANGE0 range0 0 {range_ma == 2 ? vddd : 0}",
        "VRANGE1 range1 0 {range_ma == 4 ? vddd : 0}",
        "VCAL cal 0 {vddd}",
    ]
    for pair in range(pairs):
        lines += [
            f"IREF{pair} 0 iref{pair} {IREF:g}",
            f"XB{pair} vdda vddd 0 iref{pair} range0 range1 vbp{pair} vbc{pair} vbnc{pair} iref_copy{pair} bias_mirror",
            f"XC{pair} vdda vddd 0 calbus{pair} range0 range1 cal iref{pair} vbnc{pair} iref_copy{pair} cmp{pair} trim_comparator",
        ]
    # reference chain, one draw shared by every pair
    lines.append(f"IREFERENCE 0 reference0 {IREF:g}")
    for unit in range(10):
        below = f"reference{unit + 1}" if unit < 9 else "0"
        lines.append(f"XREFERENCE{unit} reference{unit} {below} 0 rppd w=6u l=18.23u")
    # rshunt as in the clocked decks, after a failed operating point at ss_cold in sample 2
    lines += [".option klu rshunt=1e12", ".control", "op"]
    # R_REF's voltage over the reference chain's
    for pair in range(pairs):
        lines.append(f"let ratio{pair} = v(xc{pair}.ref_top) / v(reference0)")
    lines.append("wrdata copy_match.dat " + " ".join(f"ratio{pair}" for pair in range(pairs)))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    Path(sys.argv[1]).write_text(deck())
