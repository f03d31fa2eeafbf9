"""Block benches at the range crossings."""

import argparse
import csv
import math
import os
import signal
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import corners, spice

ROOT = corners.ROOT
CONFIG = ROOT / "signoff" / "agaris.toml"
RESULTS = ROOT / "doc" / "results" / "crossings.csv"
TIMES = ROOT / "doc" / "results" / "crossings_cpu.csv"
REPORT = ROOT / "doc" / "crossings.md"
RUNS = ROOT / "runs" / "crossings"
COLUMNS = ("crossing", "block", "bench", "figure", "value", "unit", "limit", "verdict", "run")
TIME_COLUMNS = ("crossing", "bench", "cpu_s", "wall_s", "status", "commit")
MAX_JOBS = 2
TIMEOUT = 3600


class CrossingError(RuntimeError):
    pass


def log(message):
    print(f"crossings: {message}", file=sys.stderr, flush=True)


@dataclass(frozen=True)
class Case:
    """One bench and the specification rows it judges, each with the blocks it speaks for."""
    bench: str
    command: tuple
    rows: dict
    source: str
    only_at: dict = field(default_factory=dict)

    def argv(self, crossing, run_dir):
        return [*self.command, "--corner", crossing, "--run", str(run_dir)]

    def shown(self, crossing):
        """The command as a designer types it, without the run folder."""
        words = ["python3" if word == sys.executable else word for word in self.command]
        return " ".join([*words, "--corner", crossing])


def deck(name, *extra):
    return (sys.executable, "-m", "agaris.spice", f"benches/{name}.sp", *extra)


def script(name, *extra):
    return (sys.executable, "-m", f"agaris.bench.{name}", *extra)


# Longest first, so the two slots finish close together
CASES = (
    Case("vco", script("vco", "--extracted"),
         {"band_750": ("vco",), "band_875": ("vco",), "band_1000": ("vco",), "band_slope": ("vco",),
          "band_union_top": ("vco",), "band_union_bottom": ("vco",), "ring_drift": ("vco",)},
         "extracted ring, wire loads on the schematic for the union"),
    Case("pump", script("pump", "--extracted"),
         {"integral_charge": ("cp_int",), "pump_dead_zone": ("cp_int",), "prop_current": ("cp_prop",),
          "pump_sign": ("cp_prop", "cp_int"), "ref_spur": ("cp_prop", "loop_filter")},
         "schematic with the extracted ring"),
    Case("buffer", script("buffer", "--extracted"), {"duty": ("outbuf",)},
         "schematic with the extracted ring, no mismatch"),
    Case("monitor", script("monitor"),
         {"monitor_low_trip": ("duty_monitor",), "monitor_high_trip": ("duty_monitor",),
          "monitor_sweep": ("duty_monitor",)},
         "schematic, no mismatch"),
    Case("band_step", deck("band_step", "--extracted"), {"band_step_settles": ("bias", "vco")},
         "schematic with the extracted ring"),
    Case("divider", deck("divider"), {"divider_ratios": ("div2", "cml2cmos", "tspc_div")}, "schematic"),
    Case("ring_reg", deck("ring_reg"),
         {"ring_reg_rejection": ("ring_reg",), "ring_reg_noise": ("ring_reg",), "ring_reg_settles": ("ring_reg",),
          "ring_reg_damping": ("ring_reg",), "ring_reg_starts": ("ring_reg",), "ring_reg_headroom": ("ring_reg",),
          "ring_reg_window": ("ring_reg",), "ring_reg_phase_margin": ("ring_reg",)},
         "schematic, no mismatch", {"ring_reg_window": ("ss_cold", "ff_hot")}),
    Case("pfd", deck("pfd"), {"reset_pulse": ("pfd",)}, "schematic"),
    Case("bias_start", deck("bias"), {"bias_starts": ("bias",), "bias_settles": ("bias",)}, "schematic"),
    Case("vmid_start", deck("vmid_start"), {"vmid_settles": ("vmid",)}, "schematic"),
)


