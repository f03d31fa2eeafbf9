"""Pump bench measurement tests."""

import math

import numpy as np
import pytest

from agaris import spice
from agaris.bench import pump
from agaris.measure import MeasureError

PS = 1e-12
FC = 1e-15
UA = 1e-6


def pulse_train(charges, width=200 * PS, leak=0.0, delay=100 * PS, cycles=None, step=5 * PS):
    """Current with one rectangular pulse a reference cycle, of the given charge, after each edge."""
    cycles = len(charges) if cycles is None else cycles
    stop = pump.FIRST_EDGE + (cycles - 0.5) * pump.PERIOD
    time_axis = np.arange(0.0, stop + step / 2, step)
    current = np.full_like(time_axis, leak)
    for cycle, charge in enumerate(charges):
        start = pump.FIRST_EDGE + cycle * pump.PERIOD + delay
        inside = (time_axis >= start) & (time_axis < start + width)
        current[inside] += charge / (inside.sum() * step)
    return time_axis, current


# Cycle charge

def test_cycle_charges_known_pulses():
    wanted = np.array([2.0, -1.0, 0.5]) * FC
    time_axis, current = pulse_train(wanted)
    found = pump.cycle_charges(time_axis, current, 3)
    print("charges fC", found / FC)
    np.testing.assert_allclose(found, wanted, atol=0.02 * FC)


def test_cycle_charges_leakage_adds_its_period():
    time_axis, current = pulse_train([0.0, 0.0, 0.0], leak=20e-9)
    found = pump.cycle_charges(time_axis, current, 3)
    print("charges fC", found / FC)
    # The first cycle is clipped at the start of the record
    np.testing.assert_allclose(found[1:], 20e-9 * pump.PERIOD, rtol=1e-3)
    assert found[0] == pytest.approx(20e-9 * (pump.FIRST_EDGE + pump.PERIOD / 2), rel=1e-3)


def test_cycle_charges_pulse_before_edge_stays_in_its_cycle():
    time_axis, current = pulse_train([0.0, 1.0 * FC, 0.0], delay=-2e-9)
    found = pump.cycle_charges(time_axis, current, 3)
    np.testing.assert_allclose(found, [0.0, 1.0 * FC, 0.0], atol=0.02 * FC)


def test_cycle_charges_refuses_short_or_garbled_records():
    time_axis, current = pulse_train([1.0 * FC, 1.0 * FC])
    with pytest.raises(MeasureError):
        pump.cycle_charges(time_axis, current, 4)
    with pytest.raises(MeasureError):
        pump.cycle_charges(time_axis[::-1], current, 2)
    with pytest.raises(MeasureError):
        pump.cycle_charges(time_axis, current[:-1], 2)
    garbled = current.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        pump.cycle_charges(time_axis, garbled, 2)


def test_run_charge_reads_the_last_cycle(tmp_path):
    time_axis, current = pulse_train([3.0 * FC, 1.0 * FC], step=20 * PS)
    lines = ["time i(vammeter) v(vi) v(vmid)"]
    lines += [f"{t:.6e} {i:.6e} 0.9 0.9" for t, i in zip(time_axis, current)]
    path = tmp_path / "zero.txt"
    path.write_text("\n".join(lines) + "\n")
    assert pump.run_charges(path, 2)[-1] == pytest.approx(1.0 * FC, abs=0.02 * FC)
    path.write_text("\n".join(line.replace("i(vammeter)", "i(vother)") for line in lines) + "\n")
    with pytest.raises(MeasureError):
        pump.run_charges(path, 2)


# Linearity and dead zone

STEPS = np.array([10, -10, 20, -20, 50, -50, 100, -100]) * PS


def test_linearity_of_a_straight_line():
    gain, zero = 20 * UA, -0.4 * FC
    charges = zero + gain * STEPS
    worst, dead, slope = pump.linearity(STEPS, charges, zero)
    print(worst, dead, slope)
    assert slope == pytest.approx(gain, rel=1e-9)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert dead == 0.0


def test_linearity_finds_a_dead_zone_in_either_order():
    gain, zero = 20 * UA, 0.1 * FC
    charges = zero + gain * np.sign(STEPS) * np.maximum(np.abs(STEPS) - 15 * PS, 0)
    for order in (slice(None), slice(None, None, -1)):
        worst, dead, slope = pump.linearity(STEPS[order], charges[order], zero)
        print(worst, dead, slope)
        assert dead == pytest.approx(20 * PS)
        assert slope == pytest.approx(0.85 * gain, rel=1e-9)
        assert worst > 10


