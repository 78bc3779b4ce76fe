import numpy as np

from .power import gain_at_output


def _ladder(pin_dbm, pout_dbm):
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.ndim != 1 or pin.shape != pout.shape or pin.size < 2:
        raise ValueError("pin_dbm and pout_dbm must be 1-D of equal length, at least 2 points")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise ValueError("a drive or output level is not finite")
    order = np.argsort(pin)
    pin, pout = pin[order], pout[order]
    if np.any(np.diff(pin) <= 0):
        raise ValueError("two points share one drive level")
    return pin, pout


def gain_at_drive(pin_dbm, pout_dbm, drive_dbm):
    """Gain at a drive level, linearly interpolated between the ladder's points.

    The drive must lie within the ladder.
    """
    pin, pout = _ladder(pin_dbm, pout_dbm)
    if not (np.isfinite(drive_dbm) and pin[0] <= drive_dbm <= pin[-1]):
        raise ValueError(f"drive {drive_dbm} dBm lies outside the ladder's {pin[0]:.2f} to "
                         f"{pin[-1]:.2f} dBm")
    return float(np.interp(drive_dbm, pin, pout - pin))


def compression(small_signal_db, pin_dbm, pout_dbm, levels_dbm=(6.0, 8.0), step_db=6.02):
    """Gain deviations and the calibration's own flatness from a drive ladder.

    small_signal_db is the ladder's small-signal gain, and pin_dbm and pout_dbm its
    large-signal points. Returns (figures, reasons). figures holds dev{level}_db, the gain
    at each output level less small_signal_db, and flat{first level}_db, the gain at the
    first level less the gain at step_db less drive. A figure that the ladder cannot give
    is None, and reasons says why.
    """
    if not np.isfinite(small_signal_db):
        raise ValueError(f"small-signal gain must be finite, got {small_signal_db}")
    pin, pout = _ladder(pin_dbm, pout_dbm)
    if np.any(np.diff(pout) <= 0):
        raise ValueError("the output does not rise with drive along the ladder")
    gain = pout - pin

    figures, reasons = {}, []
    for level in levels_dbm:
        name = f"dev{level:g}_db"
        if pout[-1] < level:
            figures[name] = None
            reasons.append(f"the ladder never reaches {level:+g} dBm (highest {pout[-1]:.2f} dBm)")
        elif pout[0] > level:
            figures[name] = None
            reasons.append(f"the ladder starts above {level:+g} dBm (lowest {pout[0]:.2f} dBm)")
        else:
            figures[name] = gain_at_output(pout, gain, level) - small_signal_db

    first = levels_dbm[0]
    name = f"flat{first:g}_db"
    figures[name] = None
    deviation = figures[f"dev{first:g}_db"]
    if deviation is not None:
        level_gain = small_signal_db + deviation
        lower = first - level_gain - step_db
        if lower < pin[0]:
            reasons.append(f"the drive {step_db} dB below {first:+g} dBm output lies below the "
                           f"ladder ({lower:.2f} dBm against {pin[0]:.2f} dBm)")
        else:
            figures[name] = level_gain - gain_at_drive(pin, pout, lower)
    return figures, reasons


def next_code_steps(codes, values):
    """Change of a figure from each code to the next code, keyed by code.

    A step is None where the next code is absent or either value is None.
    """
    codes = [int(code) for code in codes]
    if len(codes) != len(values):
        raise ValueError("codes and values must have equal length")
    if len(set(codes)) != len(codes):
        raise ValueError("a code is given twice")
    table = dict(zip(codes, values))
    steps = {}
    for code, value in table.items():
        following = table.get(code + 1)
        steps[code] = None if value is None or following is None else following - value
    return steps
