"""Monitor sweep verdicts, readers and records"""

import csv
import io

import pytest

from agaris import bist
from agaris.logic.bist_testbench import IdealFeedback
from agaris.measure import MeasureError

SUPPLY = 1.8
LABEL = "python3 -m agaris.bist at 0000000"


def ideal_decision(duty, low=45.5, high=54.5):
    return duty > high, duty < low


def echo(decisions, threshold=0.0523, done=True):
    lines = [f"decision {duty:g} {SUPPLY if hi else 5e-6} {SUPPLY if lo else 4e-6} {threshold}"
             for duty, hi, lo in decisions]
    return "\n".join(["swing_v = 0.5756", "vth_v = 0.0523", *lines] + (["sweep done"] if done else [])) + "\n"


def sweep(decide=ideal_decision):
    return [(duty, *decide(duty)) for duty in bist.DUTY_POINTS]


def window(status, count):
    return {"status": status, "count": count}


def status_for(count, locked=False):
    flag = count < bist.COUNT_LOW or count > bist.COUNT_HIGH
    return flag << bist.FREQUENCY_FLAG | (2 if locked else 4)


def windows_for(counts):
    return [window(status_for(count), count) for count in counts]


def results(decide=ideal_decision, counts=None):
    duty = [{"duty": duty, "status": hi << bist.DUTY_HIGH_FLAG | lo << bist.DUTY_LOW_FLAG | 2}
            for duty, hi, lo in sweep(decide)]
    frequency = []
    for offset in bist.FREQUENCY_POINTS:
        expected = bist.expected_count(offset)
        frequency.append({"offset": offset, "windows": windows_for(counts or [int(expected), round(expected)])})
    return {"duty": duty, "frequency": frequency}


# Duty windows

@pytest.mark.parametrize("duty, expected", [(40, "flag"), (43, "flag"), (44, "either"), (46, "either"),
                                            (47, "none"), (50, "none"), (53, "none"), (54, "either"),
                                            (56, "either"), (57, "flag"), (60, "flag")])
def test_duty_expected(duty, expected):
    assert bist.duty_expected(duty) == expected


def test_duty_points_cover_the_window_edges():
    assert bist.DUTY_POINTS[0] == 40 and bist.DUTY_POINTS[-1] == 60
    assert {44, 47, 53, 56} <= set(bist.DUTY_POINTS)
    assert len(bist.DUTY_POINTS) == 21


def test_ideal_monitor_passes_everywhere():
    for duty, hi, lo in sweep():
        assert bist.duty_verdict(duty, hi, lo) == "pass", duty


@pytest.mark.parametrize("duty, high, low", [(47, 0, 1), (50, 1, 0), (53, 1, 0), (50, 1, 1)])
def test_flag_inside_the_quiet_window_is_a_miss(duty, high, low):
    assert bist.duty_verdict(duty, high, low) == "miss"


@pytest.mark.parametrize("duty, high, low", [(43, 0, 0), (40, 0, 0), (57, 0, 0), (60, 0, 0)])
def test_missing_flag_outside_the_trip_window_is_a_miss(duty, high, low):
    assert bist.duty_verdict(duty, high, low) == "miss"


@pytest.mark.parametrize("duty, high, low", [(40, 1, 1), (40, 1, 0), (60, 1, 1), (60, 0, 1), (45, 1, 0),
                                             (55, 0, 1)])
def test_flag_of_the_far_side_is_a_miss(duty, high, low):
    assert bist.duty_verdict(duty, high, low) == "miss"


@pytest.mark.parametrize("duty, high, low", [(44, 0, 0), (44, 0, 1), (46, 0, 1), (54, 1, 0), (56, 0, 0),
                                             (56, 1, 0)])
def test_either_duties_pass_both_ways(duty, high, low):
    assert bist.duty_verdict(duty, high, low) == "pass"


# Frequency windows

@pytest.mark.parametrize("offset, expected", [(0, "none"), (3.0, "none"), (3.1, "none"), (3.125, "none"),
                                              (3.15, "either"), (4.5, "either"), (4.65, "either"),
                                              (4.6875, "flag"), (4.7, "flag"), (5, "flag"),
                                              (-3.1, "none"), (-3.125, "none"), (-3.15, "either"),
                                              (-4.65, "either"), (-4.6875, "flag"), (-5, "flag")])
def test_frequency_expected_from_the_count_rule(offset, expected):
    assert bist.frequency_expected(offset) == expected


