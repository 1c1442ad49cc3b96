import pytest

from elastic_ohm import bench, trim

LOG = """Circuit: * run at tt
result tester_vin0 0.699195
"result tester_iout0 0.00064482"
result tester_vin1 1.49596
result tester_iout1 0.000321123
Note: Simulation executed from .control section
"""


def test_parse_readings():
    values = bench.parse(LOG)
    assert values == {"tester_vin0": 0.699195, "tester_iout0": 0.00064482,
                      "tester_vin1": 1.49596, "tester_iout1": 0.000321123}


def test_garbled_result_line():
    with pytest.raises(bench.SimulationError, match="unreadable"):
        bench.parse("result tester_vin0 nan-ish\n")


def test_conductance_uses_pin_voltage_in_either_order():
    values = bench.parse(LOG)
    expected = (0.00064482 - 0.000321123) / (1.49596 - 0.699195)
    assert bench.conductance(values, "tester") == pytest.approx(expected)
    assert bench.conductance(values, "tester", low=1, high=0) == pytest.approx(expected)
    # against the nominal 0.8 V step the figure would read 0.4% low
    assert bench.conductance(values, "tester") > (0.00064482 - 0.000321123) / 0.8


def test_tester_file_feeds_the_solver(tmp_path):
    path = bench.tester_file(bench.parse(LOG), "tester", tmp_path / "tester.csv")
    assert path.read_text().splitlines()[0] == "vin_v,iout_a,code"
    assert trim.solve(path) == 15


def test_set_code_bits():
    lines = bench.set_code(23).splitlines()
    assert lines == [f"alter vtrim{bit} dc = {level} * bench_vdd" for bit, level in enumerate((1, 1, 1, 0, 1))]


def test_settings_must_come_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.SimulationError, match="SIGNOFF_HEADER is not set"):
        bench.deck("title", "op")


def test_command_turns_failures_into_exit_status(capsys):
    def failing():
        raise bench.SimulationError("tester: no reading for tester_vin0")

    with pytest.raises(SystemExit) as stop:
        bench.command(failing, "trim")
    assert stop.value.code == 1
    assert "trim bench failed: tester: no reading for tester_vin0" in capsys.readouterr().err