def test_linearity_one_sided_dead_zone():
    gain, zero = 20 * UA, 0.0
    charges = gain * STEPS
    charges[STEPS == -10 * PS] = -2 * FC * 0.01
    worst, dead, _ = pump.linearity(STEPS, charges, zero)
    assert dead == pytest.approx(10 * PS)


def test_linearity_refuses_wrong_sign_and_bad_input():
    with pytest.raises(MeasureError):
        pump.linearity(STEPS, -20 * UA * STEPS, 0.0)
    with pytest.raises(MeasureError):
        pump.linearity(STEPS[:-1], 20 * UA * STEPS[:-1], 0.0)
    with pytest.raises(MeasureError):
        pump.linearity(STEPS, 20 * UA * STEPS[:-1], 0.0)
    with pytest.raises(MeasureError):
        pump.linearity(np.append(STEPS, 0.0), np.append(20 * UA * STEPS, 0.0), 0.0)
    with pytest.raises(MeasureError):
        pump.linearity(STEPS, 20 * UA * STEPS, float("nan"))


def test_zero_charge_offset_sign():
    # Extra up charge is cancelled when fb leads, a negative error
    assert pump.zero_charge_offset(0.5 * FC, 20 * UA) == pytest.approx(-25 * PS)
    assert pump.zero_charge_offset(-0.5 * FC, 20 * UA) == pytest.approx(25 * PS)
    with pytest.raises(MeasureError):
        pump.zero_charge_offset(0.5 * FC, -20 * UA)


# Proportional current

OFFSETS = np.linspace(-0.3, 0.3, 7)


def ideal_currents(unit):
    return {(side, code): np.full(OFFSETS.size, unit * (8 + code))
            for side in ("sink", "source") for code in (0, 10, 32, 63)}


def test_current_error_picks_the_worst_in_both_orders():
    unit = 5.6 * UA
    currents = ideal_currents(unit)
    currents["sink", 0] = currents["sink", 0] * (1 + np.linspace(0, 0.03, 7))
    currents["source", 63] = currents["source", 63] * (1 - np.linspace(0, 0.06, 7))
    error, side, code, offset = pump.current_error(unit, currents, OFFSETS)
    assert (side, code, offset) == ("source", 63, pytest.approx(0.3))
    assert error == pytest.approx(-6.0)
    currents["sink", 0] = currents["sink", 0] * 1.05
    error, side, code, offset = pump.current_error(unit, currents, OFFSETS)
    assert (side, code, offset) == ("sink", 0, pytest.approx(0.3))
    assert error == pytest.approx(100 * (1.03 * 1.05 - 1))


def test_current_error_catches_a_factor_of_two():
    unit = 5.6 * UA
    error, _, _, _ = pump.current_error(unit / 2, ideal_currents(unit), OFFSETS)
    assert error == pytest.approx(100.0)


def test_current_error_refuses_missing_input():
    currents = ideal_currents(5.6 * UA)
    del currents["source", 32]
    with pytest.raises(MeasureError):
        pump.current_error(5.6 * UA, currents, OFFSETS)
    with pytest.raises(MeasureError):
        pump.current_error(0.0, ideal_currents(5.6 * UA), OFFSETS)
    with pytest.raises(MeasureError):
        pump.current_error(5.6 * UA, ideal_currents(5.6 * UA), OFFSETS[:-1])


def test_output_resistance_of_a_line():
    values = 100 * UA + OFFSETS / 200e3
    assert pump.output_resistance(OFFSETS, values) == pytest.approx(200e3)
    assert pump.output_resistance(OFFSETS, 100 * UA - OFFSETS / 50e3) == pytest.approx(50e3)
    with pytest.raises(MeasureError):
        pump.output_resistance(OFFSETS + 1, values)