def test_frequency_points_cover_the_sweep_and_the_edges():
    points = bist.FREQUENCY_POINTS
    assert points[0] == -5 and points[-1] == 5 and 0 in points
    assert {-4.7, -4.65, -3.15, -3.1, 3.1, 3.15, 4.65, 4.7} <= set(points)
    assert len(points) == 29


def test_window_flags_take_the_side_from_the_count():
    assert bist.window_flags(windows_for([67, 66])) == (1, 0)
    assert bist.window_flags(windows_for([66, 67])) == (1, 0)
    assert bist.window_flags(windows_for([61, 62])) == (0, 1)
    assert bist.window_flags(windows_for([62, 61])) == (0, 1)
    assert bist.window_flags(windows_for([62, 66, 64])) == (0, 0)


@pytest.mark.parametrize("bad", [[], [window(None, 64)], [window(4, "64")], [window(300, 64)], [window(4, -1)]])
def test_garbled_windows_fail(bad):
    with pytest.raises(bist.BistError):
        bist.window_flags(bad)


def test_flag_in_a_quiet_frequency_window_is_a_miss():
    assert bist.frequency_verdict(2.0, windows_for([65, 66])) == "pass"
    assert bist.frequency_verdict(2.0, windows_for([65, 67])) == "miss"
    assert bist.frequency_verdict(-2.0, windows_for([61, 63])) == "miss"


def test_flag_point_must_flag_in_every_window():
    assert bist.frequency_verdict(5.0, windows_for([67, 68, 67])) == "pass"
    assert bist.frequency_verdict(5.0, windows_for([67, 66, 67])) == "miss"
    assert bist.frequency_verdict(-5.0, windows_for([60, 61])) == "pass"
    assert bist.frequency_verdict(-5.0, windows_for([62, 61])) == "miss"


def test_frequency_flag_on_the_wrong_side_is_a_miss():
    assert bist.frequency_verdict(5.0, windows_for([61, 61])) == "miss"
    assert bist.frequency_verdict(-5.0, windows_for([67, 67])) == "miss"
    assert bist.frequency_verdict(4.0, windows_for([61, 66])) == "miss"


def test_either_frequency_passes_mixed_windows():
    assert bist.frequency_verdict(4.0, windows_for([66, 67, 66])) == "pass"
    assert bist.frequency_verdict(-4.0, windows_for([62, 61])) == "pass"
    assert bist.frequency_verdict(4.0, windows_for([66, 66])) == "pass"


# Reading the duty sweep

def test_duty_decisions_read_in_point_order():
    decisions = sweep()
    found = bist.duty_decisions(echo(list(reversed(decisions))), SUPPLY)
    assert found == decisions
    assert found[0] == (40.0, False, True) and found[-1] == (60.0, True, False)


def test_missing_duty_point_fails():
    decisions = [point for point in sweep() if point[0] != 56]
    with pytest.raises(bist.BistError, match="56"):
        bist.duty_decisions(echo(decisions), SUPPLY)


def test_unfinished_sweep_fails():
    with pytest.raises(bist.BistError, match="finish"):
        bist.duty_decisions(echo(sweep(), done=False), SUPPLY)


def test_garbled_decision_fails():
    text = echo(sweep()).replace("decision 50 ", "decision 50 x", 1)
    with pytest.raises(MeasureError):
        bist.duty_decisions(text, SUPPLY)


def test_undecided_level_fails():
    text = echo(sweep()).replace("decision 45 5e-06", "decision 45 0.9", 1)
    with pytest.raises(MeasureError, match="logic level"):
        bist.duty_decisions(text, SUPPLY)


def test_moving_threshold_fails():
    decisions = sweep()
    text = echo(decisions[:10]) + echo(decisions[10:], threshold=0.0533)
    with pytest.raises(bist.BistError, match="threshold"):
        bist.duty_decisions(text, SUPPLY)


# Reading the logic run

def test_rows_from_an_ideal_run():
    rows = bist.logic_rows(results(), LABEL)
    assert len(rows) == len(bist.DUTY_POINTS) + len(bist.FREQUENCY_POINTS)
    assert all(row["verdict"] == "pass" for row in rows)
    first = rows[0]
    assert (first["kind"], first["setting_pct"], first["flag_high"], first["flag_low"]) == ("duty", "40", 0, 1)
    high = next(row for row in rows if row["kind"] == "frequency" and row["setting_pct"] == "5")
    assert (high["expected"], high["flag_high"], high["flag_low"]) == ("flag", 1, 0)
    low = next(row for row in rows if row["kind"] == "frequency" and row["setting_pct"] == "-5")
    assert (low["flag_high"], low["flag_low"]) == (0, 1)


