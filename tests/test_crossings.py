"""Range-crossing runs, judging and records."""

import math
import sys

import pytest

from agaris import crossings

ROWS = {
    "low": crossings.Row("low", "fake.low_value", minimum=1.0),
    "high": crossings.Row("high", "fake.high_value", maximum=240.0, unit="ps"),
    "window": crossings.Row("window", "fake.duty_pct", minimum=47.0, maximum=53.0, unit="%"),
}


def fake_case(program):
    """A bench that runs a short Python program in place of a simulation."""
    return crossings.Case("fake", (sys.executable, "-c", program),
                          {"low": ("bias",), "high": ("pfd",), "window": ("outbuf", "duty_monitor")}, "test")


def run(tmp_path, program, timeout=60):
    outcome = crossings.run_case(fake_case(program), "ss_cold", tmp_path / "run", timeout)
    return outcome, {(record["block"], record["figure"]): record for record in crossings.judge(outcome, ROWS)}


def test_limits_read_as_the_specification_gives_them():
    assert ROWS["low"].limit == ">= 1"
    assert ROWS["high"].limit == "<= 240"
    assert ROWS["window"].limit == "47 to 53"
    assert ROWS["window"].passes(47.0) and ROWS["window"].passes(53.0)
    assert not ROWS["window"].passes(46.99) and not ROWS["window"].passes(53.01)
    assert not ROWS["high"].passes(math.nan)


def test_a_bench_within_every_limit_passes(tmp_path):
    print("running a bench that meets every row")
    outcome, records = run(tmp_path, "print('low_value = 1'); print('high_value = 219.6'); print('duty_pct = 50.2')")
    assert not outcome.problem
    assert outcome.cpu_seconds >= 0 and outcome.wall_seconds > 0
    assert {record["verdict"] for record in records.values()} == {"pass"}
    assert records["pfd", "fake.high_value"]["value"] == "219.6"
    assert records["pfd", "fake.high_value"]["run"].startswith("python3 -c print(")
    assert records["pfd", "fake.high_value"]["run"].endswith(" --corner ss_cold")
    assert len(records) == 4
    assert not crossings.unmeasured(list(records.values()))


def test_a_figure_past_its_limit_misses_on_either_side(tmp_path):
    print("running a bench whose figures cross their limits both ways")
    _, records = run(tmp_path, "print('low_value = 0'); print('high_value = 480'); print('duty_pct = 46.5')")
    assert records["bias", "fake.low_value"]["verdict"] == "miss"
    assert records["pfd", "fake.high_value"]["verdict"] == "miss"
    assert records["outbuf", "fake.duty_pct"]["verdict"] == "miss"
    assert records["duty_monitor", "fake.duty_pct"]["verdict"] == "miss"
    _, records = run(tmp_path, "print('low_value = 2'); print('high_value = 120'); print('duty_pct = 53.5')")
    assert records["bias", "fake.low_value"]["verdict"] == "pass"
    assert records["pfd", "fake.high_value"]["verdict"] == "pass"
    assert records["outbuf", "fake.duty_pct"]["verdict"] == "miss"


def test_a_crash_is_a_miss_with_its_reason(tmp_path):
    print("running a bench that crashes")
    outcome, records = run(tmp_path, "import sys; sys.exit('pfd: edges of case lead100 outside its cycle')")
    assert "lead100 outside its cycle" in outcome.problem
    assert "exit code 1" in outcome.problem
    for record in records.values():
        assert record["verdict"] == "miss"
        assert record["value"] == ""
        assert "lead100 outside its cycle" in record["run"]
    assert len(crossings.unmeasured(list(records.values()))) == 4


def test_figures_printed_before_a_crash_are_kept_and_flagged(tmp_path):
    print("running a bench that prints one figure and then fails")
    outcome, records = run(tmp_path, "import sys; print('high_value = 100'); sys.exit('no gain')")
    assert records["pfd", "fake.high_value"]["verdict"] == "pass"
    assert "bench failed: no gain" in records["pfd", "fake.high_value"]["run"]
    assert records["bias", "fake.low_value"]["verdict"] == "miss"
    assert outcome.problem


def test_garbled_output_is_a_miss(tmp_path):
    print("running a bench with garbled figures")
    outcome, records = run(tmp_path, "print('low_value = one'); print('high_value = 1.2.3'); print('duty_pct = nan')")
    assert not outcome.problem
    for record in records.values():
        assert record["verdict"] == "miss"
        assert "not measured" in record["run"]


def test_a_bench_that_hangs_is_stopped_and_missed(tmp_path):
    print("running a bench that outlives its time")
    outcome, records = run(tmp_path, "import time; time.sleep(30)", timeout=1)
    assert "timed out" in outcome.problem
    assert {record["verdict"] for record in records.values()} == {"miss"}


