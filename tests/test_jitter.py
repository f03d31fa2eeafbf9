import math

import numpy as np
import pytest

from agaris import jitter, measure
from model import linear, noise
from model.params import Params, linear_curves

PERIOD = 1e-9
SLOT = 2.794 * PERIOD
SETTLE = 10e-9
EDGE = 5e-12
FULL = 16
HALF = 2

# Each stage's ISF differs in size and phase
SCALES = {1: 1.0, 2: 0.8, 3: 1.2}
DELAYS = {1: 1 / 3, 2: 2 / 3, 3: 0.0}


def sensitivity(phase, scale=1.0, stage=3):
    shifted = np.asarray(phase) - DELAYS[stage]
    return scale * SCALES[stage] * (3e3 * np.sin(2 * np.pi * shifted) + 500 + 400 * np.cos(4 * np.pi * shifted))


def kick_plan(half=True, order=(1, 2, 3)):
    """(time, stage, charge) of every kick, the stages kicked in turn."""
    plan = []
    for index in range(FULL * 3):
        plan.append((SETTLE + SLOT * index, order[index % 3], 1e-15))
    for index in range(HALF * 3 if half else 0):
        plan.append((SETTLE + SLOT * (FULL * 3 + index), order[index % 3], 0.5e-15))
    return plan


def ring_record(scale=1.0, half=True, order=(1, 2, 3)):
    """Kick record of an ideal ring whose stages' ISFs are known."""
    plan = kick_plan(half, order)
    stop = plan[-1][0] + 4 * PERIOD
    time = np.arange(0, stop, 1e-12)

    # Step the ring's excess time at each kick
    excess = np.zeros_like(time)
    shift = 0.0
    for kick, stage, charge in plan:
        phase = ((kick - shift) / PERIOD) % 1.0
        shift += sensitivity(phase, scale, stage) * charge
        excess[time > kick] = shift

    def kick_current(stage, charge):
        current = np.zeros_like(time)
        for kick, kicked, size in plan:
            if kicked == stage and size == charge:
                current += charge / EDGE * np.clip(1 - np.abs(time - kick) / EDGE, 0, None)
        return current

    def wave(delay, level):
        return level + 0.3 * np.sin(2 * np.pi * ((time - excess) / PERIOD + delay))

    record = {"time": time}
    for delay, (net_p, net_n) in ((0.0, ("ck_p", "ck_n")), (1 / 6, ("dv_p", "dv_n")), (1 / 3, ("ring1_p", "ring1_n"))):
        record[f"v({net_p})"] = wave(delay, 1.5)
        record[f"v({net_n})"] = 3.0 - record[f"v({net_p})"]
    for stage in (1, 2, 3):
        record[f"i(vsense_full{stage})"] = kick_current(stage, 1e-15)
        record[f"i(vsense_half{stage})"] = kick_current(stage, 0.5e-15)
    return record


def test_sensitivity_of_each_stage_of_a_known_ring():
    print("fitting each stage's ISF from kicks in turn")
    found, linearity = jitter.extract_sensitivity(ring_record(), harmonics=4)
    phases = np.array([0.05, 0.25, 0.6, 0.75])
    assert [item.stage for item in found] == [1, 2, 3]
    for item in found:
        assert item.period == pytest.approx(PERIOD, rel=1e-4)
        assert item.at(phases) == pytest.approx(sensitivity(phases, stage=item.stage), abs=60)
        expected = math.sqrt(500 ** 2 + (3e3 ** 2 + 400 ** 2) / 2) * SCALES[item.stage]
        assert item.rms() == pytest.approx(expected, rel=0.02)
    assert linearity == pytest.approx(1.0, abs=0.03)


def test_stages_keep_their_own_sensitivity_in_any_kick_order():
    print("kicking the stages in another order")
    found, _ = jitter.extract_sensitivity(ring_record(order=(3, 1, 2)), harmonics=4)
    for item in found:
        assert item.at([0.2])[0] == pytest.approx(sensitivity(0.2, stage=item.stage), abs=60)


def test_sensitivity_keeps_its_sign_and_scale():
    base, _ = jitter.extract_sensitivity(ring_record(), harmonics=4)
    flipped, _ = jitter.extract_sensitivity(ring_record(scale=-2.0), harmonics=4)
    for one, other in zip(base, flipped):
        assert other.at([0.25])[0] == pytest.approx(-2 * one.at([0.25])[0], rel=0.03)


