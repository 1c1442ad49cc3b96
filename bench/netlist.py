"""Transistors of a SPICE netlist, flattened below one cell and found by their connections."""

from dataclasses import dataclass
from pathlib import Path

MOSFET_PREFIX = "sky130_fd_pr__"
NMOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
PMOS = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")
RAILS = ("vdd", "vss")


class NetlistError(ValueError):
    """A netlist that cannot be read or does not hold the devices asked for."""


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    instances: tuple   # (name, nodes, cell)


@dataclass(frozen=True)
class Device:
    path: tuple        # instance names from the flattened cell down
    model: str
    drain: str
    gate: str
    source: str
    body: str

    def vector(self, prefix, quantity):
        """ngspice name of a device quantity, with the kit's inner M device."""
        return f"@m.{'.'.join(prefix + self.path)}.m{self.model}[{quantity}]"

    @property
    def name(self):
        return ".".join(self.path)


def logical_lines(text):
    """Lines with comments dropped and continuations joined, lower case, with their numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].split("$ ", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.lower()))
    return lines


def parse(text, cells=None, source="netlist", folder=None):
    """Add the subcircuits of text to cells. The first definition of a name is kept,
    as ngspice keeps it. Includes are followed relative to folder."""
    cells = {} if cells is None else cells
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0]
        where = f"{source} line {number}"
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current[0]}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            name, ports, instances = current
            if name not in cells:
                cells[name] = Subckt(name, ports, tuple(instances))
            current = None
        elif keyword in (".include", ".inc"):
            if folder is None:
                raise NetlistError(f"{where}: .include with no folder to look in")
            path = Path(folder) / words[1].strip("'\"")
            try:
                included = path.read_text()
            except OSError as error:
                raise NetlistError(f"{where}: cannot read {path}: {error.strerror}") from None
            parse(included, cells, str(path), path.parent)
        elif keyword.startswith("x") and current is not None:
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise NetlistError(f"{where}: instance {keyword} has no nodes")
            current[2].append((keyword, tuple(nodes[:-1]), nodes[-1]))
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current[0]} has no .ends")
    return cells


def read(paths):
    """Subcircuits of the files in order, the first definition of each name kept."""
    cells = {}
    for path in paths:
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {path}: {error.strerror}") from None
        parse(text, cells, str(path), path.parent)
    return cells


def flatten(cells, top):
    """MOSFETs below cell top, with nets named in top (ports as they are, inner nets
    of a subcircuit prefixed by its instance path)."""
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def walk(cell, nets, path, depth):
        if depth > 20:
            raise NetlistError(f"{top}: subcircuits nested too deep at {'.'.join(path)}")
        for name, nodes, child in cell.instances:
            mapped = tuple(nets.get(node, ".".join(path + (node,)) if path else node) for node in nodes)
            if child.startswith(MOSFET_PREFIX) and child in NMOS + PMOS:
                if len(mapped) != 4:
                    raise NetlistError(f"{'.'.join(path + (name,))}: a MOSFET needs 4 nodes, has {len(mapped)}")
                devices.append(Device(path + (name,), child, *mapped))
            elif child.startswith(MOSFET_PREFIX):
                continue
            elif child in cells:
                sub = cells[child]
                if len(sub.ports) != len(mapped):
                    raise NetlistError(f"{'.'.join(path + (name,))}: {len(mapped)} nodes for the "
                                       f"{len(sub.ports)} ports of {child}")
                walk(sub, dict(zip(sub.ports, mapped)), path + (name,), depth + 1)
            else:
                raise NetlistError(f"{'.'.join(path + (name,))}: no subcircuit {child}")

    walk(cells[top], {port: port for port in cells[top].ports}, (), 0)
    return devices


def instance_path(cells, top, target):
    """Instance names from cell top down to the one instance of cell target."""
    found = []

    def walk(cell, path):
        for name, _, child in cell.instances:
            if child == target:
                found.append(path + (name,))
            elif child in cells:
                walk(cells[child], path + (name,))

    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    walk(cells[top], ())
    if len(found) != 1:
        raise NetlistError(f"{len(found)} instances of {target} below {top}, one expected")
    return found[0]


def live(device):
    """False for a dummy: drain on source, or the gate on a rail that holds it off."""
    if device.drain == device.source:
        return False
    off_rail = "vss" if device.model in NMOS else "vdd"
    return device.gate != off_rail


def channel(devices, ends, kind):
    """Live devices of a polarity whose drain and source are the two nets of ends, in
    either order, as a layout extraction may swap them."""
    models = NMOS if kind == "n" else PMOS
    return [device for device in devices
            if device.model in models and live(device) and {device.drain, device.source} == set(ends)]
