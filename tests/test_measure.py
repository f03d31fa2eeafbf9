"""Measurement tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from agaris import measure
from agaris.measure import MeasureError

CASES = Path(__file__).parent / "cases"
FREF = 62.5e6
TREF = 1 / FREF
PS = 1e-12


def clock(rises, falls, stop, ramp=20e-12, step=2e-12, high=1.8, start=0.0):
    """Rail-to-rail clock whose mid-level crossings fall exactly on the given edges."""
    corners_t = [start]
    corners_v = [0.0 if rises[0] < falls[0] else high]
    for edge in sorted([(time, high) for time in rises] + [(time, 0.0) for time in falls]):
        corners_t += [edge[0] - ramp / 2, edge[0] + ramp / 2]
        corners_v += [high - edge[1], edge[1]]
    corners_t.append(stop)
    corners_v.append(corners_v[-1])
    time = np.arange(start, stop, step)
    return time, np.interp(time, corners_t, corners_v)


def uneven_time(stop, points, seed=1):
    """Strictly increasing time grid with uneven steps, as a simulator writes."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


# Edges and frequency

def test_crossings_rise_and_fall_of_sine():
    t = np.linspace(0, 4e-9, 801)
    v = 0.9 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    rise = measure.crossings(t, v, 1.15, "rise")
    fall = measure.crossings(t, v, 1.15, "fall")
    both = measure.crossings(t, v, 1.15, "both")
    print("rise", rise, "fall", fall)
    np.testing.assert_allclose(rise, np.arange(4) * 1e-9 + 1e-9 / 12, atol=0.5 * PS)
    np.testing.assert_allclose(fall, np.arange(4) * 1e-9 + 5e-9 / 12, atol=0.5 * PS)
    np.testing.assert_array_equal(both, np.sort(np.concatenate([rise, fall])))


def test_crossings_sample_on_level_counts_once():
    t = np.arange(6.0)
    v = np.array([0.0, 1.0, 1.0, 2.0, 1.0, 0.0])
    np.testing.assert_allclose(measure.crossings(t, v, 1.0, "rise"), [1.0])
    np.testing.assert_allclose(measure.crossings(t, v, 1.0, "fall"), [4.0])


def test_crossings_rejects_unknown_edge():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_frequency_of_1ghz_on_uneven_grid():
    t = uneven_time(40e-9, 4000)
    v = 0.9 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    f = measure.frequency(t, v, 0.9)
    print(f"frequency = {f / 1e9:.6f} GHz")
    assert f == pytest.approx(1e9, rel=1e-4)


def test_frequency_skips_start_up_edges():
    rises = np.concatenate([[0.5e-9, 2.5e-9], 4.0e-9 + np.arange(10) * 1e-9])
    t, v = clock(rises, rises + 0.4e-9, 15e-9)
    assert measure.frequency(t, v, 0.9, skip=2) == pytest.approx(1e9, rel=1e-6)
    assert measure.frequency(t, v, 0.9, skip=0) < 0.9e9


# Duty

def test_duty_of_40_pct_after_start_up():
    period = 1e-9
    rises = np.arange(30) * period + 0.5e-9
    falls = rises + np.where(np.arange(30) < 2, 0.7, 0.4) * period
    t, clk_p = clock(rises, falls, 31e-9)
    _, clk_n = clock(falls, rises, 31e-9)
    duty = measure.duty_cycle(t, clk_p, 1.8 - clk_p)
    print(f"duty = {duty:.4f} %")
    assert duty == pytest.approx(40.0, abs=0.01)
    assert measure.duty_cycle(t, clk_p, clk_n) == pytest.approx(40.0, abs=0.01)


def test_duty_needs_enough_cycles():
    rises = np.arange(20) * 1e-9 + 0.5e-9
    t, clk_p = clock(rises, rises + 0.5e-9, 21e-9)
    with pytest.raises(MeasureError):
        measure.duty_cycle(t, clk_p, 1.8 - clk_p)
    assert measure.duty_cycle(t, clk_p, 1.8 - clk_p, skip=0, min_cycles=19) == pytest.approx(50.0, abs=0.01)


