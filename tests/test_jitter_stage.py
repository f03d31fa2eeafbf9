from agaris import jitter, spice

FLAT = ".subckt vco vi vp band3 band2 band1 band0 nbias_vco ck_p ck_n dv_p dv_n vdd_ring vss\n.ends\n"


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


def test_kick_deck_reaches_stage_one_in_either_view(tmp_path):
    print("naming stage 1's outputs for the kick deck")
    schematic = f".include {spice.CIRCUITS / 'vco.sp'}\n"
    assert jitter.kick_nodes(schematic) == {}
    flat = tmp_path / "vco.spice"
    pair = "sky130_fd_pr__nfet_01v8 w=5 l=0.35"
    flat.write_text(FLAT.replace(".ends", f"XM1 tail a_1_2 dv_n vss {pair}\nXM2 tail a_3_4 dv_p vss {pair}\n.ends"))
    nodes = jitter.kick_nodes(f".include {flat}\n")
    assert nodes == {"xvco.ring1_p": "xvco.a_1_2", "xvco.ring1_n": "xvco.a_3_4"}
    deck = jitter.fill((jitter.BENCHES / "jitter_isf.sp").read_text(), nodes=nodes)
    assert "vring1_p ring1_p xvco.a_1_2 0" in deck and "xvco.ring1_n" not in deck
