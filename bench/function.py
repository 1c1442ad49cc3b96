"""Whole circuit after a trim at the corner: transconductance from a 1 MHz sine,
the fundamental of the output current over that of the vin pin voltage."""

from bench import decks


def main():
    vin_dc = float(decks.setting("SIGNOFF_VIN_DC"))
    vin_pp = float(decks.setting("SIGNOFF_VIN_PP"))
    fin = float(decks.setting("SIGNOFF_FIN"))

    code = decks.trimmed_code("function")

    # SINE AT THE TRIMMED CODE
    # Three periods settle and fourier reads the fourth.
    period = 1 / fin
    control = "\n".join([
        decks.set_code(code),
        "set fourgridsize = 4096",
        "option method=gear",
        f"tran {period / 2000:g} {4 * period:g} {2 * period:g} {period / 2000:g}",
        f"fourier {fin:g} v(iout) v(vin)",
        "let current = fourier11[1]",
        "let voltage = fourier12[1]",
        decks.reading("iout_fundamental", "current[1]"),
        decks.reading("vin_fundamental", "voltage[1]"),
        decks.reading("thd_percent", "thd11"),
    ])
    source = f"dc {vin_dc} sin({vin_dc} {vin_pp / 2} {fin})"
    values = decks.run(decks.deck("function: 1 MHz sine at the trimmed code", control, source), "sine",
                       ["iout_fundamental", "vin_fundamental", "thd_percent"])
    if values["vin_fundamental"] <= 0:
        raise decks.SimulationError("no input fundamental at the vin pin")

    print(f"code = {code}")
    print(f"gm_ms = {values['iout_fundamental'] / values['vin_fundamental'] * 1e3:.6f}")


if __name__ == "__main__":
    decks.command(main, "function")
