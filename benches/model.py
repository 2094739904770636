"""Model bench: the real-number model's parameters from the transistors, and its figures."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glassbias import centroid, linearity, spectrum, waveform, wrdata  # noqa: E402

UNARY = 15
CELLS = 19
# channel order of switch_drivers and of the parameter file: unary 0 to 14, then b1 b2 b4 b8
UNITS = [16] * UNARY + [1, 2, 4, 8]
SWITCH_UM = [centroid.SWITCH_WIDTH_UM[name] for name in sorted(centroid.SWITCH_WIDTH_UM, key=centroid.channel)]
PERIOD_NS = 10.0
OUTPUT_STEP_V = 0.4
TRIM_CODES = (0, 31)

# Transient schedule, in ns
# The drivers' supplies rise first, with reset low. The clock starts high, so a
# latch on either edge shows within two periods.
SUPPLY_NS = 1.0
RESET_NS = 1.5
CLOCK_FALLS = (3.0, 13.0)
CLOCK_RISES = (8.0, 18.0)
EDGE_NS = 0.1
# data held 1 ns past the rising edge, the latches' hold with margin
DATA_NS = (2.0, 9.0)
# charge of a step is counted over this window after it, and never past the next clock edge
WINDOW_NS = 4.0
STOP_NS = 23.5


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise BenchError(f"{name} is not set")
    return value


# Deck

def gates():
    """The static sweep's gate sources, with a sweep of each cell alone added.

    With node alone at c + 1, cell c is on by itself, and between two whole
    values one cell turns off while the next turns on. Node alone rests at
    zero while the codes are swept, which leaves the linearity bench's gates.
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
            on = f"min({drive}+max(1-abs(v(alone)-{cell + 1}), 0), 1)"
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


def pwl(points):
    return " ".join(f"{time:g}n {level}" for time, level in points)


def clock_points():
    high = "{vddd}"
    points = [(0, high)]
    for fall, rise in zip(CLOCK_FALLS, CLOCK_RISES):
        points += [(fall - EDGE_NS / 2, high), (fall + EDGE_NS / 2, 0), (rise - EDGE_NS / 2, 0), (rise + EDGE_NS / 2, high)]
    return points


def drivers():
    """switch_drivers with its clock, reset and data through a logic pin's resistance, loaded by a second array"""
    inputs = " ".join(f"din{cell}" for cell in range(CELLS))
    swp = " ".join(f"dswp{cell}" for cell in range(CELLS))
    swn = " ".join(f"dswn{cell}" for cell in range(CELLS))
    rise, fall = DATA_NS
    data = [(0, 0), (rise - EDGE_NS / 2, 0), (rise + EDGE_NS / 2, "{vddd}"), (fall - EDGE_NS / 2, "{vddd}"), (fall + EDGE_NS / 2, 0)]
    lines = [
        "* Driver supplies, off in the DC sweeps and rising at the start of the transient",
        "* A powered switch_drivers costs the cold DC sweeps about ten times their Newton steps, and",
        "* with it powered the transient's operating point failed on the 4 mA range at tt in one sample.",
        f"VDVDDA dvdda 0 PWL(0 0 {SUPPLY_NS:g}n {{vdd}})",
        f"VDVDDD dvddd 0 PWL(0 0 {SUPPLY_NS:g}n {{vddd}})",
        "* Clock through a driver's resistance, reset released before the first edge",
        f"VDCLK dclk_source 0 DC 0 PWL({pwl(clock_points())})",
        "RDCLK dclk_source dclk 50",
        f"VDRST drst_source 0 DC 0 PWL(0 0 {RESET_NS:g}n 0 {RESET_NS + EDGE_NS:g}n {{vddd}})",
        "RDRST drst_source drst_n 100",
        "RDCAL dcal 0 2k",
        "* Data with 100 ps edges through a standard cell's 2 kohm",
        f"VDDATA ddata_source 0 DC 0 PWL({pwl(data)})",
    ]
    lines += [f"RDDATA{cell} ddata_source din{cell} 2k" for cell in range(CELLS)]
    lines.append(f"XDRIVERS dvdda dvddd 0 dclk drst_n dcal {inputs}\n+ {swp}\n+ {swn} dswc switch_drivers")
    lines += [
        "* A second cell_array on the drivers' gates, with its own loads, for the full-scale step",
        "* It shares VBP and VBC, which carry no DC current, and follows the static core so that",
        "* the static core keeps its mismatch draws.",
        f"XSTEPARRAY vdda 0 vbp vbc step_ioutp step_ioutn step_calbus\n+ {swp}\n+ {swn} dswc cell_array",
        "VSENSESTEPP step_ioutp step_loadp 0",
        "RSTEPP step_loadp 0 50",
        "CSTEPP step_loadp 0 1p",
        "VSENSESTEPN step_ioutn step_loadn 0",
        "RSTEPN step_loadn 0 50",
        "CSTEPN step_loadn 0 1p",
        "* The CAL bus carries current only while the drivers are unpowered.",
        "RSTEPCAL step_calbus 0 800",
    ]
    return "\n".join(lines)


