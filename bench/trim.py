"""Trim at the corner: tester readings at code 0, the product solver, then the
transconductance error at the chosen code and at the nominal code 15."""

from elastic_ohm import bench
from elastic_ohm.figures import gm_error_pct


def main():
    code = bench.trimmed_code("trim")

    # TRIMMED AND NOMINAL CODES
    control = "\n".join([bench.set_code(code), bench.dc_readings("trimmed", (0.5, 1.5)),
                         bench.set_code(15), bench.dc_readings("nominal", (0.5, 1.5))])
    values = bench.run(bench.deck("trim: transconductance at the trimmed and nominal codes", control), "measure",
                       [f"{p}_{q}{i}" for p in ("trimmed", "nominal") for q in ("vin", "iout") for i in (0, 1)])

    trimmed = bench.conductance(values, "trimmed")
    nominal = bench.conductance(values, "nominal")
    print(f"code = {code}")
    print(f"gm_trimmed_ms = {trimmed * 1e3:.6f}")
    print(f"gm_error_pct = {gm_error_pct(trimmed):.4f}")
    print(f"gm_error_untrimmed_pct = {gm_error_pct(nominal):.4f}")


if __name__ == "__main__":
    bench.command(main, "trim")
