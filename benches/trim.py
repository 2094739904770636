"""Trim bench: full scale before trim, the successive-approximation search on CMP,
and full scale at the code it ends on.

Runs once for each corner and sample from signoff, on the netlist that signoff
writes, in one ngspice run so that every step shares the sample's mismatch. The
array's gates come from the static drivers of the linearity sweep. CAL high
turns every cell onto the CAL bus and the comparator on. The search takes the
bits MSB first and keeps a bit where CMP is low with the trial code applied, the
rule of dac_logic, and full scale is read with CAL low at the code it ends on.

Each analysis of ngspice starts from nothing, and an operating point with CAL
high at -40 C failed so in some samples and trial codes. Every trial code
therefore starts with CAL low, which always converged, and a short DC sweep
turns the switches to the CAL bus over eight steps, closing the CAL switches
before the output switches open. The CAL pin steps at the
first of them, because its level shifter holds one of two states and has no
operating point to walk through between them.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BITS = 5
MIDDLE_CODE = 16
STEER_STEP = 0.125
# comparator inputs, Kelvin tap of R_FS against the top of R_REF
SENSE = "v(xcomparator.fs_sense)"
REFERENCE = "v(xcomparator.ref_top)"


def environment(name):
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"trim: {name} is not set")
    return value


def static_core():
    """The linearity sweep's analog core with the trim bits as sources and CAL on the steer sweep"""
    core = (ROOT / "benches/static_core.spice").read_text()
    kept = [line for line in core.splitlines()
            if not re.match(r"(?i)^(\.param trim_code|VTRIM\d|RCAL|VSWC|\.include)", line)]
    gates = (ROOT / "build/spice/centroid.spice").read_text()
    # The CAL switches close over the first half of the steer sweep and the output
    # switches open over the second, so every cell keeps one switch fully on. With
    # all three half on at -40 C, the cascode's middle node had no operating point.
    gates = re.sub(r"(?m)^(Bgate_[pn]\d+ \S+ 0) V=\{vdd\}\*(.*)$", r"\1 V={vdd}*max(2*v(steer)-1, \2)", gates)
    if gates.count("max(2*v(steer)-1") != 38:
        sys.exit("trim: build/spice/centroid.spice does not have the 38 switch gates the bench expects")
    sources = [f"VTRIM{bit} trim{bit}_source 0 0" for bit in range(BITS)]
    sources += ["VSTEER steer 0 0", f"BCAL cal_source 0 V={{vddd}}*(v(steer) > {STEER_STEP / 2} ? 1 : 0)",
                "RCAL cal_source cal 2k", "BSWC swc_source 0 V={vdd}*max(1-2*v(steer), 0)"]
    return "\n".join(kept + sources) + "\n" + gates


def set_code(variable, vddd):
    """Control lines that put the code held in a shell variable on the trim sources

    The search keeps its codes in shell variables, which the if blocks of the
    control language can set.
    """
    lines = []
    for bit in range(BITS):
        lines.append(f"let level = {vddd} * (floor(${variable} / {2 ** bit}) - 2 * floor(${variable} / {2 ** (bit + 1)}))")
        lines.append(f"alter VTRIM{bit} dc = $&level")
    return lines


def control(vddd):
    calibrate = [f"dc VSTEER 0 1 {STEER_STEP:g}", "let last = length(v(cmp)) - 1"]
    lines = [f"set search_code = {MIDDLE_CODE}"] + set_code("search_code", vddd)
    lines += ["op", "let value = abs(i(vsensep))", "echo full_scale_untrimmed = $&value", "set search_code = 0"]
    for bit in reversed(range(BITS)):
        lines += [f"let trial_vector = $search_code + {2 ** bit}", "set trial_code = $&trial_vector"]
        lines += set_code("trial_code", vddd) + calibrate
        lines += ["let decision = v(cmp)[last]", f"echo cmp_trial_{bit} = $trial_code $&decision",
                  f"if decision < {vddd / 2}", "  set search_code = $trial_code", "end"]
    lines += set_code("search_code", vddd) + calibrate
    lines += [f"let difference = ({SENSE}[last] - {REFERENCE}[last]) * 1000", "let leak = abs(i(vsensep)[last])",
              "let value = abs(i(vsensep)[0])", "echo comparator_input_mv = $&difference", "echo ioutp_during_cal = $&leak",
              "echo final_code = $search_code", "echo full_scale_trimmed = $&value"]
    return "\n".join(lines)


def deck(range_ma, vddd):
    return f"""trim bench
.include {environment('SIGNOFF_HEADER')}
.param range_ma={range_ma}
.include {environment('SIGNOFF_NETLIST')}
{static_core()}
.include {ROOT / 'benches/output_loads.spice'}

* Code 255 at the pins
VCODE code 0 255

.option reltol=1e-6 abstol=1e-12 vntol=1e-8 klu
.control
{control(vddd)}
.endc
.end
"""


def read(text):
    """Named values from the echo lines; the search's trial lines carry the trial code and CMP"""
    values, trials = {}, []
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)(?: (\S+))?\s*$", line)
        if not match:
            continue
        name, first, second = match.groups()
        if name.startswith("cmp_trial_"):
            trials.append((int(round(float(first))), float(second)))
        else:
            values[name] = float(first)
    needed = ("full_scale_untrimmed", "comparator_input_mv", "ioutp_during_cal", "final_code", "full_scale_trimmed")
    missing = [name for name in needed if name not in values]
    if missing or len(trials) != BITS:
        sys.exit(f"trim: ngspice printed no {', '.join(missing) or 'five search steps'}")
    return values, trials


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    range_ma = float(environment("SIGNOFF_RANGE_MA"))
    vddd = float(environment("SIGNOFF_VDDD"))
    (folder / "trim.sp").write_text(deck(range_ma, vddd))
    run = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "trim.log").write_text(run.stdout + run.stderr)
    if run.returncode or re.search(r"(?mi)^(error|.*simulation interrupted|dc solution failed)", run.stdout + run.stderr):
        sys.exit(f"trim: ngspice failed, see {folder / 'trim.log'}")
    values, trials = read(run.stdout)

    ideal = range_ma * 1e-3
    for trial, level in trials:
        print(f"cmp_at_trim_{trial} = {int(level > vddd / 2)}")
    print(f"fs_error_untrimmed_pct = {(values['full_scale_untrimmed'] / ideal - 1) * 100:.3f}")
    print(f"final_code = {int(round(values['final_code']))}")
    # the row bounds the size of the error, of either sign
    error = (values["full_scale_trimmed"] / ideal - 1) * 100
    print(f"fs_error_signed_pct = {error:.3f}")
    print(f"fs_error_pct = {abs(error):.3f}")
    print(f"comparator_input_mv = {values['comparator_input_mv']:.3f}")
    print(f"ioutp_during_cal_ua = {values['ioutp_during_cal'] * 1e6:.3f}")


if __name__ == "__main__":
    main()
