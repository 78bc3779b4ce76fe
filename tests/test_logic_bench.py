import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

CHECK_LOG = """erdrive_model: comparator offset 0 V
FAIL tt/0dB/0mV: final code against the settled search: code 20 with decisions 01011, the settled search gives 21 with 01010
logic_check: case tt/0dB/0mV ends at code 20, settled search 21, decisions 01011, 1 failed
logic_check: case tt/none/0mV ends at code 0, settled search 0, decisions 11111, 0 failed
logic_check: 2 cases, 280 checks, 1 failed, 0 unknown outputs
"""

RESET_LOG = "logic_reset: 1073 samples, 2 unknown outputs, 5 failed\n"

HEADER = "case,corner,tone_db,offset_mv,release_ns,expect\n"


def write_cases(tmp_path, text):
    path = tmp_path / "cases.csv"
    path.write_text(text)
    return path


def test_check_log_gives_failures_and_final_codes():
    failed, unknown, ends = logic.parse_check(CHECK_LOG, ["tt/0dB/0mV", "tt/none/0mV"])
    assert (failed, unknown) == (1, 0)
    assert ends == {"tt/0dB/0mV": 20, "tt/none/0mV": 0}
    assert logic.failure_lines(CHECK_LOG)[0].startswith("FAIL tt/0dB/0mV: final code")


def test_reset_and_level_logs():
    assert logic.parse_reset(RESET_LOG) == (5, 2)
    level = "logic_check: level -12.286568 dBm at code 21 after 2 calibrations, -0.013 dB from +6 dBm\n"
    assert logic.parse_level(level) == pytest.approx(-12.286568)


@pytest.mark.parametrize("text", [
    CHECK_LOG.replace("logic_check: 2 cases, 280 checks, 1 failed, 0 unknown outputs\n", ""),
    CHECK_LOG.replace("280 checks", "2x0 checks"),
    CHECK_LOG + "logic_check: 2 cases, 280 checks, 0 failed, 0 unknown outputs\n",
    CHECK_LOG.replace("1 failed, 0 unknown", "0 failed, 0 unknown"),
    CHECK_LOG.replace("logic_check: case tt/none/0mV", "logic_check: case tt/none/4mV"),
    "",
])
def test_check_log_without_a_sound_summary_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_check(text, ["tt/0dB/0mV", "tt/none/0mV"])


@pytest.mark.parametrize("text", [
    "",
    "logic_reset: 1073 samples, unknown outputs, 5 failed\n",
    "logic_reset: 0 samples, 0 unknown outputs, 0 failed\n",
    RESET_LOG + RESET_LOG,
])
def test_reset_log_without_a_sound_summary_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def test_case_list_reads_remarks_and_no_tone(tmp_path):
    path = write_cases(tmp_path, HEADER + "# remark\ntt/none/0mV,tt,none,0,3,limit\n"
                       "ss_hot/-2dB/+4mV,ss_hot,-2,4,30,search\n")
    cases = logic.read_cases(path)
    assert [case.name for case in cases] == ["tt/none/0mV", "ss_hot/-2dB/+4mV"]
    assert cases[0].tone_db is None and cases[1].tone_db == -2.0
    assert cases[1].offset_mv == 4.0 and cases[1].expect == "search"


@pytest.mark.parametrize("row", [
    "tt/x,typical,0,0,3,search",
    "tt/x,tt,loud,0,3,search",
    "tt/x,tt,0,0,3",
    "tt/x,tt,0,nan,3,search",
    "tt/x,tt,0,0,25,search",
    "tt/x,tt,0,0,50,search",
    "tt/x,tt,0,0,3,near",
    "tt x,tt,0,0,3,search",
    "tt/0dB/0mV,tt,0,0,3,search",
])
def test_case_list_with_a_bad_row_fails(tmp_path, row):
    path = write_cases(tmp_path, HEADER + "tt/0dB/0mV,tt,0,0,12,flattest\n" + row + "\n")
    with pytest.raises(logic.BenchError):
        logic.read_cases(path)


def test_case_list_without_its_header_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_cases(write_cases(tmp_path, "tt/0dB/0mV,tt,0,0,12,flattest\n"))


def test_committed_case_list_covers_every_corner():
    cases = logic.read_cases(logic.CASE_LIST)
    assert {case.corner for case in cases} == set(logic.CORNERS)
    assert {case.expect for case in cases} == set(logic.EXPECTATIONS)


def test_bench_without_its_tools_fails_without_figures(tmp_path):
    environment = dict(os.environ, PATH="", SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")],
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "failures" not in run.stdout and "unknown_outputs" not in run.stdout
    assert "iverilog is not installed" in run.stderr
