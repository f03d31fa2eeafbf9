"""Jitter estimate of the locked loop"""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from agaris import measure, presets, spice, stages, vco_sweep
from model import linear, noise
from model.params import Curve, Params, ParamsError

BENCHES = spice.ROOT / "benches"
BIAS_POINTS = 12
WHITE_FREQUENCY = 1e9
STAGES = tuple(stages.OUTPUTS)
TAIL_STEP = 5e-3
SUPPLY_STEP = 20e-3
RIPPLE_HZ = 1e6
RIPPLE_V = 18e-3
SUPPLY_LIMIT_PP = 15e-12
LINEARITY_TOLERANCE = 0.15
SOURCES = ("ring", "bias", "vmid", "resistor", "pumps", "divider", "detector")
SOURCES_BY_VIEW = {"schematic": "schematic", "extracted layout": "schematic with the extracted ring"}

# Each stage's ISF is fitted to four harmonics from 13 kicks, so no gap in its kicks'
# phases may exceed 0.6 of the fourth harmonic's period.
HARMONICS = 4
MAX_PHASE_GAP = 0.15

# The ring's shifts read the same to 0.05 % whether a cycle, half or two are left out
# after each kick, so a stretch between kicks needs only three crossings after one cycle.
KICK_SETTLE = 1.0
KICK_CROSSINGS = 3


class JitterError(RuntimeError):
    pass


def log(message):
    print(f"jitter: {message}", file=sys.stderr, flush=True)


# Decks

def fill(text, params=None, lists=None, nodes=None):
    """A deck with .param values and compose lists replaced, each name there once, and
    nodes renamed wherever they stand as a whole word."""
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^(\.param\b[^\n]*?\s{re.escape(name)}=)(\S+)", re.M)
        if len(pattern.findall(text)) != 1:
            raise JitterError(f"deck has no single .param {name}")
        text = pattern.sub(lambda match: f"{match.group(1)}{value:.9g}", text)
    for name, values in (lists or {}).items():
        pattern = re.compile(rf"^(\s*compose\s+{re.escape(name)}\s+values)\s[^\n]*$", re.M)
        if len(pattern.findall(text)) != 1:
            raise JitterError(f"deck has no single compose {name}")
        if len(values) == 0:
            raise JitterError(f"list {name} is empty")
        # compose reads "1 -2" as a subtraction
        items = " ".join(f"({value:.9g})" if value < 0 else f"{value:.9g}" for value in values)
        text = pattern.sub(lambda match: f"{match.group(1)} {items}", text)
    for name, new in (nodes or {}).items():
        text, count = re.subn(rf"(?<=\s){re.escape(name)}(?=\s|$)", new, text, flags=re.M)
        if count == 0:
            raise JitterError(f"deck has no node {name}")
    return text


def run_deck(context, name, run_dir, params=None, lists=None, nodes=None, folder=None):
    """Run benches/NAME.sp in run_dir/NAME (or run_dir/folder) with filled values; its log and folder."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise JitterError(f"no deck {path}")
    lines = fill(path.read_text(), params, lists, nodes).splitlines()
    folder = Path(run_dir) / (folder or name)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    output = spice.run(context, "\n".join(lines[1:]), folder, name, title=lines[0])
    return output, folder


def with_stage(context, run_dir):
    """The context with the ring stage's schematic added where its netlist has no vco_stage.

    A drawn ring comes as one flat cell, so the stage-noise decks take the stage from
    circuits/vco.sp. Its device noise at the bias points does not depend on the wiring,
    and the bias points, levels and impulse sensitivity still come from the drawn ring.
    """
    if vco_sweep.subckt_ports(context, "vco_stage") is not None:
        return context
    schematic = spice.RING.read_text()
    stages = [block for block in spice.subcircuits(schematic, str(spice.RING)) if block.name == "vco_stage"]
    if not stages:
        raise JitterError("circuits/vco.sp has no vco_stage")
    stage = "\n".join(spice.logical_lines(schematic)[stages[0].first:stages[0].last + 1])
    folder = Path(run_dir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vco_stage.sp").write_text(f"* vco_stage, copied from circuits/vco.sp\n{stage}\n")
    log("the ring is one flat cell, so the stage noise runs on the stage's schematic")
    return spice.Context(context.corner, context.header,
                         context.netlist + f".include {(folder / 'vco_stage.sp').resolve()}\n", context.signoff)


def squared(spectrum):
    """A spectrum's frequencies and its density squared."""
    return spectrum[0], spectrum[1] ** 2


def require(found, name, source):
    if name not in found:
        raise JitterError(f"{source}: no {name} in the log")
    return found[name]


def read_record(path):
    """A wrdata record with repeated time points (breakpoints at print precision) dropped."""
    rows = _table(path)
    names, data = rows
    _, keep = np.unique(data[:, 0], return_index=True)
    data = data[keep]
    if data.shape[0] < 10:
        raise measure.MeasureError(f"{path}: too few points")
    return {name: data[:, index] for index, name in enumerate(names)}


