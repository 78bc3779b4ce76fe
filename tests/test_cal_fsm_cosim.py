import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "cases" / "cal_fsm_cosim_tb.sv", ROOT / "rtl" / "cal_fsm_cosim.sv",
           ROOT / "rtl" / "cal_fsm.sv"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the wrapper cannot be checked")
    return path


def test_wrapper_carries_code_and_code_at_limit(tmp_path):
    image = tmp_path / "cal_fsm_cosim_tb.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                         timeout=120)
    log = run.stdout + run.stderr
    result = re.search(r"cal_fsm_cosim_tb: (\d+) failed", log)
    assert run.returncode == 0 and result, log
    assert int(result.group(1)) == 0, log
    assert log.count("pass ") == 4, log
