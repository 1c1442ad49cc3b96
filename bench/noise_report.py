"""Largest device contributions to the output current noise, from the noise1
vectors that ngspice printed with 'print all' at one frequency."""

import os
import re
import sys
from pathlib import Path

GM_NOMINAL_S = 0.5e-3
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
MOS_PARTS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb", ".rd",
             ".rg", ".rs")
RESISTOR_PARTS = ("_1overf", "_thermal")


class ReportError(ValueError):
    """A noise listing that cannot be read."""


def contributions(text):
    """Device name to its output noise density, whole devices only."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ReportError(f"line {number}: not a 'name = value' line: {line.strip()!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ReportError(f"line {number}: {match.group(2)!r} is not a number") from None
    if "onoise_spectrum" not in values:
        raise ReportError("no onoise_spectrum in the listing")

    devices = {}
    for name, value in values.items():
        if name in ("onoise_spectrum", "inoise_spectrum", "frequency"):
            continue
        if name.startswith("onoise.") and not name.endswith(MOS_PARTS):
            devices[name[len("onoise."):].split(".msky130")[0]] = value
        elif name.startswith("onoise_") and not name.endswith(RESISTOR_PARTS):
            devices[name[len("onoise_"):]] = value
    if not devices:
        raise ReportError("no device contributions in the listing")
    return values["onoise_spectrum"], devices


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python -m bench.noise_report LISTING [COUNT]", file=sys.stderr)
        return 2
    path = Path(argv[0])
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    count = int(argv[1]) if len(argv) == 2 else 10
    try:
        total, devices = contributions(path.read_text())
    except OSError as error:
        print(f"noise_report: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1
    except ReportError as error:
        print(f"noise_report: {path}: {error}", file=sys.stderr)
        return 1

    # Densities are of the output current (1 V/A sense), shown over 0.5 mS.
    print(f"total {total / GM_NOMINAL_S * 1e9:.2f} nV/rtHz input-referred")
    for name in sorted(devices, key=devices.get, reverse=True)[:count]:
        share = (devices[name] / total) ** 2 * 100
        print(f"  {devices[name] / GM_NOMINAL_S * 1e9:7.2f} nV/rtHz  {share:5.1f}% of power  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
