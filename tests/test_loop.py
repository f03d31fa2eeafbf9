"""Trim code and deck parameters of the loop bench."""

import math

import numpy as np
import pytest

from agaris.bench import loop
from agaris.measure import MeasureError


def test_trim_code_known_answer():
    # Ip·R = 0.9 · 28 / 32 V at code 20
    kv = 2 * math.pi * 16 * loop.CROSSOVER / (0.9 * 28 / 32)
    assert loop.trim_code(kv, 0.9, 16) == 20
    assert loop.trim_code(2 * kv, 0.9, 16) == 6
    assert loop.trim_code(kv, 0.9, 12) == 13


def test_trim_code_clamps_to_the_dac():
    assert loop.trim_code(1e12, 0.9, 16) == 0
    assert loop.trim_code(1e6, 0.9, 16) == 63


@pytest.mark.parametrize("kv, vmid, ndiv", [(-300e6, 0.9, 16), (float("nan"), 0.9, 16), (300e6, 0.0, 16),
                                            (300e6, 0.9, 15), ("300e6", 0.9, 16)])
def test_trim_code_refuses_bad_input(kv, vmid, ndiv):
    with pytest.raises(MeasureError):
        loop.trim_code(kv, vmid, ndiv)


def test_deck_gets_every_parameter():
    presets = {"band": 9, "trim": 17, "ndiv": 14, "vi": 0.95, "vmid": 0.91, "frequency": 0.875e9}
    title, body = loop.loop_deck(loop.deck_values(presets, 1.2e-6))
    assert title.startswith("*")
    assert ".param band=9 trim=17 divide_code=1 vi_start=0.95 vp_start=1.01" in body
    assert "ref_delay=1 hold_release=1" in body
    assert f"tstep={1 / (0.875e9 * 35):.6g} tstop=1.2e-06" in body
    assert ".param ref_period=1.6e-08 edge=1e-10" in body


def test_release_commands_match_the_deck_sources():
    reference, hold = loop.release_commands(1.8, 97.72e-9, 90e-9)
    assert reference == "alter @vref_in[pulse] = [ 0 1.8 9.772e-08 1e-10 1e-10 7.9e-09 1.6e-08 ]"
    assert hold == "alter @vhold_in[pwl] = [ 0 1.8 9e-08 1.8 9.01e-08 0 ]"
    _, body = loop.loop_deck({})
    assert "vref_in ref_in 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {ref_period/2-edge} {ref_period})" in body
    assert "vhold_in hold_in 0 pwl(0 {vdd} {hold_release} {vdd} {hold_release+edge} 0)" in body


def test_next_edge_counts_on_from_the_last_edge():
    assert loop.next_edge([61e-9, 77e-9], 16e-9, 96e-9) == pytest.approx(109e-9)
    assert loop.next_edge([61e-9], 16e-9, 93e-9) == pytest.approx(93e-9)
    assert loop.next_edge([61e-9], 16e-9, 50e-9) == pytest.approx(77e-9)


@pytest.mark.parametrize("seen, period", [([], 16e-9), ([61e-9], 0.0), ([61e-9], float("nan"))])
def test_next_edge_refuses_bad_input(seen, period):
    with pytest.raises(MeasureError):
        loop.next_edge(seen, period, 90e-9)


def clocks(errors, vdd=1.8, period=16e-9, step=20e-12):
    """ref and fb square waves, fb late by each cycle's error."""
    time = np.arange(0, (len(errors) + 0.75) * period, step)
    ref = np.where((time % period) < period / 2, vdd, 0.0)
    fb = np.zeros_like(time)
    for index, error in enumerate(errors):
        start = index * period + period / 4 + error
        fb[(time >= start) & (time < start + period / 2)] = vdd
    ref[time < period / 4] = 0.0
    ref = np.roll(ref, int(round(period / 4 / step)))
    return {"time": time, "v(ref)": ref, "v(fb)": fb}


def test_lock_check_needs_a_whole_window():
    record = clocks(np.full(20, 10e-12))
    assert loop.locked_after(record, 1.8, 0.0) == (20, False)


def test_lock_check_follows_the_rule():
    settled = np.concatenate([np.linspace(400e-12, 30e-12, 10), np.full(34, 30e-12)])
    counted, locked = loop.locked_after(clocks(settled), 1.8, 0.0)
    assert counted == 44 and locked
    ringing = settled.copy()
    ringing[-20] = 90e-12
    assert loop.locked_after(clocks(ringing), 1.8, 0.0) == (44, False)


def test_deck_refuses_an_unknown_parameter():
    with pytest.raises(loop.spice.SimulationError, match="nosuchparam"):
        loop.loop_deck({"nosuchparam": 1})


def test_hold_offset_reads_the_last_nanoseconds():
    time = np.linspace(0, 85e-9, 851)
    vmid = np.full_like(time, 0.91)
    vp = vmid + 0.1 * np.exp(-time / 10.5e-9)
    data = {"time": time, "v(xpll.vp)": vp, "v(xpll.vmid)": vmid}
    expected = 0.1 * np.mean(np.exp(-time[time >= time[-1] - 5e-9] / 10.5e-9))
    assert loop.hold_offset(data) == pytest.approx(expected, rel=1e-6)
    data["v(xpll.vp)"] = vmid - 0.1 * np.exp(-time / 10.5e-9)
    assert loop.hold_offset(data) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("ndiv", ["13", "8", "x", ""])
def test_a_wrong_divide_ratio_is_refused_before_any_run(monkeypatch, capsys, ndiv):
    monkeypatch.setattr(loop, "run", lambda *args, **values: pytest.fail("the loop ran"))
    with pytest.raises(SystemExit) as stop:
        loop.main(["--ndiv", ndiv])
    assert stop.value.code == 2
    assert "--ndiv" in capsys.readouterr().err


def test_the_divide_ratio_reaches_the_run(monkeypatch, capsys):
    seen = {}

    def fake_run(corner, run_dir, ndiv, **values):
        seen["ndiv"] = ndiv
        return {"locked": 1}

    monkeypatch.setattr(loop, "run", fake_run)
    loop.main(["--ndiv", "12", "--extracted"])
    assert seen["ndiv"] == 12
