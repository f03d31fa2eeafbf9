"""Duty monitor trip points and decisions."""

import argparse
import os
import sys
import time
from pathlib import Path

from agaris import corners, measure, spice
from agaris.bench.buffer import bias_lines, has_cell

PERIOD = 1e-9
REF_PERIOD = 16e-9
REF_DELAY = 2e-9
SAMPLE_DELAY = 3e-9
EDGE = 50e-12
SOURCE_RESISTANCE = 265
CLOCK_LOAD = 150e-15
SWEEP = (10, 30, 44, 47, 50, 53, 56, 70, 90)
LOW_FREE = (44, 47)
HIGH_FREE = (53, 56)
RESOLUTION = 0.1
MAJORITY_DUTIES = (44, 47, 53, 56)
MAJORITY_CLOCKS = 16

THRESHOLD_SPREAD = 50e-6


def log(message):
    print(f"monitor: {message}", file=sys.stderr, flush=True)


def clock_pwl(duty_pct, stop, low, high):
    """Points of a trapezoidal clock whose width at half swing is duty_pct of the period."""
    width = duty_pct / 100 * PERIOD
    points = []
    cycles = int(stop / PERIOD) + 1
    for cycle in range(cycles):
        start = cycle * PERIOD
        points += [(start, low), (start + EDGE, high), (start + width, high), (start + width + EDGE, low)]
    return points


def pwl_source(name, node, points):
    pairs = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"{name} {node} 0 pwl({pairs})"


def reference_pwl(clocks, vdd):
    points = [(0.0, 0.0)]
    for clock in range(clocks):
        rise = REF_DELAY + clock * REF_PERIOD
        points += [(rise, 0.0), (rise + 100e-12, vdd),
                   (rise + REF_PERIOD / 2, vdd), (rise + REF_PERIOD / 2 + 100e-12, 0.0)]
    return points


