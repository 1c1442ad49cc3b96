import pytest

from bench import headroom

LISTING = """
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xd.xcore.x1.xm1.ms m.xd.xcore.x1.xm2.ms m.xd.xrin.xsw4.msky1
      model xd.xcore.x1.xm1:nlo xd.xcore.x1.xm2:plo xd.xrin.xsw4:nlowvt
        vds              0.400000              -0.900000              0.002000
      vdsat              0.150000              -0.100000              0.050000
         id           3.0e-05           -3.0e-05           1.0e-06

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xd.xcore.x4.xm1.ms
      model xd.xcore.x4.xm1:nlo
        vds               0.300000
      vdsat               0.120000
         id           4.5e-04
"""


def test_margins_and_worst():
    judged, skipped = headroom.margins(headroom.parse(LISTING), ["xrin."])
    assert judged["m.xd.xcore.x1.xm1"] == pytest.approx(0.25)
    assert judged["m.xd.xcore.x1.xm2"] == pytest.approx(0.80)   # PMOS signs folded
    assert judged["m.xd.xcore.x4.xm1"] == pytest.approx(0.18)
    assert skipped == ["m.xd.xrin.xsw4"]
    assert min(judged, key=judged.get) == "m.xd.xcore.x4.xm1"


DUMMY = """
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xd.xc.x606 m.xd.xc.x12
      model xd.xc.x606:plo xd.xc.x12:nlo
        vds              0.000000              0.000500
      vdsat             -0.300000              0.100000
         id           0.0           2.0e-05
"""


def test_tied_off_dummy_is_not_judged():
    judged, skipped = headroom.margins(headroom.parse(LISTING + DUMMY), ["xrin."])
    assert "m.xd.xc.x606" in skipped and "m.xd.xc.x606" not in judged
    assert judged["m.xd.xc.x12"] == pytest.approx(-0.0995)   # a live device near zero VDS is judged
    assert min(judged, key=judged.get) == "m.xd.xc.x12"


def test_command_counts_dummies(tmp_path, capsys):
    path = tmp_path / "op.txt"
    path.write_text(LISTING + DUMMY.replace("0.000500", "0.500000"))
    assert headroom.main([str(path), "--exclude", "xrin.=trim switches, in triode"]) == 0
    out = capsys.readouterr().out
    assert "not judged, 1 devices with the drain tied to the source" in out
    assert out.strip().endswith("headroom_v = 0.1800")


def test_switch_is_worst_unless_excluded():
    judged, _ = headroom.margins(headroom.parse(LISTING))
    assert min(judged.values()) == pytest.approx(-0.048)


def test_command_prints_smallest(tmp_path, capsys):
    path = tmp_path / "op.txt"
    path.write_text(LISTING)
    assert headroom.main([str(path), "--exclude", "xrin.=trim switches, in triode"]) == 0
    out = capsys.readouterr().out
    assert out.strip().endswith("headroom_v = 0.1800")
    assert "not judged, xrin.: trim switches, in triode" in out


def test_exclude_needs_reason(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(LISTING)
    with pytest.raises(SystemExit):
        headroom.main([str(path), "--exclude", "xrin."])


@pytest.mark.parametrize("text, message", [
    ("", "no devices"),
    (LISTING.replace("0.120000", "n/a"), "not a number"),
    (LISTING.replace("      vdsat               0.120000\n", ""), "has no vdsat"),
    (LISTING.replace("0.300000", "0.3 0.4"), "does not match"),
    (LISTING.replace("m.xd.xcore.x4.xm1.ms", "m.xd.xcore.x1.xm1.ms"), "repeated"),
])
def test_garbled_listings(text, message):
    with pytest.raises(headroom.ListingError, match=message):
        headroom.margins(headroom.parse(text))


def test_missing_file(tmp_path, capsys):
    assert headroom.main([str(tmp_path / "absent.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


# The trim switch of LISTING as an extractor names it: X4, with its source
# and drain in the order the extractor found them.
CELLS = """
.subckt rin vg trim4 vss
X4 vss trim4 vg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X7 vg vg vg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends rin
"""
EXTRACTED = LISTING.replace("m.xd.xrin.xsw4.msky1", "m.xd.xrin.x4.msky1")


@pytest.fixture
def extracted(tmp_path):
    listing, cells = tmp_path / "op.txt", tmp_path / "cells.spice"
    listing.write_text(EXTRACTED)
    cells.write_text(CELLS)
    return str(listing), str(cells)


def test_exclude_by_channel_net(extracted, capsys):
    listing, cells = extracted
    assert headroom.main([listing, "--netlist", cells,
                          "--exclude-by", "xd.xrin:rin:channel:vg=trim switches"]) == 0
    out = capsys.readouterr().out
    assert "not judged, 2 devices by xd.xrin:rin:channel:vg: trim switches" in out
    assert out.strip().endswith("headroom_v = 0.1800")


def test_exclude_by_gate_net(extracted, capsys):
    listing, cells = extracted
    assert headroom.main([listing, "--netlist", cells,
                          "--exclude-by", "xd.xrin:rin:gate:trim4=trim switches"]) == 0
    assert capsys.readouterr().out.strip().endswith("headroom_v = 0.1800")


@pytest.mark.parametrize("rule, message", [
    ("xd.xrin:rin:gate:nothere=x", "picks no device"),
    ("xd.xrin:rin:bulk:vss=x", "is not gate or channel"),
    ("xd.xrin:rin:vg=x", "is not PREFIX:CELL:TERMINAL:NETS"),
    ("xd.xrin:absent:gate:vg=x", "no subcircuit absent"),
])
def test_exclude_by_refuses_a_rule_it_cannot_apply(extracted, capsys, rule, message):
    listing, cells = extracted
    assert headroom.main([listing, "--netlist", cells, "--exclude-by", rule]) == 1
    assert message in capsys.readouterr().err


def test_exclude_by_needs_the_netlist(extracted):
    listing, _ = extracted
    with pytest.raises(SystemExit):
        headroom.main([listing, "--exclude-by", "xd.xrin:rin:gate:trim4=trim switches"])


def test_missing_netlist_fails(extracted, tmp_path, capsys):
    listing, _ = extracted
    assert headroom.main([listing, "--netlist", str(tmp_path / "absent.spice"),
                          "--exclude-by", "xd.xrin:rin:gate:trim4=trim switches"]) == 1
    assert "cannot read" in capsys.readouterr().err
