import math

import numpy as np
import pytest
from scipy import signal

from model import cycle, linear
from model.params import Curve, Params, ParamsError, linear_curves

PERIOD = 16e-9


def nominal(**changes):
    return Params(curves=linear_curves(), **changes)


def lock_point(params, band=8):
    return params.vmid + params.curves[band].control_for(params.target)


def linear_step(params, kv, code, cycles):
    """Error after a unit phase step from 1/(1 + G), without the sampling delay."""
    conductance = 1 / params.r + 1 / params.pump_rout
    ip, ii = params.ip(code), params.ii(code)
    pumps = np.polyadd(np.polymul([ip], [params.ci, 1 / params.pump_rout]), np.polymul([ii], [params.cr, conductance]))
    numerator = np.polymul([kv / params.ndiv], pumps)
    denominator = np.polymul([1, 0], np.polymul([params.cr, conductance], [params.ci, 1 / params.pump_rout]))
    system = signal.lti(denominator, np.polyadd(denominator, numerator))
    _, response = signal.step(system, T=np.arange(cycles) / params.fref)
    return response


def test_small_step_decays_like_the_linear_loop():
    params = nominal(pump_rout=1e12)
    vi = lock_point(params)
    kv = params.curves[8].slope(vi - params.vmid)
    code = linear.ideal_code(params, kv)
    errors = cycle.phase_step(params, 8, code, vi, 20e-12, 200) / 20e-12
    expected = linear_step(params, kv, code, 200)
    assert errors[0] == pytest.approx(1.0, abs=1e-3)
    assert np.max(np.abs(errors[8:] - expected[8:])) < 0.05
    assert errors.min() == pytest.approx(expected.min(), rel=0.1)


def test_doubled_gain_settles_differently():
    params = nominal(pump_rout=1e12)
    vi = lock_point(params)
    slow = cycle.phase_step(params, 8, 10, vi, 20e-12, 40)
    fast = cycle.phase_step(params, 8, 28, vi, 20e-12, 40)
    assert fast[2] < 0.7 * slow[2]


def test_late_feedback_lengthens_up_and_raises_frequency():
    params = nominal()
    vi = lock_point(params)
    loop = cycle._stepped_loop(params, 8, 10, vi, 0.7e-9)
    before = loop.frequency
    first = loop.run_cycle(PERIOD, False)
    assert first.phase_error == pytest.approx(0.7e-9, rel=0.05)
    assert first.up_width > first.dn_width + 0.6e-9
    assert first.lock_win is False
    assert loop.frequency > before
    assert loop.vi > vi and loop.vp < params.vmid


def test_early_feedback_lengthens_dn_and_lowers_frequency():
    params = nominal()
    vi = lock_point(params)
    loop = cycle._stepped_loop(params, 8, 10, vi, -1.5e-9)
    before = loop.frequency
    first = loop.run_cycle(PERIOD, False)
    assert first.phase_error == pytest.approx(-1.5e-9, rel=0.05)
    assert first.dn_width > first.up_width + 1.4e-9
    assert first.lock_win is True
    assert loop.frequency < before
    assert loop.vi < vi


def test_steps_of_either_sign_mirror():
    params = nominal()
    vi = lock_point(params)
    late = cycle.phase_step(params, 8, 10, vi, 500e-12, 30)
    early = cycle.phase_step(params, 8, 10, vi, -500e-12, 30)
    assert np.max(np.abs(late + early)) < 20e-12


def test_hold_stops_the_pumps_and_relaxes_vp():
    params = nominal()
    loop = cycle.Loop(params, 8, 10, vi=1.0, vp=0.8)
    for index in range(4):
        result = loop.run_cycle((index + 1) * PERIOD, True)
        assert result.up_width == 0 and result.dn_width == 0
    assert loop.vp == pytest.approx(params.vmid, abs=1e-3)
    assert loop.vi == pytest.approx(1.0, abs=1e-3)
    assert len(result.fb_rises) == 1 and len(result.fb_falls) == 1


def test_preset_pulls_vi():
    params = nominal()
    loop = cycle.Loop(params, 8, 10, vi=0.9)
    loop.preset = "hi"
    for index in range(8):
        loop.run_cycle((index + 1) * PERIOD, True)
    assert loop.vi == pytest.approx(params.vmid + params.preset_step, abs=1e-3)
    loop.preset = "lo"
    for index in range(8, 16):
        loop.run_cycle((index + 1) * PERIOD, True)
    assert loop.vi == pytest.approx(params.vmid - params.preset_step, abs=1e-3)


def test_feedback_count_follows_band_and_start_curve():
    params = nominal(start=[[0.0, 0.0], [200e-9, 0.5], [400e-9, 1.0]])
    loop = cycle.Loop(params, 8, 10)
    loop.bias_on = False
    assert loop.frequency == 0
    loop.run_cycle(PERIOD, True)
    loop.bias_on = True
    rises = []
    for index in range(1, 60):
        rises += loop.run_cycle((index + 1) * PERIOD, True).fb_rises
    late = [rise for rise in rises if rise > 500e-9]
    period = np.median(np.diff(late))
    assert period == pytest.approx(params.ndiv / params.curves[8].at(0.0), rel=1e-3)
    assert 120e-9 < rises[0] < 140e-9
    loop.band = 12
    assert loop.frequency == pytest.approx(params.curves[12].at(0.0))


def test_saturated_pump_stops_at_the_rail():
    params = nominal()
    loop = cycle.Loop(params, 8, 63, vi=1.6)
    loop.scale = 0.5
    for index in range(400):
        loop.run_cycle((index + 1) * PERIOD, False)
    assert 1.6 < loop.vi < params.vdd


