import numpy as np
import pytest

from erdrive_measure import (compression, gain_at_drive, next_code_steps, read_code_rows,
                             write_code_rows)


def soft_ladder(small_signal_db, slope_db_per_db, knee_dbm, drives):
    """Gain that is flat to a knee in drive, then falls or rises linearly with drive."""
    drives = np.asarray(drives, dtype=float)
    gain = small_signal_db + slope_db_per_db * np.clip(drives - knee_dbm, 0, None)
    return drives, drives + gain


# gain at a drive

def test_gain_at_drive_interpolates_in_either_order():
    pin = [-10.0, -5.0, 0.0]
    pout = [8.0, 12.0, 16.5]
    assert gain_at_drive(pin, pout, -2.5) == pytest.approx(16.75)
    assert gain_at_drive(pin[::-1], pout[::-1], -2.5) == pytest.approx(16.75)


def test_gain_at_drive_fails_outside_or_on_bad_input():
    with pytest.raises(ValueError):
        gain_at_drive([-10.0, 0.0], [8.0, 16.0], 0.5)
    with pytest.raises(ValueError):
        gain_at_drive([-10.0, -10.0], [8.0, 16.0], -10.0)
    with pytest.raises(ValueError):
        gain_at_drive([-10.0, np.nan], [8.0, 16.0], -5.0)
    with pytest.raises(ValueError):
        gain_at_drive([-10.0], [8.0], -10.0)


# compression figures

def test_compression_of_a_compressing_ladder():
    # 18 dB flat to -14 dBm of drive, then 0.25 dB less gain for each dB of drive
    pin, pout = soft_ladder(18.0, -0.25, -14.0, np.arange(-24.0, -6.0, 0.25))
    figures, reasons = compression(18.0, pin, pout)
    assert reasons == []
    # +6 dBm: 18 - 0.25 (p + 14) = 6 - p gives p = -11.333, gain 17.333
    assert figures["dev6_db"] == pytest.approx(-2 / 3, abs=1e-3)
    # +8 dBm: p = -8.667, gain 16.667
    assert figures["dev8_db"] == pytest.approx(-4 / 3, abs=1e-3)
    # 6.02 dB less drive lies on the flat part
    assert figures["flat6_db"] == pytest.approx(-2 / 3, abs=1e-3)


def test_compression_sign_follows_expansion_and_flatness_is_local():
    # 12 dB, rising 0.5 dB a dB from -12 dBm of drive
    pin, pout = soft_ladder(12.0, 0.5, -12.0, np.arange(-20.0, 0.0, 0.2))
    figures, reasons = compression(12.0, pin, pout)
    assert reasons == []
    # +6 dBm: 12 + 0.5 (p + 12) = 6 - p gives p = -8, gain 14
    assert figures["dev6_db"] == pytest.approx(2.0, abs=1e-3)
    # 6.02 dB below -8 dBm is -14.02 dBm, still flat at 12 dB
    assert figures["flat6_db"] == pytest.approx(2.0, abs=1e-3)
    # with the small-signal gain 0.1 dB lower, deviations grow and flatness stays
    shifted, _ = compression(11.9, pin, pout)
    assert shifted["dev6_db"] == pytest.approx(2.1, abs=1e-3)
    assert shifted["flat6_db"] == pytest.approx(figures["flat6_db"], abs=1e-9)


def test_compression_reports_what_the_ladder_misses():
    pin, pout = soft_ladder(18.0, -0.25, -14.0, [-18.0, -14.0, -12.0, -11.0])
    figures, reasons = compression(18.0, pin, pout)
    assert figures["dev8_db"] is None and figures["dev6_db"] is not None
    assert len(reasons) == 1 and "+8 dBm" in reasons[0]

    high = pin[1:]
    figures, reasons = compression(18.0, high, pout[1:])
    # -11.33 dBm less 6.02 dB lies below the lowest drive left, -14 dBm
    assert figures["flat6_db"] is None and figures["dev6_db"] is not None
    assert any("below the ladder" in reason for reason in reasons)

    figures, reasons = compression(18.0, pin + 10, pout + 10)
    assert figures["dev6_db"] is None and figures["flat6_db"] is None
    assert any("starts above" in reason for reason in reasons)


