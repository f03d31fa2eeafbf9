"""Charge pump bench in lock."""

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from agaris import measure, spice, vco_sweep

FREF = 62.5e6
PERIOD = 1 / FREF
TARGET = 1e9
DIVIDE = 16
CROSSOVER = 3e6
BAND_BITS = 4
TRIM_BITS = 6
FIRST_EDGE = 4e-9
EDGE = 50e-12
PRESET_RELEASE = 2e-9
HOLD_OFFSETS = {"lo": -0.3, "mid": 0.0, "hi": 0.3}
PHASE_STEPS_PS = (10, 20, 50, 100)
SETTLE_CYCLES = 4
SEGMENT_CYCLES = 3
SPUR_SETTLE_CYCLES = 4
SPUR_CYCLES = 8
SIGN_PULSES = 10
SIGN_WIDTH = 1e-9
CHARGE_LIMIT_FC = 0.3

CELLS = {
    "pfd": "ref fb hold up upb dn dnb lock_win vdd vss",
    "cp_prop": "up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 iref vp vdd vss",
    "cp_int": "up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 iref preset preset_sel1 preset_sel0 "
              "vmid vpre_lo vpre_hi vi vdd vss",
    "loop_filter": "vp vi vmid vss",
    "vmid": "nbias en fast vmid vpre_lo vpre_hi iref vdd vss",
    "bias": "en fast nbias_vco nbias pbias vdd vss",
}
TRIM = "trim5 trim4 trim3 trim2 trim1 trim0"


def log(message):
    print(f"pump: {message}", file=sys.stderr, flush=True)


def check_cells(context):
    """Every block of the bench must be a real cell with the agreed ports."""
    for name, ports in CELLS.items():
        actual = vco_sweep.subckt_ports(context, name)
        if actual is None:
            raise spice.SimulationError(f"the run's netlist has no {name} cell")
        if actual != ports.split():
            raise spice.SimulationError(f"{name} ports are {' '.join(actual)}, expected {ports}")


