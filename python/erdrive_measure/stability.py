import numpy as np


def rollett(s11, s12, s21, s22):
    """Rollett factor K and |delta| at each frequency point, as two arrays.

    K is infinite where s12 * s21 is zero.
    """
    s = [np.atleast_1d(np.asarray(x, dtype=complex)) for x in (s11, s12, s21, s22)]
    if s[0].size == 0 or any(x.ndim != 1 or x.shape != s[0].shape for x in s):
        raise ValueError("s-parameters must be non-empty 1-D arrays of equal length")
    if not all(np.all(np.isfinite(x)) for x in s):
        raise ValueError("an s-parameter is not finite")
    s11, s12, s21, s22 = s

    delta = np.abs(s11 * s22 - s12 * s21)
    numerator = 1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2
    denominator = 2.0 * np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(denominator > 0, numerator / denominator, np.inf)
    return k, delta


def worst_stability(runs):
    """Lowest K and highest |delta| over every frequency of every run.

    runs is an iterable of (s11, s12, s21, s22) tuples, one per code or state.
    """
    runs = list(runs)
    if not runs:
        raise ValueError("no runs given")
    k_min = np.inf
    delta_max = -np.inf
    for run in runs:
        if len(run) != 4:
            raise ValueError("each run must be (s11, s12, s21, s22)")
        k, delta = rollett(*run)
        k_min = min(k_min, float(np.min(k)))
        delta_max = max(delta_max, float(np.max(delta)))
    return k_min, delta_max
