import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "cases" / "cal_fsm_tb.sv", ROOT / "rtl" / "cal_fsm.sv",
           ROOT / "model" / "calibration_harness.sv"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the logic cannot be checked")
    return path


def test_cal_fsm_testbench(tmp_path):
    image = tmp_path / "cal_fsm_tb.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    run = subprocess.run([tool("vvp"), "-n", str(image)],
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    counts = re.search(r"cal_fsm_tb: (\d+) passed, (\d+) failed", log)
    unknown = re.search(r"unknown_outputs = (\d+)", log)
    assert counts and unknown, log
    assert run.returncode == 0, log
    assert int(counts.group(1)) > 2000 and int(counts.group(2)) == 0, log
    assert int(unknown.group(1)) == 0, log