def clock_pwl(edges, high=PERIOD / 2):
    """PWL text of rising edges at the given times, each high for half a period."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {{vdd}}",
                   f"{edge + high:.6e} {{vdd}}", f"{edge + high + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def code_lines(code):
    lines = []
    for bit in range(TRIM_BITS):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit} 0 {level}")
    return lines


def supply_lines():
    """Supply, bias and mid-level blocks, as on the chip."""
    return ["vdd vdd 0 {vdd}", "vdrive vdrive 0 {vdd}", "",
            "ven en 0 {vdd}", "vfast fast 0 0",
            "xbias en fast nbias_vco nbias pbias vdd 0 bias",
            "xvmid nbias en fast vmid vpre_lo vpre_hi iref vdd 0 vmid",
            "cw_nbias nbias 0 60f", "cw_nbias_vco nbias_vco 0 12f", "cw_vmid vmid 0 30f",
            "cw_vpre_lo vpre_lo 0 16f", "cw_vpre_hi vpre_hi 0 16f", "cw_iref iref 0 40f", ""]


def control_copy_lines():
    """Transistor copies of the ring's control pair, three stages' worth on each control line."""
    lines = []
    for net in ("vi", "vp"):
        lines += [f"xcopy_{net} vdd {net} copy_{net}_s 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 "
                  "ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=24 m=24",
                  f"xcopy_{net}_tail copy_{net}_s nbias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 "
                  "ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6"]
    return lines + ["cw_vi vi 0 20f", "cw_vp vp 0 20f", ""]


def pump_lines(code, vi_pin="vi", preset="preset"):
    return [*code_lines(code),
            "vpreset_sel1 preset_sel1 0 0", "vpreset_sel0 preset_sel0 0 0",
            f"xcp_prop up upb dn dnb {TRIM} iref vp vdd 0 cp_prop",
            f"xcp_int up upb dn dnb {TRIM} iref {preset} preset_sel1 preset_sel0 vmid vpre_lo vpre_hi "
            f"{vi_pin} vdd 0 cp_int",
            "xloop_filter vp vi vmid 0 loop_filter",
            "cw_up up 0 8f", "cw_upb upb 0 8f", "cw_dn dn 0 8f", "cw_dnb dnb 0 8f", ""]


def detector_lines(ref_edges, fb_edges):
    """ref and fb from PWL sources through kit clock buffers into the PFD, lock_win into a logic input.

    hold resets the PFD until just before the first edge, so the operating point has both pumps idle.
    """
    return [f"vref_in ref_in 0 {clock_pwl(ref_edges)}",
            f"vfb_in fb_in 0 {clock_pwl(fb_edges)}",
            "xref_buffer ref_in 0 0 vdrive vdrive ref sky130_fd_sc_hd__clkbuf_4",
            "xfb_buffer fb_in 0 0 vdrive vdrive fb sky130_fd_sc_hd__clkbuf_4",
            f"vhold hold_in 0 pwl(0 {{vdd}} {PRESET_RELEASE:.4e} {{vdd}} {PRESET_RELEASE + EDGE:.4e} 0)",
            "rhold hold_in hold 1k",
            "xpfd ref fb hold up upb dn dnb lock_win vdd 0 pfd",
            "xlock_load lock_win 0 0 vdrive vdrive lock_win_b sky130_fd_sc_hd__inv_1",
            "cw_ref ref 0 5f", "cw_fb fb 0 5f", "cw_lock_win lock_win 0 10f", ""]


def control_block(runs):
    lines = [".options method=trap", "", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames"]
    return lines + runs + [".endc", ".end"]


def preset_release():
    """vi starts at vmid through the preset switch, released before the first edge."""
    return [f"vpreset preset_in 0 pwl(0 {{vdd}} {PRESET_RELEASE:.4e} {{vdd}} {PRESET_RELEASE + EDGE:.4e} 0)",
            "rpreset preset_in preset 1k"]


# Oscillator gain

def oscillator_gain(context, run_dir):
    """Band nearest 1 GHz at vi = vmid, then the slope at the vi nearest 1 GHz in that band."""
    folder = Path(run_dir) / "vco"
    cache = {}

    def centre(band):
        if band not in cache:
            cache[band] = float(vco_sweep.sweep(context, folder, [band], [0.0]).freq[0, 0])
            log(f"band {band}: {cache[band] / 1e9:.4f} GHz at vi = vmid")
        return cache[band]

    # Bisect for the last band below the target, then take the nearer neighbour
    low, high = 0, 2 ** BAND_BITS - 1
    while low < high:
        middle = (low + high + 1) // 2
        if centre(middle) <= TARGET:
            low = middle
        else:
            high = middle - 1
    candidates = [band for band in (low, low + 1) if band < 2 ** BAND_BITS]
    band = min(candidates, key=lambda candidate: abs(centre(candidate) - TARGET))

    # Tune the chosen band around vmid
    offsets = np.array([-0.2, -0.1, 0.1, 0.2])
    curve = vco_sweep.sweep(context, folder, [band], offsets)
    offsets = np.concatenate([offsets[:2], [0.0], offsets[2:]])
    freq = np.concatenate([curve.freq[0, :2], [centre(band)], curve.freq[0, 2:]])
    if np.any(np.diff(freq) <= 0):
        raise measure.MeasureError(f"band {band} does not tune monotonically: {freq}")

    # Take the slope of the segment that holds 1 GHz, or the end segment nearer to it
    segment = int(np.clip(np.searchsorted(freq, TARGET) - 1, 0, offsets.size - 2))
    kv = (freq[segment + 1] - freq[segment]) / (offsets[segment + 1] - offsets[segment])
    lock_offset = float(np.interp(TARGET, freq, offsets))
    log(f"band {band}, vi - vmid {lock_offset:+.3f} V at 1 GHz, Kv {kv / 1e6:.0f} MHz/V")
    return band, kv, curve.vmid


# Proportional current and resistor

def calibration_deck():
    lines = supply_lines()
    lines += [*code_lines(10),
              "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
              f"xcp_prop up upb dn dnb {TRIM} iref vp vdd 0 cp_prop", "",

              # Copy vmid with ideal sources, so neither current loads the mid-level buffer
              "ecopy vmid_copy 0 vmid 0 1",
              "vpump vmid_copy vp 0",
              "xloop_filter vr vi vmid_copy 0 loop_filter",
              "vres vr vmid_copy 0.05", "vci vi vmid_copy 0", ""]
    runs = ["op", "let ip = i(vpump)", "let rr = 0.05 / abs(i(vres))", "let level = v(vmid)",
            "echo \"ip_a = $&ip\"", "echo \"r_ohm = $&rr\"", "echo \"vmid_v = $&level\""]
    return "\n".join(lines + control_block(runs)) + "\n"


def calibrate(context, run_dir, kv):
    """Ip at code 10 and R, then the code that gives Kv Ip R = 2 pi 16 3 MHz."""
    found = spice.figures(spice.run(context, calibration_deck(), run_dir, "calibration"))
    for key in ("ip_a", "r_ohm", "vmid_v"):
        if key not in found or not math.isfinite(found[key]):
            raise measure.MeasureError(f"calibration: no {key} in the log")
    ip10, resistor = abs(found["ip_a"]), found["r_ohm"]
    if not 10e-6 < ip10 < 1e-3 or not 1e3 < resistor < 20e3:
        raise measure.MeasureError(f"calibration: Ip {ip10 * 1e6:.1f} uA or R {resistor:.0f} ohm out of range")
    unit = ip10 / 18
    wanted = 2 * math.pi * DIVIDE * CROSSOVER / (kv * resistor)
    code = int(np.clip(round(wanted / unit) - 8, 0, 2 ** TRIM_BITS - 1))
    log(f"Ip {ip10 * 1e6:.1f} uA at code 10, R {resistor / 1e3:.2f} kohm, "
        f"wanted Ip {wanted * 1e6:.1f} uA, code {code}")
    return code, ip10, resistor, found["vmid_v"]


# Lock ripple and reference spur

def spur_deck(code):
    cycles = SPUR_SETTLE_CYCLES + SPUR_CYCLES
    edges = [FIRST_EDGE + cycle * PERIOD for cycle in range(cycles + 1)]
    start = FIRST_EDGE + SPUR_SETTLE_CYCLES * PERIOD - PERIOD / 2
    stop = start + SPUR_CYCLES * PERIOD
    lines = supply_lines() + detector_lines(edges, edges) + preset_release()
    lines += pump_lines(code) + control_copy_lines()
    runs = [f"tran 10p {stop:.6e} {start:.6e} 10p", "wrdata spur.txt v(vi) v(vp) v(vmid)"]
    return "\n".join(lines + control_block(runs)) + "\n"


def spur(context, run_dir, code, kv):
    spice.run(context, spur_deck(code), run_dir, "spur")
    data = measure.read_wrdata(Path(run_dir) / "spur.txt")
    control = data["v(vi)"] - data["v(vp)"]
    ripple = float(np.max(control) - np.min(control))
    log(f"vi - vp ripple {ripple * 1e3:.3f} mV peak to peak in lock")
    return measure.spur_dbc(data["time"], control, FREF, kv), ripple


# Integral pump charge per cycle with vi held

def phase_schedule():
    """Phase error of each cycle: settling at zero, then the +/- steps, each held a few cycles."""
    schedule = [0.0] * SETTLE_CYCLES
    for step in PHASE_STEPS_PS:
        for sign in (1, -1):
            schedule += [sign * step * 1e-12] * SEGMENT_CYCLES
    return schedule


def hold_deck(code, vmid_level, schedule, level_offsets):
    ref_edges = [FIRST_EDGE + cycle * PERIOD for cycle in range(len(schedule) + 1)]
    fb_edges = [edge + error for edge, error in zip(ref_edges, schedule + [0.0])]
    stop = FIRST_EDGE + (len(schedule) - 0.5) * PERIOD
    lines = supply_lines() + detector_lines(ref_edges, fb_edges)
    lines += ["vpreset preset 0 0"] + pump_lines(code, vi_pin="vi_pin") + control_copy_lines()

    # Hold vi through a small sense resistor, and take the pump's own current at its pin
    lines += ["vammeter vi_pin vi 0", f"vvi_hold vi_hold 0 {vmid_level:.6g}", "rsense vi_hold vi 100", ""]
    runs = []
    for name, offset in level_offsets.items():
        runs += [f"alter vvi_hold dc = {vmid_level + offset:.6g}",
                 f"tran 10p {stop:.6e} 0 20p",
                 f"wrdata hold_{name}.txt i(vammeter) v(vi) v(vmid) v(up) v(dn)"]
    return "\n".join(lines + control_block(runs)) + "\n"


def high_time(t, v, level, start, stop):
    """Time that v spends above level between start and stop."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    total = falls[(falls > start) & (falls < stop)].sum() - rises[(rises > start) & (rises < stop)].sum()
    if np.interp(start, t, v) >= level:
        total -= start
    if np.interp(stop, t, v) >= level:
        total += stop
    return float(total)


