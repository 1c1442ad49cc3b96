"""Trim code from two tester readings of the output current at code 0.

The input conductance is (65 + code) LSB of 6.25 uS at nominal resistance, so the
readings at code 0 give the resistance ratio r = 0.40625 mS / G0 and the code that
brings the conductance closest to 0.5 mS is round(80 r - 65).
"""

import codecs
import csv
import io
import math
import os
import re
import sys

GM_TARGET_S = 0.5e-3
LSB_UNITS_AT_CODE0 = 65
LSB_UNITS_AT_TARGET = 80
CODE_MAX = 31
RATIO_MIN = LSB_UNITS_AT_CODE0 / LSB_UNITS_AT_TARGET     # 0.8125
RATIO_MAX = (LSB_UNITS_AT_CODE0 + CODE_MAX) / LSB_UNITS_AT_TARGET    # 1.20

VIN_LOW_V = 0.7
VIN_HIGH_V = 1.5
VIN_WINDOW_V = 0.05
CLIPPED_BELOW_A = 0.1e-3
COLUMNS = ("vin_v", "iout_a", "code")
READINGS = 2
MAX_FILE_BYTES = 64 * 1024

# The output never carries 10 mA, so a reading of 10 mA to 10 A is a file
# written in mA. Rescaling it would hide a tester set up in the wrong unit.
MILLIAMPERE_SUSPECT_A = (1e-2, 10.0)

DECIMAL_COMMA = re.compile(r"[+-]?\d*,\d+(e[+-]?\d+)?", re.IGNORECASE)

USAGE = "usage: python -m elastic_ohm.trim [-h] tester.csv"
HELP = f"""{USAGE}

Prints the 5-bit trim code of one part from two readings of its output
current at code 0, taken near {VIN_LOW_V} V and {VIN_HIGH_V} V on the vin pin.

tester.csv is UTF-8 text, comma separated, with one header line. Lines
starting with '#' and blank lines are skipped, and other columns are ignored.

  vin_v    measured voltage at the vin pin (V), within {VIN_WINDOW_V} V of {VIN_LOW_V} or {VIN_HIGH_V} V
  iout_a   output current (A), positive into the out pin
  code     trim code during the reading, must be 0

Numbers take a point as the decimal mark. A file holds one part and at
most {MAX_FILE_BYTES // 1024} kB.

Exit status is 0 with the code printed, 1 for a refused file and 2 for a
usage error.
"""


class TrimError(ValueError):
    """A tester file that cannot be trimmed from."""


# READING THE FILE
def read_text(path):
    """The file as text, refused when too large for one part or not UTF-8."""
    too_large = f"{path}: larger than {MAX_FILE_BYTES // 1024} kB, and a tester file holds the readings of one part"
    try:
        with open(path, "rb") as handle:
            if os.fstat(handle.fileno()).st_size > MAX_FILE_BYTES:
                raise TrimError(too_large)
            data = handle.read(MAX_FILE_BYTES + 1)
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror or error}") from error
    if len(data) > MAX_FILE_BYTES:
        raise TrimError(too_large)

    if data.startswith(codecs.BOM_UTF8):
        data = data[len(codecs.BOM_UTF8):]
    if data.startswith((codecs.BOM_UTF16_LE, codecs.BOM_UTF16_BE)) or b"\0" in data:
        raise TrimError(f"{path}: UTF-16 or binary data, not UTF-8 text (save the file as UTF-8)")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise TrimError(f"{path} line {line}: byte 0x{data[error.start]:02x} is not UTF-8 "
                        "(save the file as UTF-8)") from None


def content_lines(text):
    """Number and text of each line that is neither blank nor a comment."""
    for number, line in enumerate(io.StringIO(text, newline=None), start=1):
        line = line.rstrip("\n")
        if line.strip() and not line.lstrip().startswith("#"):
            yield number, line


def split_fields(path, number, line):
    try:
        return next(csv.reader([line], strict=True))
    except csv.Error as error:
        raise TrimError(f"{path} line {number}: not a CSV line ({error})") from None


def column_index(path, number, line):
    """Position of each required column in the header, and the header width."""
    names = [name.strip().lower() for name in split_fields(path, number, line)]
    for column in COLUMNS:
        if names.count(column) > 1:
            raise TrimError(f"{path} line {number}: column {column} appears {names.count(column)} times in the header")
    if all(column in names for column in COLUMNS):
        return {column: names.index(column) for column in COLUMNS}, len(names)

    for separator, word in ((";", "semicolons"), ("\t", "tabs")):
        if all(column in [name.strip(' "').lower() for name in line.split(separator)] for column in COLUMNS):
            raise TrimError(f"{path} line {number}: fields are separated by {word} (the file must be "
                            "comma separated, with a point as the decimal mark)")
    raise TrimError(f"{path}: columns must include {', '.join(COLUMNS)}, found {', '.join(names)}")