def _table(path):
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    names = lines[0].split() if lines else []
    if not names or any(re.fullmatch(r"[-+0-9.eE]+", name) for name in names):
        raise measure.MeasureError(f"{path}: no header of names")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise measure.MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if data.ndim != 2 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: no usable rows")
    return names, data


def read_spectrum(path, column):
    """Frequency and one density column of a .noise wrdata file."""
    names, data = _table(path)
    if names[0] != "frequency" or column not in names:
        raise measure.MeasureError(f"{path}: no frequency and {column} columns")
    frequency, density = data[:, 0], data[:, names.index(column)]
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise measure.MeasureError(f"{path}: frequencies do not rise or a density is not positive")
    return frequency, density


# Ring impulse sensitivity

@dataclass
class Sensitivity:
    """One stage's ISF against the phase of ck, from kicks on that stage's outputs."""
    stage: int
    period: float
    phases: np.ndarray
    shifts: np.ndarray
    charges: np.ndarray
    coefficients: np.ndarray
    half_phases: np.ndarray = field(default_factory=lambda: np.zeros(0))
    half_shifts: np.ndarray = field(default_factory=lambda: np.zeros(0))
    half_charges: np.ndarray = field(default_factory=lambda: np.zeros(0))

    def at(self, phases):
        """ISF in s/C at phases in cycles."""
        return noise.fourier_eval(self.coefficients, phases)

    def rms(self):
        """ISF's rms over the cycle, in s/C."""
        harmonics = self.coefficients[1:]
        return math.sqrt(self.coefficients[0] ** 2 + float(np.sum(harmonics ** 2)) / 2)


def column(net, kind="v"):
    return f"{kind}({net})"


def extract_sensitivity(data, harmonics=HARMONICS):
    """Each stage's ISF from a record of kicks on the stages' outputs in turn, and the
    half kicks' shifts against the fits' prediction (1 when the ring is linear)."""
    names = [column("ck_p"), column("ck_n")]
    names += [column(f"vsense_{size}{stage}", "i") for stage in STAGES for size in ("full", "half")]
    for name in names:
        if name not in data:
            raise measure.MeasureError(f"kick record has no {name}")
    time_axis = data["time"]
    ring = data[column("ck_p")] - data[column("ck_n")]
    crossings = measure.crossings(time_axis, ring, 0.0, "both")
    rises = measure.crossings(time_axis, ring, 0.0, "rise")
    if rises.size < 20:
        raise measure.MeasureError(f"{rises.size} ring cycles in the kick record")
    period = float(np.median(np.diff(rises)))

    # Find every stage's kicks and their charges
    kicks = {}
    for stage in STAGES:
        full = noise.pulses(time_axis, data[column(f"vsense_full{stage}", "i")])
        half = noise.pulses(time_axis, data[column(f"vsense_half{stage}", "i")])
        if full[0].size < 2 * harmonics + 1 or half[0].size < 1:
            raise measure.MeasureError(f"stage {stage}: {full[0].size} full and {half[0].size} half kicks found")
        kicks[stage] = (full, half)
    times = np.concatenate([part[0] for stage in STAGES for part in kicks[stage]])
    if np.unique(times).size != times.size:
        raise measure.MeasureError("two kicks land at the same time")
    order = np.argsort(times)
    shifts = np.empty_like(times)
    shifts[order] = noise.kick_shifts(crossings, times[order], period, KICK_SETTLE, KICK_CROSSINGS)
    phases = noise.kick_phases(rises, times, period)

    # Fit each stage's full kicks and keep its half ones
    found = []
    start = 0
    for stage in STAGES:
        (full_times, full_charges), (half_times, half_charges) = kicks[stage]
        full = slice(start, start + full_times.size)
        half = slice(full.stop, full.stop + half_times.size)
        start = half.stop
        gap = noise.largest_gap(phases[full])
        if gap > MAX_PHASE_GAP:
            raise measure.MeasureError(f"stage {stage}: kick phases leave {gap:.2f} of the cycle unsampled")
        coefficients = noise.fourier_fit(phases[full], shifts[full] / full_charges, harmonics)
        found.append(Sensitivity(stage, period, phases[full], shifts[full], full_charges, coefficients,
                                 phases[half], shifts[half], half_charges))

    # Check the half kicks against the fits
    predicted = np.concatenate([item.at(item.half_phases) * item.half_charges for item in found])
    measured = np.concatenate([item.half_shifts for item in found])
    if np.sum(predicted ** 2) == 0:
        raise measure.MeasureError("the ring shows no sensitivity to the kicks")
    return found, float(np.sum(measured * predicted) / np.sum(predicted ** 2))


def kick_nodes(netlist):
    """The kick deck's names for stage 1's outputs, as the run's ring names them."""
    nets = stages.output_nets(netlist)
    return {f"xvco.{net}": f"xvco.{nets[net]}" for net in stages.OUTPUTS[1] if nets[net] != net}


def first_kick(data):
    firsts = [noise.pulses(data["time"], data[column(f"vsense_full{stage}", "i")])[0] for stage in STAGES]
    if any(times.size == 0 for times in firsts):
        raise measure.MeasureError("a stage has no kick in the record")
    return min(float(times[0]) for times in firsts)


