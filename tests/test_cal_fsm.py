import re

from icarus import ROOT, run_bench

SOURCES = [ROOT / "tests" / "cases" / "cal_fsm_tb.sv", ROOT / "rtl" / "cal_fsm.sv",
           ROOT / "model" / "calibration_harness.sv"]


def test_cal_fsm_testbench(tmp_path):
    log, status = run_bench(tmp_path / "cal_fsm_tb.vvp", SOURCES, "the logic cannot be checked",
                            timeout=300)
    counts = re.search(r"cal_fsm_tb: (\d+) passed, (\d+) failed", log)
    unknown = re.search(r"unknown_outputs = (\d+)", log)
    assert counts and unknown, log
    assert status == 0, log
    assert int(counts.group(1)) > 2000 and int(counts.group(2)) == 0, log
    assert int(unknown.group(1)) == 0, log
