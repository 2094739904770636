"""Model bench: the real-number model's parameters from the transistors, and its figures.

One ngspice run a corner and sample holds the static core of the linearity
sweep, first and in the same order, so that the kit's mismatch draws, which
follow the netlist's order, give this run the linearity bench's sample. The
switch drivers follow it, each channel loaded like the array's switch gates.
The run sweeps the 256 codes in quarter steps, turns each cell on alone,
moves the full-scale output voltage, reads full scale at trim codes 0 and 31,
steps the array from code 0 to 255 and back, and clocks the drivers through
one rise and one fall of every channel. The parameter file then goes to the
SystemVerilog model in Icarus, which gives a static sweep of its own and a
coherent sine record at 100 MS/s.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glassbias import linearity, spectrum, wrdata  # noqa: E402

UNARY = 15
CELLS = 19
# units of each cell in the parameter file's order: unary 0 to 14, then b1 b2 b4 b8
UNITS = [16] * UNARY + [1, 2, 4, 8]
LOAD_OHM = 50.0
# switch widths of cell_array, in um
SWITCH_UM = [24.0] * UNARY + [1.5, 3.0, 6.0, 12.0]
PERIOD_NS = 10.0
# driver supplies rise over the first 0.5 ns and reset lifts at 1.5 ns
SUPPLY_NS = 0.5
RESET_NS = 1.5
# clock rises (crossing VDDD/2) at 3 ns and every 10 ns after
CLOCK_NS = [3.0, 13.0, 23.0]
# data at the driver inputs moves 0.3 ns after the first and second edge, like dac_logic's pins
DATA_NS = [3.3, 13.3]
# full-scale step of the array's gates, up and down
STEP_NS = [3.5, 13.5]
STOP_NS = 25.5
OUTPUT_STEP_V = 0.4
TRIM_CODES = (0, 31)


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise BenchError(f"{name} is not set")
    return value


def gates():
    """The static sweep's gate sources, with a cell-alone sweep and a step added to each cell's drive.

    With node alone at c + 1, cell c is on by itself, and between two whole
    values one cell turns off while the next turns on. Node step turns every
    cell on. Both rest at zero while the codes are swept, which leaves the
    gates of the linearity bench.
    """
    text = (ROOT / "build/spice/centroid.spice").read_text()
    lines, count = [], 0
    for line in text.splitlines():
        match = re.match(r"^(Bgate_([pn])(\d+) \S+ 0 V=\{vdd\}\*)(.*)$", line)
        if match:
            head, side, cell, drive = match.group(1), match.group(2), int(match.group(3)), match.group(4)
            if side == "p":
                inner = re.fullmatch(r"\(1-(.*)\)", drive)
                if not inner:
                    raise BenchError(f"build/spice/centroid.spice: unexpected gate {line[:40]}")
                drive = inner.group(1)
            on = f"min({drive}+max(1-abs(v(alone)-{cell + 1}), 0)+v(step), 1)"
            line = head + (f"(1-{on})" if side == "p" else on)
            count += 1
        lines.append(line)
    if count != 2 * CELLS:
        raise BenchError(f"build/spice/centroid.spice has {count} gate sources, expected {2 * CELLS}")
    return "\n".join(lines)


def static_core():
    core = (ROOT / "benches/static_core.spice").read_text().replace("$ROOT", str(ROOT))
    kept = [line for line in core.splitlines() if not re.match(r"(?i)^\.include .*centroid\.spice", line)]
    if len(kept) != len(core.splitlines()) - 1:
        raise BenchError("benches/static_core.spice does not include the centroid gates once")
    return "\n".join(kept) + "\n" + gates()


def drivers():
    """switch_drivers with its clock, reset and data through a logic pin's resistance, and gate loads"""
    inputs = " ".join(f"din{cell}" for cell in range(CELLS))
    swp = " ".join(f"dswp{cell}" for cell in range(CELLS))
    swn = " ".join(f"dswn{cell}" for cell in range(CELLS))
    rise, fall = DATA_NS
    lines = [
        "* Supplies of the drivers, off while the static core is swept",
        "* At -40 C the sweep's Newton steps with the latches powered cost ten times the sweep itself.",
        f"VDVDDA dvdda 0 PWL(0 0 {SUPPLY_NS:g}n {{vdd}})",
        f"VDVDDD dvddd 0 PWL(0 0 {SUPPLY_NS:g}n {{vddd}})",
        "* Clock through a driver's resistance, reset released before the first edge",
        f"VDCLK dclk_source 0 PULSE(0 {{vddd}} {CLOCK_NS[0] - 0.05:g}n 100p 100p 4.9n {PERIOD_NS:g}n)",
        "RDCLK dclk_source dclk 50",
        f"VDRST drst_source 0 PWL(0 0 {RESET_NS:g}n 0 {RESET_NS + 0.1:g}n {{vddd}})",
        "RDRST drst_source drst_n 100",
        "RDCAL dcal 0 2k",
        "* Data with 100 ps edges through a standard cell's 2 kohm",
        f"VDDATA ddata_source 0 PWL(0 0 {rise - 0.05:g}n 0 {rise + 0.05:g}n {{vddd}} {fall - 0.05:g}n {{vddd}} {fall + 0.05:g}n 0)",
    ]
    lines += [f"RDDATA{cell} ddata_source din{cell} 2k" for cell in range(CELLS)]
    lines.append(f"XDRIVERS dvdda dvddd 0 dclk drst_n dcal {inputs}\n+ {swp}\n+ {swn} dswc switch_drivers")
    lines.append("* Each gate loaded by a switch of the array's size, its channel at a cell's drain level")
    lines.append("VGATELOAD gate_load 0 0.5")
    for cell in range(CELLS):
        width = SWITCH_UM[cell]
        area = f"as={width * 0.34:.4g}p ad={width * 0.34:.4g}p ps={2 * width + 0.68:.4g}u pd={2 * width + 0.68:.4g}u"
        for side in "pn":
            lines.append(f"XLOAD{side}{cell} gate_load dsw{side}{cell} gate_load dvdda sg13_hv_pmos w={width:g}u l=0.45u {area}")
    lines.append("* CAL switch gates of the array")
    lines.append("XLOADC dswc 0 cparasitic c=800f")
    return "\n".join(lines)