def bias_points(data, period, stage, count=BIAS_POINTS):
    """A stage's inputs at count phases of ck in an undisturbed cycle."""
    time_axis = data["time"]
    ring = data[column("ck_p")] - data[column("ck_n")]
    rises = measure.crossings(time_axis, ring, 0.0, "rise")
    before = rises[rises < first_kick(data) - period]
    if before.size == 0:
        raise measure.MeasureError("no whole cycle before the first kick")
    phases = np.arange(count) / count
    times = before[-1] + phases * period
    net_p, net_n = stages.INPUTS[stage]
    for net in (net_p, net_n):
        if column(net) not in data:
            raise measure.MeasureError(f"kick record has no {column(net)}")
    return phases, np.interp(times, time_axis, data[column(net_p)]), np.interp(times, time_axis, data[column(net_n)])


def swing_levels(data, period, stage, cycles=3):
    """Highest and lowest levels of a stage's input and output over the cycles before the first kick."""
    start = first_kick(data)
    window = (data["time"] > start - cycles * period) & (data["time"] < start)
    if window.sum() < 10:
        raise measure.MeasureError("too few points before the first kick")
    inputs, outputs = data[column(stages.INPUTS[stage][0])][window], data[column(stages.OUTPUTS[stage][0])][window]
    return {"in_high": float(inputs.max()), "in_low": float(inputs.min()),
            "out_high": float(outputs.max()), "out_low": float(outputs.min())}


# Estimate

@dataclass
class Estimate:
    carrier: float
    kv: float
    trim: int
    frequency: np.ndarray
    free: dict
    shaped: dict
    figures: dict
    source: str = "schematic"


def _offset(params, band, vi):
    if band not in params.curves:
        raise ParamsError(f"no tuning curve for band {band}")
    offset = float(vi) - params.vmid
    if not abs(offset) <= params.control_limit:
        raise ParamsError(f"vi = {vi:.3f} V lies {offset:+.3f} V from vmid, outside the tuning span")
    return offset


def ring_frequency(path):
    data = read_record(path)
    return measure.frequency(data["time"], data["v(ck_p)"] - data["v(ck_n)"], 0.0, skip=2)


def ring_gains(context, run_dir, band, offset, cases=("tail", "supply")):
    """Ring gains to the tail line and to its own supply, with the mean frequency of each pair
    of steps (CASE_centre), and with base its frequency at the lock point."""
    steps = {"base": [(0, 0)], "tail": [(-TAIL_STEP, 0), (TAIL_STEP, 0)], "supply": [(0, -SUPPLY_STEP), (0, SUPPLY_STEP)]}
    if (not cases or any(case not in steps for case in cases) or len(set(cases)) != len(cases)
            or "base" in cases[1:]):
        raise JitterError(f"ring cases must be any of base, tail and supply, base first, not {cases}")
    plan = [step for case in cases for step in steps[case]]
    _, folder = run_deck(context, "jitter_ring", run_dir, {"band": band, "offset": offset},
                         {"tail_steps": [step[0] for step in plan], "supply_steps": [step[1] for step in plan]})
    frequencies = [ring_frequency(folder / f"case_{index}.txt") for index in range(len(plan))]
    result = {}
    index = 0
    for case in cases:
        if case == "base":
            result["frequency"] = frequencies[index]
            index += 1
            continue
        low, high = frequencies[index], frequencies[index + 1]
        step = 2 * (TAIL_STEP if case == "tail" else SUPPLY_STEP)
        result[case] = (high - low) / step
        result[f"{case}_centre"] = (high + low) / 2
        index += 2
    return result


# Supply paths

@dataclass
class SupplyPaths:
    """What a supply ripple reaches at the lock point, per volt of the ripple or of a rail.

    control and tail are the ripple's complex transfers from vdd to vi - vp and to the
    tail line. ring is the ring's frequency against its own rail (Hz/V), and frequency the
    ring's at the rails' own levels. Each delay (s/V) is a timing's slope against the ring's
    rail and against vdd, keyed by path.
    """
    control: complex
    tail: complex
    ring: float
    delays: dict
    ring_current: float
    frequency: float = math.nan


# Each timing runs along a chain of rising edges, each taken as the last one of its signal
# before the next signal's edge. The divider's chain starts from the ring's falling
# differential edge, which clocks div2.
TIMINGS = {"divider": ("ring", "q", "d", "fb"), "detector": ("fb", "dn"), "reference": ("ref", "up"),
           "outbuf": ("ck", "clk")}
SUPPLY_CASES = ((-1, -1), (1, -1), (-1, 1))
EDGE_SETTLE = 5e-9


