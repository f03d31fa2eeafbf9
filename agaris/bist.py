"""Duty and frequency sweep into the monitor"""

import argparse
import csv
import io
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

from agaris import corners, measure, spice
from agaris.bench import monitor

DECK = spice.BENCHES / "bist_duty.sp"
CSV_PATH = spice.ROOT / "doc" / "results" / "bist.csv"
DOC_PATH = spice.ROOT / "doc" / "bist.md"
COLUMNS = ("kind", "setting_pct", "expected", "flag_high", "flag_low", "verdict", "run")
COMMAND = "python3 -m agaris.bist"
CORNER = "tt"

# duty window of the specification, in percent
DUTY_POINTS = tuple(float(duty) for duty in sorted(set(range(40, 61)) | {44, 47, 53, 56}))
FLAG_BELOW = 44.0
FLAG_ABOVE = 56.0
QUIET_LOW = 47.0
QUIET_HIGH = 53.0

# frequency monitor: fb falling edges over 64 reference cycles, flagged outside 62 to 66
COUNT_CYCLES = 64
COUNT_LOW = 62
COUNT_HIGH = 66
FREQUENCY_POINTS = tuple(sorted({step / 2 for step in range(-10, 11)}
                                | {sign * edge for sign in (-1, 1) for edge in (3.1, 3.15, 4.65, 4.7)}))

# STATUS bits
FREQUENCY_FLAG = 3
DUTY_HIGH_FLAG = 4
DUTY_LOW_FLAG = 5

# the same decimals that the deck prints
ROUNDING = 1e-6


class BistError(RuntimeError):
    pass


def log(message):
    print(f"bist: {message}", file=sys.stderr, flush=True)


# expected flags
def duty_expected(duty):
    if duty < FLAG_BELOW or duty > FLAG_ABOVE:
        return "flag"
    if QUIET_LOW <= duty <= QUIET_HIGH:
        return "none"
    return "either"


def duty_verdict(duty, flag_high, flag_low):
    """pass or miss for one duty; the flag of the far side must stay low at every duty."""
    if duty <= QUIET_HIGH and flag_high or duty >= QUIET_LOW and flag_low:
        return "miss"
    if duty < FLAG_BELOW and not flag_low or duty > FLAG_ABOVE and not flag_high:
        return "miss"
    return "pass"


def expected_count(offset_pct):
    return COUNT_CYCLES * (1 + offset_pct / 100)


def frequency_expected(offset_pct):
    """A window reads the floor or the ceiling of the expected count, by the phase of fb."""
    count = expected_count(offset_pct)
    if COUNT_LOW - ROUNDING <= count <= COUNT_HIGH + ROUNDING:
        return "none"
    if count <= COUNT_LOW - 1 + ROUNDING or count >= COUNT_HIGH + 1 - ROUNDING:
        return "flag"
    return "either"


def window_flags(windows):
    """flag_high and flag_low over the windows read: raised with a count above or below 64 in any window."""
    if not windows:
        raise BistError("no monitor window was read")
    high = low = 0
    for window in windows:
        status, count = window["status"], window["count"]
        if not (isinstance(status, int) and 0 <= status <= 255 and isinstance(count, int) and 0 <= count <= 255):
            raise BistError(f"unreadable window {window!r}")
        if status >> FREQUENCY_FLAG & 1:
            if count >= COUNT_CYCLES:
                high = 1
            else:
                low = 1
    return high, low


def frequency_verdict(offset_pct, windows):
    """pass or miss: a flag point must flag on its own side in every window, a quiet point in none."""
    expected = frequency_expected(offset_pct)
    high, low = window_flags(windows)
    flagged = [window["status"] >> FREQUENCY_FLAG & 1 for window in windows]
    if expected == "none":
        return "miss" if high or low else "pass"
    wrong_side = low if offset_pct > 0 else high
    if wrong_side:
        return "miss"
    if expected == "flag" and not all(flagged):
        return "miss"
    return "pass"


