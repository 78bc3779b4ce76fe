import math
from pathlib import Path

import numpy as np


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by vector name. A name given twice in a row
    holds a complex vector's real and imaginary columns and is returned complex.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error

    numbered = [(n, line.split()) for n, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise ValueError(f"{path}: empty file")

    header_line, names = numbered[0]
    if all(_is_number(name) for name in names):
        raise ValueError(f"{path}:{header_line}: no header line of vector names")

    columns = []
    for name in names:
        if columns and columns[-1][0] == name and columns[-1][1] == 1:
            columns[-1] = (name, 2)
        else:
            columns.append((name, 1))
    keys = [name for name, _ in columns]
    if len(set(keys)) != len(keys):
        raise ValueError(f"{path}:{header_line}: repeated vector name")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise ValueError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data rows")

    table = np.array(rows)
    result = {}
    index = 0
    for name, width in columns:
        if width == 2:
            result[name] = table[:, index] + 1j * table[:, index + 1]
        else:
            result[name] = table[:, index]
        index += width
    return result
