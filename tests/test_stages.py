"""Stage outputs of the ring and their capacitance, on small netlists with known loads."""

import pytest

from agaris import spice, stages

PORTS = "vi vp band3 band2 band1 band0 nbias_vco ck_p ck_n dv_p dv_n vdd_ring vss"
PAIR = "sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=1 as=1 pd=1 ps=1"


def flat(extra="", inner=("s1p", "s1n")):
    """A flat ring whose stage 1 outputs carry made-up names, with stage 2's input pair."""
    first, second = inner
    return (f".subckt vco {PORTS}\n"
            f"XM1 tail2 {first} dv_n vss {PAIR}\n"
            f"XM2 dv_p {second} tail2 vss {PAIR}\n"
            f"XM3 dv_n dv_p tail2x vss {PAIR}\n"
            f"XM4 tail3 dv_p ck_n vss {PAIR}\n"
            f"C1 {first} vss 5f\n"
            f"C2 {first} {second} 16.5f\n"
            f"C3 ck_n {first} 9.5f\n"
            f"C4 {second} dv_p 10.1f $ **FLOATING\n"
            f"C5 dv_n vss 6.0f\n"
            f"C6 ck_p vdd 0.5f\n"
            f"{extra}"
            ".ends\n")


def write(tmp_path, text, name="ring.spice"):
    path = tmp_path / name
    path.write_text(text)
    return f".include {path}\n"


def test_flat_ring_finds_stage_one_by_its_load(tmp_path):
    print("finding stage 1's outputs in a flat ring")
    names = stages.output_nets(write(tmp_path, flat()))
    assert names["ring1_p"] == "s1p" and names["ring1_n"] == "s1n"
    assert names["ck_p"] == "ck_p" and names["dv_n"] == "dv_n"


def test_flat_ring_loads_are_known_sums(tmp_path):
    print("summing a flat ring's capacitors on each output")
    table = stages.loads(write(tmp_path, flat()))
    summary = stages.summary(table)
    assert summary["ring1_p"]["total"] == pytest.approx(31.0e-15)
    assert summary["ring1_p"]["ground"] == pytest.approx(5e-15)
    assert summary["ring1_p"]["partner"] == pytest.approx(16.5e-15)
    assert summary["ring1_p"]["stages"] == pytest.approx(9.5e-15)
    assert summary["ring1_n"]["total"] == pytest.approx(26.6e-15)
    assert summary["ring1_n"]["stages"] == pytest.approx(10.1e-15)
    assert summary["ck_n"]["total"] == pytest.approx(9.5e-15)
    assert summary["ck_p"]["rest"] == pytest.approx(0.5e-15)
    assert summary["dv_p"]["total"] == pytest.approx(10.1e-15)
    assert summary["dv_n"]["ground"] == pytest.approx(6e-15)


def test_swapped_inner_names_swap_the_loads(tmp_path):
    print("swapping stage 1's names moves its loads with them")
    summary = stages.summary(stages.loads(write(tmp_path, flat(inner=("s1n", "s1p")))))
    assert summary["ring1_p"]["total"] == pytest.approx(31.0e-15)
    assert summary["ring1_n"]["total"] == pytest.approx(26.6e-15)
    names = stages.output_nets(write(tmp_path, flat(inner=("s1n", "s1p")), "swapped.spice"))
    assert names["ring1_p"] == "s1n"


def test_schematic_with_wire_loads():
    print("reading the wired schematic's loads")
    netlist = f".include {spice.RING}\n.include {spice.RING_WIRES}\n"
    names = stages.output_nets(netlist)
    assert names["ring1_p"] == "ring1_p" and names["ring1_n"] == "ring1_n"
    summary = stages.summary(stages.loads(netlist))
    assert summary["ring1_p"]["total"] == pytest.approx(18e-15)
    assert summary["ck_n"]["total"] == pytest.approx(7e-15)
    assert summary["dv_p"]["ground"] == pytest.approx(7e-15)


def test_a_top_level_load_counts_on_its_net(tmp_path):
    print("a top-level capacitor on the ring's inner and outer nets")
    netlist = write(tmp_path, flat()) + write(tmp_path, "cw_a xvco.s1n 0 2f\ncw_b dv_n 0 3f\ncw_c other 0 9f\n", "w.sp")
    summary = stages.summary(stages.loads(netlist))
    assert summary["ring1_n"]["total"] == pytest.approx(28.6e-15)
    assert summary["dv_n"]["total"] == pytest.approx(9e-15)


@pytest.mark.parametrize("text", [
    flat(extra="XM9 dv_n other tail9 vss " + PAIR + "\n"),
    flat().replace("XM1 tail2 s1p dv_n", "XM1 tail2 ck_p dv_n"),
])
def test_stage_one_must_be_one_net(tmp_path, text):
    print("refusing a ring whose stage 1 is not one net a side")
    with pytest.raises(stages.StageError):
        stages.output_nets(write(tmp_path, text))


@pytest.mark.parametrize("text", [
    flat(extra="C9 s1p vss 5x\n"),
    flat(extra="C9 s1p vss {cw}\n"),
    flat().replace(" ck_p ck_n dv_p dv_n", " ck_p ck_n dv_p"),
    ".subckt other a b\n.ends\n",
])
def test_garbled_rings_fail(tmp_path, text):
    print("refusing a garbled ring")
    with pytest.raises(stages.StageError):
        stages.loads(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        stages.loads(f".include {tmp_path / 'none.spice'}\n")


def test_vco_bench_lists_both_views(tmp_path):
    from agaris.bench import vco

    print("listing the loads of a flat ring and of the wired schematic")
    drawn = spice.Context("tt", "* header\n", write(tmp_path, flat()), False)
    wired = spice.Context("tt", "* header\n", f".include {spice.RING}\n.include {spice.RING_WIRES}\n", False)
    found = vco.stage_loads(drawn, wired)
    assert found["load_ring1_p_ff"] == pytest.approx(31.0)
    assert found["load_ring1_p_wired_ff"] == pytest.approx(18.0)
    assert len(found) == 12

    bare = spice.Context("tt", "* header\n", f".include {spice.RING}\n", False)
    assert set(vco.stage_loads(bare, wired)) == {f"load_{net}_wired_ff" for net in stages.NETS}
