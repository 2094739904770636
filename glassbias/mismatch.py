"""Mean, spread and worst of rows over the samples of a mismatch run, from the
spec/values.csv that signoff writes. DNL and INL unless other rows are named."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROWS = "dnl,inl"
SAMPLE = re.compile(r"\bsample (\d+)\b")


class ValuesError(ValueError):
    pass


def read_values(path):
    """Rows of values.csv as (row, where, value), values finite."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path}: no values file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValuesError(f"{path}: no row, where and value columns")
        entries = []
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValuesError(f"{path}:{number}: value {record['value']!r} is not a number")
            if not math.isfinite(value):
                raise ValuesError(f"{path}:{number}: value {value} is not finite")
            entries.append((record["row"], record["where"], value))
    return entries


def by_sample(entries, row, condition=""):
    """Values of one row keyed by sample number, at the places that hold condition; a sample met twice is an error."""
    values = {}
    for name, where, value in entries:
        if name != row or (condition and condition not in where.split()):
            continue
        match = SAMPLE.search(where)
        if not match:
            raise ValuesError(f"row {row} at '{where}' has no sample number")
        sample = int(match.group(1))
        if sample in values:
            raise ValuesError(f"row {row} has sample {sample} twice")
        values[sample] = value
    return values


def summary(values):
    """Mean, sample standard deviation, worst value and its sample."""
    if len(values) < 2:
        raise ValuesError(f"{len(values)} samples, at least two needed for a spread")
    numbers = list(values.values())
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((number - mean) ** 2 for number in numbers) / (len(numbers) - 1))
    worst = max(values, key=lambda sample: (abs(values[sample]), -sample))
    return mean, sigma, abs(values[worst]), worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--samples", type=int, required=True, help="samples the run was asked for")
    parser.add_argument("--rows", default=ROWS, help="rows to summarise, separated by commas")
    parser.add_argument("--at", default="", help="place of the rows, such as range_ma=4.0, where a run has several")
    parser.add_argument("--unit", default="lsb", help="unit of the rows, for the printed names")
    arguments = parser.parse_args(argv)
    try:
        entries = read_values(arguments.values)
        lines = []
        for row in arguments.rows.split(","):
            values = by_sample(entries, row, arguments.at)
            if sorted(values) != list(range(1, arguments.samples + 1)):
                raise ValuesError(f"row {row} has samples {sorted(values)}, expected 1 to {arguments.samples}")
            mean, sigma, worst, sample = summary(values)
            prefix = f"{row}_{arguments.at.replace('=', '_').replace('.', '_')}" if arguments.at else row
            lines += [
                f"{prefix}_mean_{arguments.unit} = {mean:.4f}",
                f"{prefix}_sigma_{arguments.unit} = {sigma:.4f}",
                f"{prefix}_worst_{arguments.unit} = {worst:.4f}",
                f"{prefix}_worst_sample = {sample}",
            ]
    except ValuesError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
