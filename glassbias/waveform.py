"""Figures of the clocked benches from their ngspice wrdata output."""

import argparse
import bisect
import os
import sys
from pathlib import Path

from glassbias import stimulus, wrdata

LSB_BAND = 0.5
FULL_SCALE_TOLERANCE = 0.10  # of the nominal range; beyond it the DAC is not converting


class WaveformError(ValueError):
    pass


def read_columns(path, count):
    """Time and count vectors of a wrdata file written as 'time v1 time v2 ...'."""
    times, columns = [], [[] for _ in range(count)]
    for number, values in enumerate(wrdata.read_rows(path, WaveformError, "waveform"), 1):
        if len(values) != 2 * count:
            raise WaveformError(f"{path}: row {number} has {len(values)} columns, expected {2 * count}")
        if times and values[0] <= times[-1]:
            raise WaveformError(f"{path}: row {number}: time does not rise")
        times.append(values[0])
        for column in range(count):
            columns[column].append(values[2 * column + 1])
    if len(times) < 2:
        raise WaveformError(f"{path}: no waveform rows")
    return times, columns


def at(times, values, time):
    """Linear interpolation at one time inside the record."""
    if not times[0] <= time <= times[-1]:
        raise WaveformError(f"{time * 1e9:.2f} ns lies outside the record, {times[0] * 1e9:.2f} to {times[-1] * 1e9:.2f} ns")
    index = min(max(bisect.bisect_left(times, time), 1), len(times) - 1)
    share = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def mean(times, values, start, stop):
    """Time average over a window, trapezoidal on the simulator's own steps."""
    points = [start] + [time for time in times if start < time < stop] + [stop]
    samples = [at(times, values, time) for time in points]
    area = sum((points[i + 1] - points[i]) * (samples[i + 1] + samples[i]) / 2 for i in range(len(points) - 1))
    return area / (stop - start)


def code_errors(times, outputs, codes, full_scale_a):
    """Cycles whose output misses its code by more than half an LSB, on either output.

    The idle cycles before the sequence are left out but for the last one.

    The line runs through the samples of codes 0 and 255. When that line's full
    scale is off the nominal by more than 10%, every cycle counts as an error.
    """
    cycles = stimulus.schedule(codes)
    checked = range(stimulus.FIRST_CYCLE - 1, len(cycles))
    cycles = [cycles[cycle] for cycle in checked]
    errors, worst = 0, 0.0
    for sign, output in zip((1, -1), outputs):
        samples = [sign * at(times, output, stimulus.sample_ns(cycle) * 1e-9) for cycle in checked]
        low = [value for value, code in zip(samples, cycles) if code == 0]
        high = [value for value, code in zip(samples, cycles) if code == 255]
        if not low or not high:
            raise WaveformError("the sequence needs codes 0 and 255 for its end points")
        zero, top = sum(low) / len(low), sum(high) / len(high)
        if abs(abs(top - zero) / full_scale_a - 1) > FULL_SCALE_TOLERANCE:
            return len(cycles) * 2, float("inf")
        lsb = (top - zero) / 255
        for value, code in zip(samples, cycles):
            error = abs((value - zero) / lsb - code)
            worst = max(worst, error)
            errors += error > LSB_BAND
    return errors, worst


def step_window(cycles, cycle):
    """From the latching edge of a step to the sample of the last cycle that holds its code, in seconds."""
    last = cycle
    while last + 1 < len(cycles) and cycles[last + 1] == cycles[cycle]:
        last += 1
    return stimulus.latching_edge_ns(cycle) * 1e-9, stimulus.sample_ns(last) * 1e-9


def settling_ns(times, outputs, codes):
    """Worst time from the latching edge to within half an LSB of the final value."""
    cycles = stimulus.schedule(codes)
    steps = [cycle for cycle in range(1, len(cycles)) if cycles[cycle] != cycles[cycle - 1]]
    if not steps:
        raise WaveformError("the sequence has no step")
    worst = 0.0
    for output in outputs:
        finals = {cycles[cycle]: at(times, output, stimulus.sample_ns(cycle) * 1e-9) for cycle in range(len(cycles))}
        lsb = abs(finals[255] - finals[0]) / 255
        for cycle in steps:
            edge, stop = step_window(cycles, cycle)
            final = at(times, output, stop)
            band = LSB_BAND * lsb
            outside = [index for index, time in enumerate(times) if edge <= time <= stop and abs(output[index] - final) > band]
            entry = edge
            if outside:
                # interpolate where the last excursion enters the band
                index = outside[-1]
                before, after = abs(output[index] - final), abs(output[index + 1] - final)
                share = (before - band) / (before - after) if before > after else 0.0
                entry = times[index] + share * (times[index + 1] - times[index])
            worst = max(worst, (entry - edge) * 1e9)
    return worst


def reversed_charge(times, values, start, stop):
    """Area of the positive part of a record between two times, on the simulator's own steps."""
    points = [start] + [time for time in times if start < time < stop] + [stop]
    samples = [at(times, values, time) for time in points]
    area = 0.0
    for index in range(len(points) - 1):
        width = points[index + 1] - points[index]
        first, second = samples[index], samples[index + 1]
        if first >= 0 and second >= 0:
            area += width * (first + second) / 2
        elif first > 0 or second > 0:
            # only the part above zero, a triangle up to the crossing
            high, low = max(first, second), min(first, second)
            area += width * high / (high - low) * high / 2
    return area