PROBES = ["v(dclk)", "i(vsensestepp)", "i(vsensestepn)"] + \
    [f"v(dsw{side}{cell})" for cell in range(CELLS) for side in "pn"]


def control(vddd):
    trim = []
    for code in TRIM_CODES:
        for bit in range(5):
            trim.append(f"alter VTRIM{bit} dc = {vddd * ((code >> bit) & 1):g}")
        trim += ["op", "let full_scale = i(vsensep)", f"echo full_scale_trim_{code} = $&full_scale"]
    for bit in range(5):
        trim.append(f"alter VTRIM{bit} dc = {vddd * ((16 >> bit) & 1):g}")
    return f"""
* 0.01 LSB is 2 uV on 50 ohm at 1 mA
option reltol=1e-6 abstol=1e-12 vntol=1e-8
dc VCODE 0 255 0.25
wrdata sweep.dat i(vsensep) i(vsensen)
dc VALONE 0 {CELLS + 1} 0.25
wrdata alone.dat i(vsensep) i(vsensen)
* full scale against the output voltage
alter VCODE dc = 255
dc VSENSEP 0 {OUTPUT_STEP_V:g} 0.1
wrdata output.dat i(vsensep)
{chr(10).join(trim)}
alter VCODE dc = 0
rusage cputime
* full-scale step of the array, and a rise and fall of every driver
option reltol=3e-4 abstol=1e-12 vntol=1e-6
save {' '.join(PROBES)}
tran 0.1n {STOP_NS:g}n 0 0.2n
wrdata transient.dat {' '.join(PROBES)}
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


# Parameters from the transistor runs

def read_table(path, columns):
    """Scale and the values of a wrdata file, one list a vector"""
    rows = wrdata.read_rows(path, BenchError, "wrdata")
    if not rows or any(len(row) != 2 * columns for row in rows):
        raise BenchError(f"{path}: expected {columns} vectors in every row")
    if any(abs(row[column] - row[0]) > 1e-15 + 1e-9 * abs(row[0]) for row in rows for column in range(2, 2 * columns, 2)):
        raise BenchError(f"{path}: rows with unequal scales")
    return [row[0] for row in rows], [[row[2 * column + 1] for row in rows] for column in range(columns)]


def at_whole(scale, values, point):
    for index, value in enumerate(scale):
        if abs(value - point) < 1e-6:
            return values[index]
    raise BenchError(f"no point at {point:g} in the sweep")


def crossings(times, values, level):
    """Times at which values pass level, interpolated, with the direction (1 rising, -1 falling)"""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), 1 if after > before else -1))
    return found


def crossing(times, values, level, direction, start, stop):
    """The one crossing of level in direction between start and stop, or None"""
    found = [time for time, sense in crossings(times, values, level) if sense == direction and start <= time < stop]
    if len(found) > 1:
        raise BenchError(f"{len(found)} crossings of {level:g} between {start:g} and {stop:g} ns")
    return found[0] if found else None


def integral(times, values, start, stop):
    """Trapezoidal integral of values between start and stop, zero for an empty window"""
    if stop <= start:
        return 0.0
    return waveform.mean(times, values, start, stop) * (stop - start)


def switching_times(times, rising, falling, level, start, stop):
    """Midpoint of a rising and a falling gate's crossings between start and stop, or None"""
    up = crossing(times, rising, level, 1, start, stop)
    down = crossing(times, falling, level, -1, start, stop)
    if up is None and down is None:
        return None
    if up is None or down is None:
        raise BenchError(f"only one gate of a channel switched between {start:g} and {stop:g} ns")
    return (up + down) / 2


