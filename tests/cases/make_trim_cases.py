"""Writes the trim_*.csv tester files in this folder from the ideal transfer of the macro."""

import codecs
from pathlib import Path

SINK_A = 0.7e-3
VREF_V = 0.5
HERE = Path(__file__).resolve().parent
NOTE = "# Written by tests/cases/make_trim_cases.py"


def current(vin, ratio, code=0):
    conductance = (65 + code) * 6.25e-6 / ratio
    return SINK_A - (vin - VREF_V) * conductance


def write_lines(name, lines, encoding="utf-8", prefix=b""):
    text = "\n".join([NOTE] + lines) + "\n"
    (HERE / f"trim_{name}.csv").write_bytes(prefix + text.encode(encoding))


def write(name, rows, header="vin_v,iout_a,code"):
    write_lines(name, [header] + [",".join(str(field) for field in row) for row in rows])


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

# TESTER EXPORTS THAT ARE READ
write_lines("bom", ["vin_v,iout_a,code"] + [f"{v},{i},{c}" for v, i, c in readings(74 / 80)], prefix=codecs.BOM_UTF8)
write("header_spaces_capitals", readings(85 / 80), header=" VIN_V , Iout_A ,Code")
write_lines("extra_columns", ["part_id,site,vin_v,temp_c,iout_a,code"]
            + [f"W07-113,{site},{v},25.1,{i},{c}" for site, (v, i, c) in zip((2, 2), readings(92 / 80, low=0.7013, high=1.4988))])
write_lines("comments", ["# lot W07, site 2", "", "vin_v,iout_a,code", "# first reading",
                         *[f"{v},{i},{c}" for v, i, c in readings(69 / 80)], "", "# end of part"])

# TESTER EXPORTS THAT ARE REFUSED
write("duplicate_column", [(0.7, "6.1e-4", 0, 0), (1.5, "2.9e-4", 0, 0)], header="vin_v,iout_a,code,Code")
write_lines("decimal_comma", ["vin_v,iout_a,code", "0,7,6,1875E-04,0", "1,5,2,9375E-04,0"])
write_lines("decimal_comma_quoted", ["vin_v,iout_a,code", '"0,7","6,1875E-04","0"', '"1,5","2,9375E-04","0"'])
write_lines("semicolons", ["vin_v;iout_a;code", "0,7;6,1875E-04;0", "1,5;2,9375E-04;0"])
write_lines("latin1", ["vin_v,iout_a,code,temp", "0.7,6.1875e-04,0,25 °C", "1.5,2.9375e-04,0,25 °C"], encoding="latin-1")
write_lines("utf16", ["vin_v,iout_a,code"] + [f"{v},{i},{c}" for v, i, c in readings(1.0)], encoding="utf-16")
write("milliamperes", [(0.7, "0.61875", 0), (1.5, "0.29375", 0)])
write("negative_currents", [(0.7, "-6.1875e-04", 0), (1.5, "-2.9375e-04", 0)])
