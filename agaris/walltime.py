"""Wall time of each bench run that signoff made."""

import argparse
import re
import sys
from pathlib import Path


def collect(spec_dir):
    rows = []
    for log in sorted(Path(spec_dir).glob("*/*/*.log")):
        if log.name not in ("command.log", "run.log"):
            continue
        bench, corner = log.parent.parent.name, log.parent.name
        match = re.search(r"^wall_seconds\s*=\s*([-+0-9.eE]+)\s*$", log.read_text(errors="replace"), re.M)
        rows.append((bench, corner, float(match.group(1)) if match else None))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="print each bench's wall time per corner")
    parser.add_argument("spec_dir")
    args = parser.parse_args(argv)
    if not Path(args.spec_dir).is_dir():
        sys.exit(f"walltime: no run folder {args.spec_dir}")
    rows = collect(args.spec_dir)
    if not rows:
        sys.exit(f"walltime: no bench logs under {args.spec_dir}")
    print(f"{'bench':<12} {'corner':<16} {'wall s':>8}")
    for bench, corner, seconds in rows:
        shown = f"{seconds:8.1f}" if seconds is not None else "  not recorded"
        print(f"{bench:<12} {corner:<16} {shown}")


if __name__ == "__main__":
    main()