def clock_edges(times, clock, vddd):
    """Crossings of the drivers' clock at VDDD/2, by name"""
    edges = {}
    for name, nominal, direction in [("fall_on", CLOCK_FALLS[0], -1), ("rise_on", CLOCK_RISES[0], 1),
                                     ("fall_off", CLOCK_FALLS[1], -1), ("rise_off", CLOCK_RISES[1], 1)]:
        edge = crossing(times, clock, vddd / 2, direction, nominal - 1, nominal + 1)
        if edge is None:
            raise BenchError(f"the drivers' clock did not pass {vddd / 2:g} V near {nominal:g} ns")
        edges[name] = edge
    return edges


def channel_delays(times, columns, edges, vdd):
    """Latching phase, the switching times onto IOUTP and back, and the delays from the latching edge

    A channel whose latch takes the data on the falling clock edge switches
    half a period before the others, and the model latches it so.
    """
    result = []
    for cell in range(CELLS):
        swp, swn = columns[f"v(dswp{cell})"], columns[f"v(dswn{cell})"]
        # onto IOUTP the p gate falls and the n gate rises
        on = switching_times(times, swn, swp, vdd / 2, DATA_NS[0], edges["fall_off"])
        off = switching_times(times, swp, swn, vdd / 2, DATA_NS[1], STOP_NS)
        if on is None or off is None:
            raise BenchError(f"driver channel {cell} did not switch {'on' if on is None else 'off'}")
        if on >= edges["rise_on"] and off >= edges["rise_off"]:
            phase, on_edge, off_edge = 0, edges["rise_on"], edges["rise_off"]
        elif edges["fall_on"] <= on < edges["rise_on"] and edges["fall_off"] <= off < edges["rise_off"]:
            phase, on_edge, off_edge = 1, edges["fall_on"], edges["fall_off"]
        else:
            raise BenchError(f"driver channel {cell} switched at {on:.3f} and {off:.3f} ns, on no one clock phase")
        result.append({"phase": phase, "on": on, "off": off, "delay_on": on - on_edge, "delay_off": off - off_edge})
    return result


