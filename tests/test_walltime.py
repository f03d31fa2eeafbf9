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