def parse_row(path, number, line, index, width):
    """The (vin_v, iout_a) pair of one data line."""
    row = split_fields(path, number, line)
    while len(row) > width and not row[-1].strip():
        row.pop()
    if len(row) > width:
        # Unquoted decimal commas split every number in two, and such a line
        # holds no point at all.
        if "." not in line:
            raise TrimError(f"{path} line {number}: {len(row)} fields under {width} column names, which looks like "
                            "a decimal comma (numbers need a point as the decimal mark)")
        raise TrimError(f"{path} line {number}: {len(row)} fields under {width} column names")

    values = {}
    for column in COLUMNS:
        text = row[index[column]].strip() if index[column] < len(row) else ""
        if DECIMAL_COMMA.fullmatch(text):
            raise TrimError(f"{path} line {number}: {column} {text!r} has a decimal comma "
                            "(numbers need a point as the decimal mark)")
        # float() reads "1_5" as 15, so underscores are refused before it
        try:
            if "_" in text:
                raise ValueError(text)
            values[column] = float(text)
        except ValueError:
            raise TrimError(f"{path} line {number}: {column} is not a number: {text!r}") from None
        if not math.isfinite(values[column]):
            raise TrimError(f"{path} line {number}: {column} is not finite: {text!r}")
    if values["code"] != 0:
        raise TrimError(f"{path} line {number}: readings must be taken at code 0, found code {row[index['code']].strip()}")
    return values["vin_v"], values["iout_a"]


def read_readings(path):
    """Return the (vin_v, iout_a) pair of the low and the high reading."""
    lines = content_lines(read_text(path))
    header = next(lines, None)
    if header is None:
        raise TrimError(f"{path}: no readings")
    index, width = column_index(path, *header)

    expected = f"expected {READINGS} readings (at {VIN_LOW_V} V and {VIN_HIGH_V} V)"
    rows = []
    for number, line in lines:
        if len(rows) == READINGS:
            raise TrimError(f"{path}: {expected}, found more than {READINGS}")
        rows.append((number, line))
    if not rows:
        raise TrimError(f"{path}: no readings")
    if len(rows) != READINGS:
        raise TrimError(f"{path}: {expected}, found {len(rows)}")
    readings = [parse_row(path, number, line, index, width) for number, line in rows]

    low = [r for r in readings if abs(r[0] - VIN_LOW_V) <= VIN_WINDOW_V]
    high = [r for r in readings if abs(r[0] - VIN_HIGH_V) <= VIN_WINDOW_V]
    if len(low) != 1 or len(high) != 1:
        found = ", ".join(f"{r[0]:g} V" for r in readings)
        raise TrimError(f"{path}: need one reading near {VIN_LOW_V} V and one near {VIN_HIGH_V} V "
                        f"(within {VIN_WINDOW_V} V), found {found}")
    low, high = low[0], high[0]

    currents = (low[1], high[1])
    if MILLIAMPERE_SUSPECT_A[0] <= max(map(abs, currents)) <= MILLIAMPERE_SUSPECT_A[1]:
        raise TrimError(f"{path}: iout_a readings of {low[1]:g} and {high[1]:g} look like mA, "
                        "but the column is in A")
    if all(current < 0 for current in currents):
        raise TrimError(f"{path}: both iout_a readings are negative ({low[1]:g} A, {high[1]:g} A), but iout_a is "
                        "positive into the out pin, so the file seems to use the other sign")
    return low, high


# SOLVER
def resistance_ratio(low, high):
    """Ratio of the input resistance to nominal, from the two readings at code 0."""
    (vin_low, i_low), (vin_high, i_high) = low, high
    if i_high < CLIPPED_BELOW_A:
        raise TrimError(f"the {VIN_HIGH_V} V reading of {i_high * 1e3:.4f} mA is under {CLIPPED_BELOW_A * 1e3:g} mA, "
                        "so the output clipped")
    conductance = (i_low - i_high) / (vin_high - vin_low)
    if conductance <= 0:
        raise TrimError(f"the output current does not fall with the input ({i_low:g} A at {vin_low:g} V, "
                        f"{i_high:g} A at {vin_high:g} V)")
    return LSB_UNITS_AT_CODE0 * GM_TARGET_S / LSB_UNITS_AT_TARGET / conductance


def code_for_ratio(ratio):
    """The 5-bit code that puts the conductance closest to 0.5 mS."""
    # a part-per-billion allowance absorbs rounding in the division above
    if not RATIO_MIN * (1 - 1e-9) <= ratio <= RATIO_MAX * (1 + 1e-9):
        raise TrimError(f"resistance at {ratio:.4f} of nominal is outside the trimmable range "
                        f"{RATIO_MIN:g} to {RATIO_MAX:g}")
    return min(CODE_MAX, max(0, math.floor(LSB_UNITS_AT_TARGET * ratio - LSB_UNITS_AT_CODE0 + 0.5)))


def solve(path):
    low, high = read_readings(path)
    return code_for_ratio(resistance_ratio(low, high))


def bits(code):
    """Levels of trim4 down to trim0."""
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


# COMMAND LINE
def one_line(message):
    """The message with control characters escaped, so that a refusal stays on one line."""
    return "".join(c if c.isprintable() else c.encode("unicode_escape").decode("ascii") for c in message)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    options, operands = (argv[:argv.index("--")], argv[argv.index("--") + 1:]) if "--" in argv else (argv, [])
    if "-h" in options or "--help" in options:
        print(HELP, end="")
        return 0
    unknown = [word for word in options if word.startswith("-") and word != "-"]
    paths = [word for word in options if word not in unknown] + operands
    if unknown or len(paths) != 1:
        print(USAGE, file=sys.stderr)
        if unknown:
            print(f"trim: unknown option {one_line(unknown[0])}", file=sys.stderr)
        return 2

    try:
        code = solve(paths[0])
    except TrimError as error:
        print(one_line(f"trim: {error}"), file=sys.stderr)
        return 1
    print(f"code {code} (trim4..trim0 = {''.join(map(str, bits(code)))})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
