"""Writes doc/sweep.json: THD over frequency, trim yield over mismatch, and the
noise, Z_vg and loop curves, transistors against the error and noise model.

usage: python3 tools/sweep.py RUN_LABEL

Every run goes through signoff sim on the extracted core, with its own
folder under build/sweep. A run that leaves a figure out stops the sweep.
"""

import csv
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elastic_ohm import model  # noqa: E402
from tools.results_table import corners  # noqa: E402

CONFIG = "signoff/elastic_ohm.toml"
OUT = ROOT / "build" / "sweep"
TARGET = ROOT / "doc" / "sweep.json"
THD_FREQUENCIES = (1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7, 2e7)
YIELD_SAMPLES = 300
MODEL_SAMPLES = 20000
SEED = 1
TYPICAL = "tt_1v80_27"
NOISE_CORNER = "ff_1v98_85"     # highest noise of the five in sign-off
LOOP_CORNER = "ff_1v98_85"      # lowest phase margin of the five in sign-off


class SweepError(RuntimeError):
    pass


def simulate(name, arguments, cores):
    out = OUT / name
    log = OUT / f"{name}.log"
    command = ["signoff", "sim", CONFIG, *arguments, "-j", str(cores), "--out", str(out)]
    # signoff sim exits 1 on a missed row too, as the THD sweep is above
    # 1 MHz, so a run is judged by the figures that it leaves. Any other
    # status is an error.
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode not in (0, 1):
        raise SweepError(f"{' '.join(command)} exited with {done.returncode}; see {log}")
    return out


def values(out, row):
    """Figures of one row from a run's values.csv, as (where, value) pairs."""
    path = out / "spec" / "values.csv"
    if not path.exists():
        raise SweepError(f"{path} is missing")
    with open(path, newline="") as handle:
        found = [(record["where"], float(record["value"])) for record in csv.DictReader(handle)
                 if record["row"] == row and record["value"]]
    if not found:
        raise SweepError(f"{path} has no figure for {row}")
    return found


def model_run(out, corner):
    folder = out / "spec" / "model" / corner
    path = folder / "model_parameters.json"
    if not path.exists():
        raise SweepError(f"the model bench at {corner} wrote no parameters; see {out}.log")
    parameters = model.Parameters(**json.loads(path.read_text()))
    return parameters, folder


def table(path, count):
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] != count:
        raise SweepError(f"{path}: expected {count} columns")
    return rows.T


