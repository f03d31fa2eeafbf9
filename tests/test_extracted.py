"""Own runs on the ring's extracted view."""

import os

import pytest

from agaris import spice
from agaris.bench import loop, model, vco

PORTS = "vi vp band3 band2 band1 band0 nbias_vco ck_p ck_n dv_p dv_n vdd_ring vss"
FLAT_RING = f".subckt vco {PORTS}\nC0 xstage1_out_p vss 1.2f\n.ends\n"


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A schematic, a layout and an extraction in a scratch tree, each a second newer than the one before."""
    schematic = tmp_path / "circuits" / "vco.sp"
    layout = tmp_path / "build" / "gds" / "vco.gds"
    extracted = tmp_path / "build" / "extracted" / "vco.spice"
    for path in (schematic, layout, extracted):
        path.parent.mkdir(parents=True)
    schematic.write_text(spice.RING.read_text())
    layout.write_bytes(b"")
    extracted.write_text(FLAT_RING)
    for age, path in enumerate((extracted, layout, schematic)):
        os.utime(path, (1e9 - age, 1e9 - age))
    monkeypatch.setattr(spice, "RING", schematic)
    monkeypatch.setattr(spice, "RING_LAYOUT", layout)
    monkeypatch.setattr(spice, "EXTRACTED_RING", extracted)
    return schematic, layout, extracted


def test_fresh_extraction_is_taken(tree):
    print("taking a fresh extraction")
    assert spice.extracted_ring() == tree[2]


def test_missing_extraction_fails(tree):
    tree[2].unlink()
    with pytest.raises(spice.SimulationError, match="no extracted ring.*make gds"):
        spice.extracted_ring()


def test_missing_layout_fails(tree):
    tree[1].unlink()
    with pytest.raises(spice.SimulationError, match="no layout"):
        spice.extracted_ring()


@pytest.mark.parametrize("newer", [0, 1])
def test_extraction_older_than_a_source_fails(tree, newer):
    print(f"touching {tree[newer].name} after the extraction")
    os.utime(tree[newer], (1e9 + 10, 1e9 + 10))
    with pytest.raises(spice.SimulationError, match=f"older than .*{tree[newer].name}"):
        spice.extracted_ring()


@pytest.mark.parametrize("text, message", [
    ("", "no vco subcircuit"),
    (FLAT_RING + FLAT_RING, "2 vco subcircuits"),
    (FLAT_RING.replace(".ends\n", ""), "has no .ends"),
    (FLAT_RING.replace(" vdd_ring vss", " vss vdd_ring"), "vco ports are"),
])
def test_garbled_extraction_fails(tree, text, message):
    tree[2].write_text(text)
    os.utime(tree[2], (1e9, 1e9))
    with pytest.raises(spice.SimulationError, match=message):
        spice.extracted_ring()


def test_own_run_swaps_the_ring_for_the_extraction(tree):
    print("building a corner context on the extraction")
    context = spice.Context.for_corner("tt", extracted=True)
    schematic = f".include {spice.CIRCUITS / 'vco.sp'}\n"
    assert f".include {tree[2]}\n" in context.netlist
    assert schematic not in context.netlist
    assert f".include {spice.CIRCUITS / 'bias.sp'}\n" in context.netlist
    assert schematic in spice.Context.for_corner("tt").netlist


def test_extracted_flag_is_refused_under_signoff(tree, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tree[2]))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tree[2]))
    with pytest.raises(spice.SimulationError, match="outside signoff"):
        spice.Context.from_environment("tt", extracted=True)


@pytest.mark.parametrize("main", [spice.main, vco.main, model.main, loop.main])
def test_benches_stop_clearly_without_an_extraction(tree, main, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    tree[2].unlink()
    argv = ["--corner", "ss", "--extracted"]
    if main is spice.main:
        argv.append(str(spice.BENCHES / "pfd.sp"))
    with pytest.raises(SystemExit) as stop:
        main(argv)
    assert "no extracted ring" in str(stop.value.code)


def test_ring_view_follows_the_netlist():
    print("naming the ring's view of a schematic and of a flat netlist")
    assert spice.ring_view(f".include {spice.RING}\n") == "schematic"
    assert spice.ring_view(FLAT_RING) == "extracted layout"
    with pytest.raises(spice.SimulationError, match="no vco subcircuit"):
        spice.ring_view("* nothing\n")


def test_model_labels_the_gain_with_the_ring_view(monkeypatch):
    monkeypatch.setitem(model.VIEW, "ring", "extracted layout")
    assert model.source("kv_mhz_per_v") == "extracted layout"
    assert model.source("iu_ua") == "schematic"
    assert model.source("bandwidth_mhz") == "model"
    assert model.blocks_source() == "schematic, ring from its extracted layout"
    monkeypatch.setitem(model.VIEW, "ring", "schematic")
    assert model.source("kv_14_mhz_per_v") == "schematic"
    assert model.blocks_source() == "schematic"
