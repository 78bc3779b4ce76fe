import numpy as np

from .fourier import waveform


def _window(t, v, start, stop):
    t, v = waveform(t, v)
    if not stop > start:
        raise ValueError(f"window must end after it starts, got {start} to {stop}")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:.6g} s to {stop:.6g} s is not inside the data")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("the window holds fewer than two samples")
    return v[inside]


def peak_across(t, first, second, start, stop):
    """Highest magnitude of first - second over a window, such as the voltage across an oxide."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape:
        raise ValueError("the two waveforms differ in length")
    return float(np.max(np.abs(_window(t, first - second, start, stop))))


def swing_share(t, part, whole, start, stop):
    """Peak-to-peak swing of part as a share of the peak-to-peak swing of whole."""
    part_swing = np.ptp(_window(t, part, start, stop))
    whole_swing = np.ptp(_window(t, whole, start, stop))
    if whole_swing <= 0:
        raise ValueError("the whole waveform does not swing in the window")
    return float(part_swing / whole_swing)


def return_loss_db(source_phasor, pin_phasor, source_ohm):
    """Return loss of a port from the phasors of its source EMF and its pin voltage.

    The port is driven through source_ohm, so the port impedance is
    source_ohm * v_pin / (v_source - v_pin), and it is compared with source_ohm.
    """
    if not (np.isfinite(source_ohm) and source_ohm > 0):
        raise ValueError(f"source_ohm must be positive, got {source_ohm}")
    source, pin = complex(source_phasor), complex(pin_phasor)
    if not (np.isfinite(source) and np.isfinite(pin)) or source == pin or pin == 0:
        raise ValueError("the source and pin phasors give no port impedance")
    impedance = source_ohm * pin / (source - pin)
    reflection = abs((impedance - source_ohm) / (impedance + source_ohm))
    if reflection == 0:
        raise ValueError("the port is matched exactly, so the return loss is unbounded")
    return float(-20.0 * np.log10(reflection))
