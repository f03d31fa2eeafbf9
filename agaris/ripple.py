"""Supply ripple on the whole transistor loop."""

import argparse
import csv
import json
import math
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from agaris import corners, measure, spice
from agaris.bench import loop
from agaris.presets import FREF, choose_presets, search_bands

RIPPLE = 18e-3
RIPPLE_FREQUENCY = 1e6
RESULTS = spice.ROOT / "doc" / "results" / "ripple.csv"
FIELDS = ["run", "rail", "corner", "ripple_mv", "pp_ps", "sine_pp_ps", "window", "edges", "cpu_s", "commit"]

# The ripple starts at lock with zero phase, so it brings no step. The loop's transient
# from its onset has died away (a few 50 ns closed-loop time constants) before the window.
SETTLE = 0.5e-6
WINDOW_PERIODS = 2
MARGIN = 3e-9

# the session's longest wait for one transient piece
PIECE_LIMIT = 7200

RECORD = "v(clk_p) v(clk_n) v(vdd)"


def log(message):
    print(f"ripple: {message}", file=sys.stderr, flush=True)


def grid_deviation(edges, period):
    """Each edge's offset from an ideal grid of the given period whose phase fits the edges.

    Every edge takes the grid slot nearest to it, counted from the first. A missing or
    doubled edge leaves a slot empty or taken twice, and fails.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 3 or not np.all(np.isfinite(edges)):
        raise measure.MeasureError(f"need at least 3 finite edge times, got {edges!r}")
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise measure.MeasureError(f"period must be a positive number, got {period!r}")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("edge times do not increase")

    # number the slots, then fit the grid's phase by least squares
    slots = np.round((edges - edges[0]) / period)
    if np.any(np.diff(slots) != 1):
        gaps = np.flatnonzero(np.diff(slots) != 1)
        raise measure.MeasureError(f"edges skip or repeat a grid slot after edge {int(gaps[0])} "
                                   f"({edges[gaps[0]] * 1e9:.3f} ns)")
    offsets = edges - slots * period
    return offsets - offsets.mean()


def peak_to_peak(edges, period, start, stop):
    """Peak-to-peak deviation from the fitted grid of the edges between start and stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    expected = (stop - start) / period
    if len(inside) < 0.9 * expected:
        raise measure.MeasureError(f"{len(inside)} edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, "
                                   f"expected about {expected:.0f}")
    deviation = grid_deviation(inside, period)
    return float(deviation.max() - deviation.min()), len(inside)


def sine_part(edges, period, frequency=RIPPLE_FREQUENCY):
    """Peak to peak of the sine at frequency fitted to the edges' deviation from the grid."""
    edges = np.asarray(edges, dtype=float)
    deviation = grid_deviation(edges, period)
    phase = 2 * math.pi * frequency * edges
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(edges)])
    fit, *_ = np.linalg.lstsq(basis, deviation, rcond=None)
    return 2 * float(math.hypot(fit[0], fit[1]))


