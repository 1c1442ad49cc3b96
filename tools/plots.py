"""Draws the datasheet's plots into doc/plots/ from doc/sweep.json.

usage: python3 tools/plots.py [--root FOLDER]
"""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import datasheet  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100
TERM_COLOURS = ("tab:olive", "tab:cyan", "tab:pink", "tab:brown", "tab:gray")

plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7, "lines.linewidth": 1.2})


def colours(sweep):
    """One colour per corner, the same in every plot."""
    names = list(sweep["corners"])
    for key in ("thd", "zvg", "trim_yield"):
        names += [corner for corner in sweep[key] if corner not in names]
    cycle = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    return {name: cycle[index % len(cycle)] for index, name in enumerate(names)}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


# PLOTS
def thd(sweep, path):
    names = datasheet.sweep_corners(sweep, "thd")
    colour = colours(sweep)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in names:
        entry = sweep["thd"][corner]
        axes.semilogx(entry["frequency_hz"], entry["transistor_db"], "o", markersize=4, color=colour[corner])
        axes.semilogx(entry["frequency_hz"], entry["model_db"], "-", color=colour[corner], label=corner)
    axes.set_xlabel("Input frequency (Hz)")
    axes.set_ylabel("THD (dB)")
    axes.set_title(f"THD at 1.0 Vpp on 1.0 V, points transistors, lines model ({sweep['label']})")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, path)


def noise(sweep, path):
    corner = sweep["noise_corner"]
    entry = sweep["noise"][corner]
    frequency = entry["frequency_hz"]
    figure, axes = plt.subplots(figsize=SIZE)
    for term_colour, (term, values) in zip(TERM_COLOURS * 4, entry["terms_nv"].items()):
        axes.loglog(frequency, values, "-", linewidth=0.7, color=term_colour, label=term.replace("_", " "))
    axes.loglog(frequency, entry["transistor_nv"], "o", markersize=3, color="tab:blue", label="transistors")
    axes.loglog(frequency, entry["model_nv"], "-", linewidth=1.6, color="tab:red", label="model")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/rtHz)")
    axes.set_title(f"Input-referred noise at {corner} ({sweep['label']})")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(ncol=2)
    save(figure, path)


def zvg(sweep, path):
    names = datasheet.sweep_corners(sweep, "zvg")
    colour = colours(sweep)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in names:
        entry = sweep["zvg"][corner]
        axes.loglog(entry["frequency_hz"], entry["transistor_ohm"], "o", markersize=3, color=colour[corner])
        axes.loglog(entry["frequency_hz"], entry["model_ohm"], "-", color=colour[corner], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|Z_vg| (Ohm)")
    axes.set_title(f"Virtual-ground impedance, points transistors, lines model ({sweep['label']})")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, path)


def loop(sweep, path):
    corner = sweep["loop_corner"]
    entry = sweep["loop"][corner]
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    # The phase arrives wrapped to +-180 degrees, so it is unwrapped before plotting.
    curves = {
        "db": (entry["transistor_db"], entry["model_db"]),
        "deg": [np.degrees(np.unwrap(np.radians(entry[name]))) for name in ("transistor_deg", "model_deg")],
    }
    for axes, suffix, unit in ((magnitude, "db", "Loop gain (dB)"), (phase, "deg", "Phase (deg)")):
        transistors, predicted = curves[suffix]
        axes.semilogx(entry["frequency_hz"], transistors, "-", color="tab:blue", label="transistors")
        axes.semilogx(entry["frequency_hz"], predicted, "--", color="tab:red", label="model")
        axes.set_ylabel(unit)
        axes.grid(True, which="both", alpha=0.3)
    magnitude.axhline(0, color="black", linewidth=0.6)
    magnitude.legend()
    magnitude.set_title(f"Loop gain at {corner} ({sweep['label']})")
    phase.set_xlabel("Frequency (Hz)")
    save(figure, path)


