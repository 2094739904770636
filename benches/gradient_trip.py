"""Gradient trip bench: the CAL bus current at which the extracted trim_comparator trips, under gradients.

R_FS's and R_REF's units get the resistor gradient of their drawn places in
their lengths, and the input pair and the PMOS mirror the MOS gradient in their
thresholds. bias_mirror, as a schematic, feeds IREF and IREF_COPY, and an ideal
source sweeps the CAL bus current with CAL high. The same sweep runs on the
unstressed extraction too.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glassbias import gradient  # noqa: E402

# (gate, source and drain) of each stressed device, by its schematic nets
MIRROR = {("pgate", frozenset({"vdda", "p_mid"})), ("pcas", frozenset({"p_mid", "pgate"})),
          ("pgate", frozenset({"vdda", "ref_mid"})), ("pcas", frozenset({"ref_mid", "ref_top"}))}
PAIR = {("fs_sense", frozenset({"tail", "first_minus"})), ("ref_top", frozenset({"tail", "first_out"}))}
MOS_COUNT = 28  # 20 mirror gates and 8 of the input pair
RESISTOR_COUNT = 14
# RANGE pins of each range and its 2^RANGE
RANGES = {1: (0, 0, 1), 4: (0, 1, 4)}

# One sweep over 3% either side of the ideal trip, in steps of 0.01%. CMP comes
# from a latched shifter and jumps between two points, so the trip reads to 0.005%.
# reltol is 1e-4 because the latch's fold at the trip stalled the sweep at 1e-5
# (ss_cold, 4 mA) until ngspice's transient operating point, which left the copy
# current 0.15% off. From 1e-4 to 1e-7 the trip agreed to six digits (extracted
# block under the gradients, tt, 1 mA, by hand).
SWEEP = (0.97, 1.03, 1e-4)
OPTIONS = ".option reltol=1e-4 abstol=1e-12 vntol=1e-7 klu rshunt=1e12"


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise BenchError(f"{name} is not set")
    return value


def number(name):
    try:
        return float(environment(name))
    except ValueError:
        raise BenchError(f"{name} is not a number: {os.environ[name]}")


def stressed(lines, layout, parameters, folder):
    """The netlist with the resistor and MOS gradients, and a list of each stressed device's place and step"""
    drawn = gradient.read_drawn(layout)
    flat = gradient.read_flat(lines)
    resistors = gradient.pair(drawn, flat, lambda device: device.model == "rppd" and device.ends != {"vss"})
    transistors = gradient.pair(drawn, flat, lambda device: device.model == "sg13_hv_pmos"
                                and (device.gate, device.ends) in MIRROR | PAIR)
    if len(resistors) != RESISTOR_COUNT or len(transistors) != MOS_COUNT:
        raise BenchError(f"{len(resistors)} resistor units and {len(transistors)} matched transistors paired, "
                         f"expected {RESISTOR_COUNT} and {MOS_COUNT}")
    angle = parameters["angle_deg"]
    # one row, so every unit lies at y = 0
    resistor_places = gradient.scaled_places([drawn_unit for _, drawn_unit in resistors])
    resistor_steps = [gradient.resistor_step_pct(x, y, parameters["resistor_linear_pct"], parameters["resistor_quadratic_pct"], angle)
                      for x, y in resistor_places]
    mos_places = gradient.scaled_places([drawn_device for _, drawn_device in transistors])
    mos_steps = [gradient.threshold_step_mv(x, y, parameters["linear_mv"], parameters["quadratic_mv"], angle)
                 for x, y in mos_places]
    out = gradient.stress_length(lines, resistors, resistor_steps)
    out = gradient.stress_threshold(out, transistors, mos_steps)
    listing = [f"{device.name} {device.model} {' '.join(sorted(device.ends))} x={place[0]:+.4f} y={place[1]:+.4f} {step:+.4f} %\n"
               for (device, _), place, step in zip(resistors, resistor_places, resistor_steps)]
    listing += [f"{device.name} {device.model} {device.gate} x={place[0]:+.4f} y={place[1]:+.4f} {step:+.4f} mV\n"
                for (device, _), place, step in zip(transistors, mos_places, mos_steps)]
    (folder / "places.txt").write_text("".join(listing))
    return out


