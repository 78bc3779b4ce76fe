import numpy as np
import pytest

from erdrive_measure import (am_pm, curve_tone_flatness, deviation_at_output,
                             efficiency_at_compression, gain_flatness, one_db_compression,
                             power_added_efficiency, saturated_output, small_signal_gain,
                             tone_flatness, worst)

DRIVES = np.arange(-30.0, 10.0 + 1e-9, 0.25)


def bent_curve(drives=DRIVES):
    """18 dB of gain that rises 1 dB from -20 to -16 dBm of drive, holds, then falls 0.5 dB/dB
    from -12 dBm."""
    gain = (18.0 + 0.25 * np.clip(drives + 20.0, 0.0, 4.0)
            - 0.5 * np.clip(drives + 12.0, 0.0, None))
    return drives, drives + gain


def compressing_curve(drives=DRIVES):
    """18 dB of gain to -14 dBm of drive, then 0.25 dB less for each dB more."""
    return drives, drives + 18.0 - 0.25 * np.clip(drives + 14.0, 0.0, None)


def saturating_curve(drives=DRIVES):
    return drives, np.minimum(drives + 18.0, 12.0)


# small signal and flatness

def test_flatness_is_gain_less_small_signal_gain_in_drive_order():
    pin, pout = bent_curve()
    assert small_signal_gain(pin[::-1], pout[::-1]) == pytest.approx(18.0)
    output, flatness = gain_flatness(pin[::-1], pout[::-1])
    assert output[0] == pytest.approx(-12.0)
    # the top of the expansion, at -14 dBm of drive
    assert flatness[np.argmin(np.abs(pin + 14.0))] == pytest.approx(1.0)
    assert flatness.max() == pytest.approx(1.0)
    assert flatness[-1] == pytest.approx(1.0 - 0.5 * 22.0)


def test_deviation_at_an_output_level():
    pin, pout = compressing_curve()
    # +6 dBm: 0.75 p + 14.5 = 6 gives p = -11.333 and 17.333 dB of gain
    assert deviation_at_output(pin, pout, 6.0) == pytest.approx(-2.0 / 3.0, abs=1e-9)
    assert deviation_at_output(pin, pout, 8.0) == pytest.approx(-4.0 / 3.0, abs=1e-9)
    pin, pout = bent_curve()
    # +6 dBm lies on the held part of the expansion, at -13 dBm of drive
    assert deviation_at_output(pin, pout, 6.0) == pytest.approx(+1.0, abs=1e-9)


def test_deviation_reads_the_first_crossing_of_a_curve_that_folds_back():
    pin = np.array([-20.0, -10.0, 0.0, 10.0])
    pout = np.array([-2.0, 8.0, 10.0, 7.0])
    # first reaches +6 dBm at -12 dBm of drive, gain 18 as at small signal
    assert deviation_at_output(pin, pout, 6.0) == pytest.approx(0.0, abs=1e-9)


def test_tone_flatness_sign():
    # 18 dB at the tone, 18.22 dB 6.02 dB below: compression reads negative
    assert tone_flatness(-12.0, 6.0, 0.2) == pytest.approx(-0.22, abs=1e-12)
    assert tone_flatness(-12.0, 6.0, -0.2) == pytest.approx(+0.18, abs=1e-12)
    pin, pout = compressing_curve()
    # gain 17.5 at -12 dBm, 18 at -18.02 dBm
    assert curve_tone_flatness(pin, pout, -12.0) == pytest.approx(-0.5, abs=1e-9)


# compression point and saturation

def test_one_db_compression_is_taken_past_the_expansion():
    pin, pout = bent_curve()
    # back to 18 dB at -10 dBm, 17 dB at -8 dBm
    drive, output = one_db_compression(pin, pout)
    assert drive == pytest.approx(-8.0, abs=1e-9)
    assert output == pytest.approx(9.0, abs=1e-9)
    drive, output = one_db_compression(*compressing_curve())
    assert (drive, output) == pytest.approx((-10.0, 7.0), abs=1e-9)


def test_one_db_compression_between_points():
    pin = np.array([-20.0, -10.0, 0.0])
    pout = np.array([-2.0, 7.8, 16.6])
    # gain 18, 17.8, 16.6: 17 dB is two thirds of the way from -10 to 0 dBm
    drive, output = one_db_compression(pin, pout)
    assert drive == pytest.approx(-10.0 + 20.0 / 3.0, abs=1e-9)
    assert output == pytest.approx(drive + 17.0, abs=1e-9)


