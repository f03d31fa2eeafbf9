"""Flow bench report parsing"""

import shutil
from pathlib import Path

import pytest

from agaris.bench import flow
from agaris.logic import run

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "agaris_ctrl.sv"
CASES = ROOT / "tests" / "cases" / "flow"


def work_folder(root):
    """A flow work folder laid out as the flow leaves it, from the known reports."""
    logs = root / flow.LOGS
    reports = root / flow.REPORTS
    signoff = root / "signoff"
    for folder in (logs, reports, signoff):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    for corner in ("slow", "fast", "typical"):
        shutil.copy(CASES / f"{corner}.rpt", signoff / f"{corner}.rpt")
    return root


def test_figures_of_known_reports(tmp_path):
    figures = flow.figures_from(work_folder(tmp_path))
    print("flow figures:", figures)
    assert figures["route_violations"] == 2
    assert figures["antenna_violations"] == 3
    assert figures["setup_slack_ss_ns"] == -0.1234
    assert figures["hold_slack_ss_ns"] == 0.3184
    assert figures["setup_slack_ff_ns"] == 1.5823
    assert figures["hold_slack_ff_ns"] == 0.1115
    assert figures["power_mw"] == pytest.approx(2.283055)


def test_last_route_count_wins_in_either_order(tmp_path):
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    for counts, last in (([5, 0], 0), ([0, 5], 5)):
        if last:
            drc.write_text("violation type: Short\n" * last)
        log = tmp_path / "route.log"
        log.write_text("".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts))
        assert flow.route_violations(log, drc) == last


def test_route_count_must_match_drc_report(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    drc = tmp_path / "drc.rpt"
    drc.write_text("violation type: Short\n")
    with pytest.raises(flow.ReportError, match="lists 1"):
        flow.route_violations(log, drc)


def test_negative_slack_stays_negative(tmp_path):
    report = tmp_path / "slow.rpt"
    report.write_text("worst slack max -2.5\nworst slack min -0.05\n")
    assert flow.worst_slacks(report) == (-2.5, -0.05)


def test_setup_and_hold_not_swapped(tmp_path):
    report = tmp_path / "fast.rpt"
    report.write_text("worst slack min 0.2\nworst slack max 3.0\n")
    assert flow.worst_slacks(report) == (3.0, 0.2)


@pytest.mark.parametrize("name", ["slow.rpt", "fast.rpt", "typical.rpt"])
def test_missing_report_fails(tmp_path, name):
    work = work_folder(tmp_path)
    (work / "signoff" / name).unlink()
    with pytest.raises(flow.ReportError, match="no report"):
        flow.figures_from(work)


@pytest.mark.parametrize("path", [flow.LOGS / "5_2_route.log", flow.REPORTS / "5_route_drc.rpt"])
def test_missing_route_report_fails(tmp_path, path):
    work = work_folder(tmp_path)
    (work / path).unlink()
    with pytest.raises(flow.ReportError, match="no report"):
        flow.figures_from(work)


@pytest.mark.parametrize("text", [
    "worst slack max abc\nworst slack min 0.1\n",
    "worst slack max 0.3\n",
    "worst slack max 0.3\nworst slack max 0.4\nworst slack min 0.1\n",
    "",
])
def test_garbled_slack_fails(tmp_path, text):
    report = tmp_path / "slow.rpt"
    report.write_text(text)
    with pytest.raises(flow.ReportError):
        flow.worst_slacks(report)


@pytest.mark.parametrize("line", [
    "[INFO DRT-0199]   Number of violations = many.",
    "[INFO DRT-0199]   Number of violations = -1.",
    "[INFO DRT-0199]   Number of violations =",
])
def test_garbled_route_line_fails(tmp_path, line):
    log = tmp_path / "route.log"
    log.write_text(f"[INFO DRT-0199]   Number of violations = 0.\n{line}\n")
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    with pytest.raises(flow.ReportError, match="unreadable"):
        flow.route_violations(log, drc)


def test_antenna_counts_need_both_kinds(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(flow.ReportError, match="pin violations"):
        flow.antenna_violations(log)
    log.write_text("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found some pin violations.\n")
    with pytest.raises(flow.ReportError, match="unreadable"):
        flow.antenna_violations(log)


def test_power_in_milliwatts(tmp_path):
    report = tmp_path / "typical.rpt"
    report.write_text("Total  1.0e-04 2.0e-04 0.0e+00 3.0e-04 100.0%\n")
    assert flow.total_power_mw(report) == pytest.approx(0.3)


@pytest.mark.parametrize("line", [
    "Total  1.0e-04 2.0e-04 0.0e+00 9.0e-04 100.0%",
    "Total  1.0e-04 2.0e-04 0.0e+00 nan 100.0%",
    "Total  1.0e-04 2.0e-04",
])
def test_garbled_power_fails(tmp_path, line):
    report = tmp_path / "typical.rpt"
    report.write_text(line + "\n")
    with pytest.raises(flow.ReportError):
        flow.total_power_mw(report)


def test_gate_reset_needs_the_netlist(tmp_path):
    with pytest.raises(flow.ReportError, match="6_final.v"):
        flow.gate_reset(tmp_path, tmp_path / "run", "0,1")


# reset test at known input levels, as the routed netlist runs it
def test_known_levels_pass_the_rtl(tmp_path):
    report = run.run_reset_test(tmp_path, levels="0,1")
    print("reset at known levels:", report["runs"])
    assert report["cycles"] == 2800
    assert [(entry["inputs"], entry["fb_running"]) for entry in report["runs"]] == [
        ("0", False), ("0", True), ("1", False), ("1", True)]
    assert report["unknown"] == []


def test_known_levels_catch_a_register_without_reset(tmp_path):
    source = RTL.read_text()
    assert "            trim_reg <= '0;\n" in source
    broken = tmp_path / "agaris_ctrl.sv"
    broken.write_text(source.replace("            trim_reg <= '0;\n", "", 1))
    report = run.run_reset_test(tmp_path / "run", sources=[broken], levels="0,1")
    assert "trim" in report["unknown"]


def test_bad_levels_fail(tmp_path):
    with pytest.raises((run.RunError, SystemExit)):
        run.run_reset_test(tmp_path, levels="0,z")


def test_gate_reset_fails_on_a_garbled_netlist(tmp_path):
    netlist = tmp_path / flow.RESULTS / "6_final.v"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("module agaris_ctrl (ref_clk;\n")
    with pytest.raises(flow.ReportError, match="gate reset test failed"):
        flow.gate_reset(tmp_path, tmp_path / "run", "0,1")