def supply_edges(data, ring_level, block_level, drive_level):
    """Edges of each signal of a supply-path record, each at its own rail's half."""
    for name in ("ck_p", "ck_n", "clk_p", "clk_n", "dv_p", "dv_n", "q_p", "q_n", "d", "fb", "ref", "up", "dn"):
        if f"v({name})" not in data:
            raise measure.MeasureError(f"supply-path record has no v({name})")

    def differential(name, edge="rise"):
        return measure.crossings(data["time"], data[f"v({name}_p)"] - data[f"v({name}_n)"], 0.0, edge)

    def single(name, level):
        return measure.crossings(data["time"], data[f"v({name})"], level / 2, "rise")

    return {"ck": differential("ck"), "clk": differential("clk"), "ring": differential("dv", "fall"),
            "q": differential("q"), "d": single("d", ring_level), "fb": single("fb", ring_level),
            "ref": single("ref", drive_level), "up": single("up", block_level), "dn": single("dn", block_level)}


def timing(edges, chain, after=EDGE_SETTLE):
    """Mean time along a chain of signals, over the last signal's edges after a time."""
    for name in chain:
        if name not in edges:
            raise measure.MeasureError(f"no edges of {name}")
    late = edges[chain[-1]][edges[chain[-1]] > after]
    if late.size == 0:
        raise measure.MeasureError(f"no {chain[-1]} edge after {after * 1e9:.0f} ns")
    delays = []
    for edge in late:
        start = edge
        for name in reversed(chain[:-1]):
            before = edges[name][edges[name] < start]
            if before.size == 0:
                raise measure.MeasureError(f"no {name} edge before {start * 1e9:.3f} ns")
            start = float(before[-1])
        delays.append(edge - start)
    return float(np.mean(delays))


def ring_rate(edges, after=EDGE_SETTLE):
    rises = edges["ck"][edges["ck"] > after]
    if rises.size < 5:
        raise measure.MeasureError(f"{rises.size} ring cycles after {after * 1e9:.0f} ns")
    return (rises.size - 1) / float(rises[-1] - rises[0])


def supply_slopes(cases, step):
    """Slopes against the ring's rail and against vdd from the three cases of SUPPLY_CASES."""
    if len(cases) != len(SUPPLY_CASES):
        raise measure.MeasureError(f"{len(cases)} supply cases, expected {len(SUPPLY_CASES)}")
    base, ring, block = cases
    return (ring - base) / (2 * step), (block - base) / (2 * step)


def supply_paths(context, run_dir, band, offset, trim, ring_drop=0.0):
    """Ripple transfers at RIPPLE_HZ and each path's slope against its rail, in one run, with
    the ring's rail ring_drop below vdd."""
    plan = [(ring * SUPPLY_STEP, block * SUPPLY_STEP) for ring, block in SUPPLY_CASES]
    output, folder = run_deck(context, "jitter_supply", run_dir,
                              {"band": band, "offset": offset, "code": trim, "ring_drop": ring_drop,
                               "ripple_frequency": RIPPLE_HZ},
                              {"ring_steps": [step[0] for step in plan], "block_steps": [step[1] for step in plan]})
    found = spice.figures(output)
    control = complex(require(found, "control_re", "supply run"), require(found, "control_im", "supply run"))
    tail = complex(require(found, "tail_re", "supply run"), require(found, "tail_im", "supply run"))

    # time each path in each case
    rates, timings, currents = [], {name: [] for name in TIMINGS}, []
    for index in range(len(plan)):
        ring_level = require(found, f"ring_rail_{index}", "supply run")
        block_level = require(found, f"block_rail_{index}", "supply run")
        currents.append(require(found, f"ring_current_{index}", "supply run"))
        edges = supply_edges(read_record(folder / f"case_{index}.txt"), ring_level, block_level, context.vdd)
        rates.append(ring_rate(edges))
        for name, chain in TIMINGS.items():
            timings[name].append(timing(edges, chain))
    ring, block = supply_slopes(np.array(rates), SUPPLY_STEP)
    centre = rates[0] - plan[0][0] * ring - plan[0][1] * block
    delays = {name: supply_slopes(np.array(values), SUPPLY_STEP) for name, values in timings.items()}
    return SupplyPaths(control, tail, float(ring), delays, float(np.mean(currents)), float(centre))


def regulated():
    """Whether the top puts the ring on a regulator's rail."""
    top = spice.CIRCUITS / "pll.sp"
    try:
        text = top.read_text()
    except OSError as error:
        raise JitterError(f"cannot read the top {top}: {error}") from None
    return re.search(r"^x\S*\s[^\n]*\bring_reg\s*$", text, re.M) is not None


@dataclass
class Rail:
    """The ring's rail: its transfer from vdd at RIPPLE_HZ, its noise (frequency and V/rtHz)
    and its level, or vdd itself where no regulator makes it."""
    transfer: complex = complex(1.0)
    noise: tuple = None
    level: float = None

    def drop(self, vdd):
        return 0.0 if self.level is None else vdd - self.level


# The ring and the divider chain draw about this much at tt before their own run says
RAIL_LOAD = 3.9e-3


