"""The pin view rtl/ldo_pins.sv against its self-checking Icarus bench (make pins)."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_pin_view_bench_passes():
    for tool in ("iverilog", "vvp", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the pin view's bench needs Icarus Verilog and make")
    run = subprocess.run(["make", "-s", "pins"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, f"make pins failed:\n{run.stdout[-4000:]}\n{run.stderr[-4000:]}"
    lines = run.stdout.splitlines()
    assert not [line for line in lines if line.startswith("FAIL")]
    # the bench ran to its count, with every case passed
    assert any(line.endswith("passed, 0 failed") for line in lines), run.stdout[-2000:]
