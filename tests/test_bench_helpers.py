import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import erdrive_run  # noqa: E402
import gain  # noqa: E402


def use_band(folder, monkeypatch, band, carrier):
    path = folder / f"band_{band}.spice"
    path.write_text(f"* a band\n.param carrier={carrier}\n.param band_select=1\n")
    header = folder / f"header_{band}.spice"
    header.write_text(f'.temp 27\n.include "/kit/cells.spice"\n.include "{path}"\n')
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    erdrive_run.carrier.cache_clear()


@pytest.fixture
def band_433(tmp_path, monkeypatch):
    use_band(tmp_path, monkeypatch, 433, "433e6")
    yield
    erdrive_run.carrier.cache_clear()


def test_carrier_comes_from_the_band_file_in_the_header(band_433):
    assert erdrive_run.carrier() == pytest.approx(433e6)


def test_band_carrier_reads_one_carrier_and_refuses_others():
    assert erdrive_run.band_carrier(".param carrier=915e6 band_select=0\n") == pytest.approx(915e6)
    assert erdrive_run.band_carrier(".param band_select=1 carrier = 4.33e8\n") == pytest.approx(433e6)
    for text in ["* no carrier\n", ".param carrier=915e6\n.param carrier=433e6\n",
                 ".param carrier=915\n", ".param carrier=abc\n"]:
        with pytest.raises(erdrive_run.BenchError):
            erdrive_run.band_carrier(text)


def test_band_file_must_be_included_once():
    assert erdrive_run.band_file('.include "/a/spice/band_915.spice"\n') == Path("/a/spice/band_915.spice")
    for header in ['.include "/kit/cells.spice"\n',
                   '.include /a/band_915.spice\n.include /a/band_433.spice\n']:
        with pytest.raises(erdrive_run.BenchError):
            erdrive_run.band_file(header)


def test_carrier_fails_without_a_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    erdrive_run.carrier.cache_clear()
    with pytest.raises(erdrive_run.BenchError):
        erdrive_run.carrier()


def test_tone_envelope_steps_and_holds_its_last_level(band_433):
    lines = erdrive_run.tone_lines([(0.0, 0.1), (100e-9, 0.2)])
    positive, negative = lines.strip().splitlines()
    assert "pwl(time, 0, 0.1, 1e-07, 0.1, 1.005e-07, 0.2, 1, 0.2)" in positive
    assert negative.startswith("btone_n tone_n 0 v = -pwl(time, 0, 0.1,")
    assert "sin(6.283185307 * 4.33e+08 * time)" in positive


def test_tone_emf_for_a_known_available_power():
    # -6.99 dBm for the pair is 0.1 mW a side, 0.2 V peak behind 50 ohm
    assert erdrive_run.emf_for_dbm(10 * np.log10(0.2)) == pytest.approx(0.2, rel=1e-9)


def test_deviation_is_signed_against_small_signal_gain():
    compressing = {"pout": np.array([-20.0, 0.0, 8.0]), "gain": np.array([14.0, 13.8, 13.0])}
    expanding = {"pout": np.array([-20.0, 0.0, 8.0]), "gain": np.array([14.0, 14.4, 15.0])}
    assert gain.deviation(compressing, 6.0) == pytest.approx(-0.8, abs=1e-12)
    assert gain.deviation(expanding, 6.0) == pytest.approx(0.85, abs=1e-12)
    with pytest.raises(ValueError):
        gain.deviation(compressing, 9.0)


def test_ladder_waits_for_the_bias_only_when_it_settles_late():
    # the first window is the last 60 ns of a 100 ns step
    assert erdrive_run.ladder_start(100e-9) == pytest.approx(150e-9)
    assert erdrive_run.ladder_start(500e-9) == pytest.approx(460e-9)
    assert erdrive_run.ladder_start(500e-9) + 40e-9 == pytest.approx(500e-9)


def write_sparameters(folder, code, state, frequency, s11, s21, s12, s22):
    names = ["frequency"] + [f"{n}_{p}" for n in ("s11", "s12", "s21", "s22") for p in ("re", "im")]
    rows = [[f] + [x for s in (a, c, b, d) for x in (s.real, s.imag)]
            for f, a, b, c, d in zip(frequency, s11, s21, s12, s22)]
    lines = [" ".join(names)] + [" ".join(f"{v:.10e}" for v in row) for row in rows]
    (folder / f"sparameters-{code}-{state}.data").write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "stability_post.py")],
                          env=environment, capture_output=True, text=True)


