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
from agaris.presets import FREF, choose_presets, search_bands
from model import compare
from model.params import Curve, ParamsError

CROSSOVER = 3e6
DIVIDE = {12: 0, 14: 1, 16: 2}
DECK = spice.ROOT / "benches" / "loop.sp"

# 35 steps a ring cycle moved the per-cycle phase error by 62 ps at most against 50, and the
# static phase error by up to 3.4 ps, for two thirds of the CPU time. 25 steps moved it by 181 ps.
STEPS_PER_CYCLE = 35
HELD = 1.0
LOCK_CYCLES = 32

# probe timing, the ring and counter run steadily after PROBE_SETTLE
PROBE_STOP = 85e-9
PROBE_SETTLE = 60e-9
EDGE = 100e-12

# The settling run ends once the lock rule has held for HOLD_CYCLES more cycles, or after
# SETTLE_CYCLES in any case. The rule was first met after 67, 60 and 65 cycles at ss, ff
# and tt, so it is first checked after FIRST_CHECK.
FIRST_CHECK = 48
HOLD_CYCLES = 2
SETTLE_CYCLES = 72

# vp starts this far above vmid, so the held probe shows it relax to vmid through R as in
# the calibration state
VP_START_OFFSET = 0.1
HOLD_WINDOW = 5e-9

# The reference input's delay to the detector, from the pulse's start to half supply at ff,
# places the first reference edge. The initial error is read from the record itself, so
# another corner's delay only moves it.
REF_BUFFER_DELAY = 0.28e-9

# The held probe normally takes under two minutes and the whole session about 25. A run
# far beyond that is stuck, so it is stopped and the bench fails.
PROBE_LIMIT = 400
CLOSED_LIMIT = 3600

RECORD = "v(ref) v(fb) v(xpll.vi) v(xpll.vp) v(xpll.vmid) i(vdd)"
PROBE_RECORD = "v(fb) v(xpll.vp) v(xpll.vmid) v(xpll.ck_p) v(xpll.ck_n)"


def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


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


def deck_values(presets, tstop):
    """Parameters of the session, which starts with the reference still and the detector held."""
    return {"band": presets["band"], "trim": presets["trim"], "divide_code": DIVIDE[presets["ndiv"]],
            "vi_start": presets["vi"], "vp_start": presets["vmid"] + VP_START_OFFSET, "ref_delay": HELD,
            "hold_release": HELD, "tstep": 1 / (presets["frequency"] * STEPS_PER_CYCLE), "tstop": tstop,
            "ref_period": 1 / FREF, "edge": EDGE}


def release_commands(vdd, ref_delay, hold_release):
    """alter commands that start the reference and release the hold, shaped as in the deck."""
    period = 1 / FREF
    reference = [0, vdd, ref_delay, EDGE, EDGE, period / 2 - EDGE, period]
    hold = [0, vdd, hold_release, vdd, hold_release + EDGE, 0]
    return [f"alter @vref_in[pulse] = [ {' '.join(f'{value:.9g}' for value in reference)} ]",
            f"alter @vhold_in[pwl] = [ {' '.join(f'{value:.9g}' for value in hold)} ]"]


def next_edge(edges_seen, period, after):
    """First edge of a steady clock later than after, counted on from its last edge seen."""
    if len(edges_seen) < 1 or not period > 0:
        raise measure.MeasureError("need an edge and a positive period to count on from")
    last = float(edges_seen[-1])
    return last + max(math.ceil((after - last) / period), 1) * period


def ring_frequency(data, after):
    """Mean frequency of the ring's differential output after a given time."""
    keep = data["time"] >= after
    return measure.frequency(data["time"][keep], data["v(xpll.ck_p)"][keep] - data["v(xpll.ck_n)"][keep], 0.0)


def locked_after(record, vdd, start):
    """Reference cycles since start, and whether the lock rule holds at the end of the record."""
    keep = record["time"] >= start
    errors, slipped = measure.pfd_phase_errors(record["time"][keep], record["v(ref)"][keep],
                                               record["v(fb)"][keep], vdd)
    if len(errors) < LOCK_CYCLES:
        return len(errors), False
    return len(errors), measure.lock_figures(errors, slipped, window=LOCK_CYCLES).locked


