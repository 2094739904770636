"""Static sweep against the clocked DAC's settled currents.

The static sweep drives the switch gates from ideal levels, so switch_drivers
takes no part in it. This compares its current at each code with the clocked
DAC's current at the sampling instant of every checked cycle of the function
sequence, in LSB of the static full scale. Both runs must have simulated the
same subcircuits, read from the cells.spice that signoff writes beside each
data file.
"""

import argparse
import re
import sys
from pathlib import Path

from glassbias import linearity, stimulus, waveform

OUTPUTS = ("IOUTP", "IOUTN")
LIMIT_LSB = 0.1  # largest difference that lets the static sweep stand for the clocked DAC
CELLS = "cells.spice"
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b", re.IGNORECASE | re.MULTILINE | re.DOTALL)


class CheckError(ValueError):
    pass


def checked_cycles(codes):
    """Cycles that the function bench judges, the last idle one and the sequence."""
    cycles = stimulus.schedule(codes)
    return [(cycle, cycles[cycle]) for cycle in range(stimulus.FIRST_CYCLE - 1, len(cycles))]


def full_scale_check(name, span_a, full_scale_a):
    if abs(span_a / full_scale_a - 1) > waveform.FULL_SCALE_TOLERANCE:
        raise CheckError(f"{name} full scale is {span_a * 1e3:.4f} mA, not the {full_scale_a * 1e3:g} mA range")


def differences(static, times, clocked, codes, full_scale_a):
    """Clocked less static current of each checked cycle, in LSB, one list an output.

    Each entry is (difference, code, cycle). The LSB is that output's static
    full scale over 255.
    """
    if len(static) != len(OUTPUTS) or len(clocked) != len(OUTPUTS):
        raise CheckError(f"expected {len(OUTPUTS)} outputs, got {len(static)} static and {len(clocked)} clocked")
    checked = checked_cycles(codes)
    result = []
    for name, sweep, record in zip(OUTPUTS, static, clocked):
        span = abs(sweep[-1] - sweep[0])
        full_scale_check(f"static {name}", span, full_scale_a)
        lsb = span / 255
        samples = {cycle: waveform.at(times, record, stimulus.sample_ns(cycle) * 1e-9) for cycle, _ in checked}
        low = [samples[cycle] for cycle, code in checked if code == 0]
        high = [samples[cycle] for cycle, code in checked if code == 255]
        if not low or not high:
            raise CheckError("the sequence needs codes 0 and 255")
        full_scale_check(f"clocked {name}", abs(sum(high) / len(high) - sum(low) / len(low)), full_scale_a)
        result.append([((samples[cycle] - sweep[code]) / lsb, code, cycle) for cycle, code in checked])
    return result


def subcircuits(path):
    """Text of each subcircuit of a netlist, by name."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no netlist")
    found = {match.group(1).lower(): match.group(0) for match in SUBCIRCUIT.finditer(path.read_text())}
    if not found:
        raise CheckError(f"{path}: no subcircuit")
    return found


def same_cells(static_path, clocked_path):
    """Names of the static run's subcircuits, each found unchanged in the clocked run."""
    static, clocked = subcircuits(static_path), subcircuits(clocked_path)
    missing = sorted(set(static) - set(clocked))
    if missing:
        raise CheckError(f"{clocked_path} lacks {', '.join(missing)}")
    changed = sorted(name for name in static if static[name] != clocked[name])
    if changed:
        raise CheckError(f"the two runs simulated different {', '.join(changed)}")
    return sorted(static)


def worst(entries):
    """Entry of the largest magnitude of difference."""
    return max(entries, key=lambda entry: abs(entry[0]))


def compare(range_ma, sweep_path, waveform_path):
    """Worst entry of each output, then the worst of both."""
    same_cells(Path(sweep_path).parent / CELLS, Path(waveform_path).parent / CELLS)
    static = linearity.read_sweep(sweep_path)
    times, clocked = waveform.read_columns(waveform_path, len(OUTPUTS))
    per_output = differences(static, times, clocked, stimulus.function_codes(), range_ma * 1e-3)
    worsts = [worst(entries) for entries in per_output]
    return worsts + [worst(worsts)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Static sweep against the clocked function bench, range by range")
    parser.add_argument("--range", nargs=3, action="append", required=True, metavar=("RANGE_MA", "LINEARITY", "FUNCTION"),
                        help="range in mA, the linearity.dat and the function.dat of that range")
    parser.add_argument("--limit", type=float, default=LIMIT_LSB, help="largest difference that passes, in LSB")
    arguments = parser.parse_args(argv)
    rows = []
    try:
        for range_ma, sweep_path, waveform_path in arguments.range:
            try:
                full_scale_ma = float(range_ma)
            except ValueError:
                raise CheckError(f"range {range_ma!r} is not a number of mA")
            for name, (difference, code, cycle) in zip(OUTPUTS + ("both",), compare(full_scale_ma, sweep_path, waveform_path)):
                rows.append((f"{full_scale_ma:g} mA", name, difference, code, cycle))
    except (CheckError, linearity.SweepError, waveform.WaveformError) as error:
        print(f"static_check: {error}", file=sys.stderr)
        return 1
    print("| Range | Output | Clocked less static (LSB) | Code | Cycle |")
    print("|---|---|---|---|---|")
    for range_name, name, difference, code, cycle in rows:
        print(f"| {range_name} | {name} | {difference:+.4f} | {code} | {cycle} |")
    largest = max(abs(row[2]) for row in rows)
    print(f"worst_difference_lsb = {largest:.4f}")
    if largest > arguments.limit:
        print(f"static_check: {largest:.4f} LSB exceeds {arguments.limit:g} LSB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