def test_swapped_duty_flags_are_recorded_as_misses():
    rows = bist.logic_rows(results(decide=lambda duty: ideal_decision(duty)[::-1]), LABEL)
    missed = {float(row["setting_pct"]) for row in rows if row["kind"] == "duty" and row["verdict"] == "miss"}
    assert missed == {40, 41, 42, 43, 44, 45, 55, 56, 57, 58, 59, 60}


def test_point_not_run_fails():
    broken = results()
    broken["frequency"][3] = {"offset": broken["frequency"][3]["offset"], "error": "no lock before the switch"}
    with pytest.raises(bist.BistError, match="no lock"):
        bist.logic_rows(broken, LABEL)
    broken = results()
    del broken["duty"][5]
    with pytest.raises(bist.BistError, match="duty 45 %: not run"):
        bist.logic_rows(broken, LABEL)


@pytest.mark.parametrize("bad", [None, [], {"duty": []}, {"duty": {}, "frequency": []}])
def test_garbled_logic_results_fail(bad):
    with pytest.raises(bist.BistError):
        bist.logic_rows(bad, LABEL)


# Records

def test_csv_has_exactly_the_columns():
    text = bist.csv_text(bist.logic_rows(results(), LABEL))
    assert text.splitlines()[0] == "kind,setting_pct,expected,flag_high,flag_low,verdict,run"
    rows = list(csv.DictReader(io.StringIO(text)))
    assert len(rows) == 50 and rows[-1]["run"] == LABEL


def test_doc_names_its_generator_and_misses():
    rows = bist.logic_rows(results(decide=lambda duty: (False, False)), LABEL)
    text = bist.doc_text(rows, LABEL)
    assert "generated by `python3 -m agaris.bist`" in text
    assert "8 misses: duty 40 %, duty 41 %" in text
    assert text.count("| duty |") == 21 and text.count("| frequency |") == 29


def test_recorded_results_agree_with_the_verdicts():
    with open(bist.CSV_PATH, newline="") as handle:
        reader = csv.DictReader(handle)
        assert tuple(reader.fieldnames) == bist.COLUMNS
        rows = list(reader)
    duties = [row for row in rows if row["kind"] == "duty"]
    offsets = [row for row in rows if row["kind"] == "frequency"]
    assert [float(row["setting_pct"]) for row in duties] == list(bist.DUTY_POINTS)
    assert [float(row["setting_pct"]) for row in offsets] == list(bist.FREQUENCY_POINTS)
    for row in duties:
        setting = float(row["setting_pct"])
        assert row["expected"] == bist.duty_expected(setting)
        assert row["verdict"] == bist.duty_verdict(setting, int(row["flag_high"]), int(row["flag_low"]))
    for row in offsets:
        assert row["expected"] == bist.frequency_expected(float(row["setting_pct"]))
        assert row["verdict"] in ("pass", "miss") and row["run"].startswith(bist.COMMAND + " at ")


# Ideal feedback of the testbench

@pytest.mark.parametrize("offset", [5.0, -5.0, 3.5])
def test_ideal_feedback_counts_falls_at_its_rate(offset):
    period = 16e-9
    feedback = IdealFeedback(1e-6, period / (1 + offset / 100), 16)
    falls = []
    rises = []
    for cycle in range(64):
        result = feedback.run_cycle(1e-6 + (cycle + 1) * period, False)
        falls += result.fb_falls
        rises += result.fb_rises
    expected = 64 * (1 + offset / 100)
    print(f"{len(falls)} falls in 64 cycles at {offset:+} %, {expected:.2f} expected")
    assert int(expected) <= len(falls) <= int(expected) + 1
    assert rises[0] == pytest.approx(1e-6) and falls[0] == pytest.approx(1e-6 + period / (1 + offset / 100) / 2)
    assert all(later > earlier for earlier, later in zip(falls, falls[1:]))


def test_ideal_feedback_raises_lock_win_once_the_phase_drifts():
    period = 16e-9
    feedback = IdealFeedback(0.0, period / 1.01, 16)
    flags = [feedback.run_cycle((cycle + 1) * period, False).lock_win for cycle in range(12)]
    assert flags[:6] == [False] * 6 and all(flags[7:])
