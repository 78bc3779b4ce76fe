import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet_tables  # noqa: E402
from erdrive_measure.records import write_records  # noqa: E402

SUMMARY = {"tone_dbm": -12.0, "ss_gain_db": 18.0, "dev6_db": 0.1, "dev8_db": -0.2,
           "flat6_db": 0.05, "p1db_dbm": 11.5, "psat_dbm": 13.9, "pae_p1db_pct": 26.7,
           "ampm_deg": 1.4}


def records(folder, corners=datasheet_tables.CORNERS):
    flatness, summary = [], []
    for corner in corners:
        for role, code in (("code 16", 16), ("calibrated", 21)):
            # gain 18 dB up to +4 dBm out, 17.5 dB at +7.5 dBm and 17 dB at +9 dBm
            for pin, pout in ((-30.0, -12.0), (-14.0, 4.0), (-10.0, 7.5), (-8.0, 9.0)):
                flatness.append({"corner": corner, "role": role, "code": code, "pin_dbm": pin,
                                 "pout_dbm": pout, "flatness_db": pout - pin - 18.0})
            summary.append({"corner": corner, "role": role, "code": code, **SUMMARY})
    write_records(folder / "model_flatness.csv", "flatness", "make model-records at commit x",
                  flatness)
    write_records(folder / "model_summary.csv", "summary", "make model-records at commit x",
                  summary)


def test_flatness_table_reads_each_level(tmp_path):
    records(tmp_path)
    text = datasheet_tables.flatness(tmp_path)
    assert "make model-records at commit x" in text
    # +6 dBm lies 4/7 of the way from +4 to +7.5 dBm, and +8 dBm a third from +7.5 to +9 dBm
    assert ("   * - tt\n     - 21 (calibrated)\n     - +0.000\n     - +0.000\n     - -0.286\n"
            "     - -0.667\n") in text
    assert "     - 11.50\n     - 13.90\n     - 26.7\n     - 1.40" in text


def test_flatness_table_needs_every_corner(tmp_path):
    records(tmp_path, corners=("tt", "ss_cold", "ss_hot"))
    with pytest.raises(ValueError):
        datasheet_tables.flatness(tmp_path)


def test_flatness_table_needs_its_records(tmp_path):
    with pytest.raises(ValueError):
        datasheet_tables.flatness(tmp_path)
