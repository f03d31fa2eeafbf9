"""Deck includes resolved for a run folder."""

from agaris import spice


def test_top_include_is_taken_from_benches():
    body = spice.strip_cells(".include ../circuits/pll.sp\n.include ../circuits/vco.sp\nv1 a 0 1\n")
    assert f".include {spice.CIRCUITS / 'pll.sp'}" in body
    assert "vco.sp" not in body


def test_absolute_and_kit_includes_are_kept():
    body = spice.strip_cells(".include /tmp/models.spice\n.include $PDK_ROOT/x.spice\n")
    assert ".include /tmp/models.spice" in body
    assert ".include $PDK_ROOT/x.spice" in body
