"""Writes doc/datasheet.md from the last signoff runs and doc/sweep.json.

usage: python3 tools/datasheet.py [--root FOLDER]
"""

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

import results_table

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (
    ("sch", "build/signoff/elastic_ohm_schematic/spec/values.csv", "build/labels/elastic_ohm_schematic.txt"),
    ("ext", "build/signoff/elastic_ohm/spec/values.csv", "build/labels/elastic_ohm.txt"),
)
CORE_CONFIG = "signoff/eo_core.toml"
CORE_VALUES = "build/signoff/eo_core/spec/values.csv"
CORE_LABEL = "build/labels/eo_core.txt"
MODEL_FOLDER = "build/signoff/elastic_ohm/spec/model"
SWEEP = "doc/sweep.json"
DRIFT = "build/drift/drift.json"
DRIFT_LABEL = "build/labels/drift.txt"
DRIFT_RUNS = (("drawn", "ngspice"), ("drawn", "signoff"),
              ("compensated", "ngspice"), ("compensated", "combined"), ("compensated", "signoff"))
PLOTS = "doc/plots"
OUTPUT = "doc/datasheet.md"
SPEC_FOLDER = "build/signoff/elastic_ohm/spec"
# Orders of events in the wake-up plot: bench, run folder after the corner,
# waveform file and title. Each file but pd_wake's holds the time from its event.
EVENTS = (
    ("pd_wake", "vin_dc_1.0", "pd_wake_waveform.txt", "long power-down, from pd falling"),
    ("pd_pulse", "pulse_us_0.1_vin_dc_1.0", "pd_pulse_waveform.txt", "0.1 us pd pulse, from its end"),
    ("power_on", "vin_dc_1.0", "power_on_waveform.txt", "power-on, from the end of the 5 us VDD ramp"),
    ("bias_late", "delay_us_8_vin_dc_1.0", "bias_late_waveform.txt", "IBIAS 8 us late, from its rise"),
)
PLOT_FILES = ("thd_vs_frequency.png", "noise_spectrum.png", "zvg_vs_frequency.png",
              "loop_gain.png", "trim_error_histogram.png", "wake_up.png")
NOISE_TERMS = ("input_resistor", "sink_channel", "sink_degeneration", "sink_gate", "stage1")

PINS = (
    ("vdd", "supply", "1.62 to 1.98 V", "analog supply"),
    ("vss", "supply", "0 V", "ground, substrate"),
    ("vin", "input", "0.5 to 1.5 V", "signal input, transconductance measured against this pin"),
    ("vref", "input", "0.5 V", "virtual-ground reference (gate input, drives no current)"),
    ("ibias", "input", "10 uA into the pin", "bias reference"),
    ("out", "output", "0.83 to 0.88 V", "output current, 0.2 to 0.7 mA into the pin"),
    ("trim0 to trim4", "input", "0 or vdd", "static trim code, trim4 is the MSB"),
    ("pd", "input", "0 or vdd", "power-down, active high: every bias, the sink and the common-gate device off"),
)

OPERATING_RANGE = (
    ("Supply (vdd)", "1.62 to 1.98 V"),
    ("Temperature", "-40 to 85 C"),
    ("Input (vin)", "0.5 to 1.5 V"),
    ("Reference (vref)", "0.5 V"),
    ("Bias current (ibias)", "10 uA"),
    ("Load (out)", "ADC input, 100 Ohm to 0.9 V in parallel with 0.5 pF"),
)

# Units of the fitted model parameters, in the SI units the fit writes
PARAMETER_UNITS = {
    "celsius": "C", "switch_loss": "fraction", "r_in": "Ohm", "u0": "V", "i0": "A",
    "g_vg": "S", "c_vg": "F", "loop_dc": "V/V", "gm1": "S", "gm2": "S", "gm3": "S", "gm_ff": "S",
    "c_load": "F", "f_parasitic": "Hz", "f_mirror": "Hz", "follower": "V/V",
    "sink_gm": "S", "sink_gmb": "S", "sink_gds": "S", "sink_thermal": "A2/Hz",
    "sink_flicker": "A2", "nsink_low": "V2/Hz", "nsink_corner": "Hz", "nsink_floor": "V2/Hz",
    "amplifier_thermal": "V2/Hz", "amplifier_flicker": "V2",
}


class InputError(Exception):
    pass


# INPUTS
def read_text(path):
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None


