"""Results table from a sign-off run"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")


class ResultsError(ValueError):
    pass


def log(message):
    print(f"results: {message}", file=sys.stderr, flush=True)


def read_values(path):
    """Rows of values.csv as {row: {corner: [values]}} with their unit and netlist."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            records = list(csv.DictReader(handle))
    except FileNotFoundError as error:
        raise ResultsError(f"no values file {path}") from error
    table = {}
    for number, record in enumerate(records, start=2):
        try:
            row, where, value = record["row"], record["where"], float(record["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise ResultsError(f"{path}:{number}: unreadable line {record}") from error
        corner = where.split()[0] if where else ""
        if corner not in CORNERS:
            raise ResultsError(f"{path}:{number}: unknown corner in {where!r}")
        entry = table.setdefault(row, {"unit": record.get("unit", ""), "netlist": record.get("netlist", ""),
                                       "values": {}})
        entry["values"].setdefault(corner, []).append(value)
    if not table:
        raise ResultsError(f"{path} holds no values")
    return table


def read_limits(*configs):
    """Each [[spec]] row's bounds from the locked limits and the project's configurations.

    A row also learns which drawn cells its bench simulated, from the bench's cell list
    or its deck's includes and the configuration's [[cell]] layouts.
    """
    limits = {}
    for config in configs:
        data = tomllib.loads(Path(config).read_text())
        rows = {}
        included = data.get("include", [])
        for path in [included] if isinstance(included, str) else included:
            rows.update(read_limits(path))
        rows.update({spec["name"]: spec for spec in data.get("spec", [])})
        drawn = drawn_cells(data)
        benches = {bench["name"]: bench_cells(bench) for bench in data.get("bench", [])}
        for name, spec in rows.items():
            bench = spec.get("figure", "").partition(".")[0]
            found = sorted(benches.get(bench, set()) & drawn)
            limits[name] = dict(spec, drawn=found or spec.get("drawn", []))
    return limits


def drawn_cells(config):
    """Cells that a configuration gives a layout."""
    library = config.get("library", {})
    cells = set(library.get("cells", [])) if library.get("layout") else set()
    for cell in config.get("cell", []):
        if cell.get("layout") or cell.get("extracted"):
            cells.add(cell["name"])
        elif cell.get("layout") == "":
            cells.discard(cell["name"])
    return cells


def bench_cells(bench):
    """The cells a bench simulates: its cell list, or the circuits its deck includes."""
    if "cell" in bench:
        cells = bench["cell"]
        return {cells} if isinstance(cells, str) else set(cells)
    if "deck" in bench and Path(bench["deck"]).is_file():
        text = Path(bench["deck"]).read_text()
        return set(re.findall(r"^\s*\.include\s+\S*circuits/(\w+)\.sp", text, re.M | re.I))
    return set()


def bound(spec):
    low, high = spec.get("min"), spec.get("max")
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"≥ {low:g}{unit}"
    if high is not None:
        return f"≤ {high:g}{unit}"
    return "recorded"


def shown(values):
    """One figure, or the range over mismatch samples with their count."""
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0]:.4g}"
    if min(values) == max(values):
        return f"{values[0]:.4g} ({len(values)} samples)"
    return f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples)"


# rows that the model makes from blocks measured on the netlist
MODEL_BENCHES = {"model": "model", "logic": "model, with the RTL in Icarus"}
ESTIMATES = ("jitter_rms_ps", "supply_jitter_pp_ps")

# signoff tags a run on the drawn cells' extractions alone as "layout", and a bench
# that simulates no netlist as "configured"
NETLISTS = {"layout": "extracted ring"}
ROUTED_BENCHES = {"flow": "routed layout"}
DRAWN_NAMES = {"vco": "ring"}


def source(spec, netlist):
    """Whether a row's figure comes from the model, the schematic or an extracted layout."""
    netlist = NETLISTS.get(netlist, netlist)
    if "_wired" in spec.get("figure", ""):
        netlist = "schematic with its estimated wire loads"
    elif netlist == "schematic" and spec.get("drawn"):
        names = " and ".join(DRAWN_NAMES.get(cell, cell) for cell in spec["drawn"])
        netlist = f"schematic with the extracted {names}"
    bench, _, figure = spec.get("figure", "").partition(".")
    if figure in ESTIMATES:
        return f"model estimate, blocks on the {netlist}"
    if bench in MODEL_BENCHES:
        return MODEL_BENCHES[bench] if bench == "logic" else f"model, blocks on the {netlist}"
    return ROUTED_BENCHES.get(bench, netlist)


def check_label(run):
    """A run label fits one table cell."""
    if not run or not run.strip():
        raise ResultsError("the run needs a label, for example 'CI 2a7d985'")
    if "|" in run or "\n" in run:
        raise ResultsError(f"run label {run!r} must be one line without |")
    return run.strip()


# what a row's figure is taken on, where its limit alone does not say
ROW_NOTES = {"model_agreement": "the loop bench's 2 ns phase step",
             "divider_ratios": "benches/divider.sp's 0.5 V drive, about three times the ring's least swing"}


def read_pending(path):
    """Keys of the pending list, each with its reason."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError as error:
        raise ResultsError(f"no pending list {path}") from error
    pending = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise ResultsError(f"{path}:{number}: no reason for {parts[0]}")
        pending[parts[0]] = parts[1].strip()
    return pending


def row_label(row, spec, pending=()):
    """A row's name with its stretch, note and pending marks."""
    name = spec.get("name", row)
    label = f"{row} (stretch)" if spec.get("stretch") else row
    if name in ROW_NOTES:
        label += f" ({ROW_NOTES[name]})"
    if name in pending or f"agaris:spec:{name}" in pending:
        label += " (unmet, pending)"
    return label


