import pytest

from bench import noise_report

LISTING = """frequency = 1.000000e+06
inoise_spectrum = 2.0e-08
onoise.m.xd.xcore.x4.xm2.msky130_fd_pr__nfet_01v8_lvt = 3.0e-12
onoise.m.xd.xcore.x4.xm2.msky130_fd_pr__nfet_01v8_lvt.id = 2.9e-12
onoise.m.xd.xcore.x4.xm2.msky130_fd_pr__nfet_01v8_lvt.1overf = 0.5e-12
onoise_r.xd.xcore.x4.xrs1.rbody = 6.0e-12
onoise_r.xd.xcore.x4.xrs1.rbody_thermal = 6.0e-12
onoise_r.xd.xcore.x4.xrs1.rbody_1overf = 0
onoise_spectrum = 8.0e-12
"""


def test_whole_devices_only():
    total, devices = noise_report.contributions(LISTING)
    assert total == 8.0e-12
    assert devices == {"m.xd.xcore.x4.xm2": 3.0e-12, "r.xd.xcore.x4.xrs1.rbody": 6.0e-12}


def test_ranking_largest_first(tmp_path, capsys):
    path = tmp_path / "noise.txt"
    path.write_text(LISTING)
    assert noise_report.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "total 16.00 nV/rtHz input-referred"
    assert lines[1].split()[-1] == "r.xd.xcore.x4.xrs1.rbody" and "12.00 nV/rtHz" in lines[1]
    assert lines[2].split()[-1] == "m.xd.xcore.x4.xm2" and "6.00 nV/rtHz" in lines[2]
    assert all("=" not in line for line in lines)


@pytest.mark.parametrize("text, message", [
    ("", "no onoise_spectrum"),
    (LISTING.replace("3.0e-12\n", "three\n", 1), "not a number"),
    (LISTING + "garbage line\n", "not a 'name = value' line"),
    ("onoise_spectrum = 1e-12\n", "no device contributions"),
])
def test_garbled_listings(text, message):
    with pytest.raises(noise_report.ReportError, match=message):
        noise_report.contributions(text)


def test_missing_file(tmp_path, capsys):
    assert noise_report.main([str(tmp_path / "absent.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err
