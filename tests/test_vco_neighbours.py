# Ring neighbours in the sweep

import pytest

from agaris import spice, vco_sweep


def context(netlist):
    return spice.Context("tt", "", netlist, True)


def test_regulator_joins_a_ring_alone():
    run = context(f".include {spice.RING}\n")
    added = vco_sweep.neighbours(run)
    assert "ring_reg" in added
    assert vco_sweep.subckt_ports(run, "ring_reg") == ["en", "fast", "nbias", "vdd_ring", "vdd", "vss"]
    assert vco_sweep.subckt_ports(run, "vco")[-2:] == ["vdd_ring", "vss"]


def test_regulator_with_swapped_ports_fails(tmp_path):
    wrong = tmp_path / "ring_reg.sp"
    wrong.write_text(".subckt ring_reg en fast nbias vdd vdd_ring vss\n.ends ring_reg\n")
    run = context(f".include {spice.RING}\n.include {wrong}\n")
    with pytest.raises(spice.SimulationError, match="ring_reg ports are"):
        vco_sweep.neighbours(run)


def test_ring_on_plain_vdd_fails(tmp_path):
    old = tmp_path / "vco.sp"
    old.write_text(".subckt vco vi vp band3 band2 band1 band0 nbias_vco ck_p ck_n dv_p dv_n vdd vss\n.ends vco\n")
    with pytest.raises(spice.SimulationError, match="vco ports are"):
        vco_sweep.neighbours(context(f".include {old}\n"))
