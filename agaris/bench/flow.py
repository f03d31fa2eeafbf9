"""Flow bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from agaris import spice
from agaris.logic import run

RESULTS = Path("results") / "sky130hd" / "agaris_ctrl" / "base"
REPORTS = Path("reports") / "sky130hd" / "agaris_ctrl" / "base"
LOGS = Path("logs") / "sky130hd" / "agaris_ctrl" / "base"
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]

# Flops get one time unit of clock-to-output delay and every other cell none, so that the
# clock tree's buffers never race the data in Icarus.
GATE_DEFINES = {"FUNCTIONAL": 1, "UNIT_DELAY": "#1"}

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    return path.read_text()


def last_count(text, tag, pattern, path):
    """The last count on the log's lines that carry tag, each of which must read as pattern."""
    counts = []
    for line in text.splitlines():
        if tag in line:
            match = re.fullmatch(pattern, line.strip())
            if not match:
                raise ReportError(f"{path}: unreadable line {line.strip()!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError(f"{path}: no line with {tag}")
    return counts[-1]


def route_violations(log_path, drc_path):
    """Violations that detailed routing left, from its log, checked against its DRC report."""
    count = last_count(read_report(log_path), "Number of violations",
                       r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_path)
    listed = sum(1 for line in read_report(drc_path).splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise ReportError(f"{drc_path} lists {listed} violations, the route log counts {count}")
    return count


def antenna_violations(path):
    """Nets and pins that break the antenna rule, from the last check in the route log."""
    text = read_report(path)
    nets = last_count(text, "net violations", r"\[INFO ANT-0002\] Found (\d+) net violations\.", path)
    pins = last_count(text, "pin violations", r"\[INFO ANT-0001\] Found (\d+) pin violations\.", path)
    return nets + pins


def worst_slacks(path):
    """Worst setup and hold slack in ns from one corner's report."""
    text = read_report(path)
    slacks = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
        if len(lines) != 1:
            raise ReportError(f"{path}: expected one line 'worst slack {kind}', found {len(lines)}")
        if not re.fullmatch(NUMBER, lines[0]):
            raise ReportError(f"{path}: unreadable worst slack {kind} {lines[0]!r}")
        slacks[kind] = float(lines[0])
    return slacks["max"], slacks["min"]


def total_power_mw(path):
    """Total power in mW from report_power, whose figures are in W."""
    lines = [line for line in read_report(path).splitlines() if line.split()[:1] == ["Total"]]
    if len(lines) != 1:
        raise ReportError(f"{path}: expected one Total line, found {len(lines)}")
    fields = lines[0].split()
    if len(fields) != 6 or not all(re.fullmatch(NUMBER, field) for field in fields[1:5]):
        raise ReportError(f"{path}: unreadable Total line {lines[0]!r}")
    internal, switching, leakage, total = (float(field) for field in fields[1:5])
    if total < 0 or abs(internal + switching + leakage - total) > 0.01 * total + 1e-12:
        raise ReportError(f"{path}: Total {total} W is not the sum of its parts")
    return total * 1e3


def figures_from(work):
    """Every figure of the bench from the flow's work folder."""
    work = Path(work)
    signoff = work / "signoff"
    setup_ss, hold_ss = worst_slacks(signoff / "slow.rpt")
    setup_ff, hold_ff = worst_slacks(signoff / "fast.rpt")
    return {
        "route_violations": route_violations(work / LOGS / "5_2_route.log", work / REPORTS / "5_route_drc.rpt"),
        "antenna_violations": antenna_violations(work / LOGS / "5_2_route.log"),
        "setup_slack_ss_ns": setup_ss,
        "hold_slack_ss_ns": hold_ss,
        "setup_slack_ff_ns": setup_ff,
        "hold_slack_ff_ns": hold_ff,
        "power_mw": total_power_mw(signoff / "typical.rpt"),
    }


def gate_reset(work, out_dir, levels):
    """The reset test of the logic bench on the routed netlist with the kit's cell models."""
    netlist = Path(work) / RESULTS / "6_final.v"
    models = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    sources = [netlist] + [models / name for name in CELL_MODELS]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise ReportError(f"missing {', '.join(missing)}")
    # The simulator's runner exits when the cocotb test itself fails
    try:
        reset = run.run_reset_test(out_dir, sources, GATE_DEFINES, levels)
    except SystemExit as error:
        raise ReportError(f"the gate reset test did not run to its end (exit {error.code}); see {out_dir}") from error
    except RuntimeError as error:
        raise ReportError(f"the gate reset test failed: {error}; see {out_dir}") from error
    if "unknown" not in reset or reset.get("cycles", 0) <= 0:
        raise ReportError("the gate reset test reported no cycles")
    return reset


def main(argv=None):
    parser = argparse.ArgumentParser(description="agaris_ctrl through the OpenROAD flow, and its reset test in gates")
    parser.add_argument("--run", help="run folder for the gate simulation")
    parser.add_argument("--work", help="the flow's work folder (default build/flow)")
    parser.add_argument("--reuse", action="store_true", help="read the reports of the last flow run instead of running it")
    args = parser.parse_args(argv)
    run_dir = Path(args.run or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "runs" / "flow").resolve()
    work = Path(args.work or spice.ROOT / "build" / "flow").resolve()
    start = time.monotonic()

    try:
        # run the flow and its sign-off reports
        if not args.reuse:
            log(f"flow bench: flow/run.sh into {work}")
            environment = dict(os.environ, AGARIS_FLOW_WORK=str(work))
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            result = subprocess.run(["bash", str(spice.ROOT / "flow" / "run.sh")], cwd=spice.ROOT, env=environment,
                                    stdout=sys.stderr, stderr=sys.stderr)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
            log(f"flow bench: flow took {time.monotonic() - start:.0f} s, {cpu:.0f} s of CPU")
            if result.returncode != 0:
                raise ReportError(f"flow/run.sh ended with exit {result.returncode}")

        # read the reports
        figures = figures_from(work)

        # reset test on the routed netlist, inputs at known levels, then unknown as in the RTL
        log("flow bench: reset test on the routed netlist")
        reset = gate_reset(work, run_dir / "gate_reset", "0,1")
        reset_unknown_inputs = gate_reset(work, run_dir / "gate_reset_unknown_inputs", "x")
    except (ReportError, run.RunError, OSError) as error:
        sys.exit(f"flow bench: {error}")

    for name in reset["unknown"]:
        print(f"gate reset test: {name} unknown after reset")
    for name in reset_unknown_inputs["unknown"]:
        print(f"gate reset test with unknown inputs: {name} unknown after reset")
    figures["gate_reset_unknown_outputs"] = len(reset["unknown"])
    figures["gate_reset_unknown_inputs_unknown_outputs"] = len(reset_unknown_inputs["unknown"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    log(f"flow bench: {time.monotonic() - start:.0f} s in all")


if __name__ == "__main__":
    main()
