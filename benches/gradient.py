"""Gradient bench: static sweep of the extracted cell_array under a threshold gradient.

Each unit source of the extracted array gets dV(x, y) of its drawn place in
series with its gate, and the 256 codes are swept with the schematic bias,
trim DAC and comparator around it, as in the static linearity sweep.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glassbias import gradient, linearity  # noqa: E402

NEIGHBOURS = ["bias_mirror", "trim_dac", "trim_comparator"]


def environment(name):
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"gradient: {name} is not set")
    return value


def deck(folder, netlist):
    core = (ROOT / "benches/static_core.spice").read_text().replace("$ROOT", str(ROOT))
    neighbours = "\n".join(f".include {ROOT / 'spice' / name}.spice" for name in NEIGHBOURS)
    return f"""gradient: output current at each of the 256 codes, extracted array under a threshold gradient
.include {environment('SIGNOFF_HEADER')}
.include {netlist}
{neighbours}
{core}
.include {ROOT / 'benches/output_loads.spice'}
VCODE code 0 0

* 0.01 LSB is 2 uV on 50 ohm at 1 mA
* quarter-code steps, as in the static sweep
.option reltol=1e-6 abstol=1e-12 vntol=1e-8 klu
.control
dc VCODE 0 255 0.25
wrdata {folder / 'gradient.dat'} i(vsensep) i(vsensen)
.endc
.end
"""


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    layout = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cell_array.gds")
    parameters = {name: float(environment(f"SIGNOFF_{name.upper()}")) for name in ("linear_mv", "quadratic_mv", "angle_deg")}
    try:
        units = gradient.read_units(layout)
        places = gradient.normalise(units)
        steps = {label: gradient.threshold_step_mv(x, y, **parameters) for label, (x, y) in places.items()}
        lines = Path(environment("SIGNOFF_NETLIST")).read_text().split("\n")
        sources, cascodes = gradient.read_devices(lines)
        matched = gradient.match(units, sources, cascodes)
    except (gradient.GradientError, OSError) as error:
        sys.exit(f"gradient: {error}")
    stressed = folder / "stressed.spice"
    stressed.write_text("\n".join(gradient.stress(lines, matched, steps)))
    (folder / "gradient.sp").write_text(deck(folder, stressed))
    (folder / "places.txt").write_text("".join(f"{unit.label} {unit.cell} {unit.x:.3f} {unit.y:.3f} {steps[unit.label]:.4f}\n" for unit in units))

    run = subprocess.run(["ngspice", "-b", "gradient.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "gradient.log").write_text(run.stdout + run.stderr)
    if run.returncode or re.search(r"(?m)^(Error|.*simulation interrupted)", run.stdout + run.stderr, re.I):
        sys.exit(f"gradient: ngspice failed, see {folder / 'gradient.log'}")
    try:
        result = linearity.figures(linearity.read_sweep(folder / "gradient.dat"))
    except linearity.SweepError as error:
        sys.exit(f"gradient: {error}")
    print(f"dnl_lsb = {result['dnl_lsb']:.4f}")
    print(f"inl_lsb = {result['inl_lsb']:.4f}")
    print(f"monotonic = {result['monotonic']}")
    print(f"units = {len(matched)}")
    print(f"largest_step_mv = {gradient.largest_step(steps):.3f}")


if __name__ == "__main__":
    main()
