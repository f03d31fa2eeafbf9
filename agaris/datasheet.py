"""Agaris datasheet"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from agaris import results
from agaris.corners import CROSSINGS, CornerError, corners as named_corners
from agaris.results import CORNERS

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/agaris.toml", "signoff/vco.toml")

# Where each bench's figures come from, checked against the configurations' cell lists.
# A key is CONFIGURATION:BENCH, or CONFIGURATION:BENCH.FIGURE for a figure that differs
# from the rest of its bench.
RING = "schematic with the extracted ring"
RING_ALONE = "extracted ring"
WIRED = "schematic with estimated wire loads"
SOURCES = {
    "agaris:vco": (RING, "the bench simulates the vco cell, so the ring is its extraction"),
    "agaris:vco.union_low_wired_ghz": (WIRED, "the union's ends rerun the ring's schematic with its "
                                              "estimated wire loads from benches/vco_wires.sp"),
    "agaris:vco.union_high_wired_ghz": (WIRED, "the union's ends rerun the ring's schematic with its "
                                               "estimated wire loads from benches/vco_wires.sp"),
    "agaris:pump": (RING, "the pumps measure the ring's gain on the extracted ring"),
    "agaris:buffer": (RING, "the extracted ring drives the buffer"),
    "agaris:monitor": ("schematic", "bias, outbuf and duty_monitor only, no ring"),
    "agaris:monitor_majority": ("schematic", "bias, outbuf and duty_monitor only, no ring"),
    "agaris:loop": (RING, "the whole transistor loop, with the extracted ring"),
    "agaris:bias_start": ("schematic", "benches/bias.sp holds the bias alone"),
    "agaris:divider": ("schematic", "benches/divider.sp holds the bias, the regulator and the divider chain, no ring"),
    "agaris:ring_reg": ("schematic", "benches/ring_reg.sp holds the bias and the regulator with a current-sink load"),
    "agaris:vmid_start": ("schematic", "benches/vmid_start.sp holds the bias, vmid, the pumps and the filter"),
    "agaris:pfd": ("schematic", "benches/pfd.sp holds the detector, the proportional pump and the filter"),
    "agaris:band_step": (RING, "benches/band_step.sp includes the ring, which runs extracted"),
    "agaris:bias_noise": (RING, "the bias noise is weighed by the extracted ring's sensitivity"),
    "agaris:model": ("model", "the phase-domain model, with its parameters measured on the blocks and the "
                              "extracted ring at the same corner"),
    "agaris:model.jitter_rms_ps": ("model estimate", "from .noise and each ring stage's simulated impulse "
                                                     "sensitivity, because ngspice has no periodic noise analysis"),
    "agaris:model.supply_jitter_pp_ps": ("model estimate", "every supply path measured on its own rail, added as phasors at 1 MHz"),
    "agaris:logic": ("RTL", "the control logic in Icarus around the phase-domain model"),
    "agaris:flow": ("routed layout", "the control logic after the OpenROAD flow"),
    "vco:vco": (RING_ALONE, "the ring's extraction, with the bench's own schematics of its bias, regulator and loads"),
}
SOURCE_KINDS = {"model", "model estimate", "schematic", WIRED, RING, RING_ALONE, "RTL", "routed layout"}
NOT_SIMULATED = {"model", "model estimate", "RTL", "routed layout"}

# Pins of the top, grouped as the logic drives them
PINS = [
    ("ref", ["ref"], "in", "62.5 MHz reference, to the detector and the monitor's comparators", "ref_clk"),
    ("band[3:0]", ["band3", "band2", "band1", "band0"], "in", "ring band code", "band"),
    ("trim[5:0]", ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0"], "in",
     "trim of both pumps, Ip = Iu·(8 + trim)", "trim"),
    ("sel[1:0]", ["sel1", "sel0"], "in", "divider ratio, 0, 1 and 2 for N = 12, 14 and 16", "div_sel"),
    ("preset", ["preset"], "in", "vi preset switch", "preset"),
    ("preset_sel[1:0]", ["preset_sel1", "preset_sel0"], "in", "preset level, 0 vmid, 1 vpre_lo, 2 vpre_hi",
     "preset_sel"),
    ("hold", ["hold"], "in", "detector reset, which freezes both pumps", "hold"),
    ("en", ["en"], "in", "bias enable", "bias_en"),
    ("fast", ["fast"], "in", "filter bypass of bias and vmid", "bias_fast"),
    ("clk_p, clk_n", ["clk_p", "clk_n"], "out", "differential CML clock, 750, 875 or 1000 MHz", ""),
    ("fb", ["fb"], "out", "divided clock, 62.5 MHz in lock", "fb_clk"),
    ("lock_win", ["lock_win"], "out", "high for a cycle in which up or dn outlasted 1 ns", "lock_win"),
    ("hi, lo", ["hi", "lo"], "out", "monitor flags, duty above and below its window, latched on ref",
     "duty_hi, duty_lo"),
    ("vdd", ["vdd"], "supply", "1.8 V ± 5 %", ""),
    ("vss", ["vss"], "supply", "ground", ""),
]

BIST_COLUMNS = ("kind", "setting_pct", "expected", "flag_high", "flag_low", "verdict", "run")
CROSSINGS_COLUMNS = ("crossing", "block", "bench", "figure", "value", "unit", "limit", "verdict", "run")
BANDS_COLUMNS = ("corner", "band", "f_low_ghz", "f_mid_ghz", "f_high_ghz", "netlist", "run")
NOT_RECORDED = "not recorded yet"


class DatasheetError(ValueError):
    pass


def log(message):
    print(f"datasheet: {message}", file=sys.stderr, flush=True)


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (FileNotFoundError, IsADirectoryError) as error:
        raise DatasheetError(f"no {what} at {path}") from error


def read_toml(path):
    try:
        return tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def sentence_list(items):
    """Items in a sentence, the last joined by "and"."""
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def describe(corner):
    """A corner in words, for example "ss devices at 1.71 V and 125 °C, high R and C"."""
    text = f"{corner['process']} devices at {corner['vdd']:g} V and {corner['temp']:g} °C"
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    if res == cap != "typical":
        text += f", {res} R and C"
    elif (res, cap) != ("typical", "typical"):
        text += f", {res} R and {cap} C"
    return text


# Specification rows

def read_rows(config, root=ROOT):
    """Every row of one configuration: the locked limits' rows and goals, then the project's own rows."""
    name = Path(config).stem
    data = read_toml(root / config)
    included = data.get("include", [])
    locked = {}
    for path in [included] if isinstance(included, str) else included:
        locked = read_toml(root / path)
    corners = [corner["name"] for corner in locked.get("corner", data.get("corner", []))]
    if not corners:
        raise DatasheetError(f"{config} names no corners")
    benches = {bench["name"]: bench for bench in data.get("bench", [])}
    rows = []
    for origin, spec in [("specification", spec) for spec in locked.get("spec", [])] + \
                        [("project", spec) for spec in data.get("spec", [])]:
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError(f"{config}: a row lacks its name or figure: {spec}")
        rows.append(dict(spec, config=name, origin=origin, corners=spec.get("corners", corners)))
    # give a goal the unit and corners of the rows that it sums
    for goal in locked.get("goal", []):
        terms = re.findall(r"spec\.(\w+)", goal.get("value", ""))
        first = next((row for row in rows if terms and row["name"] == terms[0]), {})
        rows.append(dict(goal, name=goal["figure"], config=name, origin="specification", goal=True,
                         unit=first.get("unit", ""), corners=first.get("corners", ["tt"])))
    return rows, benches


def source_of(config, figure):
    bench = figure.partition(".")[0]
    for key in (f"{config}:{figure}", f"{config}:{bench}"):
        if key in SOURCES:
            return SOURCES[key]
    raise DatasheetError(f"no source for {config}:{figure}; add the bench to the datasheet's source table")


def bench_cells(bench, root=ROOT):
    """The cells a bench simulates: its cell list, or the circuits that its deck includes."""
    if "cell" in bench:
        cells = bench["cell"]
        return {cells} if isinstance(cells, str) else set(cells)
    if "deck" in bench:
        text = read_text(root / bench["deck"], f"deck of bench {bench['name']}")
        return set(re.findall(r"^\s*\.include\s+\S*circuits/(\w+)\.sp", text, re.M | re.I))
    return set()


def netlist_kind(bench, root=ROOT):
    """The source that a simulated bench's netlist makes: the ring alone, the ring among schematics, or none."""
    cells = bench_cells(bench, root)
    if cells == {"vco"}:
        return RING_ALONE
    return RING if "vco" in cells else "schematic"


