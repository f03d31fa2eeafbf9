"""Duty monitor trips and decisions."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

from agaris import corners, measure, spice

DECK = spice.ROOT / "benches" / "monitor.sp"
SWEEP = (10, 30, 44, 47, 50, 53, 56, 70, 90)
LOW_FREE = (44, 47)
HIGH_FREE = (53, 56)
RESOLUTION = 0.1
MAJORITY_DUTIES = (44, 47, 53, 56)
MAJORITY_CLOCKS = 16

# A logic level within this share of the supply from a rail counts as decided.
DECIDED_SHARE = 0.1
# ngspice's tolerance moves the threshold by microvolts between runs, a mismatch draw by millivolts.
THRESHOLD_SPREAD = 50e-6
ROUNDING = 1e-3

NUMBER = r"[-+0-9.eE]+"
DECISION = re.compile(rf"^decision\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$", re.M)
SAMPLE = re.compile(rf"^sample\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$", re.M)
LOOSE = re.compile(r"^(decision|sample)\b.*$", re.M)


def log(message):
    print(f"monitor: {message}", file=sys.stderr, flush=True)


def level(value, supply, what):
    """True for a high logic level, False for a low one; anything between fails."""
    if not 0 < supply:
        raise measure.MeasureError(f"supply must be positive, got {supply}")
    if value >= supply * (1 - DECIDED_SHARE) and value <= supply * (1 + DECIDED_SHARE):
        return True
    if value <= supply * DECIDED_SHARE and value >= -supply * DECIDED_SHARE:
        return False
    raise measure.MeasureError(f"{what} is {value:g} V, not a logic level of a {supply:g} V supply")


def parse_number(text, what):
    try:
        return float(text)
    except ValueError:
        raise measure.MeasureError(f"{what}: not a number {text!r}") from None


def parse_run(output, supply):
    """Decisions, 16-clock samples and thresholds from the deck's echoed lines."""
    decisions, samples, thresholds = {}, {}, []

    # Refuse garbled lines
    found = len(DECISION.findall(output)) + len(SAMPLE.findall(output))
    loose = LOOSE.findall(output)
    if found != len(loose):
        bad = [line for line in LOOSE.finditer(output)
               if not (DECISION.fullmatch(line.group(0)) or SAMPLE.fullmatch(line.group(0)))]
        raise measure.MeasureError(f"unreadable line {bad[0].group(0)!r}")

    # Read decisions
    for match in DECISION.finditer(output):
        duty = round(parse_number(match.group(1), "duty"), 4)
        hi = level(parse_number(match.group(2), "hi"), supply, f"hi at {duty} %")
        lo = level(parse_number(match.group(3), "lo"), supply, f"lo at {duty} %")
        if duty in decisions and decisions[duty] != (hi, lo):
            raise measure.MeasureError(f"two different decisions at {duty} %")
        decisions[duty] = (hi, lo)
        thresholds.append(parse_number(match.group(4), "threshold"))

    # Read the 16-clock samples
    for match in SAMPLE.finditer(output):
        duty = round(parse_number(match.group(1), "duty"), 4)
        clock = parse_number(match.group(2), "clock")
        hi = level(parse_number(match.group(3), "hi"), supply, f"hi at {duty} %, clock {clock:g}")
        lo = level(parse_number(match.group(4), "lo"), supply, f"lo at {duty} %, clock {clock:g}")
        samples.setdefault(duty, []).append((hi, lo))

    if not decisions:
        raise measure.MeasureError("the run echoed no decision")
    return decisions, samples, thresholds


def wrong(duty_pct, hi, lo):
    """Number of wrong flags in one decision."""
    count = 0
    if duty_pct <= HIGH_FREE[0] and hi or duty_pct > HIGH_FREE[1] and not hi:
        count += 1
    if duty_pct >= LOW_FREE[1] and lo or duty_pct < LOW_FREE[0] and not lo:
        count += 1
    return count


def wrong_flags(decisions):
    """Wrong flags over the sweep; every sweep duty must have a decision."""
    missing = [duty for duty in SWEEP if duty not in decisions]
    if missing:
        raise measure.MeasureError(f"no decision at {', '.join(f'{duty} %' for duty in missing)}")
    return sum(wrong(duty, *decisions[duty]) for duty in SWEEP)