def test_every_library_cell_is_judged_on_its_own_bench():
    rows, cells = crossings.spec_rows()
    crossings.check_cases(crossings.CASES, rows, cells)
    assert rows["reset_pulse"].maximum == 240
    assert rows["duty"].minimum == 47 and rows["duty"].maximum == 53
    with pytest.raises(crossings.CrossingError, match="duty_monitor"):
        crossings.check_cases([case for case in crossings.CASES if case.bench != "monitor"], rows, cells)
    wrong = crossings.Case("pfd", (), {"duty": ("outbuf",)}, "test")
    with pytest.raises(crossings.CrossingError, match="not on bench pfd"):
        crossings.check_cases([wrong], rows, cells)


def test_records_survive_a_round_trip_and_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "crossings.csv"
    record = dict(zip(crossings.COLUMNS, ("ss_cold", "pfd", "pfd", "pfd.reset_pulse_ps", "180", "ps", "<= 240",
                                          "pass", "python3 -m agaris.spice benches/pfd.sp --corner ss_cold")))
    crossings.write_records(path, crossings.COLUMNS, [record])
    assert crossings.read_records(path, crossings.COLUMNS) == [record]
    path.write_text("crossing,block\nss_cold,pfd\n")
    with pytest.raises(crossings.CrossingError, match="header"):
        crossings.read_records(path, crossings.COLUMNS)
    path.write_text(",".join(crossings.COLUMNS) + "\nss_cold,pfd\n")
    with pytest.raises(crossings.CrossingError, match="2 fields"):
        crossings.read_records(path, crossings.COLUMNS)


def test_a_partial_run_replaces_only_its_own_records():
    old = [{"crossing": "ff_hot", "bench": "pfd", "value": "1"}, {"crossing": "ss_cold", "bench": "pfd", "value": "2"}]
    new = [{"crossing": "ss_cold", "bench": "pfd", "value": "3"}]
    result = crossings.merged(old, new, crossings.CASES)
    assert [(record["crossing"], record["value"]) for record in result] == [("ss_cold", "3"), ("ff_hot", "1")]


def test_the_target_fails_when_a_bench_cannot_run_and_keeps_its_records(tmp_path, monkeypatch):
    print("running the whole target on one passing and one crashing bench")
    good = crossings.Case("good", (sys.executable, "-c", "print('low_value = 3')"), {"low": ("bias",)}, "test")
    bad = crossings.Case("bad", (sys.executable, "-c", "import sys; sys.exit('no output at 1000 MHz')"),
                         {"high": ("pfd",)}, "test")
    monkeypatch.setattr(crossings, "CASES", (good, bad))
    monkeypatch.setattr(crossings, "spec_rows", lambda: (ROWS, ["bias", "pfd"]))
    monkeypatch.setattr(crossings, "check_cases", lambda cases, rows, cells: None)
    for name, path in (("RESULTS", "crossings.csv"), ("TIMES", "cpu.csv"), ("REPORT", "crossings.md"), ("RUNS", "runs")):
        monkeypatch.setattr(crossings, name, tmp_path / path)
    with pytest.raises(SystemExit, match="1 bench runs failed and 1 records could not be measured"):
        crossings.main(["--crossing", "ss_cold", "--jobs", "2"])
    records = crossings.read_records(tmp_path / "crossings.csv", crossings.COLUMNS)
    assert [(record["bench"], record["verdict"]) for record in records] == [("good", "pass"), ("bad", "miss")]
    assert "no output at 1000 MHz" in records[1]["run"]
    assert "not measured" in (tmp_path / "crossings.md").read_text()


def test_more_than_two_runs_at_once_are_refused():
    with pytest.raises(SystemExit, match="--jobs must be 1 to 2"):
        crossings.main(["--jobs", "3"])


def test_a_row_held_to_some_crossings_is_judged_only_there():
    print("judging a row whose window belongs to the 1.71 V crossings")
    case = crossings.Case("fake", ("true",), {"low": ("bias",), "window": ("outbuf",)}, "test",
                          {"window": ("ss_cold", "ff_hot")})
    for crossing, expected in (("ss_cold", {"fake.low_value", "fake.duty_pct"}), ("tt_rhigh", {"fake.low_value"})):
        outcome = crossings.Outcome(crossing, case, {"low_value": 2.0, "duty_pct": 60.0})
        records = crossings.judge(outcome, ROWS)
        assert {record["figure"] for record in records} == expected
    outcome = crossings.Outcome("ss_cold", case, {"low_value": 2.0, "duty_pct": 60.0})
    assert [record["verdict"] for record in crossings.judge(outcome, ROWS) if record["figure"] == "fake.duty_pct"] == ["miss"]


def test_a_crossing_that_names_its_benches_runs_only_those():
    divider = next(case for case in crossings.CASES if case.bench == "divider")
    pfd = next(case for case in crossings.CASES if case.bench == "pfd")
    assert crossings.runs_at(divider, "ss_high_hot") and not crossings.runs_at(pfd, "ss_high_hot")
    assert crossings.runs_at(divider, "tt_low_cold") and crossings.runs_at(pfd, "tt_low_cold")
    with pytest.raises(SystemExit, match="no bench runs at ss_high_hot"):
        crossings.main(["--crossing", "ss_high_hot", "--bench", "pfd"])
