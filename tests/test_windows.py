import numpy as np
import pytest

from erdrive_measure import carrier_window, window_mean


def test_window_holds_the_whole_periods_of_its_segment_in_either_band():
    # 100 ns holds 91.5 periods of 915 MHz and 43.3 of 433 MHz
    assert carrier_window(200e-9, 300e-9, 915e6) == (pytest.approx(200e-9), 91)
    assert carrier_window(200e-9, 300e-9, 433e6) == (pytest.approx(200e-9), 43)
    start, cycles = carrier_window(200e-9, 300e-9, 433e6, align="end")
    assert cycles == 43 and start == pytest.approx(300e-9 - 43 / 433e6, abs=1e-18)


def test_window_of_an_exact_number_of_periods_keeps_it():
    end = 1.2e-6
    assert carrier_window(end - 9 / 915e6, end, 915e6, align="end")[1] == 9
    assert carrier_window(end - 1 / 433e6, end, 433e6, align="end")[1] == 1


def test_window_may_touch_events_but_never_cross_one():
    events = [300e-9, 500e-9]
    assert carrier_window(200e-9, 300e-9, 915e6, events)[1] == 91
    assert carrier_window(400e-9, 500e-9, 915e6, events)[1] == 91
    for begin, end in ((250e-9, 350e-9), (450e-9, 550e-9)):
        with pytest.raises(ValueError, match="crosses the event"):
            carrier_window(begin, end, 915e6, events)
    # events in either order
    with pytest.raises(ValueError, match="at 300.000 ns"):
        carrier_window(250e-9, 520e-9, 915e6, [500e-9, 300e-9])


@pytest.mark.parametrize("begin, end, frequency, align", [
    (200e-9, 202e-9, 433e6, "start"),
    (300e-9, 200e-9, 915e6, "start"),
    (200e-9, 300e-9, 0.0, "start"),
    (float("nan"), 300e-9, 915e6, "start"),
    (200e-9, 300e-9, 915e6, "middle"),
])
def test_window_refuses_a_segment_without_a_whole_period(begin, end, frequency, align):
    with pytest.raises(ValueError):
        carrier_window(begin, end, frequency, align=align)


def test_mean_of_a_carrier_over_whole_periods_is_its_offset():
    rng = np.random.default_rng(3)
    t = np.sort(rng.uniform(0, 20e-9, 4000))
    v = 0.7 + 0.5 * np.sin(2 * np.pi * 433e6 * t + 0.3)
    start, cycles = carrier_window(3e-9, 18e-9, 433e6)
    assert window_mean(t, v, start, start + cycles / 433e6) == pytest.approx(0.7, abs=2e-4)
    # a window short by half a period keeps a share of the sine
    assert abs(window_mean(t, v, start, start + (cycles - 0.5) / 433e6) - 0.7) > 5e-3


def test_mean_of_a_ramp_interpolates_both_ends():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    v = 2 * t
    assert window_mean(t, v, 0.5, 3.0) == pytest.approx(3.5)
    assert window_mean(t, -v, 1.0, 2.0) == pytest.approx(-3.0)


@pytest.mark.parametrize("t, v, start, stop", [
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], -0.5, 1.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.0, 2.5),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.5, 1.5),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.2, 0.8),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0], 0.2, 0.8),
    ([0.0, 1.0], [1.0, 1.0, 1.0], 0.2, 0.8),
])
def test_mean_fails_on_a_garbled_input_or_window(t, v, start, stop):
    with pytest.raises(ValueError):
        window_mean(t, v, start, stop)
