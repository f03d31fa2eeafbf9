"""Wall time of each bench run that signoff made."""

import argparse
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="print each bench's wall time per corner")
    parser.add_argument("spec_dir")
    args = parser.parse_args(argv)
    if not Path(args.spec_dir).is_dir():
        sys.exit(f"walltime: no run folder {args.spec_dir}")
    rows = collect(args.spec_dir)
    if not rows:
        sys.exit(f"walltime: no bench runs under {args.spec_dir}")
    print(f"{'bench':<12} {'corner':<20} {'wall s':>8}")
    for bench, corner, seconds in rows:
        print(f"{bench:<12} {corner:<20} {seconds:8.1f}")


if __name__ == "__main__":
    main()
