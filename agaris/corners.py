"""Corner headers for ngspice runs outside signoff."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "agaris.limits.toml"

# range crossings of the specification, run outside CI
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "tt_rhigh": {"process": "tt", "vdd": 1.8, "temp": 25, "res": "high", "cap": "high"},
    "tt_rlow": {"process": "tt", "vdd": 1.8, "temp": 25, "res": "low", "cap": "low"},
    "tt_low_cold": {"process": "tt", "vdd": 1.71, "temp": -40, "res": "typical", "cap": "typical"},
    "ss_nom_cold": {"process": "ss", "vdd": 1.8, "temp": -40, "res": "typical", "cap": "typical"},
}

# the divider chain alone also runs at each end of the supply and temperature ranges with
# typical, slow and fast devices
for process in ("tt", "ss", "ff"):
    for supply, vdd in (("low", 1.71), ("high", 1.89)):
        for climate, temp in (("cold", -40), ("hot", 125)):
            CROSSINGS.setdefault(f"{process}_{supply}_{climate}",
                                 {"process": process, "vdd": vdd, "temp": temp, "res": "typical",
                                  "cap": "typical", "benches": ("divider",)})


class CornerError(ValueError):
    pass


def corners():
    """Named corners: the locked ones first, then the crossings."""
    try:
        limits = tomllib.loads(LIMITS.read_text())
    except FileNotFoundError as error:
        raise CornerError(f"limits file missing: {LIMITS}") from error
    table = {}
    for corner in limits.get("corner", []):
        table[corner["name"]] = {
            "process": corner["process"],
            "vdd": float(corner["vdd"]),
            "temp": float(corner["temp"]),
            "res": corner.get("res", "typical"),
            "cap": corner.get("cap", "typical"),
        }
    if not table:
        raise CornerError(f"no [[corner]] in {LIMITS}")
    for name, corner in CROSSINGS.items():
        table.setdefault(name, corner)
    return table


def kit_path(*parts):
    """A path under the kit, from $PDK_ROOT alone."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CornerError("PDK_ROOT is not set")
    return Path(pdk, "sky130A", *parts)


def kit_root():
    combined = kit_path("libs.tech", "combined")
    if not combined.is_dir():
        raise CornerError(f"kit models not found under {combined}")
    return combined


def kit_cells():
    """The standard cells that benches use as clock and code buffers."""
    cells = kit_path("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    if not cells.is_file():
        raise CornerError(f"kit standard cells not found at {cells}")
    return cells


def kit_spinit():
    """The kit's own ngspice settings."""
    spinit = kit_path("libs.tech", "ngspice", "spinit")
    if not spinit.is_file():
        raise CornerError(f"kit ngspice settings not found at {spinit}")
    return spinit


def header(name, seed=None):
    """Model includes, temperature and supply for one corner; seed turns mismatch on."""
    table = corners()
    if name not in table:
        raise CornerError(f"unknown corner {name!r}; known: {', '.join(table)}")
    corner = table[name]
    kit = kit_root()
    process = corner["process"]
    res, cap = corner["res"], corner["cap"]
    res_param = {"typical": "nom", "high": "high", "low": "low"}[res]
    cap_param = {"typical": "nom", "high": "high", "low": "low"}[cap]
    mismatch = 0 if seed is None else 1
    lines = [f"* corner {name}"]
    lines += [f".param MC_MM_SWITCH={mismatch}", ".param MC_PR_SWITCH=0",
              ".param corner_factor=1", ".param process_mc_factor=1",
              ".param mismatch_factor=1"]
    continuous = kit / "continuous"
    lines += [f".include {continuous}/parameters_fet_{process}.spice",
              f".include {continuous}/parameters_res_{res_param}.spice",
              f".include {continuous}/parameters_cap_{cap_param}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_{res}__cap_{cap}.spice",
              f".include {kit}/rescap/res_{res}__cap_{cap}__lin.spice"]
    lines.append(f".include {kit_cells()}")
    lines.append(f".option seed={1 if seed is None else int(seed)}")
    lines.append(f".temp {corner['temp']:g}")
    lines.append(f".param vdd={corner['vdd']:g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="print an ngspice header for a corner")
    parser.add_argument("corner")
    parser.add_argument("--seed", type=int)
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(header(args.corner, args.seed))
    except CornerError as error:
        sys.exit(f"corners: {error}")


if __name__ == "__main__":
    main()
