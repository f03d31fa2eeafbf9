"""Results table from values.csv."""

from pathlib import Path

import pytest

from agaris import results


def write(path, text):
    path.write_text(text)
    return path


def test_samples_give_a_range_and_corners_stay_apart(tmp_path):
    values = write(tmp_path / "values.csv",
                   "row,where,value,unit,netlist\n"
                   "duty,tt sample 1,49.5,%,schematic\n"
                   "duty,tt sample 2,50.4,%,schematic\n"
                   "duty,ss sample 1,48.0,%,schematic\n"
                   "locked,tt,1,,schematic\n")
    table = results.read_values(values)
    assert table["duty"]["values"] == {"tt": [49.5, 50.4], "ss": [48.0]}
    text = results.markdown(table, {"duty": {"min": 47, "max": 53, "unit": "%"}}, "run A")
    assert "| duty | 47 to 53 % | 49.5 to 50.4 (2 samples) | 48 |  | schematic | run A |" in text
    assert "| locked | recorded | 1 |  |  | schematic | run A |" in text


def test_bounds_in_both_senses():
    assert results.bound({"max": -35, "unit": "dBc"}) == "≤ -35 dBc"
    assert results.bound({"min": 4, "unit": "%"}) == "≥ 4 %"


def test_garbled_values_fail(tmp_path):
    with pytest.raises(results.ResultsError, match="no values file"):
        results.read_values(tmp_path / "absent.csv")
    bad = write(tmp_path / "bad.csv", "row,where,value,unit,netlist\nduty,tt,abc,%,schematic\n")
    with pytest.raises(results.ResultsError, match="unreadable"):
        results.read_values(bad)
    corner = write(tmp_path / "corner.csv", "row,where,value,unit,netlist\nduty,nokit,1,%,schematic\n")
    with pytest.raises(results.ResultsError, match="unknown corner"):
        results.read_values(corner)
    empty = write(tmp_path / "empty.csv", "row,where,value,unit,netlist\n")
    with pytest.raises(results.ResultsError, match="no values"):
        results.read_values(empty)


def test_limits_come_from_the_locked_file():
    limits = results.read_limits("signoff/agaris.toml")
    assert limits["ref_spur"]["max"] == -35
    assert limits["jitter_stretch"]["stretch"] is True


def test_model_rows_say_so():
    assert results.source({"figure": "model.bandwidth_mhz"}, "schematic") == "model, blocks on the schematic"
    assert results.source({"figure": "model.jitter_rms_ps"}, "schematic").startswith("model estimate")
    assert results.source({"figure": "logic.failures"}, "configured") == "model, with the RTL in Icarus"
    assert results.source({"figure": "loop.locked"}, "schematic") == "schematic"


def test_extracted_rows_say_so(tmp_path):
    new = results.read_values(write(tmp_path / "new.csv", "row,where,value,unit,netlist\nband_1000,ss,9.7,%,layout\n"))
    lines = results.markdown(new, {"band_1000": {"min": 4, "unit": "%"}}, "run B").splitlines()
    assert lines[2] == "| band_1000 | ≥ 4 % |  | 9.7 |  | extracted ring | run B |"
    assert len(lines) == 3
    assert results.source({"figure": "model.bandwidth_mhz"}, "layout") == "model, blocks on the extracted ring"
    assert results.source({"figure": "flow.setup_slack_ss_ns"}, "configured") == "routed layout"


def test_rows_of_benches_on_a_drawn_cell_say_so(tmp_path):
    limits = results.read_limits("signoff/agaris.toml")
    assert limits["lock_corners"]["drawn"] == ["vco"]
    assert limits["band_step_settles"]["drawn"] == ["vco"]
    assert limits["monitor_low_trip"]["drawn"] == []
    assert results.source(limits["lock_corners"], "schematic") == "schematic with the extracted ring"
    assert results.source(limits["bandwidth"], "schematic") == "model, blocks on the schematic with the extracted ring"
    assert results.source(limits["monitor_low_trip"], "schematic") == "schematic"
    assert results.source(limits["band_union_top"], "schematic") == "schematic with its estimated wire loads"
    values = results.read_values(write(tmp_path / "v.csv", "row,where,value,unit,netlist\nlock_corners,tt,1,,schematic\n"))
    assert "| schematic with the extracted ring | run B |" in results.markdown(values, limits, "run B")


# One run

def run_folder(folder, rows="duty,tt,50,%,schematic\n"):
    """values.csv of both configurations of one run."""
    paths = []
    for config in ("agaris", "vco"):
        path = folder / config / "spec" / "values.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("row,where,value,unit,netlist\n" + rows)
        paths.append(path)
    return paths


def test_a_row_in_both_configurations_is_named_after_the_second(tmp_path):
    table = results.read_run(run_folder(tmp_path / "run"))
    assert list(table) == ["duty", "duty (vco)"]