# Phase error and lock

def test_phase_error_sign_follows_fb():
    ref = np.arange(10) * TREF
    lag, slipped = measure.phase_errors(ref, ref + 100 * PS)
    lead, _ = measure.phase_errors(ref, ref - 100 * PS)
    np.testing.assert_allclose(lag, 100 * PS, atol=1e-6 * PS)
    np.testing.assert_allclose(lead, -100 * PS, atol=1e-6 * PS)
    assert not slipped.any()


@pytest.mark.parametrize("where", [0, 4, 9])
def test_phase_error_missing_fb_edge_slips(where):
    ref = np.arange(10) * TREF
    fb = np.delete(ref + 100 * PS, where)
    _, slipped = measure.phase_errors(ref, fb)
    assert np.flatnonzero(slipped).tolist() == [where]


@pytest.mark.parametrize("where", [0, 9])
def test_phase_error_extra_fb_edge_slips(where):
    ref = np.arange(10) * TREF
    fb = np.sort(np.append(ref + 100 * PS, ref[where] + 3e-9))
    errors, slipped = measure.phase_errors(ref, fb)
    assert np.flatnonzero(slipped).tolist() == [where]
    np.testing.assert_allclose(errors, 100 * PS, atol=1e-6 * PS)


def test_pfd_phase_errors_at_half_supply():
    ref_rises = 1e-9 + np.arange(8) * TREF
    fb_rises = ref_rises + 200 * PS
    stop = ref_rises[-1] + 100 * PS
    t, ref = clock(ref_rises, ref_rises + TREF / 2, stop, ramp=300 * PS)
    _, fb = clock(fb_rises, fb_rises + TREF / 2, stop, ramp=50 * PS)
    errors, slipped = measure.pfd_phase_errors(t, ref, fb, 1.8)
    print("errors (ps)", errors / PS)
    assert errors.size == 6
    np.testing.assert_allclose(errors, 200 * PS, atol=0.1 * PS)
    assert not slipped.any()


def steady_errors(mean=50 * PS, count=100):
    return mean + 10 * PS * (-1.0) ** np.arange(count), np.zeros(count, dtype=bool)