def read_label(path):
    lines = read_text(path).strip().splitlines()
    if len(lines) != 1 or not lines[0].strip():
        raise InputError(f"{path} must hold exactly one line, the run label")
    return lines[0].strip()


def read_run(path, corner_names):
    """Figures of one values.csv, with figures taken at no corner (the area) under None."""
    if not path.is_file():
        raise InputError(f"cannot read {path}: no such file")
    try:
        figures = results_table.read_values(path)
    except KeyError as error:
        raise InputError(f"{path} has no {error} column") from None
    except IndexError:
        raise InputError(f"{path} has a figure with no corner in its where column") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise InputError(f"cannot read {path}: {error}") from None
    if not figures:
        raise InputError(f"{path} holds no figures")
    for value in (value for values in figures.values() for value in values):
        if not math.isfinite(value):
            raise InputError(f"{path} holds a figure that is not finite")
    run = {}
    for (row, corner), values in figures.items():
        run.setdefault((row, corner if corner in corner_names else None), []).extend(values)
    return run


def core_limits():
    project = tomllib.loads((ROOT / CORE_CONFIG).read_text())
    locked = tomllib.loads((ROOT / project["include"]).read_text())
    return tuple(corner["name"] for corner in locked["corner"]), locked["spec"] + project.get("spec", [])


def numbers(value, where):
    if not isinstance(value, list) or not value:
        raise InputError(f"{where} must be a list of numbers")
    for number in value:
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise InputError(f"{where} must be a list of finite numbers")
    return value


def section(sweep, key, fields, path):
    """One per-corner section of the sweep, each field a list as long as its frequency list."""
    if key not in sweep or not isinstance(sweep[key], dict) or not sweep[key]:
        raise InputError(f"{path} has no {key} section")
    for corner, entry in sweep[key].items():
        where = f"{path}: {key}.{corner}"
        if not isinstance(entry, dict):
            raise InputError(f"{where} must be an object")
        for field in fields:
            if field not in entry:
                raise InputError(f"{where} has no {field}")
        if "frequency_hz" in fields:
            length = len(numbers(entry["frequency_hz"], f"{where}.frequency_hz"))
            for field in fields:
                if field != "frequency_hz" and len(numbers(entry[field], f"{where}.{field}")) != length:
                    raise InputError(f"{where}.{field} is not as long as frequency_hz")
    return sweep[key]


def read_sweep(path):
    """doc/sweep.json, checked so that neither the datasheet nor the plots meet a missing key."""
    try:
        sweep = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    if not isinstance(sweep, dict):
        raise InputError(f"{path} must hold a JSON object")
    for key in ("label", "corners", "noise_corner", "loop_corner"):
        if key not in sweep:
            raise InputError(f"{path} has no {key}")
    if not isinstance(sweep["label"], str) or not sweep["label"].strip():
        raise InputError(f"{path}: label must be a non-empty string")

    section(sweep, "thd", ("frequency_hz", "transistor_db", "model_db"), path)
    section(sweep, "zvg", ("frequency_hz", "transistor_ohm", "model_ohm"), path)
    section(sweep, "loop", ("frequency_hz", "transistor_db", "transistor_deg", "model_db", "model_deg"), path)
    section(sweep, "noise", ("frequency_hz", "transistor_nv", "model_nv"), path)
    for corner, entry in sweep["noise"].items():
        terms = entry.get("terms_nv")
        if terms is None:
            raise InputError(f"{path}: noise.{corner} has no terms_nv")
        if not isinstance(terms, dict):
            raise InputError(f"{path}: noise.{corner}.terms_nv must be an object")
        for term in NOISE_TERMS:
            if term not in terms:
                raise InputError(f"{path}: noise.{corner}.terms_nv has no {term}")
        for term, values in terms.items():
            if len(numbers(values, f"{path}: noise.{corner}.terms_nv.{term}")) != len(entry["frequency_hz"]):
                raise InputError(f"{path}: noise.{corner}.terms_nv.{term} is not as long as frequency_hz")
    section(sweep, "trim_yield", ("samples", "limit_pct", "transistor_errors_pct",
                                  "transistor_yield", "model_errors_pct", "model_yield"), path)
    for corner, entry in sweep["trim_yield"].items():
        where = f"{path}: trim_yield.{corner}"
        numbers(entry["transistor_errors_pct"], f"{where}.transistor_errors_pct")
        numbers(entry["model_errors_pct"], f"{where}.model_errors_pct")
        numbers([entry["samples"], entry["limit_pct"], entry["transistor_yield"], entry["model_yield"]],
                f"{where} samples, limit_pct and yields")

    if sweep["noise_corner"] not in sweep["noise"]:
        raise InputError(f"{path}: noise_corner {sweep['noise_corner']} is not in the noise section")
    if sweep["loop_corner"] not in sweep["loop"]:
        raise InputError(f"{path}: loop_corner {sweep['loop_corner']} is not in the loop section")
    return sweep


