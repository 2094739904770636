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

from glassbias import centroid, linearity, spectrum, stimulus, waveform, wrdata  # noqa: E402

UNARY = 15
CELLS = 19
# channel order of switch_drivers and of the parameter file: unary 0 to 14, then b1 b2 b4 b8
UNITS = [16] * UNARY + [1, 2, 4, 8]
SWITCH_UM = [centroid.SWITCH_WIDTH_UM[name] for name in sorted(centroid.SWITCH_WIDTH_UM, key=centroid.channel)]
PERIOD_NS = 10.0
OUTPUT_STEP_V = 0.4
TRIM_CODES = (0, 31)
# RANGE[1:0] of each full scale in mA
RANGE_CODES = {1.0: 0, 2.0: 1, 4.0: 2}

# Transient schedule, in ns
# Reset is low at the start. The clock starts high, so a latch on either edge
# shows within two periods. The full-scale step up and back, which the model is
# fitted on, ends at FIT_STOP_NS. The major-carry steps follow, which it is
# only compared with.
RESET_NS = 1.5
CLOCK_FALLS = (3.0, 13.0, 23.0, 33.0, 43.0, 53.0)
CLOCK_RISES = (8.0, 18.0, 28.0, 38.0, 48.0)
EDGE_NS = 0.1
# data held 1 ns past the rising edge, the latches' hold with margin
DATA_NS = (2.0, 9.0, 19.0, 29.0, 39.0)
# codes of the rising edges, the full-scale step then the major carry and back
EDGE_CODES = (255, 0, 127, 128, 127)
CARRY_EDGES = (2, 3, 4)
# charge of a step is counted over this window after it, and never past the next clock edge
WINDOW_NS = 4.0
FIT_STOP_NS = 23.5
# the settling bench's sample of a code, this long before the next latching edge
SAMPLE_BEFORE_NS = stimulus.PERIOD_NS - (stimulus.sample_ns(0) - stimulus.latching_edge_ns(0))
STOP_NS = CLOCK_RISES[-1] + PERIOD_NS
# the model's glitch against the transistors' is judged within this share of the
# transistors' charge, or within the floor, whichever is larger
CHARGE_SHARE = 0.3
CHARGE_FLOOR_PC = 0.01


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


def core_instances():
    """The static sweep's instances, without its gate sources"""
    core = (ROOT / "benches/static_core.spice").read_text().replace("$ROOT", str(ROOT))
    kept = [line for line in core.splitlines() if not re.match(r"(?i)^\.include .*centroid\.spice", line)]
    if len(kept) != len(core.splitlines()) - 1:
        raise BenchError("benches/static_core.spice does not include the centroid gates once")
    return "\n".join(kept)


def static_core():
    return core_instances() + "\n" + gates()


def pwl(points):
    return " ".join(f"{time:g}n {level}" for time, level in points)


def clock_points():
    high = "{vddd}"
    points = [(0, high)]
    edges = sorted([(time, 0) for time in CLOCK_FALLS] + [(time, high) for time in CLOCK_RISES])
    for time, level in edges:
        points += [(time - EDGE_NS / 2, points[-1][1]), (time + EDGE_NS / 2, level)]
    return points


def centroid_ranks():
    """Step of the thermometer count at which each unary channel turns on"""
    try:
        return centroid.read(ROOT / "design/centroid.txt").ranks
    except centroid.CentroidError as error:
        raise BenchError(str(error))


def channel_bits(code, ranks):
    """Driver channels on at a code, in channel order"""
    return [int(code >> 4 > rank) for rank in ranks] + [(code >> bit) & 1 for bit in range(4)]


def data_points(cell, ranks):
    """Data of one channel, set 1 ns past each rising edge for the next"""
    high = "{vddd}"
    points, level = [(0, 0)], 0
    for change, code in zip(DATA_NS, EDGE_CODES):
        bit = channel_bits(code, ranks)[cell]
        if bit != level:
            points += [(change - EDGE_NS / 2, high if level else 0), (change + EDGE_NS / 2, high if bit else 0)]
            level = bit
    return points


