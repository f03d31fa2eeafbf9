"""Charge pump bench."""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from agaris import corners, measure, spice, vco_sweep

BENCHES = spice.ROOT / "benches"
FREF = 62.5e6
PERIOD = 1 / FREF
FIRST_EDGE = 6e-9
TARGET = 1e9
DIVIDE = 16
CROSSOVER = 3e6
BAND_BITS = 4
TRIM_BITS = 6
BASE_UNITS = 8
GAIN_OFFSETS = (-0.1, 0.1)
CURRENT_CODES = (0, 10, 32, 63)
ROW_CODES = (0, 32, 63)
CURRENT_OFFSETS = np.linspace(-0.3, 0.3, 7)
INTEGRAL_CODES = (10, 32)
LEVELS = {"lo": -0.3, "mid": 0.0, "hi": 0.3}
ZERO_CYCLES = 3
SIGN_PULSES = 10
CHARGE_LIMIT_FC = 0.3

CELLS = {
    "pfd": "ref fb hold up upb dn dnb lock_win vdd vss",
    "cp_prop": "up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 iref vp vdd vss",
    "cp_int": "up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 iref preset preset_sel1 preset_sel0 "
              "vmid vpre_lo vpre_hi vi vdd vss",
    "loop_filter": "vp vi vmid vss",
    **vco_sweep.PORTS,
}


def log(message):
    print(f"pump: {message}", file=sys.stderr, flush=True)


def subckt_ports(context, name):
    """Port list of a cell in the run's netlist or the files it includes, or None."""
    texts = [context.netlist]
    for match in re.finditer(r"^\s*\.include\s+\"?([^\"\s]+)", context.netlist, re.I | re.M):
        path = Path(match.group(1))
        if path.is_file():
            texts.append(path.read_text(errors="replace"))
    text = re.sub(r"\n\+", " ", "\n".join(texts))
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.I | re.M)
    if not match:
        return None
    return [port for port in match.group(1).split() if "=" not in port]


def check_cells(context, names=CELLS):
    """Every block of the bench must be a real cell with the agreed ports."""
    for name in names:
        actual = subckt_ports(context, name)
        if actual is None:
            raise spice.SimulationError(f"the run's netlist has no {name} cell")
        if actual != CELLS[name].split():
            raise spice.SimulationError(f"{name} ports are {' '.join(actual)}, expected {CELLS[name]}")


# Decks

def deck(name, params=None, lists=None):
    """Title and body of benches/NAME.sp, with .param values and control lists replaced."""
    path = BENCHES / f"{name}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise spice.SimulationError(f"cannot read {path}: {error}") from None
    for key, value in (params or {}).items():
        pattern = rf"^(\.param\b[^\n]*\b{re.escape(key)}=)\S+"
        text, count = re.subn(pattern, lambda match: f"{match.group(1)}{value:.6g}", text, flags=re.M)
        if count != 1:
            raise spice.SimulationError(f"{path.name} has {count} .param values named {key}")
    for key, values in (lists or {}).items():
        items = " ".join(f"{value:.6g}" for value in values)
        text, count = re.subn(rf"^(\s*set\s+{re.escape(key)}\s*=\s*\().*\)\s*$",
                              lambda match: f"{match.group(1)} {items} )", text, flags=re.M)
        if count != 1:
            raise spice.SimulationError(f"{path.name} has {count} control lists named {key}")
    title, _, body = text.partition("\n")
    return title, body


def run_deck(context, run_dir, name, params=None, lists=None, tag=None):
    title, body = deck(name, params, lists)
    return spice.run(context, body, run_dir, tag or name, title=title)


def vectors(log_text):
    """name = v1 v2 ... lines of a log, each as an array."""
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$", line)
        if not match:
            continue
        try:
            values = np.array([float(field) for field in match.group(2).split()])
        except ValueError:
            continue
        if values.size and np.all(np.isfinite(values)):
            found[match.group(1)] = values
    return found


def scalar(found, key, where):
    if key not in found or found[key].size != 1:
        raise measure.MeasureError(f"{where}: no single {key} in the log")
    return float(found[key][0])


