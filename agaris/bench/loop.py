"""Closed transistor loop from preset codes."""

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from agaris import corners, measure, spice, vco_sweep

FREF = 62.5e6
CROSSOVER = 3e6
DIVIDE = {12: 0, 14: 1, 16: 2}
CLOCK_LOAD = 150e-15
FIRST_EDGE = 1e-9

# The probe normally takes two minutes. A longer one is stuck in ngspice's transient
# operating point, so it is stopped and the bench fails.
PROBE_LIMIT = 900


def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def search_bands(context, run_dir, target):
    """Bisect the band code at vi = vmid, then sweep the two bands around the target."""
    low, high = 0, 15
    while low < high:
        middle = (low + high) // 2
        centre = vco_sweep.sweep(context, run_dir / f"centre{middle:02d}", bands=[middle], offsets=(0.0,))
        log(f"band {middle} runs at {centre.freq[0, 0] / 1e9:.3f} GHz at vmid")
        if centre.freq[0, 0] < target:
            low = middle + 1
        else:
            high = middle
    bands = [band for band in (low - 1, low) if 0 <= band <= 15]
    return vco_sweep.sweep(context, run_dir / "bands", bands=bands)


def choose_presets(sweep, target):
    """Band with the most tuning left, and the vi that puts it on target."""
    offsets = np.asarray(sweep.offsets)
    index, margin = measure.best_band(sweep.band_table(), target)
    band = sweep.bands[index]
    row = sweep.freq[index]
    if not np.all(np.diff(row) > 0):
        raise measure.MeasureError(f"band {band} does not tune upwards with vi: {row}")
    offset = float(np.interp(target, row, offsets))
    slope = np.gradient(row, offsets)
    kv = float(np.interp(offset, offsets, slope))
    return band, margin, offset, kv


