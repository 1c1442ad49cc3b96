"""The sink and its replica with the kit's length-of-diffusion parameters.

Extraction carries no sa or sb, so sign-off cannot see how the drawn
diffusions move the sink current. The block bench gives each finger the sa
and sb of its place in the drawn rows, and the idle current must stay within
the idle_current limits of 0.665 to 0.735 mA with them.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "blocks" / "eo_output_lod_tb.sp"


def run_bench():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the length-of-diffusion bench cannot run")
    result = subprocess.run(["ngspice", "-b", str(BENCH)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
    for name in ("isink_ma", "isink_no_lod_ma", "isink_isolated_replica_ma"):
        assert name in figures, f"{name} missing from the bench output"
    return {name: float(value) for name, value in figures.items()}


def test_drawn_diffusion_keeps_idle_current():
    figures = run_bench()
    assert 0.665 <= figures["isink_ma"] <= 0.735
    assert 0.665 <= figures["isink_no_lod_ma"] <= 0.735
