"""Gradient bench of bias_mirror: the copy of IREF against IREF on the extracted
block, with every matched NMOS unit's threshold raised by the MOS gradient at its
drawn place and no mismatch.

IREF enters through 100 Mohm, IREF_COPY feeds trim_comparator with CAL high, and
trim_dac and cell_array load the bias lines, all three as schematics. The copy's
current is what enters IREF_COPY. One ngspice run solves the operating point with
the gradient and again without it.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glassbias import gradient  # noqa: E402

IREF_A = 100e-6
NEIGHBOURS = ["trim_dac", "trim_comparator", "cell_array"]
# the unit geometry's source and cascode, W and L in um
UNIT_SIZES = {(4.0, 4.0), (4.0, 2.0)}
CHANNELS = 19


def environment(name):
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"gradient_copy: {name} is not set")
    return value


def matched(device):
    """An NMOS of the unit geometry that carries current; a dummy has both ends on one net"""
    return device.model == "sg13_hv_nmos" and (device.w_um, device.l_um) in UNIT_SIZES and len(device.ends) == 2


def deck(folder, netlist):
    neighbours = "\n".join(f".include {ROOT / 'spice' / name}.spice" for name in NEIGHBOURS)
    off = " ".join(["vdda"] * 2 * CHANNELS)
    return f"""gradient_copy: IREF_COPY against IREF, extracted bias_mirror under the MOS gradient
.include {environment('SIGNOFF_HEADER')}
.include {netlist}
{neighbours}

* the gradient's sources scale with this, 0 for the block as drawn
.param gradient = 1

VA vdda 0 {{vdd}}
VD vddd 0 {{vddd}}
IREF 0 iref {IREF_A:g}
RREF iref 0 100meg

* RANGE and the trim code through a logic output's resistance
* trim code 16 leaves the master where bias_mirror sets it
VRANGE0 range0_source 0 {{range_ma == 2 ? vddd : range_ma == 1 || range_ma == 4 ? 0 : 1 / 0}}
RRANGE0 range0_source range0 2k
VRANGE1 range1_source 0 {{range_ma == 4 ? vddd : 0}}
RRANGE1 range1_source range1 2k
VTRIM trim_low 0 0
VTRIM4 trim4_source 0 {{vddd}}
RTRIM4 trim4_source trim4 2k
VCAL cal_source 0 {{vddd}}
RCAL cal_source cal 2k

XBIAS vdda vddd 0 iref range0 range1 vbp vbc vbnc copy_drain bias_mirror
* the copy's current, from trim_comparator's CAL switch into IREF_COPY
VCOPY copy_switch copy_drain 0
XCOMPARATOR vdda vddd 0 calbus range0 range1 cal iref vbnc copy_switch cmp trim_comparator
XTRIM vdda vddd 0 range0 range1 trim_low trim_low trim_low trim_low trim4 iref vbnc vbp trim_dac
* every cell on the CAL bus, as while CAL is high
XARRAY vdda 0 vbp vbc ioutp ioutn calbus {off} 0 cell_array
RLOADP ioutp 0 50
RLOADN ioutn 0 50

* rshunt as in the other static decks
.option klu rshunt=1e12
.control
op
let copy_gradient = i(vcopy)
print copy_gradient
alterparam gradient = 0
reset
op
let copy_flat = i(vcopy)
print copy_flat
.endc
.end
"""


def scaled_sources(lines):
    """The gradient's sources with their values times the gradient parameter"""
    out = []
    for line in "\n".join(lines).split("\n"):
        words = line.split()
        if words and words[0].startswith("VGRADIENT_"):
            if len(words) != 4:
                raise gradient.GradientError(f"unreadable source line: {line}")
            line = " ".join(words[:3] + [f"{{gradient * {words[3]}}}"])
        out.append(line)
    return out


def read_currents(text):
    """Both printed currents, each printed once"""
    values = {}
    for name in ("copy_gradient", "copy_flat"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times")
        values[name] = float(found[0])
    return values


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    layout = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias_mirror.gds")
    parameters = {name: float(environment(f"SIGNOFF_{name.upper()}")) for name in ("linear_mv", "quadratic_mv", "angle_deg")}
    try:
        drawn = gradient.read_drawn(layout)
        lines = Path(environment("SIGNOFF_NETLIST")).read_text().split("\n")
        pairs = gradient.pair(drawn, gradient.read_flat(lines), matched)
        places = gradient.scaled_places([place for _, place in pairs])
        steps = [gradient.threshold_step_mv(x, y, **parameters) for x, y in places]
        stressed = scaled_sources(gradient.stress_threshold(lines, pairs, steps))
    except (gradient.GradientError, OSError) as error:
        sys.exit(f"gradient_copy: {error}")
    netlist = folder / "stressed.spice"
    netlist.write_text("\n".join(stressed))
    (folder / "gradient_copy.sp").write_text(deck(folder, netlist))
    (folder / "places.txt").write_text("".join(
        f"{device.name} {device.gate} {' '.join(sorted(device.ends))} {place.x:.3f} {place.y:.3f} {x:.4f} {y:.4f} {step:.4f}\n"
        for (device, place), (x, y), step in zip(pairs, places, steps)))

    run = subprocess.run(["ngspice", "-b", "gradient_copy.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "gradient_copy.log").write_text(run.stdout + run.stderr)
    if run.returncode or re.search(r"(?mi)^(error|.*simulation interrupted|.*no convergence|.*aborted)", run.stdout + run.stderr):
        sys.exit(f"gradient_copy: ngspice failed, see {folder / 'gradient_copy.log'}")
    try:
        currents = read_currents(run.stdout)
    except ValueError as error:
        sys.exit(f"gradient_copy: {error}, see {folder / 'gradient_copy.log'}")
    for name, value in currents.items():
        if not value > 0:
            sys.exit(f"gradient_copy: {name} is {value:g} A, no current enters IREF_COPY")
    print(f"copy_error_pct = {abs(currents['copy_gradient'] / IREF_A - 1) * 100:.4f}")
    print(f"copy_error_flat_pct = {abs(currents['copy_flat'] / IREF_A - 1) * 100:.4f}")
    print(f"copy_ratio = {currents['copy_gradient'] / IREF_A:.6f}")
    print(f"units = {len(pairs)}")
    print(f"largest_step_mv = {max(abs(step) for step in steps):.3f}")


if __name__ == "__main__":
    main()
