"""Writes the trim_*.csv tester files in this folder from the ideal transfer of the macro."""

from pathlib import Path

SINK_A = 0.7e-3
VREF_V = 0.5
HERE = Path(__file__).resolve().parent


def current(vin, ratio, code=0):
    conductance = (65 + code) * 6.25e-6 / ratio
    return SINK_A - (vin - VREF_V) * conductance


def write(name, rows):
    lines = ["vin_v,iout_a,code"] + [",".join(str(field) for field in row) for row in rows]
    (HERE / f"trim_{name}.csv").write_text("\n".join(lines) + "\n")


def readings(ratio, code=0, low=0.7, high=1.5):
    return [(low, f"{current(low, ratio, code):.9e}", code), (high, f"{current(high, ratio, code):.9e}", code)]


# KNOWN CODES
write("code0", readings(65 / 80))
write("code15", readings(80 / 80))
write("code31", readings(96 / 80))
write("code23_reversed", readings(88 / 80)[::-1])
write("code6_pin_voltage", readings(71 / 80, low=0.6989, high=1.4952))

# REFUSED FILES
write("missing_row", readings(1.0)[:1])
write("extra_row", readings(1.0) + [(1.1, f"{current(1.1, 1.0):.9e}", 0)])
write("not_a_number", [(0.7, "0.6e-3", 0), (1.5, "n/a", 0)])
write("code_not_zero", readings(0.823, code=31))
write("clipped", [(0.7, "0.62e-3", 0), (1.5, "0.05e-3", 0)])
write("below_range", readings(0.80))
write("above_range", readings(1.21))
