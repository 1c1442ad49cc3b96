import pytest

from bench import netlist, split


def device(name, drain, gate, source, model="sky130_fd_pr__nfet_01v8_lvt"):
    return netlist.Device((name,), model, drain, gate, source, "vss")


def test_difference_known_answer_and_sign():
    assert split.difference_pct(266e-6, 334e-6) == pytest.approx(-22.667, abs=1e-3)
    assert split.difference_pct(334e-6, 266e-6) == pytest.approx(22.667, abs=1e-3)
    assert split.difference_pct(300e-6, 300e-6) == 0


@pytest.mark.parametrize("output, diode", [(0.0, 3e-4), (3e-4, -1e-6)])
def test_currents_must_be_positive(output, diode):
    with pytest.raises(ValueError, match="positive"):
        split.difference_pct(output, diode)


def test_pair_needs_one_source_node():
    devices = [device("a", "v3", "f2", "tail"), device("b", "v3", "f2", "other"), device("c", "d3", "f2r", "tail")]
    with pytest.raises(netlist.NetlistError, match="no single source node"):
        split.pair(devices)


def test_pair_needs_one_diode_node():
    devices = [device("a", "v3", "f2", "tail"), device("c", "d3", "f2r", "tail"), device("d", "d4", "f2r", "tail")]
    with pytest.raises(netlist.NetlistError, match="no single drain node"):
        split.pair(devices)
