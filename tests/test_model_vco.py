import types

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


CENTRES = 0.5e9 * 1.06 ** np.arange(16)


def test_search_ends_on_the_nearer_band_or_both_in_a_near_tie():
    # 0.5·1.06^7 = 0.752 GHz sits just above 750 MHz, 0.5·1.06^6 = 0.709 GHz well below it
    assert vco.search_bands(CENTRES, 0.75e9) == [7]
    assert vco.search_bands(CENTRES, 1.0e9) == [12]
    # 875 MHz lies 3.5 % above band 9 and 2.3 % below band 10
    assert vco.search_bands(CENTRES, 0.875e9) == [9, 10]
    assert vco.search_bands(CENTRES, 0.4e9) == [0]
    assert vco.search_bands(CENTRES, 2.0e9) == [15]
    for rate in np.linspace(0.6e9, 1.2e9, 25):
        nearest = int(np.argmin(np.abs(np.log(CENTRES / rate))))
        assert nearest in vco.search_bands(CENTRES, rate)


def test_search_needs_every_band():
    with pytest.raises(measure.MeasureError):
        vco.search_bands(CENTRES[:15], 1e9)
    garbled = CENTRES.copy()
    garbled[3] = float("nan")
    with pytest.raises(measure.MeasureError):
        vco.search_bands(garbled, 1e9)


def test_worst_drift_in_either_order():
    assert vco.worst_drift({750e6: 20.0, 875e6: 13.0, 1000e6: 7.5}) == 750e6
    assert vco.worst_drift({1000e6: 7.5, 875e6: 13.0, 750e6: 20.0}) == 750e6
    assert vco.worst_drift({750e6: 2.0, 875e6: 1.0, 1000e6: 9.0}) == 1000e6
    assert vco.worst_drift({1000e6: 9.0, 875e6: 1.0, 750e6: 2.0}) == 1000e6


def test_worst_drift_of_garbled_input_fails():
    for drifts in ({}, None, [3.0], {750e6: float("nan")}, {750e6: -1.0}, {750e6: "3.5"}, {750e6: 2.0, 875e6: None}):
        with pytest.raises(measure.MeasureError):
            vco.worst_drift(drifts)


def fake_centres(monkeypatch, hot_loss):
    """centre_at with the band's own loss at 125 °C and 2 % gain at -40 °C; returns the list of runs."""
    runs = []

    def centre_at(context, run_dir, band, temp, expected):
        runs.append((band, temp))
        return expected * (1 - hot_loss(band) if temp > 0 else 1.02)

    monkeypatch.setattr(vco, "centre_at", centre_at)
    return runs


def test_rate_drifts_run_each_band_once_and_skip_the_run_temperature(monkeypatch, tmp_path):
    runs = fake_centres(monkeypatch, lambda band: 0.01 * band)
    drifts = vco.rate_drifts(types.SimpleNamespace(temp=-40.0), tmp_path, CENTRES)
    assert drifts[750e6] == (7, pytest.approx(7.0))
    assert drifts[875e6] == (10, pytest.approx(10.0))
    assert drifts[1000e6] == (12, pytest.approx(12.0))
    assert sorted(runs) == [(7, 125.0), (9, 125.0), (10, 125.0), (12, 125.0)]

    runs.clear()
    drifts = vco.rate_drifts(types.SimpleNamespace(temp=25.0), tmp_path, CENTRES)
    assert len(runs) == 8
    assert drifts[875e6] == (10, pytest.approx(100 * (1.02 - 0.90)))


def test_rate_drifts_take_the_worse_band_of_a_near_tie_in_either_order(monkeypatch, tmp_path):
    fake_centres(monkeypatch, lambda band: 0.01 * (20 - band))
    drifts = vco.rate_drifts(types.SimpleNamespace(temp=-40.0), tmp_path, CENTRES)
    assert drifts[875e6] == (9, pytest.approx(11.0))
    assert drifts[750e6] == (7, pytest.approx(13.0))


def test_rate_drifts_need_the_centre_of_every_band(tmp_path):
    context = types.SimpleNamespace(temp=25.0)
    with pytest.raises(measure.MeasureError):
        vco.rate_drifts(context, tmp_path, CENTRES[4:])
    garbled = CENTRES.copy()
    garbled[12] = -1.0
    with pytest.raises(measure.MeasureError):
        vco.rate_drifts(context, tmp_path, garbled)


class CountedCentres(vco.Centres):
    """Centres whose runs are counted instead of simulated."""

    def __init__(self, values):
        super().__init__(None, "/nonexistent")
        self.values = values
        self.asked = []

    def __call__(self, band):
        if band not in self.known:
            self.asked.append(band)
            self.known[band] = float(self.values[band])
        return self.known[band]


def test_bracket_is_the_bisection_and_asks_each_centre_once():
    centres = CountedCentres(CENTRES)
    assert vco.bracket(centres, 1.0e9) == [11, 12]
    assert vco.bracket(centres, 0.875e9) == [9, 10]
    assert vco.bracket(centres, 0.4e9) == [0]
    assert vco.bracket(centres, 2.0e9) == [14, 15]
    assert len(centres.asked) == len(set(centres.asked))
    assert len(centres.asked) < 16
    assert vco.search_bands(centres, 1.0e9) == vco.search_bands(CENTRES, 1.0e9)


def test_rate_bands_sweep_only_the_bands_around_each_rate(monkeypatch, tmp_path):
    swept = {}

    def sweep(context, run_dir, bands, offsets, guess):
        swept["bands"], swept["offsets"] = list(bands), tuple(offsets)
        return "sweep"

    monkeypatch.setattr(vco.vco_sweep, "sweep", sweep)
    centres = CountedCentres(CENTRES)
    assert vco.rate_bands(None, tmp_path, centres) == "sweep"
    # 750 MHz lies between bands 6 and 7, 875 MHz between 9 and 10, 1 GHz between 11 and 12
    assert swept["bands"] == [6, 7, 9, 10, 11, 12]
    assert swept["offsets"] == vco.TABLE_OFFSETS


def test_union_ends_from_the_table_or_planned_from_the_centres():
    class Table:
        bands = list(range(16))
        offsets = np.array(vco.TABLE_OFFSETS)
        freq = np.column_stack([CENTRES * (1 + 0.3 * offset) for offset in vco.TABLE_OFFSETS])

    ends = vco.union_ends(Table())
    assert ends[0] == (-0.4, pytest.approx(CENTRES[0] * 0.88))
    assert ends[15] == (0.4, pytest.approx(CENTRES[15] * 1.12))
    centres = CountedCentres(CENTRES)
    centres(15)
    planned = vco.union_ends(centres=centres)
    assert planned[15][1] == pytest.approx(CENTRES[15] * (1 + 0.375 * 0.4))
    assert planned[0][1] < planned[15][1]
