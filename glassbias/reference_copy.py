"""Spread of the copy of IREF that feeds R_REF, over independent pairs of one run."""

import argparse
import math
import sys

from glassbias import spread

# a copy this far from IREF is off or broken, not mismatched
RATIO_LIMITS = (0.8, 1.2)
MINIMUM_PAIRS = 8


def figures(ratios):
    """Mean ratio to IREF and its sample standard deviation in percent."""
    if len(ratios) < MINIMUM_PAIRS:
        raise ValueError(f"{len(ratios)} pairs, at least {MINIMUM_PAIRS} needed for a spread")
    low, high = RATIO_LIMITS
    for pair, ratio in enumerate(ratios):
        if not low <= ratio <= high:
            raise ValueError(f"pair {pair}: copy ratio {ratio:g} lies outside {low} to {high}")
    mean = sum(ratios) / len(ratios)
    variance = sum((ratio - mean) ** 2 for ratio in ratios) / (len(ratios) - 1)
    return {
        "copy_pairs": len(ratios),
        "copy_mean_ratio": mean,
        "copy_sigma_pct": 100 * math.sqrt(variance),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("point", help="wrdata file of one operating point, one ratio a pair")
    arguments = parser.parse_args(argv)
    try:
        result = figures(spread.read_point(arguments.point))
    except ValueError as error:
        print(f"reference_copy: {error}", file=sys.stderr)
        return 1
    print(f"copy_pairs = {result['copy_pairs']}")
    print(f"copy_mean_ratio = {result['copy_mean_ratio']:.5f}")
    print(f"copy_sigma_pct = {result['copy_sigma_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
