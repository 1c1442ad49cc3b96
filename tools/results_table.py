"""Writes the results table of README.md from a signoff run's spec/values.csv.

usage: python3 tools/results_table.py RUN_LABEL [VALUES_CSV]

The table goes between the results markers of README.md, with the worst
figure of each row at each corner and the run label in its caption.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"


def limits():
    project = tomllib.loads((ROOT / "signoff" / "elastic_ohm.toml").read_text())
    return project, tomllib.loads((ROOT / project["include"]).read_text())


def rows():
    """Spec rows in the order of the limits file, then the project's own."""
    project, locked = limits()
    return locked["spec"] + project.get("spec", [])


def corners():
    """Locked corners, in the order of the limits file."""
    return tuple(corner["name"] for corner in limits()[1]["corner"])


def worst(row, values):
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    if "min" in row:
        return min(values)
    return max(values)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f">= {row['min']:g}"
    if "max" in row:
        return f"<= {row['max']:g}"
    return "reported"


def table(label, values_csv):
    names = corners()
    figures = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            if not record["value"]:
                continue
            corner = record["where"].split()[0]
            figures.setdefault((record["row"], corner), []).append(float(record["value"]))
    lines = [f"Worst figure of each row at each corner, on the schematic, from {label}.", "",
             "| Row | Limit | Unit | " + " | ".join(names) + " |", "|---|---|---|" + "---|" * len(names)]
    for row in rows():
        cells = []
        for corner in names:
            found = figures.get((row["name"], corner))
            if found:
                cells.append(f"{worst(row, found):.4g}")
            elif corner not in row.get("corners", names):
                cells.append("not a corner of this row")
            else:
                cells.append("not measured")
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (1, 2):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    values_csv = Path(argv[1]) if len(argv) == 2 else ROOT / "build/signoff/elastic_ohm/spec/values.csv"
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print("README.md has no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(f"{head}{BEGIN}\n{table(argv[0], values_csv)}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