# Limits

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.minimum is not None:
            return f">= {self.minimum:g}"
        return f"<= {self.maximum:g}"

    def passes(self, value):
        if not math.isfinite(value):
            return False
        if self.minimum is not None and value < self.minimum:
            return False
        return self.maximum is None or value <= self.maximum


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CrossingError(f"no file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None


def spec_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the file it includes, by name."""
    data = read_toml(config)
    tables = [data]
    if "include" in data:
        tables.append(read_toml(Path(config).parent.parent / data["include"]))
    rows = {}
    for table in tables:
        for entry in table.get("spec", []):
            if "min" not in entry and "max" not in entry:
                raise CrossingError(f"row {entry.get('name')} has no limit")
            rows[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                                      entry.get("unit", ""))
    return rows, data.get("library", {}).get("cells", [])


def check_cases(cases, rows, cells):
    """Every row named by a case exists and belongs to its bench, and every library cell is judged."""
    judged = set()
    for case in cases:
        for name, blocks in case.rows.items():
            if name not in rows:
                raise CrossingError(f"bench {case.bench}: no specification row {name}")
            if rows[name].bench != case.bench:
                raise CrossingError(f"row {name} is judged on {rows[name].figure}, not on bench {case.bench}")
            unknown = set(blocks) - set(cells)
            if unknown:
                raise CrossingError(f"row {name}: {', '.join(sorted(unknown))} not among the library cells")
            judged.update(blocks)
    missing = [cell for cell in cells if cell not in judged]
    if missing:
        raise CrossingError(f"no crossing case judges {', '.join(missing)}")


# Running and judging

@dataclass
class Outcome:
    crossing: str
    case: Case
    figures: dict = field(default_factory=dict)
    problem: str = ""
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0


def reason_from(stderr, code):
    lines = [line.strip().replace(f"{ROOT}/", "") for line in stderr.splitlines() if line.strip()]
    return f"{lines[-1]} (exit code {code})" if lines else f"exit code {code}"


def run_case(case, crossing, run_dir, timeout=TIMEOUT):
    """Run one bench at one crossing, with its CPU time from the process's own usage."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    outcome = Outcome(crossing, case)
    out_path, err_path = run_dir / "bench.out", run_dir / "bench.err"
    started = time.time()
    with out_path.open("w") as out, err_path.open("w") as err:
        try:
            process = subprocess.Popen(case.argv(crossing, run_dir), cwd=ROOT, stdout=out, stderr=err,
                                       start_new_session=True)
        except OSError as error:
            outcome.problem = f"did not start: {error}"
            return outcome

        # Reap the bench ourselves, so its usage includes every ngspice it waited for
        status, usage = 0, None
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.time() - started > timeout:
                os.killpg(process.pid, signal.SIGKILL)
                _, status, usage = os.wait4(process.pid, 0)
                outcome.problem = f"timed out after {timeout} s"
                break
            time.sleep(0.5)
        process.returncode = os.waitstatus_to_exitcode(status)
    outcome.wall_seconds = time.time() - started
    outcome.cpu_seconds = usage.ru_utime + usage.ru_stime
    stdout, stderr = out_path.read_text(errors="replace"), err_path.read_text(errors="replace")
    outcome.figures = spice.figures(stdout)
    if not outcome.problem and process.returncode != 0:
        outcome.problem = reason_from(stderr, process.returncode)
    return outcome


def judge(outcome, rows):
    """CSV records of one outcome, a miss with its reason wherever a figure is absent."""
    records = []
    for name, blocks in outcome.case.rows.items():
        if outcome.crossing not in outcome.case.only_at.get(name, (outcome.crossing,)):
            continue
        row = rows[name]
        key = row.figure.split(".", 1)[1]
        value = outcome.figures.get(key)
        run = outcome.case.shown(outcome.crossing)
        if value is None:
            reason = outcome.problem or f"no readable {key} in the bench's output"
            text, verdict = "", "miss"
            run = f"{run} (not measured: {reason})"
        else:
            text, verdict = f"{value:.6g}", "pass" if row.passes(value) else "miss"
            if outcome.problem:
                run = f"{run} (bench failed: {outcome.problem})"
        for block in blocks:
            records.append({"crossing": outcome.crossing, "block": block, "bench": outcome.case.bench,
                            "figure": row.figure, "value": text, "unit": row.unit, "limit": row.limit,
                            "verdict": verdict, "run": run})
    return records


def runs_at(case, crossing):
    """Whether a case runs at a crossing; some crossings hold only the benches they name."""
    return case.bench in corners.CROSSINGS[crossing].get("benches", (case.bench,))


def unmeasured(records):
    return [record for record in records if record["value"] == ""]


# Records

def read_records(path, columns):
    """A record file written earlier, refused when its header or a line is garbled."""
    path = Path(path)
    if not path.is_file():
        return []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != columns:
            raise CrossingError(f"{path}: header is {header}, expected {','.join(columns)}")
        records = []
        for number, line in enumerate(reader, start=2):
            if len(line) != len(columns):
                raise CrossingError(f"{path}:{number}: {len(line)} fields, expected {len(columns)}")
            records.append(dict(zip(columns, line)))
    return records


def write_records(path, columns, records):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(records)


def merged(old, new, keys):
    """Old records whose crossing and bench were not run again, then the new ones, in case order."""
    fresh = {(record["crossing"], record["bench"]) for record in new}
    kept = [record for record in old if (record["crossing"], record["bench"]) not in fresh]
    order = {name: index for index, name in enumerate(corners.CROSSINGS)}
    benches = {case.bench: index for index, case in enumerate(keys)}
    return sorted(kept + new, key=lambda record: (order.get(record["crossing"], len(order)),
                                                  benches.get(record["bench"], len(benches))))


def report(records, times):
    """doc/crossings.md from the records."""
    lines = ["# Range crossings", "",
             "This page is generated by `make crossings` (`python3 -m agaris.crossings`) from "
             "doc/results/crossings.csv and doc/results/crossings_cpu.csv. Do not edit it by hand.", "",
             "Each block's shortest bench runs once at each range crossing of the specification, outside CI, "
             "and every figure is held to the limit of its row in the specification. "
             "The divider bench also runs at both ends of the supply and temperature ranges with typical, slow "
             "and fast devices, because its converter is the block nearest its headroom when cold at a low "
             "supply. The crossings are:", "",
             "| Crossing | Process | Supply | Temperature | Resistors and capacitors | Benches |",
             "|---|---|---|---|---|---|"]
    for name, corner in corners.CROSSINGS.items():
        benches = ", ".join(corner.get("benches", ("every",)))
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} °C | "
                     f"{corner['res']} | {benches} |")
    lines += ["", "Benches with mismatch rows run without mismatch here, so their figures are the nominal ones. "
              "The commit of each run is given under Run time, marked dirty where the worktree had changes.", "",
              "| Bench | Source |", "|---|---|"]
    lines += [f"| {case.bench} | {case.source} |" for case in CASES]
    limited = [f"{name} at {' and '.join(where)}" for case in CASES for name, where in case.only_at.items()]
    if limited:
        lines += ["", "Rows whose window belongs to one supply are judged only at the crossings with that supply, "
                  f"and nowhere else: {', '.join(limited)}."]

    misses = [record for record in records if record["verdict"] != "pass"]
    lines += ["", "## Results", ""]
    lines.append(f"{len(records) - len(misses)} of {len(records)} records pass. A block's figure is listed under "
                 "every block that the row speaks for.")
    lines += ["", "| Crossing | Block | Bench | Figure | Value | Unit | Limit | Verdict |",
              "|---|---|---|---|---|---|---|---|"]
    for record in records:
        value = record["value"] or "not measured"
        lines.append(f"| {record['crossing']} | {record['block']} | {record['bench']} | {record['figure']} | "
                     f"{value} | {record['unit']} | {record['limit']} | {record['verdict']} |")
    if misses:
        lines += ["", "## Misses", ""]
        seen = set()
        for record in misses:
            key = (record["crossing"], record["figure"])
            if key in seen:
                continue
            seen.add(key)
            command, _, reason = record["run"].partition(" (")
            value = f"{record['value']} {record['unit']}".strip() if record["value"] else "not measured"
            line = f"- {record['crossing']}, {record['figure']}: {value} against {record['limit']} {record['unit']}"
            line = line.rstrip() + f", from `{command}`"
            lines.append(line + (f" ({reason}" if reason else ""))
    lines += ["", "## Run time", "",
              "CPU time is the user and system time of each bench and the ngspice runs under it.", "",
              "| Crossing | Bench | CPU s | Wall s | Status | Commit |", "|---|---|---|---|---|---|"]
    for entry in times:
        lines.append(f"| {entry['crossing']} | {entry['bench']} | {entry['cpu_s']} | {entry['wall_s']} | "
                     f"{entry['status']} | {entry['commit']} |")
    total = sum(float(entry["cpu_s"]) for entry in times)
    lines += ["", f"In all {total / 60:.1f} CPU-minutes."]
    return "\n".join(lines) + "\n"


