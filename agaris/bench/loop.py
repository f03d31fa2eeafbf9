"""Closed transistor loop from preset codes."""

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from agaris import corners, measure, spice
from agaris.bench import model as model_bench
from agaris.bench import vco
from model import compare
from model.params import Curve, ParamsError

FREF = 62.5e6
CROSSOVER = 3e6
DIVIDE = {12: 0, 14: 1, 16: 2}
DECK = spice.ROOT / "benches" / "loop.sp"
STEPS_PER_CYCLE = 50
HELD = 1.0
LOCK_CYCLES = 32

# probe timing, the ring and counter run steadily after PROBE_SETTLE
PROBE_STOP = 85e-9
PROBE_SETTLE = 60e-9

# The lock rule was first met after 56, 63 and 65 cycles at ss, ff and tt, and 72 cycles
# leave the last window's spread about 10 ps inside its 25 ps.
SETTLE = 72 / FREF

# vp starts this far above vmid, so the held probe shows it relax to vmid through R as in
# the calibration state
VP_START_OFFSET = 0.1
HOLD_WINDOW = 5e-9

# The reference input's delay to the detector, from the pulse's start to half supply at ff,
# places the first reference edge. The initial error is read from the record itself, so
# another corner's delay only moves it.
REF_BUFFER_DELAY = 0.28e-9

# The probe normally takes under two minutes and the closed run about a quarter of an
# hour. A run far beyond that is stuck, so it is stopped and the bench fails.
PROBE_LIMIT = 400
CLOSED_LIMIT = 3600


def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def search_bands(context, run_dir, target):
    """Bisect the band code at vi = vmid, then sweep the two bands around the target."""
    return vco.bands_near(context, run_dir, target)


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
    if margin <= 0:
        raise measure.MeasureError(f"no band reaches {target / 1e9:.3f} GHz, best margin {margin:.1f} %")
    return band, margin, offset, kv


def trim_code(kv, vmid, ndiv):
    """Code for Kv·Ip·R = 2π·N·fc, with Ip·R = Vmid·(8 + code)/32."""
    for name, value in (("kv", kv), ("vmid", vmid)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"{name} must be a positive number, got {value!r}")
    if ndiv not in DIVIDE:
        raise measure.MeasureError(f"divide ratio {ndiv!r} is not one of {sorted(DIVIDE)}")
    ip_r = 2 * math.pi * ndiv * CROSSOVER / kv
    code = round(32 * ip_r / vmid - 8)
    return min(max(code, 0), 63)


def loop_deck(values):
    """benches/loop.sp with the given .param values in place of its own."""
    return spice.deck_with_params(DECK, values)


def deck_values(presets, tstop, ref_delay=HELD, hold_release=HELD):
    """Parameters of one run; HELD keeps the reference still or the detector held."""
    return {"band": presets["band"], "trim": presets["trim"], "divide_code": DIVIDE[presets["ndiv"]],
            "vi_start": presets["vi"], "vp_start": presets["vmid"] + VP_START_OFFSET, "ref_delay": ref_delay,
            "hold_release": hold_release, "tstep": 1 / (presets["frequency"] * STEPS_PER_CYCLE),
            "tstop": tstop}


def run_deck(context, run_dir, name, values, timeout):
    title, body = loop_deck(values)
    spice.run(context, body, run_dir, name, title, timeout=timeout)
    return measure.read_wrdata(run_dir / "loop.txt")


def edges(data, name, vdd, after=0.0):
    times = measure.crossings(data["time"], data[name], vdd / 2, "rise")
    return times[times > after]


def supply_name(data):
    for name in ("i(vdd)", "vdd#branch"):
        if name in data:
            return name
    raise measure.MeasureError(f"no supply current in the record: {sorted(data)}")


def hold_offset(data):
    """Mean |vp - vmid| over the last few nanoseconds of a run with the detector held."""
    window = data["time"] >= data["time"][-1] - HOLD_WINDOW
    return float(np.mean(np.abs(data["v(xpll.vp)"][window] - data["v(xpll.vmid)"][window])))


