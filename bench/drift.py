"""Transconductance drift: trimmed at 27 C, then run at -40 C and 85 C with the
code held."""

from bench import decks
from bench.figures import drift_pct

TEMPERATURES = {"m40": -40, "85": 85}


def main():
    code = decks.trimmed_code("drift at 27 C", setup="option temp=27")

    # CODE HELD OVER TEMPERATURE
    lines = [decks.set_code(code), "option temp=27", decks.dc_readings("t27", (0.5, 1.5))]
    for label, celsius in TEMPERATURES.items():
        lines += [f"option temp={celsius}", decks.dc_readings(f"t{label}", (0.5, 1.5))]
    expect = [f"t{label}_{q}{i}" for label in ("27", *TEMPERATURES) for q in ("vin", "iout") for i in (0, 1)]
    values = decks.run(decks.deck("drift: transconductance over temperature", "\n".join(lines)), "drift", expect)

    at_27 = decks.conductance(values, "t27")
    others = {label: decks.conductance(values, f"t{label}") for label in TEMPERATURES}
    print(f"code = {code}")
    for label, conductance in others.items():
        print(f"gm_change_{label}_pct = {(conductance / at_27 - 1) * 100:.4f}")
    print(f"gm_drift_pct = {drift_pct(at_27, list(others.values())):.4f}")


if __name__ == "__main__":
    decks.command(main, "drift")