def drivers():
    """switch_drivers on the array's gates, with its clock, reset and data through a logic pin's resistance"""
    inputs = " ".join(f"din{cell}" for cell in range(CELLS))
    swp = " ".join(f"swp{cell}" for cell in range(CELLS))
    swn = " ".join(f"swn{cell}" for cell in range(CELLS))
    ranks = centroid_ranks()
    lines = [
        "* Driver supplies up from the operating point, where reset holds code 0 as the static sweep",
        "* does. Drivers rising from 0 V at the start left the array's level at code 0 off its static",
        "* value by 0.1 LSB on the 4 mA range for the whole transient.",
        "VDVDDA dvdda 0 {vdd}",
        "VDVDDD dvddd 0 {vddd}",
        "* Clock through a driver's resistance, reset released before the first edge",
        f"VDCLK dclk_source 0 DC {{vddd}} PWL({pwl(clock_points())})",
        "RDCLK dclk_source dclk 50",
        f"VDRST drst_source 0 DC 0 PWL(0 0 {RESET_NS:g}n 0 {RESET_NS + EDGE_NS:g}n {{vddd}})",
        "RDRST drst_source drst_n 100",
        "RDCAL dcal 0 2k",
        "* Data with 100 ps edges through a standard cell's 2 kohm, full scale and back, then 127 128 127",
    ]
    for cell in range(CELLS):
        lines.append(f"VDDATA{cell} ddata{cell}_source 0 DC 0 PWL({pwl(data_points(cell, ranks))})")
        lines.append(f"RDDATA{cell} ddata{cell}_source din{cell} 2k")
    lines.append("* The array's CAL switches stay off from VSWC, so the drivers' dswc is unloaded.")
    lines.append(f"XDRIVERS dvdda dvddd 0 dclk drst_n dcal {inputs}\n+ {swp}\n+ {swn} dswc switch_drivers")
    return "\n".join(lines)


PROBES = ["v(dclk)", "i(vsensep)", "i(vsensen)"] + \
    [f"v(sw{side}{cell})" for cell in range(CELLS) for side in "pn"]


def static_control(vddd):
    trim = []
    for code in TRIM_CODES:
        for bit in range(5):
            trim.append(f"alter VTRIM{bit} dc = {vddd * ((code >> bit) & 1):g}")
        trim += ["op", "let full_scale = i(vsensep)", f"echo full_scale_trim_{code} = $&full_scale"]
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
rusage cputime
"""


def static_deck(range_ma, vddd):
    return f"""model bench, static sweeps
.include {environment('SIGNOFF_HEADER')}
.param range_ma={range_ma}
.include {environment('SIGNOFF_NETLIST')}
{static_core()}
.include {ROOT / 'benches/output_loads.spice'}
VCODE code 0 0
VALONE alone 0 0

* rshunt as in the linearity deck. Without it every operating point at tt fell
* back to a transient with the reference blocks extracted, 4 minutes a run.
.option klu rshunt=1e12
.control
{static_control(vddd)}
.endc
.end
"""


def transient_deck(range_ma):
    """The static deck's instances in the same order, with the drivers on the array's gates in place
    of the gate sources

    The carry levels are held to the cell weights of the static deck, so the
    transient runs on the same array with the same mismatch. The instances
    come in the same order under the same seed, and draw the same. A second
    array in one deck would draw its own, and its levels would differ from the
    model's by about the INL at code 127, which reached 0.17 LSB at tt.
    """
    return f"""model bench, transient
.include {environment('SIGNOFF_HEADER')}
.param range_ma={range_ma}
.include {environment('SIGNOFF_NETLIST')}
{core_instances()}
.include {ROOT / 'benches/output_loads.spice'}

{drivers()}

