"""Writes build/schematic/elastic_ohm_schematic.toml, the sign-off configuration with every block on its schematic.

usage: python3 tools/schematic_config.py

The copy drops the [[cell]] entries that give the drawn blocks their
layouts, and the planted faults, so that `signoff run build/schematic/elastic_ohm_schematic.toml` judges
every row on the schematic for the results table beside the extracted run.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "signoff" / "elastic_ohm.toml"
TARGET = ROOT / "build" / "schematic" / "elastic_ohm_schematic.toml"


def tables(text):
    """The text split before every table header."""
    return re.split(r"(?m)^(?=\[)", text)


def main():
    text = SOURCE.read_text()
    kept, dropped = [], []
    for table in tables(text):
        header = table.splitlines()[0] if table else ""
        if header in ("[[fault]]", "[[cell]]"):
            dropped.append(header)
        else:
            kept.append(table)
    if "[[cell]]" not in dropped:
        sys.exit("schematic_config: signoff/elastic_ohm.toml has no [[cell]] entry with a layout")
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    TARGET.write_text("".join(kept))
    print(f"wrote {TARGET.relative_to(ROOT)} without {len(dropped)} tables")


if __name__ == "__main__":
    main()
