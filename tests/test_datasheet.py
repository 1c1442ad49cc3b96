import json
import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
PLOT_FILES = ("thd_vs_frequency.png", "noise_spectrum.png", "zvg_vs_frequency.png",
              "loop_gain.png", "trim_error_histogram.png", "wake_up.png")
CORNERS = ("tt_1v80_27", "ss_1v62_m40", "ff_1v98_85", "ss_1v62_85", "ff_1v62_85_rhigh")
SPEC_FOLDER = "build/signoff/elastic_ohm/spec"
WAKE_FOLDER = f"{SPEC_FOLDER}/pd_wake"
EVENTS = (("pd_pulse", "pulse_us_0.1_vin_dc_1.0"), ("power_on", "vin_dc_1.0"), ("bias_late", "delay_us_8_vin_dc_1.0"))
TERMS = ("input_resistor", "sink_channel", "sink_degeneration", "sink_gate", "stage1")

# function_typical is met at its one corner, bandwidth meets its 50 MHz floor, and
# noise misses its 30 nV/rtHz ceiling at ss_1v62_m40
EXTRACTED = """row,where,value,unit,netlist
function_typical,tt_1v80_27 fin=1000000.0 vin_dc=1.0 vin_pp=1.0,0.4997,mS,schematic
bandwidth,tt_1v80_27 vin_dc=1.0,675.8,MHz,schematic
bandwidth,ss_1v62_m40 vin_dc=1.0,747.7,MHz,schematic
noise,tt_1v80_27 vin_dc=1.0,21.88,nV/rtHz,schematic
noise,ss_1v62_m40 vin_dc=1.0,33.25,nV/rtHz,schematic
"""
SCHEMATIC = EXTRACTED.replace("675.8", "819.7").replace("21.88", "21.81")
CORE = """row,where,value,unit,netlist
core_phase_margin,tt_1v80_27 vin_dc=0.5,57.4,deg,layout
core_area,the bounding box of eo_core,55570.7,um2,layout
"""


def curve(corners, fields, value=1.0):
    frequency = [1e5, 1e6, 1e7]
    return {corner: {"frequency_hz": frequency, **{field: [value] * 3 for field in fields}} for corner in corners}


def fake_sweep():
    corners = ["tt_1v80_27", "ss_1v62_85"]
    noise = curve(corners, ("transistor_nv", "model_nv"), 20.0)
    for entry in noise.values():
        entry["terms_nv"] = {term: [5.0] * 3 for term in TERMS}
    return {
        "generated_by": "make sweep (tools/sweep.py)",
        "label": "make sweep at commit 1111111",
        "corners": corners,
        "thd": {corner: {"frequency_hz": [1e6, 1e7], "transistor_db": [-70.5, -45.2], "model_db": [-70.1, -44.8]}
                for corner in corners},
        "trim_yield": {corner: {"samples": 4, "limit_pct": 1.0, "transistor_errors_pct": [0.1, 0.3, 0.5, 1.2],
                                "transistor_yield": 0.75, "model_errors_pct": [0.1, 0.2, 0.4, 0.6, 0.9, 1.1],
                                "model_yield": 0.83} for corner in corners},
        "noise_corner": "tt_1v80_27",
        "noise": noise,
        "zvg": curve(corners, ("transistor_ohm", "model_ohm"), 1.5),
        "loop_corner": "ss_1v62_85",
        "loop": curve(corners, ("transistor_db", "transistor_deg", "model_db", "model_deg")),
    }


@pytest.fixture
def root(tmp_path):
    for name, text in (("elastic_ohm", EXTRACTED), ("elastic_ohm_schematic", SCHEMATIC), ("eo_core", CORE)):
        spec = tmp_path / "build" / "signoff" / name / "spec"
        spec.mkdir(parents=True)
        (spec / "values.csv").write_text(text)
    labels = tmp_path / "build" / "labels"
    labels.mkdir(parents=True)
    (labels / "elastic_ohm.txt").write_text("signoff run at commit 2222222\n")
    (labels / "elastic_ohm_schematic.txt").write_text("signoff run at commit 3333333\n")
    (labels / "eo_core.txt").write_text("signoff run at commit 4444444\n")
    (labels / "drift.txt").write_text("make drift at commit 5555555\n")
    drift = tmp_path / "build" / "drift"
    drift.mkdir(parents=True)
    runs = [{"corner": corner, "array": array, "library": library, "code": 15, "g27_ms": 0.5, "change_m40_pct": 0.1,
             "change_85_pct": -1.2, "drift_pct": 1.2 + index} for corner in CORNERS
            for index, (array, library) in enumerate((("drawn", "ngspice"), ("drawn", "signoff"), ("compensated", "ngspice"),
                                                      ("compensated", "combined"), ("compensated", "signoff")))]
    (drift / "drift.json").write_text(json.dumps({"limit_pct": 2.0, "runs": runs}))
    plots = tmp_path / "doc" / "plots"
    plots.mkdir(parents=True)
    (tmp_path / "doc" / "sweep.json").write_text(json.dumps(fake_sweep()))
    for name in PLOT_FILES:
        (plots / name).write_bytes(b"\x89PNG\r\n\x1a\n")
    for corner in CORNERS:
        wake = tmp_path / WAKE_FOLDER / f"{corner}_vin_dc_1.0"
        wake.mkdir(parents=True)
        points = [(step * 1e-6, 0.0 if step < 3 else 0.45e-3, 1.8 if step < 2 else 0.0) for step in range(10)]
        (wake / "pd_wake_waveform.txt").write_text(
            "".join(f" {t:.6e}  {i:.6e}  {t:.6e}  {v:.6e}\n" for t, i, v in points))
        for bench, run in EVENTS:
            folder = tmp_path / SPEC_FOLDER / bench / f"{corner}_{run}"
            folder.mkdir(parents=True)
            points = [(step * 1e-6, 0.0 if step < 3 else 0.45e-3, (step - 2) * 1e-6) for step in range(10)]
            (folder / f"{bench}_waveform.txt").write_text(
                "".join(f" {t:.6e}  {i:.6e}  {t:.6e}  {v:.6e}\n" for t, i, v in points))
    return tmp_path


