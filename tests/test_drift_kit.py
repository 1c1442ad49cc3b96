import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import drift_kit  # noqa: E402

CORNER = {"name": "ss_1v62_85", "process": "ss", "vdd": 1.62, "temp": 85, "res": "high", "cap": "high",
          "params": {"vref": 0.5}}


def test_ngspice_header_takes_the_corner_files():
    text = drift_kit.header(CORNER, "ngspice")
    assert "ngspice/corners/ss.spice" in text
    assert "ngspice/r+c/res_high__cap_high__lin.spice" in text
    assert "combined" not in text


def test_signoff_header_takes_the_combined_library():
    text = drift_kit.header(dict(CORNER, res="typical", cap="typical"), "signoff")
    assert "combined/continuous/parameters_res_nom.spice" in text
    assert "combined/rescap/res_typical__cap_typical.spice" in text


def test_a_missing_corner_file_fails():
    with pytest.raises(drift_kit.DriftError, match="the kit has no"):
        drift_kit.header(dict(CORNER, process="xx"), "ngspice")


def test_combined_coefficient_goes_into_a_renamed_card():
    text = drift_kit.resistor(CORNER, "combined", "compensated")
    assert "tc1 = -0.00262" in text
    assert "tc1 = -1.47e-3" not in text
    assert "sky130_fd_pr__res_xhigh_po_5p73" not in text
    assert "sky130_fd_pr__res_xhigh_po__base" not in text
    assert "XX m b vss eo_drift_xhigh_5p73 l=" in text
    assert text.count("vss eo_drift_unit") == 51


def test_ngspice_card_is_left_alone():
    text = drift_kit.resistor(CORNER, "ngspice", "compensated")
    assert "XX m b vss sky130_fd_pr__res_xhigh_po_5p73 l=5.5" in text
    assert "eo_drift_xhigh" not in text


def test_drawn_array_is_the_circuit_as_it_stands():
    text = drift_kit.resistor(CORNER, "ngspice", "drawn")
    assert text == (drift_kit.ROOT / "circuit" / "eo_rin.spice").read_text()


def test_an_array_of_other_units_fails(tmp_path, monkeypatch):
    circuit = tmp_path / "circuit"
    circuit.mkdir()
    (circuit / "eo_rin.spice").write_text(".subckt eo_rin vin vg vss\nX1 vin vg vss sky130_fd_pr__res_high_po_1p41 l=40\n.ends\n")
    monkeypatch.setattr(drift_kit, "ROOT", tmp_path)
    with pytest.raises(drift_kit.DriftError, match="not 51"):
        drift_kit.resistor(CORNER, "ngspice", "drawn")


def test_a_changed_card_fails(tmp_path, monkeypatch):
    card = tmp_path / "base.spice"
    card.write_text(".subckt sky130_fd_pr__res_xhigh_po__base r1 r2 b\nrbody r1 r2 r=1k tc1=-1.2e-3\n.ends\n")
    monkeypatch.setattr(drift_kit, "XHIGH_BASE", card)
    with pytest.raises(drift_kit.DriftError, match="card has changed"):
        drift_kit.resistor(CORNER, "combined", "compensated")
