import re
from pathlib import Path

import pytest

from agaris import pex

CASE = Path(__file__).parent / "cases" / "pex_fingers.spice"


def devices(text):
    return [line for line in text.splitlines() if line.startswith("XM")]


def test_parallel_fingers_become_one_device():
    merged, before, after = pex.merge(CASE.read_text())
    assert (before, after) == (4, 2)
    pair, switch = devices(merged)
    assert " a g x1_s vss " in pair and "mult=3 m=3" in pair
    assert "w=5 l=0.35" in pair
    assert "mult=1 m=1" in switch and " a x1_s b vss " in switch


def test_junctions_follow_the_swapped_finger():
    merged, _, _ = pex.merge(CASE.read_text())
    pair = devices(merged)[0]
    values = dict(item.split("=") for item in pair.split() if "=" in item)
    # the first finger has the larger source; the second is written drain-first from s
    assert float(values["as"]) == pytest.approx((1.45 + 0.725 + 0.725) / 3)
    assert float(values["ad"]) == pytest.approx(0.725)
    assert float(values["ps"]) == pytest.approx((10.58 + 5.29 + 5.29) / 3)


def test_other_elements_are_kept():
    merged, _, _ = pex.merge(CASE.read_text())
    assert "X4 a x1_b vss sky130_fd_pr__res_high_po_1p41 l=1.8" in merged
    assert "C1 a b 2.5f" in merged and "C2 x1_s vss 1e-15" in merged
    assert "C3" not in merged
    assert merged.count(".ends") == 1


def test_ports_take_the_schematic_order():
    merged, _, _ = pex.merge(CASE.read_text(), "pair", ["a", "b", "g", "vss"])
    assert ".subckt pair a b g vss" in merged
    with pytest.raises(pex.PexError, match="ports"):
        pex.merge(CASE.read_text(), "pair", ["a", "b", "g", "vdd"])


def test_garbled_capacitance_fails():
    with pytest.raises(pex.PexError, match="not a number"):
        pex.merge(".subckt cell a g s vss\nX0 a g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n"
                  "C0 a s 2.5q\n.ends\n")


@pytest.mark.parametrize("bad, message", [
    ("X0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5 as=0.7 w=5 l=0.35", "without ps"),
    ("X0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5 as=0.7 ps=5 w=five l=0.35", "not a number"),
    ("X0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5 as=0.7 ps=5 w=5 l=0.35 m=2", "multiplier"),
    ("X0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5 as=0.7 ps=5 w=5 l 0.35", "not name=value"),
])
def test_garbled_transistors_fail(bad, message):
    with pytest.raises(pex.PexError, match=message):
        pex.merge(f".subckt cell a g s vss\n{bad}\n.ends\n")


def test_unknown_lines_fail():
    with pytest.raises(pex.PexError, match="cannot read"):
        pex.merge(".subckt cell a g s vss\nX0 a g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n"
                  "L0 a s 1n\n.ends\n")


def test_a_netlist_without_a_cell_or_transistors_fails():
    with pytest.raises(pex.PexError, match="no .subckt"):
        pex.merge("C0 a b 1f\n")
    with pytest.raises(pex.PexError, match="no transistors"):
        pex.merge(".subckt cell a b\nC0 a b 1f\n.ends\n")


def test_command_line_leaves_nothing_on_a_bad_source(tmp_path):
    target = tmp_path / "out.spice"
    with pytest.raises(SystemExit, match="pex:"):
        pex.main([str(tmp_path / "missing.spice"), str(target)])
    assert not target.exists()
    pex.main([str(CASE), str(target)])
    assert re.search(r"4 fingers as 2 transistors", target.read_text())


def test_capacitor_order_does_not_follow_the_extraction():
    lines = CASE.read_text().splitlines()
    capacitors = [line for line in lines if line.startswith("C")]
    others = [line for line in lines if not line.startswith("C")]
    ends = others.index(".ends")
    reordered = others[:ends] + capacitors[::-1] + others[ends:]
    assert len(capacitors) > 1
    assert pex.merge("\n".join(reordered) + "\n")[0] == pex.merge(CASE.read_text())[0]


def test_small_capacitors_can_be_left_out():
    merged, _, _ = pex.merge(CASE.read_text(), min_capacitance=2e-15)
    assert "C1 a b 2.5f" in merged and "C2" not in merged
    assert pex.total_capacitance(merged) == pytest.approx(2.5e-15)
    assert pex.total_capacitance(CASE.read_text()) == pytest.approx(3.5e-15)