def rail_transfer(context, run_dir, current=RAIL_LOAD):
    """The ring's rail where a regulator makes it, loaded by the ring's and divider's current."""
    if not regulated():
        return Rail()
    if not (isinstance(current, float) and math.isfinite(current) and current > 0):
        raise JitterError(f"the ring and divider draw {current!r} A from their rail")
    output, folder = run_deck(context, "jitter_rail", run_dir, {"load": current, "ripple_frequency": RIPPLE_HZ})
    found = spice.figures(output)
    transfer = complex(require(found, "rail_re", "rail run"), require(found, "rail_im", "rail run"))
    level = require(found, "rail_v", "rail run")
    log(f"regulated rail at {level:.3f} V with {current * 1e3:.2f} mA, "
        f"{20 * math.log10(abs(transfer)):.1f} dB from vdd at {RIPPLE_HZ / 1e6:g} MHz")
    return Rail(transfer, read_spectrum(folder / "rail.txt", "onoise_spectrum"), level)


def supply_budget(paths, rail, tail_gain, carrier, params, kv, trim, frequency=RIPPLE_HZ):
    """Each path's output time per volt of ripple on vdd, as phasors at frequency, with rail
    the ring's rail against vdd and tail_gain the ring's frequency against its tail line."""
    def on_rails(name):
        ring_slope, vdd_slope = paths.delays[name]
        return ring_slope * rail + vdd_slope

    terms = {"ring": ("frequency", paths.ring * rail), "divider": ("feedback", on_rails("divider")),
             "detector": ("feedback", on_rails("detector")), "reference": ("reference", on_rails("reference")),
             "outbuf": ("output", on_rails("outbuf")), "vmid": ("frequency", kv * paths.control),
             "tail": ("frequency", tail_gain * paths.tail)}
    return {name: complex(noise.path_phasor(kind, value, frequency, carrier, params, kv, trim))
            for name, (kind, value) in terms.items()}


def rail_phasor(paths, frequency, carrier, params, kv, trim):
    """Output time per volt on the ring's rail, at each frequency, over every path on that rail."""
    kinds = {"divider": "feedback", "detector": "feedback", "reference": "reference", "outbuf": "output"}
    total = noise.path_phasor("frequency", paths.ring, frequency, carrier, params, kv, trim)
    for name, kind in kinds.items():
        total = total + noise.path_phasor(kind, paths.delays[name][0], frequency, carrier, params, kv, trim)
    return total


def supply_figures(paths, rail, tail_gain, carrier, params, kv, trim):
    """Peak-to-peak output time for RIPPLE_V at RIPPLE_HZ on vdd, by path and as the paths'
    phasor sum, with the sum of their magnitudes as a bound."""
    phasors = supply_budget(paths, rail, tail_gain, carrier, params, kv, trim)
    each, total, bound = noise.ripple_budget(phasors, RIPPLE_V)
    figures = {"supply_jitter_pp_ps": 1e12 * total, "supply_jitter_bound_pp_ps": 1e12 * bound}
    for name, value in each.items():
        angle = math.degrees(math.atan2(phasors[name].imag, phasors[name].real))
        log(f"supply path {name:9s} {value * 1e12:8.3f} ps peak to peak, at {angle:+6.1f} deg")
        figures[f"supply_{name}_pp_ps"] = 1e12 * value
    log(f"supply paths' phasor sum {total * 1e12:.3f} ps peak to peak, magnitudes add to {bound * 1e12:.3f} ps")

    # Each rail's slope is printed as measured, with the transfers at the ripple's frequency
    figures["supply_sensitivity_hz_per_v"] = abs(paths.ring)
    figures["supply_sensitivity_needed_hz_per_v"] = (abs(paths.ring) * SUPPLY_LIMIT_PP / total if total > 0
                                                     else math.inf)
    figures["supply_ring_mhz_per_v"] = paths.ring / 1e6
    for name, (ring_slope, vdd_slope) in paths.delays.items():
        figures[f"supply_{name}_ring_ps_per_mv"] = ring_slope * 1e9
        figures[f"supply_{name}_vdd_ps_per_mv"] = vdd_slope * 1e9
    figures["supply_rail_transfer_db"] = 20 * math.log10(abs(rail))
    figures["supply_control_transfer_db"] = 20 * math.log10(abs(paths.control))
    figures["supply_tail_transfer_db"] = 20 * math.log10(abs(paths.tail))
    figures["supply_ring_current_ma"] = paths.ring_current * 1e3
    return figures


