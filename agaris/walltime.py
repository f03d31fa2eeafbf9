"""Wall time of each bench run that signoff made."""

import argparse
import re
import sys
from pathlib import Path

# a run's first and last files: the command bench's, then the deck's
MARKERS = (("command.log.cmd", "command.log"), ("run.sp", "run.log"))


def collect(spec_dir):
    spec_dir = Path(spec_dir)
    rows = []
    for folder in sorted({path.parent for path in spec_dir.rglob("*.log")}):
        for first, last in MARKERS:
            start, end = folder / first, folder / last
            if start.is_file() and end.is_file():
                name = folder.relative_to(spec_dir).parts
                rows.append((name[0], "/".join(name[1:]), end.stat().st_mtime - start.stat().st_mtime))
                break
    return rows


def core_minutes(rows):
    """Each run holds one core, so the work is the sum of the runs' times."""
    return sum(seconds for _, _, seconds in rows) / 60


CPU_BUDGET = 180
TIMES_FIELD = re.compile(r"^(\d+)m(\d+(?:\.\d+)?)s$")


def cpu_minutes(text):
    """User and system minutes of the children from bash's times builtin (its second line)."""
    lines = [line.split() for line in text.strip().splitlines()]
    if len(lines) != 2 or any(len(fields) != 2 for fields in lines):
        raise ValueError(f"times printed {text!r}, not two lines of user and system time")
    minutes = []
    for field in lines[1]:
        match = TIMES_FIELD.match(field)
        if not match:
            raise ValueError(f"cannot read {field!r} as a time of the form 1m2.345s")
        minutes.append(int(match.group(1)) + float(match.group(2)) / 60)
    return tuple(minutes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="print each bench run's wall time and the core-minutes of all of them")
    parser.add_argument("spec_dirs", nargs="+", metavar="spec_dir")
    parser.add_argument("--cpu-times", metavar="FILE",
                        help="output of bash's times builtin at the end of the whole run")
    args = parser.parse_args(argv)
    total = 0.0
    for spec_dir in args.spec_dirs:
        if not Path(spec_dir).is_dir():
            sys.exit(f"walltime: no run folder {spec_dir}")
        rows = collect(spec_dir)
        if not rows:
            sys.exit(f"walltime: no bench runs under {spec_dir}")
        print(f"{spec_dir}")
        print(f"{'bench':<16} {'corner':<20} {'wall s':>8} {'core-min':>9}")
        benches = {}
        for bench, corner, seconds in rows:
            print(f"{bench:<16} {corner:<20} {seconds:8.1f} {seconds / 60:9.2f}")
            benches[bench] = benches.get(bench, 0.0) + seconds / 60
        for bench, minutes in benches.items():
            print(f"{bench:<16} {'all':<20} {'':>8} {minutes:9.2f}")
        total += core_minutes(rows)
    print(f"wall time of the sign-off runs: {total:.1f} core-minutes")

    # the budget is judged on CPU time, which leaves out the time a run waits for a core
    if args.cpu_times:
        try:
            user, system = cpu_minutes(Path(args.cpu_times).read_text())
        except (OSError, ValueError) as error:
            sys.exit(f"walltime: {error}")
        print(f"CPU time of the whole run and its children: {user + system:.1f} minutes "
              f"(user {user:.1f}, system {system:.1f}, budget {CPU_BUDGET})")


if __name__ == "__main__":
    main()
