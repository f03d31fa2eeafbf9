import math

import numpy as np
import pytest

from model import linear
from model.params import Curve, Params, ParamsError, linear_curves


def nominal():
    return Params(curves=linear_curves())


def test_crossover_follows_kv_ip_r_over_n():
    params = Params(pump_rout=1e12)
    code = 10
    kv = 600e6
    expected = kv * params.ip(code) * params.r / (2 * math.pi * params.ndiv)
    found = linear.crossover(params, kv, code)
    assert found == pytest.approx(expected, rel=0.15)
    assert linear.crossover(params, 2 * kv, code) > 1.6 * found


def test_phase_margin_of_the_plan():
    params = Params(pump_rout=1e12)
    code = linear.ideal_code(params, 600e6)
    assert linear.crossover(params, 600e6, code) == pytest.approx(3e6, rel=0.1)
    assert 52 < linear.phase_margin(params, 600e6, code) < 64


def test_larger_ripple_capacitor_costs_margin():
    wide = Params(pump_rout=1e12)
    heavy = Params(pump_rout=1e12, cr=21e-12)
    assert linear.phase_margin(heavy, 600e6, 10) < linear.phase_margin(wide, 600e6, 10) - 20


def test_bandwidth_above_crossover():
    params = Params()
    assert linear.bandwidth(params, 600e6, 10) > linear.crossover(params, 600e6, 10)


def test_error_transfer_is_high_pass():
    params = Params()
    low, high = np.abs(linear.error_transfer([1e4, 30e6], params, 600e6, 10))
    assert low < 0.01 and high == pytest.approx(1, abs=0.5)


def test_bad_kv_and_code_fail():
    params = Params()
    with pytest.raises(ParamsError):
        linear.crossover(params, -1.0, 10)
    with pytest.raises(ParamsError):
        params.ip(64)


def test_curve_lookup_and_slope():
    curve = Curve([-0.4, 0.0, 0.4], [0.8e9, 1.0e9, 1.3e9])
    assert curve.at(0.2) == pytest.approx(1.15e9)
    assert curve.control_for(0.9e9) == pytest.approx(-0.2)
    assert curve.control_for(1.4e9) is None
    assert curve.slope(0.1) == pytest.approx(0.75e9)
    assert curve.slope(-0.1) == pytest.approx(0.5e9)


def test_garbled_curve_fails():
    with pytest.raises(ParamsError):
        Curve([0.0, 0.1], [1.0e9])
    with pytest.raises(ParamsError):
        Curve([0.0, 0.1], [1.0e9, 0.9e9])
    with pytest.raises(ParamsError):
        Curve([0.0, float("nan")], [1.0e9, 1.1e9])


def test_json_round_trip(tmp_path):
    params = nominal()
    path = tmp_path / "params.json"
    params.to_json(path)
    again = Params.from_json(path)
    assert again.curves[8].at(0.1) == pytest.approx(params.curves[8].at(0.1))
    assert again.r == params.r


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"r": 5000, "nokit": 1}')
    with pytest.raises(ParamsError, match="nokit"):
        Params.from_json(path)
    path.write_text("{not json")
    with pytest.raises(ParamsError):
        Params.from_json(path)
    with pytest.raises(ParamsError):
        Params(ndiv=13)