def deck(netlist, range_ma, vdd, vddd):
    range0, range1, _ = RANGES[range_ma]
    nominal = range_ma * 1e-3
    middle = vddd / 2
    return f"""gradient_trip: CAL bus current at which CMP changes, extracted trim_comparator, CAL high
.include {environment('SIGNOFF_HEADER')}
.include {netlist}
.include {ROOT / 'spice/bias_mirror.spice'}
VA vdda 0 {vdd}
VD vddd 0 {vddd}
IREF 0 iref 100u
VCAL cal 0 {vddd}
VRANGE0 range0 0 {range0 * vddd}
VRANGE1 range1 0 {range1 * vddd}
XBIAS vdda vddd 0 iref range0 range1 vbp vbc vbnc copy_out bias_mirror
* the current into bias_mirror's IREF_COPY
VCOPY copy_in copy_out 0
ICAL vdda calbus {nominal}
XC vdda vddd 0 calbus range0 range1 cal iref vbnc copy_in cmp trim_comparator
{OPTIONS}
.control
dc ICAL {SWEEP[0] * nominal:.6g} {SWEEP[1] * nominal:.6g} {SWEEP[2] * nominal:.6g}
meas dc trip when v(cmp)={middle} cross=1
meas dc copy find i(vcopy) when v(cmp)={middle} cross=1
echo trip_result $&trip $&copy
.endc
.end
"""


def trip(folder, name, netlist, range_ma, vdd, vddd):
    """CAL bus current at the trip and the copy current there, in A"""
    (folder / f"{name}.sp").write_text(deck(netlist, range_ma, vdd, vddd))
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(text)
    found = re.search(r"(?m)^trip_result (\S+) (\S+)\s*$", text)
    if run.returncode or re.search(r"(?mi)^(error|.*simulation interrupted|.* failed!)", text) or not found:
        raise BenchError(f"ngspice found no trip, see {folder / f'{name}.log'}")
    if "Transient op" in text:
        raise BenchError(f"an operating point converged only by ngspice's transient fallback, see {folder / f'{name}.log'}")
    current, copy = float(found[1]), abs(float(found[2]))
    if not copy > 0:
        raise BenchError(f"no current into IREF_COPY at the trip, see {folder / f'{name}.log'}")
    return current, copy


def error_pct(current, copy, range_ma):
    scale = RANGES[range_ma][2]
    return abs(current / (10 * scale * copy) - 1) * 100


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    layout = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/trim_comparator.gds")
    range_ma = round(number("SIGNOFF_RANGE_MA"))
    if range_ma not in RANGES:
        raise BenchError(f"range_ma {range_ma}: the bench knows {', '.join(map(str, RANGES))}")
    vdd, vddd = number("SIGNOFF_VDD"), number("SIGNOFF_VDDD")
    parameters = {name: number(f"SIGNOFF_{name.upper()}") for name in
                  ("linear_mv", "quadratic_mv", "angle_deg", "resistor_linear_pct", "resistor_quadratic_pct")}
    lines = Path(environment("SIGNOFF_NETLIST")).read_text().split("\n")
    try:
        stress = stressed(lines, layout, parameters, folder)
    except gradient.GradientError as error:
        raise BenchError(str(error))
    (folder / "stressed.spice").write_text("\n".join(stress))
    (folder / "plain.spice").write_text("\n".join(lines))
    current, copy = trip(folder, "gradient", folder / "stressed.spice", range_ma, vdd, vddd)
    plain_current, plain_copy = trip(folder, "plain", folder / "plain.spice", range_ma, vdd, vddd)
    print(f"trip_error_pct = {error_pct(current, copy, range_ma):.4f}")
    print(f"trip_error_no_gradient_pct = {error_pct(plain_current, plain_copy, range_ma):.4f}")
    print(f"trip_ma = {current * 1e3:.5f}")
    print(f"copy_ua = {copy * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"gradient_trip: {error}")
