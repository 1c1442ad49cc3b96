"""Drift of the input resistor's conductance from 27 C over -40 to 85 C, at
the five corners: the drawn array of res_high_po units, and the same array
with every unit compensated by a res_xhigh_po_5p73 segment.

usage: python3 bench/drift_kit.py [-j JOBS] [--out FOLDER]

The compensated unit is a res_high_po_1p41 strip of 33.66 um in series with
a res_xhigh_po_5p73 segment of 5.5 um, 10 kOhm at tt and 27 C. It is held
back from eo_rin because the combined library that sign-off loads gives the
macro false operating points with it, and that library also drops the
segment's body coefficient. eo_rin runs alone, schematic, with its virtual
ground held at VREF by an ideal source and its trim pins driven to the
supply or to ground, on:

  ngspice    the kit's ngspice library and its res_xhigh_po card (-1470 ppm/K)
  combined   the same, with the body coefficient of the combined card
             (-1470 - 0.5 rs ppm/K, rs the corner's res_xhigh_po sheet)
             put into a renamed copy of that card
  signoff    the combined library, as sign-off loads it

The code is the trim solver's for the code-0 conductance at 27 C and is then
held. The drift is a DC figure, and extraction adds capacitance only.
"""

import argparse
import json
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import decks  # noqa: E402
from elastic_ohm import trim  # noqa: E402

LIMITS = ROOT / "signoff" / "elastic_ohm.limits.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
NGSPICE = PDK / "libs.tech" / "ngspice"
COMBINED = PDK / "libs.tech" / "combined"
XHIGH_BASE = PDK / "libs.ref" / "sky130_fd_pr" / "spice" / "sky130_fd_pr__res_xhigh_po__base.model.spice"
# Runs of each array: the drawn one has no res_xhigh_po, so one of the
# ngspice library's two cards is enough for it.
RUNS = (("drawn", "ngspice"), ("drawn", "signoff"),
        ("compensated", "ngspice"), ("compensated", "combined"), ("compensated", "signoff"))
UNIT = "sky130_fd_pr__res_high_po_1p41 l=42.215"
COMPENSATED = "\n".join([
    ".subckt eo_drift_unit a b vss",
    "XH a m vss sky130_fd_pr__res_high_po_1p41 l=33.66",
    "XX m b vss sky130_fd_pr__res_xhigh_po_5p73 l=5.5",
    ".ends eo_drift_unit",
    ""])
SWEEP = (-40, 85, 1)            # 1 C steps, 27 C is point 67
AT_27 = 67
LIMIT_PCT = 2.0
TIMEOUT_S = 600

# res_xhigh_po sheet of the combined library at each resistor corner
XHIGH_SHEET = {"typical": 2000.0, "high": 2300.0, "low": 1700.0}
CARD_TC1 = -1.47e-3


class DriftError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)["corner"]


