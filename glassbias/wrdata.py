"""Reader of ngspice wrdata files, shared by the measurement modules."""

import math
from pathlib import Path


def read_rows(path, error, what):
    """Rows of finite numbers, each a run of (scale, value) pairs.

    Blank lines and lines starting with # are left out. Anything else that is
    not such a row raises error.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no {what} file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise error(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
        if len(values) < 2 or len(values) % 2 or any(not math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: expected pairs of finite numbers, got {len(values)} values")
        rows.append(values)
    return rows
