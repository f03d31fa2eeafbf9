"""Ring schematic without wires, and its wire loads on hierarchical nodes."""

import math
import re

import pytest

from agaris import spice

DECK_NETS = {"ck_p", "ck_n", "dv_p", "dv_n"}
IDEAL = "cvileghfb"
SCALE = {"f": 1e-15, "p": 1e-12}


def cells():
    """Ports and nodes of each subcircuit of circuits/vco.sp, and its instances."""
    lines = spice.logical_lines(spice.RING.read_text())
    found = {}
    for block in spice.subcircuits(spice.RING.read_text()):
        nodes, instances = set(), {}
        for line in lines[block.first + 1:block.last]:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            positional = [word for word in words[1:] if "=" not in word]
            nodes.update(word.lower() for word in positional[:-1])
            instances[words[0].lower()] = positional[-1].lower()
        found[block.name] = {"ports": set(block.ports), "nodes": nodes, "instances": instances,
                             "lines": lines[block.first + 1:block.last]}
    return found


def wire_cards():
    cards = []
    for line in spice.RING_WIRES.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and not words[0].startswith("*"):
            cards.append(words)
    return cards


def test_schematic_holds_no_ideal_element():
    print("checking circuits/vco.sp for ideal elements")
    for name, cell in cells().items():
        for line in cell["lines"]:
            words = line.split()
            if words and not words[0].startswith("*"):
                assert words[0][0].lower() not in IDEAL, f"{name}: {line}"


def test_every_load_sits_on_a_real_node():
    print("checking each wire load's node against the ring's cells")
    table = cells()
    ring, stage = table["vco"], table["vco_stage"]
    for words in wire_cards():
        assert words[0].lower().startswith("cw_") and words[2] == "0", words
        path = words[1].lower().split(".")
        if len(path) == 1:
            assert path[0] in DECK_NETS, words
        elif len(path) == 2:
            assert path[0] == "xvco" and path[1] in ring["nodes"] - ring["ports"], words
        else:
            assert len(path) == 3 and path[0] == "xvco", words
            assert ring["instances"].get(path[1]) == "vco_stage", words
            assert path[2] in stage["nodes"] - stage["ports"], words


def test_loads_add_up_to_the_estimate():
    print("adding up the ring's wire loads")
    total = 0.0
    for words in wire_cards():
        match = re.fullmatch(r"([0-9.]+)([fp])", words[3].lower())
        assert match, words
        total += float(match.group(1)) * SCALE[match.group(2)]
    assert len(wire_cards()) == 37
    assert total == pytest.approx(136e-15)


RC_DECK = """
.subckt cell in
r1 in mid 1k
r2 mid 0 1g
.ends cell
vin in 0 pwl(0 0 0.1n 0 0.11n 1)
x1 in cell
{load}
.control
set num_threads=1
tran 5p 1.2n
meas tran level find v(x1.mid) at=1.11n
print level
.endc
.end
"""


@pytest.mark.parametrize("load, expected", [("c1 x1.mid 0 1p", 1 - math.exp(-1)), ("", 1.0)])
def test_ngspice_loads_an_inner_node_from_the_top(tmp_path, load, expected):
    print(f"running an RC cell with {load or 'no load'} on its inner node")
    context = spice.Context("tt", "* no models\n", "", False)
    log = spice.run(context, RC_DECK.replace("{load}", load), tmp_path, "rc")
    assert spice.figures(log)["level"] == pytest.approx(expected, abs=0.01)