def cycle_charges(path, cycles, vdd):
    """Charge out of the cp_int vi pin in each reference cycle, centred on its edge, and the
    difference of the up and dn pulse widths at the pump inputs in the same cycle."""
    data = measure.read_wrdata(path)
    time_axis = data["time"]
    charges, skews = [], []
    for cycle in range(cycles):
        centre = FIRST_EDGE + cycle * PERIOD
        start = max(centre - PERIOD / 2, time_axis[0])
        stop = min(centre + PERIOD / 2, time_axis[-1])
        charges.append(measure.average(time_axis, data["i(vammeter)"], start, stop) * (stop - start))
        skews.append(high_time(time_axis, data["v(up)"], vdd / 2, start, stop)
                     - high_time(time_axis, data["v(dn)"], vdd / 2, start, stop))
    return np.array(charges), np.array(skews), float(np.mean(data["v(vmid)"]))


def held_charges(context, run_dir, code, vmid_level):
    """Net charge per cycle at zero error at three vi levels, and against phase error at vmid."""
    schedule = phase_schedule()

    # vmid first, with the phase steps, then the two outer levels at zero error
    deck = hold_deck(code, vmid_level, schedule, {"mid": 0.0})
    spice.run(context, deck, run_dir, "hold_mid")
    charges, skews, level = cycle_charges(Path(run_dir) / "hold_mid.txt", len(schedule), context.vdd)
    if abs(level - vmid_level) > 5e-3:
        raise measure.MeasureError(f"vmid is {level:.4f} V in the hold run, {vmid_level:.4f} V in calibration")
    zero = {"mid": float(np.mean(charges[SETTLE_CYCLES - 2:SETTLE_CYCLES]))}
    skew = float(np.mean(skews[SETTLE_CYCLES - 2:SETTLE_CYCLES]))
    log(f"up pulse minus dn pulse at zero error: {skew * 1e12:+.1f} ps")
    short = [0.0] * SETTLE_CYCLES
    deck = hold_deck(code, vmid_level, short, {"lo": HOLD_OFFSETS["lo"], "hi": HOLD_OFFSETS["hi"]})
    spice.run(context, deck, run_dir, "hold_outer")
    for name in ("lo", "hi"):
        outer, _, _ = cycle_charges(Path(run_dir) / f"hold_{name}.txt", len(short), context.vdd)
        zero[name] = float(np.mean(outer[-2:]))
    for name, charge in zero.items():
        log(f"vi at vmid {HOLD_OFFSETS[name]:+.1f} V: {charge * 1e15:+.4f} fC a cycle")

    # Average the settled cycles of each phase step
    errors, per_cycle, widths = [], [], []
    index = SETTLE_CYCLES
    for step in PHASE_STEPS_PS:
        for sign in (1, -1):
            errors.append(sign * step * 1e-12)
            per_cycle.append(float(np.mean(charges[index + 1:index + SEGMENT_CYCLES])))
            widths.append(float(np.mean(skews[index + 1:index + SEGMENT_CYCLES])))
            index += SEGMENT_CYCLES

    # Pulse width difference per unit of phase error, 1 for an ideal detector
    largest = max(PHASE_STEPS_PS) * 1e-12
    width_gain = (widths[-2] - widths[-1]) / (2 * largest)
    log(f"up minus dn pulse width moves {width_gain:.3f} ps a ps of phase error")
    return zero, np.array(errors), np.array(per_cycle), skew, width_gain