def spectra(context, run_dir, params, band, trim, vi):
    """Every source's excess-time density at the output, free-running and in the loop."""
    started = time.time()
    run_dir = Path(run_dir)
    offset = _offset(params, band, vi)
    params.ip(trim)
    kv = params.kv(band, offset)

    # Time every supply path on the ring's own rail level, then take that rail from vdd at
    # the current that the ring and divider drew
    rail = rail_transfer(context, run_dir)
    log(f"supply paths at {RIPPLE_HZ / 1e6:g} MHz and each block's timing against its rail, band {band}, "
        f"vi - vmid {offset * 1e3:+.1f} mV")
    paths = supply_paths(context, run_dir, band, offset, trim, rail.drop(context.vdd))
    if rail.level is None:
        log("the ring sits on vdd, so its rail follows vdd one for one")
    else:
        rail = rail_transfer(context, run_dir, paths.ring_current)

    # Take the ring's gain to its tail line
    log("ring gain to the tail line")
    gains = ring_gains(context, run_dir, band, offset, cases=("tail",))

    # Measure each stage's impulse sensitivity, with the kicks timed from the ring's frequency
    # at the rails' own levels in the supply run
    log(f"kicks on the ring's stages at {paths.frequency / 1e6:.1f} MHz")
    output, folder = run_deck(context, "jitter_isf", run_dir,
                              {"band": band, "offset": offset, "period": 1 / paths.frequency},
                              nodes=kick_nodes(context.netlist))
    found = spice.figures(output)
    tail = require(found, "tail_v", "kick run")
    level = require(found, "vmid_v", "kick run")
    if tail < 0.5:
        raise JitterError(f"the tail line is at {tail:.3f} V, the bias did not start")
    record = read_record(folder / "isf.txt")
    sensitivities, linearity = extract_sensitivity(record)
    period = sensitivities[0].period
    carrier = 1 / period
    if abs(linearity - 1) > LINEARITY_TOLERANCE:
        raise JitterError(f"half kicks moved the ring {linearity:.2f} times the expected half shift")

    # Read the edge rate of the converter output
    divider_edge = edge_rate(record, context.vdd)

    # Take each stage's noise at its own bias points, all in one run
    points = [bias_points(record, period, stage) for stage in STAGES]
    phases = points[0][0]
    count = len(STAGES) * phases.size
    log(f"stage noise at {phases.size} bias points of each stage")
    staged = with_stage(context, run_dir)
    output, folder = run_deck(staged, "jitter_ring_noise", run_dir,
                              {"band": band, "offset": offset, "tail": tail, "level": level},
                              {"inputs_p": np.concatenate([point[1] for point in points]),
                               "inputs_n": np.concatenate([point[2] for point in points])})
    found = spice.figures(output)
    tail_gain = np.array([require(found, f"tail_gain_{index}", "stage noise run") for index in range(count)])
    rows = [read_spectrum(folder / f"point_{index}.txt", "inoise_spectrum") for index in range(count)]
    ring_frequency_axis = rows[0][0]
    if any(row[0].size != ring_frequency_axis.size or np.any(row[0] != ring_frequency_axis) for row in rows):
        raise measure.MeasureError("bias points have different frequency axes")
    stage_noise = np.array([row[1] for row in rows]).reshape(len(STAGES), phases.size, -1)
    tail_gain = tail_gain.reshape(len(STAGES), phases.size)

    # Refer each stage's tail noise to vi and to the tail line, at its own swing
    steer, common = [], []
    for stage in STAGES:
        levels = swing_levels(record, period, stage)
        _, folder = run_deck(staged, "jitter_tail_noise", run_dir,
                             {"band": band, "offset": offset, "tail": tail, "level": level, **levels},
                             folder=f"jitter_tail_noise_{stage}")
        steer.append(read_spectrum(folder / "steer.txt", "inoise_spectrum"))
        common.append(read_spectrum(folder / "common.txt", "inoise_spectrum"))

    # Run the other sources
    log("noise of the bias, vmid and filter, pumps and converter")
    _, folder = run_deck(context, "jitter_bias_noise", run_dir)
    bias = read_spectrum(folder / "filtered.txt", "onoise_spectrum")
    _, folder = run_deck(context, "jitter_filter_noise", run_dir)
    filter_vp = read_spectrum(folder / "vp.txt", "onoise_spectrum")
    filter_vmid = read_spectrum(folder / "vmid.txt", "onoise_spectrum")
    _, folder = run_deck(context, "jitter_pump_noise", run_dir, {"code": trim, "offset": offset})
    pump_prop = read_spectrum(folder / "prop.txt", "onoise_spectrum")
    pump_int = read_spectrum(folder / "int.txt", "onoise_spectrum")
    _, folder = run_deck(context, "jitter_edge_noise", run_dir)
    edge = read_spectrum(folder / "d.txt", "onoise_spectrum")

    # Convert each source to a free-running time density
    frequency = np.logspace(math.log10(noise.BAND[0]), math.log10(noise.BAND[1]), 300)
    isf = np.array([item.at(phases) for item in sensitivities])
    shares = noise.stage_shares(isf, tail_gain)
    steering = noise.steering(tail_gain)
    stage_rates = []
    for index in range(len(STAGES)):
        slow = noise.tail_rate_density([noise.density_on(frequency, *squared(steer[index]))],
                                       [noise.density_on(frequency, *squared(common[index]))],
                                       kv, gains["tail"], carrier, shares[index:index + 1])

        # the white point rides along as one more frequency
        points_noise = np.array([np.append(noise.density_on(frequency, ring_frequency_axis, row ** 2),
                                           noise.density_on([WHITE_FREQUENCY], ring_frequency_axis, row ** 2)) ** 0.5
                                 for row in stage_noise[index]])
        stage_rates.append(noise.ring_rate_density(np.append(frequency, WHITE_FREQUENCY), isf[index:index + 1],
                                                   steering[index:index + 1], points_noise[None],
                                                   WHITE_FREQUENCY, np.append(slow, 0.0))[:-1])
    rate = sum(stage_rates)
    free = {"ring": noise.free_time_density(frequency, rate)}
    free["bias"] = noise.control_time_density(frequency, noise.density_on(frequency, bias[0], bias[1] ** 2),
                                              gains["tail"], carrier)
    vp_total = noise.density_on(frequency, filter_vp[0], filter_vp[1] ** 2)
    vmid_at_vp = noise.density_on(frequency, filter_vmid[0], filter_vmid[1] ** 2) * noise.proportional_divider(frequency, params)
    free["vmid"] = noise.control_time_density(frequency, np.minimum(vmid_at_vp, vp_total), kv, carrier)
    free["resistor"] = noise.control_time_density(frequency, np.maximum(vp_total - vmid_at_vp, 0), kv, carrier)
    duty = min(1.0, params.reset_pulse * params.fref)
    switched = [noise.switched_density(noise.density_on(frequency, pump[0], pump[1] ** 2), pump[1][-1] ** 2, duty)
                for pump in (pump_prop, pump_int)]
    pumps = noise.pump_voltage_density(frequency, params, *switched)
    free["pumps"] = noise.control_time_density(frequency, pumps, kv, carrier)

    # The counter's and the detector's edges are taken alike to the converter's, so the
    # divider line counts two edges and the detector one.
    edge_sigma = edge_jitter(edge, divider_edge, context.vdd)
    reference = noise.sampled_time_density(edge_sigma, params.fref)
    free["divider"] = np.full_like(frequency, 2 * reference)
    free["detector"] = np.full_like(frequency, reference)

    # Shape each source by the loop
    inside = noise.error_shaping(frequency, params, kv, trim)
    outside = noise.reference_shaping(frequency, params, kv, trim)
    shaped = {name: free[name] * (outside if name in ("divider", "detector") else inside) for name in SOURCES}

    # The regulator's noise moves the ring and every timing on its rail together, so its
    # paths add as phasors at each frequency before the density is taken.
    if rail.noise is not None:
        rail_density = noise.density_on(frequency, rail.noise[0], rail.noise[1] ** 2)
        free["regulator"] = noise.control_time_density(frequency, rail_density, paths.ring, carrier)
        shaped["regulator"] = np.abs(rail_phasor(paths, frequency, carrier, params, kv, trim)) ** 2 * rail_density
    total = sum(shaped.values())

    figures = {"jitter_rms_ps": 1e12 * noise.integrate_rms(frequency, total)}
    for name in shaped:
        figures[f"jitter_{name}_ps"] = 1e12 * noise.integrate_rms(frequency, shaped[name])
    figures.update(supply_figures(paths, rail.transfer, gains["tail"], carrier, params, kv, trim))
    figures["ring_mhz"] = carrier / 1e6
    figures["ring_l1m_dbc_hz"] = float(noise.phase_noise_dbc(np.interp(1e6, frequency, free["ring"]), carrier))
    cycle = np.linspace(0, 1, 200, endpoint=False)
    for item, share, stage_rate in zip(sensitivities, shares, stage_rates):
        stage_time = noise.free_time_density(frequency, stage_rate) * inside
        figures[f"jitter_ring_stage{item.stage}_ps"] = 1e12 * noise.integrate_rms(frequency, stage_time)
        figures[f"isf_stage{item.stage}_peak_ps_per_fc"] = float(np.max(np.abs(item.at(cycle)))) * 1e-3
        figures[f"isf_stage{item.stage}_rms_ps_per_fc"] = item.rms() * 1e-3
        figures[f"tail_share_stage{item.stage}"] = float(share)
    figures["isf_peak_ps_per_fc"] = max(figures[f"isf_stage{stage}_peak_ps_per_fc"] for stage in STAGES)
    figures["isf_linearity"] = linearity
    figures["tail_gain_mhz_per_v"] = gains["tail"] / 1e6
    figures["isf_tail_gain_mhz_per_v"] = noise.isf_tail_slope(isf, tail_gain, carrier) / 1e6
    figures["kv_mhz_per_v"] = kv / 1e6
    figures["divider_edge_jitter_fs"] = edge_sigma * 1e15
    figures["estimate_seconds"] = time.time() - started
    source = SOURCES_BY_VIEW[spice.ring_view(context.netlist)]
    return Estimate(carrier, kv, trim, frequency, free, shaped, figures, source)