def trim_errors(sweep, path):
    names = datasheet.sweep_corners(sweep, "trim_yield")
    colour = colours(sweep)
    columns = min(3, len(names))
    rows = math.ceil(len(names) / columns)
    figure, grid = plt.subplots(rows, columns, figsize=SIZE, squeeze=False)
    for axes, corner in zip(grid.flat, names):
        entry = sweep["trim_yield"][corner]
        measured, predicted = np.asarray(entry["transistor_errors_pct"]), np.asarray(entry["model_errors_pct"])
        limit = entry["limit_pct"]
        low = min(measured.min(), predicted.min(), 0.0 if measured.min() >= 0 else -limit)
        high = max(measured.max(), predicted.max(), limit)
        bins = np.linspace(low, high * 1.05, 25)

        # The model's histogram is scaled to the transistor sample count so the two share one axis.
        axes.hist(measured, bins=bins, color=colour[corner], alpha=0.6, label="transistors")
        axes.hist(predicted, bins=bins, weights=np.full(len(predicted), len(measured) / len(predicted)),
                  histtype="step", color="black", linewidth=1.0, label="model")
        axes.axvline(limit, color="tab:red", linestyle="--", linewidth=0.8, label=f"{limit:g} % limit")
        if low < 0:
            axes.axvline(-limit, color="tab:red", linestyle="--", linewidth=0.8)
        axes.set_title(f"{corner}\nyield {entry['transistor_yield'] * 100:.1f} %, "
                       f"model {entry['model_yield'] * 100:.1f} %", fontsize=7)
        axes.tick_params(labelsize=6)
    for axes in list(grid.flat)[len(names):]:
        axes.axis("off")
    grid.flat[0].legend(fontsize=6)
    for axes in grid[-1]:
        axes.set_xlabel("gm error after trim (%)", fontsize=7)
    figure.suptitle(f"Trim error, transistor samples and model ({sweep['label']})", fontsize=8)
    save(figure, path)


def wake(events, label, path):
    # The corner whose slowest order of events settles last
    corner = max(events, key=lambda name: max(datasheet.settling_us(*wave) for wave in events[name].values()))
    figure, grid = plt.subplots(2, 2, figsize=SIZE, sharey=True)
    for axes, (bench, _, _, title) in zip(grid.flat, datasheet.EVENTS):
        since, current = events[corner][bench]
        axes.plot(since, [i * 1e-3 for i in current], "-", color="tab:blue")
        axes.axvline(10, color="tab:red", linestyle="--", linewidth=0.8, label="10 us limit")
        axes.set_xlim(-2, 16)
        axes.set_title(f"{title}, {datasheet.settling_us(since, current):.1f} us to 1%", fontsize=7)
        axes.grid(True, alpha=0.3)
    for axes in grid[-1]:
        axes.set_xlabel("Time from the event (us)", fontsize=7)
    for axes in grid[:, 0]:
        axes.set_ylabel("Output current (mA)", fontsize=7)
    grid[0][0].legend(loc="lower right")
    figure.suptitle(f"Wake-up at 1.0 V input at {corner}, extracted eo_core and eo_bias ({label})", fontsize=8)
    save(figure, path)


# MAIN
PLOTS = {
    "thd_vs_frequency.png": thd,
    "noise_spectrum.png": noise,
    "zvg_vs_frequency.png": zvg,
    "loop_gain.png": loop,
    "trim_error_histogram.png": trim_errors,
}


def main(argv):
    parser = argparse.ArgumentParser(description="Draws doc/plots/*.png from doc/sweep.json.")
    parser.add_argument("--root", type=Path, default=datasheet.ROOT, help="folder holding doc/ (the repository)")
    arguments = parser.parse_args(argv)
    try:
        sweep = datasheet.read_sweep(arguments.root / datasheet.SWEEP)
        events = datasheet.read_events(arguments.root, datasheet.results_table.corners())
        label = datasheet.read_label(arguments.root / datasheet.SOURCES[1][2])
    except datasheet.InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    folder = arguments.root / datasheet.PLOTS
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in PLOTS.items():
        draw(sweep, folder / name)
    wake(events, label, folder / "wake_up.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