# MODEL LIBRARIES
def header(corner, library):
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    process = corner["process"]
    if library == "signoff":
        nominal = {"typical": "nom"}
        lines = [".param mc_mm_switch=0", ".param mc_pr_switch=0", ".param corner_factor=1",
                 ".param process_mc_factor=1", ".param mismatch_factor=1"]
        files = [f"continuous/parameters_fet_{process}.spice",
                 f"continuous/parameters_res_{nominal.get(res, res)}.spice",
                 f"continuous/parameters_cap_{nominal.get(cap, cap)}.spice",
                 *[f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")],
                 f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
        paths = [COMBINED / name for name in files]
    else:
        lines = [".param mc_mm_switch=0", ".param mc_pr_switch=0"]
        paths = [NGSPICE / "corners" / f"{process}.spice",
                 NGSPICE / "r+c" / f"res_{res}__cap_{cap}.spice",
                 NGSPICE / "r+c" / f"res_{res}__cap_{cap}__lin.spice",
                 NGSPICE / "corners" / process / "specialized_cells.spice"]
    for path in paths:
        if not path.exists():
            raise DriftError(f"the kit has no {path}")
    return "\n".join(lines + [f".include {path}" for path in paths]) + "\n"


def combined_card(tc1):
    """The kit's ngspice card of res_xhigh_po under a new name, with the body
    coefficient replaced, and its 5.73 um wrapper."""
    text = XHIGH_BASE.read_text()
    pattern = r"tc1\s*=\s*-1\.47e-3"
    if len(re.findall(pattern, text)) != 1:
        raise DriftError(f"{XHIGH_BASE} does not hold one body tc1 of -1.47e-3; the card has changed")
    text = re.sub(pattern, f"tc1 = {tc1:.6g}", text).replace("sky130_fd_pr__res_xhigh_po__base", "eo_drift_xhigh_base")
    return text + "\n".join([
        "",
        ".subckt eo_drift_xhigh_5p73 r0 r1 b l=5",
        "X0 r0 r1 b eo_drift_xhigh_base w=5.73 l={l}",
        ".ends eo_drift_xhigh_5p73",
        ""])


def resistor(corner, library, array):
    text = (ROOT / "circuit" / "eo_rin.spice").read_text()
    count = text.count(UNIT)
    if count != 51:
        raise DriftError(f"eo_rin holds {count} units of {UNIT}, not 51")
    if array == "drawn":
        return text
    text = COMPENSATED + text.replace(f"vss {UNIT}", "vss eo_drift_unit")
    if library != "combined":
        return text
    tc1 = CARD_TC1 - 0.5e-6 * XHIGH_SHEET[corner.get("res", "typical")]
    return combined_card(tc1) + text.replace("sky130_fd_pr__res_xhigh_po_5p73", "eo_drift_xhigh_5p73")


# DECKS
def deck(title, corner, library, array, code, control):
    vdd = corner["vdd"]
    vref = corner["params"]["vref"]
    return "\n".join([
        title,
        header(corner, library),
        resistor(corner, library, array),
        f".temp {corner['temp']}",
        "Vin vin 0 dc 1.5",
        f"Vvg vg 0 dc {vref}",
        *[f"Vt{bit} trim{bit} 0 dc {vdd * ((code >> bit) & 1)}" for bit in range(5)],
        "Xrin vin vg trim0 trim1 trim2 trim3 trim4 0 eo_rin",
        ".control",
        "set num_threads=1",
        control.strip(),
        ".endc",
        ".end",
        ""])


def simulate(folder, name, text, expect):
    try:
        return decks.run(text, name, expect, folder=folder, timeout=TIMEOUT_S)
    except decks.SimulationError as error:
        raise DriftError(f"{folder}: {error}") from None


def run(corner, array, library, out):
    folder = out / corner["name"] / f"{array}_{library}"
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice reads .spiceinit from the folder that it runs in, and the kit's
    # models need the settings of the checkout's own.
    (folder / ".spiceinit").write_text((ROOT / ".spiceinit").read_text())
    vref = corner["params"]["vref"]

    # CODE AT 27 C
    # Slope between 0.7 and 1.5 V, as the tester reads the macro at code 0.
    control = "\n".join(["option temp=27", "dc vin 0.7 1.5 0.8",
                         "let g0 = (i(vvg)[1] - i(vvg)[0]) / 0.8", 'echo "result g0 $&g0"'])
    g0 = simulate(folder, "code", deck("drift: code-0 conductance at 27 C", corner, library, array, 0, control), ["g0"])["g0"]
    ratio = trim.LSB_UNITS_AT_CODE0 * trim.GM_TARGET_S / trim.LSB_UNITS_AT_TARGET / g0
    try:
        code = trim.code_for_ratio(ratio)
    except trim.TrimError as error:
        raise DriftError(f"{corner['name']}, {array}, {library}: {error}") from None

    # CODE HELD OVER TEMPERATURE
    # At VREF across nothing, so the chord from 1.5 V is the conductance.
    control = "\n".join([f"dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
                         f"let g = i(vvg) / (1.5 - {vref})",
                         f"let change = 100 * (g / g[{AT_27}] - 1)",
                         "let drift = vecmax(abs(change))",
                         f"let g27 = g[{AT_27}]",
                         "let change_m40 = change[0]",
                         f"let change_85 = change[{(SWEEP[1] - SWEEP[0]) // SWEEP[2]}]",
                         *[f'echo "result {name} $&{name}"' for name in ("g27", "change_m40", "change_85", "drift")]])
    values = simulate(folder, "drift", deck("drift: conductance over temperature", corner, library, array, code, control),
                      ["g27", "change_m40", "change_85", "drift"])
    return {"corner": corner["name"], "array": array, "library": library, "code": code, "g27_ms": values["g27"] * 1e3,
            "change_m40_pct": values["change_m40"], "change_85_pct": values["change_85"],
            "drift_pct": values["drift"]}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "drift")
    options = parser.parse_args(argv)
    out = options.out.resolve()

    jobs = [(corner, array, library) for corner in corners() for array, library in RUNS]
    results, errors = [], []
    with ThreadPoolExecutor(max(1, options.jobs)) as pool:
        for future in [pool.submit(run, corner, array, library, out) for corner, array, library in jobs]:
            try:
                results.append(future.result())
            except DriftError as error:
                errors.append(str(error))
    for error in errors:
        print(f"drift_kit: {error}", file=sys.stderr)

    print("eo_rin conductance from 27 C, -40 to 85 C in 1 C steps, code held, schematic")
    print(f"{'corner':18s} {'array':12s} {'library':9s} {'code':>4s} {'g at 27 C':>10s} {'-40 C':>8s} {'85 C':>8s} {'drift':>7s}")
    for r in results:
        print(f"{r['corner']:18s} {r['array']:12s} {r['library']:9s} {r['code']:4d} {r['g27_ms']:8.4f}mS "
              f"{r['change_m40_pct']:+7.3f}% {r['change_85_pct']:+7.3f}% {r['drift_pct']:6.3f}%")
    out.mkdir(parents=True, exist_ok=True)
    (out / "drift.json").write_text(json.dumps({"limit_pct": LIMIT_PCT, "runs": results}, indent=1) + "\n")
    if errors or len(results) != len(jobs):
        print(f"drift_kit: {len(errors)} of {len(jobs)} runs failed")
        return 1

    # VERDICT
    # The drawn array is reported. The compensated one is judged on the two
    # runs with the segment's body coefficient applied, which the pending
    # gm_drift row cites.
    for array, judged in (("drawn", ("ngspice",)), ("compensated", ("ngspice", "combined"))):
        worst = max((r for r in results if r["array"] == array and r["library"] in judged), key=lambda r: r["drift_pct"])
        verdict = "meets" if worst["drift_pct"] <= LIMIT_PCT else "misses"
        print(f"drift_kit: the {array} array {verdict} {LIMIT_PCT:g}%, {worst['drift_pct']:.3f}% at worst "
              f"({worst['corner']}, {worst['library']})")
    worst = max((r for r in results if r["array"] == "compensated" and r["library"] != "signoff"),
                key=lambda r: r["drift_pct"])
    return 0 if worst["drift_pct"] <= LIMIT_PCT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