def linearity(errors, charges, zero_charge):
    """Worst deviation from the line through the +/- 100 ps points, and the dead zone."""
    by_step = {int(round(error * 1e12)): charge for error, charge in zip(errors, charges)}
    largest = max(PHASE_STEPS_PS)
    slope = (by_step[largest] - by_step[-largest]) / (2 * largest * 1e-12)
    if slope <= 0:
        raise measure.MeasureError(f"pump gain is not positive: {slope:.4g} C/s")
    intercept = (by_step[largest] + by_step[-largest]) / 2
    full_scale = slope * largest * 1e-12
    worst = 0.0
    for step, charge in sorted(by_step.items()):
        line = intercept + slope * step * 1e-12
        worst = max(worst, abs(charge - line) / full_scale)
        log(f"phase error {step:+5d} ps: {charge * 1e15:+.4f} fC, line {line * 1e15:+.4f} fC")

    # A step is dead when it moves the charge by less than half of what the gain predicts
    dead = 0
    for step, charge in by_step.items():
        if (charge - zero_charge) / (step * 1e-12) < slope / 2:
            dead = max(dead, abs(step))
    return 100 * worst, float(dead), slope


# Sign of the two pumps

def sign_deck(code):
    edges = [FIRST_EDGE + pulse * PERIOD for pulse in range(SIGN_PULSES)]
    stop = edges[-1] + SIGN_WIDTH + 1e-9
    lines = supply_lines() + preset_release()

    # Up pulses straight into both pumps, down held off
    lines += [f"vup_in up_in 0 {clock_pwl(edges, SIGN_WIDTH)}",
              "xup_inverter up_in 0 0 vdrive vdrive upb_in sky130_fd_sc_hd__inv_2",
              "xup_buffer up_in 0 0 vdrive vdrive up sky130_fd_sc_hd__clkbuf_4",
              "xupb_buffer upb_in 0 0 vdrive vdrive upb sky130_fd_sc_hd__clkbuf_4",
              "vdn dn_in 0 0", "rdn dn_in dn 1k", "vdnb dnb_in 0 {vdd}", "rdnb dnb_in dnb 1k", ""]
    lines += pump_lines(code) + control_copy_lines()
    runs = [f"tran 10p {stop:.6e} 0 10p", "wrdata sign.txt v(vi) v(vp) v(up)"]
    return "\n".join(lines + control_block(runs)) + "\n"


