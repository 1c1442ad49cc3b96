import subprocess
import sys
from pathlib import Path

import pytest

from elastic_ohm import trim

CASES = Path(__file__).resolve().parent / "cases"


def write_readings(path, rows):
    path.write_text("vin_v,iout_a,code\n" + "".join(f"{v},{i},{c}\n" for v, i, c in rows))
    return path


def ideal_readings(ratio, low=0.7, high=1.5, sink=0.7e-3):
    conductance = 0.40625e-3 / ratio
    return [(low, sink - (low - 0.5) * conductance, 0), (high, sink - (high - 0.5) * conductance, 0)]


# KNOWN CODES
@pytest.mark.parametrize("name, code", [("code0", 0), ("code15", 15), ("code31", 31),
                                        ("code23_reversed", 23), ("code6_pin_voltage", 6)])
def test_case_files(name, code):
    assert trim.solve(CASES / f"trim_{name}.csv") == code


@pytest.mark.parametrize("code", range(32))
def test_every_code_both_orders(tmp_path, code):
    rows = ideal_readings((65 + code) / 80)
    assert trim.solve(write_readings(tmp_path / "forward.csv", rows)) == code
    assert trim.solve(write_readings(tmp_path / "reverse.csv", rows[::-1])) == code


def test_rounds_to_nearest_conductance(tmp_path):
    # 0.4 LSB above code 10 stays at 10, 0.6 LSB above goes to 11
    assert trim.solve(write_readings(tmp_path / "a.csv", ideal_readings((75.4) / 80))) == 10
    assert trim.solve(write_readings(tmp_path / "b.csv", ideal_readings((75.6) / 80))) == 11


def test_sink_current_drops_out(tmp_path):
    rows = ideal_readings(1.0, sink=0.66e-3)
    assert trim.solve(write_readings(tmp_path / "sink.csv", rows)) == 15


def test_range_ends(tmp_path):
    assert trim.solve(write_readings(tmp_path / "low.csv", ideal_readings(0.8125))) == 0
    assert trim.solve(write_readings(tmp_path / "high.csv", ideal_readings(1.20))) == 31


# REFUSED FILES
@pytest.mark.parametrize("name, message", [
    ("missing_row", "expected 2 readings"),
    ("extra_row", "expected 2 readings"),
    ("not_a_number", "not a number"),
    ("code_not_zero", "code 0"),
    ("clipped", "clipped"),
    ("below_range", "outside the trimmable range"),
    ("above_range", "outside the trimmable range"),
])
def test_refused_files(name, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.solve(CASES / f"trim_{name}.csv")


def test_clipped_high_reading_either_order(tmp_path):
    rows = [(0.7, 0.62e-3, 0), (1.5, 0.05e-3, 0)]
    for order, name in ((rows, "a.csv"), (rows[::-1], "b.csv")):
        with pytest.raises(trim.TrimError, match="clipped"):
            trim.solve(write_readings(tmp_path / name, order))


def test_two_readings_at_one_voltage(tmp_path):
    with pytest.raises(trim.TrimError, match="one reading near"):
        trim.solve(write_readings(tmp_path / "same.csv", [(0.7, 0.6e-3, 0), (0.7, 0.6e-3, 0)]))


def test_rising_current_refused(tmp_path):
    with pytest.raises(trim.TrimError, match="does not fall"):
        trim.solve(write_readings(tmp_path / "up.csv", [(0.7, 0.3e-3, 0), (1.5, 0.6e-3, 0)]))


def test_wrong_columns(tmp_path):
    path = tmp_path / "columns.csv"
    path.write_text("vin,iout,code\n0.7,0.6e-3,0\n1.5,0.3e-3,0\n")
    with pytest.raises(trim.TrimError, match="columns"):
        trim.solve(path)


def test_empty_and_missing_file(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(trim.TrimError, match="no readings"):
        trim.solve(empty)
    with pytest.raises(trim.TrimError, match="cannot read"):
        trim.solve(tmp_path / "absent.csv")


def test_command_line():
    good = subprocess.run([sys.executable, "-m", "elastic_ohm.trim", str(CASES / "trim_code23_reversed.csv")],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.strip() == "code 23 (trim4..trim0 = 10111)"
    bad = subprocess.run([sys.executable, "-m", "elastic_ohm.trim", str(CASES / "trim_clipped.csv")],
                         capture_output=True, text=True)
    assert bad.returncode == 1
    assert "clipped" in bad.stderr and bad.stdout == ""
