import re

from icarus import ROOT, run_bench

SOURCES = [ROOT / "tests" / "cases" / "cal_fsm_cosim_tb.sv", ROOT / "rtl" / "cal_fsm_cosim.sv",
           ROOT / "rtl" / "cal_fsm.sv"]


def test_wrapper_carries_code_and_code_at_limit(tmp_path):
    log, status = run_bench(tmp_path / "cal_fsm_cosim_tb.vvp", SOURCES,
                            "the wrapper cannot be checked", timeout=120)
    result = re.search(r"cal_fsm_cosim_tb: (\d+) failed", log)
    assert status == 0 and result, log
    assert int(result.group(1)) == 0, log
    assert log.count("pass ") == 4, log