# Oscillator gain

def band_frequencies(context, run_dir, band, offsets):
    """Ring frequency of one band at each offset of vi from vmid, vp at vmid."""
    log_text = run_deck(context, run_dir, "pump_gain", {"band": band}, {"offsets": offsets},
                        tag=f"gain_band{band:02d}")
    found = vectors(log_text)
    freq = []
    for index, offset in enumerate(offsets):
        where = f"band {band} at vi - vmid {offset:+.2f} V"
        if scalar(found, f"tail_{index}", where) < 0.5:
            raise measure.MeasureError(f"{where}: the bias did not start")
        if scalar(found, f"swing_{index}", where) < 0.05:
            raise measure.MeasureError(f"{where}: the ring does not oscillate")
        value = scalar(found, f"freq_{index}", where)
        if not 0.2e9 < value < 3e9:
            raise measure.MeasureError(f"{where}: {value / 1e9:.3f} GHz is no ring frequency")
        freq.append(value)
    return np.array(freq)


def choose_band(centre, bands=2 ** BAND_BITS, target=TARGET):
    """Bisect for the last band below the target, then take the nearer of it and the next."""
    cache = {}

    def frequency(band):
        if band not in cache:
            cache[band] = centre(band)
        return cache[band]

    low, high = 0, bands - 1
    while low < high:
        middle = (low + high + 1) // 2
        if frequency(middle) <= target:
            low = middle
        else:
            high = middle - 1
    candidates = [band for band in (low, low + 1) if band < bands]
    return min(candidates, key=lambda band: abs(frequency(band) - target)), cache


def local_gain(offsets, freq, target=TARGET):
    """Slope of the segment that holds the target, or of the end segment nearer to it, and
    the offset at which the curve meets the target (extrapolated past the ends)."""
    offsets = measure._increasing("offsets", offsets, 2)
    freq = measure._array("freq", freq, 2)
    if offsets.size != freq.size:
        raise measure.MeasureError(f"{offsets.size} offsets and {freq.size} frequencies")
    if np.any(np.diff(freq) <= 0):
        raise measure.MeasureError(f"frequency does not rise with vi: {freq}")
    segment = int(np.clip(np.searchsorted(freq, target) - 1, 0, offsets.size - 2))
    slope = (freq[segment + 1] - freq[segment]) / (offsets[segment + 1] - offsets[segment])
    return float(slope), float(offsets[segment] + (target - freq[segment]) / slope)


def oscillator_gain(context, run_dir):
    """Band nearest 1 GHz at vi = vmid, then Kv at the lock point in that band."""
    def centre(band):
        value = float(band_frequencies(context, run_dir, band, [0.0])[0])
        log(f"band {band}: {value / 1e9:.4f} GHz at vi = vmid")
        return value

    band, cache = choose_band(centre)
    outer = band_frequencies(context, run_dir, band, list(GAIN_OFFSETS))
    offsets = [GAIN_OFFSETS[0], 0.0, GAIN_OFFSETS[1]]
    freq = [outer[0], cache[band], outer[1]]
    kv, lock_level = local_gain(offsets, freq)
    log(f"band {band}, vi - vmid {lock_level:+.3f} V at 1 GHz, Kv {kv / 1e6:.0f} MHz/V")
    return band, kv, lock_level


# Proportional pump current