def glitch(times, outputs, codes):
    """Worst excursion against the direction of a full-scale step, on either output.

    Each output is taken against its settled value before the step, from the
    latching edge to the end of the step's last cycle. Returns the charge of
    that excursion in coulombs, its peak in amperes and a label of where the
    worst charge lies.
    """
    cycles = stimulus.schedule(codes)
    steps = [cycle for cycle in range(1, len(cycles)) if {cycles[cycle - 1], cycles[cycle]} == {0, 255}]
    if not steps:
        raise WaveformError("the sequence has no full-scale step")
    charge, peak, where = 0.0, 0.0, "neither output"
    for name, output in zip(("ioutp", "ioutn"), outputs):
        for cycle in steps:
            edge, stop = step_window(cycles, cycle)
            before = at(times, output, stimulus.sample_ns(cycle - 1) * 1e-9)
            direction = 1.0 if at(times, output, stop) > before else -1.0
            against = [direction * (before - value) for value in output]
            area = reversed_charge(times, against, edge, stop)
            top = max([0.0] + [value for time, value in zip(times, against) if edge <= time <= stop])
            if area > charge:
                charge, where = area, f"{name}, code {cycles[cycle - 1]} to {cycles[cycle]}"
            peak = max(peak, top)
    return charge, peak, where


def overshoot(times, outputs, codes):
    """Worst excursion past the final value of each full-scale step, in percent of full scale.

    Each output is taken against its value at the end of the step's last cycle,
    from the latching edge on, and full scale is that output's span between
    codes 0 and 255. Returns the worst over both outputs for the step up
    (code 0 to 255) and the step down.
    """
    cycles = stimulus.schedule(codes)
    worst = {}
    for output in outputs:
        finals = {cycles[cycle]: at(times, output, stimulus.sample_ns(cycle) * 1e-9) for cycle in range(len(cycles))}
        if 0 not in finals or 255 not in finals:
            raise WaveformError("the sequence has no full-scale step")
        full_scale = abs(finals[255] - finals[0])
        for cycle in range(1, len(cycles)):
            if {cycles[cycle - 1], cycles[cycle]} != {0, 255}:
                continue
            edge, stop = step_window(cycles, cycle)
            final = at(times, output, stop)
            direction = 1.0 if final > at(times, output, stimulus.sample_ns(cycle - 1) * 1e-9) else -1.0
            past = max([0.0] + [direction * (value - final) for time, value in zip(times, output) if edge <= time <= stop])
            step = "up" if cycles[cycle] == 255 else "down"
            worst[step] = max(worst.get(step, 0.0), past / full_scale * 100)
    if set(worst) != {"up", "down"}:
        raise WaveformError("the sequence needs a full-scale step up and one down")
    return worst["up"], worst["down"]


def power_mw(times, columns, vdd, vddd, codes):
    """Supply power less VDDA times the output current, over the cycles of the sequence."""
    supply_a, supply_d, output_p, output_n = columns
    stop = stimulus.sample_ns(len(stimulus.schedule(codes)) - 1) * 1e-9
    start = stop - len(codes) * stimulus.PERIOD_NS * 1e-9
    analog = -vdd * mean(times, supply_a, start, stop) - vdd * (mean(times, output_p, start, stop) + mean(times, output_n, start, stop))
    logic = -vddd * mean(times, supply_d, start, stop)
    return analog * 1e3, logic * 1e3


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise WaveformError(f"{name} is not set")
    return float(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a clocked glassbias bench")
    parser.add_argument("bench", choices=["function", "settling", "power"])
    parser.add_argument("waveform", help="wrdata file of the bench")
    parser.add_argument("--logic-power", help="file with the routed logic's power in mW, from the flow")
    arguments = parser.parse_args(argv)
    codes = stimulus.SEQUENCES[arguments.bench]()
    try:
        if arguments.bench == "function":
            times, outputs = read_columns(arguments.waveform, 2)
            errors, worst = code_errors(times, outputs, codes, environment("SIGNOFF_RANGE_MA") * 1e-3)
            print(f"code_errors = {errors}")
            print(f"worst_code_error_lsb = {worst:.3f}")
        elif arguments.bench == "settling":
            times, outputs = read_columns(arguments.waveform, 2)
            print(f"settle_ns = {settling_ns(times, outputs, codes):.3f}")
            charge, peak, where = glitch(times, outputs, codes)
            print(f"settling: largest glitch charge on {where}", file=sys.stderr)
            print(f"glitch_charge_pc = {charge * 1e12:.4f}")
            print(f"glitch_peak_ma = {peak * 1e3:.4f}")
            up, down = overshoot(times, outputs, codes)
            print(f"overshoot_up_pct = {up:.2f}")
            print(f"overshoot_down_pct = {down:.2f}")
        else:
            times, columns = read_columns(arguments.waveform, 4)
            analog, driver_logic = power_mw(times, columns, environment("SIGNOFF_VDD"), environment("SIGNOFF_VDDD"), codes)
            print(f"analog_power_mw = {analog:.4f}")
            print(f"vddd_latch_power_mw = {driver_logic:.4f}")
            logic = Path(arguments.logic_power) if arguments.logic_power else None
            if logic is None or not logic.is_file():
                # the RTL in d_cosim draws nothing from VDDD, so power_mw waits for the flow's figure
                print(f"power: no routed logic power ({logic}), so power_mw is not given", file=sys.stderr)
                return 0
            print(f"power_mw = {analog + driver_logic + float(logic.read_text().split()[0]):.4f}")
    except WaveformError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
