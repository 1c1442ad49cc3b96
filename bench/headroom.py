"""Smallest VDS - VDSAT over the transistors of an ngspice 'show m' listing.

Devices that work in triode on purpose (switches, MOS capacitors) are named
on the command line with the reason, and are listed but not judged, either
by instance name or by their connections in the netlist that the run
simulates: a net on their gate, or on their drain or source (an extractor
orders those two as it finds them). The second holds for a drawn block,
whose devices carry the extractor's names. A device whose drain is tied to
its source with no current (a layout dummy) is not judged either, and the
listing counts them.
"""

import argparse
import os
import sys
from pathlib import Path

from bench import netlist

FIELDS = ("vds", "vdsat", "id")
TIED_VDS = 1e-6   # V
TIED_ID = 1e-12   # A


class ListingError(ValueError):
    """A device listing that cannot be judged."""


def device_path(word):
    """Instance path of a device, without the model part that ngspice cuts short."""
    parts = word.rstrip(".").split(".")
    if len(parts) > 2 and parts[-1].startswith("m"):
        parts = parts[:-1]
    return ".".join(parts)


def parse(text):
    """Device name to its fields, from the column blocks of 'show m : vds vdsat id'."""
    devices = {}
    names = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = [device_path(word) for word in words[1:]]
            for name in names:
                if name in devices:
                    raise ListingError(f"line {number}: device name {name} is repeated (names cut short?)")
                devices[name] = {}
        elif words[0] in FIELDS:
            if names is None or len(words) != len(names) + 1:
                raise ListingError(f"line {number}: {words[0]} row does not match its device row")
            for name, word in zip(names, words[1:]):
                try:
                    devices[name][words[0]] = float(word)
                except ValueError:
                    raise ListingError(f"line {number}: {word!r} is not a number") from None
    if not devices:
        raise ListingError("no devices in the listing")
    for name, fields in devices.items():
        missing = [field for field in FIELDS if field not in fields]
        if missing:
            raise ListingError(f"{name} has no {', '.join(missing)}")
    return devices


def tied_off(fields):
    """True for a device with its drain on its source and no current."""
    return abs(fields["vds"]) < TIED_VDS and abs(fields["id"]) < TIED_ID


def margins(devices, excluded=(), names=()):
    """Margin of each judged device, and the names left out by pattern, by name or as tied off."""
    judged, skipped = {}, []
    for name, fields in devices.items():
        if any(pattern in name for pattern in excluded) or name in names or tied_off(fields):
            skipped.append(name)
        else:
            judged[name] = abs(fields["vds"]) - abs(fields["vdsat"])
    if not judged:
        raise ListingError("every device is excluded")
    return judged, skipped


def by_connection(rules, cells):
    """Listing names of the devices that each rule picks: {rule: (names, reason)}.
    A rule reads PREFIX:CELL:TERMINAL:NET,NET... with TERMINAL gate or channel."""
    picked = {}
    for rule, reason in rules.items():
        try:
            prefix, cell, terminal, nets = rule.split(":")
        except ValueError:
            raise ListingError(f"rule {rule!r} is not PREFIX:CELL:TERMINAL:NETS") from None
        if terminal not in ("gate", "channel"):
            raise ListingError(f"rule {rule!r}: terminal {terminal!r} is not gate or channel")
        wanted = set(nets.split(","))
        devices = netlist.flatten(cells, cell)
        names = {f"m.{prefix}.{device.name}" for device in devices
                 if ({device.gate} if terminal == "gate" else {device.drain, device.source}) & wanted}
        if not names:
            raise ListingError(f"rule {rule!r} picks no device of {cell}")
        picked[rule] = (names, reason)
    return picked


def located(name):
    """A path given to the post command, read from the run's folder."""
    path = Path(name)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("listing")
    parser.add_argument("--exclude", action="append", default=[], metavar="PATTERN=REASON")
    parser.add_argument("--netlist", help="the subcircuits that the run simulated, for --exclude-by")
    parser.add_argument("--exclude-by", action="append", default=[], metavar="PREFIX:CELL:TERMINAL:NETS=REASON")
    args = parser.parse_args(argv)
    patterns, rules = {}, {}
    for option, items, table in (("--exclude", args.exclude, patterns), ("--exclude-by", args.exclude_by, rules)):
        for item in items:
            pattern, _, reason = item.partition("=")
            if not reason:
                parser.error(f"{option} {item}: give a reason after '='")
            table[pattern] = reason
    if rules and not args.netlist:
        parser.error("--exclude-by needs --netlist")

    path = located(args.listing)
    try:
        devices = parse(path.read_text())
        picked = by_connection(rules, netlist.read([located(args.netlist)])) if rules else {}
        named = {name for names, _ in picked.values() for name in names}
        judged, skipped = margins(devices, patterns, named)
    except OSError as error:
        print(f"headroom: cannot read {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except (ListingError, netlist.NetlistError) as error:
        print(f"headroom: {path}: {error}", file=sys.stderr)
        return 1

    # LISTING
    print(f"{'device':<28} {'vds':>8} {'vdsat':>8} {'margin':>8} {'id_ua':>9}")
    for name in sorted(devices):
        fields = devices[name]
        margin = f"{judged[name]:8.3f}" if name in judged else "    none"
        print(f"{name:<28} {abs(fields['vds']):8.3f} {abs(fields['vdsat']):8.3f} {margin} {fields['id'] * 1e6:9.2f}")
    for pattern, reason in patterns.items():
        print(f"not judged, {pattern}: {reason}")
    for rule, (names, reason) in picked.items():
        print(f"not judged, {len(names)} devices by {rule}: {reason}")
    tied = [name for name in skipped if not any(pattern in name for pattern in patterns) and name not in named]
    print(f"not judged, {len(tied)} devices with the drain tied to the source and no current (dummies)")
    worst = min(judged, key=judged.get)
    print(f"smallest margin at {worst}")
    print(f"headroom_v = {judged[worst]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
