"""Trim bench: full scale before trim, the successive-approximation search on CMP,
and full scale at the code it ends on.

Runs once for each corner and sample from signoff, on the netlist that signoff
writes, in one ngspice run so that every step shares the sample's mismatch. The
array's gates come from the static drivers of the linearity sweep. CAL high
turns every cell onto the CAL bus and the comparator on. The search takes the
bits MSB first and keeps a bit where CMP is low with the trial code applied, the
rule of dac_logic, and full scale is read with the cells on IOUTP at the code it
ends on.

Each analysis of ngspice starts from nothing, and an operating point with the
cells on the CAL bus at -40 C failed so in some samples and trial codes. Every
trial code therefore starts with the cells on the outputs, which always
converged, and a short DC sweep turns the switches to the CAL bus over eight
steps, closing the CAL switches before the output switches open. The CAL pin is
high from the first point, because its level shifter holds one of two states
and a flip inside the sweep sent it back to gmin stepping.

A sweep that stops short of its end, as at tt in one mismatch sample where
Newton lost the step that half opens the output switches, is run again with half
the step, at most three times. Only a sweep that reaches the end gives a reading.

The search ends on the last trial code that it kept, so that code's sweep
already holds every final reading, and full scale before trim is the first point
of the middle code's sweep. Only a search that keeps no bit sweeps code 0 again.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BITS = 5
MIDDLE_CODE = 16
STEER_STEP = 0.125
SWEEP_ATTEMPTS = 4
# comparator inputs, Kelvin tap of R_FS against the top of R_REF
SENSE = "v(xcomparator.fs_sense)"
REFERENCE = "v(xcomparator.ref_top)"


def environment(name):
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"trim: {name} is not set")
    return value


def static_core(steer="VSTEER steer 0 0", cal="BCAL cal_source 0 V={vddd}"):
    """The linearity sweep's analog core with the trim bits as sources and CAL on the steer sweep

    steer and cal are the lines of the steer and CAL sources, which a transient
    deck gives levels in time.
    """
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
    # CAL is high from the first point, since its shifter flipping inside a sweep
    # cost each sweep a restart in gmin stepping.
    sources += [steer, cal, "RCAL cal_source cal 2k", "BSWC swc_source 0 V={vdd}*max(1-2*v(steer), 0)"]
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


def calibrate(label):
    """Control lines of the steer sweep, retried with half the step while it stops short

    Old plots go first, so that a sweep which makes no plot at all leaves no
    vectors behind to be read in its place. A sweep that stops after its first
    point leaves v(steer) a scalar, which vecmax still reads.
    """
    return [f"set steer_step = {STEER_STEP:g}",
            f"repeat {SWEEP_ATTEMPTS}",
            "  destroy all",
            "  let reached = 0",
            "  dc VSTEER 0 1 $steer_step",
            "  let last = length(v(steer)) - 1",
            "  let reached = vecmax(v(steer))",
            f"  echo sweep_{label} = $steer_step $&reached",
            "  if reached > 0.999",
            "    break",
            "  end",
            "  let finer = $steer_step / 2",
            "  set steer_step = $&finer",
            "end"]


def keep_readings():
    """Control lines that keep the last sweep's readings in shell variables, which outlive its plot"""
    return [f"let difference = ({SENSE}[last] - {REFERENCE}[last]) * 1000", "set kept_difference = $&difference",
            "let leak = abs(i(vsensep)[last])", "set kept_leak = $&leak",
            "let value = abs(i(vsensep)[0])", "set kept_value = $&value"]


def control(vddd):
    if 2 ** (BITS - 1) != MIDDLE_CODE:
        sys.exit("trim: the first trial code is not the middle code")
    lines = ["set search_code = 0"]
    for bit in reversed(range(BITS)):
        lines += [f"let trial_vector = $search_code + {2 ** bit}", "set trial_code = $&trial_vector"]
        lines += set_code("trial_code", vddd) + calibrate(f"trial_{bit}")
        if bit == BITS - 1:
            lines += ["let value = abs(i(vsensep)[0])", "echo full_scale_untrimmed = $&value"]
        lines += ["let decision = v(cmp)[last]", f"echo cmp_trial_{bit} = $trial_code $&decision",
                  f"if decision < {vddd / 2}", "  set search_code = $trial_code"]
        lines += ["  " + line for line in keep_readings()] + ["end"]
    # a search that kept no bit ends on code 0, which no trial swept
    lines += ["if $search_code < 1"] + ["  " + line for line in set_code("search_code", vddd) + calibrate("final") + keep_readings()]
    lines += ["end", "echo comparator_input_mv = $kept_difference", "echo ioutp_during_cal = $kept_leak",
              "echo final_code = $search_code", "echo full_scale_trimmed = $kept_value"]
    return "\n".join(lines)


