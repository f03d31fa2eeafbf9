"""Behavioural loop, the bench aid that settled the loop numbers."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from agaris import measure, spice

DECK = spice.ROOT / "benches" / "behavioural" / "loop.sp"
VDD = 1.8


def run(run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "loop.sp"
    deck.write_text(DECK.read_text())

    # run the ideal loop
    print("behavioural: running the ideal loop", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "loop.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"behavioural loop failed, see {run_dir / 'loop.log'}")

    # per-cycle phase error
    data = measure.read_wrdata(run_dir / "behavioural_loop.txt")
    errors, slipped = measure.pfd_phase_errors(data["time"], data["v(ref)"], data["v(fb)"], VDD)
    lock = measure.lock_figures(errors, slipped)
    return {
        "locked": int(lock.locked),
        "static_phase_error_ps": lock.static_phase_error * 1e12,
        "spread_ps": lock.spread * 1e12,
        "initial_error_ps": errors[0] * 1e12,
        "overshoot_ps": max(0.0, -float(min(errors * np.sign(errors[0])))) * 1e12,
        "cycles": len(errors),
    }, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="behavioural loop from a phase step")
    parser.add_argument("--run", default=str(spice.ROOT / "runs" / "behavioural"))
    args = parser.parse_args(argv)
    try:
        figures, _ = run(args.run)
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"behavioural: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