def edges(data, name, vdd, after=0.0):
    times = measure.crossings(data["time"], data[name], vdd / 2, "rise")
    return times[times > after]


def supply_name(data):
    for name in ("i(vdd)", "vdd#branch"):
        if name in data:
            return name
    raise measure.MeasureError(f"no supply current in the record: {sorted(data)}")


def hold_offset(data, end=None):
    """Mean |vp - vmid| over the few nanoseconds before end (the record's end by default)."""
    end = data["time"][-1] if end is None else end
    window = (data["time"] >= end - HOLD_WINDOW) & (data["time"] <= end)
    if not window.any():
        raise measure.MeasureError(f"no samples in the {HOLD_WINDOW * 1e9:.0f} ns before {end * 1e9:.1f} ns")
    return float(np.mean(np.abs(data["v(xpll.vp)"][window] - data["v(xpll.vmid)"][window])))


def model_params(context, run_dir, sweep, band, ndiv):
    """The model's parameters at this corner: the loop's own band curves and the blocks measured alone.

    The loop's band gets points every 50 mV about its lock point and vp's own gain there.
    """
    model_bench.VIEW["ring"] = spice.ring_view(context.netlist)
    blocks = model_bench.measure_filter(context, run_dir)
    blocks["pumps"] = pumps = model_bench.measure_pumps(context, run_dir, [0, 63])
    blocks["unit_current"], blocks["integral_ratio"] = model_bench.unit_fit(pumps["currents"])
    blocks["curves"] = {row_band: Curve(list(sweep.offsets), list(row)) for row_band, row in zip(sweep.bands, sweep.freq)}
    blocks["curves"][band], vi_gain = model_bench.lock_curve(context, run_dir / "lock_point", band,
                                                             blocks["curves"][band], ndiv * FREF)
    blocks["timing"] = {ndiv: model_bench.measure_timing(context, run_dir, band, ndiv, blocks["curves"][band].at(0.0))}
    blocks["bands"] = {ndiv: band}
    return model_bench.block_params(context, blocks, ndiv), vi_gain


