"""Preset band and vi of the loop."""

import numpy as np
import pytest

from agaris import presets
from agaris.measure import MeasureError
from agaris.vco_sweep import Sweep

OFFSETS = np.array([-0.4, -0.2, 0.0, 0.2, 0.4])


def sweep_of(bands, rows):
    freq = np.array(rows, dtype=float)
    return Sweep("tt", 0.9, OFFSETS, list(bands), freq, np.zeros_like(freq), 0.0)


def linear(low, high):
    return np.linspace(low, high, OFFSETS.size)


def test_presets_pick_the_band_with_most_margin_in_either_order():
    # band 7 ends at 1.0 GHz, band 8 has 10 % each side
    rows = {7: linear(0.8e9, 1.0e9), 8: linear(0.9e9, 1.1e9)}
    for order in ([7, 8], [8, 7]):
        band, margin, offset, kv = presets.choose_presets(sweep_of(order, [rows[b] for b in order]), 1.0e9)
        assert band == 8
        assert margin == pytest.approx(10.0)
        assert offset == pytest.approx(0.0, abs=1e-9)
        assert kv == pytest.approx(250e6)


def test_presets_place_vi_on_the_target():
    # 0.95 GHz is a quarter of the way up band 8, 0.1 V below its centre
    band, margin, offset, kv = presets.choose_presets(sweep_of([8], [linear(0.9e9, 1.1e9)]), 0.95e9)
    assert band == 8
    assert offset == pytest.approx(-0.2)
    assert margin == pytest.approx(100 * 0.05 / 0.95)


def test_presets_refuse_a_band_that_turns_back():
    with pytest.raises(MeasureError, match="upwards"):
        presets.choose_presets(sweep_of([8], [[0.9e9, 1.05e9, 1.0e9, 1.08e9, 1.1e9]]), 1.0e9)


def test_presets_refuse_a_target_outside_every_band():
    with pytest.raises(MeasureError, match="no band"):
        presets.choose_presets(sweep_of([7, 8], [linear(0.6e9, 0.8e9), linear(0.7e9, 0.9e9)]), 1.0e9)


def test_presets_refuse_a_garbled_sweep():
    with pytest.raises(MeasureError):
        presets.choose_presets(sweep_of([8], [[0.9e9, np.nan, 1.0e9, 1.05e9, 1.1e9]]), 1.0e9)
