"""Logic bench"""

import argparse
import os
import sys
import time
from pathlib import Path

from agaris import spice
from agaris.logic import run


def log(text):
    print(text, file=sys.stderr, flush=True)


def summarise(outcomes, reset):
    """Figures of the bench from the case outcomes and the reset test."""
    failures = sum(len(outcome["failures"]) + len(outcome.get("misses", [])) for outcome in outcomes)
    cal_fail = sum(1 for outcome in outcomes if outcome["name"].startswith("cal_fail")
                   and not outcome["failures"] and outcome["figures"].get("cal_fail") == 1)
    locks = [outcome["figures"]["cold_lock_us"] for outcome in outcomes
             if outcome["name"].startswith("cold_start") and "cold_lock_us" in outcome["figures"]]
    relocks = [outcome["figures"]["relock_us"] for outcome in outcomes if "relock_us" in outcome["figures"]]
    if "unknown" not in reset or "cycles" not in reset or reset["cycles"] <= 0:
        raise run.RunError("the reset test reported no cycles")
    figures = {"failures": failures, "cal_fail_detected": cal_fail,
               "reset_unknown_outputs": len(reset["unknown"]), "cases_run": len(outcomes)}
    if locks:
        figures["cold_lock_us_mean"] = sum(locks) / len(locks)
    if relocks:
        figures["relock_us_max"] = max(relocks)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="agaris_ctrl around the loop model, and its reset test")
    parser.add_argument("--run", help="run folder")
    parser.add_argument("--cases", help="comma-separated case names (default: all)")
    args = parser.parse_args(argv)
    run_dir = Path(args.run or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "runs" / "logic").resolve()

    # cases around the model, then the reset test
    try:
        known = run.cases_available()
        names = list(known) if not args.cases else args.cases.split(",")
        unknown = [name for name in names if name not in known]
        if unknown:
            raise run.RunError(f"no case named {', '.join(unknown)}")
        start = time.monotonic()
        log(f"logic bench: {len(names)} cases in {run_dir}")
        outcomes = run.run_cases(names, run_dir / "cases")
        log(f"logic bench: cases took {time.monotonic() - start:.0f} s; reset test")
        reset = run.run_reset_test(run_dir / "reset")
        figures = summarise(outcomes, reset)
    except Exception as error:
        sys.exit(f"logic bench: {error}")

    # every case by name, misses listed
    for outcome in outcomes:
        wrong = outcome["failures"] + outcome.get("misses", [])
        verdict = "FAIL: " + "; ".join(wrong) if wrong else "pass"
        print(f"case {outcome['name']}: {verdict}")
    for name in reset["unknown"]:
        print(f"reset test: {name} unknown after reset")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    log(f"logic bench: {time.monotonic() - start:.0f} s in all")


if __name__ == "__main__":
    main()