def check_sources(config, benches, root=ROOT):
    """Every bench has a source, and a simulated bench's source is the one its netlist makes."""
    for name, bench in benches.items():
        kind, _ = source_of(config, name)
        if kind not in SOURCE_KINDS:
            raise DatasheetError(f"unknown source {kind!r} for {config}:{name}")
        if kind in NOT_SIMULATED:
            continue
        expected = netlist_kind(bench, root)
        if kind != expected:
            raise DatasheetError(f"{config}:{name} is listed as {kind}, but its netlist makes it {expected}")


def read_pending(path):
    """Pending keys and their reasons."""
    try:
        return results.read_pending(path)
    except results.ResultsError as error:
        raise DatasheetError(str(error)) from error


def pending_reason(row, pending):
    keys = [f"{row['config']}:{'goals' if row.get('goal') else 'spec'}:{row['name']}"]
    if row["config"] == "agaris":
        keys.append(row["name"])
    for key in keys:
        if key in pending:
            return pending[key]
    return None


def other_pending(rows, pending):
    """Pending entries that are not rows of the specification: parts not built and open findings."""
    keys = {f"{row['config']}:{'goals' if row.get('goal') else 'spec'}:{row['name']}" for row in rows}
    keys |= {row["name"] for row in rows if row["config"] == "agaris"}
    return [f"| {key} | {reason} |" for key, reason in pending.items() if key not in keys]


