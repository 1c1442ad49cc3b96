"""Trim at the corner: tester readings at code 0, the product solver, then the
transconductance error at the chosen code and at the nominal code 15."""

from bench import decks
from bench.figures import gm_error_pct


def main():
    code = decks.trimmed_code("trim")

    # TRIMMED AND NOMINAL CODES
    control = "\n".join([decks.set_code(code), decks.dc_readings("trimmed", (0.5, 1.5)),
                         decks.set_code(15), decks.dc_readings("nominal", (0.5, 1.5))])
    values = decks.run(decks.deck("trim: transconductance at the trimmed and nominal codes", control), "measure",
                       [f"{p}_{q}{i}" for p in ("trimmed", "nominal") for q in ("vin", "iout") for i in (0, 1)])

    trimmed = decks.conductance(values, "trimmed")
    nominal = decks.conductance(values, "nominal")
    print(f"code = {code}")
    print(f"gm_trimmed_ms = {trimmed * 1e3:.6f}")
    print(f"gm_error_pct = {gm_error_pct(trimmed):.4f}")
    print(f"gm_error_untrimmed_pct = {gm_error_pct(nominal):.4f}")


if __name__ == "__main__":
    decks.command(main, "trim")
