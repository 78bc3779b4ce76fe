import numpy as np
import pytest

from erdrive_measure import peak_across, return_loss_db, swing_share

TONE = 915e6


def waves():
    t = np.linspace(0, 20e-9, 4001)
    drain = 3.3 + 2.0 * np.sin(2 * np.pi * TONE * t)
    mid = 1.7 + 0.9 * np.sin(2 * np.pi * TONE * t)
    return t, drain, mid


# peak difference

def test_peak_across_known_answer():
    t, drain, mid = waves()
    # drain - mid = 1.6 + 1.1 sin
    assert peak_across(t, drain, mid, 5e-9, 15e-9) == pytest.approx(2.7, abs=2e-3)


def test_peak_across_takes_the_larger_polarity():
    t, drain, mid = waves()
    # mid - drain = -1.6 - 1.1 sin reaches -2.7, and the gate of a device below its drain is stress too
    assert peak_across(t, mid, drain, 5e-9, 15e-9) == pytest.approx(2.7, abs=2e-3)
    gate = 0.6 + 0.1 * np.sin(2 * np.pi * TONE * t)
    source = np.zeros_like(t)
    assert peak_across(t, source, gate, 5e-9, 15e-9) == pytest.approx(0.7, abs=2e-3)


def test_peak_across_picks_the_highest_in_either_order():
    t = np.linspace(0, 10e-9, 1001)
    high = np.where(t < 5e-9, 1.0, 2.0)
    low = np.zeros_like(t)
    assert peak_across(t, high, low, 1e-9, 9e-9) == pytest.approx(2.0)
    assert peak_across(t, high[::-1], low, 1e-9, 9e-9) == pytest.approx(2.0)


def test_peak_across_window_outside_data_fails():
    t, drain, mid = waves()
    with pytest.raises(ValueError):
        peak_across(t, drain, mid, 15e-9, 25e-9)


def test_peak_across_unequal_lengths_fail():
    t, drain, mid = waves()
    with pytest.raises(ValueError):
        peak_across(t, drain, mid[:-1], 5e-9, 15e-9)


def test_peak_across_not_finite_fails():
    t, drain, mid = waves()
    drain[100] = np.nan
    with pytest.raises(ValueError):
        peak_across(t, drain, mid, 5e-9, 15e-9)


# swing share

def test_swing_share_known_answer():
    t, drain, mid = waves()
    assert swing_share(t, mid, drain, 5e-9, 15e-9) == pytest.approx(0.45, abs=2e-3)


def test_swing_share_is_not_symmetric():
    t, drain, mid = waves()
    assert swing_share(t, drain, mid, 5e-9, 15e-9) == pytest.approx(1 / 0.45, rel=5e-3)


def test_swing_share_flat_whole_fails():
    t, drain, mid = waves()
    with pytest.raises(ValueError):
        swing_share(t, mid, np.full_like(t, 3.3), 5e-9, 15e-9)


def test_swing_share_reversed_window_fails():
    t, drain, mid = waves()
    with pytest.raises(ValueError):
        swing_share(t, mid, drain, 15e-9, 5e-9)


# return loss

def test_return_loss_of_a_known_load():
    # 100 ohm source into a 150 ohm load: gamma 0.2, 13.98 dB
    source = 2.0
    pin = source * 150 / 250
    assert return_loss_db(source, pin, 100.0) == pytest.approx(13.979, abs=1e-3)


def test_return_loss_same_for_low_and_high_load():
    # 100/150 and 150/100 of the source give the same reflection
    assert return_loss_db(1.0, 100 / 250, 150.0) == pytest.approx(
        return_loss_db(1.0, 150 / 250, 100.0), abs=1e-9)


def test_return_loss_reactive_load():
    load = 100 + 100j
    pin = 1.0 * load / (100 + load)
    gamma = abs((load - 100) / (load + 100))
    assert return_loss_db(1.0, pin, 100.0) == pytest.approx(-20 * np.log10(gamma), abs=1e-9)


def test_return_loss_open_circuit_source_fails():
    with pytest.raises(ValueError):
        return_loss_db(1.0, 1.0, 50.0)


def test_return_loss_negative_source_resistance_fails():
    with pytest.raises(ValueError):
        return_loss_db(1.0, 0.5, -50.0)