def within(row, value):
    low, high = row.get("min"), row.get("max")
    return math.isfinite(value) and (low is None or value >= low) and (high is None or value <= high)


def goal_values(row, values):
    """A goal's figure from the sum of the spec rows that it names, where every one has a value."""
    terms = [term.strip() for term in row.get("value", "").split("+")]
    if not terms or not all(re.fullmatch(r"spec\.\w+", term) for term in terms):
        raise DatasheetError(f"goal {row['name']}: cannot read {row.get('value')!r}")
    found = {}
    for corner in row["corners"]:
        parts = [values.get(term[5:], {}).get("values", {}).get(corner) for term in terms]
        if all(part and len(part) == 1 for part in parts):
            found[corner] = [sum(part[0] for part in parts)]
    return found


def judge(row, found, pending):
    """Verdict of one row: met, unmet, missing, or unmet and pending with its reason."""
    reason = pending_reason(row, pending)
    if reason:
        return "unmet, pending", reason
    if any(not found.get(corner) for corner in row["corners"]):
        return "missing", None
    if all(within(row, value) for corner in row["corners"] for value in found[corner]):
        return "met", None
    return "unmet", None


def spec_table(rows, values_by_config, pending, label):
    """Rows of the specification table, with the unmet rows' reasons."""
    lines = ["| Row | Limit | tt | ss | ff | Source | Verdict | Run |", "|---|---|---|---|---|---|---|---|"]
    reasons = []
    for row in rows:
        values = values_by_config[row["config"]]
        found = goal_values(row, values) if row.get("goal") else values.get(row["name"], {}).get("values", {})
        verdict, reason = judge(row, found, pending)
        name = row["name"] + (f" ({row['config']})" if row["config"] != "agaris" else "")
        name += " (stretch)" if row.get("stretch") else ""
        name += " (project)" if row["origin"] == "project" else ""
        name += f" ({results.ROW_NOTES[row['name']]})" if row["name"] in results.ROW_NOTES else ""
        cells = []
        for corner in CORNERS:
            if corner not in row["corners"]:
                cells.append("")
            elif found.get(corner):
                cells.append(results.shown(found[corner]))
            else:
                cells.append("missing")
        if row.get("goal"):
            kind = "sum of its rows"
        else:
            kind = source_of(row["config"], row["figure"])[0]
        lines.append(f"| {name} | {results.bound(row)} | {' | '.join(cells)} | {kind} | {verdict} | {label} |")
        if reason:
            reasons.append(f"| {name} | {reason} |")
    return lines, reasons


def read_values(path):
    try:
        return results.read_values(path)
    except results.ResultsError as error:
        raise DatasheetError(str(error)) from error


def printed_figures(path, names):
    """Figures that a bench printed as NAME = VALUE in its log, the last of each."""
    text = read_text(path, "bench log")
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if not matches:
            raise DatasheetError(f"{path} has no printed figure {name}")
        try:
            found[name] = float(matches[-1])
        except ValueError as error:
            raise DatasheetError(f"{path}: unreadable {name} = {matches[-1]}") from error
    return found


SUPPLY_PATHS = ("ring", "divider", "detector", "reference", "outbuf", "vmid", "tail")
RIPPLE_COLUMNS = ("run", "rail", "corner", "ripple_mv", "pp_ps", "sine_pp_ps", "window", "edges", "cpu_s", "commit")


