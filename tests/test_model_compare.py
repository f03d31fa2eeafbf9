from pathlib import Path

import numpy as np
import pytest

from agaris import measure
from model import compare, cycle
from model.params import Params, ParamsError, linear_curves


def setup():
    params = Params(curves=linear_curves())
    vi = params.vmid + params.curves[8].control_for(params.target)
    return params, vi


def test_model_matches_itself():
    params, vi = setup()
    record = cycle.phase_step(params, 8, 10, vi, 2e-9, 60)
    assert compare.model_error(params, 8, 10, vi, record) < 0.01


def test_known_gap_is_reported_in_percent_of_the_first_error():
    params, vi = setup()
    record = cycle.phase_step(params, 8, 10, vi, 2e-9, 60)
    shifted = record.copy()
    shifted[30] += 100e-12
    assert compare.model_error(params, 8, 10, vi, shifted) == pytest.approx(5.0, abs=0.05)
    shifted = record.copy()
    shifted[10] -= 300e-12
    shifted[40] += 100e-12
    assert compare.model_error(params, 8, 10, vi, shifted) == pytest.approx(15.0, abs=0.05)


def test_a_circuit_with_twice_the_gain_disagrees():
    params, vi = setup()
    circuit = cycle.phase_step(params, 8, 30, vi, 2e-9, 60)
    assert compare.model_error(params, 8, 10, vi, circuit) > 10
    negative = cycle.phase_step(params, 8, 10, vi, -2e-9, 60)
    assert compare.model_error(params, 8, 10, vi, negative) < 0.01
    assert compare.model_error(params, 8, 10, vi, -negative) < 1.5
    flipped = negative.copy()
    flipped[1:] *= -1
    assert compare.model_error(params, 8, 10, vi, flipped) > 100


def test_garbled_record_fails():
    params, vi = setup()
    with pytest.raises(ParamsError):
        compare.model_error(params, 8, 10, vi, [2e-9])
    with pytest.raises(ParamsError):
        compare.model_error(params, 8, 10, vi, [2e-9, float("nan")])
    with pytest.raises(ParamsError):
        compare.model_error(params, 8, 10, vi, ["x", "y"])
    with pytest.raises((ParamsError, measure.MeasureError)):
        compare.model_error(params, 8, 10, vi, [0.0, 0.0])


CASES = Path(__file__).parent / "cases"


def test_model_against_the_transistor_loop_at_tt():
    # both inputs were made by the project's benches at tt; the file headers name the commands
    params = Params.from_json(CASES / "model_tt_params.json")
    record = np.loadtxt(CASES / "loop_tt_phase_error.txt")
    error = compare.model_error(params, 8, 12, 0.92461, record)
    assert error == pytest.approx(8.3, abs=0.5)
    assert error < 20