* rshunt as in the clocked decks. Without it the operating point failed at
* tt on the 1 mA range, sample 2, with a driver channel clocked on the other edge.
.option klu rshunt=1e12
.control
* full-scale step of the array, a rise and fall of every driver, and the major carry
option reltol=3e-4 abstol=1e-12 vntol=1e-6
save {' '.join(PROBES)}
tran 0.1n {STOP_NS:g}n 0 0.2n
wrdata transient.dat {' '.join(PROBES)}
rusage cputime
.endc
.end
"""


def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text()
    if run.returncode or re.search(r"(?mi)^(error|.*simulation interrupted|dc solution failed|.*timestep too small)", log):
        raise BenchError(f"ngspice failed, see {folder / f'{name}.log'}")
    return log


def run_ngspice(folder, range_ma, vddd):
    text = ngspice(folder, "model", static_deck(range_ma, vddd))
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(full_scale_trim_\d+) = (\S+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [f"full_scale_trim_{code}" for code in TRIM_CODES if f"full_scale_trim_{code}" not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    ngspice(folder, "model_transient", transient_deck(range_ma))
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


def channel_delays(times, columns, edges, vdd, levels=None):
    """Latching phase, the switching times onto IOUTP and back, and the delays from the latching edge

    Without levels a channel switches at the midpoint of its two gates'
    crossings of half VDDA. With levels, the pair that conduction_levels
    gives, it switches where its IOUTP gate falls past the first and rises
    past the second, the levels at which the switch takes and drops its
    cell's current.

    A channel whose latch takes the data on the falling clock edge switches
    half a period before the others, and the model latches it so.
    """
    result = []
    for cell in range(CELLS):
        swp = columns[f"v(swp{cell})"]
        if levels is None:
            # onto IOUTP the p gate falls and the n gate rises
            swn = columns[f"v(swn{cell})"]
            on = switching_times(times, swn, swp, vdd / 2, DATA_NS[0], edges["fall_off"])
            off = switching_times(times, swp, swn, vdd / 2, DATA_NS[1], FIT_STOP_NS)
        else:
            on = crossing(times, swp, levels[0], -1, DATA_NS[0], edges["fall_off"])
            off = crossing(times, swp, levels[1], 1, DATA_NS[1], FIT_STOP_NS)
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


def conduction_levels(times, columns, ioutp, edges, vdd, pole_ns):
    """IOUTP gate levels at which the switches take and drop their current, from the full-scale step

    The turning-on gate falls slowly through its 3 kohm pull-down and the
    switch conducts only near its end, while the turning-off gate rises fast
    and cuts the current early. Switching at half VDDA put the major carry's
    cells in the wrong order. Each level is the one at which the channels'
    median crossing lies one pole's half-rise before IOUTP passes the middle
    of the full-scale step, found by bisection.
    """
    levels = []
    # the gates are searched over channel_delays' windows, which hold a channel on the falling edge too
    for direction, data, start, stop in ((-1, DATA_NS[0], edges["rise_on"], edges["fall_off"]),
                                         (1, DATA_NS[1], edges["rise_off"], FIT_STOP_NS)):
        before, after = waveform.at(times, ioutp, start - 0.1), waveform.at(times, ioutp, stop - 0.1)
        middle = crossing(times, ioutp, (before + after) / 2, -direction, start, stop)
        if middle is None:
            raise BenchError("IOUTP did not pass the middle of the full-scale step")
        target = middle - pole_ns * math.log(2)
        first = next(index for index, time in enumerate(times) if time >= data)
        last = next((index for index, time in enumerate(times) if time > stop), len(times))
        window = times[first:last]
        gates = [columns[f"v(swp{cell})"][first:last] for cell in range(CELLS)]

        def median(level):
            found = [crossing(window, gate, level, direction, data, stop) for gate in gates]
            if None in found:
                return None
            return sorted(found)[CELLS // 2]

        # a falling gate passes a lower level later, a rising one earlier
        low, high = 0.02 * vdd, 0.98 * vdd
        for _ in range(30):
            level = (low + high) / 2
            time = median(level)
            if time is None:
                raise BenchError(f"a driver channel did not pass {level:.3f} V on the full-scale step")
            if (time > target) == (direction < 0):
                low = level
            else:
                high = level
        levels.append((low + high) / 2)
    return levels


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
    stops = (min(up + WINDOW_NS, edges["fall_off"]), min(down + WINDOW_NS, FIT_STOP_NS))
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


def carry_edges(times, clock, vddd):
    """Rising crossings of the drivers' clock that latch 127, 128 and 127"""
    edges = []
    for index in CARRY_EDGES:
        edge = crossing(times, clock, vddd / 2, 1, CLOCK_RISES[index] - 1, CLOCK_RISES[index] + 1)
        if edge is None:
            raise BenchError(f"the drivers' clock did not rise near {CLOCK_RISES[index]:g} ns")
        edges.append(edge)
    return edges