def read_columns(path):
    """Rows of numbers of a wrdata file, each with the same time in its odd columns."""
    if not path.is_file():
        raise InputError(f"cannot read {path}: no such file (make signoff writes it)")
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise InputError(f"{path}: line {number} holds a word that is not a number") from None
        if len(values) != 4 or values[0] != values[2] or not all(math.isfinite(v) for v in values):
            raise InputError(f"{path}: line {number} is not time, current, time, and a third column")
        rows.append(values)
    if len(rows) < 2:
        raise InputError(f"{path} holds fewer than two points")
    return rows


def read_events(root, corner_names):
    """Waveforms of every order of events in the last sign-off run: corner to event to (us since, uA)."""
    events = {}
    for corner in corner_names:
        events[corner] = {}
        for bench, run, name, _ in EVENTS:
            path = root / SPEC_FOLDER / bench / f"{corner}_{run}" / name
            rows = read_columns(path)
            if bench == "pd_wake":
                high = max(row[3] for row in rows)
                if rows[0][3] < high / 2 or min(row[3] for row in rows) >= high / 2:
                    raise InputError(f"{path}: pd does not start high and fall")
                edge = next(row[0] for row in rows if row[3] < high / 2)
                since = [row[0] - edge for row in rows]
            else:
                since = [row[3] for row in rows]
            events[corner][bench] = ([t * 1e6 for t in since], [row[1] * 1e6 for row in rows])
    return events


def read_drift(path, corner_names):
    """Drift runs of eo_rin by corner, array and library, from bench/drift_kit.py."""
    try:
        runs = json.loads(read_text(path))["runs"]
        table = {(run["corner"], run["array"], run["library"]): float(run["drift_pct"]) for run in runs}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise InputError(f"{path}: unreadable drift runs ({error})") from None
    missing = [f"{corner} {array} {library}" for corner in corner_names for array, library in DRIFT_RUNS
               if (corner, array, library) not in table]
    if missing:
        raise InputError(f"{path}: no drift run for {', '.join(missing)}")
    return table


def settling_us(since, current):
    """Last time after the event outside 1% of the final current."""
    final = current[-1]
    outside = [t for t, i in zip(since, current) if t > 0 and abs(i - final) > 0.01 * abs(final)]
    return max(outside, default=0.0)


def sweep_corners(sweep, key):
    """Corners of one sweep section, in the order of the sweep's corner list."""
    order = [corner for corner in sweep["corners"] if corner in sweep[key]]
    return order + [corner for corner in sweep[key] if corner not in order]


def read_model_parameters(folder, corner_names):
    parameters = {}
    for corner in corner_names:
        path = folder / corner / "model_parameters.json"
        if not path.exists():
            continue
        try:
            fitted = json.loads(read_text(path))
        except json.JSONDecodeError as error:
            raise InputError(f"cannot read {path}: {error}") from None
        if not isinstance(fitted, dict):
            raise InputError(f"{path} must hold a JSON object")
        parameters[corner] = fitted
    return parameters


# FIGURES
def number(value):
    if 1e4 <= abs(value) < 1e9:
        return f"{value:.0f}"
    return f"{value:.4g}"


def tag(row, source):
    """Source tag of a cell. Model rows carry the model's own prediction or its agreement."""
    figure = row.get("figure", "")
    if not figure.startswith(("model.", "model_thd.")):
        return source
    if "agreement" in figure:
        return f"model vs {source}"
    return f"model, {source}"


def row_figures(row, corner, run):
    found = run.get((row["name"], corner)) or run.get((row["name"], None))
    return results_table.worst(row, found) if found else None


