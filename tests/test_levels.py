import math

import numpy as np
import pytest

from erdrive_measure import (code_from_levels, differential_available_dbm, differential_emf,
                             rising_crossing, settling_time)


def test_rising_crossing_interpolates_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.4, 1.2, 1.8])
    assert rising_crossing(t, v, 0.9) == pytest.approx(1.625, abs=1e-12)


def test_rising_crossing_skips_a_falling_edge_and_honours_after():
    t = np.arange(8.0)
    v = np.array([1.8, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8])
    assert rising_crossing(t, v, 0.9) == pytest.approx(2.5)
    assert rising_crossing(t, v, 0.9, after=4.0) == pytest.approx(6.5)


def test_rising_crossing_fails_without_an_edge_or_on_bad_data():
    t = np.arange(4.0)
    with pytest.raises(ValueError):
        rising_crossing(t, np.array([1.8, 1.2, 0.5, 0.0]), 0.9)
    with pytest.raises(ValueError):
        rising_crossing(t, np.array([0.0, np.nan, 1.8, 1.8]), 0.9)
    with pytest.raises(ValueError):
        rising_crossing(t, np.array([0.0, 1.8]), 0.9)


def test_code_reads_least_significant_bit_first():
    assert code_from_levels([1.8, 0.0, 0.0, 0.0, 1.8], 1.8) == 17
    assert code_from_levels([0.0, 1.8, 0.0, 0.0, 0.0], 1.8) == 2
    assert code_from_levels([0.05, 1.75, 1.7, 0.1, 0.0], 1.8) == 6


def test_code_fails_on_a_level_between_the_rails_or_no_pins():
    with pytest.raises(ValueError):
        code_from_levels([1.8, 0.9, 0.0, 0.0, 0.0], 1.8)
    with pytest.raises(ValueError):
        code_from_levels([], 1.8)
    with pytest.raises(ValueError):
        code_from_levels([0.0, "high"], 1.8)


def test_differential_available_power_counts_both_sides():
    # 0.2 V peak behind 50 ohm gives 0.1 mW a side, 0.2 mW for the pair
    assert differential_available_dbm(0.2, 50.0) == pytest.approx(10 * math.log10(0.2), abs=1e-9)
    assert differential_emf(10 * math.log10(0.2), 50.0) == pytest.approx(0.2, rel=1e-9)
    assert differential_emf(-10.0, 50.0) == pytest.approx(math.sqrt(8 * 50 * 1e-4 / 2), rel=1e-9)


def test_differential_emf_fails_on_bad_input():
    with pytest.raises(ValueError):
        differential_emf(float("nan"), 50.0)
    with pytest.raises(ValueError):
        differential_emf(-10.0, 0.0)


def test_settling_time_of_a_known_exponential():
    # 0.5 V approached with a 40 ns time constant stays within 0.1 mV after 40 ln(5000) ns
    t = np.arange(0.0, 1.5e-6, 1e-9)
    rising = 0.5 * (1 - np.exp(-t / 40e-9))
    expected = 40e-9 * math.log(0.5 / 0.1e-3)
    assert settling_time(t, rising, 0.1e-3, 300e-9) == pytest.approx(expected, abs=2e-9)
    falling = 1.0 - rising
    assert settling_time(t, falling, 0.1e-3, 300e-9) == pytest.approx(expected, abs=2e-9)
    assert settling_time(t, np.full(t.size, 0.3), 0.1e-3, 300e-9) == 0.0


def test_settling_time_fails_while_still_moving_or_on_bad_input():
    t = np.arange(0.0, 1.5e-6, 1e-9)
    slow = 0.5 * (1 - np.exp(-t / 400e-9))
    with pytest.raises(ValueError):
        settling_time(t, slow, 0.1e-3, 300e-9)
    with pytest.raises(ValueError):
        settling_time(t[::-1], slow, 0.1e-3, 300e-9)
    with pytest.raises(ValueError):
        settling_time(t, slow, 0.0, 300e-9)
    with pytest.raises(ValueError):
        settling_time(t, slow[:-1], 0.1e-3, 300e-9)
