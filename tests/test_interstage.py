import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import interstage  # noqa: E402
from erdrive_run import BenchError  # noqa: E402

HEADER = ('.temp 27\n.param vdd=1.8\n.include "/kit/cells.spice"\n'
          '.include "/project/spice/band_915.spice"\n.param vpa=3.3\n')


def test_header_takes_the_other_band_in_place_of_its_own():
    text = interstage.header_for_band(HEADER, Path("/project/spice/band_433.spice"))
    assert '.include "/project/spice/band_433.spice"' in text
    assert "band_915" not in text
    assert text.splitlines()[2] == '.include "/kit/cells.spice"'
    assert text.splitlines()[4] == ".param vpa=3.3"


def test_header_without_one_band_include_fails():
    for header in ['.include "/kit/cells.spice"\n',
                   '.include /a/band_915.spice\n.include /a/band_433.spice\n']:
        with pytest.raises(BenchError):
            interstage.header_for_band(header, Path("/a/band_433.spice"))


def test_band_files_are_found_beside_the_one_in_use(tmp_path):
    for band in ("915", "433"):
        (tmp_path / f"band_{band}.spice").write_text(".param carrier=1e9\n")
    (tmp_path / "passives.spice").write_text("")
    bands = interstage.band_files(tmp_path / "band_433.spice")
    assert bands == {"433": tmp_path / "band_433.spice", "915": tmp_path / "band_915.spice"}


def test_band_files_need_the_reference_and_another(tmp_path):
    (tmp_path / "band_915.spice").write_text("")
    with pytest.raises(BenchError):
        interstage.band_files(tmp_path / "band_915.spice")
    (tmp_path / "band_915.spice").unlink()
    (tmp_path / "band_433.spice").write_text("")
    (tmp_path / "band_868.spice").write_text("")
    with pytest.raises(BenchError):
        interstage.band_files(tmp_path / "band_433.spice")


def test_transimpedance_is_read_from_the_log():
    log = "Doing analysis at TEMP = 27\ntransimpedance_ohm = 131.833\nNote: done\n"
    assert interstage.read_transimpedance(log) == pytest.approx(131.833)


def test_missing_or_garbled_transimpedance_fails():
    for log in ["no figure here\n", "transimpedance_ohm = abc\n", "transimpedance_ohm = nan\n",
                "transimpedance_ohm = -5\n", "transimpedance_ohm = 0\n",
                "transimpedance_ohm = 1\ntranimpedance_ohm = 2\ntransimpedance_ohm = 3\n"]:
        with pytest.raises(BenchError):
            interstage.read_transimpedance(log)


def test_difference_is_signed_in_both_orders():
    assert interstage.difference_db(100.0, 200.0) == pytest.approx(6.0206, abs=1e-4)
    assert interstage.difference_db(200.0, 100.0) == pytest.approx(-6.0206, abs=1e-4)
    assert interstage.difference_db(133.88, 131.83) == pytest.approx(-0.134, abs=1e-3)
    with pytest.raises(BenchError):
        interstage.difference_db(0.0, 100.0)


def test_a_missing_header_fails(tmp_path, monkeypatch):
    for name, value in [("SIGNOFF_HEADER", str(tmp_path / "missing.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "cells.spice")),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_VPA", "3.3"), ("SIGNOFF_CORNER", "tt")]:
        monkeypatch.setenv(name, value)
    with pytest.raises(BenchError):
        interstage.main()