def sign_case(context, run_dir, code=10):
    """Change of vi and vp from before the first up pulse to the end of the last."""
    spice.run(context, sign_deck(code), run_dir, "sign")
    data = measure.read_wrdata(Path(run_dir) / "sign.txt")
    before = FIRST_EDGE - 0.5e-9
    after = FIRST_EDGE + (SIGN_PULSES - 1) * PERIOD + SIGN_WIDTH + 0.5e-9
    pulses = measure.crossings(data["time"], data["v(up)"], context.vdd / 2, "rise")
    if pulses.size != SIGN_PULSES:
        raise measure.MeasureError(f"{pulses.size} up pulses reached the pumps, expected {SIGN_PULSES}")
    vi = np.interp([before, after], data["time"], data["v(vi)"])
    vp = np.interp([before, after], data["time"], data["v(vp)"])
    return float(vi[1] - vi[0]), float(vp[1] - vp[0])


# Bench

def run(corner=None, run_dir=None):
    started = time.time()
    context = spice.Context.from_environment(corner)
    run_dir = Path(run_dir or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "runs" / f"pump_{context.corner}")
    run_dir.mkdir(parents=True, exist_ok=True)
    log(f"corner {context.corner}, vdd {context.vdd:g} V, {context.temp:g} C, run folder {run_dir}")
    check_cells(context)

    # Measure the oscillator gain and set the trim
    log("oscillator gain")
    band, kv, _ = oscillator_gain(context, run_dir)
    log("pump current and resistor")
    code, ip10, resistor, vmid_level = calibrate(context, run_dir, kv)

    # Run the pumps in lock
    log("lock ripple")
    spur_dbc, ripple = spur(context, run_dir, code, kv)
    log(f"reference spur {spur_dbc:.2f} dBc")
    log("integral pump charge with vi held")
    zero, errors, charges, skew, width_gain = held_charges(context, run_dir, code, vmid_level)
    gain_linearity, dead_zone, slope = linearity(errors, charges, zero["mid"])
    log(f"integral gain {slope * 1e6:.2f} uA, linearity {gain_linearity:.2f} %, dead zone {dead_zone:g} ps")

    # Check the pump signs
    log("pump sign")
    dvi, dvp = sign_case(context, run_dir, code)
    sign_ok = int(dvi > 0 and dvp < 0)
    log(f"vi {dvi * 1e3:+.2f} mV, vp {dvp * 1e3:+.2f} mV after {SIGN_PULSES} up pulses")

    figures = {
        "ref_spur_dbc": spur_dbc,
        "int_charge_fc_mid": zero["mid"] * 1e15,
        "int_charge_fc_lo": zero["lo"] * 1e15,
        "int_charge_fc_hi": zero["hi"] * 1e15,
        "int_charge_worst_fc": max(abs(value) for value in zero.values()) * 1e15,
        "gain_linearity_pct": gain_linearity,
        "dead_zone_ps": dead_zone,
        "sign_ok": sign_ok,
        "sign_dvi_mv": dvi * 1e3,
        "sign_dvp_mv": dvp * 1e3,
        "kv_mhz_per_v": kv / 1e6,
        "band": band,
        "trim_code": code,
        "ip_code10_ua": ip10 * 1e6,
        "r_kohm": resistor / 1e3,
        "int_gain_ua": slope * 1e6,
        "pulse_skew_ps": skew * 1e12,
        "pulse_width_gain": width_gain,
        "ripple_mv": ripple * 1e3,
        "wall_seconds": time.time() - started,
    }
    worst = max(abs(zero[name]) for name in zero) * 1e15
    log(f"worst integral charge {worst:.3f} fC a cycle against {CHARGE_LIMIT_FC} fC, "
        f"{time.time() - started:.0f} s in all")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="charge pumps in lock: spur, integral charge, gain, sign")
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--run", help="run folder")
    args = parser.parse_args(argv)
    try:
        figures = run(args.corner, args.run)
    except (spice.SimulationError, measure.MeasureError, KeyError, IndexError) as error:
        sys.exit(f"pump: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
