"""The decks' own trim step must choose the code that the product solver does."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from elastic_ohm import trim

BENCH = Path(__file__).resolve().parent.parent / "bench"

# An ideal stand-in for the macro: the pin draws (v - 0.5) G0 and the output
# carries 0.7 mA less that current, as the real circuit does at code 0.
DECK = """trim step against an ideal macro
.param vdd=1.8 vref=0.5 vadc=0.9 ibias=10u
.include {bench}/fixture.spice
Vinput vin_drive 0 dc 1.0
Bpin vin 0 i = (v(vin) - 0.5) * {conductance}
Bout out 0 i = 0.7m - (v(vin) - 0.5) * {conductance}
Rbias ibias 0 1k
Rref vref 0 1meg
.include {bench}/trim_at_corner.spice
.control
set numdgt=12
print trim_vin_low trim_iout_low trim_vin_high trim_iout_high
.endc
.end
"""


def run_step(tmp_path, ratio):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "step.sp"
    # sign-off runs ngspice in its HSPICE-compatible mode, which the fixture's
    # expressions need
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    deck.write_text(DECK.format(bench=BENCH, conductance=0.40625e-3 / ratio))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("ratio", [0.8125, 0.9, (75 + 0.45) / 80, (75 + 0.55) / 80, 1.0, 1.0979, 1.2])
def test_same_code_as_the_solver(tmp_path, ratio):
    status, log = run_step(tmp_path, ratio)
    code = re.search(r"^trim_code = (\S+)", log, re.MULTILINE)
    readings = {name: re.search(rf"^{name} = (\S+)", log, re.MULTILINE)
                for name in ("trim_vin_low", "trim_iout_low", "trim_vin_high", "trim_iout_high")}
    assert status == 0 and code and all(readings.values()), log[-2000:]
    vin_low, iout_low, vin_high, iout_high = (match.group(1) for match in readings.values())
    tester = tmp_path / "tester.csv"
    tester.write_text(f"vin_v,iout_a,code\n{vin_low},{iout_low},0\n{vin_high},{iout_high},0\n")
    assert round(float(code.group(1))) == trim.solve(tester)


@pytest.mark.parametrize("ratio", [0.80, 1.21])
def test_refuses_what_the_solver_refuses(tmp_path, ratio):
    status, log = run_step(tmp_path, ratio)
    assert "trim refused" in log
    assert not re.search(r"^trim_code = ", log, re.MULTILINE)
