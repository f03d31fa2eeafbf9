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

# signoff tags a run on the drawn cells' extractions alone as "layout"
NETLISTS = {"layout": "extracted ring"}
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
    return netlist


def markdown(table, limits, run, earlier=()):
    """The table of one run; each row is followed by the same row of each earlier (run, table)."""
    lines = ["| Row | Limit | tt | ss | ff | Source | Run |", "|---|---|---|---|---|---|---|"]
    for row, entry in table.items():
        spec = limits.get(entry.get("name", row), {})
        label = f"{row} (stretch)" if spec.get("stretch") else row
        # an earlier run's source is its own netlist column; the drawn cells are today's
        for name, values, row_spec in [(run, entry, spec)] + [(other, found[row], dict(spec, drawn=[]))
                                                             for other, found in earlier if row in found]:
            cells = [shown(values["values"].get(corner, [])) for corner in CORNERS]
            lines.append(f"| {label} | {bound(spec)} | {' | '.join(cells)} | {source(row_spec, values['netlist'])} | {name} |")
    return "\n".join(lines) + "\n"


def read_run(paths):
    """The rows of a run's values files; a row in two files is named after the second's configuration."""
    table = {}
    for path in paths:
        for row, entry in read_values(path).items():
            entry["name"] = row
            table[row if row not in table else f"{row} ({Path(path).parts[-3]})"] = entry
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the results table of a sign-off run as Markdown")
    parser.add_argument("values", nargs="+", help="spec/values.csv of each configuration's run")
    parser.add_argument("--run", required=True, help="the run that made the values, as the table names it")
    parser.add_argument("--earlier", nargs="+", action="append", default=[], metavar="RUN VALUES",
                        help="an earlier run's name and its values files, shown under each row")
    parser.add_argument("--config", action="append", default=None,
                        help="configuration whose limits label the rows (default both of signoff/)")
    args = parser.parse_args(argv)
    configs = args.config or ["signoff/agaris.toml", "signoff/vco.toml"]
    try:
        limits = read_limits(*configs)
        table = read_run(args.values)
        earlier = []
        for group in args.earlier:
            if len(group) < 2:
                raise ResultsError(f"--earlier needs a run's name and at least one values file, not {group}")
            earlier.append((group[0], read_run(group[1:])))
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"results: {error}")
    sys.stdout.write(markdown(table, limits, args.run, earlier))


if __name__ == "__main__":
    main()
