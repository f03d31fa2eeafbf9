"""Wall time per bench run."""

import os

import pytest

from agaris import walltime


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (when, when))


def test_times_command_and_deck_runs(tmp_path):
    touch(tmp_path / "loop" / "tt" / "command.log.cmd", 1000)
    touch(tmp_path / "loop" / "tt" / "command.log", 1900)
    touch(tmp_path / "divider" / "ss" / "run.sp", 500)
    touch(tmp_path / "divider" / "ss" / "run.log", 580)
    touch(tmp_path / "vco" / "tt" / "band00" / "band00.log", 10)
    rows = walltime.collect(tmp_path)
    assert sorted(rows) == [("divider", "ss", 80.0), ("loop", "tt", 900.0)]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run folder"):
        walltime.main([str(tmp_path / "absent")])


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(SystemExit, match="no bench runs"):
        walltime.main([str(tmp_path)])


def test_core_minutes_add_every_run(tmp_path, capsys):
    touch(tmp_path / "a" / "loop" / "tt" / "command.log.cmd", 0)
    touch(tmp_path / "a" / "loop" / "tt" / "command.log", 600)
    touch(tmp_path / "a" / "loop" / "ss" / "command.log.cmd", 0)
    touch(tmp_path / "a" / "loop" / "ss" / "command.log", 1200)
    touch(tmp_path / "b" / "vco" / "ff" / "command.log.cmd", 0)
    touch(tmp_path / "b" / "vco" / "ff" / "command.log", 60)
    walltime.main([str(tmp_path / "a"), str(tmp_path / "b")])
    out = capsys.readouterr().out
    assert "31.0 core-minutes" in out
    assert walltime.core_minutes(walltime.collect(tmp_path / "a")) == 30.0


def test_cpu_minutes_from_times():
    text = "0m0.512s 0m0.100s\n95m30.000s 4m12.600s\n"
    user, system = walltime.cpu_minutes(text)
    assert user == pytest.approx(95.5)
    assert system == pytest.approx(4.21)


def test_cpu_minutes_reads_the_children_line():
    user, system = walltime.cpu_minutes("10m0.000s 2m0.000s\n1m0.000s 0m30.000s\n")
    assert (user, system) == pytest.approx((1.0, 0.5))


@pytest.mark.parametrize("text", ["", "0m1.0s 0m0.1s\n", "0m1.0s 0m0.1s\nabc 0m1.0s\n", "0m1s\n1m2s\n"])
def test_garbled_times_fail(text):
    with pytest.raises(ValueError):
        walltime.cpu_minutes(text)


def test_cpu_line_printed(tmp_path, capsys):
    touch(tmp_path / "a" / "loop" / "tt" / "command.log.cmd", 0)
    touch(tmp_path / "a" / "loop" / "tt" / "command.log", 600)
    times = tmp_path / "times.txt"
    times.write_text("0m1.000s 0m0.000s\n120m0.000s 6m0.000s\n")
    walltime.main([str(tmp_path / "a"), "--cpu-times", str(times)])
    assert "CPU time of the whole run and its children: 126.0 minutes" in capsys.readouterr().out


def test_missing_times_file_fails(tmp_path):
    touch(tmp_path / "a" / "loop" / "tt" / "command.log.cmd", 0)
    touch(tmp_path / "a" / "loop" / "tt" / "command.log", 600)
    with pytest.raises(SystemExit, match="walltime"):
        walltime.main([str(tmp_path / "a"), "--cpu-times", str(tmp_path / "absent.txt")])