def test_missing_kicks_fail():
    record = ring_record()
    del record["i(vsense_half2)"]
    with pytest.raises(measure.MeasureError):
        jitter.extract_sensitivity(record)
    with pytest.raises(measure.MeasureError):
        jitter.extract_sensitivity(ring_record(half=False))
    record = ring_record()
    record["i(vsense_full1)"][:] = 0
    with pytest.raises(measure.MeasureError):
        jitter.extract_sensitivity(record)


def test_too_few_kicks_for_the_harmonics_fail():
    with pytest.raises(measure.MeasureError):
        jitter.extract_sensitivity(ring_record(), harmonics=8)


def test_fill_sets_values_and_refuses_unknown_names():
    deck = "title\n.param band=8 offset=0\ncompose levels values 1 2\n"
    filled = jitter.fill(deck, {"offset": -0.125}, {"levels": [0.5, -0.25, 1e-3]})
    assert ".param band=8 offset=-0.125" in filled
    assert "compose levels values 0.5 (-0.25) 0.001" in filled
    with pytest.raises(jitter.JitterError):
        jitter.fill(deck, {"period": 1e-9})
    with pytest.raises(jitter.JitterError):
        jitter.fill(deck, nodes={"xvco.ring1_p": "xvco.inner"})
    with pytest.raises(jitter.JitterError):
        jitter.fill(deck, lists={"levels": []})


def test_fill_renames_whole_nodes_only():
    deck = "title\nvring1_p ring1_p xvco.ring1_p 0\ncw xvco.ring1_pp 0 1f\nc2 a xvco.ring1_p\n"
    filled = jitter.fill(deck, nodes={"xvco.ring1_p": "xvco.xstage2_in_p"})
    assert "vring1_p ring1_p xvco.xstage2_in_p 0" in filled
    assert "cw xvco.ring1_pp 0 1f" in filled and filled.rstrip().endswith("c2 a xvco.xstage2_in_p")


def test_spectrum_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency onoise_spectrum\n 1e3 2e-9\n 1e4 1e-9\n")
    frequency, density = jitter.read_spectrum(good, "onoise_spectrum")
    assert list(frequency) == [1e3, 1e4] and list(density) == [2e-9, 1e-9]
    for text in (" frequency onoise_spectrum\n 1e3 2e-9\n 1e4 x\n",
                 " frequency onoise_spectrum\n 1e3 2e-9\n 1e4\n",
                 " frequency other\n 1e3 2e-9\n 1e4 1e-9\n",
                 " frequency onoise_spectrum\n 1e4 2e-9\n 1e3 1e-9\n", ""):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(measure.MeasureError):
            jitter.read_spectrum(bad, "onoise_spectrum")
    with pytest.raises(measure.MeasureError):
        jitter.read_spectrum(tmp_path / "missing.txt", "onoise_spectrum")


def test_record_reader_drops_repeated_times(tmp_path):
    path = tmp_path / "record.txt"
    rows = [f" {t:.3e} {t * 2:.3e}" for t in np.arange(12) * 1e-9]
    rows.insert(5, rows[4])
    path.write_text(" time v(a)\n" + "\n".join(rows) + "\n")
    data = jitter.read_record(path)
    assert data["time"].size == 12 and np.all(np.diff(data["time"]) > 0)


def test_edge_jitter_of_a_flat_density():
    frequency = np.logspace(3, 10, 71)
    density = np.full(frequency.size, 1e-8)
    rate, swing = 1e10, 1.8
    corner = rate / (2 * math.pi * swing)
    found = jitter.edge_jitter((frequency, density), rate, swing)
    assert found == pytest.approx(math.sqrt(1e-16 * (1e10 - corner)) / rate, rel=0.02)
    assert jitter.edge_jitter((frequency, 2 * density), rate, swing) == pytest.approx(2 * found)
    with pytest.raises(measure.MeasureError):
        jitter.edge_jitter((frequency, density), -rate, swing)


def test_vi_outside_the_span_fails():
    from model.params import Params, ParamsError, linear_curves

    params = Params(curves=linear_curves())
    with pytest.raises(ParamsError):
        jitter._offset(params, 8, params.vmid + 0.6)
    with pytest.raises(ParamsError):
        jitter._offset(params, 20, params.vmid)
    assert jitter._offset(params, 8, params.vmid - 0.1) == pytest.approx(-0.1)


