"""The ring's netlist swapped for the wired schematic."""

import pytest

from agaris import spice

PORTS = "vi vp band3 band2 band1 band0 nbias_vco ck_p ck_n dv_p dv_n vdd_ring vss"
FLAT_RING = f"""* vco
.subckt vco {PORTS}
X0 xstage1_out_p ck_n xstage1_tail_in vss sky130_fd_pr__nfet_01v8 w=5 l=0.35
C0 xstage1_out_p vss 1.2f
.ends
"""
OTHER = """* other
.subckt other a b
r1 a b 1k
.ends other
"""


def swapped(netlist):
    text = spice.wired_netlist(netlist)
    return text, [block.name for block in spice.subcircuits(text)]


def test_flat_ring_gives_way_to_the_schematic_and_its_wires():
    print("swapping a flat ring for the wired schematic")
    text, names = swapped(OTHER + FLAT_RING)
    assert names == ["other"]
    assert "xstage1_out_p" not in text
    assert text.count(f".include {spice.RING}\n") == 1
    assert text.count(f".include {spice.RING_WIRES}\n") == 1


def test_schematic_ring_loses_its_stage_cell_too():
    print("swapping signoff's schematic text of the ring")
    text, names = swapped(spice.RING.read_text() + OTHER)
    assert names == ["other"]
    assert text.rstrip().endswith(f".include {spice.RING_WIRES}")


def test_included_cells_are_read_in():
    print("swapping a ring that comes through an include")
    bias = spice.CIRCUITS / "bias.sp"
    text, names = swapped(f".include {bias}\n.include {spice.RING}\n")
    assert "bias" in names and "vco" not in names and "vco_stage" not in names


def test_continued_port_lines_are_read():
    ports = PORTS.split()
    ring = FLAT_RING.replace(PORTS, " ".join(ports[:6]) + "\n+ " + " ".join(ports[6:]))
    _, names = swapped(ring)
    assert names == []


@pytest.mark.parametrize("netlist, message", [
    (OTHER, "no vco subcircuit"),
    (FLAT_RING + FLAT_RING, "2 vco subcircuits"),
    (FLAT_RING.replace(".ends\n", ""), "vco has no .ends"),
    (FLAT_RING + ".ends vco\n", ".ends without a .subckt"),
    (FLAT_RING.replace(".ends\n", OTHER + ".ends\n"), "opens inside vco"),
    (FLAT_RING.replace(".ends\n", ".ends other\n"), ".ends other closes vco"),
    (FLAT_RING.replace(" dv_p dv_n", " dv_n dv_p"), "vco ports are"),
    (".subckt\n.ends\n", "without a name"),
    (".include /nonexistent/vco.spice\n", "cannot be read"),
])
def test_bad_netlists_fail_clearly(netlist, message):
    print(f"expecting '{message}'")
    with pytest.raises(spice.SimulationError, match=message):
        spice.wired_netlist(netlist)