def edge_rate(data, vdd):
    """Median rising slope (V/s) of the converter output d through half supply."""
    if "v(d)" not in data:
        raise measure.MeasureError("kick record has no v(d)")
    time_axis, level = data["time"], data["v(d)"]
    slope = np.gradient(level, time_axis)
    rises = measure.crossings(time_axis, level, vdd / 2, "rise")
    if rises.size < 3:
        raise measure.MeasureError(f"the converter output rises {rises.size} times in the kick record")
    return float(np.median(np.interp(rises, time_axis, slope)))


def edge_jitter(spectrum, rate, swing):
    """Edge jitter from a node's noise held at its switching point, in s rms.

    The held node has far more gain at low frequency than a passing edge sees, so only
    the density above the edge's own corner, rate/(2π·swing), is counted.
    """
    frequency, density = spectrum
    if not (rate > 0 and swing > 0):
        raise measure.MeasureError("edge rate and swing must be positive")
    corner = rate / (2 * math.pi * swing)
    if not frequency[0] <= corner <= frequency[-1] / 3:
        raise measure.MeasureError(f"edge corner {corner:g} Hz lies outside the noise sweep")
    chosen = frequency >= corner
    power = float(np.sum(0.5 * (density[chosen][1:] ** 2 + density[chosen][:-1] ** 2) * np.diff(frequency[chosen])))
    return math.sqrt(power) / rate


