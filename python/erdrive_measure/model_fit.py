import math
import re
from pathlib import Path

import numpy as np

from .fourier import waveform

NAME = re.compile(r"^[a-z][a-z0-9_]*$")


def dac_weights(codes, currents):
    """Offset and the five binary weights that fit a DAC's output at each code, least squares.

    Every code must appear once, and at least six codes are needed for six unknowns.
    """
    codes = np.asarray(codes)
    currents = np.asarray(currents, dtype=float)
    if codes.ndim != 1 or codes.shape != currents.shape:
        raise ValueError("codes and currents must be 1-D of equal length")
    if codes.size < 6 or len(set(codes.tolist())) != codes.size:
        raise ValueError("at least six distinct codes are needed")
    if np.any((codes < 0) | (codes > 31)) or not np.all(np.isfinite(currents)):
        raise ValueError("a code lies outside 0 to 31 or a current is not finite")
    bits = ((codes[:, None] >> np.arange(5)[None, :]) & 1).astype(float)
    design = np.hstack([np.ones((codes.size, 1)), bits])
    solution, *_ = np.linalg.lstsq(design, currents, rcond=None)
    if np.linalg.matrix_rank(design) < 6:
        raise ValueError("the codes do not set every bit on its own")
    return float(solution[0]), [float(weight) for weight in solution[1:]]


def equivalent_time_constant(t, v, step_time, fraction=1e-3, quiet=5e-9):
    """Time constant of a first-order step that settles to within fraction of its size when v does.

    The final value is the mean of v over the last quiet seconds, and the step's size is v just
    before step_time less that final value.
    """
    t, v = waveform(t, v)
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase")
    if not (0 < fraction < 1) or not (t[0] < step_time < t[-1] - quiet):
        raise ValueError("fraction must lie in (0, 1) and the step inside the data before its end")
    tail = t >= t[-1] - quiet
    final = float(np.mean(v[tail]))
    before = float(np.interp(step_time, t, v))
    size = abs(before - final)
    if size == 0:
        raise ValueError("v does not step")
    after = t > step_time
    outside = np.nonzero(after & (np.abs(v - final) > fraction * size))[0]
    settled = step_time if outside.size == 0 else t[min(outside[-1] + 1, t.size - 1)]
    if settled >= t[-1] - quiet:
        raise ValueError("v has not settled before the end of the data")
    return (settled - step_time) / math.log(1.0 / fraction)


def write_parameters(path, entries, remarks=()):
    """Write the model's parameter file: one "name index value" line each, remarks first.

    entries is a list of (name, index, value).
    """
    lines = [f"# {remark}" for remark in remarks]
    for name, index, value in entries:
        if not NAME.match(name):
            raise ValueError(f"parameter name {name!r} is not a lower-case identifier")
        if int(index) != index or index < 0:
            raise ValueError(f"parameter {name} has index {index}, not a whole number")
        if not math.isfinite(value):
            raise ValueError(f"parameter {name}[{index}] is not finite")
        lines.append(f"{name} {int(index)} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The model's parameter file as a dict of name to {index: value}."""
    table = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            name, index, value = fields[0], int(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: not a 'name index value' line: {line}") from None
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: not a 'name index value' line: {line}")
        table.setdefault(name, {})[index] = value
    if not table:
        raise ValueError(f"{path}: no parameters")
    return table
