"""Output buffer duty bench."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from agaris import corners, measure, spice

DECK = spice.ROOT / "benches" / "buffer.sp"
BANDS = 16
MIN_CYCLES = 8
SKIP_EDGES = 2
MIN_NBIAS = 0.3

NUMBER = r"[-+0-9.eE]+"
BAND = re.compile(rf"^band\s+({NUMBER})\s+({NUMBER})\s*$", re.M)


def log(message):
    print(f"buffer: {message}", file=sys.stderr, flush=True)


def band_table(output):
    """Ring frequency of each band the search measured, in search order."""
    table = []
    for match in BAND.finditer(output):
        try:
            band, frequency = int(float(match.group(1))), float(match.group(2))
        except ValueError:
            raise measure.MeasureError(f"unreadable band line {match.group(0)!r}") from None
        if not 0 <= band < BANDS or not np.isfinite(frequency) or frequency <= 0:
            raise measure.MeasureError(f"band line out of range: {match.group(0)!r}")
        table.append((band, frequency))
    if not table:
        raise measure.MeasureError("the run measured no band")
    return table


def waveform_figures(data):
    """Duty, swing and frequency of clk_p - clk_n."""
    for name in ("time", "v(clk_p)", "v(clk_n)"):
        if name not in data:
            raise measure.MeasureError(f"no {name} column in the buffer record")
    time_axis, positive, negative = data["time"], data["v(clk_p)"], data["v(clk_n)"]
    duty = measure.duty_cycle(time_axis, positive, negative, skip=SKIP_EDGES, min_cycles=MIN_CYCLES)
    frequency = measure.frequency(time_axis, positive - negative, 0.0, skip=SKIP_EDGES)
    swing = float(np.max(positive) - np.min(positive))
    return duty, swing, frequency


def run(corner=None, seed=None, run_dir=None, extracted=False):
    started = time.time()
    context = spice.Context.from_environment(corner, seed, extracted)
    run_dir = Path(run_dir or os.environ.get("SIGNOFF_DIR")
                   or spice.ROOT / "runs" / f"buffer_{context.corner}{spice.view_suffix(extracted)}")
    run_dir.mkdir(parents=True, exist_ok=True)
    log(f"corner {context.corner}, vdd {context.vdd:g} V, {context.temp:g} C, run folder {run_dir}")

    # Choose the band, tune and run the buffer in one session
    record = run_dir / "buffer.txt"
    record.unlink(missing_ok=True)
    lines = DECK.read_text().splitlines()
    output = spice.run(context, "\n".join(lines[1:]) + "\n", run_dir, "buffer", title=lines[0])
    if "search done" not in output:
        raise spice.SimulationError("buffer: the run did not finish")
    found = spice.figures(output)
    try:
        nbias, band, tune, supply = found["nbias_v"], found["chosen_band"], found["tune_v"], found["buffer_supply_a"]
    except KeyError as error:
        raise spice.SimulationError(f"buffer: no value for {error}") from None
    if nbias < MIN_NBIAS:
        raise spice.SimulationError(f"nbias is {nbias:.3f} V, the bias did not start")
    for measured, frequency in band_table(output):
        log(f"band {measured}: {frequency / 1e9:.4f} GHz")
    log(f"band {band:g}, vi - vp {1e3 * tune:+.0f} mV")

    # Measure duty and swing
    duty, swing, frequency = waveform_figures(measure.read_wrdata(record))
    log(f"clock {frequency / 1e9:.4f} GHz, duty {duty:.3f} %, {time.time() - started:.1f} s")
    return {"duty_pct": duty, "swing_mv": 1e3 * swing, "frequency_ghz": frequency / 1e9,
            "supply_ma": -1e3 * supply, "wall_seconds": time.time() - started}


def main(argv=None):
    parser = argparse.ArgumentParser(description="output buffer duty and swing")
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--seed", type=int, help="turn mismatch on with this seed")
    parser.add_argument("--run", help="run folder")
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the ring's extracted view from build/pex (make gds), outside signoff")
    args = parser.parse_args(argv)
    try:
        figures = run(args.corner, args.seed, args.run, args.extracted)
    except (spice.SimulationError, measure.MeasureError, corners.CornerError) as error:
        sys.exit(f"buffer: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