def run(script, root):
    return subprocess.run([sys.executable, str(TOOLS / script), "--root", str(root)],
                          capture_output=True, text=True, timeout=120)


def row_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_datasheet_rows_and_tags(root):
    result = run("datasheet.py", root)
    assert result.returncode == 0, result.stderr
    text = (root / "doc" / "datasheet.md").read_text()

    assert text.startswith("<!-- Generated by tools/datasheet.py")
    assert "Do not edit it by hand" in text.splitlines()[0]

    bandwidth = row_line(text, "bandwidth")
    assert "819.7 (sch) / 675.8 (ext)" in bandwidth
    assert bandwidth.endswith("| met where measured, not measured at 3 of 5 corners |")

    noise = row_line(text, "noise")
    assert "21.81 (sch) / 21.88 (ext)" in noise
    assert "| missed (best 33.25), not measured at 3 of 5 corners |" in noise

    assert row_line(text, "supply_current").endswith("| not measured |")
    typical = row_line(text, "function_typical")
    assert "| 0.4997 (sch) / 0.4997 (ext) | not a corner of this row |" in typical
    assert typical.endswith("| met |")
    assert row_line(text, "core_area (stretch)").endswith("| reported |")
    assert "55571 (ext)" in row_line(text, "core_area (stretch)")

    assert "| ss_1v62_85 | 1.20 | 2.20 | 3.20 | 4.20 | 5.20 |" in text
    for label in ("2222222", "3333333", "4444444", "5555555", "make sweep at commit 1111111"):
        assert label in text
    assert "| 1 | -70.5 / -70.1 | -70.5 / -70.1 |" in text
    assert "| tt_1v80_27 | 4 | 1 | 1.2 | 75.0 % | 83.0 % |" in text
    assert "The model parameters are not in the last run" in text
    for name in PLOT_FILES:
        assert f"(plots/{name})" in text


@pytest.mark.parametrize("missing", ["build/labels/elastic_ohm.txt",
                                     "build/signoff/elastic_ohm_schematic/spec/values.csv",
                                     "build/signoff/eo_core/spec/values.csv",
                                     "doc/sweep.json",
                                     "build/drift/drift.json",
                                     "build/labels/drift.txt",
                                     "doc/plots/loop_gain.png"])
def test_missing_input_fails_with_one_line(root, missing):
    (root / missing).unlink()
    result = run("datasheet.py", root)
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1
    assert Path(missing).name in result.stderr
    assert not (root / "doc" / "datasheet.md").exists()


def test_missing_sweep_key_fails_with_one_line(root):
    sweep = fake_sweep()
    del sweep["noise"]["tt_1v80_27"]["terms_nv"]["sink_gate"]
    (root / "doc" / "sweep.json").write_text(json.dumps(sweep))
    for script in ("datasheet.py", "plots.py"):
        result = run(script, root)
        assert result.returncode == 1
        assert result.stderr.splitlines() == [result.stderr.strip()]
        assert "sink_gate" in result.stderr


@pytest.mark.parametrize("corner, text, expected", [
    ("ss_1v62_85", " 0.0 1e-3 0.0\n 1e-6 1e-3 1e-6 0.0\n", ("line 1", "pd_wake_waveform.txt")),
    ("tt_1v80_27", " 0.0 1e-3 0.0 0.0\n 1e-6 1e-3 1e-6 0.0\n", ("pd does not start high and fall",)),
], ids=["garbled", "no_falling_edge"])
def test_bad_wake_waveform_fails_the_plots(root, corner, text, expected):
    (root / WAKE_FOLDER / f"{corner}_vin_dc_1.0" / "pd_wake_waveform.txt").write_text(text)
    result = run("plots.py", root)
    assert result.returncode == 1
    assert result.stderr.splitlines() == [result.stderr.strip()]
    for phrase in expected:
        assert phrase in result.stderr


def test_plots_are_small_pictures(root):
    result = run("plots.py", root)
    assert result.returncode == 0, result.stderr
    for name in PLOT_FILES:
        data = (root / "doc" / "plots" / name).read_bytes()
        assert data.startswith(b"\x89PNG")
        assert int.from_bytes(data[16:20], "big") == 640 and int.from_bytes(data[20:24], "big") == 400
        assert len(data) < 100_000


def test_missing_event_waveform_fails_the_plots(root):
    (root / SPEC_FOLDER / "power_on" / "ff_1v98_85_vin_dc_1.0" / "power_on_waveform.txt").unlink()
    result = run("plots.py", root)
    assert result.returncode == 1
    assert "power_on_waveform.txt" in result.stderr
    assert "no such file" in result.stderr
