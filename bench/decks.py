"""Decks and ngspice runs for the command benches (trim, function, drift)."""

import os
import re
import subprocess
import sys
from pathlib import Path

from elastic_ohm import trim

ROOT = Path(__file__).resolve().parent.parent

# Readings come back as "result NAME VALUE" lines in each deck's own log in
# SIGNOFF_DIR. Only what the bench itself prints reaches signoff as a figure.
RESULT = re.compile(r"^result\s+(\w+)\s+(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|could not find|no such vector|singular matrix|timestep too small",
                   re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or gave no reading."""


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def folder():
    return Path(setting("SIGNOFF_DIR"))


def corner_temperature():
    return float(setting("SIGNOFF_TEMP"))


WHOLE = "Xdut vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd elastic_ohm"


def deck(title, control, source="dc 1.0", circuit=WHOLE):
    """A deck around elastic_ohm, or the lines given in circuit, with the bench fixture."""
    return "\n".join([
        title,
        f".include {setting('SIGNOFF_HEADER')}",
        f".include {setting('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'circuit' / 'eo_core.spice'}",
        f".include {ROOT / 'circuit' / 'elastic_ohm.spice'}",
        f".include {ROOT / 'bench' / 'fixture.spice'}",
        f"Vinput vin_drive 0 {source}",
        circuit.strip(),
        f".include {ROOT / 'bench' / 'start.spice'}" if circuit == WHOLE else "",
        ".control",
        "set num_threads=1",
        control.strip(),
        ".endc",
        ".end",
        "",
    ])


def set_code(code):
    """Control lines that drive the trim pins with a 5-bit code."""
    return "\n".join(f"alter etrim{bit} gain = {(code >> bit) & 1}" for bit in range(5))


def reading(label, vector):
    """Control lines that print one reading for parse()."""
    return f"let reading = {vector}\necho \"result {label} $&reading\""


def dc_readings(prefix, voltages):
    """Operating points at each source voltage: pin voltage and output current."""
    lines = []
    for index, volts in enumerate(voltages):
        lines += [f"alter vinput dc = {volts}", "op",
                  reading(f"{prefix}_vin{index}", "v(vin)"),
                  reading(f"{prefix}_iout{index}", "i(vsense)")]
    return "\n".join(lines)


def parse(log):
    values = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip().strip('"'))
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unreadable result line: {line.strip()}") from None
    return values


def run(text, name, expect, folder=None, timeout=1800):
    """Run one deck in folder (SIGNOFF_DIR unless given) and return its
    readings, all of expect present."""
    folder = Path(setting("SIGNOFF_DIR")) if folder is None else Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit status {done.returncode}"
        raise SimulationError(f"{name}: {detail} (see {folder / (name + '.log')})")
    values = parse(log)
    missing = [label for label in expect if label not in values]
    if missing:
        raise SimulationError(f"{name}: no reading for {', '.join(missing)} (see {folder / (name + '.log')})")
    return values


def conductance(values, prefix, low=0, high=1):
    """Transconductance magnitude from two readings, against the pin voltage."""
    delta_i = values[f"{prefix}_iout{low}"] - values[f"{prefix}_iout{high}"]
    delta_v = values[f"{prefix}_vin{high}"] - values[f"{prefix}_vin{low}"]
    return delta_i / delta_v


def tester_file(values, prefix, path):
    """The tester's CSV of the two code-0 readings, as the trim solver reads it."""
    rows = ["vin_v,iout_a,code"]
    for index in (0, 1):
        rows.append(f"{values[f'{prefix}_vin{index}']:.9g},{values[f'{prefix}_iout{index}']:.9g},0")
    Path(path).write_text("\n".join(rows) + "\n")
    return path


def trimmed_code(title, setup="", readings=False):
    """Tester readings at code 0 through the fixture, then the product solver's code
    (and the readings, if asked for)."""
    values = run(deck(f"{title}: tester readings at code 0", "\n".join([setup, set_code(0), dc_readings("tester", (0.7, 1.5))])),
                 "tester", ["tester_vin0", "tester_iout0", "tester_vin1", "tester_iout1"])
    code = trim.solve(tester_file(values, "tester", folder() / "tester.csv"))
    return (code, values) if readings else code


def command(main, name):
    """Run a command bench, turning a failed simulation or trim into a non-zero exit."""
    try:
        main()
    except (SimulationError, trim.TrimError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