def test_compression_fails_on_a_garbled_ladder():
    with pytest.raises(ValueError):
        compression(18.0, [-10.0, -9.0, -8.0], [8.0, 7.0, 9.0])
    with pytest.raises(ValueError):
        compression(float("nan"), [-10.0, -9.0], [8.0, 9.0])
    with pytest.raises(ValueError):
        compression(18.0, [-10.0, -9.0], [8.0])


# steps to the next code

def test_next_code_steps_in_either_order():
    codes = [3, 4, 5, 7]
    values = [-0.10, 0.05, 0.25, 0.40]
    steps = next_code_steps(codes, values)
    assert steps[3] == pytest.approx(0.15)
    assert steps[4] == pytest.approx(0.20)
    assert steps[5] is None and steps[7] is None
    backwards = next_code_steps(codes[::-1], values[::-1])
    assert backwards[3] == pytest.approx(0.15) and backwards[4] == pytest.approx(0.20)
    assert backwards[5] is None and backwards[7] is None


def test_next_code_steps_skip_missing_values_and_fail_on_bad_input():
    steps = next_code_steps([0, 1, 2], [0.1, None, 0.3])
    assert steps == {0: None, 1: None, 2: None}
    with pytest.raises(ValueError):
        next_code_steps([0, 0], [0.1, 0.2])
    with pytest.raises(ValueError):
        next_code_steps([0, 1], [0.1])


# rows of one corner

def test_code_rows_round_trip(tmp_path):
    path = tmp_path / "sweep.csv"
    rows = [
        {"code": 0, "ss_estimate_db": 9.1, "ss_db": 9.0, "dev6_db": 1.25, "dev8_db": 1.5,
         "flat6_db": 0.75, "top_dbm": 11.2, "reason": ""},
        {"code": 1, "ss_estimate_db": 9.4, "ss_db": 9.3, "dev6_db": 1.0, "dev8_db": None,
         "flat6_db": 0.5, "top_dbm": 7.5, "reason": "the ladder never reaches +8 dBm"},
        {"code": 2, "reason": "simulation failed: ngspice failed"},
    ]
    write_code_rows(path, rows)
    back = read_code_rows(path)
    assert [row["code"] for row in back] == [0, 1, 2]
    assert back[0]["dev6_db"] == pytest.approx(1.25) and back[0]["reason"] == ""
    assert back[1]["dev8_db"] is None and "never reaches" in back[1]["reason"]
    assert back[2]["ss_db"] is None and back[2]["reason"].startswith("simulation failed")


def test_code_rows_fail_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(ValueError):
        read_code_rows(tmp_path / "none.csv")

    path = tmp_path / "sweep.csv"
    good = {"code": 4, "ss_estimate_db": 9.1, "ss_db": 9.0, "dev6_db": 1.0, "dev8_db": 1.5,
            "flat6_db": 0.75, "top_dbm": 11.2, "reason": ""}
    write_code_rows(path, [good])
    text = path.read_text()

    garbled_texts = [
        text.replace("flat6_db", "flat_db"),
        text.replace("1.5000", "1.5x"),
        text.replace(",11.2000", ""),
        text.replace("0.7500", ""),
        text + text.splitlines()[1] + "\n",
        text.replace("\n4,", "\n32,"),
    ]
    for garbled in garbled_texts:
        path.write_text(garbled)
        with pytest.raises(ValueError):
            read_code_rows(path)


def test_code_rows_refuse_an_unknown_field(tmp_path):
    with pytest.raises(ValueError):
        write_code_rows(tmp_path / "sweep.csv", [{"code": 0, "gain": 1.0}])
