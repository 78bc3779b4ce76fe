import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from erdrive_measure import (available_dbm, dbm_from_peak, fundamental, gain_at_output,
                             read_wrdata, rollett, worst_stability)

ROOT = Path(__file__).resolve().parent.parent
TONE = 915e6


def jittered_sine(amplitude, phase, seed=7):
    rng = np.random.default_rng(seed)
    step = 10e-12
    t = np.arange(0, 60e-9, step)
    t[1:-1] += rng.uniform(-0.4, 0.4, t.size - 2) * step
    v = (0.3 + amplitude * np.cos(2 * np.pi * TONE * t + phase)
         + 0.05 * np.cos(2 * np.pi * 2 * TONE * t))
    return t, v


def write_wrdata(path, names, rows):
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# fundamental

def test_fundamental_amplitude_and_phase():
    t, v = jittered_sine(0.5, 0.0)
    phasor = fundamental(t, v, TONE, 10e-9, 40)
    assert abs(phasor) == pytest.approx(0.5, abs=1e-3)
    assert np.angle(phasor) == pytest.approx(0.0, abs=2e-3)


def test_fundamental_sine_lags_cosine():
    t, v = jittered_sine(0.5, -np.pi / 2)
    phasor = fundamental(t, v, TONE, 5e-9, 30)
    assert phasor.real == pytest.approx(0.0, abs=1e-3)
    assert phasor.imag == pytest.approx(-0.5, abs=1e-3)


def test_fundamental_window_outside_data():
    t, v = jittered_sine(0.5, 0.0)
    with pytest.raises(ValueError):
        fundamental(t, v, TONE, 30e-9, 40)
    with pytest.raises(ValueError):
        fundamental(t, v, TONE, -1e-9, 2)


def test_fundamental_garbled_arguments():
    t, v = jittered_sine(0.5, 0.0)
    with pytest.raises(ValueError):
        fundamental(t, v[:-1], TONE, 10e-9, 4)
    with pytest.raises(ValueError):
        fundamental(t, v, TONE, 10e-9, 2.5)
    with pytest.raises(ValueError):
        fundamental(t[::-1], v, TONE, 10e-9, 4)
    with pytest.raises(ValueError):
        fundamental([], [], TONE, 0.0, 1)


# power

def test_dbm_from_peak():
    assert dbm_from_peak(1.0) == pytest.approx(10.0, abs=1e-9)
    assert dbm_from_peak(0.631) == pytest.approx(6.0, abs=0.01)
    assert dbm_from_peak(1.0, load_ohm=100.0) == pytest.approx(10.0 - 3.0103, abs=1e-4)


def test_available_dbm():
    assert available_dbm(2.0, 50.0) == pytest.approx(10.0, abs=1e-9)
    assert available_dbm(2.0, 50.0) == pytest.approx(dbm_from_peak(1.0, 50.0), abs=1e-9)


def test_power_rejects_bad_values():
    for call in (lambda: dbm_from_peak(-1.0), lambda: dbm_from_peak(1.0, 0.0),
                 lambda: available_dbm(float("nan"), 50.0), lambda: dbm_from_peak([])):
        with pytest.raises(ValueError):
            call()


def test_gain_at_output_increasing_and_decreasing():
    pout = [0.0, 4.0, 8.0]
    gain = [18.0, 17.5, 16.0]
    assert gain_at_output(pout, gain, 6.0) == pytest.approx(16.75)
    assert gain_at_output(pout[::-1], gain[::-1], 6.0) == pytest.approx(16.75)
    assert gain_at_output([8.0, 0.0, 4.0], [16.0, 18.0, 17.5], 2.0) == pytest.approx(17.75)


def test_gain_at_output_outside_range():
    with pytest.raises(ValueError):
        gain_at_output([0.0, 4.0, 8.0], [18.0, 17.5, 16.0], 8.5)
    with pytest.raises(ValueError):
        gain_at_output([8.0, 4.0, 0.0], [16.0, 17.5, 18.0], -0.5)
    with pytest.raises(ValueError):
        gain_at_output([4.0], [17.0], 4.0)


# stability

def test_rollett_known_values():
    k, delta = rollett([0.5], [0.1], [2.0], [0.4j])
    # delta = 0.5 * 0.4j - 0.2, so |delta| = sqrt(0.08)
    assert delta[0] == pytest.approx(np.sqrt(0.08))
    assert k[0] == pytest.approx((1 - 0.25 - 0.16 + 0.08) / 0.4)


def test_rollett_unilateral_is_infinite():
    k, delta = rollett([0.2], [0.0], [3.0], [0.3])
    assert np.isinf(k[0]) and delta[0] == pytest.approx(0.06)