def ripple_amplitude(data, start, stop):
    """Half the peak-to-peak of v(vdd) between start and stop."""
    keep = (data["time"] >= start) & (data["time"] <= stop)
    if not keep.any():
        raise measure.MeasureError(f"no vdd samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(np.ptp(data["v(vdd)"][keep])) / 2


def output_edges(data):
    """Rising crossings of clk_p - clk_n."""
    return measure.crossings(data["time"], data["v(clk_p)"] - data["v(clk_n)"], 0.0, "rise")


def ripple_command(vdd, ripple, start):
    return f"alter @vdd[sin] = [ {vdd:.9g} {ripple:.9g} {RIPPLE_FREQUENCY:.9g} {start:.9g} 0 0 ]"


def lock_and_ripple(context, presets, run_dir, ripple, phase_error=2e-9, cycles=loop.SETTLE_CYCLES):
    """Lock as the loop bench does, then put the ripple on vdd and record the output."""
    vdd = context.vdd
    period = 1 / FREF
    ndiv = presets["ndiv"]
    window = WINDOW_PERIODS / RIPPLE_FREQUENCY
    tstop = loop.PROBE_STOP + 3 * period + cycles * period + SETTLE + window + MARGIN
    values = dict(loop.deck_values(presets, tstop), ripple=0.0, ripple_frequency=RIPPLE_FREQUENCY,
                  ripple_start=0.0)
    title, body = spice.deck_with_params(loop.DECK, values)
    with spice.Session(context, body, run_dir, "ripple", title) as session:
        session.command("set wr_singlescale", "set wr_vecnames", timeout=60)

        # find the feedback edges with the detector held
        session.command(f"stop when time > {loop.PROBE_STOP:.6g}", "run",
                        f"wrdata probe.txt {loop.PROBE_RECORD}", timeout=PIECE_LIMIT)
        probe = measure.read_wrdata(run_dir / "probe.txt")
        fb_edges = loop.edges(probe, "v(fb)", vdd, after=loop.PROBE_SETTLE)
        if len(fb_edges) < 1:
            raise measure.MeasureError(f"probe shows no feedback edge after {loop.PROBE_SETTLE * 1e9:.0f} ns")
        fb_period = ndiv / loop.ring_frequency(probe, loop.PROBE_SETTLE)

        # place the reference ahead of a feedback edge and release the hold
        now = float(probe["time"][-1])
        fb_edge = loop.next_edge(fb_edges, fb_period, now + period / 2 + phase_error + 1e-9)
        target_edge = fb_edge - phase_error
        hold_release = target_edge - period / 2
        end = target_edge + cycles * period
        session.command("delete all", *loop.release_commands(vdd, target_edge - loop.REF_BUFFER_DELAY,
                                                             hold_release), timeout=60)

        # settle until the lock rule has held a few cycles
        stop = target_edge + min(loop.FIRST_CHECK, cycles) * period
        held = 0
        while True:
            session.command("delete all", f"stop when time > {stop:.6g}", "resume",
                            "wrdata phase.txt v(ref) v(fb)", timeout=PIECE_LIMIT)
            counted, locked = loop.locked_after(measure.read_wrdata(run_dir / "phase.txt"), vdd,
                                                hold_release - 1e-9)
            held = held + 1 if locked else 0
            if held > loop.HOLD_CYCLES or stop >= end:
                break
            stop = min(stop + period, end)
        if not locked:
            raise measure.MeasureError(f"no lock after {counted} reference cycles")
        log(f"{run_dir.name}: locked after {counted} cycles, at {stop * 1e9:.1f} ns")

        # ripple from lock, then the window after its onset has settled
        onset = stop
        start = onset + SETTLE
        session.command("delete all", ripple_command(vdd, ripple, onset),
                        f"stop when time > {start + window + MARGIN:.6g}", "resume",
                        f"wrdata ripple.txt {RECORD}", timeout=PIECE_LIMIT)
    return measure_run(run_dir, ripple, 1 / presets["frequency"])


ONSET = re.compile(r"alter @vdd\[sin\] = \[\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


def measure_run(run_dir, ripple, period):
    """The output's peak-to-peak deviation in a finished run's window, from its record and the
    ripple's onset in its log."""
    run_dir = Path(run_dir)
    try:
        found = ONSET.findall((run_dir / "ripple.log").read_text())
    except OSError as error:
        raise measure.MeasureError(f"cannot read the run's log: {error}") from None
    if len(found) != 1:
        raise measure.MeasureError(f"{run_dir / 'ripple.log'} sets the ripple {len(found)} times, expected once")
    onset = float(found[0][3])
    start, stop = onset + SETTLE, onset + SETTLE + WINDOW_PERIODS / RIPPLE_FREQUENCY
    data = measure.read_wrdata(run_dir / "ripple.txt")
    if data["time"][-1] < stop:
        raise measure.MeasureError(f"the record ends at {data['time'][-1] * 1e9:.1f} ns, before the window's "
                                   f"end at {stop * 1e9:.1f} ns")
    applied = ripple_amplitude(data, onset, stop)
    if abs(applied - ripple) > 0.05 * ripple + 1e-4:
        raise measure.MeasureError(f"vdd carried {applied * 1e3:.2f} mV of ripple, not {ripple * 1e3:.2f} mV")
    edges = output_edges(data)
    pp, count = peak_to_peak(edges, period, start, stop)
    sine = sine_part(edges[(edges >= start) & (edges <= stop)], period)
    return {"pp_ps": pp * 1e12, "sine_pp_ps": sine * 1e12, "edges": count, "window": (start, stop), "locked_at": onset}


def rail():
    """Whether the ring and the divider chain sit on the regulator in the top."""
    return "ring_reg" if "ring_reg" in (spice.ROOT / "circuits" / "pll.sp").read_text() else "vdd"


def commit():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=spice.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"


def record(path, rows):
    """Write rows into the results file, replacing those of the same run, rail and corner."""
    path = Path(path)
    kept = []
    if path.exists():
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != FIELDS:
                raise measure.MeasureError(f"{path} has columns {reader.fieldnames}, expected {FIELDS}")
            keys = {(row["run"], row["rail"], row["corner"]): row for row in rows}
            kept = []
            for row in reader:
                key = (row["run"], row["rail"], row["corner"])
                if key not in keys:
                    kept.append(row)
                elif not keys[key]["cpu_s"]:
                    keys[key]["cpu_s"] = row["cpu_s"]
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(kept + list(rows))


def presets_at(context, run_dir, ndiv, given):
    target = ndiv * FREF
    if given:
        band, vi, trim = given
        return {"band": band, "vi": vi, "vmid": 0.9, "ndiv": ndiv, "trim": trim, "frequency": target}
    log(f"measuring the ring at {context.corner}")
    sweep = search_bands(context, run_dir / "vco", target)
    band, margin, offset, kv = choose_presets(sweep, target)
    return {"band": band, "vi": sweep.vmid + offset, "vmid": sweep.vmid, "ndiv": ndiv,
            "trim": loop.trim_code(kv, sweep.vmid, ndiv), "frequency": target}


def run(corner, ripple, out, run_dir, given=None, ndiv=16, cases=("ripple", "control"), remeasure=False):
    context = spice.Context.for_corner(corner, extracted=True)
    run_dir = Path(run_dir)
    # A run measured again keeps the commit and rail that it was started on
    run_dir.mkdir(parents=True, exist_ok=True)
    started_on = run_dir / "run.json"
    if remeasure:
        try:
            label, supply = (json.loads(started_on.read_text())[key] for key in ("commit", "rail"))
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise measure.MeasureError(f"cannot read the commit and rail of {started_on}: {error!r}") from None
    else:
        label, supply = commit(), rail()
        started_on.write_text(json.dumps({"commit": label, "rail": supply}) + "\n")
    amplitudes = {name: (ripple if name == "ripple" else 0.0) for name in cases}
    results, errors = {}, {}
    started = time.time()

    def one(name):
        try:
            if remeasure:
                results[name] = measure_run(run_dir / name, amplitudes[name], 1 / (ndiv * FREF))
            else:
                results[name] = lock_and_ripple(context, presets, run_dir / name, amplitudes[name])
        except (spice.SimulationError, measure.MeasureError) as error:
            errors[name] = error

    # each case in its own ngspice, side by side
    if remeasure:
        log(f"measuring the runs in {run_dir} again")
    else:
        presets = presets_at(context, run_dir, ndiv, given)
        log(f"band {presets['band']}, vi {presets['vi']:.4f} V, trim {presets['trim']}, N = {ndiv}")
    threads = [threading.Thread(target=one, args=(name,)) for name in cases]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (usage.ru_utime + usage.ru_stime) / len(cases)
    log(f"took {time.time() - started:.0f} s, {cpu:.0f} s of CPU a case on average")

    # record every case that ran, then fail on any that did not
    rows = []
    for name in cases:
        if name not in results:
            continue
        figures = results[name]
        start, stop = figures["window"]
        rows.append({"run": name, "rail": supply, "corner": corner, "ripple_mv": f"{amplitudes[name] * 1e3:g}",
                     "pp_ps": f"{figures['pp_ps']:.4g}",
                     "sine_pp_ps": f"{figures['sine_pp_ps']:.4g}", "window": f"{start * 1e6:.4f} to {stop * 1e6:.4f} us",
                     "edges": figures["edges"], "cpu_s": "" if remeasure else f"{cpu:.0f}", "commit": label})
        print(f"{name}: {figures['pp_ps']:.4g} ps peak to peak over {figures['edges']} edges, "
              f"{figures['sine_pp_ps']:.4g} ps of it at {RIPPLE_FREQUENCY / 1e6:g} MHz, "
              f"{start * 1e6:.3f} to {stop * 1e6:.3f} us")
    if rows:
        record(out, rows)
    if errors:
        raise measure.MeasureError("; ".join(f"{name}: {error}" for name, error in errors.items()))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="the whole transistor loop with a sine on vdd, and its control")
    parser.add_argument("--corner", default="tt", help="corner (default tt)")
    parser.add_argument("--ripple", type=float, default=RIPPLE, help="sine amplitude on vdd in V")
    parser.add_argument("--out", type=Path, default=RESULTS, help="results file")
    parser.add_argument("--run", type=Path, help="run folder")
    parser.add_argument("--presets", nargs=3, type=float, metavar=("BAND", "VI", "TRIM"),
                        help="skip the ring measurement and start from these codes and vi")
    parser.add_argument("--case", choices=("ripple", "control"), action="append",
                        help="run only this case (default both)")
    parser.add_argument("--remeasure", action="store_true", help="measure the finished runs in the run folder again")
    args = parser.parse_args(argv)
    if not (math.isfinite(args.ripple) and 0 < args.ripple < 0.2):
        parser.error(f"--ripple must be above 0 and below 0.2 V, got {args.ripple}")
    given = loop.given_presets(parser, args.presets)
    run_dir = args.run or spice.ROOT / "runs" / f"ripple_{args.corner}_{rail()}"
    try:
        run(args.corner, args.ripple, args.out, run_dir, given, cases=tuple(args.case or ("ripple", "control")),
            remeasure=args.remeasure)
    except (spice.SimulationError, measure.MeasureError, corners.CornerError) as error:
        sys.exit(f"ripple: {error}")


if __name__ == "__main__":
    main()
