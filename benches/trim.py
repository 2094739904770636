"""Trim bench: untrimmed full scale at IOUTP, then CMP against a ladder of trim codes.

Runs once for each corner and sample from signoff, on the netlist that signoff
writes, with both output loads fitted. The search itself is not built yet, so
CAL stays high while the bench loads each code of the ladder through TRIM_SET
and TRIM_LOAD and reads CMP after the bias has settled.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 10.0
# the ladder's clock burst starts 30 ns before CAL, after the first burst ends at 60 ns
CAL_NS = 90.0
STEP_NS = 350.0
LADDER = [0, 31]
UNTRIMMED_WINDOW_NS = (50.0, 85.0)


def environment(name):
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"trim: {name} is not set")
    return value


def pwl(points):
    return "PWL(" + " ".join(f"{time:g}n {level}" for time, level in points) + ")"


def clock_source():
    """100 MHz bursts, rising at 5 ns past each 10 ns, 100 ps edges."""
    windows = [(0, 60)] + [(CAL_NS + index * STEP_NS - 30, CAL_NS + index * STEP_NS + 50) for index in range(len(LADDER))]
    points = [(0, "0")]
    for start, stop in windows:
        cycle = int(start // PERIOD_NS)
        while cycle * PERIOD_NS < stop:
            rise = cycle * PERIOD_NS + 4.95
            points += [(rise, "0"), (rise + 0.1, "{vddd}"), (rise + 5.0, "{vddd}"), (rise + 5.1, "0")]
            cycle += 1
    return f"VCLK clk_source 0 {pwl(points[1:] if points[1][0] == 0 else points)}"


def trim_sources():
    """TRIM_SET bits and a two-cycle TRIM_LOAD pulse for each code of the ladder."""
    lines = []
    for bit in range(5):
        points, level = [(0, "0")], "0"
        for index, code in enumerate(LADDER):
            change = CAL_NS + index * STEP_NS - 20
            new = "{vddd}" if code >> bit & 1 else "0"
            if new != level:
                points += [(change, level), (change + 0.1, new)]
                level = new
        lines += [f"VTRIM_SET{bit} trim_set{bit}_source 0 {pwl(points)}", f"RTRIM_SET{bit} trim_set{bit}_source trim_set{bit} 100"]
    points = [(0, "0")]
    for index in range(len(LADDER)):
        start = CAL_NS + index * STEP_NS
        points += [(start, "0"), (start + 0.1, "{vddd}"), (start + 20, "{vddd}"), (start + 20.1, "0")]
    lines += [f"VTRIM_LOAD trim_load_source 0 {pwl(points)}", "RTRIM_LOAD trim_load_source trim_load 100"]
    return "\n".join(lines)


def deck(folder, range_ma):
    logic = (ROOT / "spice/dac_logic.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "dac_logic.spice").write_text(logic)
    top = (ROOT / "spice/glassbias.spice").read_text()
    (folder / "glassbias.spice").write_text(top)
    stop = CAL_NS + len(LADDER) * STEP_NS
    core = (ROOT / "benches/clocked_core.spice").read_text()
    core = core.replace(".include output_loads.spice", (ROOT / "benches/output_loads.spice").read_text())
    # trim controls come from the ladder here
    core = "\n".join(line for line in core.split("\n") if not re.match(r"(?i)^(RTRIM_SET|RTRIM_LOAD|RCAL|VCLK|\.include)", line))
    return f"""trim bench
.include {environment('SIGNOFF_HEADER')}
.param range_ma={range_ma}
.include {environment('SIGNOFF_NETLIST')}
.include {folder / 'glassbias.spice'}
{core}

* Code 255 from the third cycle
VCODE code_source 0 PWL(0 0 20n 0 20.1n {{vddd}})
{chr(10).join(f"RD{bit} code_source d{bit} 100" for bit in range(8))}

* CAL high after the untrimmed full scale is read
VCAL cal_source 0 PWL(0 0 {CAL_NS:g}n 0 {CAL_NS + 0.1:g}n {{vddd}})
RCAL cal_source cal 100
{trim_sources()}
{clock_source()}

* Operating point by a power-on transient
* A DC solution from zero gives NaN at ss_cold with mismatch in most
* samples, whatever the shunt. optran instead starts every node at zero
* with the sources on and runs 2 us, which the bias needs to settle from a
* power-on at -40 C.
* Its own supply ramp is left off, since it carries into the transient.
.option method=gear reltol=3e-4 klu
.control
optran 0 0 0 1n 2u 0
tran 100p {stop:g}n 0 1n
wrdata trim.dat i(vsensep) v(cmp) i(vsensen)
.endc
.end
"""


def read(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            values = [float(word) for word in line.split()]
            if len(values) != 6:
                sys.exit(f"trim: {path}: a row of {len(values)} columns, expected 6")
            rows.append(values)
    if not rows:
        sys.exit(f"trim: {path} is empty")
    return rows


def average(rows, column, start_ns, stop_ns):
    picked = [row[column] for row in rows if start_ns * 1e-9 <= row[0] <= stop_ns * 1e-9]
    if not picked:
        sys.exit(f"trim: no samples from {start_ns} to {stop_ns} ns")
    return sum(picked) / len(picked)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    range_ma = float(environment("SIGNOFF_RANGE_MA"))
    vddd = float(environment("SIGNOFF_VDDD"))
    (folder / "trim.sp").write_text(deck(folder, range_ma))
    run = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "trim.log").write_text(run.stdout + run.stderr)
    if run.returncode or re.search(r"(?m)^(Error|.*simulation interrupted)", run.stdout + run.stderr, re.I):
        sys.exit(f"trim: ngspice failed, see {folder / 'trim.log'}")
    rows = read(folder / "trim.dat")

    ideal = range_ma * 1e-3
    full_scale = average(rows, 1, *UNTRIMMED_WINDOW_NS)
    print(f"fs_error_untrimmed_pct = {(full_scale / ideal - 1) * 100:.3f}")
    during_cal = average(rows, 1, CAL_NS + 50, CAL_NS + len(LADDER) * STEP_NS)
    print(f"ioutp_during_cal_ua = {abs(during_cal) * 1e6:.3f}")

    decisions = []
    for index, code in enumerate(LADDER):
        read_ns = CAL_NS + (index + 1) * STEP_NS - 10
        level = average(rows, 3, read_ns - 5, read_ns)
        decisions.append(int(level > vddd / 2))
        print(f"cmp_at_trim_{code} = {decisions[-1]}")
    flips = sum(decisions[index] != decisions[index - 1] for index in range(1, len(decisions)))
    print(f"cmp_flips = {flips}")
    if flips == 1 and decisions[0] == 0:
        upper = decisions.index(1)
        print(f"cmp_flip_low_code = {LADDER[upper - 1]}")
        print(f"cmp_flip_high_code = {LADDER[upper]}")


if __name__ == "__main__":
    main()
