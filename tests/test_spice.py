"""Deck handling and the stop-and-resume session."""

import numpy as np
import pytest

from agaris import measure, spice

RC_DECK = """
vin in 0 pulse(0 1 1 0.1n 0.1n 5n 10n)
r1 in out 1k
c1 out 0 1p
.tran 10p 60n
.control
run
.endc
.end
"""


def test_strip_control_drops_the_block():
    stripped = spice.strip_control(RC_DECK)
    assert ".control" not in stripped and "run\n" not in stripped
    assert ".tran 10p 60n" in stripped and stripped.rstrip().endswith(".end")


def test_strip_control_refuses_two_blocks():
    with pytest.raises(spice.SimulationError, match="2 .control blocks"):
        spice.strip_control(RC_DECK + ".control\nrun\n.endc\n")


def context():
    return spice.Context("tt", "* no models\n.param vdd=1.8\n", "", False)


def test_session_stops_alters_and_resumes(tmp_path):
    with spice.Session(context(), RC_DECK, tmp_path, "rc") as session:
        session.command("set wr_singlescale", "set wr_vecnames", "stop when time > 20n", "run", timeout=60)
        session.command("delete all", "alter @vin[pulse] = [ 0 1 23n 0.1n 0.1n 5n 10n ]", "resume",
                        "wrdata rc.txt v(in) v(out)", timeout=60)
    record = measure.read_wrdata(tmp_path / "rc.txt")
    rises = measure.crossings(record["time"], record["v(in)"], 0.5, "rise")
    assert np.allclose(rises, [23.05e-9, 33.05e-9, 43.05e-9, 53.05e-9], atol=1e-12)
    assert record["time"][-1] == pytest.approx(60e-9)


def test_session_fails_on_an_ngspice_error(tmp_path):
    with spice.Session(context(), RC_DECK, tmp_path, "rc") as session:
        with pytest.raises(spice.SimulationError, match="rc"):
            session.command("run", "wrdata rc.txt v(nosuchnode)", timeout=60)


def test_session_fails_when_ngspice_is_too_slow(tmp_path):
    with spice.Session(context(), RC_DECK.replace("60n", "60u"), tmp_path, "rc") as session:
        with pytest.raises(spice.SimulationError, match="within 0.2 s"):
            session.command("run", timeout=0.2)


def test_own_runs_read_the_kit_settings(tmp_path):
    env = spice.environment(context(), tmp_path)
    init = (tmp_path / ".spiceinit").read_text()
    assert env["SPICE_USERINIT_DIR"] == str(tmp_path.resolve())
    assert "ngbehavior=hsa" in init and "numdgt=10" in init and "num_threads=1" in init


def test_signoff_runs_keep_signoff_settings(tmp_path):
    signoff = spice.Context("tt", "* header\n", "", True)
    assert spice.environment(signoff, tmp_path) is None
    assert not (tmp_path / ".spiceinit").exists()


def test_own_runs_fail_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError, match="nokit"):
        spice.environment(context(), tmp_path)