def fin_of(where):
    for part in where.split():
        if part.startswith("fin="):
            return float(part[4:])
    raise SweepError(f"no fin in {where!r}")


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    names = corners()
    result = {"generated_by": "make sweep (tools/sweep.py); do not edit", "label": argv[0], "corners": list(names),
              "thd": {}, "trim_yield": {}, "noise_corner": NOISE_CORNER, "noise": {}, "zvg": {},
              "loop_corner": LOOP_CORNER, "loop": {}}

    # MODEL AND THD RUNS
    # Five model benches and five THD sweeps share the cores, one thread each.
    at = "fin=" + ",".join(f"{f:g}" for f in THD_FREQUENCIES)
    with ThreadPoolExecutor(max_workers=2 * len(names)) as pool:
        models = {c: pool.submit(simulate, f"model_{c}", ["model", "--corner", c], 1) for c in names}
        thds = {c: pool.submit(simulate, f"thd_{c}", ["thd", "--corner", c, "--samples", "0", "--at", at], 1)
                for c in names}
        models = {c: future.result() for c, future in models.items()}
        thds = {c: future.result() for c, future in thds.items()}

    fitted = {}
    for corner in names:
        parameters, folder = model_run(models[corner], corner)
        fitted[corner] = parameters
        measured = sorted((fin_of(where), value) for where, value in values(thds[corner], "thd"))
        if len(measured) != len(THD_FREQUENCIES):
            raise SweepError(f"THD at {corner}: {len(measured)} of {len(THD_FREQUENCIES)} frequencies gave a figure")
        result["thd"][corner] = {
            "frequency_hz": [f for f, _ in measured],
            "transistor_db": [v for _, v in measured],
            "model_db": [model.thd_db(parameters, f, 1.0) for f, _ in measured],
        }

        frequency, z_re, z_im = table(folder / "zvg.txt", 3)
        result["zvg"][corner] = {"frequency_hz": list(frequency), "transistor_ohm": list(np.hypot(z_re, z_im)),
                                 "model_ohm": list(np.abs(model.zvg(parameters, frequency)))}

        if corner == NOISE_CORNER:
            frequency, density = table(folder / "output_noise.txt", 2)
            terms = {name: [] for name in model.noise_terms(parameters, 1e6)}
            for f in frequency:
                for name, power in model.noise_terms(parameters, f).items():
                    terms[name].append(math.sqrt(power) / model.GM_NOMINAL_S * 1e9)
            result["noise"][corner] = {
                "frequency_hz": list(frequency),
                "transistor_nv": list(density / model.GM_NOMINAL_S * 1e9),
                "model_nv": [model.input_noise(parameters, f) * 1e9 for f in frequency],
                "terms_nv": terms,
            }

        if corner == LOOP_CORNER:
            frequency, t_re, t_im = table(folder / "loop.txt", 3)
            keep = frequency <= 2e9
            measured = (t_re + 1j * t_im)[keep]
            predicted = model.loop_gain(parameters, frequency[keep])
            result["loop"][corner] = {
                "frequency_hz": list(frequency[keep]),
                "transistor_db": list(20 * np.log10(np.abs(measured))),
                "transistor_deg": list(np.degrees(np.angle(measured))),
                "model_db": list(20 * np.log10(np.abs(predicted))),
                "model_deg": list(np.degrees(np.angle(predicted))),
            }

    # TRIM YIELD
    # The model picks the worst corner: the one with the lowest predicted yield,
    # then the largest 99th-percentile error.
    predictions = {c: model.trim_errors(fitted[c].unit_ratio, MODEL_SAMPLES, SEED, fitted[c].switch_loss)
                   for c in names}
    worst = min((c for c in names if c != TYPICAL),
                key=lambda c: (model.trim_yield(predictions[c]), -np.percentile(predictions[c], 99)))
    for corner in (TYPICAL, worst):
        out = simulate(f"trim_{corner}", ["trim", "--corner", corner, "--samples", str(YIELD_SAMPLES),
                                          "--seed", str(SEED)], 8)
        errors = [value for _, value in values(out, "gm_trimmed")]
        if len(errors) < YIELD_SAMPLES:
            raise SweepError(f"trim at {corner}: {len(errors)} of {YIELD_SAMPLES} samples gave a figure")
        result["trim_yield"][corner] = {
            "samples": len(errors), "limit_pct": 1.0,
            "transistor_errors_pct": errors, "transistor_yield": model.trim_yield(errors),
            "model_errors_pct": [round(e, 5) for e in predictions[corner][:2000]],
            "model_yield": model.trim_yield(predictions[corner]),
        }

    TARGET.write_text(json.dumps(result, indent=None, separators=(",", ":")) + "\n")

    # SUMMARY
    print(f"sweep: {argv[0]}")
    print("THD (dB), transistors / model")
    for corner in names:
        cells = "  ".join(f"{f / 1e6:g} MHz {t:.1f}/{m:.1f}" for f, t, m in zip(*result["thd"][corner].values()))
        print(f"  {corner}: {cells}")
    print("trim yield at 1%, transistors / model")
    for corner, entry in result["trim_yield"].items():
        print(f"  {corner}: {entry['transistor_yield']:.4f} of {entry['samples']} / {entry['model_yield']:.4f}, "
              f"worst {max(entry['transistor_errors_pct']):.3f}% / 99th percentile "
              f"{np.percentile(predictions[corner], 99):.3f}%")
    print(f"wrote {TARGET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)