def test_stability_post_picks_the_worst_run(tmp_path):
    frequency = np.array([10e6, 1e9, 6.3e9])
    ones = np.ones(3)
    for code in range(32):
        for state in range(2):
            # a matched amplifier with gain 3 and isolation 0.1 has K = (1 + 0.09) / 0.6
            reverse = 0.1 if (code, state) == (7, 1) else 0.01
            write_sparameters(tmp_path, code, state, frequency, 0.0 * ones, 3.0 * ones,
                              reverse * ones, 0.0 * ones)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(figures["k_min"]) == pytest.approx(1.09 / 0.6, rel=1e-3)
    assert float(figures["delta_max"]) == pytest.approx(0.3, rel=1e-3)


def test_stability_post_fails_on_a_missing_run_or_a_short_sweep(tmp_path):
    frequency = np.array([10e6, 1e9, 6.3e9])
    ones = np.ones(3)
    for code in range(32):
        for state in range(2):
            if (code, state) != (31, 0):
                write_sparameters(tmp_path, code, state, frequency, 0 * ones, ones, 0 * ones,
                                  0 * ones)
    assert run_post(tmp_path).returncode != 0
    write_sparameters(tmp_path, 31, 0, frequency[:2], 0 * ones[:2], ones[:2], 0 * ones[:2],
                      0 * ones[:2])
    assert run_post(tmp_path).returncode != 0


