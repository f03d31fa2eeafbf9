"""Band plan from measured centres."""

import pytest

from agaris.bench import vco


def test_plan_scales_from_the_nearest_centre():
    centres = {7: 0.80e9, 11: 0.95e9}
    plan = vco.planned_curve(centres, 10, (-0.4, 0.0, 0.4))
    assert plan[1] == pytest.approx(0.95e9 / 1.06)
    assert plan[0] == pytest.approx(0.95e9 / 1.06 * 0.85)
    assert plan[2] == pytest.approx(0.95e9 / 1.06 * 1.15)
    assert vco.planned_curve(centres, 8, (0.0,))[0] == pytest.approx(0.80e9 * 1.06)


def test_no_centre_gives_no_plan():
    assert vco.planned_curve({}, 3, (0.0,)) is None