def pump_currents(context, run_dir, codes=CURRENT_CODES):
    """Unit current, filter resistor, vmid, and the pump currents at each code.

    currents holds ("sink", code) and ("source", code) of cp_prop against vp - vmid over
    CURRENT_OFFSETS, ("integral", code) of cp_int's up current with vi at vmid (repeated over the
    same sweep), and "integral_vi", cp_int's up current at code 10 with vi at vmid and vmid + 0.3 V.
    """
    codes = [int(code) for code in codes]
    if not codes or any(not 0 <= code < 2 ** TRIM_BITS for code in codes):
        raise measure.MeasureError(f"codes must lie in 0 to {2 ** TRIM_BITS - 1}, got {codes}")
    found = vectors(run_deck(context, run_dir, "pump_current", lists={"codes": codes}))
    unit = scalar(found, "iu_a", "pump_current")
    resistor = scalar(found, "r_ohm", "pump_current")
    vmid_level = scalar(found, "vmid_v", "pump_current")
    if not 1e-6 < unit < 30e-6 or not 1e3 < resistor < 20e3:
        raise measure.MeasureError(f"Iu {unit * 1e6:.2f} uA or R {resistor:.0f} ohm out of range")
    currents = {}
    for code in codes:
        for side in ("sink", "source"):
            key = f"{side}{code}"
            if key not in found or found[key].size != CURRENT_OFFSETS.size:
                raise measure.MeasureError(f"pump_current: no {CURRENT_OFFSETS.size} values of {key}")
            currents[side, code] = found[key]
    for code in codes:
        key = f"integral{code}"
        if key not in found or found[key].size != CURRENT_OFFSETS.size:
            raise measure.MeasureError(f"pump_current: no {CURRENT_OFFSETS.size} values of {key}")
        currents["integral", code] = found[key]
    if "integral_vi" not in found or found["integral_vi"].size != 2:
        raise measure.MeasureError("pump_current: no two values of integral_vi")
    currents["integral_vi"] = found["integral_vi"]
    return unit, resistor, vmid_level, currents


def current_error(unit, currents, offsets, codes=ROW_CODES):
    """Worst error of the pump current from unit (8 + code), in percent, with its side, code and offset."""
    unit = measure._scalar("unit", unit, positive=True)
    offsets = measure._array("offsets", offsets, 1)
    worst = None
    for code in codes:
        for side in ("sink", "source"):
            if (side, code) not in currents:
                raise measure.MeasureError(f"no {side} current at code {code}")
            values = measure._array(f"{side} {code}", currents[side, code], 1)
            if values.size != offsets.size:
                raise measure.MeasureError(f"{side} {code}: {values.size} currents for {offsets.size} offsets")
            errors = 100 * (values / (unit * (BASE_UNITS + code)) - 1)
            index = int(np.argmax(np.abs(errors)))
            if worst is None or abs(errors[index]) > abs(worst[0]):
                worst = (float(errors[index]), side, code, float(offsets[index]))
    if worst is None:
        raise measure.MeasureError("no codes to judge")
    return worst


def output_resistance(offsets, values):
    """Small-signal resistance of a current against its voltage, from the points either side of zero."""
    offsets = measure._increasing("offsets", offsets, 3)
    values = measure._array("values", values, 3)
    if values.size != offsets.size:
        raise measure.MeasureError(f"{values.size} currents for {offsets.size} offsets")
    middle = int(np.argmin(np.abs(offsets)))
    if middle in (0, offsets.size - 1):
        raise measure.MeasureError("the offsets do not surround zero")
    slope = (values[middle + 1] - values[middle - 1]) / (offsets[middle + 1] - offsets[middle - 1])
    return math.inf if slope == 0 else float(abs(1 / slope))


def trim_code(kv, resistor, ip_code10, divide=DIVIDE, crossover=CROSSOVER):
    """Code that gives Kv Ip R = 2 pi N fc, from Ip measured at code 10."""
    kv = measure._scalar("kv", kv, positive=True)
    resistor = measure._scalar("resistor", resistor, positive=True)
    unit = measure._scalar("ip_code10", ip_code10, positive=True) / (BASE_UNITS + 10)
    wanted = 2 * math.pi * divide * crossover / (kv * resistor)
    return int(np.clip(round(wanted / unit) - BASE_UNITS, 0, 2 ** TRIM_BITS - 1)), wanted


# Integral pump charge with vi held

