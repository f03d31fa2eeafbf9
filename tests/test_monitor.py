"""Monitor trip search, wrong flags and majority tests."""

import pytest

from agaris.bench import monitor
from agaris.measure import MeasureError

SUPPLY = 1.8


def ideal(duty, low=45.45, high=54.55):
    """Flags of a monitor whose trips sit exactly at low and high."""
    return duty > high, duty < low


def search(low=45.45, high=54.55, decide=None):
    """Decisions visited by the deck's search: the sweep, then a bisection for each flag."""
    decide = decide or (lambda duty: ideal(duty, low, high))
    decisions = {duty: decide(duty) for duty in monitor.SWEEP}
    for index, flag in ((1, "lo"), (0, "hi")):
        states = [decisions[duty][index] for duty in monitor.SWEEP]
        pairs = list(zip(monitor.SWEEP, monitor.SWEEP[1:], states, states[1:]))
        brackets = [(below, above) for below, above, first, second in pairs if first != second
                    and (below <= 50 if flag == "lo" else above >= 50)]
        if not brackets:
            continue
        below, above = brackets[-1] if flag == "lo" else brackets[0]
        state_below = decisions[below][index]
        while above - below > monitor.RESOLUTION:
            middle = (below + above) / 2
            decisions[round(middle, 4)] = decide(middle)
            if decisions[round(middle, 4)][index] == state_below:
                below = middle
            else:
                above = middle
    return decisions


def echo(decisions, threshold=0.0523):
    lines = [f"decision {duty} {SUPPLY if hi else 1e-5} {SUPPLY if lo else 2e-9} {threshold}"
             for duty, (hi, lo) in decisions.items()]
    return "\n".join(["swing_v = 0.575", *lines, "search done"]) + "\n"


# Trip search

@pytest.mark.parametrize("low, high", [(45.45, 54.55), (44.2, 55.7), (46.8, 53.3), (40.0, 60.0)])
def test_trips_found_within_resolution(low, high):
    decisions = search(low, high)
    found_low = monitor.trip(decisions, "lo")
    found_high = monitor.trip(decisions, "hi")
    print(f"trips {found_low:.3f} and {found_high:.3f} for {low} and {high}")
    assert found_low == pytest.approx(low, abs=monitor.RESOLUTION / 2)
    assert found_high == pytest.approx(high, abs=monitor.RESOLUTION / 2)


def test_trips_are_not_swapped_with_unequal_windows():
    decisions = search(44.5, 55.9)
    assert monitor.trip(decisions, "lo") == pytest.approx(44.5, abs=0.05)
    assert monitor.trip(decisions, "hi") == pytest.approx(55.9, abs=0.05)
    decisions = search(46.5, 53.4)
    assert monitor.trip(decisions, "lo") == pytest.approx(46.5, abs=0.05)
    assert monitor.trip(decisions, "hi") == pytest.approx(53.4, abs=0.05)


def test_trips_do_not_depend_on_visit_order():
    decisions = search(44.7, 55.2)
    reverse = dict(reversed(list(decisions.items())))
    assert monitor.trip(reverse, "lo") == monitor.trip(decisions, "lo")
    assert monitor.trip(reverse, "hi") == monitor.trip(decisions, "hi")


def test_flag_never_raised_gives_the_far_end():
    decisions = search(decide=lambda duty: (False, False))
    assert monitor.trip(decisions, "lo") == 0.0
    assert monitor.trip(decisions, "hi") == 100.0


def test_flag_always_raised_gives_the_near_end():
    decisions = search(decide=lambda duty: (True, True))
    assert monitor.trip(decisions, "lo") == 100.0
    assert monitor.trip(decisions, "hi") == 0.0


def test_wide_bracket_fails():
    decisions = {duty: ideal(duty) for duty in monitor.SWEEP}
    with pytest.raises(MeasureError, match="wider"):
        monitor.trip(decisions, "lo")
    with pytest.raises(MeasureError, match="wider"):
        monitor.trip(decisions, "hi")


def test_unknown_flag_fails():
    with pytest.raises(MeasureError):
        monitor.trip(search(), "mid")


# Wrong flags

def test_ideal_monitor_has_no_wrong_flags():
    assert monitor.wrong_flags(search()) == 0


@pytest.mark.parametrize("low, high, expected", [
    (47.5, 54.55, 1),   # lo raised at 47
    (29.5, 54.55, 1),   # lo missing at 30
    (45.45, 52.5, 1),   # hi raised at 53
    (45.45, 70.5, 1),   # hi missing at 70
    (47.5, 52.5, 2),
    (9.5, 90.5, 4),     # lo missing at 10 and 30, hi at 70 and 90
    (43.5, 56.5, 0),    # 44 and 56 may go either way
])
def test_wrong_flags_counted(low, high, expected):
    decisions = {duty: ideal(duty, low, high) for duty in monitor.SWEEP}
    assert monitor.wrong_flags(decisions) == expected


