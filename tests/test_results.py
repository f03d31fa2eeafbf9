"""Results table from values.csv."""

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


def test_extracted_rows_say_so_and_earlier_runs_follow(tmp_path):
    new = results.read_values(write(tmp_path / "new.csv", "row,where,value,unit,netlist\nband_1000,ss,9.7,%,layout\n"))
    old = results.read_values(write(tmp_path / "old.csv", "row,where,value,unit,netlist\nband_1000,ss,10.4,%,schematic\n"))
    text = results.markdown(new, {"band_1000": {"min": 4, "unit": "%"}}, "run B", [("run A", old)])
    lines = text.splitlines()
    assert lines[2] == "| band_1000 | ≥ 4 % |  | 9.7 |  | extracted ring | run B |"
    assert lines[3] == "| band_1000 | ≥ 4 % |  | 10.4 |  | schematic | run A |"
    assert results.source({"figure": "model.bandwidth_mhz"}, "layout") == "model, blocks on the extracted ring"


def test_an_earlier_run_without_values_fails(tmp_path):
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\nduty,tt,50,%,schematic\n")
    with pytest.raises(SystemExit, match="--earlier"):
        results.main([str(values), "--run", "B", "--earlier", "A"])


def test_rows_of_benches_on_a_drawn_cell_say_so(tmp_path):
    limits = results.read_limits("signoff/agaris.toml")
    assert limits["lock_corners"]["drawn"] == ["vco"]
    assert limits["band_step_settles"]["drawn"] == ["vco"]
    assert limits["monitor_low_trip"]["drawn"] == []
    assert results.source(limits["lock_corners"], "schematic") == "schematic with the extracted ring"
    assert results.source(limits["bandwidth"], "schematic") == "model, blocks on the schematic with the extracted ring"
    assert results.source(limits["monitor_low_trip"], "schematic") == "schematic"
    assert results.source(limits["band_union_top"], "schematic") == "schematic with its estimated wire loads"
    old = results.read_values(write(tmp_path / "old.csv", "row,where,value,unit,netlist\nlock_corners,tt,1,,schematic\n"))
    text = results.markdown(old, limits, "run B", [("run A", old)])
    assert "| schematic with the extracted ring | run B |" in text and "| schematic | run A |" in text
