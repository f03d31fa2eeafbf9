"""Logic testbench runner"""

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = [ROOT / "rtl" / "agaris_ctrl.sv"]
FIGURES = {"cold_start": ("cold_lock_us", "band", "trim", "cal_fail", "final_error_ps"),
           "relock": ("relock_us", "band", "trim")}


class RunError(RuntimeError):
    pass


def build(out_dir, sources=None, defines=None):
    """Compile the RTL for Icarus in the output folder."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sources or RTL, hdl_toplevel="agaris_ctrl", build_dir=Path(out_dir) / "sim_build", always=True,
                 defines=defines or {}, timescale=("1ps", "1ps"), log_file=Path(out_dir) / "build.log")
    return runner


def run_module(module, out_dir, environment, sources=None, defines=None):
    """Run one cocotb module on agaris_ctrl and return what it wrote."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    results = out_dir / f"{module.rsplit('.', 1)[-1]}.json"
    results.unlink(missing_ok=True)
    runner = build(out_dir, sources, defines)
    paths = [path for path in os.environ.get("PYTHONPATH", "").split(os.pathsep) if path] + [str(ROOT)]
    runner.test(test_module=module, hdl_toplevel="agaris_ctrl", build_dir=out_dir / "sim_build",
                test_dir=out_dir, results_xml=str(out_dir / "results.xml"), timescale=("1ps", "1ps"),
                log_file=out_dir / f"{module.rsplit('.', 1)[-1]}.log",
                extra_env={"PYTHONPATH": os.pathsep.join(paths), "AGARIS_LOGIC_RESULTS": str(results),
                           **environment})
    if not results.exists():
        raise RunError(f"the simulation wrote no results; see {out_dir}")
    try:
        return json.loads(results.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"unreadable results in {results}: {error}") from error


def run_cases(names, out_dir, params_path=None):
    """Outcomes of the named cases, in order; a case the run lost is reported as failed."""
    environment = {"AGARIS_LOGIC_CASES": ",".join(names)}
    if params_path is not None:
        environment["AGARIS_LOGIC_PARAMS"] = str(Path(params_path).resolve())
    outcomes = run_module("agaris.logic.testbench", out_dir, environment)
    done = {outcome["name"] for outcome in outcomes}
    for name in names:
        if name not in done:
            outcomes.append({"name": name, "failures": ["not run to its end"], "misses": [], "figures": {}})
    return outcomes


def cases_available():
    """Names of the bench's cases, read without importing the simulator side."""
    from . import cases

    return cases.registry()


def run_reset_test(out_dir, sources=None, defines=None, levels="x"):
    return run_module("agaris.logic.reset_check", out_dir, {"AGARIS_RESET_LEVELS": levels}, sources, defines)


def simulate(params_path, case, out_dir):
    """Figures of a cold start or a relock around the Loop built from params_path."""
    if case not in FIGURES:
        raise RunError(f"case must be cold_start or relock, not {case!r}")
    if not Path(params_path).is_file():
        raise RunError(f"no parameter file {params_path}")
    from model.params import Params

    Params.from_json(params_path)
    outcome = run_cases([case], out_dir, params_path)[0]
    for miss in outcome.get("misses", []):
        print(f"{case}: {miss}", file=sys.stderr)
    if outcome["failures"]:
        raise RunError(f"{case} failed: " + "; ".join(outcome["failures"]))
    missing = [name for name in FIGURES[case] if name not in outcome["figures"]]
    if missing:
        raise RunError(f"{case} gave no {', '.join(missing)}")
    return {name: outcome["figures"][name] for name in FIGURES[case]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run agaris_ctrl in Icarus around the loop model.")
    parser.add_argument("--params", required=True, help="Params JSON of one corner")
    parser.add_argument("--case", required=True, choices=sorted(FIGURES))
    parser.add_argument("--out", required=True, help="output folder")
    arguments = parser.parse_args(argv)
    print(f"running {arguments.case} from {arguments.params}", flush=True)
    try:
        figures = simulate(arguments.params, arguments.case, arguments.out)
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