def commit_name():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return result.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(description="run each block's shortest bench at the range crossings")
    parser.add_argument("--crossing", action="append", choices=list(corners.CROSSINGS),
                        help="run only this crossing (repeatable); other records are kept")
    parser.add_argument("--bench", action="append", choices=[case.bench for case in CASES],
                        help="run only this bench (repeatable); other records are kept")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"benches at once, at most {MAX_JOBS}")
    parser.add_argument("--timeout", type=int, default=TIMEOUT, help="seconds a bench may take")
    parser.add_argument("--report", action="store_true", help="only write doc/crossings.md from the records")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        sys.exit(f"crossings: --jobs must be 1 to {MAX_JOBS}, not {args.jobs}")

    # Check the cases against the specification before anything runs
    try:
        rows, cells = spec_rows()
        check_cases(CASES, rows, cells)
        read_records(RESULTS, COLUMNS)
        read_records(TIMES, TIME_COLUMNS)
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
    if args.report:
        REPORT.write_text(report(read_records(RESULTS, COLUMNS), read_records(TIMES, TIME_COLUMNS)))
        log(f"wrote {REPORT}")
        return
    crossings = args.crossing or list(corners.CROSSINGS)
    cases = [case for case in CASES if not args.bench or case.bench in args.bench]
    work = [(case, crossing) for case in cases for crossing in crossings if runs_at(case, crossing)]
    if not work:
        sys.exit(f"crossings: no bench runs at {', '.join(crossings)}")
    log(f"{len(work)} bench runs, {args.jobs} at a time, run folders under {RUNS}")

    # Run the benches, longest first
    commit = commit_name()
    lock = threading.Lock()
    done = []

    def one(item):
        case, crossing = item
        log(f"start {case.bench} at {crossing}")
        outcome = run_case(case, crossing, RUNS / crossing / case.bench, args.timeout)
        with lock:
            done.append(outcome)
            status = f"failed: {outcome.problem}" if outcome.problem else "ran"
            log(f"{case.bench} at {crossing} {status}, {outcome.cpu_seconds:.0f} s CPU "
                f"({len(done)} of {len(work)})")
        return outcome

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(one, work))

    # Judge and record
    records, times = [], []
    for outcome in outcomes:
        records += judge(outcome, rows)
        times.append({"crossing": outcome.crossing, "bench": outcome.case.bench,
                      "cpu_s": f"{outcome.cpu_seconds:.1f}", "wall_s": f"{outcome.wall_seconds:.1f}",
                      "status": f"failed: {outcome.problem}" if outcome.problem else "ran", "commit": commit})
    for record in records:
        log(f"{record['crossing']:8} {record['block']:12} {record['figure']:34} {record['value'] or '-':>10} "
            f"{record['limit']:>10} {record['verdict']}")

    # Read the earlier records only now, so that a run of other benches that ended meanwhile is kept
    try:
        all_records = merged(read_records(RESULTS, COLUMNS), records, CASES)
        all_times = merged(read_records(TIMES, TIME_COLUMNS), times, CASES)
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
    write_records(RESULTS, COLUMNS, all_records)
    write_records(TIMES, TIME_COLUMNS, all_times)
    REPORT.write_text(report(all_records, all_times))
    cpu = sum(outcome.cpu_seconds for outcome in outcomes) / 60
    misses = sum(record["verdict"] != "pass" for record in records)
    log(f"{misses} of {len(records)} records miss, {cpu:.1f} CPU-minutes; wrote {RESULTS}, {TIMES} and {REPORT}")

    failed = [outcome for outcome in outcomes if outcome.problem]
    missing = unmeasured(records)
    if failed or missing:
        sys.exit(f"crossings: {len(failed)} bench runs failed and {len(missing)} records could not be measured")


if __name__ == "__main__":
    main()