def supply_section(rows, spec_dir, ripple_path, label):
    """The supply-ripple budget by path from the model bench at tt, beside the whole transistor loop's runs."""
    row = next((row for row in rows if row["name"] == "supply_jitter" and row["config"] == "agaris"), None)
    if row is None:
        return []
    log_path = Path(spec_dir) / "model" / "tt" / "command.log"
    names = ["supply_jitter_pp_ps", "supply_jitter_bound_pp_ps"] + [f"supply_{path}_pp_ps" for path in SUPPLY_PATHS]
    figures = printed_figures(log_path, tuple(names))
    lines = [
        "## Supply ripple",
        "",
        f"The supply_jitter row allows {row['max']:g} ps peak to peak for 18 mV of 1 MHz ripple on vdd. The model "
        f"bench at tt in {label} estimates it path by path, each path measured on its own rail and added as a "
        f"phasor at 1 MHz (model estimate, blocks on the {RING}). The sum of the magnitudes bounds it.",
        "",
        "| Path | Peak to peak |",
        "|---|---|",
    ]
    lines += [f"| {path} | {figures[f'supply_{path}_pp_ps']:.2f} ps |" for path in SUPPLY_PATHS]
    lines += [f"| phasor sum | {figures['supply_jitter_pp_ps']:.2f} ps |",
              f"| sum of magnitudes | {figures['supply_jitter_bound_pp_ps']:.2f} ps |", ""]
    records = read_csv(ripple_path, RIPPLE_COLUMNS, optional=True)
    if records is None:
        return lines + [f"make ripple: {NOT_RECORDED}.", ""]
    lines += ["The whole transistor loop, locked at tt with the ripple on vdd and without it (`make ripple`, "
              f"{RING}), is measured against an ideal 1 GHz grid over 2 µs. The 1 MHz column is the part of the "
              "deviation that a 1 MHz sine fits. The commit is the one that each run started on.", "",
              "| Run | Ring supply | Ripple | Peak to peak | At 1 MHz | Commit |", "|---|---|---|---|---|---|"]
    for line, record in enumerate(records, start=2):
        if record["run"] not in ("ripple", "control"):
            raise DatasheetError(f"{ripple_path}:{line}: run must be ripple or control, not {record['run']!r}")
        if record["rail"] not in ("vdd", "ring_reg"):
            raise DatasheetError(f"{ripple_path}:{line}: rail must be vdd or ring_reg, not {record['rail']!r}")
        ripple = number(ripple_path, line, record["ripple_mv"], "ripple_mv")
        swing = number(ripple_path, line, record["pp_ps"], "pp_ps")
        sine = number(ripple_path, line, record["sine_pp_ps"], "sine_pp_ps")
        if not record["commit"].strip():
            raise DatasheetError(f"{ripple_path}:{line}: no commit")
        lines.append(f"| {record['run']} | {record['rail']} | {ripple:g} mV | {swing:.2f} ps | {sine:.3g} ps | "
                     f"{record['commit']} |")
    return lines + [""]


# Recorded results of the make targets

