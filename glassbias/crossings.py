"""Table of each row's figure at each crossing and range, from the spec/values.csv
of a crossings run. A missing figure fails."""

import argparse
import sys

from glassbias.mismatch import ValuesError, read_values


def table(entries, corners):
    """Markdown table with a line a row and a column a crossing and range, and the cells missing."""
    rows = list(dict.fromkeys(name for name, _, _ in entries))
    ranges = sorted({where.split(" ", 1)[1] for _, where, _ in entries if " " in where})
    if not rows or not ranges:
        raise ValuesError("no figures")
    columns = [f"{corner} {where}" for corner in corners for where in ranges]
    values = {(name, where): value for name, where, value in entries}
    header = ["Row"] + [column.replace("range_ma=", "") + " mA" for column in columns]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    missing = []
    for name in rows:
        cells = [name]
        for column in columns:
            if (name, column) in values:
                cells.append(f"{values[name, column]:.4g}")
            else:
                cells.append("missing")
                missing.append(f"{name} at {column}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines), missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("corners", help="the crossings, with commas between them")
    arguments = parser.parse_args(argv)
    try:
        text, missing = table(read_values(arguments.values), arguments.corners.split(","))
    except ValuesError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(text)
    for item in missing:
        print(f"crossings: no figure for {item}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