def probes():
    return " ".join(["v(dclk)", "i(vsensep)", "i(vsensen)"] + [f"v(dswp{cell}) v(dswn{cell})" for cell in range(CELLS)])


def control(vddd):
    trim = []
    for code in TRIM_CODES:
        for bit in range(5):
            trim.append(f"alter VTRIM{bit} dc = {vddd * ((code >> bit) & 1):g}")
        trim += ["op", f"let full_scale = abs(i(vsensep))", f"echo full_scale_trim_{code} = $&full_scale"]
    for bit in range(5):
        trim.append(f"alter VTRIM{bit} dc = {vddd * ((16 >> bit) & 1):g}")
    up, down = STEP_NS
    return f"""
* 0.01 LSB is 2 uV on 50 ohm at 1 mA
option reltol=1e-6 abstol=1e-12 vntol=1e-8
dc VCODE 0 255 0.25
wrdata sweep.dat i(vsensep) i(vsensen)
rusage cputime
dc VALONE 0 {CELLS + 1} 0.25
wrdata alone.dat i(vsensep) i(vsensen)
rusage cputime
* full scale against the output voltage
alter VCODE dc = 255
dc VSENSEP 0 {OUTPUT_STEP_V:g} 0.1
wrdata output.dat i(vsensep)
{chr(10).join(trim)}
alter VCODE dc = 0
rusage cputime
* full-scale step of the array and a rise and fall of every driver
alter VSTEP pulse = [ 0 1 {up - 0.05:g}n 100p 100p {down - up - 0.1:g}n 100n ]
option reltol=3e-4 abstol=1e-12 vntol=1e-6
save {probes()}
tran 50p {STOP_NS:g}n 0 50p
wrdata transient.dat {probes()}
rusage cputime
"""


def deck(range_ma, vddd):
    return f"""model bench
.include {environment('SIGNOFF_HEADER')}
.param range_ma={range_ma}
.include {environment('SIGNOFF_NETLIST')}
{static_core()}
.include {ROOT / 'benches/output_loads.spice'}
VCODE code 0 0
VALONE alone 0 0
VSTEP step 0 0

{drivers()}

.option klu
.control
{control(vddd)}
.endc
.end
"""


def run_ngspice(folder, range_ma, vddd):
    (folder / "model.sp").write_text(deck(range_ma, vddd))
    with open(folder / "model.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "model.log").read_text()
    if run.returncode or re.search(r"(?mi)^(error|.*simulation interrupted|dc solution failed|.*timestep too small)", text):
        raise BenchError(f"ngspice failed, see {folder / 'model.log'}")
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(full_scale_trim_\d+) = (\S+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [f"full_scale_trim_{code}" for code in TRIM_CODES if f"full_scale_trim_{code}" not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return values


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    range_ma = float(environment("SIGNOFF_RANGE_MA"))
    vddd = float(environment("SIGNOFF_VDDD"))
    values = run_ngspice(folder, range_ma, vddd)
    print(values)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"model: {error}")
