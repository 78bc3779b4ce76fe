import numpy as np


def _positive(name, value):
    array = np.asarray(value, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError(f"{name} must be finite and positive, got {value}")
    return array


def _dbm(watts):
    result = 10.0 * np.log10(watts / 1e-3)
    return float(result) if np.ndim(result) == 0 else result


def dbm_from_peak(v_peak, load_ohm=50.0):
    """Power in dBm of a sine of peak amplitude v_peak across load_ohm."""
    v_peak = _positive("v_peak", v_peak)
    load_ohm = _positive("load_ohm", load_ohm)
    return _dbm(v_peak**2 / (2.0 * load_ohm))


def available_dbm(emf_peak, source_ohm):
    """Available power in dBm of a source with peak EMF emf_peak behind source_ohm.

    This is emf^2 / (8 R), the power into a matched load.
    """
    emf_peak = _positive("emf_peak", emf_peak)
    source_ohm = _positive("source_ohm", source_ohm)
    return _dbm(emf_peak**2 / (8.0 * source_ohm))


def gain_at_output(pout_dbm, gain_db, target_dbm):
    """Gain at output power target_dbm, linearly interpolated against output power.

    The points may come in any order. The target must lie within the measured range.
    """
    pout = np.asarray(pout_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if pout.ndim != 1 or pout.shape != gain.shape or pout.size < 2:
        raise ValueError("pout_dbm and gain_db must be 1-D of equal length, at least 2 points")
    if not (np.all(np.isfinite(pout)) and np.all(np.isfinite(gain)) and np.isfinite(target_dbm)):
        raise ValueError("an input value is not finite")

    order = np.argsort(pout)
    pout = pout[order]
    gain = gain[order]
    if np.any(np.diff(pout) == 0):
        raise ValueError("two points share one output power")
    if not pout[0] <= target_dbm <= pout[-1]:
        raise ValueError(
            f"target {target_dbm} dBm lies outside the measured {pout[0]} to {pout[-1]} dBm")
    return float(np.interp(target_dbm, pout, gain))


def differential_available_dbm(emf_peak, source_ohm):
    """Available power in dBm of two antiphase sources of peak EMF emf_peak, each behind source_ohm."""
    return available_dbm(emf_peak, source_ohm) + 10.0 * np.log10(2.0)


def differential_emf(available, source_ohm):
    """Peak EMF a side of two antiphase sources behind source_ohm with this available power in dBm."""
    if not np.isfinite(available):
        raise ValueError(f"available power must be finite, got {available}")
    source_ohm = float(_positive("source_ohm", source_ohm))
    return float(np.sqrt(8.0 * source_ohm * 1e-3 * 10.0 ** (available / 10.0) / 2.0))
