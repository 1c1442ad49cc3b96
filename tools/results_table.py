"""Writes the results table of README.md from two signoff runs' spec/values.csv.

usage: python3 tools/results_table.py RUN_LABEL SCHEMATIC_VALUES_CSV EXTRACTED_VALUES_CSV

The table goes between the results markers of README.md, with the worst
figure of each row at each corner on the schematic and on the extracted
core, the margin of the worst extracted figure, and the run label.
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


def read_values(values_csv):
    """Row and corner to the figures of one run's values.csv."""
    figures = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            if not record["value"]:
                continue
            corner = record["where"].split()[0]
            figures.setdefault((record["row"], corner), []).append(float(record["value"]))
    return figures


def margin(row, value):
    """Distance from a worst figure to its limit, positive when the limit is met."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances) if distances else None


def table(label, schematic_csv, extracted_csv):
    names = corners()
    schematic, extracted = read_values(schematic_csv), read_values(extracted_csv)
    lines = [f"Worst figure of each row at each corner, schematic / extracted eo_core, eo_bias and eo_rin, from {label}. "
             "The margin is that of the worst extracted figure to its limit.", "",
             "| Row | Limit | Unit | " + " | ".join(names) + " | Margin |",
             "|---|---|---|" + "---|" * (len(names) + 1)]
    for row in rows():
        cells, worst_extracted = [], []
        for corner in names:
            if corner not in row.get("corners", names):
                cells.append("not a corner of this row")
                continue
            pair = []
            for figures in (schematic, extracted):
                found = figures.get((row["name"], corner))
                pair.append(f"{worst(row, found):.4g}" if found else "not measured")
                if found and figures is extracted:
                    worst_extracted.append(worst(row, found))
            cells.append(" / ".join(pair))
        distance = margin(row, worst(row, worst_extracted)) if worst_extracted else None
        margin_text = f"{distance:.3g}" if distance is not None else "none"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {margin_text} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    schematic_csv, extracted_csv = Path(argv[1]), Path(argv[2])
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print("README.md has no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(f"{head}{BEGIN}\n{table(argv[0], schematic_csv, extracted_csv)}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