def trip(decisions, flag):
    """Duty where a flag changes, halfway across the narrowest bracket the search left.

    lo is expected raised below its trip and hi above its own. A flag that is never
    raised on its side of 50 % gives 0 (lo) or 100 (hi); one that stays raised past
    the next visited duty gives the other end.
    """
    if flag not in ("hi", "lo"):
        raise measure.MeasureError(f"flag must be hi or lo, got {flag!r}")
    index = 0 if flag == "hi" else 1
    duties = sorted(decisions)

    # Bracket from the visited duties
    if flag == "lo":
        raised = [duty for duty in duties if duty <= 50 and decisions[duty][index]]
        if not raised:
            return 0.0
        below = max(raised)
        above = min((duty for duty in duties if duty > below), default=None)
        if above is None or decisions[above][index]:
            return 100.0
    else:
        raised = [duty for duty in duties if duty >= 50 and decisions[duty][index]]
        if not raised:
            return 100.0
        above = min(raised)
        below = max((duty for duty in duties if duty < above), default=None)
        if below is None or decisions[below][index]:
            return 0.0

    # Check the search went far enough
    if above - below > RESOLUTION + ROUNDING:
        raise measure.MeasureError(f"{flag} trip bracket {below} to {above} % is wider than {RESOLUTION} %")
    return (below + above) / 2


def majority_mismatches(decisions, samples):
    """Disagreements between one decision and the majority of 16 samples; a tie disagrees."""
    mismatches = 0
    for duty in MAJORITY_DUTIES:
        if duty not in decisions:
            raise measure.MeasureError(f"no decision at {duty} %")
        taken = samples.get(duty, [])
        if len(taken) != MAJORITY_CLOCKS:
            raise measure.MeasureError(f"{len(taken)} samples at {duty} %, need {MAJORITY_CLOCKS}")
        for index, flag in enumerate(("hi", "lo")):
            votes = sum(sample[index] for sample in taken)
            decided = decisions[duty][index]
            if votes * 2 == MAJORITY_CLOCKS or (votes * 2 > MAJORITY_CLOCKS) != decided:
                mismatches += 1
            log(f"duty {duty} %: {flag} raised in {votes} of {MAJORITY_CLOCKS}, decision {int(decided)}")
    return mismatches


def deck_body(majority):
    """The deck without its title, with the case filled in."""
    lines = DECK.read_text().splitlines()
    body = "\n".join(lines[1:]) + "\n"
    case, count = re.subn(r"^let majority = 0$", f"let majority = {int(majority)}", body, flags=re.M)
    if count != 1:
        raise spice.SimulationError(f"{DECK} has no single 'let majority = 0' line")
    return lines[0], case


def run(corner=None, seed=None, run_dir=None, majority=False):
    started = time.time()
    context = spice.Context.from_environment(corner, seed)
    name = "monitor_majority" if majority else "monitor"
    run_dir = Path(run_dir or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "runs" / f"{name}_{context.corner}")
    run_dir.mkdir(parents=True, exist_ok=True)
    log(f"corner {context.corner}, vdd {context.vdd:g} V, {context.temp:g} C, run folder {run_dir}")

    # Run the whole search in one session
    title, body = deck_body(majority)
    log("majority of 16 clocks at 44, 47, 53 and 56 %" if majority else "sweep and trip search")
    output = spice.run(context, body, run_dir, name, title=title)
    found = spice.figures(output)
    if "search done" not in output:
        raise spice.SimulationError(f"{name}: the search did not finish")
    try:
        swing, replica, threshold = found["swing_v"], found["replica_v"], found["vth_v"]
    except KeyError as error:
        raise spice.SimulationError(f"{name}: no value for {error}") from None
    log(f"buffer swing {1e3 * swing:.1f} mV, replica {1e3 * replica:.1f} mV, threshold {1e3 * threshold:.2f} mV")
    decisions, samples, thresholds = parse_run(output, context.vdd)
    for duty, (hi, lo) in sorted(decisions.items()):
        log(f"duty {duty:7.3f} %: hi {int(hi)} lo {int(lo)}")

    # Check that every run saw the same sample
    if max(thresholds) - min(thresholds) > THRESHOLD_SPREAD:
        raise spice.SimulationError(f"threshold differs between runs ({min(thresholds)} to {max(thresholds)} V)")

    figures = {"vth_mv": 1e3 * threshold, "swing_mv": 1e3 * swing}
    if majority:
        figures["majority_mismatches"] = majority_mismatches(decisions, samples)
    else:
        figures["wrong_flags"] = wrong_flags(decisions)
        figures["trip_low_pct"] = trip(decisions, "lo")
        figures["trip_high_pct"] = trip(decisions, "hi")
        log(f"trips {figures['trip_low_pct']:.2f} % and {figures['trip_high_pct']:.2f} %")
    figures["wall_seconds"] = time.time() - started
    log(f"{len(decisions)} decisions, {figures['wall_seconds']:.1f} s")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty monitor trips and decisions")
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--seed", type=int, help="turn mismatch on with this seed")
    parser.add_argument("--run", help="run folder")
    parser.add_argument("--majority", action="store_true",
                        help="compare two-clock decisions with 16-clock majorities instead")
    args = parser.parse_args(argv)
    try:
        figures = run(args.corner, args.seed, args.run, args.majority)
    except (spice.SimulationError, measure.MeasureError, corners.CornerError) as error:
        sys.exit(f"monitor: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
