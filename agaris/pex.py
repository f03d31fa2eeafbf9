"""The benches' netlist of a drawn cell, from Magic's flat extraction."""

import argparse
import re
import sys
from pathlib import Path

from agaris import spice

# Magic writes every finger as its own transistor, so a drawn ring has four times the
# instances of its schematic and simulates about three times slower. Fingers that share
# all four nets and their size are one device with m, which the models treat the same:
# junction areas and perimeters are linear, so their mean over the fingers is exact.
MOSFET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$", re.I)
CAPACITOR = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*(\$.*)?$", re.I)
JUNCTIONS = ("ad", "as", "pd", "ps")

# Capacitors under 0.1 fF hold about 1 % of the ring's wiring capacitance but a sixth
# of its simulation time; leaving them out moved band 12 at tt by 0.1 %.
MIN_CAPACITANCE = 0.1e-15
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


class PexError(ValueError):
    pass


def net(name):
    """A hierarchical Magic net name as a plain SPICE node (xstage1/a_12_40# is xstage1_a_12_40)."""
    return name.replace("/", "_").replace(".", "_").replace("#", "")


def element(line):
    """Another element line with its nodes renamed; nodes run up to the kit model's name."""
    words = line.split()
    model = next((index for index, word in enumerate(words) if word.startswith("sky130_")), len(words))
    return " ".join([words[0]] + [net(word) for word in words[1:model]] + words[model:])


def farads(text, line_number):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([afpn]?)f?", text.lower())
    if not match:
        raise PexError(f"line {line_number}: capacitance {text} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text, line_number):
    found = {}
    for item in text.split():
        name, equals, value = item.partition("=")
        if not equals:
            raise PexError(f"line {line_number}: '{item}' is not name=value")
        found[name.lower()] = value
    for name in ("w", "l") + JUNCTIONS:
        if name not in found:
            raise PexError(f"line {line_number}: transistor without {name}")
        try:
            float(found[name])
        except ValueError:
            raise PexError(f"line {line_number}: {name}={found[name]} is not a number") from None
    if "m" in found or "mult" in found:
        raise PexError(f"line {line_number}: transistor already has a multiplier")
    return found


def ordered_header(line, cell, ports):
    """The .subckt line named as the schematic's cell, with its ports in the same order."""
    found = line.split()[2:]
    if sorted(found) != sorted(ports):
        raise PexError(f"the extraction has ports {' '.join(found)}, cell {cell} {' '.join(ports)}")
    return f".subckt {cell} {' '.join(ports)}"


def merge(text, cell=None, ports=None, min_capacitance=0.0):
    """The netlist with parallel fingers merged, capacitors under min_capacitance dropped
    and plain net names.

    Returns the text and the numbers of fingers and transistors.
    """
    lines = re.sub(r"\n\+", " ", text).splitlines()
    if not any(re.match(r"\s*\.subckt\s", line, re.I) for line in lines):
        raise PexError("no .subckt in the netlist")

    # Group fingers by nets and size; source and drain are taken in a fixed order
    groups = {}
    order = []
    capacitors = []
    for number, line in enumerate(lines, 1):
        if re.match(r"\s*\.subckt\s", line, re.I):
            order.append(ordered_header(line, cell, ports) if ports else line)
            continue
        capacitor = CAPACITOR.match(line)
        if capacitor:
            name, first, second, value, _ = capacitor.groups()
            capacitance = farads(value, number)
            if capacitance > 0 and capacitance >= min_capacitance:
                capacitors.append((net(first), net(second), capacitance, value))
            continue
        match = MOSFET.match(line)
        if not match:
            if line.startswith(("X", "x")):
                order.append(element(line))
            elif not line.strip() or line.startswith("*") or re.match(r"\s*\.ends\b", line, re.I):
                order.append(line)
            else:
                raise PexError(f"line {number}: cannot read '{line}'")
            continue
        _, drain, gate, source, body, model, rest = match.groups()
        drain, gate, source, body = (net(name) for name in (drain, gate, source, body))
        values = parameters(rest, number)
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (drain, gate, source, body, model, values["w"], values["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(values)

    # Write one device a group, and the capacitors sorted before the end
    merged = []
    count = 0
    for item in order:
        if isinstance(item, str):
            if re.match(r"\s*\.ends\b", item, re.I):
                merged += sorted_capacitors(capacitors)
                capacitors = []
            merged.append(item)
            continue
        count += 1
        drain, gate, source, body, model, width, length = item
        fingers = groups[item]
        mean = {name: sum(float(values[name]) for values in fingers) / len(fingers) for name in JUNCTIONS}
        junctions = " ".join(f"{name}={mean[name]:.6g}" for name in JUNCTIONS)
        merged.append(f"XM{count} {drain} {gate} {source} {body} {model} w={width} l={length} {junctions} "
                      f"mult={len(fingers)} m={len(fingers)}")
    before = sum(len(fingers) for fingers in groups.values())
    if before == 0:
        raise PexError("no transistors in the netlist")
    return "\n".join(merged) + "\n", before, count


def sorted_capacitors(capacitors):
    """Capacitor lines in net order, renumbered.

    Magic writes the same capacitors in a different order at each extraction, and ngspice's
    sums then round differently, so a whole run would not repeat the one before it.
    """
    ordered = sorted(capacitors, key=lambda item: (item[0], item[1], item[2]))
    return [f"C{number} {first} {second} {value}" for number, (first, second, _, value) in enumerate(ordered, 1)]


def total_capacitance(text):
    return sum(farads(match.group(4), 0) for match in map(CAPACITOR.match, text.splitlines()) if match)


def schematic_ports(path, cell):
    try:
        blocks = [block for block in spice.subcircuits(Path(path).read_text(), str(path)) if block.name == cell.lower()]
    except spice.SimulationError as error:
        raise PexError(str(error)) from None
    if not blocks:
        raise PexError(f"{path} has no cell {cell}")
    return blocks[0].ports


def main(argv=None):
    parser = argparse.ArgumentParser(description="the benches' netlist from Magic's flat extraction")
    parser.add_argument("source", type=Path, help="flat netlist from Magic's ext2spice")
    parser.add_argument("target", type=Path, help="netlist to write")
    parser.add_argument("--schematic", type=Path, help="schematic whose cell's name and port order it takes")
    parser.add_argument("--cell", help="the cell in the schematic")
    args = parser.parse_args(argv)
    if bool(args.schematic) != bool(args.cell):
        parser.error("--schematic and --cell go together")
    try:
        text = args.source.read_text()
        ports = schematic_ports(args.schematic, args.cell) if args.schematic else None
        merged, before, after = merge(text, args.cell, ports, MIN_CAPACITANCE)
    except (OSError, PexError) as error:
        sys.exit(f"pex: {error}")
    args.target.parent.mkdir(parents=True, exist_ok=True)
    kept = total_capacitance(merged)
    note = (f"* written by agaris.pex from {args.source.name}: {before} fingers as {after} transistors, "
            f"{kept * 1e15:.1f} of {total_capacitance(text) * 1e15:.1f} fF of capacitors kept\n")
    args.target.write_text(note + merged)
    print(note[2:].rstrip())


if __name__ == "__main__":
    main()
