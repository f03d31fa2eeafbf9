import numpy as np
import pytest

from agaris import measure
from agaris.bench import vco

OFFSETS = np.array([-0.4, -0.2, 0.0, 0.2, 0.4])


def test_union_merges_overlapping_bands_in_either_order():
    table = [(0.9e9, 1.1e9), (0.7e9, 0.95e9), (1.05e9, 1.3e9)]
    assert vco.union(table) == (0.7e9, 1.3e9)
    assert vco.union(table[::-1]) == (0.7e9, 1.3e9)


def test_union_with_a_gap_keeps_the_span_holding_1_ghz():
    table = [(0.6e9, 0.8e9), (0.9e9, 1.2e9)]
    assert vco.union(table) == (0.9e9, 1.2e9)
    assert vco.union(table[::-1]) == (0.9e9, 1.2e9)


def test_union_without_1_ghz_keeps_the_widest_span():
    table = [(0.5e9, 0.6e9), (1.1e9, 1.4e9)]
    assert vco.union(table) == (1.1e9, 1.4e9)
    assert vco.union(table[::-1]) == (1.1e9, 1.4e9)


def test_local_slope_of_a_parabola():
    # f = 1 GHz + 500 MHz/V·x + 250 MHz/V²·x², slope 500 + 500·x MHz/V
    row = 1e9 + 500e6 * OFFSETS + 250e6 * OFFSETS ** 2
    rate = 1e9 + 500e6 * 0.1 + 250e6 * 0.01
    assert vco.local_slope(OFFSETS, row, rate) == pytest.approx(550e6, rel=1e-6)
    rate = 1e9 - 500e6 * 0.3 + 250e6 * 0.09
    assert vco.local_slope(OFFSETS, row, rate) == pytest.approx(350e6, rel=1e-6)


def test_local_slope_ignores_the_sweep_order():
    row = 1e9 + 600e6 * OFFSETS
    order = [3, 0, 4, 2, 1]
    assert vco.local_slope(OFFSETS[order], row[order], 1.05e9) == pytest.approx(600e6, rel=1e-9)


def test_local_slope_fails_outside_the_band_or_on_a_falling_curve():
    row = 1e9 + 600e6 * OFFSETS
    with pytest.raises(measure.MeasureError):
        vco.local_slope(OFFSETS, row, 1.5e9)
    with pytest.raises(measure.MeasureError):
        vco.local_slope(OFFSETS, row[::-1], 1.0e9)


def test_drift_spread_in_percent_of_the_first():
    assert vco.drift_pct([1.0e9, 1.03e9, 0.975e9]) == pytest.approx(5.5)
    assert vco.drift_pct([1.0e9, 0.975e9, 1.03e9]) == pytest.approx(5.5)
    assert vco.drift_pct([2.0e9, 2.0e9]) == 0
    with pytest.raises(measure.MeasureError):
        vco.drift_pct([1.0e9])
    with pytest.raises(measure.MeasureError):
        vco.drift_pct([1.0e9, -1.0])
    with pytest.raises(measure.MeasureError):
        vco.drift_pct([1.0e9, float("nan")])
