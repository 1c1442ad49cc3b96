from pathlib import Path

import pytest

from bench import netlist, split, swing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def names(devices):
    return sorted(device.name for device in devices)


def test_flat_core_roles_in_either_orientation():
    prefix, found = swing.find_devices(netlist.read([CASES / "eo_core_flat_pd.spice"]))
    assert prefix == ("xdut", "xs", "xc")
    assert names(found["common_gate"]) == ["x0", "x1"]      # x2 has its gate on vss
    assert names(found["output_pmos"]) == ["x4", "x5"]      # x6 and x7 are dummies
    assert found["common_gate"][0].vector(prefix, "vdsat") == \
        "@m.xdut.xs.xc.x0.msky130_fd_pr__nfet_01v8_lvt[vdsat]"


def test_flat_core_pair():
    output, diode = split.pair(netlist.flatten(netlist.read([CASES / "eo_core_flat_pd.spice"]), "eo_core"))
    assert names(output) == ["x10", "x9"]
    assert names(diode) == ["x11"]                           # x12 is tied drain to source


def test_present_extraction_is_refused_by_the_macro():
    cells = netlist.read([CASES / "eo_core_extracted_excerpt.spice", CASES / "eo_core_flat_pd.spice"])
    devices = netlist.flatten(cells, "eo_core")
    assert names(netlist.channel(devices, ("out", "vg"), "n")) == ["x0", "x12", "x32", "x56"]
    assert names(netlist.channel(devices, ("v3", "vdd"), "p")) == ["x115", "x121"]
    output, diode = split.pair(devices)
    assert (len(output), len(diode)) == (3, 3)
    with pytest.raises(netlist.NetlistError, match="12 nodes for the 11 ports of eo_core"):
        swing.find_devices(cells)


def test_schematic_hierarchy():
    circuit = ROOT / "circuit"
    cells = netlist.read([circuit / "eo_core.spice", circuit / "eo_bias.spice", circuit / "eo_rin.spice",
                          circuit / "elastic_ohm.spice"])
    prefix, found = swing.find_devices(cells)
    assert prefix == ("xdut", "xs", "xc")
    assert names(found["common_gate"]) == ["x4.xmcg"]
    assert names(found["output_pmos"]) == ["x3.xmp"]
    assert found["output_pmos"][0].vector(prefix, "vds") == \
        "@m.xdut.xs.xc.x3.xmp.msky130_fd_pr__pfet_01v8_lvt[vds]"
    output, diode = split.pair(netlist.flatten(cells, "eo_core"))
    assert names(output) == ["x3.xmn"] and names(diode) == ["x3.xmnr"]


def test_first_definition_is_kept():
    cells = netlist.parse(".subckt a p n\nXm1 p g n n sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
                          ".subckt a p n\nXm2 n g p p sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n")
    assert names(netlist.flatten(cells, "a")) == ["xm1"]


@pytest.mark.parametrize("text, message", [
    (".subckt a p n\nXm1 p g n n sky130_fd_pr__nfet_01v8 w=1\n", "has no .ends"),
    (".ends\n", ".ends without .subckt"),
    ("+ w=1\n", "continuation with nothing"),
    (".subckt a p n\n.subckt b p\n.ends\n.ends\n", "inside .subckt"),
    (".subckt a p n\nXm1 p g n sky130_fd_pr__nfet_01v8 w=1\n.ends\n", "needs 4 nodes"),
    (".subckt a p n\nXb p n missing\n.ends\n", "no subcircuit missing"),
    (".subckt a p n\nXb p b\n.ends\n.subckt b p q\n.ends\n", "1 nodes for the 2 ports"),
])
def test_garbled_netlists(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.flatten(netlist.parse(text), "a")


def test_missing_file_and_missing_roles(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.read([tmp_path / "absent.spice"])
    text = (CASES / "eo_core_flat_pd.spice").read_text().replace("X4 v3", "X4 vx").replace("X5 vdd x3_g3 v3",
                                                                                           "X5 vdd x3_g3 vx")
    with pytest.raises(netlist.NetlistError, match="no output_pmos device"):
        swing.find_devices(netlist.parse(text))