def test_static_offset_from_leakage():
    leak = 20e-9
    params = nominal(leakage=leak)
    vi = lock_point(params)
    errors = cycle.phase_step(params, 8, 10, vi, 100e-12, 1500)
    expected = leak / params.ii(10) * PERIOD
    assert np.mean(errors[-32:]) == pytest.approx(expected, rel=0.1)


def test_static_offsets_of_either_sign():
    for offset in (61e-12, -61e-12):
        params = nominal()
        params = nominal(leakage=params.leakage_for_offset(10, offset))
        errors = cycle.phase_step(params, 8, 10, lock_point(params), 100e-12, 1500)
        assert np.mean(errors[-32:]) == pytest.approx(offset, rel=0.1)


def test_missing_reference_with_hold_keeps_vi():
    params = nominal()
    vi = lock_point(params)
    loop = cycle._stepped_loop(params, 8, 10, vi, 0.0)
    for index in range(50):
        loop.run_cycle((index + 1) * PERIOD, False)
    settled = loop.vi

    # reference stops after the edge at 50 periods; dn runs from the next fb edge until hold
    last = 50 * PERIOD
    before_hold = loop.advance(last + 3 * PERIOD, False)
    assert before_hold.dn_width > 1.5 * PERIOD
    assert loop.vi < settled
    dropped = loop.vi
    gap = loop.advance(last + 2e-6, True, edge=True)
    assert gap.up_width == 0 and gap.dn_width == 0
    assert loop.vi == pytest.approx(dropped, abs=1e-3)
    assert loop.vp == pytest.approx(params.vmid, abs=1e-3)
    assert len(gap.fb_rises) > 100
    assert math.isnan(gap.phase_error)

    # the first edge after the gap opens a normal cycle
    after = loop.run_cycle(last + 2e-6 + PERIOD, False)
    assert math.isfinite(after.phase_error)
    assert after.up_width > 0 or after.dn_width > 0


def test_skipped_reference_matches_advance():
    params = nominal()
    vi = lock_point(params)
    stepped = cycle._stepped_loop(params, 8, 10, vi, 300e-12)
    skipped = cycle._stepped_loop(params, 8, 10, vi, 300e-12)
    stepped.advance(PERIOD, False)
    skipped.run_cycle(PERIOD, False)
    stepped.advance(1.5 * PERIOD, False)
    stepped.advance(2 * PERIOD, True, edge=True)
    skipped._skip_reference = True
    skipped.run_cycle(1.5 * PERIOD, False)
    skipped._skip_reference = True
    skipped.run_cycle(2 * PERIOD, True)
    assert skipped.vi == stepped.vi and skipped.vp == stepped.vp
    assert skipped.run_cycle(3 * PERIOD, False).phase_error == stepped.run_cycle(3 * PERIOD, False).phase_error


def test_garbled_settings_fail():
    params = nominal()
    loop = cycle.Loop(params, 8, 10)
    with pytest.raises(ParamsError):
        loop.band = 16
    with pytest.raises(ParamsError):
        loop.trim = 64
    with pytest.raises(ParamsError):
        loop.preset = "middle"
    with pytest.raises(ParamsError):
        loop.run_cycle(-1e-9, False)
    with pytest.raises(ParamsError):
        loop.run_cycle(math.nan, False)
    with pytest.raises(ParamsError):
        cycle.Loop(Params(curves={}), 8, 10)
    with pytest.raises(ParamsError):
        cycle.Loop(params, 8, 10, vi=math.inf)
    with pytest.raises(ParamsError):
        cycle.phase_step(params, 8, 10, 0.9, 10e-9, 10)
    with pytest.raises(ParamsError):
        cycle.phase_step(params, 8, 10, 0.9, 1e-9, 0)
    with pytest.raises(ParamsError):
        Params(start=[[0.0, 0.0], [0.0, 1.0]])
    with pytest.raises(ParamsError):
        Params(fb_duty=1.2)


def test_vp_moves_the_ring_by_its_own_gain():
    params = nominal()
    curves = {band: Curve(curve.control, curve.frequency, 1.5) for band, curve in params.curves.items()}
    steeper = Params(**{**params.__dict__, "curves": curves})
    plain = cycle.Loop(params, 8, 10, vi=params.vmid + 0.05, vp=params.vmid - 0.04)
    both = cycle.Loop(steeper, 8, 10, vi=params.vmid + 0.05, vp=params.vmid - 0.04)
    assert plain.control == pytest.approx(0.09)
    assert both.control == pytest.approx(0.05 + 1.5 * 0.04)
    assert both.frequency == pytest.approx(params.curves[8].at(0.11))

    # vp at vmid leaves the gain out
    level = cycle.Loop(steeper, 8, 10, vi=params.vmid + 0.05)
    assert level.frequency == pytest.approx(params.curves[8].at(0.05))


@pytest.mark.parametrize("gain", [0.0, -1.0, math.nan, "1"])
def test_a_bad_vp_gain_fails(gain):
    with pytest.raises(ParamsError, match="vp_gain"):
        Curve([-0.4, 0.4], [0.9e9, 1.1e9], gain)


def test_vp_gain_survives_the_parameter_file(tmp_path):
    params = nominal()
    params.curves[8] = Curve(params.curves[8].control, params.curves[8].frequency, 1.3)
    params.to_json(tmp_path / "params.json")
    again = Params.from_json(tmp_path / "params.json")
    assert again.curves[8].vp_gain == 1.3
    assert again.curves[7].vp_gain == 1.0
