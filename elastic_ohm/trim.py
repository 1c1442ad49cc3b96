"""Trim code from two tester readings of the output current at code 0.

The input conductance is (65 + code) LSB of 6.25 uS at nominal resistance, so the
readings at code 0 give the resistance ratio r = 0.40625 mS / G0 and the code that
brings the conductance closest to 0.5 mS is round(80 r - 65).
"""

import csv
import math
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


class TrimError(ValueError):
    """A tester file that cannot be trimmed from."""


def read_readings(path):
    """Return the (vin_v, iout_a) pair of the low and the high reading."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
            header = rows and list(rows[0].keys())
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror}") from error
    except csv.Error as error:
        raise TrimError(f"{path}: not a CSV file ({error})") from error

    if not rows:
        raise TrimError(f"{path}: no readings")
    if sorted(header) != sorted(COLUMNS):
        raise TrimError(f"{path}: columns must be {', '.join(COLUMNS)}, found {', '.join(map(str, header))}")
    if len(rows) != 2:
        raise TrimError(f"{path}: expected 2 readings (at {VIN_LOW_V} V and {VIN_HIGH_V} V), found {len(rows)}")

    readings = []
    for number, row in enumerate(rows, start=2):
        values = {}
        for column in COLUMNS:
            text = (row[column] or "").strip()
            try:
                values[column] = float(text)
            except ValueError:
                raise TrimError(f"{path} line {number}: {column} is not a number: {text!r}") from None
            if not math.isfinite(values[column]):
                raise TrimError(f"{path} line {number}: {column} is not finite: {text!r}")
        if values["code"] != 0:
            raise TrimError(f"{path} line {number}: readings must be taken at code 0, found code {row['code'].strip()}")
        readings.append((values["vin_v"], values["iout_a"]))

    low = [r for r in readings if abs(r[0] - VIN_LOW_V) <= VIN_WINDOW_V]
    high = [r for r in readings if abs(r[0] - VIN_HIGH_V) <= VIN_WINDOW_V]
    if len(low) != 1 or len(high) != 1:
        found = ", ".join(f"{r[0]:g} V" for r in readings)
        raise TrimError(f"{path}: need one reading near {VIN_LOW_V} V and one near {VIN_HIGH_V} V, found {found}")
    return low[0], high[0]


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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m elastic_ohm.trim tester.csv", file=sys.stderr)
        return 2
    try:
        code = solve(argv[0])
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code {code} (trim4..trim0 = {''.join(map(str, bits(code)))})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