def supply_estimate(context, run_dir, params, band, trim, vi):
    """The supply figures alone, with the ring's carrier from the supply run."""
    offset = _offset(params, band, vi)
    kv = params.kv(band, offset)
    rail = rail_transfer(context, run_dir)
    paths = supply_paths(context, run_dir, band, offset, trim, rail.drop(context.vdd))
    if rail.level is not None:
        rail = rail_transfer(context, run_dir, paths.ring_current)
    gains = ring_gains(context, run_dir, band, offset, cases=("tail",))
    figures = supply_figures(paths, rail.transfer, gains["tail"], paths.frequency, params, kv, trim)
    figures["tail_gain_mhz_per_v"] = gains["tail"] / 1e6
    figures["kv_mhz_per_v"] = kv / 1e6
    return figures


def estimate(context, run_dir, params, band, trim, vi):
    """Jitter figures of the loop locked in band with trim and vi (V), all estimates."""
    return spectra(context, run_dir, params, band, trim, vi).figures


# Stand-alone run

def measured_params(context, run_dir, ndiv=16):
    """Params from a band search around the target at the context's corner."""
    target = ndiv * presets.FREF
    sweep = presets.search_bands(context, Path(run_dir) / "bands", target)
    band, margin, offset, kv = presets.choose_presets(sweep, target)
    curves = {sweep.bands[row]: Curve(list(sweep.offsets), list(sweep.freq[row])) for row in range(len(sweep.bands))}
    params = Params(corner=context.corner, source=spice.ring_view(context.netlist), fref=presets.FREF, ndiv=ndiv,
                    vdd=context.vdd, vmid=sweep.vmid, curves=curves)
    return params, band, params.vmid + offset


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter estimate from .noise and the ring's impulse sensitivity")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", help="run folder (default runs/jitter_CORNER)")
    parser.add_argument("--params", help="loop parameters as JSON instead of a band search")
    parser.add_argument("--band", type=int, help="band, with --params")
    parser.add_argument("--vi", type=float, help="vi in V, with --params")
    parser.add_argument("--trim", type=int, help="trim code (default: the code for a 3 MHz crossover)")
    parser.add_argument("--plot", nargs="?", const=str(spice.ROOT / "doc" / "phase_noise_tt.png"),
                        help="write the phase-noise plot (default doc/phase_noise_tt.png)")
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the ring's extracted view from build/pex (make gds), outside signoff")
    parser.add_argument("--supply-only", action="store_true",
                        help="only the supply-ripple paths, without the noise estimate")
    args = parser.parse_args(argv)

    context = spice.Context.from_environment(args.corner, extracted=args.extracted)
    run_dir = Path(args.run or spice.ROOT / "runs" / f"jitter_{context.corner}{spice.view_suffix(args.extracted)}")
    started = time.time()

    # Find the lock point
    if args.params:
        if args.band is None or args.vi is None:
            raise JitterError("--params needs --band and --vi")
        params, band, vi = Params.from_json(args.params), args.band, args.vi
    else:
        log(f"band search at {context.corner}")
        params, band, vi = measured_params(context, run_dir)
        params.to_json(run_dir / "params.json")
        log(f"parameters in {run_dir / 'params.json'}, band {band}, vi {vi:.4f} V")
    kv = params.kv(band, vi - params.vmid)
    trim = linear.ideal_code(params, kv) if args.trim is None else args.trim
    log(f"lock point: band {band}, vi {vi:.4f} V, Kv {kv / 1e6:.0f} MHz/V, trim {trim}")

    if args.supply_only:
        for name, value in supply_estimate(context, run_dir, params, band, trim, vi).items():
            print(f"{name} = {value:.4g}")
        print(f"wall_seconds = {time.time() - started:.0f}")
        log(f"every supply figure is an estimate from simulated sensitivities, {SOURCES_BY_VIEW[spice.ring_view(context.netlist)]}")
        return

    # Run the estimate
    result = spectra(context, run_dir, params, band, trim, vi)
    for name, value in result.figures.items():
        print(f"{name} = {value:.4g}")
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"crossover_mhz = {linear.crossover(params, kv, trim) / 1e6:.3f}")
    print(f"wall_seconds = {time.time() - started:.0f}")
    log(f"every jitter figure is an estimate from .noise and simulated sensitivities, {result.source}")

    if args.plot:
        from agaris import noise_plot

        noise_plot.plot(result, args.plot, context.corner)
        log(f"wrote {args.plot}")


if __name__ == "__main__":
    try:
        main()
    except (JitterError, spice.SimulationError, measure.MeasureError, noise.NoiseError, ParamsError,
            stages.StageError) as error:
        sys.exit(f"jitter: {error}")
