import numpy as np


def waveform(t, v):
    """Time and value arrays of one transient, checked for shape and finite values."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be 1-D arrays of equal length, at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v holds a value that is not finite")
    return t, v


def fundamental(t, v, frequency, start, cycles, points_per_cycle=512):
    """Complex phasor (peak amplitude, cosine reference at t = 0) of v at frequency.

    Taken over exactly `cycles` whole periods from `start`, after linear
    resampling of the transient onto a uniform grid.
    """
    t, v = waveform(t, v)
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive, got {frequency}")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, got {cycles}")
    cycles = int(cycles)

    stop = start + cycles / frequency
    # allow for the rounding of a stop time that ngspice printed in 9 digits
    tolerance = 1e-9 / frequency
    if start < t[0] - tolerance or stop > t[-1] + tolerance:
        raise ValueError(
            f"window {start:.6g} s to {stop:.6g} s is not inside the data "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)")

    count = cycles * points_per_cycle
    grid = start + np.arange(count) / (points_per_cycle * frequency)
    samples = np.interp(grid, t, v)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))