def test_worst_stability_over_frequency():
    # lowest K at the second point, highest delta at the first
    s11 = np.array([0.8, 0.7])
    s12 = np.array([0.01, 0.3])
    s21 = np.array([1.0, 2.0])
    s22 = np.array([0.8, 0.7])
    k, delta = rollett(s11, s12, s21, s22)
    assert k[1] < k[0] and delta[0] > delta[1]
    for order in (slice(None), slice(None, None, -1)):
        run = (s11[order], s12[order], s21[order], s22[order])
        assert worst_stability([run]) == pytest.approx((k[1], delta[0]))


def test_worst_stability_picks_across_runs():
    low_k = ([0.7], [0.3], [2.0], [0.7])
    high_delta = ([0.9], [0.01], [1.0], [0.9])
    k_low, _ = rollett(*low_k)
    _, d_high = rollett(*high_delta)
    for runs in ([low_k, high_delta], [high_delta, low_k]):
        k_min, delta_max = worst_stability(runs)
        assert k_min == pytest.approx(k_low[0])
        assert delta_max == pytest.approx(d_high[0])


def test_stability_rejects_bad_input():
    with pytest.raises(ValueError):
        worst_stability([])
    with pytest.raises(ValueError):
        rollett([0.1, 0.2], [0.1], [1.0], [0.1])
    with pytest.raises(ValueError):
        rollett([], [], [], [])


# wrdata

def test_read_wrdata_real_and_complex(tmp_path):
    path = tmp_path / "ac.txt"
    write_wrdata(path, ["frequency", "v(out)", "v(out)", "v(in)"],
                 [[1e6, 0.5, -0.25, 1.0], [2e6, 0.4, -0.5, 1.0]])
    data = read_wrdata(path)
    assert list(data) == ["frequency", "v(out)", "v(in)"]
    assert data["frequency"] == pytest.approx([1e6, 2e6])
    assert data["v(out)"] == pytest.approx([0.5 - 0.25j, 0.4 - 0.5j])
    assert data["v(in)"].dtype == float


def test_read_wrdata_missing_empty_garbled(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "missing.txt")

    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        read_wrdata(empty)

    header_only = tmp_path / "header.txt"
    header_only.write_text(" time v(out)\n")
    with pytest.raises(ValueError):
        read_wrdata(header_only)

    headless = tmp_path / "headless.txt"
    headless.write_text(" 0.0 1.0\n 1e-9 2.0\n")
    with pytest.raises(ValueError):
        read_wrdata(headless)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(out)\n 0.0 1.0\n 1e-9 1.0x\n")
    with pytest.raises(ValueError, match=":3:"):
        read_wrdata(garbled)

    for number, last_row in enumerate((" 1e-9", " 1e-9 1.0 2.0")):
        ragged = tmp_path / f"ragged{number}.txt"
        ragged.write_text(f" time v(out)\n 0.0 1.0\n{last_row}\n")
        with pytest.raises(ValueError, match=":3:"):
            read_wrdata(ragged)


# command line

def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "erdrive_measure.cli", *arguments],
        capture_output=True, text=True, env={"PYTHONPATH": str(ROOT / "python")})


def test_cli_fundamental(tmp_path):
    t, v = jittered_sine(0.631, 0.3)
    path = tmp_path / "tran.txt"
    write_wrdata(path, ["time", "v(rf_out)"], np.column_stack([t, v]))
    common = [str(path), "--node", "v(rf_out)", "--frequency", str(TONE),
              "--start", "10e-9", "--cycles", "40"]

    amplitude = run_cli("fundamental", *common)
    assert amplitude.returncode == 0, amplitude.stderr
    assert float(amplitude.stdout) == pytest.approx(0.631, abs=1e-3)

    power = run_cli("fundamental", *common, "--dbm-load", "50")
    assert power.returncode == 0, power.stderr
    assert float(power.stdout) == pytest.approx(6.0, abs=0.02)


def test_cli_fails_on_bad_node_and_file(tmp_path):
    path = tmp_path / "tran.txt"
    write_wrdata(path, ["time", "v(a)"], [[0.0, 0.0], [1e-9, 1.0]])
    wrong_node = run_cli("fundamental", str(path), "--node", "v(b)", "--frequency", "1e9",
                         "--start", "0", "--cycles", "1")
    assert wrong_node.returncode != 0 and "v(b)" in wrong_node.stderr
    missing = run_cli("fundamental", str(tmp_path / "none.txt"), "--node", "v(a)",
                      "--frequency", "1e9", "--start", "0", "--cycles", "1")
    assert missing.returncode != 0 and missing.stdout == ""