def model_params(context, run_dir, sweep, band, ndiv):
    """The model's parameters at this corner: the loop's own band curves and the blocks measured alone."""
    blocks = model_bench.measure_filter(context, run_dir)
    blocks["pumps"] = pumps = model_bench.measure_pumps(context, run_dir, [0, 63])
    blocks["unit_current"], blocks["integral_ratio"] = model_bench.unit_fit(pumps["currents"])
    blocks["timing"] = model_bench.measure_timing(context, run_dir, band, ndiv)
    blocks["curves"] = {row_band: Curve(list(sweep.offsets), list(row)) for row_band, row in zip(sweep.bands, sweep.freq)}
    blocks["bands"] = {ndiv: band}
    return model_bench.block_params(context, blocks, ndiv)


def run(corner=None, run_dir=None, ndiv=16, phase_error=2e-9, settle=SETTLE, given=None):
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

    # find the feedback edges with the detector held and the reference still
    probe = run_deck(context, run_dir, "probe", deck_values(presets, PROBE_STOP), PROBE_LIMIT)
    fb_edges = edges(probe, "v(fb)", vdd, after=PROBE_SETTLE)
    if len(fb_edges) < 1:
        raise measure.MeasureError(f"probe run shows no feedback edge after {PROBE_SETTLE * 1e9:.0f} ns")
    held_offset = hold_offset(probe)
    log(f"vp within {held_offset * 1e3:.3f} mV of vmid at the end of the held probe")
    period = 1 / FREF
    target_edge = fb_edges[0] - phase_error
    hold_release = target_edge - period / 2
    log(f"feedback edge {fb_edges[0] * 1e9:.3f} ns, reference edge placed at {target_edge * 1e9:.3f} ns")

    # settle from the phase error
    tstop = target_edge + settle
    values = deck_values(presets, tstop, target_edge - REF_BUFFER_DELAY, hold_release)
    log(f"closed loop to {tstop * 1e6:.2f} us")
    data = run_deck(context, run_dir, "loop", values, CLOSED_LIMIT)

    # per-cycle phase error and lock
    closed = data["time"] >= hold_release - 1e-9
    errors, slipped = measure.pfd_phase_errors(data["time"][closed], data["v(ref)"][closed],
                                               data["v(fb)"][closed], vdd)
    lock = measure.lock_figures(errors, slipped, window=LOCK_CYCLES)
    np.savetxt(run_dir / "phase_error.txt", errors, header="phase error per reference cycle (s)")

    # supply power and reference spur over the last 32 cycles
    end = float(data["time"][-1])
    window = data["time"] >= end - LOCK_CYCLES / FREF - 2 * values["tstep"]
    current = -measure.average(data["time"], data[supply_name(data)], end - LOCK_CYCLES / FREF, end)
    control = data["v(xpll.vi)"] - data["v(xpll.vp)"]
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
        "hold_vp_offset_mv": held_offset * 1e3,
        "kv_mhz_per_v": kv / 1e6,
        "cycles": len(errors),
    }
    if math.isfinite(kv):
        figures["spur_dbc"] = measure.spur_dbc(data["time"][window], control[window], FREF, kv)
    else:
        log("no spur figure, because the given presets come without a measured Kv")

    # the model from the same presets and the same first-cycle error
    if not given:
        params = model_params(context, run_dir / "model", sweep, band, ndiv)
        params.to_json(run_dir / "model_params.json")
        vi = params.vmid + (presets["vi"] - vmid)
        figures["model_error_pct"] = compare.model_error(params, band, presets["trim"], vi, errors)
        log(f"model against the transistors: {figures['model_error_pct']:.1f} % of the initial error")
    figures["wall_seconds"] = time.time() - started
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed transistor loop from preset codes")
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--run", help="run folder")
    parser.add_argument("--ndiv", type=int, default=16, choices=sorted(DIVIDE))
    parser.add_argument("--settle", type=float, default=SETTLE, help="settling run after the phase step, s")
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
    except (spice.SimulationError, measure.MeasureError, corners.CornerError, model_bench.BenchError,
            ParamsError) as error:
        sys.exit(f"loop: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