def deck(range_ma, vddd, title="trim bench", lines=None, steer="VSTEER steer 0 0", cal="BCAL cal_source 0 V={vddd}"):
    """The trim deck, or another deck of the same core and tolerances with its own control lines and sources"""
    return f"""{title}
.include {environment('SIGNOFF_HEADER')}
.param range_ma={range_ma}
.include {environment('SIGNOFF_NETLIST')}
{static_core(steer, cal)}
.include {ROOT / 'benches/output_loads.spice'}

* Code 255 at the pins
VCODE code 0 255

* rshunt as in the clocked decks. Without it the operating point of a trial
* code ran on for 30 minutes in the transient fallback with fast MOS, cold or
* at the low supplies.
* reltol 1e-4, not 1e-6, because a trial code that leaves the comparator
* input a fraction of a millivolt from its trip keeps its second stage linear,
* and Newton then stalled on the decision node with fast MOS at 95 C and 3.0 V.
* gminfactor 100, since gmin stepping starts every sweep over and took a third
* longer at ss_cold in steps of ten.
.option reltol=1e-4 abstol=1e-12 vntol=1e-8 klu rshunt=1e12 gminfactor=100
.control
{control(vddd) if lines is None else lines}
.endc
.end
"""


def echoes(text):
    """Named values, the CMP of each trial and the steer levels of each sweep's attempts, from the echo lines

    A sweep line without its level gives None.
    """
    values, trials, sweeps = {}, [], {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)(?: (\S+))?\s*$", line)
        if not match:
            continue
        name, first, second = match.groups()
        if name.startswith("cmp_trial_"):
            trials.append((int(round(float(first))), float(second)))
        elif name.startswith("sweep_"):
            sweeps.setdefault(name, []).append(None if second is None else float(second))
        else:
            values[name] = float(first)
    return values, trials, sweeps


def read(text):
    """Named values from the echo lines

    The search's trial lines carry the trial code and CMP, and each attempt of a
    steer sweep carries its step and the steer level it reached. Returns the
    values, the trials and the count of attempts that stopped short.
    """
    values, trials, sweeps = echoes(text)
    unread = [name for name, levels in sweeps.items() if None in levels]
    if unread:
        sys.exit(f"trim: no steer level in a line of {unread[0]}")
    needed = ("full_scale_untrimmed", "comparator_input_mv", "ioutp_during_cal", "final_code", "full_scale_trimmed")
    missing = [name for name in needed if name not in values]
    if missing or len(trials) != BITS:
        sys.exit(f"trim: ngspice printed no {', '.join(missing) or 'five search steps'}")
    labels = [f"sweep_trial_{bit}" for bit in reversed(range(BITS))]
    # only a search that kept no bit sweeps its final code again
    if round(values["final_code"]) == 0:
        labels.append("sweep_final")
    for label in labels:
        if label not in sweeps:
            sys.exit(f"trim: ngspice printed no {label}")
        if sweeps[label][-1] < 0.999:
            sys.exit(f"trim: {label} stopped at steer {sweeps[label][-1]:g} in all {len(sweeps[label])} attempts")
    if set(sweeps) != set(labels):
        sys.exit(f"trim: unexpected sweeps {sorted(set(sweeps) - set(labels))}")
    short = sum(level < 0.999 for levels in sweeps.values() for level in levels)
    return values, trials, short


def check_log(text, short):
    """Errors in the log must be those of the sweeps that stopped short and were run again

    ngspice prints each of the first three lines once for a sweep that stops
    short, and may print the last at the end of a run that had one.
    """
    known = {r"Error: Transient op failed, timestep too small": (short, short),
             r"Error: The operating point could not be simulated successfully\.": (short, short),
             r"doAnalyses: DC:  Timestep too small;.*": (short, short),
             r"Error: incomplete or empty netlist": (0, int(short > 0))}
    errors = re.findall(r"(?mi)^(error.*|.*simulation interrupted.*|.*dc solution failed.*|doanalyses.*)$", text)
    for pattern, (least, most) in known.items():
        found = [error for error in errors if re.fullmatch(pattern, error.strip())]
        if not least <= len(found) <= most:
            return f"{len(found)} lines '{pattern}' for {short} sweeps that stopped short"
        errors = [error for error in errors if error not in found]
    if errors:
        return f"error '{errors[0].strip()}'"
    if len(re.findall(r"(?m)^\s*dc simulation\(s\) aborted", text)) != short:
        return f"aborted sweeps differ from the {short} that stopped short"
    return None


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    range_ma = float(environment("SIGNOFF_RANGE_MA"))
    vddd = float(environment("SIGNOFF_VDDD"))
    (folder / "trim.sp").write_text(deck(range_ma, vddd))
    run = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "trim.log").write_text(run.stdout + run.stderr)
    values, trials, short = read(run.stdout)
    problem = check_log(run.stdout + run.stderr, short)
    # ngspice exits with 1 after any aborted analysis, one that was run again too
    if problem or (run.returncode and not short):
        sys.exit(f"trim: ngspice failed ({problem or f'exit {run.returncode}'}), see {folder / 'trim.log'}")
    print(f"sweeps_retried = {short}")
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")

    kept = [trial for trial, level in trials if level < vddd / 2]
    if round(values["final_code"]) != (kept[-1] if kept else 0):
        sys.exit(f"trim: final code {values['final_code']:g} is not the last trial code kept, see {folder / 'trim.log'}")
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