def carry_steps(times, ioutp, edges):
    """Settled level and glitch charge of IOUTP after each major-carry step, in mA and pC

    edges are the latching edges of 127, 128 and 127, a period apart. As the
    settling bench takes them, a code's settled level is its sample
    SAMPLE_BEFORE_NS before the next latching edge. A step's charge is the
    excursion against its direction, taken from the level before it, between
    its latching edge and that sample.
    """
    samples = [edge + PERIOD_NS - SAMPLE_BEFORE_NS for edge in edges]
    try:
        levels = [waveform.at(times, ioutp, sample) for sample in samples]
        steps = []
        for step in (1, 2):
            before, after = levels[step - 1], levels[step]
            direction = 1.0 if after > before else -1.0
            against = [direction * (before - value) for value in ioutp]
            steps.append({"level_ma": after, "charge_pc": waveform.reversed_charge(times, against, edges[step], samples[step])})
    except waveform.WaveformError as error:
        raise BenchError(f"major carry: {error}")
    return steps


def carry_comparison(transistor, model, lsb_ma):
    """Worst settled-level difference in LSB, and worst charge difference over its allowance"""
    if len(transistor) != len(model):
        raise BenchError("the model and the transistors ran unequal carry steps")
    level = max(abs(ours["level_ma"] - theirs["level_ma"]) for ours, theirs in zip(model, transistor)) / lsb_ma
    charge = max(abs(ours["charge_pc"] - theirs["charge_pc"]) / max(CHARGE_SHARE * abs(theirs["charge_pc"]), CHARGE_FLOOR_PC)
                 for ours, theirs in zip(model, transistor))
    return level, charge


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
    outputs = [[value * 1e3 for value in columns[name]] for name in ("i(vsensep)", "i(vsensen)")]
    # the pole from a first fit, then the switching at the levels where the switches conduct
    pole_ns = step_response(times, outputs, edges, channel_delays(times, columns, edges, vdd))["pole_ns"]
    levels = conduction_levels(times, columns, outputs[0], edges, vdd, pole_ns)
    channels = channel_delays(times, columns, edges, vdd, levels)
    step = step_response(times, outputs, edges, channels)
    carry = carry_steps(times, outputs[0], carry_edges(times, columns["v(dclk)"], vddd))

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
                         "step_full_scale_ma": step["full_scale_ma"], "carry": carry, "levels": levels}


def write_parameters(path, rows):
    path.write_text("".join(f"{name} {index} {value:.9g}\n" for name, index, value in rows))


# The model in Icarus

LEAD_CYCLES = 16
HOLD_CYCLES = 4
# zeros before the major carry, and the sampling of its waveform
CARRY_LEAD_CYCLES = 4
CARRY_SAMPLE_PS = 1


def testbench(range_ma):
    return f"""`timescale 1ps / 1fs
module model_bench;
  localparam real PERIOD_PS = {PERIOD_NS * 1000:g};
  localparam int POINTS = {spectrum.POINTS};
  localparam int LEAD = {LEAD_CYCLES};
  localparam int HOLD = {HOLD_CYCLES};
  localparam int CARRY_LEAD = {CARRY_LEAD_CYCLES};
  localparam real SAMPLE_PS = {CARRY_SAMPLE_PS};
  localparam int SAMPLES = {round(len(CARRY_EDGES) * PERIOD_NS * 1000 / CARRY_SAMPLE_PS)};
  logic [7:0] sine [POINTS];
  logic [7:0] two_tone [POINTS];
  initial $readmemh("sine_codes.txt", sine);
  initial $readmemh("two_tone_codes.txt", two_tone);

  logic clk = 1'b0, rst_n = 1'b0;
  logic [1:0] range = 2'd{RANGE_CODES[range_ma]};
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

  // IOUTP and IOUTN from the latching edge of the first code for SAMPLES steps, time in ns from that edge
  event carry_start;
  logic carry_done = 1'b0;
  integer carry_file;
  initial begin
    real edge_ps;
    @(carry_start);
    edge_ps = $realtime + PERIOD_PS;
    #(PERIOD_PS);
    for (int index = 0; index <= SAMPLES; index++) begin
      dac.advance($realtime * 1.0e-3);
      dac.publish();
      $fwrite(carry_file, "%.4f %.12e %.12e\\n", ($realtime - edge_ps) * 1.0e-3, dac.ioutp_ma, dac.ioutn_ma);
      #(SAMPLE_PS);
    end
    carry_done = 1'b1;
  end

  integer static_file, record_file, two_tone_file;
  initial begin
    static_file = $fopen("model_static.txt", "w");
    record_file = $fopen("model_record.txt", "w");
    two_tone_file = $fopen("model_two_tone.txt", "w");
    carry_file = $fopen("model_carry.txt", "w");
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

    // two tones, run in the same way
    for (int index = -LEAD; index < POINTS; index++) begin
      @(negedge clk) d = two_tone[(index + POINTS) % POINTS];
      @(posedge clk);
      period_mean();
      if (index >= 0) $fwrite(two_tone_file, "%0d %.12e %.12e\\n", index, mean_ma[0], mean_ma[1]);
    end

    // zeros, then the major carry {' '.join(str(EDGE_CODES[index]) for index in CARRY_EDGES)} as on the transistors
    for (int index = 0; index < CARRY_LEAD; index++) begin
      @(negedge clk) d = 8'd0;
      @(posedge clk);
    end
{carry_lines()}
    wait (carry_done);
    $fclose(static_file);
    $fclose(record_file);
    $fclose(two_tone_file);
    $fclose(carry_file);
    $finish(0);
  end
endmodule
"""


