"""Smallest VDS - VDSAT of the devices that move with the signal, the common-gate
device and the stage-3 output PMOS, over the settled periods of a sine at vin."""

import math
import sys
from pathlib import Path

from bench import decks, netlist

CORE = "eo_core"
TOP = "elastic_ohm"
BENCH_INSTANCE = "xdut"
ROLES = {
    "common_gate": (("out", "vg"), "n"),
    "output_pmos": (("v3", "vdd"), "p"),
}
CHUNK = 8            # devices a wrdata file
STEPS = 500          # time steps a period
SETTLE_PERIODS = 2
RUN_PERIODS = 4


class WaveformError(ValueError):
    """A waveform table that cannot be judged."""


# NETLIST

def netlist_files():
    """The files in the order that decks.deck includes them."""
    return [Path(decks.setting("SIGNOFF_NETLIST")), decks.ROOT / "circuit" / f"{CORE}.spice",
            decks.ROOT / "circuit" / f"{TOP}.spice"]


def core_devices(cells):
    """The instance prefix of the core in the bench and its transistors, after a check
    that the macro above it reads whole."""
    netlist.flatten(cells, TOP)
    return (BENCH_INSTANCE,) + netlist.instance_path(cells, TOP, CORE), netlist.flatten(cells, CORE)


def find_devices(cells, roles=ROLES):
    """Devices of each role, flattened below the core, and the instance prefix of the core."""
    prefix, devices = core_devices(cells)
    found = {}
    for role, (ends, kind) in roles.items():
        found[role] = netlist.channel(devices, ends, kind)
        if not found[role]:
            raise netlist.NetlistError(f"no {role} device ({kind}-channel between {ends[0]} and {ends[1]})")
    return prefix, found


# WAVEFORMS

def read_table(text, columns):
    """Rows of a wrdata table as lists of columns, each column one list. Every vector
    comes with its own time column, and the time columns must agree."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise WaveformError(f"line {number}: {len(words)} columns, {2 * columns} expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"line {number}: not a number in {line.strip()!r}") from None
        if any(not math.isfinite(value) for value in values):
            raise WaveformError(f"line {number}: a value is not finite")
        if any(values[2 * index] != values[0] for index in range(columns)):
            raise WaveformError(f"line {number}: time columns disagree")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError("fewer than two time points")
    table = [[row[0] for row in rows]]
    for index in range(columns):
        table.append([row[2 * index + 1] for row in rows])
    return table


def margin(time, vds, vdsat, start, stop):
    """Smallest |VDS| - |VDSAT| from start to stop, and its time. The samples must cover
    the whole window."""
    if time[0] > start + 1e-12 * abs(start) or time[-1] < stop - 1e-12 * abs(stop):
        raise WaveformError(f"samples run from {time[0]:.4g} to {time[-1]:.4g} s, "
                            f"the window from {start:.4g} to {stop:.4g} s")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError("time does not increase")
    points = [(abs(d) - abs(s), t) for t, d, s in zip(time, vds, vdsat) if start <= t <= stop]
    return min(points)


def worst(margins):
    """Name, margin and time of the smallest of a {name: (margin, time)} mapping."""
    if not margins:
        raise WaveformError("no devices to judge")
    name = min(margins, key=lambda key: margins[key][0])
    return (name,) + tuple(margins[name])


# RUN

def control(code, groups, prefix, period):
    vectors = [" ".join(device.vector(prefix, quantity) for device in group for quantity in ("vds", "vdsat"))
               for group in groups]
    lines = [decks.set_code(code)] + [f"save {group}" for group in vectors]
    # Saving starts a few steps early, because ngspice keeps the first sample at or
    # after the start and the window must be covered from its first instant.
    step = period / STEPS
    lines.append("option method=gear")
    lines.append(f"tran {step:g} {RUN_PERIODS * period:g} {SETTLE_PERIODS * period - 5 * step:g} {step:g}")
    lines += [f"wrdata swing_{index}.txt {group}" for index, group in enumerate(vectors)]
    lines.append(decks.reading("points", "length(time)"))
    return "\n".join(lines)


def main():
    vin_dc = float(decks.setting("SIGNOFF_VIN_DC"))
    vin_pp = float(decks.setting("SIGNOFF_VIN_PP"))
    fin = float(decks.setting("SIGNOFF_FIN"))
    period = 1 / fin

    try:
        prefix, found = find_devices(netlist.read(netlist_files()))
    except netlist.NetlistError as error:
        raise decks.SimulationError(str(error)) from None
    devices = [device for role in ROLES for device in found[role]]
    groups = [devices[index:index + CHUNK] for index in range(0, len(devices), CHUNK)]

    code = decks.trimmed_code("swing")
    source = f"dc {vin_dc} sin({vin_dc} {vin_pp / 2} {fin})"
    decks.run(decks.deck("swing: sine at the trimmed code", control(code, groups, prefix, period), source),
              "swing", ["points"])

    # MARGIN OF EACH DEVICE
    start, stop = SETTLE_PERIODS * period, RUN_PERIODS * period
    margins = {}
    for index, group in enumerate(groups):
        path = decks.folder() / f"swing_{index}.txt"
        try:
            text = path.read_text()
        except OSError as error:
            raise decks.SimulationError(f"cannot read {path}: {error.strerror}") from None
        try:
            table = read_table(text, 2 * len(group))
            for position, device in enumerate(group):
                margins[device.name] = margin(table[0], table[2 * position + 1], table[2 * position + 2],
                                              start, stop)
        except WaveformError as error:
            raise decks.SimulationError(f"{path.name}: {error}") from None

    print(f"code = {code}")
    results = {}
    for role in ROLES:
        name, value, when = worst({device.name: margins[device.name] for device in found[role]})
        results[role] = value
        print(f"{role}: {len(found[role])} devices, smallest margin at {name}, "
              f"{(when - start) / period:.3f} periods into the window")
        print(f"{role}_v = {value:.4f}")
    print(f"headroom_v = {min(results.values()):.4f}")


if __name__ == "__main__":
    decks.command(main, "swing")
