"""Ring start-up record: cycle frequencies and deck parameters."""

import re

import numpy as np
import pytest

from agaris import spice, start
from agaris.measure import MeasureError


def ring(step_time, first, second, stop=120e-9, dt=2e-12):
    """Differential ring output at `first` Hz, then at `second` Hz from step_time."""
    time = np.arange(0.0, stop, dt)
    phase = np.where(time < step_time, first * time, first * step_time + second * (time - step_time))
    return time, 0.4 * np.sin(2 * np.pi * phase)


def test_cycles_follow_a_frequency_step():
    time, signal = ring(60e-9, 0.8e9, 1.0e9)
    times, frequency = start.cycles(time, signal, after=5e-9)
    assert np.all(np.diff(times) > 0)
    early = frequency[times < 58e-9]
    late = frequency[times > 62e-9]
    assert early == pytest.approx(np.full(early.size, 0.8e9), rel=1e-3)
    assert late == pytest.approx(np.full(late.size, 1.0e9), rel=1e-3)
    assert times[0] > 5e-9


def test_cycles_ignore_edges_before_en():
    time, signal = ring(60e-9, 1.0e9, 1.0e9)
    times, frequency = start.cycles(time, signal, after=50e-9)
    assert times[0] > 50e-9
    assert frequency.size == pytest.approx(69, abs=1)


def test_cycles_refuse_a_dead_ring():
    time = np.arange(0.0, 100e-9, 2e-12)
    with pytest.raises(MeasureError, match="cycles"):
        start.cycles(time, np.full(time.size, -0.2), after=0.0)


def test_cycles_refuse_a_garbled_record():
    time, signal = ring(60e-9, 1.0e9, 1.0e9)
    with pytest.raises(MeasureError):
        start.cycles(time[::-1], signal, after=0.0)


def test_deck_takes_the_band():
    title, body = start.deck_body(11, tstop=1.2e-6)
    assert title.startswith("*")
    assert ".param band=11 " in body
    assert "tstop=1.2e-06" in body


def test_deck_seeds_the_ring_across_its_outputs():
    _, body = start.deck_body(8)
    seeds = re.findall(r"^i\S*\s+ck_p\s+ck_n\s+sin\(0\s+(\S+)\s+(\S+)\)", body, re.M)
    assert seeds == [("10n", "1g")]


@pytest.mark.parametrize("band", [16, -1, "8", 8.0, True])
def test_deck_refuses_a_bad_band(band):
    with pytest.raises(spice.SimulationError, match="band"):
        start.deck_body(band)


def test_cycles_skip_small_wiggles_before_the_ring_starts():
    time = np.arange(0.0, 100e-9, 1e-12)
    wiggle = 0.01 * np.sin(2 * np.pi * 30e9 * time)
    signal = np.where(time < 20e-9, wiggle, 0.4 * np.sin(2 * np.pi * 1e9 * (time - 20e-9)))
    times, frequency = start.cycles(time, signal, after=0.0)
    assert times[0] > 20e-9
    assert frequency == pytest.approx(np.full(frequency.size, 1e9), rel=1e-3)