@pytest.mark.parametrize("mean", [50 * PS, -50 * PS])
def test_lock_static_error_and_spread(mean):
    errors, slipped = steady_errors(mean)
    figures = measure.lock_figures(errors, slipped)
    assert figures.locked
    assert figures.static_phase_error == pytest.approx(50 * PS, abs=0.01 * PS)
    assert figures.spread == pytest.approx(10 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("where, locked", [(-33, True), (-32, False), (-16, False), (-1, False)])
def test_lock_outlier_in_window(where, locked):
    errors, slipped = steady_errors()
    errors[where] += 40 * PS
    assert measure.lock_figures(errors, slipped).locked is locked


@pytest.mark.parametrize("where, locked", [(0, True), (-33, True), (-32, False), (-1, False)])
def test_lock_slip_in_window(where, locked):
    errors, slipped = steady_errors()
    slipped[where] = True
    assert measure.lock_figures(errors, slipped).locked is locked


def test_lock_needs_a_whole_window():
    errors, slipped = steady_errors(count=31)
    with pytest.raises(MeasureError):
        measure.lock_figures(errors, slipped)
    with pytest.raises(MeasureError):
        measure.lock_figures(errors, slipped[:-1])


def test_model_error_pct():
    circuit = np.array([2e-9, 1e-9, 0.3e-9, 0.1e-9])
    model = circuit + np.array([0.0, -0.1e-9, 0.02e-9, 0.0])
    assert measure.model_error_pct(model, circuit, 2e-9) == pytest.approx(5.0)
    assert measure.model_error_pct(circuit, model, -2e-9) == pytest.approx(5.0)


# Bands

def test_band_margin_takes_nearer_edge():
    assert measure.band_margin_pct(1e9, 0.9e9, 1.2e9) == pytest.approx(10.0)
    assert measure.band_margin_pct(1e9, 0.8e9, 1.05e9) == pytest.approx(5.0)
    assert measure.band_margin_pct(1.3e9, 0.9e9, 1.2e9) == pytest.approx(-100 / 13)


def test_best_band_first_middle_or_last():
    best, narrow, low = (0.8e9, 1.2e9), (0.95e9, 1.05e9), (0.6e9, 0.9e9)
    for table, index in [([best, narrow, low], 0), ([narrow, best, low], 1), ([low, narrow, best], 2)]:
        assert measure.best_band(table, 1e9) == (index, pytest.approx(20.0))


def test_bands_reject_bad_limits():
    with pytest.raises(MeasureError):
        measure.band_margin_pct(1e9, 1.2e9, 0.9e9)
    with pytest.raises(MeasureError):
        measure.best_band([], 1e9)
    with pytest.raises(MeasureError):
        measure.best_band([(0.9e9, float("nan"))], 1e9)
    with pytest.raises(MeasureError):
        measure.best_band([(0.9e9,)], 1e9)


# Spur

@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
def test_spur_of_known_ripple(phase):
    amplitude, kv = 10e-6, 600e6
    t = uneven_time(20.37 * TREF, 20000, seed=2)
    v = (0.9 + amplitude * np.sin(2 * np.pi * FREF * t + phase)
         + 4 * amplitude * np.cos(4 * np.pi * FREF * t)
         + 1e-3 * t / t[-1])
    expected = 20 * math.log10(kv * amplitude / (2 * FREF))
    spur = measure.spur_dbc(t, v, FREF, kv)
    print(f"spur = {spur:.3f} dBc, expected {expected:.3f}")
    assert spur == pytest.approx(expected, abs=0.1)


def test_spur_needs_a_whole_period():
    t = np.linspace(0, 0.9 * TREF, 100)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, np.sin(2 * np.pi * FREF * t), FREF, 600e6)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, np.sin(2 * np.pi * FREF * t), FREF, 0.0)


# Averages

def test_average_over_interval():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.average(t, v) == pytest.approx(6.0 / 4)
    assert measure.average(t, v, 0.5, 3.0) == pytest.approx((0.75 + 4.0) / 2.5)
    with pytest.raises(MeasureError):
        measure.average(t, v, 3.0, 5.0)


# Wrdata files

def test_read_wrdata_of_ngspice_rc_step():
    data = measure.read_wrdata(CASES / "rc_step.txt")
    assert list(data) == ["time", "v(in)", "v(out)"]
    assert data["time"].size == data["v(out)"].size > 50
    np.testing.assert_allclose(measure.crossings(data["time"], data["v(in)"], 0.9, "rise"), [1.05e-9], atol=0.01 * PS)
    np.testing.assert_allclose(measure.crossings(data["time"], data["v(in)"], 0.9, "fall"), [5.05e-9], atol=0.01 * PS)

    # Compare with the RC response to a 100 ps ramp, tau 1 ns
    tau, ramp = 1e-9, 0.1e-9
    expected = 1e-9 + tau * math.log(2 * tau * (math.exp(ramp / tau) - 1) / ramp)
    rise = measure.crossings(data["time"], data["v(out)"], 0.9, "rise")
    np.testing.assert_allclose(rise, [expected], atol=5 * PS)