# simulator outputs
def duty_decisions(output, supply):
    """(duty, hi, lo) at every duty point from the deck's echoed decisions."""
    if "sweep done" not in output:
        raise BistError("the duty sweep did not finish")
    decisions, samples, thresholds = monitor.parse_run(output, supply)
    if samples:
        raise BistError("the duty sweep echoed 16-clock samples, which it never takes")
    if max(thresholds) - min(thresholds) > monitor.THRESHOLD_SPREAD:
        raise BistError(f"threshold differs between decisions ({min(thresholds)} to {max(thresholds)} V)")
    missing = [duty for duty in DUTY_POINTS if duty not in decisions]
    extra = [duty for duty in decisions if duty not in DUTY_POINTS]
    if missing or extra:
        raise BistError(f"decisions missing at {missing} and unexpected at {extra} %")
    return [(duty, *decisions[duty]) for duty in DUTY_POINTS]


def logic_rows(results, run_label):
    """CSV rows from the logic's results; a point missing or not run fails."""
    if not isinstance(results, dict) or not isinstance(results.get("duty"), list) \
            or not isinstance(results.get("frequency"), list):
        raise BistError("the logic run wrote no duty and frequency lists")
    rows, failed = [], []

    # duty flags from STATUS
    by_duty = {entry.get("duty"): entry for entry in results["duty"] if isinstance(entry, dict)}
    for duty in DUTY_POINTS:
        entry = by_duty.get(duty)
        if entry is None or "error" in entry or not isinstance(entry.get("status"), int):
            failed.append(f"duty {duty:g} %: {entry.get('error', 'no STATUS') if entry else 'not run'}")
            continue
        status = entry["status"]
        high, low = status >> DUTY_HIGH_FLAG & 1, status >> DUTY_LOW_FLAG & 1
        rows.append({"kind": "duty", "setting_pct": f"{duty:g}", "expected": duty_expected(duty),
                     "flag_high": high, "flag_low": low, "verdict": duty_verdict(duty, high, low), "run": run_label})

    # frequency flags from STATUS and FREQ
    by_offset = {entry.get("offset"): entry for entry in results["frequency"] if isinstance(entry, dict)}
    for offset in FREQUENCY_POINTS:
        entry = by_offset.get(offset)
        if entry is None or "error" in entry or not isinstance(entry.get("windows"), list):
            failed.append(f"frequency {offset:+g} %: {entry.get('error', 'no windows') if entry else 'not run'}")
            continue
        try:
            high, low = window_flags(entry["windows"])
        except (BistError, KeyError, TypeError) as error:
            failed.append(f"frequency {offset:+g} %: {error}")
            continue
        rows.append({"kind": "frequency", "setting_pct": f"{offset:g}", "expected": frequency_expected(offset),
                     "flag_high": high, "flag_low": low, "verdict": frequency_verdict(offset, entry["windows"]),
                     "run": run_label})
    if failed:
        raise BistError("points not run: " + "; ".join(failed))
    return rows


# records
def csv_text(rows):
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return buffer.getvalue()


def doc_text(rows, run_label):
    misses = [row for row in rows if row["verdict"] == "miss"]
    lines = ["# Monitor sweep", "",
             f"This page and doc/results/bist.csv are generated by `{COMMAND}` (`make bist`), so edit neither "
             "by hand.", "",
             f"Each duty was decided by the transistor duty monitor at {CORNER} with nominal devices (schematic, "
             "benches/bist_duty.sp), and its decision drove agaris_ctrl in Icarus with the sequencer locked around "
             "the loop model. For each frequency offset fb_clk was moved from its locked rate after a cold start "
             "to lock, and STATUS and FREQ were read in 8 consecutive monitor windows, while the sequencer left lock "
             "and searched again. "
             "A duty outside 44 to 56 % must raise its own flag, one inside 47 to 53 % none, and the flag of the "
             "far side must stay low. A 64-cycle window reads the floor or the ceiling of 64·(1 + offset), so no "
             "frequency flag is possible within ±3.125 % and every window must flag from ±4.6875 %. Between "
             "the two the flag depends on the phase of fb against the window (either), and a flag is recorded "
             "when any window raised it, on the side that FREQ gives.", "",
             f"Run: {run_label}. {len(rows)} points, {len(misses)} misses"
             + (": " + ", ".join(f"{row['kind']} {row['setting_pct']} %" for row in misses) if misses else "")
             + ".", "",
             "| Kind | Setting (%) | Expected | High flag | Low flag | Verdict |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['kind']} | {row['setting_pct']} | {row['expected']} | {row['flag_high']} | "
                     f"{row['flag_low']} | {row['verdict']} |")
    return "\n".join(lines) + "\n"


