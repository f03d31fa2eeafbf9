"""Output buffer duty bench."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from agaris import corners, measure, spice

TARGET = 1e9
CLOCK_LOAD = 150e-15
BAND_BITS = 4
TUNE_STEP = 0.15
TUNE_LIMIT = 0.4


def log(message):
    print(f"buffer: {message}", file=sys.stderr, flush=True)


def has_cell(context, name):
    """True when the run's netlist defines the subcircuit, directly or through an include."""
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s", re.I | re.M)
    if pattern.search(context.netlist):
        return True
    for match in re.finditer(r"^\s*\.include\s+\"?([^\"\s]+)", context.netlist, re.I | re.M):
        path = Path(match.group(1))
        if path.is_file() and pattern.search(path.read_text(errors="replace")):
            return True
    return False


def bias_lines(context):
    """nbias and nbias_vco from the bias block, or a 10 uA diode when it is not there yet."""
    if has_cell(context, "bias"):
        return ["ven en 0 {vdd}", "vfast fast 0 0",
                "xbias en fast nbias_vco nbias pbias vdd 0 bias", "cw_nbias nbias 0 60f"]
    return ["ibias vdrive nbias 10u",
            "xbias_diode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "cw_nbias nbias 0 60f"]


def ring_available(context):
    return all(has_cell(context, name) for name in ("vco", "vmid", "bias", "div2"))


def ring_lines(context, band, offset=0.0):
    """Stage 3 of the real ring with vi - vp = offset and vp at vmid, or a stand-in."""
    if band is None:
        # Stand in for the ring with a 0.5 V swing below vdd behind a stage load
        return ["vring_p ring_p 0 sin({vdd-0.25} 0.25 1g 0 0 0)",
                "vring_n ring_n 0 sin({vdd-0.25} 0.25 1g 0 0 180)",
                "rring_p ring_p ck_p 500", "rring_n ring_n ck_n 500",
                "cw_ck_p ck_p 0 10f", "cw_ck_n ck_n 0 10f"]
    lines = ["xvmid nbias en fast vmid vpre_lo vpre_hi iref vdd 0 vmid", f"vtune vi vmid {offset:.4f}"]
    for bit in range(BAND_BITS):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        lines.append(f"vband{bit} band{bit} 0 {level}")
    lines += ["xvco vi vmid band3 band2 band1 band0 nbias_vco ck_p ck_n dv_p dv_n vdd 0 vco",
              "xdiv2 dv_p dv_n q_p q_n nbias vdd 0 div2",
              "cw_ck_p ck_p 0 10f", "cw_ck_n ck_n 0 10f",
              "cw_dv_p dv_p 0 10f", "cw_dv_n dv_n 0 10f",
              "cw_q_p q_p 0 4f", "cw_q_n q_n 0 4f",
              ".ic v(ck_p)={vdd} v(ck_n)={vdd-0.5}"]
    return lines


def ring_frequency(context, run_dir, band, offset=0.0):
    """Frequency of stage 3 in one band, from a short run."""
    name = f"band{band:02d}_{round(1000 * offset):+04d}mv"
    body = "\n".join(["vdd vdd 0 {vdd}", "vdrive vdrive 0 {vdd}", *bias_lines(context),
                      *ring_lines(context, band, offset),
                      "xbuffer ck_p ck_n clk_p clk_n nbias vdd 0 outbuf",
                      f"cload_p clk_p 0 {CLOCK_LOAD:g}", f"cload_n clk_n 0 {CLOCK_LOAD:g}",
                      ".options method=trap", ".tran 5p 30n 10n 20p",
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "run", f"wrdata {name}.txt v(ck_p) v(ck_n)", ".endc", ".end"])
    spice.run(context, body, run_dir, name)
    data = measure.read_wrdata(Path(run_dir) / f"{name}.txt")
    return measure.frequency(data["time"], data["v(ck_p)"] - data["v(ck_n)"], 0.0)


def choose_band(context, run_dir):
    """Band nearest the target at vi = vp, found by bisection, and the vi - vp that puts it on target."""
    cache = {}

    def frequency(band):
        if band not in cache:
            cache[band] = ring_frequency(context, run_dir, band)
            log(f"band {band}: {cache[band] / 1e9:.4f} GHz")
        return cache[band]

    # Bisect for the last band below the target
    low, high = 0, 2 ** BAND_BITS - 1
    while low < high:
        middle = (low + high + 1) // 2
        if frequency(middle) <= TARGET:
            low = middle
        else:
            high = middle - 1

    # Take the nearer neighbour
    candidates = [band for band in (low, low + 1) if band < 2 ** BAND_BITS]
    band = min(candidates, key=lambda band: abs(frequency(band) - TARGET))

    # Tune vi onto the target by one secant step
    step = TUNE_STEP if frequency(band) < TARGET else -TUNE_STEP
    stepped = ring_frequency(context, run_dir, band, step)
    log(f"band {band}, vi - vp {1e3 * step:+.0f} mV: {stepped / 1e9:.4f} GHz")
    if stepped == frequency(band):
        return band, 0.0
    offset = step * (TARGET - frequency(band)) / (stepped - frequency(band))
    return band, max(-TUNE_LIMIT, min(TUNE_LIMIT, offset))


def buffer_deck(context, band, offset, stop, start):
    lines = ["vdd vdd 0 {vdd}", "vdd_buffer vdd_buffer 0 {vdd}",
             "vdrive vdrive 0 {vdd}", ""]
    lines += bias_lines(context) + [""] + ring_lines(context, band, offset) + [""]

    # Clock the monitor from a buffered reference
    lines += ["vref_in ref_in 0 pulse(0 {vdd} 2n 100p 100p 7.9n 16n)",
              "xref_buffer ref_in 0 0 vdrive vdrive ref sky130_fd_sc_hd__clkbuf_4", ""]

    # Load the buffer with a receiver, its wire and the monitor
    lines += ["xbuffer ck_p ck_n clk_p clk_n nbias vdd_buffer 0 outbuf",
              f"cload_p clk_p 0 {CLOCK_LOAD:g}", f"cload_n clk_n 0 {CLOCK_LOAD:g}",
              "xmonitor clk_p clk_n ref hi lo nbias vdd 0 duty_monitor", ""]

    lines += [".options method=trap", f".tran 5p {stop:.4g} {start:.4g} 10p", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata buffer.txt v(clk_p) v(clk_n)",
              "meas tran supply avg i(vdd_buffer)",
              "meas tran nbias_level avg v(nbias)",
              "echo \"supply_a = $&supply\"",
              "echo \"nbias_v = $&nbias_level\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner=None, seed=None, run_dir=None):
    started = time.time()
    context = spice.Context.from_environment(corner, seed)
    run_dir = Path(run_dir or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "runs" / f"buffer_{context.corner}")
    run_dir.mkdir(parents=True, exist_ok=True)
    log(f"corner {context.corner}, vdd {context.vdd:g} V, {context.temp:g} C, run folder {run_dir}")

    # Choose the drive
    band, offset = None, 0.0
    if ring_available(context):
        log("driving from the ring, choosing a band")
        band, offset = choose_band(context, run_dir)
        log(f"band {band}, vi - vp {1e3 * offset:+.0f} mV")
        start, stop = 20e-9, 60e-9
    else:
        log("no ring yet, driving from the stand-in")
        start, stop = 10e-9, 40e-9

    # Run the buffer
    log("buffer transient")
    output = spice.run(context, buffer_deck(context, band, offset, stop, start), run_dir, "buffer")
    found = spice.figures(output)
    if found.get("nbias_v", 0.0) < 0.3:
        raise spice.SimulationError(f"nbias is {found.get('nbias_v')} V, the bias did not start")

    # Measure duty and swing
    data = measure.read_wrdata(run_dir / "buffer.txt")
    duty = measure.duty_cycle(data["time"], data["v(clk_p)"], data["v(clk_n)"], skip=2, min_cycles=20)
    swing = float(np.max(data["v(clk_p)"]) - np.min(data["v(clk_p)"]))
    frequency = measure.frequency(data["time"], data["v(clk_p)"] - data["v(clk_n)"], 0.0)
    log(f"clock {frequency / 1e9:.4f} GHz, nbias {found['nbias_v']:.3f} V, {time.time() - started:.1f} s")
    return {"duty_pct": duty, "swing_mv": 1e3 * swing, "supply_ma": -1e3 * found["supply_a"],
            "wall_seconds": time.time() - started}


def main(argv=None):
    parser = argparse.ArgumentParser(description="output buffer duty and swing")
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--seed", type=int, help="turn mismatch on with this seed")
    parser.add_argument("--run", help="run folder")
    args = parser.parse_args(argv)
    try:
        figures = run(args.corner, args.seed, args.run)
    except (spice.SimulationError, measure.MeasureError, corners.CornerError, KeyError) as error:
        sys.exit(f"buffer: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
