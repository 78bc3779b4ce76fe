import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def tool(name, purpose):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so {purpose}")
    return path


def run_bench(image, sources, purpose, timeout):
    """Compile sources with Icarus into image, run it, and return its log and exit code."""
    compiled = subprocess.run(
        [tool("iverilog", purpose), "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run([tool("vvp", purpose), "-n", str(image)], capture_output=True,
                         text=True, timeout=timeout)
    return run.stdout + run.stderr, run.returncode