def step_response(times, outputs, edges, channels):
    """Pole and glitch charges of the full-scale step of the drivers' array

    The step's instant is the median switching time of the channels. The
    charge that each output misses against an ideal step at that instant is
    the pole's share plus the glitch, so the glitch is what is left once the
    pole's share is taken off. The switch turning on and the one turning off
    are counted apart, since only their difference makes distortion.
    """
    up = sorted(channel["on"] for channel in channels)[CELLS // 2]
    down = sorted(channel["off"] for channel in channels)[CELLS // 2]
    starts = (edges["rise_on"], edges["rise_off"])
    # a channel on the falling edge would switch again at the next one
    stops = (min(up + WINDOW_NS, edges["fall_off"]), min(down + WINDOW_NS, STOP_NS))
    # levels before and after each step, IOUTP and IOUTN
    levels = [[(waveform.mean(times, output, start - 1.0, start - 0.1), waveform.mean(times, output, stop - 0.5, stop))
               for start, stop in zip(starts, stops)]
              for output in outputs]
    swings = [levels[0][0][1] - levels[0][0][0], levels[1][0][0] - levels[1][0][1],
              levels[1][1][1] - levels[1][1][0], levels[0][1][0] - levels[0][1][1]]
    if not min(swings) > 0:
        raise BenchError("the drivers' array did not step from IOUTN to IOUTP and back")

    # pole from the rise of IOUTP, 10 % to 90 %
    low, high = levels[0][0][0] + 0.1 * swings[0], levels[0][0][0] + 0.9 * swings[0]
    ninety = [time for time, sense in crossings(times, outputs[0], high) if sense > 0 and starts[0] <= time < stops[0]]
    if not ninety:
        raise BenchError("IOUTP did not reach 90 % of the step")
    ten = [time for time, sense in crossings(times, outputs[0], low) if sense > 0 and starts[0] <= time < ninety[0]]
    if not ten:
        raise BenchError("IOUTP did not pass 10 % of the step")
    pole_ns = (ninety[0] - ten[-1]) / math.log(9)

    # missed charge against an ideal step, in pC
    def missed(side, step, instant):
        output, (before, after) = outputs[side], levels[side][step]
        return integral(times, [value - before for value in output], starts[step], instant) + \
            integral(times, [value - after for value in output], instant, stops[step])

    on_charges = [-missed(0, 0, up) - swings[0] * pole_ns, -missed(1, 1, down) - swings[2] * pole_ns]
    off_charges = [missed(1, 0, up) - swings[1] * pole_ns, missed(0, 1, down) - swings[3] * pole_ns]
    return {"pole_ns": pole_ns, "glitch_on_pc": sum(on_charges) / 2, "glitch_off_pc": sum(off_charges) / 2,
            "full_scale_ma": swings[0]}


def parameters(folder, range_ma, vdd, vddd, full_scale_trim):
    """Model parameters of this corner and sample, and the transistor sweep"""
    sweep = linearity.read_sweep(folder / "sweep.dat")
    scale, alone = read_table(folder / "alone.dat", 2)
    ioutp = [at_whole(scale, alone[0], point) for point in range(CELLS + 2)]
    cells = [(ioutp[cell + 1] - ioutp[0]) * 1e3 for cell in range(CELLS)]
    if min(cells) <= 0:
        raise BenchError("a cell alone gave no current on IOUTP")
    voltage, output = read_table(folder / "output.dat", 1)
    if len(voltage) < 2:
        raise BenchError(f"{folder / 'output.dat'}: fewer than two output voltages")
    conductance_ms = -(output[0][-1] - output[0][0]) / (voltage[-1] - voltage[0]) * 1e3
    full_scale = sweep[0][-1]
    fs_error_pct = (full_scale / (range_ma * 1e-3) - 1) * 100
    trim_step_pct = (full_scale_trim["full_scale_trim_31"] - full_scale_trim["full_scale_trim_0"]) / full_scale / 31 * 100

    times, values = read_table(folder / "transient.dat", len(PROBES))
    times = [time * 1e9 for time in times]
    columns = dict(zip(PROBES, values))
    edges = clock_edges(times, columns["v(dclk)"], vddd)
    channels = channel_delays(times, columns, edges, vdd)
    outputs = [[value * 1e3 for value in columns[name]] for name in ("i(vsensestepp)", "i(vsensestepn)")]
    step = step_response(times, outputs, edges, channels)

    widths = sum(SWITCH_UM)
    rows = [("fs_error_pct", 0, fs_error_pct), ("trim_step_pct", 0, trim_step_pct), ("conductance_ms", 0, conductance_ms),
            ("pole_ns", 0, step["pole_ns"]), ("glitch_ns", 0, step["pole_ns"]),
            ("glitch_on_pc", 0, step["glitch_on_pc"]), ("glitch_off_pc", 0, step["glitch_off_pc"])]
    for cell in range(CELLS):
        channel = channels[cell]
        rows += [("cell_ma", cell, cells[cell]), ("delay_on_ns", cell, channel["delay_on"]), ("delay_off_ns", cell, channel["delay_off"]),
                 ("falling_phase", cell, channel["phase"]), ("glitch_share", cell, SWITCH_UM[cell] / widths)]
    unit_sweep = (sweep[0][1] - sweep[0][0]) * 1e6
    return rows, sweep, {"unit_weight_sweep_ua": unit_sweep, "unit_weight_alone_ua": cells[UNARY] * 1e3,
                         "step_full_scale_ma": step["full_scale_ma"]}


def write_parameters(path, rows):
    path.write_text("".join(f"{name} {index} {value:.9g}\n" for name, index, value in rows))


# The model in Icarus

LEAD_CYCLES = 16
HOLD_CYCLES = 4


def testbench(range_ma):
    return f"""`timescale 1ps / 1fs
module model_bench;
  localparam real PERIOD_PS = {PERIOD_NS * 1000:g};
  localparam int POINTS = {spectrum.POINTS};
  localparam int LEAD = {LEAD_CYCLES};
  localparam int HOLD = {HOLD_CYCLES};
  logic [7:0] sine [POINTS];
  initial $readmemh("sine_codes.txt", sine);

  logic clk = 1'b0, rst_n = 1'b0, range = 1'b{int(range_ma > 2)};
  logic [7:0] d = '0;
  logic [14:0] therm;
  logic [3:0] lsb;
  logic cal_out, cmp, trim_done;
  logic [4:0] trim;

  dac_logic logic_core (.clk, .rst_n, .d, .range, .cal(1'b0), .cmp, .trim_set(5'd0), .trim_load(1'b0),
                        .therm, .lsb, .cal_out, .trim, .trim_done);
  glassbias_model #(.PARAMETER_FILE("parameters.txt")) dac (.clk, .rst_n, .therm, .lsb, .cal(cal_out), .trim, .range, .cmp);

  always #(PERIOD_PS / 2) clk = !clk;

  // mean current of each side over the period that ends at this edge
  real last [2];
  real mean_ma [2];
  task automatic period_mean();
    dac.advance($realtime * 1.0e-3);
    for (int side = 0; side < 2; side++) begin
      mean_ma[side] = (dac.charge_pc[side] - last[side]) / (PERIOD_PS * 1.0e-3);
      last[side] = dac.charge_pc[side];
    end
  endtask

  integer static_file, record_file;
  initial begin
    static_file = $fopen("model_static.txt", "w");
    record_file = $fopen("model_record.txt", "w");
    last[0] = 0.0;
    last[1] = 0.0;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // each code held HOLD periods, the last one's mean kept
    for (int code = 0; code < 256; code++) begin
      @(negedge clk) d = 8'(code);
      repeat (HOLD) begin
        @(posedge clk);
        period_mean();
      end
      $fwrite(static_file, "%0d %.12e %.12e\\n", code, mean_ma[0], mean_ma[1]);
    end

    // coherent sine, run in for LEAD periods so the record is in its periodic state
    for (int index = -LEAD; index < POINTS; index++) begin
      @(negedge clk) d = sine[(index + POINTS) % POINTS];
      @(posedge clk);
      period_mean();
      if (index >= 0) $fwrite(record_file, "%0d %.12e %.12e\\n", index, mean_ma[0], mean_ma[1]);
    end
    $fclose(static_file);
    $fclose(record_file);
    $finish(0);
  end
endmodule
"""


def sine_codes():
    return [min(255, max(0, round(127.5 + 127.5 * math.sin(2 * math.pi * spectrum.CYCLES * index / spectrum.POINTS))))
            for index in range(spectrum.POINTS)]


def run_model(folder, range_ma):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    include = ROOT / "build/rtl"
    if not (include / "centroid.svh").is_file():
        raise BenchError(f"{include / 'centroid.svh'} is missing, make views builds it")
    (folder / "model_bench.sv").write_text(testbench(range_ma))
    (folder / "sine_codes.txt").write_text("".join(f"{code:02x}\n" for code in sine_codes()))
    sources = [folder / "model_bench.sv", ROOT / "rtl/dac_logic.sv", ROOT / "model/glassbias_model.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-I", str(include), "-o", str(folder / "model_bench.vvp"), *map(str, sources)],
                           capture_output=True, text=True)
    (folder / "model_build.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        raise BenchError(f"iverilog failed, see {folder / 'model_build.log'}")
    run = subprocess.run(["vvp", "-n", "model_bench.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "model_run.log").write_text(run.stdout + run.stderr)
    if run.returncode or run.stderr.strip() or "FATAL" in run.stdout.upper():
        raise BenchError(f"vvp failed, see {folder / 'model_run.log'}")


def read_static(path):
    """IOUTP and IOUTN of the model's static sweep, in mA"""
    if not Path(path).is_file():
        raise BenchError(f"{path}: no static sweep")
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) != linearity.CODES or any(len(line) != 3 or line[0] != str(code) for code, line in enumerate(lines)):
        raise BenchError(f"{path}: expected codes 0 to {linearity.CODES - 1} with two currents each")
    try:
        return [[float(line[1]) for line in lines], [float(line[2]) for line in lines]]
    except ValueError as error:
        raise BenchError(f"{path}: {error}")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    range_ma = float(environment("SIGNOFF_RANGE_MA"))
    vdd = float(environment("SIGNOFF_VDD"))
    vddd = float(environment("SIGNOFF_VDDD"))
    full_scale_trim = run_ngspice(folder, range_ma, vddd)
    try:
        rows, sweep, extra = parameters(folder, range_ma, vdd, vddd, full_scale_trim)
    except (linearity.SweepError, waveform.WaveformError) as error:
        raise BenchError(str(error))
    write_parameters(folder / "parameters.txt", rows)
    run_model(folder, range_ma)

    try:
        static = read_static(folder / "model_static.txt")
        model = linearity.figures(static)
        transistors = linearity.figures(sweep)
        records = spectrum.read_record(folder / "model_record.txt")
        lsb = (static[0][-1] - static[0][0]) / (linearity.CODES - 1)
        _, dynamic = spectrum.figures(records, spectrum.CYCLES, lsb)
    except (linearity.SweepError, spectrum.SpectrumError) as error:
        raise BenchError(str(error))

    print(f"sfdr_dbc = {dynamic['sfdr_dbc']:.3f}")
    print(f"sndr_db = {dynamic['sndr_db']:.3f}")
    print(f"thd_db = {dynamic['thd_db']:.3f}")
    print(f"enob = {dynamic['enob']:.3f}")
    print(f"inl_agreement_lsb = {abs(model['inl_lsb'] - transistors['inl_lsb']):.5f}")
    print(f"model_inl_lsb = {model['inl_lsb']:.4f}")
    print(f"model_dnl_lsb = {model['dnl_lsb']:.4f}")
    print(f"transistor_inl_lsb = {transistors['inl_lsb']:.4f}")
    print(f"transistor_dnl_lsb = {transistors['dnl_lsb']:.4f}")
    print(f"unit_weight_sweep_ua = {extra['unit_weight_sweep_ua']:.5f}")
    print(f"unit_weight_alone_ua = {extra['unit_weight_alone_ua']:.5f}")
    values = {name: value for name, index, value in rows if index == 0}
    print(f"pole_ns = {values['pole_ns']:.4f}")
    print(f"glitch_on_pc = {values['glitch_on_pc']:.4f}")
    print(f"glitch_off_pc = {values['glitch_off_pc']:.4f}")
    delays = [value for name, index, value in rows if name in ("delay_on_ns", "delay_off_ns")]
    print(f"delay_spread_ns = {max(delays) - min(delays):.4f}")
    print(f"falling_phase_channels = {sum(int(value) for name, index, value in rows if name == 'falling_phase')}")
    spent = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_minutes = {sum(usage.ru_utime + usage.ru_stime for usage in spent) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"model: {error}")
