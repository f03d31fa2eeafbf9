"""Band plan from measured centres."""

import pytest

from agaris import vco_sweep


def test_plan_scales_from_the_nearest_centre():
    centres = {7: 0.80e9, 11: 0.95e9}
    plan = vco_sweep.planned_curve(centres, 10, (-0.4, 0.0, 0.4))
    assert plan[1] == pytest.approx(0.95e9 / 1.06)
    assert plan[0] == pytest.approx(0.95e9 / 1.06 * 0.85)
    assert plan[2] == pytest.approx(0.95e9 / 1.06 * 1.15)
    assert vco_sweep.planned_curve(centres, 8, (0.0,))[0] == pytest.approx(0.80e9 * 1.06)


def test_no_centre_gives_no_plan():
    assert vco_sweep.planned_curve({}, 3, (0.0,)) is None


def test_nominal_plan_steps_from_the_default_span():
    guess = vco_sweep.nominal(8, (-0.4, 0.0, 0.4))
    assert guess[1] == pytest.approx(vco_sweep.NOMINAL_CENTRE * 1.06)
    assert guess[2] / guess[0] == pytest.approx(1.15 / 0.85)
    fine = vco_sweep.run_plan(3, guess, fine=True)
    coarse = vco_sweep.run_plan(3, guess)
    default = vco_sweep.run_plan(3)
    assert [step for step, _ in fine] == [step for step, _ in default]
    assert [stop for _, stop in fine] == [stop for _, stop in coarse]
    assert fine[0][1] > fine[2][1] and fine[0][1] < default[0][1]
    assert coarse[2][0] == pytest.approx(1 / (vco_sweep.STEPS_PER_CYCLE * 1.25 * guess[2]))


def test_plan_refuses_a_garbled_guess():
    with pytest.raises(ValueError):
        vco_sweep.run_plan(3, [1e9, 1e9])
    with pytest.raises(ValueError):
        vco_sweep.run_plan(1, [0.0])