GOOD_HEADER = " time            v(a)            v(b)\n"


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " 0.0 1.0 2.0\n 1e-9 1.0 2.0\n",
    " time v(a) time v(b)\n 0 1 0 2\n 1e-9 1 1e-9 2\n",
    " v-sweep v(a) v(b)\n 0 1 2\n 1 1 2\n",
    GOOD_HEADER,
    GOOD_HEADER + " 0.0 1.0 2.0\n",
    GOOD_HEADER + " 0.0 1.0 2.0\n 1e-9 1.0\n",
    GOOD_HEADER + " 0.0 1.0 2.0\n 1e-9 1.0 2.0 3.0\n",
    GOOD_HEADER + " 0.0 1.0 2.0\n 1e-9 1.0 x\n",
    GOOD_HEADER + " 0.0 1.0 2.0\n 1e-9 nan 2.0\n",
    GOOD_HEADER + " 0.0 1.0 2.0\n 1e-9 1.0 2.0\n 1e-9 1.0 2.0\n",
    GOOD_HEADER + " 0.0 1.0 2.0\n 2e-9 1.0 2.0\n 1e-9 1.0 2.0\n",
], ids=["empty", "blank", "no-header", "no-singlescale", "not-time", "no-rows", "one-row", "short-row",
        "long-row", "text-field", "nan", "repeated-time", "time-backwards"])
def test_read_wrdata_rejects_garbled_file(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path, text))


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


# Bad arrays

T = np.linspace(0, 40e-9, 4001)
V = np.sin(2 * np.pi * 1e9 * T)
CALLS = {
    "crossings": lambda t, v: measure.crossings(t, v, 0.0),
    "frequency": lambda t, v: measure.frequency(t, v, 0.0),
    "duty_cycle": lambda t, v: measure.duty_cycle(t, v, -v),
    "pfd_phase_errors": lambda t, v: measure.pfd_phase_errors(t, v + 0.9, v + 0.9, 1.8),
    "spur_dbc": lambda t, v: measure.spur_dbc(t, v, 1e9, 600e6),
    "average": lambda t, v: measure.average(t, v),
}
NAN = V.copy()
NAN[100] = np.nan
BAD = {
    "empty": (np.array([]), np.array([])),
    "nan": (T, NAN),
    "unequal": (T, V[:-1]),
    "time-repeats": (np.where(np.arange(T.size) == 50, T[49], T), V),
    "time-backwards": (T[::-1], V),
    "two-dimensional": (T, np.stack([V, V])),
}


# known answers for the 1 GHz, 1 V sine: 39 rising crossings after t = 0, a
# 50 % duty, no phase error against itself, sidebands of Kv·A/(2·fm) = 0.3
GOOD = {
    "crossings": lambda found: len(found) == 39 and found[0] == pytest.approx(1e-9, abs=1e-12),
    "frequency": lambda found: found == pytest.approx(1e9, rel=1e-6),
    "duty_cycle": lambda found: found == pytest.approx(50.0, abs=0.01),
    "pfd_phase_errors": lambda found: np.max(np.abs(found[0])) < 1e-13 and found[0].size >= 30,
    "spur_dbc": lambda found: found == pytest.approx(20 * np.log10(0.3), abs=0.05),
    "average": lambda found: abs(found) < 1e-6,
}


@pytest.mark.parametrize("name", CALLS)
def test_good_waveform_gives_known_answer(name):
    assert GOOD[name](CALLS[name](T, V))


@pytest.mark.parametrize("bad", BAD)
@pytest.mark.parametrize("name", CALLS)
def test_bad_waveform_fails(name, bad):
    with pytest.raises(MeasureError):
        CALLS[name](*BAD[bad])


def test_too_few_edges_fail():
    t = np.linspace(0, 1.5e-9, 200)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.0)
    with pytest.raises(MeasureError):
        measure.phase_errors([0.0], [1e-10])
    with pytest.raises(MeasureError):
        measure.phase_errors([0.0, TREF], [])
    with pytest.raises(MeasureError):
        measure.phase_errors([0.0, TREF, TREF], [1e-10])
    with pytest.raises(MeasureError):
        measure.phase_errors([0.0, float("nan")], [1e-10])
    with pytest.raises(MeasureError):
        measure.model_error_pct([1.0, 2.0], [1.0], 1.0)