def cycle_charges(t, current, cycles, first=FIRST_EDGE, period=PERIOD):
    """Charge of a current over each reference cycle, centred on its edge and clipped to the record."""
    time_axis, values = measure._wave(t, current=current)
    cycles = measure._count("cycles", cycles)
    period = measure._scalar("period", period, positive=True)
    charges = []
    for cycle in range(cycles):
        centre = first + cycle * period
        start = max(centre - period / 2, time_axis[0])
        stop = min(centre + period / 2, time_axis[-1])
        if stop - start < period / 2:
            raise measure.MeasureError(f"cycle {cycle} has {stop - start:.3g} s of record, less than half a period")
        charges.append(measure.average(time_axis, values, start, stop) * (stop - start))
    return np.array(charges)


def run_charges(path, cycles):
    """Charge into vi in each cycle of a held run."""
    data = measure.read_wrdata(path)
    for key in ("i(vammeter)", "v(vi)", "v(vmid)"):
        if key not in data:
            raise measure.MeasureError(f"{path} has no {key}")
    return cycle_charges(data["time"], data["i(vammeter)"], cycles)


def deck_steps(name="pump"):
    """Phase steps that the held deck runs, in seconds and as written."""
    _, body = deck(name)
    match = re.search(r"^\s*foreach\s+step\s+(.+)$", body, re.M)
    if not match:
        raise spice.SimulationError(f"{name}.sp has no phase step loop")
    scale = {"p": 1e-12, "n": 1e-9}
    steps, names = [], match.group(1).split()
    for field in names:
        number = re.fullmatch(r"(-?[0-9.]+)([pn])", field)
        if not number:
            raise spice.SimulationError(f"{name}.sp: phase step {field!r} is not in ps or ns")
        steps.append(float(number.group(1)) * scale[number.group(2)])
    return steps, names


def linearity(errors, charges, zero_charge):
    """Worst deviation from the line through the largest steps, the dead zone and the gain (C/s).

    A step is dead when it moves the charge from its zero-error value by less than half of what
    the gain predicts. The dead zone is the largest such step.
    """
    errors = measure._array("errors", errors, 2)
    charges = measure._array("charges", charges, 2)
    zero_charge = measure._scalar("zero_charge", zero_charge)
    if errors.size != charges.size:
        raise measure.MeasureError(f"{errors.size} phase steps and {charges.size} charges")
    if np.any(errors == 0):
        raise measure.MeasureError("a phase step of zero has no gain")
    largest = float(np.max(np.abs(errors)))
    high = np.flatnonzero(np.isclose(errors, largest, rtol=1e-6, atol=0))
    low = np.flatnonzero(np.isclose(errors, -largest, rtol=1e-6, atol=0))
    if high.size != 1 or low.size != 1:
        raise measure.MeasureError("the largest step must be run once with each sign")
    slope = (charges[high[0]] - charges[low[0]]) / (2 * largest)
    if slope <= 0:
        raise measure.MeasureError(f"pump gain is not positive: {slope:.4g} C/s")
    intercept = (charges[high[0]] + charges[low[0]]) / 2
    deviation = np.abs(charges - (intercept + slope * errors)) / (slope * largest)
    dead = np.abs(errors)[(charges - zero_charge) / errors < slope / 2]
    return 100 * float(np.max(deviation)), float(dead.max()) if dead.size else 0.0, float(slope)


def zero_charge_offset(zero_charge, slope):
    """Phase error (fb late is positive) at which the net charge a cycle is zero."""
    zero_charge = measure._scalar("zero_charge", zero_charge)
    slope = measure._scalar("slope", slope, positive=True)
    return -zero_charge / slope