def test_trim_code_known_answer():
    code, wanted = pump.trim_code(600e6, 5e3, 18 * 5.6 * UA)
    assert wanted == pytest.approx(2 * math.pi * 16 * 3e6 / (600e6 * 5e3))
    assert code == 10
    assert pump.trim_code(300e6, 5e3, 18 * 5.6 * UA)[0] == 28
    assert pump.trim_code(60e6, 5e3, 18 * 5.6 * UA)[0] == 63
    with pytest.raises(MeasureError):
        pump.trim_code(-600e6, 5e3, 18 * 5.6 * UA)


# Oscillator gain

def test_local_gain_and_lock_level():
    offsets = [-0.1, 0.0, 0.1]
    kv, level = pump.local_gain(offsets, [0.95e9, 0.98e9, 1.04e9])
    assert kv == pytest.approx(600e6)
    assert level == pytest.approx(0.02 / 0.6)
    kv, level = pump.local_gain(offsets, [1.01e9, 1.05e9, 1.08e9])
    assert kv == pytest.approx(400e6)
    assert level == pytest.approx(-0.125)
    with pytest.raises(MeasureError):
        pump.local_gain(offsets, [1.0e9, 0.99e9, 1.1e9])
    with pytest.raises(MeasureError):
        pump.local_gain(offsets, [1.0e9, 1.1e9])


def test_choose_band_takes_the_nearer_neighbour():
    centres = 0.7e9 * 1.06 ** np.arange(16)
    band, cache = pump.choose_band(lambda band: centres[band])
    print(band, sorted(cache))
    assert band == int(np.argmin(np.abs(centres - 1e9)))
    assert len(cache) <= 5
    assert pump.choose_band(lambda band: 2e9 + band)[0] == 0
    assert pump.choose_band(lambda band: 0.5e9 + band)[0] == 15


# Sign

def sign_waves(rise_vi=True, fall_vp=True, pulses=10):
    time_axis = np.arange(0, 90e-9, 10 * PS)
    up = np.zeros_like(time_axis)
    for pulse in range(pulses):
        start = 6e-9 + pulse * 8e-9
        up[(time_axis >= start) & (time_axis < start + 1e-9)] = 1.8
    count = np.cumsum(up) / up.sum()
    vi = 0.9 + (1 if rise_vi else -1) * 0.02 * count
    vp = 0.9 - (1 if fall_vp else -1) * 0.05 * count
    return time_axis, vi, vp, up


def test_sign_change_both_ways():
    change_vi, change_vp = pump.sign_change(*sign_waves(), 1.8)
    assert change_vi == pytest.approx(0.02, rel=0.01)
    assert change_vp == pytest.approx(-0.05, rel=0.01)
    change_vi, change_vp = pump.sign_change(*sign_waves(False, False), 1.8)
    assert change_vi < 0 < change_vp


def test_sign_change_counts_pulses():
    with pytest.raises(MeasureError):
        pump.sign_change(*sign_waves(pulses=9), 1.8)


# Deck and log handling

def test_deck_replaces_parameters_and_lists():
    title, body = pump.deck("pump_gain", {"band": 11}, {"offsets": [-0.1, 0.1]})
    assert title.startswith("*")
    assert ".param band=11" in body
    assert "set offsets = ( -0.1 0.1 )" in body
    with pytest.raises(spice.SimulationError):
        pump.deck("pump_gain", {"nothing": 1})
    with pytest.raises(spice.SimulationError):
        pump.deck("pump_gain", lists={"nothing": [1]})
    with pytest.raises(spice.SimulationError):
        pump.deck("no_such_deck")
    _, body = pump.deck("pump_current", lists={"codes": [5, 40]})
    assert "set codes = ( 5 40 )" in body


def test_held_deck_steps_cover_both_signs():
    steps, names = pump.deck_steps()
    assert sorted(steps) == pytest.approx(sorted(STEPS))
    assert len(set(names)) == len(names)


def test_vectors_and_scalars_from_a_log():
    found = pump.vectors("sink0 = 4.9E-05 5.0E-05\niu_a = 5.8e-06\nnoise line = x y\nbad = 1 nan\n")
    np.testing.assert_allclose(found["sink0"], [4.9e-5, 5.0e-5])
    assert pump.scalar(found, "iu_a", "log") == pytest.approx(5.8e-6)
    assert "bad" not in found and "noise" not in found
    with pytest.raises(MeasureError):
        pump.scalar(found, "sink0", "log")
    with pytest.raises(MeasureError):
        pump.scalar(found, "r_ohm", "log")
