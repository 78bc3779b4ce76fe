import math

import numpy as np

from .fourier import waveform

# ngspice prints times in 9 digits, so an event this close to a segment's edge is that edge
EDGE_TOLERANCE = 1e-12


def carrier_window(begin, end, frequency, events=(), align="start"):
    """Start and period count of the whole carrier periods that a segment of a timeline holds.

    The segment runs from begin to end and holds floor((end - begin) * frequency) periods, placed
    at its start or at its end. It fails when an event of the timeline (a level step, a hold
    connecting, the end of the run) falls inside it, or when not one period fits.
    """
    if not all(math.isfinite(value) for value in (begin, end, frequency)):
        raise ValueError("the segment's edges and the frequency must be finite")
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, got {frequency}")
    if end <= begin:
        raise ValueError(f"the segment from {begin:.6g} s to {end:.6g} s is empty")
    if align not in ("start", "end"):
        raise ValueError(f"a window aligns to the segment's start or end, not {align!r}")
    crossed = sorted(event for event in events
                     if begin + EDGE_TOLERANCE < event < end - EDGE_TOLERANCE)
    if crossed:
        raise ValueError(f"the window from {begin * 1e9:.3f} to {end * 1e9:.3f} ns crosses the "
                         f"event at {crossed[0] * 1e9:.3f} ns")
    # a segment drawn as a whole number of periods must keep that number after rounding
    cycles = math.floor((end - begin) * frequency + 1e-9)
    if cycles < 1:
        raise ValueError(f"the segment from {begin * 1e9:.3f} to {end * 1e9:.3f} ns holds no whole "
                         f"period of {frequency / 1e6:.6g} MHz")
    start = begin if align == "start" else end - cycles / frequency
    return start, cycles


def window_mean(t, v, start, stop):
    """Mean of v from start to stop, by the trapezoid rule with both ends interpolated."""
    t, v = waveform(t, v)
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise ValueError(f"the window from {start:.6g} s to {stop:.6g} s is empty")
    tolerance = 1e-9 * (stop - start)
    if start < t[0] - tolerance or stop > t[-1] + tolerance:
        raise ValueError(f"the window from {start:.6g} s to {stop:.6g} s is not inside the data "
                         f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.trapezoid(values, times) / (stop - start))
