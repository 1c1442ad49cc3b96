import pytest

from bench import decks
from elastic_ohm import trim

LOG = """Circuit: * run at tt
result tester_vin0 0.699195
"result tester_iout0 0.00064482"
result tester_vin1 1.49596
result tester_iout1 0.000321123
Note: Simulation executed from .control section
"""


def test_parse_readings():
    values = decks.parse(LOG)
    assert values == {"tester_vin0": 0.699195, "tester_iout0": 0.00064482,
                      "tester_vin1": 1.49596, "tester_iout1": 0.000321123}


def test_garbled_result_line():
    with pytest.raises(decks.SimulationError, match="unreadable"):
        decks.parse("result tester_vin0 nan-ish\n")


def test_conductance_uses_pin_voltage_in_either_order():
    values = decks.parse(LOG)
    expected = (0.00064482 - 0.000321123) / (1.49596 - 0.699195)
    assert decks.conductance(values, "tester") == pytest.approx(expected)
    assert decks.conductance(values, "tester", low=1, high=0) == pytest.approx(expected)
    # against the nominal 0.8 V step the figure would read 0.4% low
    assert decks.conductance(values, "tester") > (0.00064482 - 0.000321123) / 0.8


def test_tester_file_feeds_the_solver(tmp_path):
    path = decks.tester_file(decks.parse(LOG), "tester", tmp_path / "tester.csv")
    assert path.read_text().splitlines()[0] == "vin_v,iout_a,code"
    assert trim.solve(path) == 15


def test_set_code_bits():
    lines = decks.set_code(23).splitlines()
    assert lines == [f"alter etrim{bit} gain = {level}" for bit, level in enumerate((1, 1, 1, 0, 1))]


def test_settings_must_come_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(decks.SimulationError, match="SIGNOFF_HEADER is not set"):
        decks.deck("title", "op")


def test_command_turns_failures_into_exit_status(capsys):
    def failing():
        raise decks.SimulationError("tester: no reading for tester_vin0")

    with pytest.raises(SystemExit) as stop:
        decks.command(failing, "trim")
    assert stop.value.code == 1
    assert "trim bench failed: tester: no reading for tester_vin0" in capsys.readouterr().err
