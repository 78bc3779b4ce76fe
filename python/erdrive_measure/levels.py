import numpy as np

from .fourier import waveform


def rising_crossing(t, v, level, after=0.0):
    """Time of the first rising crossing of v through level after a given time.

    The crossing is placed by linear interpolation between the two samples around it.
    """
    t, v = waveform(t, v)
    above = v >= level
    for index in range(1, t.size):
        if t[index] > after and above[index] and not above[index - 1]:
            fraction = (level - v[index - 1]) / (v[index] - v[index - 1])
            return float(t[index - 1] + fraction * (t[index] - t[index - 1]))
    raise ValueError(f"the signal never rises through {level} after {after}")


def code_from_levels(levels, vdd):
    """Unsigned integer read from pin voltages, least significant bit first.

    A pin within a quarter of vdd of the switching point is not a logic level and fails.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("levels must be a non-empty 1-D array of finite voltages")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, got {vdd}")
    code = 0
    for bit, level in enumerate(levels):
        if abs(level - vdd / 2) < 0.25 * vdd:
            raise ValueError(f"bit {bit} sits at {level:.3f} V, not a logic level")
        code |= int(level > vdd / 2) << bit
    return code


def settling_time(t, v, tolerance, quiet):
    """Time from which v stays within tolerance of its last value.

    v must have stayed within the tolerance for at least the last quiet seconds, or the
    signal is taken as still moving and the call fails.
    """
    t, v = waveform(t, v)
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase")
    if not (tolerance > 0 and quiet > 0):
        raise ValueError("tolerance and quiet must be positive")
    outside = np.nonzero(np.abs(v - v[-1]) > tolerance)[0]
    settled = t[0] if outside.size == 0 else t[outside[-1] + 1]
    if t[-1] - settled < quiet:
        raise ValueError(f"the signal still moves {(t[-1] - settled) * 1e9:.0f} ns "
                         "before the end")
    return float(settled)