def test_values_of_two_runs_fail(tmp_path):
    print("mixing the values files of two runs")
    first, _ = run_folder(tmp_path / "first")
    _, second = run_folder(tmp_path / "second")
    with pytest.raises(results.ResultsError, match="2 run folders"):
        results.read_run([first, second])
    with pytest.raises(results.ResultsError, match="given twice"):
        results.read_run([first, first])
    with pytest.raises(results.ResultsError, match="CONFIGURATION/spec/values.csv"):
        results.read_run([write(tmp_path / "values.csv", "row,where,value,unit,netlist\nduty,tt,50,%,x\n")])


@pytest.mark.parametrize("argv, message", [
    (["--earlier", "run A"], "unrecognized arguments"),
    (["--run", " "], "needs a label"),
    (["--run", "CI a | b"], "one line"),
])
def test_no_second_run_and_no_bad_label(tmp_path, capsys, argv, message):
    paths = [str(path) for path in run_folder(tmp_path / "run")]
    with pytest.raises(SystemExit) as stop:
        results.main(paths + (argv if "--run" in argv else ["--run", "CI b"] + argv))
    assert message in str(stop.value) + capsys.readouterr().err


README_SECTION = """# Part

## Results

The table below comes from CI 1234abc, the whole run on commit 1234abc.

| Row | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| duty | 47 to 53 % | 50 |  |  | schematic | CI 1234abc |
| power | ≤ 24 mW | 12 |  |  | schematic | CI 1234abc |

In CI 1234abc both configurations ended as expected.

## Notes on the results

Before the regulator CI 9999fff read 38 ps.
"""


def test_the_readme_table_shows_one_run():
    print("checking README.md's results section")
    run = results.check_readme(Path("README.md").read_text())
    assert run.startswith("CI ")


def test_a_results_section_with_two_runs_fails():
    assert results.check_readme(README_SECTION) == "CI 1234abc"
    mixed = README_SECTION.replace("| 12 |  |  | schematic | CI 1234abc |", "| 12 |  |  | schematic | CI 9999fff |")
    with pytest.raises(results.ResultsError, match="one run"):
        results.check_readme(mixed)
    quoted = README_SECTION.replace("as expected.", "as expected, and every figure is as in CI 9999fff.")
    with pytest.raises(results.ResultsError, match="9999fff"):
        results.check_readme(quoted)
    with pytest.raises(results.ResultsError, match="no section"):
        results.check_readme(README_SECTION.replace("## Results", "## Figures"))
    with pytest.raises(results.ResultsError, match="exactly one table"):
        results.check_readme(README_SECTION.replace("In CI 1234abc", "| a |\n\nIn CI 1234abc"))


def test_the_readme_table_is_replaced_only_when_the_text_names_the_same_run(tmp_path):
    print("writing a results table into a sample README")
    paths = [str(path) for path in run_folder(tmp_path / "run")]
    readme = write(tmp_path / "README.md", README_SECTION)
    results.main(paths + ["--run", "CI 1234abc", "--readme", str(readme)])
    text = readme.read_text()
    assert "| duty (vco) | 47 to 53 % | 50 |  |  | schematic with the extracted ring | CI 1234abc |" in text
    assert "| power |" not in text and text.endswith("Before the regulator CI 9999fff read 38 ps.\n")

    # a new run must come with text that names it, so the README is left as it was
    with pytest.raises(SystemExit, match="1234abc"):
        results.main(paths + ["--run", "CI 5678def", "--readme", str(readme)])
    assert readme.read_text() == text


def test_pending_rows_and_noted_rows_are_marked(tmp_path):
    print("labelling rows from a sample pending list")
    path = tmp_path / "pending"
    path.write_text("bandwidth        model only\nagaris:spec:ref_spur  spur\nLR-23   a finding\n")
    pending = results.read_pending(path)
    assert results.row_label("bandwidth", {"name": "bandwidth"}, pending) == "bandwidth (unmet, pending)"
    assert results.row_label("ref_spur", {"name": "ref_spur"}, pending) == "ref_spur (unmet, pending)"
    assert results.row_label("jitter", {"name": "jitter"}, pending) == "jitter"
    assert results.row_label("model_agreement", {"name": "model_agreement"}, pending) == \
        "model_agreement (the loop bench's 2 ns phase step)"
    assert results.row_label("supply_jitter", {"name": "supply_jitter", "stretch": True}, {"supply_jitter": "x"}) == \
        "supply_jitter (stretch) (unmet, pending)"


def test_a_garbled_or_missing_pending_list_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("bandwidth\n")
    with pytest.raises(results.ResultsError, match="no reason for bandwidth"):
        results.read_pending(path)
    with pytest.raises(results.ResultsError, match="no pending list"):
        results.read_pending(tmp_path / "absent")
