"""Drain currents of the two halves of the stage-3 pair at the operating point,
after a trim at the corner, and their difference over their mean."""

from bench import decks, netlist
from bench.swing import core_devices, netlist_files

OUTPUT = "v3"


def pair(devices):
    """The two halves of the stage-3 pair: n-channel devices from v3 to a common source
    node, and those from that node to the mirror diode. Rails end neither half."""
    def ends(device):
        return {device.drain, device.source}

    candidates = [device for device in devices if device.model in netlist.NMOS and netlist.live(device)
                  and not ends(device) & set(netlist.RAILS)]
    output = [device for device in candidates if OUTPUT in ends(device)]
    sources = {net for device in output for net in ends(device) - {OUTPUT}}
    if len(sources) != 1:
        raise netlist.NetlistError(f"the pair devices on {OUTPUT} share no single source node ({sorted(sources)})")
    source = sources.pop()
    diode = [device for device in candidates if source in ends(device) and OUTPUT not in ends(device)]
    drains = {net for device in diode for net in ends(device) - {source}}
    if len(drains) != 1:
        raise netlist.NetlistError(f"the other half of the pair has no single drain node ({sorted(drains)})")
    return output, diode


def difference_pct(output, diode):
    """Difference of the two half currents over their mean, in percent, signed."""
    if output <= 0 or diode <= 0:
        raise ValueError(f"pair currents must be positive, got {output:g} and {diode:g} A")
    return 100 * (output - diode) / ((output + diode) / 2)


def main():
    try:
        prefix, devices = core_devices(netlist.read(netlist_files()))
        output, diode = pair(devices)
    except netlist.NetlistError as error:
        raise decks.SimulationError(str(error)) from None

    code = decks.trimmed_code("split")
    devices = output + diode
    lines = [decks.set_code(code), "op"]
    lines += [decks.reading(f"id_{index}", f"abs({device.vector(prefix, 'id')})")
              for index, device in enumerate(devices)]
    labels = [f"id_{index}" for index in range(len(devices))]
    values = decks.run(decks.deck("split: stage-3 pair at the operating point", "\n".join(lines),
                                  f"dc {decks.setting('SIGNOFF_VIN_DC')}"), "split", labels)

    currents = [values[label] for label in labels]
    output_a = sum(currents[:len(output)])
    diode_a = sum(currents[len(output):])
    try:
        signed = difference_pct(output_a, diode_a)
    except ValueError as error:
        raise decks.SimulationError(str(error)) from None
    print(f"code = {code}")
    print(f"output half: {len(output)} devices, diode half: {len(diode)} devices")
    print(f"output_ua = {output_a * 1e6:.2f}")
    print(f"diode_ua = {diode_a * 1e6:.2f}")
    print(f"signed_pct = {signed:.3f}")
    print(f"split_pct = {abs(signed):.3f}")


if __name__ == "__main__":
    decks.command(main, "split")