def markdown(table, limits, run, pending=()):
    """The table of one run, every row labelled with that run."""
    run = check_label(run)
    lines = ["| Row | Limit | tt | ss | ff | Source | Run |", "|---|---|---|---|---|---|---|"]
    for row, entry in table.items():
        spec = limits.get(entry.get("name", row), {})
        label = row_label(row, spec, pending)
        cells = [shown(entry["values"].get(corner, [])) for corner in CORNERS]
        lines.append(f"| {label} | {bound(spec)} | {' | '.join(cells)} | {source(spec, entry['netlist'])} | {run} |")
    return "\n".join(lines) + "\n"


def run_folder(paths):
    """The one run folder that holds every values file, each as CONFIGURATION/spec/values.csv."""
    folders, configs = set(), []
    for path in map(Path, paths):
        if path.name != "values.csv" or len(path.parts) < 3 or path.parts[-2] != "spec":
            raise ResultsError(f"{path} is not a run's CONFIGURATION/spec/values.csv")
        folders.add(path.resolve().parent.parent.parent)
        configs.append(path.parts[-3])
    if len(folders) != 1:
        raise ResultsError(f"the values files come from {len(folders)} run folders, "
                           f"{', '.join(sorted(map(str, folders)))}; the table shows one run")
    repeated = sorted({config for config in configs if configs.count(config) > 1})
    if repeated:
        raise ResultsError(f"configuration {', '.join(repeated)} is given twice")
    return folders.pop()


def read_run(paths):
    """The rows of a run's values files; a row in two files is named after the second's configuration."""
    run_folder(paths)
    table = {}
    for path in paths:
        for row, entry in read_values(path).items():
            entry["name"] = row
            table[row if row not in table else f"{row} ({Path(path).parts[-3]})"] = entry
    return table


# The README's results section

HEADING = "## Results"
COMMIT = re.compile(r"\b[0-9a-f]{7,40}\b")


def section_span(text):
    """Start and end of the README's results section."""
    match = re.search(rf"^{re.escape(HEADING)}\s*$", text, re.M)
    if not match:
        raise ResultsError(f"the README has no section {HEADING!r}")
    following = re.search(r"^#{1,2} ", text[match.end():], re.M)
    return match.start(), match.end() + following.start() if following else len(text)


def table_span(section):
    """Start and end of the one table in the results section."""
    blocks = list(re.finditer(r"(?:^\|.*\n?)+", section, re.M))
    if len(blocks) != 1:
        raise ResultsError(f"the results section must hold exactly one table, not {len(blocks)}")
    return blocks[0].start(), blocks[0].end()


def check_section(section):
    """The run that the results section shows; its table and its text name no other."""
    start, end = table_span(section)
    rows = section[start:end].splitlines()
    if len(rows) < 3 or rows[0].split("|")[-2].strip() != "Run":
        raise ResultsError("the results table must have rows and end in a Run column")
    runs = sorted({row.split("|")[-2].strip() for row in rows[2:]})
    if len(runs) != 1 or not runs[0]:
        raise ResultsError(f"the results table must show one run, not {runs}")
    own = set(COMMIT.findall(runs[0]))
    others = sorted(set(COMMIT.findall(section[:start] + section[end:])) - own)
    if others:
        raise ResultsError(f"the text around the results table names {', '.join(others)}, "
                           f"which are not in its run {runs[0]!r}; such figures belong in the notes")
    return runs[0]


def check_readme(text):
    start, end = section_span(text)
    return check_section(text[start:end])


def readme_with_table(text, table_text, run):
    """The README with its results table replaced, refused if the section would name another run."""
    start, end = section_span(text)
    section = text[start:end]
    table_start, table_end = table_span(section)
    section = section[:table_start] + table_text + section[table_end:]
    shown_run = check_section(section)
    if shown_run != run:
        raise ResultsError(f"the new table shows {shown_run!r}, not {run!r}")
    return text[:start] + section + text[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the results table of one sign-off run as Markdown")
    parser.add_argument("values", nargs="+", help="CONFIGURATION/spec/values.csv of each configuration, all from one run")
    parser.add_argument("--run", required=True, help="the run that made the values, as the table names it")
    parser.add_argument("--config", action="append", default=None,
                        help="configuration whose limits label the rows (default both of signoff/)")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"),
                        help="pending list whose rows are marked unmet (default signoff/pending)")
    parser.add_argument("--readme", type=Path,
                        help="write the table into this README's results section instead of printing it")
    args = parser.parse_args(argv)
    configs = args.config or ["signoff/agaris.toml", "signoff/vco.toml"]
    try:
        run = check_label(args.run)
        log(f"reading the limits of {', '.join(configs)}")
        limits = read_limits(*configs)
        log(f"reading {', '.join(args.values)}")
        pending = read_pending(args.pending)
        table = markdown(read_run(args.values), limits, run, pending)
        if args.readme:
            try:
                text = args.readme.read_text()
            except (FileNotFoundError, IsADirectoryError) as error:
                raise ResultsError(f"no README at {args.readme}") from error
            args.readme.write_text(readme_with_table(text, table, run))
            log(f"wrote the results table of {run} into {args.readme}")
        else:
            sys.stdout.write(table)
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"results: {error}")


if __name__ == "__main__":
    main()
