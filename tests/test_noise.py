import math

import numpy as np
import pytest

from model import linear, noise
from model.params import Params, linear_curves


def test_flat_density_integrates_to_its_rms():
    frequency = np.logspace(3, 9, 61)
    density = np.full(frequency.size, 1e-24)
    expected = math.sqrt(1e-24 * (31e6 - 10e3))
    assert noise.integrate_rms(frequency, density) == pytest.approx(expected, rel=1e-3)
    assert noise.integrate_rms(frequency, 2 * density) == pytest.approx(math.sqrt(2) * expected, rel=1e-3)


def test_falling_density_integrates_to_its_rms():
    frequency = np.logspace(3, 9, 61)
    density = 1e-10 / frequency ** 2
    expected = math.sqrt(1e-10 * (1 / 10e3 - 1 / 31e6))
    assert noise.integrate_rms(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_density_outside_its_sweep_fails():
    frequency = np.logspace(5, 9, 41)
    with pytest.raises(noise.NoiseError):
        noise.integrate_rms(frequency, np.ones(frequency.size))


@pytest.mark.parametrize("density", [["a", "b", "c"], [1.0, -1.0, 1.0], [1.0, float("nan"), 1.0], [1.0, 1.0]])
def test_garbled_density_fails(density):
    with pytest.raises(noise.NoiseError):
        noise.density_on([2.0], [1.0, 2.0, 3.0], density)


def test_phase_noise_of_a_known_time_density():
    # 1 fs²/Hz at 1 GHz is (2π·1e9)²·1e-30/2 = 1.97e-11, so -107.0 dBc/Hz
    assert float(noise.phase_noise_dbc(1e-30, 1e9)) == pytest.approx(-107.05, abs=0.02)


def test_sampled_edges_integrate_to_their_rms():
    sigma, fref = 200e-15, 62.5e6
    density = noise.sampled_time_density(sigma, fref)
    assert math.sqrt(density * fref / 2) == pytest.approx(sigma)
    with pytest.raises(noise.NoiseError):
        noise.sampled_time_density(-1e-15, fref)


def test_rate_density_to_time_density():
    frequency = np.array([1e4, 1e6])
    assert noise.free_time_density(frequency, [4e-16, 4e-16]) == pytest.approx(4e-16 / (2 * math.pi * frequency) ** 2)
    voltage = noise.control_time_density(frequency, [1e-16, 1e-16], 600e6, 1e9)
    assert voltage == pytest.approx(0.36 * 1e-16 / (2 * math.pi * frequency) ** 2)


def test_white_stage_noise_folds_through_each_stage_isf():
    print("folding white stage noise through three equal stages, then unequal ones")
    frequency = np.logspace(3, 10, 8)
    sensitivity = np.array([1e3, -3e3, 2e3, -2e3])
    sign = np.array([1, 1, -1, -1])
    spectra = np.full((3, 4, frequency.size), 1e-11)
    equal = np.tile(sensitivity, (3, 1))
    rate = noise.ring_rate_density(frequency, equal, np.tile(sign, (3, 1)), spectra, 1e9, np.zeros(frequency.size))
    signed_mean = np.mean(sensitivity * sign)
    expected = 3 * (np.mean(sensitivity ** 2) - signed_mean ** 2) * 1e-22
    assert rate == pytest.approx(np.full(frequency.size, expected))

    # stage 2 at twice the ISF counts four times, whichever row it is in
    for row in range(3):
        unequal = equal.copy()
        unequal[row] *= 2
        louder = noise.ring_rate_density(frequency, unequal, np.tile(sign, (3, 1)), spectra, 1e9,
                                         np.zeros(frequency.size))
        assert louder == pytest.approx(np.full(frequency.size, expected * 6 / 3))

    slow = np.linspace(1e-16, 2e-16, frequency.size)
    louder = noise.ring_rate_density(frequency, equal, np.tile(sign, (3, 1)), spectra, 1e9, slow)
    assert louder - rate == pytest.approx(slow)
    with pytest.raises(noise.NoiseError):
        noise.ring_rate_density(frequency, equal, np.tile(sign, (3, 1)), spectra, 1e9, -slow)
    with pytest.raises(noise.NoiseError):
        noise.ring_rate_density(frequency, equal, np.tile(sign[:3], (3, 1)), spectra, 1e9, slow)
    with pytest.raises(noise.NoiseError):
        noise.ring_rate_density(frequency, sensitivity, sign, spectra[0], 1e9, slow)


def test_steering_runs_from_one_side_through_balance():
    gain = np.array([[2e-3, 1e-3, 0.0, -1e-3, -2e-3], [0.5e-3, 4e-3, -4e-3, 1e-3, 0.0]])
    assert noise.steering(gain) == pytest.approx(np.array([[1, 0.5, 0, -0.5, -1], [0.125, 1, -1, 0.25, 0]]))
    with pytest.raises(noise.NoiseError):
        noise.steering([[0.0, 0.0, 0.0]])
    with pytest.raises(noise.NoiseError):
        noise.steering([1e-3, -1e-3])


def test_a_point_at_balance_subtracts_nothing():
    print("a stage whose tail gain is zero at every point folds its whole white noise")
    frequency = np.logspace(3, 10, 8)
    sensitivity = np.array([[1e3, -3e3, 2e3, -2e3]])
    spectra = np.full((1, 4, frequency.size), 1e-11)
    rate = noise.ring_rate_density(frequency, sensitivity, np.zeros((1, 4)), spectra, 1e9, np.zeros(frequency.size))
    assert rate == pytest.approx(np.full(frequency.size, np.mean(sensitivity ** 2) * 1e-22))
    with pytest.raises(noise.NoiseError):
        noise.ring_rate_density(frequency, sensitivity, np.full((1, 4), 1.5), spectra, 1e9, np.zeros(frequency.size))


def test_tail_noise_reaches_the_ring_through_both_gains():
    third = np.full(3, 1 / 3)
    steer = noise.tail_rate_density(np.full((3, 1), 1e-14), np.zeros((3, 1)), 500e6, 2e9, 1e9, third)
    common = noise.tail_rate_density(np.zeros((3, 1)), np.full((3, 1), 1e-14), 500e6, 2e9, 1e9, third)
    assert steer[0] == pytest.approx(0.25 * 1e-14 / 3)
    assert common[0] == pytest.approx(4 * 1e-14 / 3)
    double = noise.tail_rate_density(np.full((3, 1), 2e-14), np.zeros((3, 1)), 500e6, 2e9, 1e9, third)
    assert double[0] == pytest.approx(2 * steer[0])

    # one stage with all the gain passes its own noise whole
    alone = noise.tail_rate_density([[1e-14], [5e-14], [5e-14]], np.zeros((3, 1)), 500e6, 2e9, 1e9, [1.0, 0, 0])
    assert alone[0] == pytest.approx(0.25 * 1e-14)
    with pytest.raises(noise.NoiseError):
        noise.tail_rate_density(np.full((3, 1), -1e-14), np.zeros((3, 1)), 500e6, 2e9, 1e9, third)
    with pytest.raises(noise.NoiseError):
        noise.tail_rate_density(np.full((2, 1), 1e-14), np.zeros((2, 1)), 500e6, 2e9, 1e9, third)


def test_stage_shares_follow_isf_and_tail_gain():
    sensitivity = np.array([[1e3, -1e3], [2e3, -2e3], [1e3, -1e3]])
    gain = np.array([[2e-3, -2e-3]] * 3)
    assert noise.stage_shares(sensitivity, gain) == pytest.approx([0.25, 0.5, 0.25])
    assert noise.stage_shares(sensitivity[::-1], gain) == pytest.approx([0.25, 0.5, 0.25])
    assert noise.stage_shares(-sensitivity, gain) == pytest.approx([0.25, 0.5, 0.25])
    against = sensitivity.copy()
    against[1] *= -1
    with pytest.raises(noise.NoiseError):
        noise.stage_shares(against, gain)
    with pytest.raises(noise.NoiseError):
        noise.stage_shares(sensitivity, gain[:2])


def test_isf_tail_slope():
    stage = np.array([[1e3, -1e3]])
    assert noise.isf_tail_slope(np.repeat(stage, 3, 0), [[2e-3, -2e-3]] * 3, 1e9) == pytest.approx(3 * 1e9 * 2.0)
    assert noise.isf_tail_slope(np.repeat(stage, 3, 0), [[-2e-3, 2e-3]] * 3, 1e9) == pytest.approx(6e9)
    assert noise.isf_tail_slope([[1e3, -1e3], [3e3, -3e3]], [[2e-3, -2e-3]] * 2, 1e9) == pytest.approx(8e9)
    with pytest.raises(noise.NoiseError):
        noise.isf_tail_slope([1e3, -1e3], [2e-3, -2e-3], 1e9)


def test_ripple_follows_sensitivity_and_error_transfer():
    params = Params(curves=linear_curves(), pump_rout=1e12)
    code = linear.ideal_code(params, 600e6)
    one = noise.ripple_jitter_pp(5e6, 18e-3, 1e6, 1e9, params, 600e6, code)
    free = 2 * 5e6 * 18e-3 / (2 * math.pi * 1e6 * 1e9)
    transfer = abs(linear.error_transfer(1e6, params, 600e6, code))
    assert one == pytest.approx(free * transfer)
    assert noise.ripple_jitter_pp(10e6, 18e-3, 1e6, 1e9, params, 600e6, code) == pytest.approx(2 * one)
    assert 0.2 < transfer < 1


def test_loop_shaping_passes_low_reference_and_high_ring_noise():
    params = Params(curves=linear_curves(), pump_rout=1e12)
    code = linear.ideal_code(params, 600e6)
    low, high = noise.error_shaping(np.array([1e4, 30e6]), params, 600e6, code)
    assert low < 1e-4 and high == pytest.approx(1, abs=0.3)
    low, high = noise.reference_shaping(np.array([1e4, 30e6]), params, 600e6, code)
    assert low == pytest.approx(1, abs=0.01) and high < 0.1


def test_fourier_fit_recovers_a_known_sensitivity():
    phases = np.linspace(0, 1, 36, endpoint=False) + 0.01
    values = 3e3 * np.sin(2 * math.pi * phases) - 0.5e3 * np.cos(4 * math.pi * phases) + 100
    coefficients = noise.fourier_fit(phases, values)
    test = np.array([0.1, 0.37, 0.8])
    expected = 3e3 * np.sin(2 * math.pi * test) - 0.5e3 * np.cos(4 * math.pi * test) + 100
    assert noise.fourier_eval(coefficients, test) == pytest.approx(expected, abs=1)
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(phases[:5], values[:5])


def test_kick_shifts_of_a_synthetic_ring():
    period = 1e-9
    kicks = np.array([10.3e-9, 14.7e-9, 19.1e-9, 23.55e-9])
    steps = np.array([2e-12, -1.5e-12, 0.4e-12, -3e-12])
    crossings = np.arange(0, 60) * period / 2 + 1e-10
    for kick, step in zip(kicks, steps):
        crossings[crossings > kick] += step
    found = noise.kick_shifts(crossings, kicks, period)
    assert found == pytest.approx(steps, abs=1e-15)


def test_kick_shifts_ignore_the_edges_own_offset():
    print("a ring whose falling crossings sit 0.5 ps late, kicked four times")
    period = 1.0007e-9
    kicks = np.array([10.3e-9, 14.1e-9, 17.9e-9, 21.7e-9])
    for steps in (np.array([1.7e-12, -1.2e-12, 0.3e-12, 2.5e-12]), np.array([2.5e-12, 0.3e-12, -1.2e-12, 1.7e-12])):
        crossings = np.arange(0, 52) * period / 2 + 1e-10 + 0.5e-12 * (np.arange(52) % 2)
        for kick, step in zip(kicks, steps):
            crossings[crossings > kick] += step
        for settle in (1.0, 1.5):
            assert noise.kick_shifts(crossings, kicks, 1e-9, settle_cycles=settle) == pytest.approx(steps, abs=1e-17)


def test_a_missing_crossing_fails():
    period = 1e-9
    crossings = np.delete(np.arange(0, 60) * period / 2, 30)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(crossings, np.array([10.3e-9, 20.1e-9]), period)


def test_kicks_too_close_fail():
    period = 1e-9
    crossings = np.arange(0, 40) * period / 2
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(crossings, np.array([5.1e-9, 6.2e-9]), period)


def test_pulses_find_charge_and_centre():
    time = np.linspace(0, 10e-9, 10001)
    current = np.zeros_like(time)
    for centre, height in ((2e-9, 1e-4), (6e-9, -2e-4)):
        current += height * np.clip(1 - np.abs(time - centre) / 5e-12, 0, None)
    centres, charges = noise.pulses(time, current)
    assert centres == pytest.approx([2e-9, 6e-9], abs=1e-13)
    assert charges == pytest.approx([5e-16, -1e-15], rel=0.02)


def test_pulse_at_the_record_end_fails():
    time = np.linspace(0, 1e-9, 101)
    current = np.zeros_like(time)
    current[-3:] = 1e-4
    with pytest.raises(noise.NoiseError):
        noise.pulses(time, current)


def test_largest_gap():
    assert noise.largest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert noise.largest_gap([0.05, 0.95]) == pytest.approx(0.9)


def test_switched_noise_keeps_duty_squared_of_slow_noise():
    slow = noise.switched_density(np.array([1e-20]), 0.0, 0.01)
    white = noise.switched_density(np.array([1e-22]), 1e-22, 0.01)
    assert slow[0] == pytest.approx(1e-24)
    assert white[0] == pytest.approx(1e-24)
    with pytest.raises(noise.NoiseError):
        noise.switched_density(np.array([1e-20]), 0.0, 0.0)


def test_ripple_budget_adds_paths_as_phasors():
    print("ripple budget: two paths in phase, in anti-phase and at 90 degrees")
    amplitude = 18e-3
    for first, second in ((3e-9, 1e-9), (1e-9, 3e-9)):
        each, total, bound = noise.ripple_budget({"a": first, "b": second}, amplitude)
        assert each == {"a": pytest.approx(2 * amplitude * first), "b": pytest.approx(2 * amplitude * second)}
        assert total == pytest.approx(2 * amplitude * 4e-9)
        assert bound == pytest.approx(total)
        _, total, bound = noise.ripple_budget({"a": first, "b": -second}, amplitude)
        assert total == pytest.approx(2 * amplitude * 2e-9)
        assert bound == pytest.approx(2 * amplitude * 4e-9)
        _, total, _ = noise.ripple_budget({"a": first, "b": 1j * second}, amplitude)
        assert total == pytest.approx(2 * amplitude * math.sqrt(10) * 1e-9)


@pytest.mark.parametrize("phasors", [{}, {"a": float("nan")}, {"a": complex(1, float("inf"))}, {"a": [1e-9, 2e-9]}])
def test_ripple_budget_refuses_garbled_paths(phasors):
    with pytest.raises(noise.NoiseError):
        noise.ripple_budget(phasors, 18e-3)


def test_path_phasors_keep_their_signs():
    print("path phasors: signs of each kind far inside and far outside the loop's bandwidth")
    params = Params(curves=linear_curves(), pump_rout=1e12)
    code = linear.ideal_code(params, 600e6)
    args = (1e9, params, 600e6, code)

    # well below the loop's bandwidth a delay at the detector reaches the output whole
    low = 1e3
    assert complex(noise.path_phasor("feedback", 2e-12, low, *args)) == pytest.approx(-2e-12, rel=1e-3)
    assert complex(noise.path_phasor("reference", 2e-12, low, *args)) == pytest.approx(2e-12, rel=1e-3)
    assert complex(noise.path_phasor("output", 2e-12, low, *args)) == 2e-12

    # far above it the ring runs free, and its edges follow the integral of its frequency
    high = 3e9
    free = 5e6 / (2 * math.pi * high * 1e9)
    value = complex(noise.path_phasor("frequency", 5e6, high, *args))
    assert value.imag == pytest.approx(free, rel=0.01)
    assert abs(value.real) < 0.05 * free
    assert abs(complex(noise.path_phasor("feedback", 2e-12, high, *args))) < 0.01 * 2e-12

    # at 1 MHz the ring's path matches the single-path figure
    one = 2 * 18e-3 * abs(complex(noise.path_phasor("frequency", 5e6, 1e6, *args)))
    assert one == pytest.approx(noise.ripple_jitter_pp(5e6, 18e-3, 1e6, 1e9, params, 600e6, code))
    with pytest.raises(noise.NoiseError):
        noise.path_phasor("supply", 1.0, 1e6, *args)
    with pytest.raises(noise.NoiseError):
        noise.path_phasor("output", float("nan"), 1e6, *args)
