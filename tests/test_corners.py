"""Corner headers and the ngspice runner."""

import pytest

from agaris import corners, spice


def test_locked_corners_carry_their_supply_and_temperature():
    table = corners.corners()
    assert table["ss"]["vdd"] == pytest.approx(1.71)
    assert table["ss"]["temp"] == 125
    assert table["ff"]["temp"] == -40
    assert table["ff"]["res"] == "low"


def test_header_selects_the_corner_models():
    text = corners.header("ss")
    assert "parameters_fet_ss.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".temp 125" in text
    assert ".param MC_MM_SWITCH=0" in text


def test_seed_turns_mismatch_on():
    text = corners.header("tt", seed=7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=7" in text


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.header("nokit")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(corners.CornerError, match="kit models not found"):
        corners.header("tt")


def test_context_reads_supply_and_temperature():
    context = spice.Context.for_corner("ff")
    assert context.vdd == pytest.approx(1.89)
    assert context.temp == -40


def test_signoff_context_needs_both_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent/header.spice")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_NETLIST"):
        spice.Context.from_environment()


def test_figures_reads_name_value_lines():
    log = "tp = 1.5e-11 targ=2\nlocked = 1\npower_mw = 14.2\n  spread_ps =  -3e0 \n"
    assert spice.figures(log) == {"locked": 1.0, "power_mw": 14.2, "spread_ps": -3.0}


def test_cell_includes_are_dropped():
    deck = ".include ../circuits/vco.sp\n.include /models/x.spice\nv1 a 0 1\n"
    body = spice.strip_cells(deck)
    assert "vco.sp" not in body
    assert "/models/x.spice" in body


def test_failed_run_raises(tmp_path):
    context = spice.Context(corner="tt", header="", netlist="", signoff=False)
    with pytest.raises(spice.SimulationError):
        spice.run(context, "x1 a b nosuchcell\n.tran 1n 2n\n.end\n", tmp_path, "broken")
