"""Band sweep deck filled from the plan."""

import math
import re

import pytest

from agaris import spice, vco_sweep

PLAN = [(8.123456e-12, 3.4567891e-08), (1e-11, 2.5e-08)]


def control_list(body, name):
    match = re.search(rf"^\s*set\s+{name}\s*=\s*\((.*)\)\s*$", body, re.M)
    assert match, f"no list {name}"
    return [float(item) for item in match.group(1).split()]


def band_levels(body, band, vdd=1.8):
    """Each band source's level, with the deck's expressions evaluated for the band."""
    levels = {}
    for bit, expression in re.findall(r"^vband(\d)\s+band\d\s+0\s+\{(.*)\}\s*$", body, re.M):
        levels[int(bit)] = eval(expression, {"floor": math.floor, "vdd": vdd, "band": band})
    return levels


def test_deck_takes_the_band_offsets_and_plan():
    title, body = vco_sweep.deck(11, (-0.4, 0.25), PLAN)
    assert title.startswith("*")
    assert re.search(r"^\.param band=11$", body, re.M)
    assert control_list(body, "offsets") == [-0.4, 0.25]
    assert control_list(body, "steps") == [8.123e-12, 1e-11]
    assert control_list(body, "stops") == [3.457e-08, 2.5e-08]
    assert re.search(rf"^set settle = {vco_sweep.SETTLE:.4g}$", body, re.M)


@pytest.mark.parametrize("band", [0, 1, 6, 9, 15])
def test_band_sources_give_the_band_bits(band):
    _, body = vco_sweep.deck(band, (0.0,), PLAN[:1])
    levels = band_levels(body, band)
    assert sorted(levels) == [0, 1, 2, 3]
    for bit, level in levels.items():
        assert level == pytest.approx(1.8 if band >> bit & 1 else 0.0)


def test_deck_names_each_offset_as_the_sweep_reads_it():
    _, body = vco_sweep.deck(3, (0.0,), PLAN[:1])
    assert "wrdata offset{$index}.txt v(ck_p) v(ck_n)" in body
    for name in ("supply", "vmid", "tail"):
        assert f"meas tran {name}_{{$index}} " in body
    assert re.search(r"^\s*set index = 0$", body, re.M)


@pytest.mark.parametrize("band", [16, -1, "8", 8.0, True])
def test_deck_refuses_a_bad_band(band):
    with pytest.raises(spice.SimulationError, match="band"):
        vco_sweep.deck(band, (0.0,), PLAN[:1])


@pytest.mark.parametrize("offsets, plan", [
    ((), []),
    ((0.0, 0.2), PLAN[:1]),
    ((0.0,), PLAN),
    ((float("nan"),), PLAN[:1]),
    ((0.0,), [(1e-11, 1e-11)]),
    ((0.0,), [(0.0, 1e-8)]),
    ((0.0,), [(1e-11, float("inf"))]),
])
def test_deck_refuses_a_bad_plan(offsets, plan):
    with pytest.raises(spice.SimulationError):
        vco_sweep.deck(4, offsets, plan)


def test_deck_without_its_lists_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "vco_sweep.sp"
    garbled.write_text(re.sub(r"^set steps = .*$", "", vco_sweep.DECK.read_text(), flags=re.M))
    monkeypatch.setattr(vco_sweep, "DECK", garbled)
    with pytest.raises(spice.SimulationError, match="steps"):
        vco_sweep.deck(4, (0.0,), PLAN[:1])


def test_deck_keeps_vp_at_vmid_unless_told():
    _, body = vco_sweep.deck(4, (-0.2, 0.0), PLAN)
    assert control_list(body, "vp_offsets") == [0.0, 0.0]
    assert re.search(r"^\s*alter vvp dc = \$vp_offsets\[\$item\]$", body, re.M)
    _, body = vco_sweep.deck(4, (-0.2, 0.0), PLAN, vp_offsets=(0.05, -0.025))
    assert control_list(body, "vp_offsets") == [0.05, -0.025]
    assert control_list(body, "offsets") == [-0.2, 0.0]


@pytest.mark.parametrize("vp_offsets", [(0.0,), (0.0, 0.0, 0.0), (0.0, float("nan"))])
def test_deck_refuses_vp_offsets_that_do_not_match(vp_offsets):
    with pytest.raises(spice.SimulationError, match="vp"):
        vco_sweep.deck(4, (-0.2, 0.0), PLAN, vp_offsets=vp_offsets)