def judge(row, corner_names, runs):
    """Cells of one row and its status over every figure shown in it."""
    cells, shown, unmeasured = [], [], 0
    for corner in corner_names:
        if corner not in row.get("corners", corner_names):
            cells.append("not a corner of this row")
            continue
        parts = []
        for source, run in runs:
            value = row_figures(row, corner, run)
            if value is None:
                parts.append(f"not measured ({tag(row, source)})")
            else:
                parts.append(f"{number(value)} ({tag(row, source)})")
                shown.append(value)
        if all(part.startswith("not measured") for part in parts):
            unmeasured += 1
            cells.append("not measured")
        else:
            cells.append(" / ".join(parts))

    corner_count = sum(corner in row.get("corners", corner_names) for corner in corner_names)
    stretch = "stretch, " if row.get("stretch") else ""
    if not shown:
        status = "not measured"
    elif "min" not in row and "max" not in row:
        status = "reported"
    else:
        worst = results_table.worst(row, shown)
        if results_table.margin(row, worst) < 0:
            status = f"{stretch}missed (best {number(worst)})"
        else:
            status = f"{stretch}met" + (" where measured" if unmeasured else "")
    if shown and unmeasured:
        status += f", not measured at {unmeasured} of {corner_count} corners"
    return cells, status


def results_rows(rows, corner_names, runs):
    lines = ["| Row | Limit | Unit | " + " | ".join(corner_names) + " | Status |",
             "|---|---|---|" + "---|" * (len(corner_names) + 1)]
    for row in rows:
        cells, status = judge(row, corner_names, runs)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {results_table.limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {status} |")
    return lines


# SECTIONS
def heading(lines, text):
    lines += ["", f"## {text}", ""]


def description(lines):
    lines += [
        "# elastic-ohm datasheet",
        "",
        "elastic-ohm is a trimmed 0.5 mS voltage-to-current converter hard macro on SKY130 for a receiver "
        "baseband. It drives the current-summing input of a continuous-time delta-sigma ADC and holds no logic.",
    ]
    heading(lines, "Function")
    lines += [
        "The input resistor carries VIN into a virtual ground held at VREF, and a degenerated sink draws "
        "0.7 mA from it, so the output current is",
        "",
        "    I_OUT = 0.7 mA - (VIN - VREF) / R",
        "",
        "with R = 2 kOhm, or 0.5 mS, after trim. The 5-bit trim code on trim4 to trim0 is found at production "
        "test from two readings of the output current with code 0 in force, at 0.7 V and 1.5 V on vin, by "
        "`python -m elastic_ohm.trim tester.csv`.",
    ]
    heading(lines, "Pins")
    lines += ["| Pin | Direction | Range | Description |", "|---|---|---|---|"]
    lines += [f"| {pin} | {direction} | {span} | {text} |" for pin, direction, span, text in PINS]
    heading(lines, "Operating range")
    lines += ["| Condition | Range |", "|---|---|"]
    lines += [f"| {name} | {span} |" for name, span in OPERATING_RANGE]


def conditions(lines, corner_table):
    heading(lines, "Default conditions")
    lines += [
        "Every row is measured at the corners below, unless it names its own. Resistors and capacitors "
        "follow the kit's low, typical or high models.",
        "",
        "The benches of the macro drive it from these sources: VREF through 1 kOhm, VIN through 10 Ohm, VDD through "
        "1 Ohm, and IBIAS from an ideal 10 uA source with 10 MOhm to VDD, with the ADC load of the operating range on "
        "out. VREF drives the gates of the stage-1 and feedforward pairs, so its source shapes the loop near the "
        "gain-margin frequency: with a stiffer VREF source the gain margin reads lower, and the phase margin higher, "
        "than in the results below.",
        "",
        "| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corner_table:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} | "
                     f"{corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")


def results(lines, rows, corner_names, runs, labels, core):
    heading(lines, "Results")
    lines += [
        f"Each cell gives the worst figure of the row at the corner, with every block on its schematic (sch) "
        f"from {labels['sch']}, and with eo_core, eo_bias and eo_rin extracted (ext) "
        f"from {labels['ext']}. A model row gives the model's own prediction (model, sch or ext) or its "
        "difference from the transistors of that run (model vs sch or ext).",
        "",
        "The status takes every figure shown in the row. For a missed row, best is the tightest limit "
        "the row would meet, its worst figure over every corner and both runs. A figure measured at no "
        "corner, such as the area, is shown at every corner.",
        "",
    ]
    lines += results_rows(rows, corner_names, runs)
    core_corners, core_rows, core_run, core_label = core
    lines += ["", f"The core's own rows, on its extracted layout (ext), from {core_label}:", ""]
    lines += results_rows(core_rows, core_corners, [("ext", core_run)])

    heading(lines, "Row definitions")
    lines += ["| Row | Measured as |", "|---|---|"]
    lines += [f"| {row['name']} | {row.get('about', '')} |" for row in rows + core_rows]


def model_parameters(lines, parameters, corner_names, label):
    heading(lines, "Fitted model parameters")
    if not parameters:
        lines.append(f"The model parameters are not in the last run ({label}).")
        return
    present = [corner for corner in corner_names if corner in parameters]
    names = []
    for corner in present:
        for name, value in parameters[corner].items():
            if isinstance(value, (int, float)) and not isinstance(value, bool) and name not in names:
                names.append(name)
    lines += [
        f"Parameters of the error and noise model as fitted at each corner in the extracted run "
        f"({label}), in SI units.",
        "",
        "| Parameter | Unit | " + " | ".join(present) + " |",
        "|---|---|" + "---|" * len(present),
    ]
    for name in names:
        cells = []
        for corner in present:
            value = parameters[corner].get(name)
            cells.append(number(value) if isinstance(value, (int, float)) else "not in the last run")
        lines.append(f"| {name} | {PARAMETER_UNITS.get(name, '')} | " + " | ".join(cells) + " |")
    missing = [corner for corner in corner_names if corner not in parameters]
    if missing:
        lines += ["", "Not in the last run at " + ", ".join(missing) + "."]


def thd_sweep(lines, sweep):
    heading(lines, "THD over frequency")
    corner_names = sweep_corners(sweep, "thd")
    frequencies = sorted({frequency for corner in corner_names for frequency in sweep["thd"][corner]["frequency_hz"]})
    lines += [
        f"THD in dB at 1.0 Vpp on 1.0 V, transistors / model, from {sweep['label']}.",
        "",
        "| Frequency (MHz) | " + " | ".join(corner_names) + " |",
        "|---|" + "---|" * len(corner_names),
    ]
    for frequency in frequencies:
        cells = []
        for corner in corner_names:
            entry = sweep["thd"][corner]
            if frequency in entry["frequency_hz"]:
                index = entry["frequency_hz"].index(frequency)
                cells.append(f"{entry['transistor_db'][index]:.1f} / {entry['model_db'][index]:.1f}")
            else:
                cells.append("not swept")
        lines.append(f"| {frequency / 1e6:g} | " + " | ".join(cells) + " |")
    lines += ["", f"![THD over frequency, {sweep['label']}](plots/thd_vs_frequency.png)"]


def trim_yield(lines, sweep):
    heading(lines, "Trim yield")
    lines += [
        f"Transconductance error after trim, transistor samples with mismatch against the model's "
        f"predicted distribution, from {sweep['label']}.",
        "",
        "| Corner | Samples | Limit (%) | Worst error (%) | Yield | Model yield |",
        "|---|---|---|---|---|---|",
    ]
    for corner in sweep_corners(sweep, "trim_yield"):
        entry = sweep["trim_yield"][corner]
        worst_error = max(abs(error) for error in entry["transistor_errors_pct"])
        lines.append(f"| {corner} | {entry['samples']:g} | {entry['limit_pct']:g} | {worst_error:.3g} | "
                     f"{entry['transistor_yield'] * 100:.1f} % | {entry['model_yield'] * 100:.1f} % |")
    lines += ["", f"![Trim error histogram, {sweep['label']}](plots/trim_error_histogram.png)"]


def spectra(lines, sweep):
    label = sweep["label"]
    heading(lines, "Noise")
    lines += [
        f"Input-referred noise density at {sweep['noise_corner']}, transistors and model with the model's "
        f"terms, from {label}.",
        "",
        f"![Noise spectrum, {label}](plots/noise_spectrum.png)",
    ]
    heading(lines, "Virtual-ground impedance")
    lines += [
        f"Z_vg over frequency at every swept corner, transistors and model, from {label}.",
        "",
        f"![Z_vg over frequency, {label}](plots/zvg_vs_frequency.png)",
    ]
    heading(lines, "Loop gain")
    lines += [
        f"Loop gain magnitude and phase at {sweep['loop_corner']}, transistors and model, from {label}.",
        "",
        f"![Loop gain, {label}](plots/loop_gain.png)",
    ]


def drift(lines, table, corner_names, label, signoff_label):
    heading(lines, "Transconductance drift")
    lines += [
        "The code is trimmed at 27 C and held from -40 to 85 C. The input resistor's res_high_po units rise "
        "514 ppm/K, so the transconductance drifts about 3.2% (row gm_drift above, from "
        f"{signoff_label}). A unit compensated by a res_xhigh_po segment, a fifth of the unit, would drift "
        "under 1.5% on either of the kit's two body coefficients of that material (-1470 ppm/K in the ngspice "
        "library, -1470 - 0.5 rs ppm/K in the combined library). It is not in the macro, because the combined "
        "library that sign-off loads drops that coefficient and gives the macro false operating points with "
        "the segment in place.",
        "",
        f"Largest change of the conductance of eo_rin alone from 27 C, in percent, from {label} "
        "(bench/drift_kit.py, schematic, ideal virtual ground at VREF):",
        "",
        "| Corner | Drawn, ngspice library | Drawn, combined library | Compensated, ngspice card | "
        "Compensated, combined card's coefficient | Compensated, combined library (coefficient dropped) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corner_names:
        cells = [f"{table[(corner, array, library)]:.2f}" for array, library in DRIFT_RUNS]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")


def power_down(lines, label):
    heading(lines, "Power-down")
    lines += [
        "With pd high every tail, follower source and bias copy is off, the common-gate gate and the sink gate are "
        "held at vss, and the output and input pins are open. IBIAS may stay on, because it comes from a bias "
        "generator that other blocks share. The macro runs only while pd is low, IBIAS is present and VDD is up "
        "(near 1.3 V at tt_1v80_27). A bias detector and a supply check inside eo_bias give the last two conditions, "
        "and while any of the three is missing every pull-down of the power-down mode holds and both wake-up timers "
        "are emptied. When all three hold, a source of its own fills the 25 pF sink-gate filter for about 1 us, the "
        "filter resistor is bypassed from the replica, and the core's power-down line falls along a ramp, so that "
        "the common-gate device takes over gradually. The bypass opens a few microseconds later.",
        "",
        "A long power-down, a pd pulse of any length, power-on with pd low by a 5 us VDD ramp from zero and IBIAS "
        "arriving after pd falls therefore give the same wake-up. Power-on with a 0.1 us or a 100 us VDD ramp is "
        "slower: the output is not within 1% of its settled value 10 us after the ramp ends, and no row bounds it. "
        "The rows wake_up, wake_after_pulse, power_on and bias_late above bound each of the four, "
        "no_bias_leakage bounds the pin currents with pd low and the IBIAS pin open, and pd_supply_current, "
        "pd_leakage and power_down bound the mode itself. Under a 1 Vpp, 10 MHz input the output sources up to "
        "about 2 uA for a fraction of a microsecond while the common-gate device turns on (row wake_min_current, "
        "missed against -1 uA).",
        "",
        f"![Output current after each order of events, {label}](plots/wake_up.png)",
    ]


# MAIN
def build(root):
    rows, corner_names = results_table.rows(), results_table.corners()
    corner_table = results_table.limits()[1]["corner"]
    core_corners, core_rows = core_limits()

    labels = {source: read_label(root / label) for source, _, label in SOURCES}
    runs = [(source, read_run(root / values, corner_names)) for source, values, _ in SOURCES]
    core_label = read_label(root / CORE_LABEL)
    core_run = read_run(root / CORE_VALUES, core_corners)
    sweep = read_sweep(root / SWEEP)
    drift_table = read_drift(root / DRIFT, corner_names)
    drift_label = read_label(root / DRIFT_LABEL)
    parameters = read_model_parameters(root / MODEL_FOLDER, corner_names)
    for name in PLOT_FILES:
        if not (root / PLOTS / name).is_file():
            raise InputError(f"cannot read {root / PLOTS / name}: no such file (tools/plots.py writes it)")

    lines = [
        "<!-- Generated by tools/datasheet.py (python3 tools/datasheet.py) from the last signoff runs and "
        "doc/sweep.json. Do not edit it by hand, rerun the command instead. -->",
        "",
    ]
    description(lines)
    conditions(lines, corner_table)
    results(lines, rows, corner_names, runs, labels, (core_corners, core_rows, core_run, core_label))
    drift(lines, drift_table, corner_names, drift_label, labels["ext"])
    power_down(lines, labels["ext"])
    model_parameters(lines, parameters, corner_names, labels["ext"])
    thd_sweep(lines, sweep)
    trim_yield(lines, sweep)
    spectra(lines, sweep)
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Writes doc/datasheet.md from the last runs.")
    parser.add_argument("--root", type=Path, default=ROOT, help="folder holding build/ and doc/ (the repository)")
    arguments = parser.parse_args(argv)
    try:
        text = build(arguments.root)
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    output = arguments.root / OUTPUT
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