def test_bias_phase_noise_of_a_known_line():
    from agaris.bench import bias_noise

    # 1 MHz/V·1 µV/√Hz at 1 MHz offset: (1e6·1e-6)²/(2·1e12) = 5e-13, -123.0 dBc/Hz
    assert bias_noise.phase_noise_dbc(1e6, 1e-6, 1e6) == pytest.approx(-123.01, abs=0.01)
    assert bias_noise.phase_noise_dbc(2e6, 1e-6, 1e6) == pytest.approx(-123.01 + 6.02, abs=0.01)
    spectrum = (np.array([1e3, 1e5, 1e7]), np.array([1e-6, 1e-7, 1e-8]))
    assert bias_noise.density_at(spectrum, 1e4) == pytest.approx(10 ** -6.5, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        bias_noise.density_at(spectrum, 1e8)


def test_bias_line_density_takes_the_noisier_line():
    from agaris.bench import bias_noise

    print("taking the larger of the tail and band lines' densities, in both orders")
    low = (np.array([1e3, 1e7]), np.array([1e-8, 1e-8]))
    high = (np.array([1e3, 1e7]), np.array([3e-8, 3e-8]))
    assert bias_noise.line_density({"tail": low, "band": high}, 1e6) == pytest.approx(3e-8, rel=1e-6)
    assert bias_noise.line_density({"tail": high, "band": low}, 1e6) == pytest.approx(3e-8, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        bias_noise.line_density({"tail": low}, 1e6)
    with pytest.raises(measure.MeasureError):
        bias_noise.line_density({"tail": low, "band": high}, 1e8)


def test_bias_points_and_levels_come_from_an_undisturbed_cycle():
    print("reading each stage's inputs before the first kick")
    record = ring_record()
    for stage, delay in ((1, 0.5), (2, 1 / 3), (3, 1 / 6)):
        phases, inputs_p, inputs_n = jitter.bias_points(record, PERIOD, stage, count=12)
        expected = 1.5 + 0.3 * np.sin(2 * np.pi * (phases + delay))
        assert inputs_p == pytest.approx(expected, abs=0.01)
        assert inputs_n == pytest.approx(3.0 - expected, abs=0.01)
    levels = jitter.swing_levels(record, PERIOD, 3)
    assert levels["in_high"] == pytest.approx(1.8, abs=1e-3) and levels["out_low"] == pytest.approx(1.2, abs=1e-3)
    del record["v(ring1_n)"]
    with pytest.raises(measure.MeasureError):
        jitter.bias_points(record, PERIOD, 2)


def fake_ring_runs(monkeypatch, folder, frequencies):
    """ring_gains with the deck's cases replaced by given frequencies; the filled lists are kept."""
    filled = {}

    def run_deck(context, name, run_dir, params=None, lists=None):
        filled.update(lists)
        return "", folder

    monkeypatch.setattr(jitter, "run_deck", run_deck)
    monkeypatch.setattr(jitter, "ring_frequency", lambda path: frequencies[int(path.stem.split("_")[1])])
    return filled


def test_ring_gains_take_each_case_in_order(monkeypatch, tmp_path):
    filled = fake_ring_runs(monkeypatch, tmp_path, [1.00e9, 1.01e9, 0.98e9, 1.02e9])
    gains = jitter.ring_gains(None, tmp_path, 8, 0.0)
    assert set(gains) == {"tail", "supply", "tail_centre", "supply_centre"}
    assert gains["tail"] == pytest.approx(10e6 / (2 * jitter.TAIL_STEP))
    assert gains["supply"] == pytest.approx(40e6 / (2 * jitter.SUPPLY_STEP))
    assert gains["tail_centre"] == pytest.approx(1.005e9) and gains["supply_centre"] == pytest.approx(1.0e9)
    assert filled["tail_steps"] == [-jitter.TAIL_STEP, jitter.TAIL_STEP, 0, 0]
    assert filled["supply_steps"] == [0, 0, -jitter.SUPPLY_STEP, jitter.SUPPLY_STEP]

    fake_ring_runs(monkeypatch, tmp_path, [0.9e9, 1.02e9, 1.00e9])
    gains = jitter.ring_gains(None, tmp_path, 8, 0.0, cases=("base", "tail"))
    assert gains["frequency"] == pytest.approx(0.9e9)
    assert gains["tail"] == pytest.approx(-20e6 / (2 * jitter.TAIL_STEP))


@pytest.mark.parametrize("cases", [(), ("tail", "base"), ("tail", "tail"), ("drift",)])
def test_ring_gains_refuse_bad_cases(cases):
    with pytest.raises(jitter.JitterError):
        jitter.ring_gains(None, ".", 8, 0.0, cases=cases)


def square(time, period, delay, low=0.0, high=1.8):
    """A square wave with edges 1 % of its period long, rising at delay + k·period."""
    phase = np.mod(time - delay, period) / period
    distance = np.mod(phase - 0.25 + 0.5, 1.0) - 0.5
    return low + (high - low) * np.clip((0.25 - np.abs(distance)) / 0.01 + 0.5, 0, 1)


def supply_record(divider=0.4e-9, detector=0.15e-9, reference=0.2e-9, outbuf=0.09e-9):
    """A supply-path record with known delays along each chain, the ring falling at whole ns."""
    time = np.arange(0, 24e-9, 2e-12)
    ring = 1e-9
    record = {"time": time}
    for name, period, delay in (("ck", ring, 0.0), ("clk", ring, outbuf), ("dv", ring, ring / 2),
                                ("q", 2 * ring, 0.1e-9)):
        wave = square(time, period, delay)
        record[f"v({name}_p)"], record[f"v({name}_n)"] = wave, 1.8 - wave
    record["v(d)"] = square(time, 2 * ring, 0.25e-9)
    record["v(fb)"] = square(time, 16e-9, divider)
    record["v(dn)"] = square(time, 16e-9, divider + detector)
    record["v(ref)"] = square(time, 16e-9, 4e-9)
    record["v(up)"] = square(time, 16e-9, 4e-9 + reference)
    return record


def test_supply_timings_follow_each_chain():
    print("supply paths: known delays along the divider, detector, reference and buffer chains")
    for delays in ((0.4e-9, 0.15e-9, 0.2e-9, 0.09e-9), (0.42e-9, 0.11e-9, 0.26e-9, 0.05e-9)):
        edges = jitter.supply_edges(supply_record(*delays), 1.8, 1.8, 1.8)
        found = [jitter.timing(edges, jitter.TIMINGS[name]) for name in ("divider", "detector", "reference", "outbuf")]
        assert found == pytest.approx(list(delays), abs=1e-13)


def test_supply_timings_refuse_a_missing_signal():
    record = supply_record()
    del record["v(up)"]
    with pytest.raises(measure.MeasureError):
        jitter.supply_edges(record, 1.8, 1.8, 1.8)
    edges = jitter.supply_edges(supply_record(), 1.8, 1.8, 1.8)
    with pytest.raises(measure.MeasureError):
        jitter.timing(edges, ("ref", "up"), after=30e-9)
    edges["ref"] = edges["ref"][edges["ref"] > 30e-9]
    with pytest.raises(measure.MeasureError):
        jitter.timing(edges, ("ref", "up"))


def test_supply_slopes_keep_each_rail_apart():
    step = jitter.SUPPLY_STEP
    ring, block = jitter.supply_slopes(np.array([1.0, 1.4, 0.9]), step)
    assert ring == pytest.approx(0.4 / (2 * step)) and block == pytest.approx(-0.1 / (2 * step))
    ring, block = jitter.supply_slopes(np.array([1.0, 0.9, 1.4]), step)
    assert ring == pytest.approx(-0.1 / (2 * step)) and block == pytest.approx(0.4 / (2 * step))
    with pytest.raises(measure.MeasureError):
        jitter.supply_slopes(np.array([1.0, 1.4]), step)


def test_supply_budget_follows_the_rail():
    print("supply budget: a rail that passes nothing leaves only the paths on vdd")
    params = Params(curves=linear_curves(), pump_rout=1e12)
    kv = 600e6
    code = linear.ideal_code(params, kv)
    delays = {"divider": (2e-12 / 1e-3, 0.0), "detector": (0.0, 0.1e-12 / 1e-3), "reference": (0.0, 0.3e-12 / 1e-3),
              "outbuf": (0.05e-12 / 1e-3, 0.2e-12 / 1e-3)}
    paths = jitter.SupplyPaths(control=1e-3 + 0j, tail=2e-3 + 0j, ring=50e6, delays=delays, ring_current=4e-3)
    open_rail = jitter.supply_budget(paths, 1.0, 1e9, 1e9, params, kv, code)
    shut = jitter.supply_budget(paths, 0.0, 1e9, 1e9, params, kv, code)
    assert abs(shut["ring"]) == 0 and abs(shut["divider"]) == 0
    assert abs(open_rail["ring"]) > 0 and abs(open_rail["divider"]) > 0
    assert shut["reference"] == open_rail["reference"] and shut["vmid"] == open_rail["vmid"]
    assert shut["outbuf"] == pytest.approx(0.2e-9) and open_rail["outbuf"] == pytest.approx(0.25e-9)
    single = noise.ripple_jitter_pp(50e6, jitter.RIPPLE_V, 1e6, 1e9, params, kv, code)
    assert 2 * jitter.RIPPLE_V * abs(open_rail["ring"]) == pytest.approx(single)
