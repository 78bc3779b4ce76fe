import numpy as np

from .compression import _ladder, gain_at_drive


def _curve(pin_dbm, pout_dbm, *others):
    """A drive curve in rising drive order, with any further columns sorted alike."""
    pin = np.asarray(pin_dbm, dtype=float)
    columns = [np.asarray(other, dtype=float) for other in others]
    for column in columns:
        if column.shape != pin.shape or not np.all(np.isfinite(column)):
            raise ValueError("every column of a curve must be finite and as long as its drive")
    order = np.argsort(pin, kind="stable")
    pin, pout = _ladder(pin, pout_dbm)
    return (pin, pout, *(column[order] for column in columns))


def _crossing(y, level):
    """First index i with y rising through level from y[i - 1] to y[i], and the fraction there."""
    for index in range(1, y.size):
        if y[index - 1] < level <= y[index]:
            return index, (level - y[index - 1]) / (y[index] - y[index - 1])
    return None, None


def small_signal_gain(pin_dbm, pout_dbm):
    """Gain at the curve's lowest drive, which the curve takes as its small signal."""
    pin, pout = _curve(pin_dbm, pout_dbm)
    return float(pout[0] - pin[0])


def gain_flatness(pin_dbm, pout_dbm):
    """Output power and gain less small-signal gain at each point, in rising drive order."""
    pin, pout = _curve(pin_dbm, pout_dbm)
    gain = pout - pin
    return pout, gain - gain[0]


def deviation_at_output(pin_dbm, pout_dbm, level_dbm):
    """Gain less small-signal gain where the output first reaches level_dbm.

    The point is placed by linear interpolation in drive between the two points around the
    first crossing, so a curve that saturates or folds back past it is still read where the
    output first gets there.
    """
    pin, pout = _curve(pin_dbm, pout_dbm)
    if not np.isfinite(level_dbm):
        raise ValueError(f"output level must be finite, got {level_dbm}")
    if pout[0] >= level_dbm:
        raise ValueError(f"the curve starts at {pout[0]:.2f} dBm, above {level_dbm:+g} dBm")
    index, fraction = _crossing(pout, level_dbm)
    if index is None:
        raise ValueError(f"the curve never reaches {level_dbm:+g} dBm "
                         f"(highest {pout.max():.2f} dBm)")
    gain = pout - pin
    at = gain[index - 1] + fraction * (gain[index] - gain[index - 1])
    return float(at - gain[0])


def one_db_compression(pin_dbm, pout_dbm):
    """Drive and output where the gain first falls 1 dB below small signal.

    Expansion before it does not count, since the gain must fall through the mark from above.
    """
    pin, pout = _curve(pin_dbm, pout_dbm)
    loss = (pout[0] - pin[0]) - (pout - pin)
    index, fraction = _crossing(loss, 1.0)
    if index is None:
        raise ValueError(f"the gain never falls 1 dB below small signal (at most "
                         f"{loss.max():.3f} dB, up to {pin[-1]:.2f} dBm of drive)")
    drive = pin[index - 1] + fraction * (pin[index] - pin[index - 1])
    return float(drive), float(drive + pout[0] - pin[0] - 1.0)


def saturated_output(pin_dbm, pout_dbm, over_db=2.0, rise_db=0.01):
    """Highest output of a curve that has run into saturation.

    The output may rise by at most rise_db over the last over_db of drive. A curve that is still
    climbing at its end has not shown its saturation, and fails.
    """
    pin, pout = _curve(pin_dbm, pout_dbm)
    if pin[-1] - pin[0] < over_db:
        raise ValueError(f"the curve spans less than {over_db} dB of drive")
    end = float(np.interp(pin[-1] - over_db, pin, pout))
    if pout[-1] - end > rise_db:
        raise ValueError(f"the output still rises {pout[-1] - end:.3f} dB over the last "
                         f"{over_db} dB of drive, so the curve stops short of saturation")
    return float(pout.max())


def power_added_efficiency(pin_dbm, pout_dbm, supply_mw):
    """Power-added efficiency in percent, (Pout - Pin) / Pdc, with Pin the available power."""
    supply = np.asarray(supply_mw, dtype=float)
    if not np.all(np.isfinite(supply)) or np.any(supply <= 0):
        raise ValueError(f"supply power must be finite and positive, got {supply_mw}")
    levels = np.asarray([pin_dbm, pout_dbm], dtype=float)
    if not np.all(np.isfinite(levels)):
        raise ValueError("a drive or output level is not finite")
    added = 10.0 ** (levels[1] / 10.0) - 10.0 ** (levels[0] / 10.0)
    result = 100.0 * added / supply
    return float(result) if np.ndim(result) == 0 else result


def efficiency_at_compression(pin_dbm, pout_dbm, supply_mw):
    """Power-added efficiency at the 1 dB compression point, supply interpolated in drive."""
    pin, pout, supply = _curve(pin_dbm, pout_dbm, supply_mw)
    drive, output = one_db_compression(pin, pout)
    return power_added_efficiency(drive, output, float(np.interp(drive, pin, supply)))


def am_pm(pin_dbm, pout_dbm, phase_deg, level_dbm=6.0):
    """Largest phase change from small signal up to where the output first reaches level_dbm.

    Phase differences are taken on the circle, so a wrap through +-180 degrees is no change.
    """
    pin, pout, phase = _curve(pin_dbm, pout_dbm, phase_deg)
    if pout[0] >= level_dbm:
        raise ValueError(f"the curve starts at {pout[0]:.2f} dBm, above {level_dbm:+g} dBm")
    index, fraction = _crossing(pout, level_dbm)
    if index is None:
        raise ValueError(f"the curve never reaches {level_dbm:+g} dBm "
                         f"(highest {pout.max():.2f} dBm)")
    change = (phase - phase[0] + 180.0) % 360.0 - 180.0
    last = change[index - 1] + fraction * (change[index] - change[index - 1])
    return float(max(np.abs(change[:index]).max(), abs(last)))


def tone_flatness(tone_dbm, pout_tone_dbm, pout_below_dbm, step_db=6.02):
    """Gain at the tone less gain step_db below it, from the outputs at the two drives."""
    values = np.asarray([tone_dbm, pout_tone_dbm, pout_below_dbm, step_db], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"tone, outputs and step must be finite, got {values.tolist()}")
    return float((pout_tone_dbm - tone_dbm) - (pout_below_dbm - (tone_dbm - step_db)))


def curve_tone_flatness(pin_dbm, pout_dbm, tone_dbm, step_db=6.02):
    """Gain at the tone less gain step_db below it, both read off a curve in drive."""
    return (gain_at_drive(pin_dbm, pout_dbm, tone_dbm)
            - gain_at_drive(pin_dbm, pout_dbm, tone_dbm - step_db))


def worst(values):
    """The value of largest magnitude, sign kept. Empty or non-finite input fails."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"values must be a non-empty list of finite numbers, got {values}")
    return float(array[np.argmax(np.abs(array))])