def carry_lines():
    """Testbench lines of the major-carry codes, the first registered as the sampling starts"""
    lines = []
    for order, index in enumerate(CARRY_EDGES):
        lines += [f"    @(negedge clk) d = 8'd{EDGE_CODES[index]};", "    @(posedge clk);"]
        if order == 0:
            lines.append("    // dac_logic has taken the first code, the drivers' latches take it a period later")
            lines.append("    -> carry_start;")
    return "\n".join(lines)


def two_tone_codes():
    """Tones of 121 and 133 cycles whose sum spans full scale"""
    first, second = spectrum.TONES
    return [round(127.5 + 63.75 * (math.sin(2 * math.pi * first * index / spectrum.POINTS) +
                                   math.sin(2 * math.pi * second * index / spectrum.POINTS)))
            for index in range(spectrum.POINTS)]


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
    codes = two_tone_codes()
    if min(codes) < 0 or max(codes) > 255:
        raise BenchError("the two-tone codes leave 0 to 255")
    (folder / "two_tone_codes.txt").write_text("".join(f"{code:02x}\n" for code in codes))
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


def read_carry(path):
    """Time in ns from the first latching edge and IOUTP in mA of the model's major carry"""
    if not Path(path).is_file():
        raise BenchError(f"{path}: no carry waveform")
    times, ioutp = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {error}")
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: expected a time and two finite currents")
        if times and values[0] <= times[-1]:
            raise BenchError(f"{path}:{number}: time does not rise")
        times.append(values[0])
        ioutp.append(values[1])
    stop = len(CARRY_EDGES) * PERIOD_NS
    if not times or times[0] > 0 or times[-1] < stop - SAMPLE_BEFORE_NS:
        raise BenchError(f"{path}: the waveform does not span 0 to {stop - SAMPLE_BEFORE_NS:g} ns")
    return times, ioutp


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
        _, imd3 = spectrum.two_tone_figures(spectrum.read_record(folder / "model_two_tone.txt"))
    except (linearity.SweepError, spectrum.SpectrumError) as error:
        raise BenchError(str(error))
    times, ioutp = read_carry(folder / "model_carry.txt")
    model_carry = carry_steps(times, ioutp, [index * PERIOD_NS for index in range(len(CARRY_EDGES))])
    transistor_lsb = (sweep[0][-1] - sweep[0][0]) / (linearity.CODES - 1) * 1e3
    carry_level, carry_charge = carry_comparison(extra["carry"], model_carry, transistor_lsb)

    print(f"sfdr_dbc = {dynamic['sfdr_dbc']:.3f}")
    print(f"sndr_db = {dynamic['sndr_db']:.3f}")
    print(f"thd_db = {dynamic['thd_db']:.3f}")
    print(f"enob = {dynamic['enob']:.3f}")
    print(f"imd3_dbc = {imd3:.3f}")
    print(f"carry_level_error_lsb = {carry_level:.4f}")
    print(f"carry_charge_error_share = {carry_charge:.3f}")
    for name, steps in (("transistor", extra["carry"]), ("model", model_carry)):
        for direction, step in zip(("up", "down"), steps):
            print(f"{name}_carry_{direction}_charge_pc = {step['charge_pc']:.5f}")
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
    print(f"conduction_on_v = {extra['levels'][0]:.3f}")
    print(f"conduction_off_v = {extra['levels'][1]:.3f}")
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
