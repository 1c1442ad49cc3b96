"""Writes build/schematic/elastic_ohm_schematic.toml, the sign-off configuration with eo_core on its schematic.

usage: python3 tools/schematic_config.py

The copy drops the [[cell]] entry that gives eo_core its layout, and the
planted faults, so that `signoff run build/schematic/elastic_ohm_schematic.toml` judges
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
        if header == "[[fault]]" or (header == "[[cell]]" and re.search(r'(?m)^name = "eo_core"$', table)):
            dropped.append(header)
        else:
            kept.append(table)
    if "[[cell]]" not in dropped:
        sys.exit("schematic_config: signoff/elastic_ohm.toml has no [[cell]] entry for eo_core")
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    TARGET.write_text("".join(kept))
    print(f"wrote {TARGET.relative_to(ROOT)} without {len(dropped)} tables")


if __name__ == "__main__":
    main()
