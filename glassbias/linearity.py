"""Static linearity of the DAC from its output current at each code.

DNL and INL follow "Analog-to-Digital Converter Testing", section 1.1, read
for a converter from digital to analog: a step's deviation from one LSB, and a
code's distance from the line through the end points.
"""

import argparse
import sys

from glassbias import wrdata

CODES = 256


class SweepError(ValueError):
    pass


def read_sweep(path):
    """Codes and currents of an ngspice wrdata file, one row a code from 0 to 255.

    Each row is the sweep value followed by value pairs, so a row with two
    vectors reads 'code i1 code i2'. A sweep in fractions of a code has rows
    between the whole codes, and these are left out. Returns one list of
    currents a vector.
    """
    rows = wrdata.read_rows(path, SweepError, "sweep")
    width = len(rows[0]) if rows else 0
    whole = []
    for number, values in enumerate(rows, 1):
        if len(values) != width:
            raise SweepError(f"{path}: row {number} has {len(values)} columns, the first row {width}")
        if any(abs(values[column] - values[0]) > 1e-6 for column in range(2, width, 2)):
            raise SweepError(f"{path}: row {number} has unequal sweep values")
        if abs(values[0] - round(values[0])) <= 1e-6:
            code = len(whole)
            if abs(values[0] - code) > 1e-6:
                raise SweepError(f"{path}: row {number} is code {values[0]:g}, expected {code}")
            whole.append(values)
    if len(whole) != CODES:
        raise SweepError(f"{path}: {len(whole)} codes, expected {CODES}")
    return [[values[column] for values in whole] for column in range(1, width, 2)]


def dnl_inl(currents):
    """DNL of each step and endpoint INL of each code, in LSB, for a rising sweep."""
    if len(currents) != CODES:
        raise SweepError(f"{len(currents)} codes, expected {CODES}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise SweepError("full scale is not above code zero, so there is no LSB")
    dnl = [(currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, CODES)]
    inl = [(currents[code] - currents[0]) / lsb - code for code in range(CODES)]
    return dnl, inl


def worst(values):
    """Largest magnitude and its index."""
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return abs(values[index]), index


def figures(outputs):
    """Worst DNL and INL over the outputs, and whether every step of each rises.

    IOUTN falls with the code, so a falling sweep is turned over first.
    """
    result = {"dnl_lsb": 0.0, "inl_lsb": 0.0, "monotonic": 1}
    for currents in outputs:
        rising = currents if currents[-1] > currents[0] else [-current for current in currents]
        dnl, inl = dnl_inl(rising)
        result["dnl_lsb"] = max(result["dnl_lsb"], worst(dnl)[0])
        result["inl_lsb"] = max(result["inl_lsb"], worst(inl)[0])
        if any(rising[code] <= rising[code - 1] for code in range(1, CODES)):
            result["monotonic"] = 0
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL, endpoint INL and monotonicity of a 256-code sweep")
    parser.add_argument("sweep", help="wrdata file: code and current, one pair a DAC output")
    arguments = parser.parse_args(argv)
    try:
        result = figures(read_sweep(arguments.sweep))
    except SweepError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {result['dnl_lsb']:.4f}")
    print(f"inl_lsb = {result['inl_lsb']:.4f}")
    print(f"monotonic = {result['monotonic']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
