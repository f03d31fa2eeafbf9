"""Behavioural loop settles from its phase step."""

from agaris.bench import behavioural


def test_behavioural_loop_locks(tmp_path):
    figures, errors = behavioural.run(tmp_path)

    # feedback starts 2 ns late and the loop pulls it in
    assert 1.8e3 < figures["initial_error_ps"] < 2.1e3
    assert errors[1] < errors[0]
    assert figures["locked"] == 1
    assert figures["static_phase_error_ps"] < 10
    assert 100 < figures["overshoot_ps"] < 500
