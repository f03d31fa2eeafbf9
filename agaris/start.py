"""Ring start-up from a cold supply."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agaris import measure, spice

DECK = spice.ROOT / "benches" / "start.sp"
MIN_CYCLES = 20
MIN_SWING = 0.05


@dataclass
class Start:
    band: int
    times: np.ndarray
    frequency: np.ndarray
    vmid: float
    nbias_vco: float


def deck_body(band, tstop=None):
    """benches/start.sp with its band, and its stop time when given."""
    if not isinstance(band, int) or isinstance(band, bool) or not 0 <= band <= 15:
        raise spice.SimulationError(f"band must be an integer 0 to 15, got {band!r}")
    values = {"band": band}
    if tstop is not None:
        values["tstop"] = tstop
    return spice.deck_with_params(DECK, values)


def cycles(time, ring, after, swing=MIN_SWING):
    """Times of the ring's rising zero crossings after `after`, and each cycle's frequency.

    A crossing counts once the ring has been below -swing since the last one and rises
    above +swing before the next, so the bias's start-up wiggles are not taken as cycles.
    """
    rises = measure.crossings(time, ring, 0.0, "rise")
    below = measure.crossings(time, ring, -swing, "fall")
    above = measure.crossings(time, ring, swing, "rise")
    rises = rises[rises > after]
    edges = []
    last = after
    for index, edge in enumerate(rises):
        following = rises[index + 1] if index + 1 < rises.size else np.inf
        armed = np.any((below > last) & (below < edge))
        lifted = np.any((above > edge) & (above < following))
        if armed and lifted:
            edges.append(edge)
            last = edge
    edges = np.array(edges)
    if edges.size < MIN_CYCLES + 1:
        raise measure.MeasureError(f"the ring made {max(edges.size - 1, 0)} cycles after en, "
                                   f"need at least {MIN_CYCLES}")
    return edges[1:], 1.0 / np.diff(edges)


def run(context, run_dir, band=8, tstop=None):
    """Start bias, vmid and the ring at one band from a supply ramp."""
    run_dir = Path(run_dir)
    title, body = deck_body(band, tstop)
    spice.run(context, body, run_dir, "start", title, timeout=1800)
    data = measure.read_wrdata(run_dir / "start.txt")
    vdd = context.vdd

    # check that the bias and vmid came up
    en_edges = measure.crossings(data["time"], data["v(en)"], vdd / 2, "rise")
    if en_edges.size < 1:
        raise measure.MeasureError("en never rose in the start run")
    nbias_vco = float(data["v(nbias_vco)"][-1])
    vmid = float(data["v(vmid)"][-1])
    if nbias_vco < 0.2 or not 0.5 * vdd - 0.3 < vmid < 0.5 * vdd + 0.3:
        raise measure.MeasureError(f"bias did not start: nbias_vco {nbias_vco:.3f} V, vmid {vmid:.3f} V")

    # cycle-by-cycle frequency of the ring
    times, frequency = cycles(data["time"], data["ring"], en_edges[0])
    return Start(band, times, frequency, vmid, nbias_vco)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="ring start-up from a cold supply")
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--run", help="run folder")
    args = parser.parse_args(argv)
    context = spice.Context.from_environment(args.corner)
    run_dir = Path(args.run or spice.ROOT / "runs" / f"start_{context.corner}")
    try:
        start = run(context, run_dir, args.band)
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"start: {error}")
    print(f"first_cycle_us = {start.times[0] * 1e6:.6g}")
    print(f"final_frequency_ghz = {np.mean(start.frequency[-20:]) / 1e9:.6g}")
    print(f"cycles = {start.frequency.size}")
    print(f"vmid_v = {start.vmid:.6g}")


if __name__ == "__main__":
    main()
