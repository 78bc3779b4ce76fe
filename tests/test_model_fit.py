import math

import numpy as np
import pytest

from erdrive_measure.model_fit import (dac_weights, equivalent_time_constant, read_parameters,
                                       write_parameters)


def law(codes, offset, weights):
    return np.array([offset + sum(w for bit, w in enumerate(weights) if code >> bit & 1)
                     for code in codes])


def test_dac_weights_recovers_offset_and_each_bit():
    codes = np.arange(32)
    weights = [33e-6, 65e-6, 131e-6, 261e-6, 522e-6]
    offset, fitted = dac_weights(codes, law(codes, 0.5e-3, weights))
    assert offset == pytest.approx(0.5e-3, rel=1e-9)
    assert fitted == pytest.approx(weights, rel=1e-9)


def test_dac_weights_carries_one_wrong_bit_in_any_code_order():
    codes = np.array([31, 0, 7, 16, 3, 24, 9, 1, 2, 4, 8, 30])
    weights = [33e-6, 65e-6, 131e-6, 400e-6, 522e-6]
    offset, fitted = dac_weights(codes, law(codes, 0.4e-3, weights))
    assert fitted[3] == pytest.approx(400e-6, rel=1e-9)
    assert offset == pytest.approx(0.4e-3, rel=1e-9)


@pytest.mark.parametrize("codes, currents", [
    ([0, 1, 2, 4, 8], [1, 2, 3, 4, 5]),
    ([0, 1, 2, 4, 8, 8, 16], [1, 2, 3, 4, 5, 5, 6]),
    ([0, 1, 2, 4, 8, 32], [1, 2, 3, 4, 5, 6]),
    ([0, 1, 2, 4, 8, 16], [1, 2, 3, float("nan"), 5, 6]),
    ([0, 1, 3, 5, 7, 9], [1, 2, 3, 4, 5, 6]),
])
def test_dac_weights_refuses_codes_that_cannot_set_every_bit(codes, currents):
    with pytest.raises(ValueError):
        dac_weights(codes, currents)


def first_order(tau, step_time=10e-9, stop=80e-9, before=1.0, after=0.2):
    t = np.linspace(0, stop, 8001)
    v = np.where(t < step_time, before, after + (before - after) * np.exp(-(t - step_time) / tau))
    return t, v


@pytest.mark.parametrize("fraction", [1e-2, 1e-3])
def test_time_constant_of_a_first_order_step(fraction):
    t, v = first_order(5e-9)
    assert equivalent_time_constant(t, v, 10e-9, fraction, 5e-9) == pytest.approx(5e-9, rel=0.02)


def test_time_constant_of_a_rising_step():
    t, v = first_order(2e-9, before=0.1, after=0.9)
    assert equivalent_time_constant(t, v, 10e-9, 1e-3, 5e-9) == pytest.approx(2e-9, rel=0.02)


def test_time_constant_fails_when_the_step_has_not_settled():
    t, v = first_order(30e-9)
    with pytest.raises(ValueError):
        equivalent_time_constant(t, v, 10e-9, 1e-3, 5e-9)


def test_time_constant_fails_on_garbled_data():
    t, v = first_order(5e-9)
    v[100] = float("nan")
    with pytest.raises(ValueError):
        equivalent_time_constant(t, v, 10e-9, 1e-3, 5e-9)
    with pytest.raises(ValueError):
        equivalent_time_constant(t, np.full_like(t, 0.3), 10e-9, 1e-3, 5e-9)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    write_parameters(path, [("vdd", 0, 1.8), ("idle_weight", 3, 2.6122e-4)], ["remark"])
    assert path.read_text().startswith("# remark\n")
    table = read_parameters(path)
    assert table["vdd"][0] == 1.8
    assert table["idle_weight"][3] == pytest.approx(2.6122e-4)


@pytest.mark.parametrize("entry", [("Vdd", 0, 1.0), ("vdd", -1, 1.0), ("vdd", 0.5, 1.0),
                                   ("vdd", 0, math.inf)])
def test_parameters_refuse_a_bad_entry(tmp_path, entry):
    with pytest.raises(ValueError):
        write_parameters(tmp_path / "parameters.txt", [entry])


@pytest.mark.parametrize("text", ["vdd 0\n", "vdd zero 1.8\n", "vdd 0 1.8 extra\n", "# only\n"])
def test_parameters_refuse_a_garbled_file(tmp_path, text):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_parameters(path)


def test_parameters_refuse_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_parameters(tmp_path / "absent.txt")
