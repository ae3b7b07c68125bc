import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))


def run_module(module, folder, *args, vdd="1.2", corner="tt"):
    # one BLAS thread a run, because the machine's cores are shared with simulations
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, PYTHONPATH=str(ROOT),
                       OPENBLAS_NUM_THREADS="1")
    environment.pop("SIGNOFF_CORNER", None)
    if corner is not None:
        environment["SIGNOFF_CORNER"] = corner
    result = subprocess.run([sys.executable, "-m", f"rigtune.{module}", *args],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    figures = {}
    if result.returncode == 0:
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


@pytest.fixture
def run():
    return run_module