def held_charges(context, run_dir, code, vmid_level):
    """Net charge a cycle at zero error at three vi levels, and the first cycle's charge against phase error.

    The zero-error figure is the last of three cycles, because the matching loop moves the second
    cycle's charge by about 0.06 fC. The phase steps run one cycle each, so they are compared with
    the first cycle of the zero-error run.
    """
    run_deck(context, run_dir, "pump", {"code": code, "vmid_level": vmid_level})
    folder = Path(run_dir)
    level = measure.average(*(measure.read_wrdata(folder / "zero_mid.txt")[key] for key in ("time", "v(vmid)")))
    if abs(level - vmid_level) > 5e-3:
        raise measure.MeasureError(f"vmid is {level:.4f} V in the held run and {vmid_level:.4f} V in the current run")
    zero, first = {}, None
    for name in LEVELS:
        charges = run_charges(folder / f"zero_{name}.txt", ZERO_CYCLES)
        zero[name] = float(charges[-1])
        if name == "mid":
            first = float(charges[0])
        log(f"vi at vmid {LEVELS[name]:+.1f} V: {zero[name] * 1e15:+.4f} fC a cycle")
    steps, names = deck_steps()
    charges = np.array([run_charges(folder / f"step{name}.txt", 1)[0] for name in names])
    for step, charge in zip(steps, charges):
        log(f"phase error {step * 1e12:+6.1f} ps: {charge * 1e15:+.4f} fC")
    return zero, first, np.array(steps), charges


# Lock ripple and reference spur

def lock_spur(context, run_dir, code, offset, kv):
    run_deck(context, run_dir, "pump_lock", {"code": code, "offset": offset})
    data = measure.read_wrdata(Path(run_dir) / "lock.txt")
    control = data["v(vi)"] - data["v(vp)"]
    ripple = float(np.max(control) - np.min(control))
    log(f"vi - vp ripple {ripple * 1e3:.3f} mV peak to peak at {offset * 1e12:+.1f} ps")
    return measure.spur_dbc(data["time"], control, FREF, kv), ripple


# Sign of the two pumps

def sign_change(t, vi, vp, up, vdd, pulses=SIGN_PULSES):
    """Change of vi and vp from before the first up pulse to after the last."""
    time_axis, vi, vp, up = measure._wave(t, vi=vi, vp=vp, up=up)
    vdd = measure._scalar("vdd", vdd, positive=True)
    rises = measure.crossings(time_axis, up, vdd / 2, "rise")
    falls = measure.crossings(time_axis, up, vdd / 2, "fall")
    if rises.size != pulses or falls.size != pulses:
        raise measure.MeasureError(f"{rises.size} up pulses reached the pumps, expected {pulses}")
    before = rises[0] - 0.5e-9
    after = min(falls[-1] + 0.5e-9, time_axis[-1])
    if before < time_axis[0]:
        raise measure.MeasureError("the first up pulse starts too early to see vi and vp before it")
    change_vi = np.interp(after, time_axis, vi) - np.interp(before, time_axis, vi)
    change_vp = np.interp(after, time_axis, vp) - np.interp(before, time_axis, vp)
    return float(change_vi), float(change_vp)


def sign_case(context, run_dir, code=10):
    run_deck(context, run_dir, "pump_sign", {"code": code})
    data = measure.read_wrdata(Path(run_dir) / "sign.txt")
    return sign_change(data["time"], data["v(vi)"], data["v(vp)"], data["v(up)"], context.vdd)


# Bench