def test_swapped_flags_are_wrong_outside_the_free_duties():
    decisions = {duty: ideal(duty)[::-1] for duty in monitor.SWEEP}
    assert monitor.wrong_flags(decisions) == 10


def test_missing_sweep_duty_fails():
    decisions = {duty: ideal(duty) for duty in monitor.SWEEP if duty != 70}
    with pytest.raises(MeasureError, match="70"):
        monitor.wrong_flags(decisions)


# Reading the run

def test_parse_run_reads_decisions_in_order_given():
    decisions = search(45.0, 55.0)
    parsed, samples, thresholds = monitor.parse_run(echo(decisions), SUPPLY)
    assert parsed == {round(duty, 4): flags for duty, flags in decisions.items()}
    assert samples == {}
    assert thresholds == [0.0523] * len(decisions)
    reverse = dict(reversed(list(decisions.items())))
    assert monitor.parse_run(echo(reverse), SUPPLY)[0] == parsed


def test_parse_run_rejects_undecided_level():
    text = "decision 50 0.9 2e-9 0.05\nsearch done\n"
    with pytest.raises(MeasureError, match="logic level"):
        monitor.parse_run(text, SUPPLY)


def test_parse_run_rejects_failed_measure():
    text = "decision 50 -1 2e-9 0.05\nsearch done\n"
    with pytest.raises(MeasureError, match="logic level"):
        monitor.parse_run(text, SUPPLY)


def test_parse_run_rejects_garbled_line():
    text = "decision 50 1.8 oops 0.05\nsearch done\n"
    with pytest.raises(MeasureError, match="unreadable"):
        monitor.parse_run(text, SUPPLY)


def test_parse_run_rejects_empty_output():
    with pytest.raises(MeasureError, match="no decision"):
        monitor.parse_run("swing_v = 0.5\n", SUPPLY)


def test_parse_run_rejects_conflicting_decisions():
    text = "decision 50 1.8 2e-9 0.05\ndecision 50 1e-6 2e-9 0.05\n"
    with pytest.raises(MeasureError, match="two different"):
        monitor.parse_run(text, SUPPLY)


# Majority of 16 clocks

def majority_text(votes, decided=None):
    """Output with hi raised in votes[duty] of 16 samples and lo never."""
    lines = []
    for duty in monitor.MAJORITY_DUTIES:
        decision = decided[duty] if decided else votes[duty] > 8
        lines.append(f"decision {duty} {SUPPLY if decision else 0.0} 0.0 0.05")
        for clock in range(16):
            lines.append(f"sample {duty} {clock} {SUPPLY if clock < votes[duty] else 0.0} 0.0")
    return "\n".join(lines) + "\n"


def test_majority_agrees():
    votes = {44: 0, 47: 2, 53: 14, 56: 16}
    decisions, samples, _ = monitor.parse_run(majority_text(votes), SUPPLY)
    assert monitor.majority_mismatches(decisions, samples) == 0


def test_majority_disagreement_counted_both_ways():
    votes = {44: 0, 47: 2, 53: 14, 56: 16}
    decided = {44: True, 47: False, 53: True, 56: False}
    decisions, samples, _ = monitor.parse_run(majority_text(votes, decided), SUPPLY)
    assert monitor.majority_mismatches(decisions, samples) == 2


def test_majority_tie_is_a_mismatch():
    votes = {44: 8, 47: 0, 53: 16, 56: 16}
    decisions, samples, _ = monitor.parse_run(majority_text(votes, {44: False, 47: False, 53: True, 56: True}),
                                              SUPPLY)
    assert monitor.majority_mismatches(decisions, samples) == 1


def test_majority_missing_samples_fail():
    votes = {44: 0, 47: 0, 53: 16, 56: 16}
    text = "\n".join(line for line in majority_text(votes).splitlines() if not line.startswith("sample 53 15 "))
    decisions, samples, _ = monitor.parse_run(text, SUPPLY)
    with pytest.raises(MeasureError, match="15 samples"):
        monitor.majority_mismatches(decisions, samples)


def test_deck_case_is_filled_in():
    title, body = monitor.deck_body(True)
    assert "duty monitor" in title
    assert "let majority = 1" in body and "let majority = 0" not in body
    assert "compose sweep values " + " ".join(str(duty) for duty in monitor.SWEEP) in body
    assert "compose majority_duties values " + " ".join(str(duty) for duty in monitor.MAJORITY_DUTIES) in body
    assert f"let resolution = {monitor.RESOLUTION}" in body