def test_standard_cells_come_from_the_kit_root(tmp_path, monkeypatch):
    library = tmp_path / erdrive_run.STANDARD_CELLS
    library.parent.mkdir(parents=True)
    library.write_text("* cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert erdrive_run.standard_cell_include("* tt\n.temp 27\n") == f".include {library}\n"


def test_standard_cells_are_not_included_twice(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    library = "/kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    assert erdrive_run.standard_cell_include(f'.temp 27\n.include "{library}"\n') == ""
    assert erdrive_run.standard_cell_include(f".temp 27\n.INCLUDE {library}\n") == ""


def test_standard_cells_fail_without_a_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(erdrive_run.BenchError):
        erdrive_run.standard_cell_include("* tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(erdrive_run.BenchError):
        erdrive_run.standard_cell_include("* tt\n")


def fake_calibrations(monkeypatch, output, band="915"):
    """Calibrations whose output at a tone is output(tone), in a band."""
    import whole
    tones = []
    monkeypatch.setattr(whole, "band_of_run", lambda: band)

    def calibrate(env, tone, name):
        tones.append(tone)
        return {"code": 16, "code_at_limit": 0, "pout_tone": output(tone)}

    monkeypatch.setattr(whole, "find_tone", lambda env: -10.0)
    monkeypatch.setattr(whole, "calibrate", calibrate)
    return whole, tones


def test_start_up_divides_the_miss_by_the_recorded_slope(monkeypatch):
    # +6.68 dBm at -10 dBm, and 0.6 dB of output per dB of tone as recorded at ss_hot
    whole, tones = fake_calibrations(monkeypatch, lambda tone: 6.68 + 0.6 * (tone + 10.0))
    tone, result, count = whole.start_up({"corner": "ss_hot"})
    assert count == 2
    assert tones == pytest.approx([-10.0, -10.0 - 0.68 / 0.6])
    assert result["pout_tone"] == pytest.approx(6.0)
    # below +6 dBm at tt, whose recorded slope is 0.77, the tone rises
    whole, tones = fake_calibrations(monkeypatch, lambda tone: 5.5 + 0.77 * (tone + 10.0))
    assert whole.start_up({"corner": "tt"})[2] == 2
    assert tones[1] == pytest.approx(-10.0 + 0.5 / 0.77)


def test_start_up_takes_the_measured_slope_for_a_third_calibration(monkeypatch):
    # a slope of 0.3 where 0.6 is recorded: +7, then +6.5, then the measured slope lands it
    whole, tones = fake_calibrations(monkeypatch, lambda tone: 7.0 + 0.3 * (tone + 10.0))
    tone, result, count = whole.start_up({"corner": "ss_hot"})
    assert count == 3
    assert tones == pytest.approx([-10.0, -10.0 - 1 / 0.6, -10.0 - 1 / 0.3])
    assert result["pout_tone"] == pytest.approx(6.0)


def test_start_up_keeps_the_recorded_slope_when_the_measured_one_is_implausible(monkeypatch):
    # the output rose while the tone fell, so the third step again divides by 0.6
    outputs = iter([7.0, 7.2, 6.1])
    whole, tones = fake_calibrations(monkeypatch, lambda tone: next(outputs))
    assert whole.start_up({"corner": "ss_hot"})[2] == 3
    assert tones == pytest.approx([-10.0, -10.0 - 1 / 0.6, -10.0 - 1 / 0.6 - 1.2 / 0.6])


def test_start_up_stops_at_the_first_landing(monkeypatch):
    whole, tones = fake_calibrations(monkeypatch, lambda tone: 6.15 if tone == -10.0 else 99.0)
    assert whole.start_up({"corner": "tt"})[2] == 1
    assert tones == [-10.0]


def test_start_up_of_a_corner_without_a_record_takes_the_mean_slope(monkeypatch):
    # the mean of 0.77, 0.67, 0.60 and 0.62 is 0.665
    whole, tones = fake_calibrations(monkeypatch, lambda tone: 6.9 + 0.665 * (tone + 10.0))
    assert whole.start_up({"corner": "ff_hot_low"})[2] == 2
    assert tones[1] == pytest.approx(-10.0 - 0.9 / 0.665)


def test_start_up_takes_the_slopes_of_its_band(monkeypatch):
    # ff_cold follows the tone whole at 433 MHz and at 0.62 dB per dB at 915 MHz
    whole, tones = fake_calibrations(monkeypatch, lambda tone: 5.07 + (tone + 10.0), band="433")
    assert whole.start_up({"corner": "ff_cold"})[2] == 2
    assert tones[1] == pytest.approx(-10.0 + 0.93)
    whole, tones = fake_calibrations(monkeypatch, lambda tone: 5.07 + 0.62 * (tone + 10.0))
    assert whole.start_up({"corner": "ff_cold"})[2] == 2
    assert tones[1] == pytest.approx(-10.0 + 0.93 / 0.62)
    # the mean of the 433 MHz slopes 1.0, 1.0, 0.5 and 1.0 is 0.875
    whole, tones = fake_calibrations(monkeypatch, lambda tone: 6.7 + 0.875 * (tone + 10.0), band="433")
    assert whole.start_up({"corner": "ff_hot_low"})[2] == 2
    assert tones[1] == pytest.approx(-10.0 - 0.7 / 0.875)


def test_start_up_fails_in_a_band_without_recorded_slopes(monkeypatch):
    whole, tones = fake_calibrations(monkeypatch, lambda tone: 7.0, band="300")
    with pytest.raises(erdrive_run.BenchError, match="300 MHz"):
        whole.start_up({"corner": "tt"})


def test_band_of_run_names_the_carrier_in_mhz(band_433):
    import whole
    assert whole.band_of_run() == "433"


def test_start_up_fails_when_the_output_does_not_land(monkeypatch):
    outputs = iter([7.0, 5.0, 7.0])
    whole, tones = fake_calibrations(monkeypatch, lambda tone: next(outputs))
    with pytest.raises(erdrive_run.BenchError, match="3 calibrations"):
        whole.start_up({"corner": "tt"})
    assert len(tones) == 3


def test_transient_step_is_a_fixed_fraction_of_the_period(band_433, tmp_path, monkeypatch):
    assert erdrive_run.transient(1e-6) == ".tran 8.45266e-11 1e-06 0 8.45266e-11\n"
    use_band(tmp_path, monkeypatch, 915, "915e6")
    assert erdrive_run.transient(1.45e-6) == ".tran 4e-11 1.45e-06 0 4e-11\n"
    assert erdrive_run.transient(1.5e-6, erdrive_run.BIAS_STEP_FRACTION) == \
        ".tran 1e-09 1.5e-06 0 1e-09\n"


def test_bench_window_fails_where_it_crosses_an_event(band_433):
    start, stop, cycles = erdrive_run.window(1200e-9, 1300e-9, [1075e-9, 1300e-9, 1450e-9])
    assert cycles == 43 and stop == pytest.approx(start + 43 / 433e6)
    with pytest.raises(erdrive_run.BenchError, match="crosses the event at 1250"):
        erdrive_run.window(1200e-9, 1300e-9, [1250e-9])


def test_code_and_flag_read_from_logic_pins():
    time = np.array([0.0, 1e-6, 2e-6])
    high, low = [1.8, 1.8, 1.8], [0.0, 0.0, 0.0]
    columns = {"time": time, "v(code0)": high, "v(code1)": low, "v(code2)": high,
               "v(code3)": low, "v(code4)": low, "v(code_at_limit)": [0.0, 0.0, 1.8]}
    assert erdrive_run.code_at(columns, 1.5e-6, 1.8) == 5
    assert erdrive_run.code_at(columns, 1.9e-6, 1.8, ("code_at_limit",)) == 1
    assert erdrive_run.code_at(columns, 0.5e-6, 1.8, ("code_at_limit",)) == 0
    # halfway up its edge the flag is no logic level
    with pytest.raises(erdrive_run.BenchError):
        erdrive_run.code_at(columns, 1.5e-6, 1.8, ("code_at_limit",))


def test_ladder_points_end_after_their_lengths_of_a_step():
    ends = erdrive_run.ladder_ends(150e-9, [1, 1, erdrive_run.REPEAT_STEPS, 1])
    assert ends == pytest.approx([250e-9, 350e-9, 550e-9, 650e-9])
    assert erdrive_run.ladder_ends(200e-9, [3]) == pytest.approx([500e-9])
