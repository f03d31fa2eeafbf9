import math

import numpy as np
import pytest

from agaris import jitter, measure

PERIOD = 1e-9
SLOT = 4.382 * PERIOD
SETTLE = 10e-9
EDGE = 5e-12


def sensitivity(phase, scale=1.0):
    return scale * (3e3 * np.sin(2 * np.pi * phase) + 500)


def ring_record(scale=1.0, half=True):
    """Kick record of an ideal ring whose ISF is known."""
    full_times = SETTLE + SLOT * np.arange(36)
    half_times = SETTLE + SLOT * (36 + np.arange(8)) if half else np.zeros(0)
    stop = SETTLE + SLOT * 45
    time = np.arange(0, stop, 1e-12)

    # Step the ring's excess time at each kick
    excess = np.zeros_like(time)
    shift = 0.0
    for kick, charge in sorted([(t, 1e-15) for t in full_times] + [(t, 0.5e-15) for t in half_times]):
        phase = ((kick - shift) / PERIOD) % 1.0
        shift += sensitivity(phase, scale) * charge
        excess[time > kick] = shift
    wave = 0.3 * np.sin(2 * np.pi * (time - excess) / PERIOD)

    def kick_current(times, charge):
        current = np.zeros_like(time)
        for kick in times:
            current += charge / EDGE * np.clip(1 - np.abs(time - kick) / EDGE, 0, None)
        return current

    inputs = 0.3 * np.sin(2 * np.pi * ((time - excess) / PERIOD + 1 / 6))
    return {"time": time, "v(ck_p)": 0.9 + wave, "v(ck_n)": 0.9 - wave, "v(dv_p)": 1.5 + inputs, "v(dv_n)": 1.5 - inputs,
            "i(vsense_full)": kick_current(full_times, 1e-15), "i(vsense_half)": kick_current(half_times, 0.5e-15)}


def test_sensitivity_of_a_known_ring():
    found = jitter.extract_sensitivity(ring_record())
    phases = np.array([0.05, 0.25, 0.6, 0.75])
    assert found.period == pytest.approx(PERIOD, rel=1e-4)
    assert found.at(phases) == pytest.approx(sensitivity(phases), abs=60)
    assert found.linearity == pytest.approx(1.0, abs=0.03)


def test_sensitivity_keeps_its_sign_and_scale():
    base = jitter.extract_sensitivity(ring_record())
    flipped = jitter.extract_sensitivity(ring_record(scale=-2.0))
    assert flipped.at([0.25])[0] == pytest.approx(-2 * base.at([0.25])[0], rel=0.03)


def test_missing_half_kicks_fail():
    record = ring_record()
    del record["i(vsense_half)"]
    with pytest.raises(measure.MeasureError):
        jitter.extract_sensitivity(record)
    with pytest.raises(measure.MeasureError):
        jitter.extract_sensitivity(ring_record(half=False))


def test_fill_sets_values_and_refuses_unknown_names():
    deck = "title\n.param band=8 offset=0\ncompose levels values 1 2\n"
    filled = jitter.fill(deck, {"offset": -0.125}, {"levels": [0.5, -0.25, 1e-3]})
    assert ".param band=8 offset=-0.125" in filled
    assert "compose levels values 0.5 (-0.25) 0.001" in filled
    with pytest.raises(jitter.JitterError):
        jitter.fill(deck, {"period": 1e-9})
    with pytest.raises(jitter.JitterError):
        jitter.fill(deck, lists={"levels": []})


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


def test_bias_points_and_levels_come_from_an_undisturbed_cycle():
    record = ring_record()
    found = jitter.extract_sensitivity(record)
    phases, inputs_p, inputs_n = jitter.bias_points(record, found, count=12)
    expected = 1.5 + 0.3 * np.sin(2 * np.pi * (phases + 1 / 6))
    assert inputs_p == pytest.approx(expected, abs=0.01)
    assert inputs_n == pytest.approx(3.0 - expected, abs=0.01)
    levels = jitter.swing_levels(record, found)
    assert levels["in_high"] == pytest.approx(1.8, abs=1e-3) and levels["out_low"] == pytest.approx(0.6, abs=1e-3)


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
    filled = fake_ring_runs(monkeypatch, tmp_path, [1.00e9, 1.01e9, 0.99e9, 1.02e9])
    gains = jitter.ring_gains(None, tmp_path, 8, 0.0)
    assert set(gains) == {"tail", "supply"}
    assert gains["tail"] == pytest.approx(10e6 / (2 * jitter.TAIL_STEP))
    assert gains["supply"] == pytest.approx(30e6 / (2 * jitter.SUPPLY_STEP))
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