def swing_deck(context):
    """Operating point of the buffer with one side on, and of the monitor's replica."""
    lines = ["vdd vdd 0 {vdd}", "vdrive vdrive 0 {vdd}", *bias_lines(context),
             "vref ref 0 0",
             "xmonitor clk_p clk_n ref hi lo nbias vdd 0 duty_monitor"]
    if has_cell(context, "outbuf"):
        lines += ["vck_p ck_p 0 {vdd}", "vck_n ck_n 0 {vdd-0.5}",
                  "xbuffer ck_p ck_n clk_p clk_n nbias vdd 0 outbuf"]
    else:
        lines += ["vclk_p clk_p 0 {vdd}", "vclk_n clk_n 0 {vdd}"]
    lines += [".control", "set num_threads=1", "op",
              "let swing = v(clk_p) - v(clk_n)",
              "let replica = v(vdd) - v(xmonitor.replica)",
              "echo \"swing_v = $&swing\"",
              "echo \"replica_v = $&replica\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decision_deck(context, duty_pct, clocks, swing):
    vdd = context.vdd
    low, high = vdd - swing, vdd
    stop = REF_DELAY + (clocks - 1) * REF_PERIOD + SAMPLE_DELAY + 0.5e-9
    points = clock_pwl(duty_pct, stop, low, high)
    complement = [(t, low + high - v) for t, v in points]
    settled_p = low + swing * duty_pct / 100
    settled_n = high - swing * duty_pct / 100

    lines = ["vdd vdd 0 {vdd}", "vdrive vdrive 0 {vdd}",
             *bias_lines(context), ""]

    # Drive a differential clock behind the buffer's output resistance
    lines += [pwl_source("vsource_p", "source_p", points),
              pwl_source("vsource_n", "source_n", complement),
              f"rsource_p source_p clk_p {SOURCE_RESISTANCE}",
              f"rsource_n source_n clk_n {SOURCE_RESISTANCE}",
              f"cload_p clk_p 0 {CLOCK_LOAD:g}", f"cload_n clk_n 0 {CLOCK_LOAD:g}", ""]

    # Buffer the reference with a kit cell
    lines += [pwl_source("vref_in", "ref_in", reference_pwl(clocks, vdd)),
              "xref_buffer ref_in 0 0 vdrive vdrive ref sky130_fd_sc_hd__clkbuf_4", ""]

    # Preset the monitor's filter to its settled level
    lines += ["xmonitor clk_p clk_n ref hi lo nbias vdd 0 duty_monitor",
              "chi hi 0 20f", "clo lo 0 20f",
              f".ic v(xmonitor.avg_p)={settled_p:.6f} v(xmonitor.avg_n)={settled_n:.6f}", ""]

    lines += [".options method=trap", f".tran 5p {stop:.6e} 0 20p", "",
              ".control", "set num_threads=1", "run",
              "meas tran th_hi find v(xmonitor.th_hi) at=1n",
              "meas tran th_lo find v(xmonitor.th_lo) at=1n",
              "let vth = th_hi - th_lo",
              "echo \"vth_v = $&vth\""]
    for clock in range(clocks):
        at = REF_DELAY + clock * REF_PERIOD + SAMPLE_DELAY
        lines += [f"meas tran hi_{clock} find v(hi) at={at:.6e}",
                  f"meas tran lo_{clock} find v(lo) at={at:.6e}",
                  f"echo \"sample_hi_{clock} = $&hi_{clock}\"",
                  f"echo \"sample_lo_{clock} = $&lo_{clock}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


class Monitor:
    """Decisions of one monitor instance at one corner and seed."""

    def __init__(self, context, run_dir, swing):
        self.context = context
        self.run_dir = Path(run_dir)
        self.swing = swing
        self.decisions = {}
        self.thresholds = []

    def samples(self, duty_pct, clocks):
        name = f"duty_{duty_pct:07.3f}_{clocks:02d}".replace(".", "p")
        output = spice.run(self.context, decision_deck(self.context, duty_pct, clocks, self.swing),
                           self.run_dir, name)
        found = spice.figures(output)
        half = self.context.vdd / 2
        try:
            hi = [found[f"sample_hi_{clock}"] > half for clock in range(clocks)]
            lo = [found[f"sample_lo_{clock}"] > half for clock in range(clocks)]
            self.thresholds.append(found["vth_v"])
        except KeyError as error:
            raise spice.SimulationError(f"{name}: no value for {error}") from None
        return hi, lo

    def decide(self, duty_pct):
        """hi and lo after two comparator clocks."""
        duty_pct = round(duty_pct, 4)
        if duty_pct not in self.decisions:
            hi, lo = self.samples(duty_pct, 2)
            self.decisions[duty_pct] = (hi[-1], lo[-1])
            log(f"duty {duty_pct:7.3f} %: hi {int(hi[-1])} lo {int(lo[-1])}")
        return self.decisions[duty_pct]


def wrong(duty_pct, hi, lo):
    """Number of wrong flags in one decision."""
    count = 0
    if duty_pct <= HIGH_FREE[0] and hi or duty_pct > HIGH_FREE[1] and not hi:
        count += 1
    if duty_pct >= LOW_FREE[1] and lo or duty_pct < LOW_FREE[0] and not lo:
        count += 1
    return count


def bisect(monitor, below, above, flag):
    """Duty where a flag changes, between two duties at which it differs."""
    index = 0 if flag == "hi" else 1
    state_below = monitor.decide(below)[index]
    while above - below > RESOLUTION:
        middle = (below + above) / 2
        if monitor.decide(middle)[index] == state_below:
            below = middle
        else:
            above = middle
    return (below + above) / 2


def trip(monitor, flag):
    """Trip nearest the centre from the sweep's bracket; 0 or 100 when the flag never changes."""
    index = 0 if flag == "hi" else 1
    states = [(duty, monitor.decide(duty)[index]) for duty in SWEEP]
    if flag == "lo":
        raised = [duty for duty, state in states if state and duty <= 50]
        if not raised:
            return 0.0
        below = max(raised)
        above = min((duty for duty in SWEEP if duty > below), default=None)
        if above is None or monitor.decide(above)[index]:
            return 100.0
    else:
        raised = [duty for duty, state in states if state and duty >= 50]
        if not raised:
            return 100.0
        above = min(raised)
        below = max((duty for duty in SWEEP if duty < above), default=None)
        if below is None or monitor.decide(below)[index]:
            return 0.0
    return bisect(monitor, below, above, flag)


def majority_mismatches(monitor):
    """Disagreements between one decision and the majority of 16 samples."""
    mismatches = 0
    for duty in MAJORITY_DUTIES:
        hi, lo = monitor.samples(duty, MAJORITY_CLOCKS)
        decision = monitor.decide(duty)
        for flag, samples, decided in (("hi", hi, decision[0]), ("lo", lo, decision[1])):
            votes = sum(samples)
            majority = votes * 2 > len(samples)
            tied = votes * 2 == len(samples)
            if tied or majority != decided:
                mismatches += 1
            log(f"duty {duty} %: {flag} raised in {votes} of {len(samples)}, decision {int(decided)}")
    return mismatches


def run(corner=None, seed=None, run_dir=None):
    started = time.time()
    context = spice.Context.from_environment(corner, seed)
    run_dir = Path(run_dir or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "runs" / f"monitor_{context.corner}")
    run_dir.mkdir(parents=True, exist_ok=True)
    log(f"corner {context.corner}, vdd {context.vdd:g} V, {context.temp:g} C, run folder {run_dir}")

    # Find the buffer's swing
    found = spice.figures(spice.run(context, swing_deck(context), run_dir, "swing"))
    if has_cell(context, "outbuf"):
        swing = found["swing_v"]
        log(f"buffer swing {1e3 * swing:.1f} mV, replica {1e3 * found['replica_v']:.1f} mV")
    else:
        swing = found["replica_v"]
        log(f"no buffer in the netlist, source swing from the replica, {1e3 * swing:.1f} mV")

    # Sweep and count wrong flags
    monitor = Monitor(context, run_dir, swing)
    wrong_flags = 0
    for duty in SWEEP:
        hi, lo = monitor.decide(duty)
        wrong_flags += wrong(duty, hi, lo)

    # Bisect for the trips
    log("low trip")
    trip_low = trip(monitor, "lo")
    log(f"low trip {trip_low:.2f} %")
    log("high trip")
    trip_high = trip(monitor, "hi")
    log(f"high trip {trip_high:.2f} %")

    # Compare with the majority of 16 samples
    log("majority of 16 samples")
    mismatches = majority_mismatches(monitor)

    # Check that every run saw the same sample; ngspice's own tolerance moves the
    # threshold by about a microvolt between runs, a mismatch sample by millivolts.
    thresholds = monitor.thresholds
    if max(thresholds) - min(thresholds) > THRESHOLD_SPREAD:
        raise spice.SimulationError(f"threshold differs between runs ({min(thresholds)} to {max(thresholds)} V)")
    log(f"{len(thresholds)} runs, {time.time() - started:.1f} s")
    return {"trip_low_pct": trip_low, "trip_high_pct": trip_high, "wrong_flags": wrong_flags,
            "vth_mv": 1e3 * thresholds[0], "swing_mv": 1e3 * swing, "majority_mismatches": mismatches,
            "wall_seconds": time.time() - started}


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty monitor trips and decisions")
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--seed", type=int, help="turn mismatch on with this seed")
    parser.add_argument("--run", help="run folder")
    args = parser.parse_args(argv)
    try:
        figures = run(args.corner, args.seed, args.run)
    except (spice.SimulationError, measure.MeasureError, corners.CornerError, KeyError) as error:
        sys.exit(f"monitor: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
