"""Pump sign check."""

import argparse
import os
import sys
from pathlib import Path

from agaris import corners, measure, spice
from agaris.bench import pump


def main(argv=None):
    parser = argparse.ArgumentParser(description="10 up pulses must raise vi and lower vp")
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff (default tt)")
    parser.add_argument("--run", help="run folder")
    args = parser.parse_args(argv)
    try:
        context = spice.Context.from_environment(args.corner)
        run_dir = Path(args.run or os.environ.get("SIGNOFF_DIR")
                       or spice.ROOT / "runs" / f"pump_sign_{context.corner}")
        pump.log(f"sign case at {context.corner}, run folder {run_dir}")
        pump.check_cells(context, ("bias", "vmid", "cp_prop", "cp_int", "loop_filter"))
        dvi, dvp = pump.sign_case(context, run_dir)
    except (spice.SimulationError, measure.MeasureError, corners.CornerError, OSError) as error:
        sys.exit(f"pump sign: {error}")

    # Report both changes, then the verdict
    print(f"sign_dvi_mv = {dvi * 1e3:.4g}")
    print(f"sign_dvp_mv = {dvp * 1e3:.4g}")
    if dvi > 0 and dvp < 0:
        print("pump sign ok")
        return
    wrong = []
    if dvi <= 0:
        wrong.append(f"vi moved {dvi * 1e3:+.2f} mV and should rise")
    if dvp >= 0:
        wrong.append(f"vp moved {dvp * 1e3:+.2f} mV and should fall")
    print(f"pump sign wrong: {', '.join(wrong)}")
    sys.exit(1)


if __name__ == "__main__":
    main()