def run(corner=None, run_dir=None, ndiv=16, phase_error=2e-9, cycles=SETTLE_CYCLES, given=None, extracted=False):
    started = time.time()
    context = spice.Context.from_environment(corner, extracted=extracted)
    run_dir = Path(run_dir or os.environ.get("SIGNOFF_DIR")
                   or spice.ROOT / "runs" / f"loop_{context.corner}{spice.view_suffix(extracted)}")
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = context.vdd
    target = ndiv * FREF
    period = 1 / FREF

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

    # One ngspice session holds the whole run. The ring starts with the detector held and
    # the reference still, the reference is then placed ahead of a feedback edge, and the
    # settling run stops once the lock rule has held for a few cycles.
    tstop = PROBE_STOP + 3 * period + cycles * period
    title, body = loop_deck(deck_values(presets, tstop))
    deadline = time.time() + CLOSED_LIMIT
    with spice.Session(context, body, run_dir, "loop", title) as session:
        session.command("set wr_singlescale", "set wr_vecnames", timeout=60)

        # find the feedback edges with the detector held
        session.command(f"stop when time > {PROBE_STOP:.6g}", "run", f"wrdata probe.txt {PROBE_RECORD}",
                        timeout=PROBE_LIMIT)
        probe = measure.read_wrdata(run_dir / "probe.txt")
        fb_edges = edges(probe, "v(fb)", vdd, after=PROBE_SETTLE)
        if len(fb_edges) < 1:
            raise measure.MeasureError(f"probe shows no feedback edge after {PROBE_SETTLE * 1e9:.0f} ns")
        fb_period = ndiv / ring_frequency(probe, PROBE_SETTLE)

        # place the reference phase_error ahead of a feedback edge, after the hold's release
        now = float(probe["time"][-1])
        fb_edge = next_edge(fb_edges, fb_period, now + period / 2 + phase_error + 1e-9)
        target_edge = fb_edge - phase_error
        hold_release = target_edge - period / 2
        end = target_edge + cycles * period
        if end > tstop:
            raise measure.MeasureError(f"settling run would end at {end * 1e9:.1f} ns, past the deck's "
                                       f"{tstop * 1e9:.1f} ns (feedback period {fb_period * 1e9:.2f} ns)")
        log(f"feedback edge {fb_edge * 1e9:.3f} ns, reference edge placed at {target_edge * 1e9:.3f} ns")
        session.command("delete all", *release_commands(vdd, target_edge - REF_BUFFER_DELAY, hold_release),
                        timeout=60)

        # settle until the lock rule has held HOLD_CYCLES cycles, or for cycles at most
        stop = target_edge + min(FIRST_CHECK, cycles) * period
        held = 0
        while True:
            log(f"closed loop to {stop * 1e9:.1f} ns")
            session.command("delete all", f"stop when time > {stop:.6g}", "resume", "wrdata phase.txt v(ref) v(fb)",
                            timeout=max(deadline - time.time(), 1))
            counted, locked = locked_after(measure.read_wrdata(run_dir / "phase.txt"), vdd, hold_release - 1e-9)
            held = held + 1 if locked else 0
            if held > HOLD_CYCLES or stop >= end:
                break
            stop = min(stop + period, end)
        log(f"stopped after {counted} cycles, lock rule held for the last {held}")
        session.command(f"wrdata loop.txt {RECORD}", timeout=120)
    data = measure.read_wrdata(run_dir / "loop.txt")
    held_offset = hold_offset(data, hold_release)
    log(f"vp within {held_offset * 1e3:.3f} mV of vmid at the hold's release")

    # per-cycle phase error and lock
    closed = data["time"] >= hold_release - 1e-9
    errors, slipped = measure.pfd_phase_errors(data["time"][closed], data["v(ref)"][closed],
                                               data["v(fb)"][closed], vdd)
    lock = measure.lock_figures(errors, slipped, window=LOCK_CYCLES)
    np.savetxt(run_dir / "phase_error.txt", errors, header="phase error per reference cycle (s)")

    # supply power and reference spur over the last 32 cycles
    last = float(data["time"][-1])
    window = data["time"] >= last - LOCK_CYCLES * period - 2 / (target * STEPS_PER_CYCLE)
    current = -measure.average(data["time"], data[supply_name(data)], last - LOCK_CYCLES * period, last)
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
        params, vi_gain = model_params(context, run_dir / "model", sweep, band, ndiv)
        params.to_json(run_dir / "model_params.json")
        figures["kv_lock_mhz_per_v"] = vi_gain / 1e6
        figures["vp_gain_ratio"] = params.curves[band].vp_gain
        vi = params.vmid + (presets["vi"] - vmid)
        figures["model_error_pct"] = compare.model_error(params, band, presets["trim"], vi, errors)
        log(f"model against the transistors: {figures['model_error_pct']:.1f} % of the initial error")
    figures["wall_seconds"] = time.time() - started
    return figures


def given_presets(parser, presets):
    """BAND, VI and TRIM from the command line as codes, or None; a code out of range is a usage error."""
    if not presets:
        return None
    band, vi, trim = presets
    if not (band.is_integer() and 0 <= band <= 15 and trim.is_integer() and 0 <= trim <= 63):
        parser.error("BAND must be an integer 0 to 15 and TRIM an integer 0 to 63")
    return int(band), vi, int(trim)


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed transistor loop from preset codes")
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--run", help="run folder")
    parser.add_argument("--ndiv", type=int, default=16, choices=sorted(DIVIDE))
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES,
                        help="longest settling run after the phase step, in reference cycles")
    parser.add_argument("--presets", nargs=3, type=float, metavar=("BAND", "VI", "TRIM"),
                        help="skip the ring measurement and start from these codes and vi")
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the ring's extracted view from build/pex (make gds), outside signoff")
    args = parser.parse_args(argv)
    if args.cycles < LOCK_CYCLES:
        parser.error(f"--cycles must be at least the lock rule's {LOCK_CYCLES}")
    given = given_presets(parser, args.presets)
    try:
        figures = run(args.corner, args.run, args.ndiv, cycles=args.cycles, given=given, extracted=args.extracted)
    except (spice.SimulationError, measure.MeasureError, corners.CornerError, model_bench.BenchError,
            ParamsError) as error:
        sys.exit(f"loop: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