def test_saturated_output_needs_a_flat_end():
    assert saturated_output(*saturating_curve()) == pytest.approx(12.0)
    with pytest.raises(ValueError, match="short of saturation"):
        saturated_output(*compressing_curve())


def test_saturated_output_of_a_curve_that_falls_past_its_peak():
    pin = np.arange(-10.0, 10.0 + 1e-9, 0.5)
    pout = 12.0 - 0.02 * (pin - 2.0) ** 2
    assert saturated_output(pin, pout) == pytest.approx(12.0)


# efficiency

def test_power_added_efficiency_of_known_powers():
    # 10 mW out for 1 mW in on 30 mW of supply
    assert power_added_efficiency(0.0, 10.0, 30.0) == pytest.approx(30.0, rel=1e-12)
    values = power_added_efficiency(np.array([0.0, -10.0]), np.array([10.0, 10.0]),
                                    np.array([30.0, 45.0]))
    assert values == pytest.approx([30.0, 100.0 * 9.9 / 45.0], rel=1e-12)


def test_efficiency_at_compression_interpolates_the_supply():
    pin, pout = compressing_curve()
    supply = 40.0 + 2.0 * (pin + 30.0)
    # P1dB at -10 dBm in and +7 dBm out, on 80 mW
    expected = 100.0 * (10.0 ** 0.7 - 0.1) / 80.0
    assert efficiency_at_compression(pin, pout, supply) == pytest.approx(expected, rel=1e-9)
    assert efficiency_at_compression(pin[::-1], pout[::-1], supply[::-1]) == pytest.approx(
        expected, rel=1e-9)


# AM-PM

def test_am_pm_up_to_an_output_level():
    pin, pout = compressing_curve()
    phase = -90.0 + 0.5 * np.clip(pin + 20.0, 0.0, None)
    # +6 dBm at -11.333 dBm of drive, 8.667 dB past the phase's knee
    assert am_pm(pin, pout, phase) == pytest.approx(0.5 * (20.0 - 34.0 / 3.0), abs=1e-9)
    assert am_pm(pin, pout, -phase) == pytest.approx(0.5 * (20.0 - 34.0 / 3.0), abs=1e-9)


def test_am_pm_takes_the_largest_change_and_wraps():
    pin = np.array([-20.0, -15.0, -10.0, -5.0, 0.0])
    pout = pin + 16.0
    phase = np.array([178.0, -177.0, 179.0, 176.0, 170.0])
    # changes 0, +5, +1, -2 and -8 degrees; +6 dBm at -10 dBm of drive
    assert am_pm(pin, pout, phase) == pytest.approx(5.0, abs=1e-9)
    assert am_pm(pin[::-1], pout[::-1], phase[::-1]) == pytest.approx(5.0, abs=1e-9)


# worst case

def test_worst_keeps_the_sign_in_either_order():
    assert worst([0.1, -0.3, 0.2]) == -0.3
    assert worst([0.2, -0.3, 0.1]) == -0.3
    assert worst([0.4, -0.1]) == 0.4
    assert worst([-0.1, 0.4]) == 0.4


# garbled or short input

def test_figures_fail_on_garbled_curves():
    pin, pout = compressing_curve()
    with pytest.raises(ValueError):
        one_db_compression(pin, pout[:-1])
    with pytest.raises(ValueError):
        one_db_compression(np.r_[pin[:-1], np.nan], pout)
    with pytest.raises(ValueError):
        deviation_at_output(np.r_[pin[:-1], pin[0]], pout, 6.0)
    with pytest.raises(ValueError):
        am_pm(pin, pout, np.zeros(pin.size - 1))
    with pytest.raises(ValueError):
        efficiency_at_compression(pin, pout, np.zeros(pin.size))
    with pytest.raises(ValueError):
        power_added_efficiency(0.0, float("nan"), 30.0)
    with pytest.raises(ValueError):
        tone_flatness(-12.0, 6.0, float("inf"))
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([0.1, float("nan")])


def test_figures_fail_where_the_curve_falls_short():
    pin, pout = compressing_curve(np.arange(-30.0, -12.0, 0.25))
    with pytest.raises(ValueError, match="never falls 1 dB"):
        one_db_compression(pin, pout)
    with pytest.raises(ValueError, match="never reaches"):
        deviation_at_output(pin, pout, 6.0)
    with pytest.raises(ValueError, match="never reaches"):
        am_pm(pin, pout, np.zeros(pin.size))
    with pytest.raises(ValueError, match="starts at"):
        deviation_at_output(pin, pout, -20.0)