def run_label():
    """The command and the commit it ran from, marked when the code differs from that commit."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc/results/bist.csv",
                                  ":!doc/bist.md"], cwd=spice.ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BistError(f"cannot read the commit: {error}") from error
    if not commit:
        raise BistError("git gave no commit")
    return f"{COMMAND} at {commit}" + (" with uncommitted changes" if changed else "")


# runs
def run_duty(run_dir):
    context = spice.Context.for_corner(CORNER)
    lines = DECK.read_text().splitlines()
    log(f"duty decisions at {CORNER} in one ngspice session, {len(DUTY_POINTS)} points")
    output = spice.run(context, "\n".join(lines[1:]) + "\n", run_dir, DECK.stem, title=lines[0])
    found = spice.figures(output)
    if "swing_v" not in found or "vth_v" not in found:
        raise BistError("the duty sweep printed no swing or threshold")
    log(f"buffer swing {1e3 * found['swing_v']:.1f} mV, threshold {1e3 * found['vth_v']:.2f} mV")
    return duty_decisions(output, context.vdd)


def run_logic(decisions, run_dir):
    from agaris.logic import run as logic_run

    points = {"duty": [[duty, int(hi), int(lo)] for duty, hi, lo in decisions], "frequency": list(FREQUENCY_POINTS)}
    log(f"logic in Icarus: {len(decisions)} duty points after one lock, "
        f"{len(FREQUENCY_POINTS)} frequency offsets from a lock each")
    return logic_run.run_module("agaris.logic.bist_testbench", run_dir,
                                {"AGARIS_BIST_POINTS": json.dumps(points)})


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty and frequency sweep into the monitor at tt")
    parser.add_argument("--run", help="run folder (default runs/bist)")
    parser.add_argument("--csv", default=str(CSV_PATH), help="results table")
    parser.add_argument("--doc", default=str(DOC_PATH), help="generated page")
    args = parser.parse_args(argv)
    run_dir = Path(args.run or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "runs" / "bist").resolve()
    started = time.monotonic()

    # decide the duties, then run the logic on them
    try:
        label = run_label()
        decisions = run_duty(run_dir / "duty")
        for duty, hi, lo in decisions:
            log(f"duty {duty:g} %: comparators hi {int(hi)} lo {int(lo)}")
        results = run_logic(decisions, run_dir / "logic")
        rows = logic_rows(results, label)
    except (BistError, spice.SimulationError, measure.MeasureError, corners.CornerError, RuntimeError) as error:
        sys.exit(f"bist: {error}")

    # record every point, misses too
    Path(args.csv).parent.mkdir(parents=True, exist_ok=True)
    Path(args.csv).write_text(csv_text(rows))
    Path(args.doc).write_text(doc_text(rows, label))
    for row in rows:
        print(f"{row['kind']} {row['setting_pct']:>6} %: expected {row['expected']:6}, high {row['flag_high']}, "
              f"low {row['flag_low']}: {row['verdict'].upper()}")
    misses = [row for row in rows if row["verdict"] == "miss"]
    print(f"{len(rows) - len(misses)} passed, {len(misses)} missed")
    log(f"wrote {args.csv} and {args.doc}; {time.monotonic() - started:.0f} s wall, {cpu_seconds():.0f} s CPU")


if __name__ == "__main__":
    main()
