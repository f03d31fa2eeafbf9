from agaris import jitter, spice

FLAT = ".subckt vco vi vp band3 band2 band1 band0 nbias_vco ck_p ck_n dv_p dv_n vdd vss\n.ends\n"


def context(netlist):
    return spice.Context("tt", "* header\n", netlist, False)


def test_a_flat_ring_gets_the_stage_schematic(tmp_path):
    staged = jitter.with_stage(context(FLAT), tmp_path)
    copy = tmp_path / "vco_stage.sp"
    assert f".include {copy.resolve()}" in staged.netlist
    text = copy.read_text()
    assert text.count(".subckt vco_stage") == 1 and ".subckt vco " not in text
    assert text.rstrip().endswith(".ends vco_stage")


def test_a_schematic_ring_keeps_its_own_stage(tmp_path):
    netlist = f".include {spice.CIRCUITS / 'vco.sp'}\n"
    assert jitter.with_stage(context(netlist), tmp_path).netlist == netlist
    assert not (tmp_path / "vco_stage.sp").exists()