def run(corner=None, run_dir=None, extracted=False):
    started = time.time()
    context = spice.Context.from_environment(corner, extracted=extracted)
    run_dir = Path(run_dir or os.environ.get("SIGNOFF_DIR")
                   or spice.ROOT / "runs" / f"pump_{context.corner}{spice.view_suffix(extracted)}")
    run_dir.mkdir(parents=True, exist_ok=True)
    log(f"corner {context.corner}, vdd {context.vdd:g} V, {context.temp:g} C, run folder {run_dir}")
    check_cells(context)

    # Measure the oscillator gain
    log("oscillator gain")
    band, kv, lock_level = oscillator_gain(context, run_dir)

    # Measure the proportional current and set the trim
    log("proportional pump current")
    unit, resistor, vmid_level, currents = pump_currents(context, run_dir)
    middle = int(np.argmin(np.abs(CURRENT_OFFSETS)))
    ip = {code: 0.5 * (currents["sink", code][middle] + currents["source", code][middle]) for code in CURRENT_CODES}
    error, side, worst_code, worst_offset = current_error(unit, currents, CURRENT_OFFSETS)
    log(f"Iu {unit * 1e6:.3f} uA, R {resistor / 1e3:.3f} kohm, worst Ip error {error:+.2f} % "
        f"({side}, code {worst_code}, vp - vmid {worst_offset:+.2f} V)")
    code, wanted = trim_code(kv, resistor, ip[10])
    log(f"wanted Ip {wanted * 1e6:.1f} uA, code {code}")
    rout = {name: output_resistance(CURRENT_OFFSETS, currents[name, 10]) for name in ("sink", "source")}
    integral = {code: float(currents["integral", code][middle]) for code in INTEGRAL_CODES}
    step = currents["integral_vi"][1] - currents["integral_vi"][0]
    rout["integral"] = math.inf if step == 0 else abs(0.3 / step)

    # Hold vi and measure the integral pump's charge
    log("integral pump charge with vi held")
    zero, first, steps, charges = held_charges(context, run_dir, code, vmid_level)
    gain_linearity, dead_zone, slope = linearity(steps, charges, first)
    offset = zero_charge_offset(zero["mid"], slope)
    log(f"integral gain {slope * 1e6:.2f} uA, linearity {gain_linearity:.2f} %, dead zone {dead_zone * 1e12:g} ps, "
        f"zero charge at {offset * 1e12:+.1f} ps")

    # Run the loop at its static offset
    log("lock ripple")
    spur_dbc, ripple = lock_spur(context, run_dir, code, offset, kv)
    log(f"reference spur {spur_dbc:.2f} dBc")

    # Check the pump signs
    log("pump sign")
    change_vi, change_vp = sign_case(context, run_dir, code)
    log(f"vi {change_vi * 1e3:+.2f} mV, vp {change_vp * 1e3:+.2f} mV after {SIGN_PULSES} up pulses")

    worst = max(abs(value) for value in zero.values())
    figures = {
        "ref_spur_dbc": spur_dbc,
        "lock_offset_ps": offset * 1e12,
        "int_charge_fc_mid": zero["mid"] * 1e15,
        "int_charge_fc_lo": zero["lo"] * 1e15,
        "int_charge_fc_hi": zero["hi"] * 1e15,
        "int_charge_worst_fc": worst * 1e15,
        "gain_linearity_pct": gain_linearity,
        "dead_zone_ps": dead_zone * 1e12,
        "int_gain_ua": slope * 1e6,
        "ip_error_worst_pct": abs(error),
        "ip_error_signed_pct": error,
        "ip_error_worst_code": worst_code,
        "ip_error_worst_vp_mv": worst_offset * 1e3,
        "ip_error_worst_sink": int(side == "sink"),
        "ip_code10_ua": ip[10] * 1e6,
        "ip_code32_ua": ip[32] * 1e6,
        "ii_code10_ua": integral[10] * 1e6,
        "ii_code32_ua": integral[32] * 1e6,
        "rout_sink_kohm": rout["sink"] / 1e3,
        "rout_source_kohm": rout["source"] / 1e3,
        "rout_integral_up_mohm": rout["integral"] / 1e6,
        "iu_ua": unit * 1e6,
        "r_kohm": resistor / 1e3,
        "vmid_v": vmid_level,
        "sign_ok": int(change_vi > 0 and change_vp < 0),
        "sign_dvi_mv": change_vi * 1e3,
        "sign_dvp_mv": change_vp * 1e3,
        "kv_mhz_per_v": kv / 1e6,
        "lock_vi_mv": lock_level * 1e3,
        "band": band,
        "trim_code": code,
        "ripple_mv": ripple * 1e3,
        "wall_seconds": time.time() - started,
    }
    log(f"worst integral charge {worst * 1e15:.3f} fC a cycle against {CHARGE_LIMIT_FC} fC, "
        f"{time.time() - started:.0f} s in all")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="charge pumps: current, integral charge, gain, spur in lock, sign")
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--run", help="run folder")
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the ring's extracted view from build/pex (make gds), outside signoff")
    args = parser.parse_args(argv)
    try:
        figures = run(args.corner, args.run, args.extracted)
    except (spice.SimulationError, measure.MeasureError, corners.CornerError, KeyError, IndexError, OSError) as error:
        sys.exit(f"pump: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
