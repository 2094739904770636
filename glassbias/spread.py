"""Relative spread of currents written by ngspice's wrdata at one operating point."""

import argparse
import math
import sys

from glassbias import wrdata


def read_point(path):
    rows = wrdata.read_rows(path, ValueError, "operating point")
    if len(rows) != 1:
        raise ValueError(f"{path}: {len(rows)} rows, expected one operating point")
    values = rows[0][1::2]
    if len(values) < 2:
        raise ValueError(f"{path}: fewer than two currents")
    return values


def spread(values):
    """Mean and sample standard deviation over the mean, of magnitudes."""
    values = [abs(value) for value in values]
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return mean, math.sqrt(variance) / mean


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("point")
    arguments = parser.parse_args(argv)
    try:
        mean, relative = spread(read_point(arguments.point))
    except ValueError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print(f"unit_mean_ua = {mean * 1e6:.4f}")
    print(f"unit_sigma_pct = {relative * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