def trim_code(kv, vmid, ndiv):
    """Code for Kv·Ip·R = 2π·N·fc, with Ip·R = Vmid·(8 + code)/32."""
    ip_r = 2 * math.pi * ndiv * CROSSOVER / kv
    code = round(32 * ip_r / vmid - 8)
    return min(max(code, 0), 63)


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def reference_pwl(vdd, tstop, release=None, shifted_edge=None):
    """Reference edges every period from FIRST_EDGE, and after release from shifted_edge on.

    A probe and its closed run see the same edges up to the release, so the ring
    starts alike in both and the feedback edge found by the probe holds.
    """
    period, ramp = 1 / FREF, 100e-12
    rises = []
    edge = FIRST_EDGE
    while edge < tstop:
        if release is None or edge + period / 2 + ramp < release:
            rises.append(edge)
        edge += period
    if release is not None:
        edge = shifted_edge
        while edge < tstop:
            rises.append(edge)
            edge += period
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + ramp, vdd), (rise + period / 2, vdd), (rise + period / 2 + ramp, 0.0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def loop_deck(presets, tstop, vdd, release=None, shifted_edge=None):
    """The top with its codes, a buffered reference and hold, and the clock loads."""
    band = bits(presets["band"], 4)
    trim = bits(presets["trim"], 6)
    sel = bits(DIVIDE[presets["ndiv"]], 2)
    level = lambda bit: f"{vdd * bit:g}"
    lines = [f".include {spice.CIRCUITS / 'pll.sp'}", ""]

    # supplies; the bench's own drivers have a supply of their own
    lines += ["vdd vdd 0 {vdd}", "vdrive vdrive 0 {vdd}", ""]

    # reference and hold through kit clock buffers
    hold = f"0 {vdd:g}"
    if release is not None:
        hold += f" {release:.6e} {vdd:g} {release + 100e-12:.6e} 0"
    lines += [f"vref_in ref_in 0 pwl({reference_pwl(vdd, tstop, release, shifted_edge)})",
              "xref_buffer ref_in 0 0 vdrive vdrive ref sky130_fd_sc_hd__clkbuf_2",
              f"vhold_in hold_in 0 pwl({hold})",
              "xhold_buffer hold_in 0 0 vdrive vdrive hold sky130_fd_sc_hd__clkbuf_1", ""]

    # static codes
    codes = {f"band{3 - i}": b for i, b in enumerate(band)}
    codes.update({f"trim{5 - i}": b for i, b in enumerate(trim)})
    codes.update({"sel1": sel[0], "sel0": sel[1], "preset": 0, "preset_sel1": 0,
                  "preset_sel0": 0, "en": 1, "fast": 0})
    lines += [f"v{name} {name} 0 {level(value)}" for name, value in codes.items()]
    lines.append("")

    # the top, loaded like its pins
    lines += ["xpll ref band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 sel1 sel0",
              "+ preset preset_sel1 preset_sel0 hold en fast clk_p clk_n fb lock_win hi lo vdd 0 pll",
              f"cload_p clk_p 0 {CLOCK_LOAD:g}", f"cload_n clk_n 0 {CLOCK_LOAD:g}", ""]

    # start at the preset control voltage
    lines += [f".ic v(xpll.vi)={presets['vi']:.5f} v(xpll.vp)={presets['vmid']:.5f}"]

    # kick the ring off its balanced state
    lines += [f".ic v(xpll.ck_p)={vdd:g} v(xpll.ck_n)={vdd - 0.4:g}"]
    step = 1 / (presets["frequency"] * 50)
    lines += [".options method=trap", f".tran {step:.3e} {tstop:.6e}",
              ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata loop.txt v(ref) v(fb) v(xpll.vi) v(xpll.vp) i(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edges(data, name, vdd, after=0.0):
    times = measure.crossings(data["time"], data[name], vdd / 2, "rise")
    return times[times > after]


def supply_name(data):
    for name in ("i(vdd)", "vdd#branch"):
        if name in data:
            return name
    raise measure.MeasureError(f"no supply current in the record: {sorted(data)}")


def run(corner=None, run_dir=None, ndiv=16, phase_error=2e-9, settle=1.6e-6, given=None):
    started = time.time()
    context = spice.Context.from_environment(corner)
    run_dir = Path(run_dir or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "runs" / f"loop_{context.corner}")
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = context.vdd
    target = ndiv * FREF

    # measure the ring at this corner, unless the presets are given
    if given:
        band, vi, trim = given
        vmid, kv, margin = 0.9, float("nan"), float("nan")
        presets = {"band": band, "vi": vi, "vmid": vmid, "ndiv": ndiv, "trim": trim, "frequency": target}
    else:
        log(f"measuring the ring at {context.corner}")
        sweep = search_bands(context, run_dir / "vco", target)
        band, margin, offset, kv = choose_presets(sweep, target)
        vmid = sweep.vmid
        presets = {"band": band, "vi": vmid + offset, "vmid": vmid, "ndiv": ndiv,
                   "trim": trim_code(kv, vmid, ndiv), "frequency": target}
    log(f"band {band} ({margin:.1f} % margin), vi {presets['vi']:.3f} V, "
        f"Kv {kv / 1e6:.0f} MHz/V, trim {presets['trim']}")

    # find the feedback edges with the detector held
    probe_stop = 110e-9
    deck = loop_deck(presets, probe_stop, vdd)
    spice.run(context, deck, run_dir, "probe", "agaris loop probe", timeout=PROBE_LIMIT)
    probe = measure.read_wrdata(run_dir / "loop.txt")
    fb_edges = edges(probe, "v(fb)", vdd, after=70e-9)
    ref_edges = edges(probe, "v(ref)", vdd)
    if len(fb_edges) < 1 or len(ref_edges) < 2:
        raise measure.MeasureError("probe run shows no feedback or reference edges")
    period = 1 / FREF
    buffer_delay = ref_edges[0] - FIRST_EDGE
    target_edge = fb_edges[0] - phase_error
    hold_release = target_edge - period / 2
    log(f"feedback edge {fb_edges[0] * 1e9:.3f} ns, reference edge placed at {target_edge * 1e9:.3f} ns")

    # settle from the phase error
    tstop = target_edge + settle
    deck = loop_deck(presets, tstop, vdd, hold_release, target_edge - buffer_delay)
    log(f"closed loop to {tstop * 1e6:.2f} us")
    spice.run(context, deck, run_dir, "loop", "agaris closed loop", timeout=7200)
    data = measure.read_wrdata(run_dir / "loop.txt")

    # per-cycle phase error and lock
    closed = data["time"] >= hold_release - 1e-9
    errors, slipped = measure.pfd_phase_errors(data["time"][closed], data["v(ref)"][closed],
                                               data["v(fb)"][closed], vdd)
    lock = measure.lock_figures(errors, slipped)
    np.savetxt(run_dir / "phase_error.txt", errors, header="phase error per reference cycle (s)")

    # supply power over the last 32 cycles
    end = float(data["time"][-1])
    current = -measure.average(data["time"], data[supply_name(data)], end - 32 / FREF, end)
    minutes = (time.time() - started) / 60
    figures = {
        "locked": int(lock.locked),
        "static_phase_error_ps": lock.static_phase_error * 1e12,
        "spread_ps": lock.spread * 1e12,
        "initial_error_ps": errors[0] * 1e12,
        "overshoot_ps": max(0.0, -float(np.min(errors * np.sign(errors[0])))) * 1e12,
        "power_mw": current * vdd * 1e3,
        "band": band,
        "trim": presets["trim"],
        "vi_start_v": presets["vi"],
        "kv_mhz_per_v": kv / 1e6,
        "cycles": len(errors),
        "wall_seconds": minutes * 60,
    }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed transistor loop from preset codes")
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--run", help="run folder")
    parser.add_argument("--ndiv", type=int, default=16, choices=sorted(DIVIDE))
    parser.add_argument("--settle", type=float, default=1.6e-6, help="settling run after the phase step, s")
    parser.add_argument("--presets", nargs=3, type=float, metavar=("BAND", "VI", "TRIM"),
                        help="skip the ring measurement and start from these codes and vi")
    args = parser.parse_args(argv)
    given = None
    if args.presets:
        band, vi, trim = args.presets
        if not (band.is_integer() and 0 <= band <= 15 and trim.is_integer() and 0 <= trim <= 63):
            parser.error("BAND must be an integer 0 to 15 and TRIM an integer 0 to 63")
        given = (int(band), vi, int(trim))
    try:
        figures = run(args.corner, args.run, args.ndiv, settle=args.settle, given=given)
    except (spice.SimulationError, measure.MeasureError, corners.CornerError) as error:
        sys.exit(f"loop: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
