"""Stage outputs of the ring and the wiring on them"""

import re

from agaris import pex, spice

# Each stage's outputs and inputs as the schematic names them
OUTPUTS = {1: ("ring1_p", "ring1_n"), 2: ("dv_p", "dv_n"), 3: ("ck_p", "ck_n")}
INPUTS = {1: ("ck_n", "ck_p"), 2: ("ring1_p", "ring1_n"), 3: ("dv_p", "dv_n")}
NETS = tuple(net for pair in OUTPUTS.values() for net in pair)
GROUND = {"vss", "0", "gnd"}
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_", re.I)


class StageError(ValueError):
    pass


def _cells(text):
    lines = spice.logical_lines(text)
    try:
        blocks = spice.subcircuits(text)
    except spice.SimulationError as error:
        raise StageError(str(error)) from None
    cells = {}
    for block in blocks:
        if block.name in cells and block.name in ("vco", "vco_stage"):
            raise StageError(f"the netlist holds {block.name} twice")
        cells[block.name] = (block.ports, _cards(lines[block.first + 1:block.last]))
    inside = {index for block in blocks for index in range(block.first, block.last + 1)}
    return cells, _cards(line for index, line in enumerate(lines) if index not in inside)


def _cards(lines):
    """Element lines as words, comments and control lines left out."""
    cards = []
    for line in lines:
        words = line.split("$")[0].split()
        if words and not words[0].startswith(("*", ".")):
            cards.append(words)
    return cards


def _element(words):
    """Nodes and model of an instance line, leaving out parameters."""
    positional = [word for word in words[1:] if "=" not in word]
    return [word.lower() for word in positional[:-1]], positional[-1].lower() if positional else ""


def output_nets(netlist):
    """The ring cell's own name for each stage output, keyed by the schematic's name.

    A flat extraction names stage 1's outputs after whatever label Magic found, so they
    are found as the gates of stage 2's input pair: the devices whose channel reaches
    dv_n (dv_p) with a gate that is not a port of the ring.
    """
    cells, _ = _cells(spice.inline_includes(netlist))
    if "vco" not in cells:
        raise StageError("the netlist has no vco cell")
    ports, lines = cells["vco"]
    missing = [net for net in NETS if not net.startswith("ring1") and net not in ports]
    if missing:
        raise StageError(f"the ring has no ports {', '.join(missing)}")
    names = {net: net for net in NETS if not net.startswith("ring1")}

    # Read stage 1 from the schematic's instance
    if "vco_stage" in cells:
        stage_ports = cells["vco_stage"][0]
        found = []
        for words in lines:
            nodes, model = _element(words) if words[0].lower().startswith("x") else ([], "")
            if model == "vco_stage" and len(nodes) == len(stage_ports):
                connection = dict(zip(stage_ports, nodes))
                if (connection["in_p"], connection["in_n"]) == INPUTS[1]:
                    found.append((connection["out_p"], connection["out_n"]))
        if len(found) != 1:
            raise StageError(f"the ring schematic has {len(found)} stages driven by ck_n and ck_p, expected 1")
        names["ring1_p"], names["ring1_n"] = found[0]
        return names

    # Find stage 1 in a flat cell by its load
    for net, load in (("ring1_p", "dv_n"), ("ring1_n", "dv_p")):
        gates = set()
        for words in lines:
            nodes, model = _element(words) if words[0].lower().startswith("x") else ([], "")
            if MOSFET.match(model) and len(nodes) == 4 and load in (nodes[0], nodes[2]) and nodes[1] not in ports:
                gates.add(nodes[1])
        if len(gates) != 1:
            raise StageError(f"{len(gates)} inner nets drive a device on {load}, expected stage 1's {net} alone")
        names[net] = gates.pop()
    return names


def _capacitors(lines, rename, where):
    found = []
    for words in lines:
        if not words[0].lower().startswith("c"):
            continue
        line = " ".join(words)
        match = pex.CAPACITOR.match(line)
        if not match:
            raise StageError(f"{where}: cannot read capacitor '{line}'")
        name, first, second, value, _ = match.groups()
        try:
            farads = pex.farads(value, 0)
        except pex.PexError:
            raise StageError(f"{where}: capacitor {name} has no plain value ({value})") from None
        found.append((rename(first.lower()), rename(second.lower()), farads))
    return found


def loads(netlist, instance="xvco"):
    """Capacitance on each stage output: its total and what it goes to.

    The ring cell's capacitors count, with those inside the schematic's stages taken
    through each stage's ports, and so do top-level capacitors on the ring's nets
    (the wire loads of benches/vco_wires.sp), named instance.NET inside the ring or by
    the port's own name outside it. Returns {schematic name: {other net: farads}},
    with ground as "vss" and the other outputs by their schematic names.
    """
    text = spice.inline_includes(netlist)
    names = output_nets(netlist)
    cells, top = _cells(text)
    ports, lines = cells["vco"]
    schematic = {name: net for net, name in names.items()}

    def in_ring(node):
        node = "vss" if node in GROUND else node
        return schematic.get(node, node)

    found = _capacitors(lines, in_ring, "vco")

    # Take the stages' own capacitors through their ports
    if "vco_stage" in cells:
        stage_ports, stage_lines = cells["vco_stage"]
        for words in lines:
            nodes, model = _element(words) if words[0].lower().startswith("x") else ([], "")
            if model != "vco_stage":
                continue
            connection = dict(zip(stage_ports, nodes))
            prefix = words[0].lower()
            found += _capacitors(stage_lines, lambda node: in_ring(connection.get(node, f"{prefix}.{node}")),
                                 f"vco_stage in {prefix}")

    # Add the wire loads placed from the top level
    def from_top(node):
        if node in GROUND:
            return "vss"
        if node.startswith(f"{instance}."):
            return in_ring(node[len(instance) + 1:])
        return in_ring(node) if node in ports else f"top.{node}"

    found += _capacitors(top, from_top, "top level")

    table = {net: {} for net in NETS}
    for first, second, farads in found:
        for net, other in ((first, second), (second, first)):
            if net in table and other != net:
                table[net][other] = table[net].get(other, 0.0) + farads
    return table


def summary(table):
    """Total, ground, own partner, other stages' outputs and the rest, in farads, for each output."""
    partner = {pair[index]: pair[1 - index] for pair in OUTPUTS.values() for index in (0, 1)}
    result = {}
    for net, others in table.items():
        stages = sum(value for other, value in others.items() if other in NETS and other != partner[net])
        parts = {"total": sum(others.values()), "ground": others.get("vss", 0.0),
                 "partner": others.get(partner[net], 0.0), "stages": stages}
        parts["rest"] = parts["total"] - parts["ground"] - parts["partner"] - stages
        result[net] = parts
    return result