def read_csv(path, columns, optional=False):
    """Records of a recorded results file with exactly these columns; None for a missing optional file."""
    path = Path(path)
    if optional and not path.exists():
        return None
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            records = list(reader)
            header = reader.fieldnames
    except FileNotFoundError as error:
        raise DatasheetError(f"no recorded results at {path}") from error
    except (csv.Error, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable: {error}") from error
    if tuple(header or ()) != columns:
        raise DatasheetError(f"{path}: columns must be {','.join(columns)}, not {','.join(header or [])}")
    if not records:
        raise DatasheetError(f"{path} holds no records")
    for number, record in enumerate(records, start=2):
        if None in record or any(record[column] is None for column in columns):
            raise DatasheetError(f"{path}:{number}: wrong number of fields")
        for column in ("run", "verdict"):
            if column in columns and not record[column].strip():
                raise DatasheetError(f"{path}:{number}: no {column}")
    return records


def number(path, line, text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise DatasheetError(f"{path}:{line}: {what} {text!r} is not a number") from error
    if not math.isfinite(value):
        raise DatasheetError(f"{path}:{line}: {what} {text!r} is not finite")
    return value


def band_offsets(page, runs):
    """The lowest and highest vi - vmid of the band table, from the page that the same run wrote."""
    text = read_text(page, "band page")
    shown = re.search(r"It shows the run (.+?), whose values", text)
    swept = re.search(r"swept from vi - vmid = ([-+]?\d+(?:\.\d+)?) V to ([-+]?\d+(?:\.\d+)?) V", text)
    if not shown or not swept:
        raise DatasheetError(f"{page} does not give its run and the swept range of vi - vmid")
    if runs != [shown.group(1)]:
        raise DatasheetError(f"{page} shows {shown.group(1)!r}, the recorded bands {', '.join(runs)}")
    low, high = float(swept.group(1)), float(swept.group(2))
    if not low < 0 < high:
        raise DatasheetError(f"{page}: the swept range {low:+g} to {high:+g} V must hold vi = vmid")
    return low, high


def bands_section(path, page):
    """The band table of the recorded bands; the page that the same run wrote gives the swept range."""
    records = read_csv(path, BANDS_COLUMNS)
    table = {}
    for line, record in enumerate(records, start=2):
        if record["corner"] not in CORNERS:
            raise DatasheetError(f"{path}:{line}: unknown corner {record['corner']!r}")
        if not record["band"].isdigit():
            raise DatasheetError(f"{path}:{line}: band {record['band']!r} is not a band number")
        low, middle, high = (number(path, line, record[key], key) for key in ("f_low_ghz", "f_mid_ghz", "f_high_ghz"))
        if not 0 < low < middle < high:
            raise DatasheetError(f"{path}:{line}: frequencies must rise from f_low to f_high")
        key = (record["corner"], int(record["band"]))
        if key in table:
            raise DatasheetError(f"{path}:{line}: band {key[1]} at {key[0]} appears twice")
        table[key] = (low, middle, high, record["netlist"], record["run"])
    corners = [corner for corner in CORNERS if any(key[0] == corner for key in table)]
    bands = sorted({key[1] for key in table})
    runs = sorted({entry[4] for entry in table.values()})
    views = {"build/pex/vco.spice": RING_ALONE, "circuits/vco.sp": "schematic"}
    netlists = sorted({f"{entry[3]} ({views.get(entry[3], 'view unknown')})" for entry in table.values()})
    low, high = band_offsets(page, runs)
    lines = ["## Bands", "",
             f"Each band's frequency in GHz at vi - vmid = {low:+g} V, 0 and {high:+g} V on "
             f"{', '.join(netlists)}, from {', '.join(runs)}. doc/bands.md has the band union of each corner.", "",
             "| Band | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for band in bands:
        cells = []
        for corner in corners:
            entry = table.get((corner, band))
            cells.append(f"{entry[0]:.3f}, {entry[1]:.3f}, {entry[2]:.3f}" if entry else "missing")
        lines.append(f"| {band} | " + " | ".join(cells) + " |")
    return lines + [""]


def bist_section(path):
    records = read_csv(path, BIST_COLUMNS, optional=True)
    lines = ["## Monitor self-test", ""]
    if records is None:
        return lines + [f"make bist: {NOT_RECORDED}.", ""]
    lines += ["`make bist` sweeps duty and frequency into the monitor and reads the flags from STATUS. Each duty is "
              "decided by the transistor duty monitor at tt with nominal devices (schematic), and its decision "
              "drives the control logic in Icarus around the loop model (RTL). For each frequency offset fb_clk is "
              "moved from its locked rate in the same testbench (RTL). doc/bist.md gives the expected flags.", "",
              "| Kind | Setting | Expected | High flag | Low flag | Verdict | Run |", "|---|---|---|---|---|---|---|"]
    for line, record in enumerate(records, start=2):
        if record["kind"] not in ("duty", "frequency"):
            raise DatasheetError(f"{path}:{line}: kind must be duty or frequency, not {record['kind']!r}")
        if record["expected"] not in ("flag", "none", "either"):
            raise DatasheetError(f"{path}:{line}: expected must be flag, none or either, not {record['expected']!r}")
        setting = number(path, line, record["setting_pct"], "setting_pct")
        for flag in ("flag_high", "flag_low"):
            if record[flag] not in ("0", "1"):
                raise DatasheetError(f"{path}:{line}: {flag} must be 0 or 1, not {record[flag]!r}")
        lines.append(f"| {record['kind']} | {setting:g} % | {record['expected']} | {record['flag_high']} | "
                     f"{record['flag_low']} | {record['verdict']} | {record['run']} |")
    return lines + [""]


def crossings_section(path):
    records = read_csv(path, CROSSINGS_COLUMNS, optional=True)
    lines = ["## Range crossings", ""]
    if records is None:
        return lines + [f"make crossings: {NOT_RECORDED}.", ""]

    # Check every record, and count passes and misses a crossing
    counts = {}
    misses = []
    for line, record in enumerate(records, start=2):
        for column in ("crossing", "block", "bench", "figure"):
            if not record[column].strip():
                raise DatasheetError(f"{path}:{line}: no {column}")
        if record["verdict"] not in ("pass", "miss"):
            raise DatasheetError(f"{path}:{line}: verdict must be pass or miss, not {record['verdict']!r}")
        if record["value"].strip():
            value = number(path, line, record["value"], "value")
            unit = f" {record['unit']}" if record["unit"] else ""
            shown = f"{value:.4g}{unit}"
        elif record["verdict"] == "miss" and "not measured" in record["run"]:
            shown = "not measured"
        else:
            raise DatasheetError(f"{path}:{line}: no value, and the record is not an unmeasured miss")
        passed, missed = counts.get(record["crossing"], (0, 0))
        if record["verdict"] == "pass":
            counts[record["crossing"]] = (passed + 1, missed)
        else:
            counts[record["crossing"]] = (passed, missed + 1)
            misses.append(f"| {record['crossing']} | {record['block']} | {record['bench']} | {record['figure']} | "
                          f"{shown} | {record['limit']} | {record['run']} |")

    # Write the counts, then every miss
    every = sentence_list(f"{name} ({describe(corner)})" for name, corner in CROSSINGS.items()
                          if "benches" not in corner)
    limited = {}
    for name, corner in CROSSINGS.items():
        if "benches" in corner:
            limited.setdefault(sentence_list(corner["benches"]), []).append(name)
    some = "".join(f" The {benches} bench also runs at {sentence_list(names)}, named by device corner, supply "
                   "(low 1.71 V, high 1.89 V) and temperature (cold -40 °C, hot 125 °C), with typical R and C."
                   for benches, names in limited.items())
    lines += ["`make crossings` runs each block's shortest bench once at every crossing of the specification's "
              f"ranges, which are {every}.{some} A bench that holds the ring runs its extraction ({RING}). "
              "doc/crossings.md holds every record, and every miss is listed here.", "",
              "| Crossing | Passed | Missed |", "|---|---|---|"]
    lines += [f"| {crossing} | {passed} | {missed} |" for crossing, (passed, missed) in counts.items()]
    if misses:
        lines += ["", "| Crossing | Block | Bench | Figure | Value | Limit | Run |", "|---|---|---|---|---|---|---|"]
        lines += misses
    return lines + [""]


# Ports and registers

def markdown_table(text, heading, where):
    """Body rows of the first table under a heading, as lists of cells."""
    match = re.search(rf"^## {re.escape(heading)}\s*$(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not match:
        raise DatasheetError(f"{where} has no section {heading}")
    rows = [line for line in match.group(1).splitlines() if line.startswith("|")]
    if len(rows) < 3:
        raise DatasheetError(f"{where}: section {heading} has no table")
    return [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in rows[2:]]


def rtl_ports(text, where):
    ports = {}
    for direction, width, name in re.findall(r"^\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", text, re.M):
        ports[name] = ("in" if direction == "input" else "out", width)
    if not ports:
        raise DatasheetError(f"{where} declares no ports")
    return ports


def top_pins(text, where):
    match = re.search(r"^\.subckt\s+pll\s+(.*?)$(?=\n[^+])", text, re.M | re.S | re.I)
    if not match:
        raise DatasheetError(f"{where} has no subcircuit pll")
    return re.sub(r"\n\+", " ", match.group(1)).split()


def pins_section(root=ROOT):
    """Pins of the analog top, checked against its netlist and the logic's ports."""
    pll, rtl = root / "circuits/pll.sp", root / "rtl/agaris_ctrl.sv"
    pins = top_pins(read_text(pll, "top netlist"), pll)
    listed = [pin for _, members, *_ in PINS for pin in members]
    if sorted(pins) != sorted(listed):
        raise DatasheetError(f"{pll} pins {sorted(set(pins) ^ set(listed))} differ from the datasheet's pin table")
    ports = rtl_ports(read_text(rtl, "control logic"), rtl)
    for *_, port in PINS:
        for name in filter(None, (item.strip() for item in port.split(","))):
            if name not in ports:
                raise DatasheetError(f"pin table names logic port {name}, which {rtl} does not declare")

    lines = ["## Pins", "",
             "The analog top is the subcircuit pll in circuits/pll.sp. Every input except ref comes from the "
             "control logic, whose port is named beside each pin.", "",
             "| Pin | Direction | Meaning | Logic port |", "|---|---|---|---|"]
    for label, _, direction, meaning, port in PINS:
        lines.append(f"| {label} | {direction} | {meaning} | {port} |")
    return lines + [""]


def logic_section(root=ROOT):
    """Ports of the control logic from its description, each checked against the RTL."""
    rtl, logic = root / "rtl/agaris_ctrl.sv", root / "doc/logic.md"
    ports = rtl_ports(read_text(rtl, "control logic"), rtl)
    lines = ["## Control logic", "",
             "The control logic, agaris_ctrl in rtl/agaris_ctrl.sv, is SystemVerilog on sky130_fd_sc_hd clocked by "
             "ref. doc/logic.md describes its sequence, trim rule and lock rule.", "",
             "| Port | Direction | Meaning |", "|---|---|---|"]
    seen = set()
    for cells in markdown_table(read_text(logic, "control logic description"), "Ports", logic):
        if len(cells) != 3:
            raise DatasheetError(f"{logic}: port row {cells} does not have three cells")
        names = [re.sub(r"\[.*\]", "", name).strip() for name in cells[0].split(",")]
        for name in names:
            if name not in ports:
                raise DatasheetError(f"{logic} lists port {name}, which {rtl} does not declare")
            if ports[name][0] != cells[1]:
                raise DatasheetError(f"{logic} gives {name} as {cells[1]}, {rtl} as {ports[name][0]}")
        seen.update(names)
        shown = ", ".join(name + ports[name][1] for name in names)
        lines.append(f"| {shown} | {cells[1]} | {cells[2]} |")
    if seen != set(ports):
        raise DatasheetError(f"{logic} leaves out ports {sorted(set(ports) - seen)}")
    return lines + [""]


def registers_section(root=ROOT):
    """The register map of the logic's description, its names and addresses checked against the RTL."""
    rtl, logic = root / "rtl/agaris_ctrl.sv", root / "doc/logic.md"
    addresses = {name: int(value, 16) for name, value in
                 re.findall(r"localparam\s+logic\s*\[3:0\]\s+ADDR_(\w+)\s*=\s*4'h([0-9A-Fa-f])", read_text(rtl, "control logic"))}
    if not addresses:
        raise DatasheetError(f"{rtl} declares no register addresses")
    lines = ["## Registers", "", "The register port is sampled on ref_clk.", "",
             "| Address | Name | Access | Reset | Fields |", "|---|---|---|---|---|"]
    seen = {}
    for cells in markdown_table(read_text(logic, "control logic description"), "Registers", logic):
        if len(cells) != 5:
            raise DatasheetError(f"{logic}: register row {cells} does not have five cells")
        if cells[1]:
            try:
                seen[cells[1]] = int(cells[0], 16)
            except ValueError as error:
                raise DatasheetError(f"{logic}: address {cells[0]!r} of {cells[1]}") from error
        lines.append("| " + " | ".join(cells) + " |")
    if seen != addresses:
        raise DatasheetError(f"{logic} register map {seen} differs from {rtl} {addresses}")
    return lines + [""]


# The page

INTRODUCTION = (
    "Agaris is a 1.0 GHz clock PLL with a built-in duty-cycle and frequency monitor, for the base die of a wide "
    "stacked-memory interface. It is built on SKY130 for 1.8 V ± 5 % and -40 to 125 °C. A 62.5 MHz reference "
    "is multiplied by N = 12, 14 or 16 to a differential CML clock at 750, 875 or 1000 MHz. The loop is a "
    "type-II charge-pump PLL whose proportional and integral paths meet only at the two gates of one control "
    "pair inside a three-stage CML ring oscillator, so the proportional path's ripple never reaches the "
    "integrating capacitor. The ring and its CMOS divider stages run from their own regulator. A control logic "
    "block on the reference clock starts the bias, chooses the band and the pump trim, declares lock and holds "
    "the loop through a lost reference. Every analog block is a transistor netlist on the kit's devices, and "
    "the ring is drawn."
)

OPERATION = [
    "## Operation",
    "",
    "You release rst_n with ref running, and the control logic does the rest. It enables the bias with its "
    "filters bypassed for 32 reference cycles, finds the band by counting fb edges, measures the band's gain "
    "between the two vi presets, sets the pump trim and closes the loop. locked is asserted once two 32-cycle "
    "windows have each counted exactly 32 fb edges and lock_win has been low for the last 64 cycles. The rows "
    "cold_start and relock give the times. To change N you write CTRL, which restarts the sequence and drops "
    "locked in the cycle div_sel changes.",
    "",
    "When ref stops, hold is asserted within 5 fb cycles. It resets the detector, which freezes both pumps, and "
    "locked falls. When ref returns with valid codes the loop relocks with band and trim kept, and without "
    "them it searches again. cal_fail rises when every band is too slow, or when band 0 is too fast by the end-band "
    "estimate (doc/logic.md, End bands and cal_fail), and locked never rises then. A ring too fast for band 0 "
    "that still passes that estimate is not flagged, and locked stays low.",
    "",
    "The duty monitor compares the filtered clk_p and clk_n against thresholds from a replica of the buffer "
    "swing, and its flags hi and lo are latched on ref. The control logic counts each flag over 64 reference "
    "cycles and sets its duty flag in STATUS when more than 32 samples were high. It also counts fb over the "
    "same 64 cycles and sets the frequency flag when the count falls outside 62 to 66.",
    "",
]


def recorded_runs(records, target):
    """The runs of a recorded results file, or the make target that records it."""
    if records is None:
        return [f"{target} ({NOT_RECORDED})"]
    return sorted({record["run"] for record in records})


def inputs_section(label, results_dir):
    """The runs and files that fed the page, at its end."""
    bands = read_csv(results_dir / "bands.csv", BANDS_COLUMNS)
    bist = read_csv(results_dir / "bist.csv", BIST_COLUMNS, optional=True)
    crossings = read_csv(results_dir / "crossings.csv", CROSSINGS_COLUMNS, optional=True)
    ripple = read_csv(results_dir / "ripple.csv", RIPPLE_COLUMNS, optional=True)
    ripple_runs = (["make ripple at " + ", ".join(sorted({record["commit"] for record in ripple}))] if ripple
                   else [f"make ripple ({NOT_RECORDED})"])
    rows = [
        ("Characteristics, supply-ripple budget", "spec/values.csv of signoff/agaris.toml and signoff/vco.toml, "
         "the model bench's log at tt", [label]),
        ("Pending reasons, other open items", "signoff/pending", ["the checked-out tree"]),
        ("Bands", "doc/results/bands.csv", recorded_runs(bands, "make bands")),
        ("Monitor self-test", "doc/results/bist.csv", recorded_runs(bist, "make bist")),
        ("Transistor loop with supply ripple", "doc/results/ripple.csv", ripple_runs),
        ("Pins, control logic, registers", "circuits/pll.sp, rtl/agaris_ctrl.sv, doc/logic.md", ["the checked-out tree"]),
    ]
    lines = ["## Inputs", "",
             "This page is generated by `make datasheet` from the runs and files below, so edit those and run it "
             "again rather than editing the page. DATASHEET_FROM names the folder of the sign-off run and "
             "DATASHEET_RUN its label.", "",
             "| Part | Input | Run |", "|---|---|---|"]
    lines += [f"| {part} | {where} | {', '.join(runs)} |" for part, where, runs in rows]
    crossing_runs = recorded_runs(crossings, "make crossings")
    lines += ["", "The range crossings come from doc/results/crossings.csv, made by these commands:", ""]
    lines += [f"- {run}" for run in crossing_runs]
    return lines + [""]


def build(signoff_dir, label, results_dir, root=ROOT):
    try:
        label = results.check_label(label)
    except results.ResultsError as error:
        raise DatasheetError(str(error)) from error
    signoff_dir, results_dir = Path(signoff_dir), Path(results_dir)
    rows, values = [], {}
    for config in CONFIGS:
        name = Path(config).stem
        config_rows, benches = read_rows(config, root)
        check_sources(name, benches, root)
        for row in config_rows:
            if not row.get("goal"):
                source_of(name, row["figure"])
        rows += config_rows
        log(f"reading {signoff_dir / name / 'spec' / 'values.csv'}")
        values[name] = read_values(signoff_dir / name / "spec" / "values.csv")
        unknown = sorted(set(values[name]) - {row["name"] for row in config_rows})
        if unknown:
            raise DatasheetError(f"{name} values hold rows that no configuration defines: {', '.join(unknown)}")
    pending = read_pending(root / "signoff/pending")

    log("writing the description and the pins")
    lines = ["# Agaris datasheet", "", INTRODUCTION, ""]
    lines += pins_section(root)

    log("writing the characteristics")
    table, reasons = spec_table(rows, values, pending, label)
    try:
        named = named_corners()
    except CornerError as error:
        raise DatasheetError(str(error)) from error
    corner_words = sentence_list(f"{corner} ({describe(named[corner])})" for corner in CORNERS)
    lines += [
        "## Characteristics",
        "",
        "Every row of the specification and the project's own rows (marked project), with its limit and its "
        f"figure at each corner where the row applies, from the sign-off values of {label}. The corners are "
        f"{corner_words}. A row with mismatch samples gives their range. A figure that the run did not print "
        "reads missing. Rows on the pending list are unmet, and their reasons follow the table.",
        "",
        f"The source says what was simulated. \"{RING}\" is a bench whose ring is its drawn and extracted layout "
        f"and whose other blocks are schematics, \"{RING_ALONE}\" is the ring's extraction with only its bias, "
        "regulator and loads beside it, and \"model\" is the phase-domain model with its parameters measured on "
        "those blocks at the same corner. The Sources section gives the source of every bench.",
        "",
    ] + table + [
        "",
        "### Unmet and pending rows",
        "",
        "| Row | Reason |",
        "|---|---|",
    ] + reasons + [""]
    others = other_pending(rows, pending)
    if others:
        lines += ["### Other open items", "", "Parts not built yet and open findings from the pending list.", "",
                  "| Item | Reason |", "|---|---|"] + others + [""]

    log("writing operation, control logic and registers")
    lines += OPERATION
    lines += logic_section(root)
    lines += registers_section(root)

    log("reading the recorded results")
    lines += bands_section(results_dir / "bands.csv", results_dir.parent / "bands.md")
    lines += bist_section(results_dir / "bist.csv")
    lines += crossings_section(results_dir / "crossings.csv")
    lines += supply_section(rows, signoff_dir / "agaris" / "spec", results_dir / "ripple.csv", label)

    log("writing the sources and inputs")
    source_rows = [f"| {key.replace(':', ' ', 1)} | {kind} | {reason} |" for key, (kind, reason) in SOURCES.items()]
    lines += ["## Sources", "",
              "The source of each bench, or of a figure that differs from the rest of its bench. The ring is "
              "drawn, so every bench that simulates the vco cell runs its extraction, with every other block "
              "as its schematic.", "",
              "| Bench | Source | Reason |", "|---|---|---|"] + source_rows + [""]
    lines += inputs_section(label, results_dir)
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet from a sign-off run and the recorded results")
    parser.add_argument("--signoff", default=ROOT / "build" / "signoff",
                        help="folder holding agaris/spec and vco/spec of the run (default build/signoff)")
    parser.add_argument("--run", required=True, help="label of the sign-off run, for example 'CI 8690429'")
    parser.add_argument("--results", default=ROOT / "doc" / "results", help="recorded results of the make targets")
    parser.add_argument("--output", default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    try:
        page = build(args.signoff, args.run, args.results)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    Path(args.output).write_text(page)
    log(f"wrote {args.output}")


if __name__ == "__main__":
    main()
