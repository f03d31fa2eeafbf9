"""The divider chain counting the ring's own output where the band search and gain counts look.

benches/chain.sp holds the whole top at one band and one vi preset level with bias_fast high
and the detector held, and counts the ring's cycles in each feedback cycle at N = 12, 14 and
16. This script follows the control logic's search through those counts at each crossing
(doc/logic.md, Sequence): the three trial bands, the near state's two bands and the gain
counts of the band it takes. It runs the deck only at the points that the search reaches, and
where a count lies within one of a decision's threshold it follows both ways. The counts are
the chain's own: where it counts wrong, the rate of its feedback edges takes the place of the
ring's rate over N, as the logic would see it.
"""

import argparse
import json
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import corners, crossings, spice

ROOT = corners.ROOT
DECK = ROOT / "benches" / "chain.sp"
POINTS = ROOT / "doc" / "results" / "chain.csv"
OUTCOMES = ROOT / "doc" / "results" / "chain_search.csv"
REPORT = ROOT / "doc" / "chain.md"
RUNS = ROOT / "runs" / "chain"
RATES = (12, 14, 16)
LEVELS = ("vmid", "vpre_lo", "vpre_hi")
SIGNOFF_CORNERS = ("tt", "ss", "ff")
FREF = 62.5e6
MAX_JOBS = 8

# reference cycles of each count at vmid and at vpre_hi (doc/logic.md, Sequence)
SEARCH = (12, 4)
NEAR_FIRST = (36, 9)
NEAR_HALF = (36, 12)
GAIN = 96

POINT_COLUMNS = ("crossing", "band", "level", "n", "visited", "ring_mhz", "tap_swing_mv", "div2_swing_mv",
                 "vi_offset_mv", "fb_cycles", "ring_cycles_least", "ring_cycles_most", "counts", "run")
TIMES = ROOT / "doc" / "results" / "chain_cpu.csv"
TIME_COLUMNS = ("run", "crossings", "cpu_s", "wall_s")
OUTCOME_COLUMNS = ("crossing", "n", "band", "cal_fail", "gain_lo", "gain_hi", "other_outcomes", "points",
                   "wrong_points", "logic", "verdict", "run")


class ChainError(RuntimeError):
    pass


def log(message):
    print(f"chain: {message}", file=sys.stderr, flush=True)


# One point of the deck

@dataclass
class Point:
    crossing: str
    band: int
    level: int
    n: int
    figures: dict

    def value(self, name):
        if name not in self.figures:
            raise ChainError(f"{self.crossing} band {self.band} {LEVELS[self.level]} N = {self.n}: "
                             f"no {name} in the deck's output")
        return self.figures[name]

    @property
    def ring_hz(self):
        return self.value("ring_mhz") * 1e6

    @property
    def counts(self):
        return self.value("counts") == 1

    @property
    def fb_hz(self):
        """The feedback rate that the logic counts: the ring's over N where the chain counts N,
        else the rate of the edges it gave."""
        if self.counts:
            return self.ring_hz / self.n
        return self.value("fb_edges") / (self.value("counted_ns") * 1e-9)


def run_point(context, band, level, n, run_dir):
    """One run of the deck."""
    if not 0 <= band <= 15 or level not in (0, 1, 2) or n not in RATES:
        raise ChainError(f"no point band {band}, level {level}, N = {n}")
    title, body = spice.deck_with_params(DECK, {"band": band, "level": level, "divide_code": (n - 12) // 2})
    return spice.figures(spice.run(context, body, run_dir, name="chain", title=title))


class Points:
    """Deck runs at one crossing, each run once however many searches ask for it."""

    def __init__(self, crossing, slots, runner=None, extracted=True):
        self.crossing = crossing
        self.slots = slots
        self.runner = runner
        self.extracted = extracted
        self.lock = threading.Lock()
        self.done = {}
        self.waiting = {}
        self.context = None

    def _run(self, band, level, n):
        if self.runner is not None:
            return self.runner(self.crossing, band, level, n)
        if self.context is None:
            self.context = spice.Context.for_corner(self.crossing, extracted=self.extracted)
        run_dir = RUNS / self.crossing / f"band{band}_{LEVELS[level]}_n{n}"
        return run_point(self.context, band, level, n, run_dir)

    def get(self, band, level, n):
        key = (band, level, n)
        with self.lock:
            if key in self.done:
                return self.done[key]
            event = self.waiting.get(key)
            owner = event is None
            if owner:
                event = self.waiting[key] = threading.Event()
        if not owner:
            event.wait()
            with self.lock:
                if key not in self.done:
                    raise ChainError(f"{self.crossing} band {band} {LEVELS[level]} N = {n} did not run")
                return self.done[key]
        try:
            with self.slots:
                log(f"run {self.crossing} band {band} at {LEVELS[level]}, N = {n}")
                figures = self._run(band, level, n)
            point = Point(self.crossing, band, level, n, figures)
            with self.lock:
                self.done[key] = point
            return point
        finally:
            event.set()


# The search through the chain's counts

@dataclass
class Outcome:
    band: int
    cal_fail: bool
    gain_lo: float
    gain_hi: float


@dataclass
class Search:
    """Every way that the logic's search can go at one rate, given the points' counts."""
    n: int
    points: Points
    visited: dict = field(default_factory=dict)
    outcomes: list = field(default_factory=list)

    def rate(self, band, level, role):
        point = self.points.get(band, level, self.n)
        self.visited.setdefault((band, level), set()).add(role)
        return point.fb_hz

    def count(self, band, cycles, role):
        """Both-edge feedback count over cycles at vmid and then at vpre_hi."""
        at_mid, at_hi = cycles
        total = 0.0
        if at_mid:
            total += at_mid * self.rate(band, 0, role)
        if at_hi:
            total += at_hi * self.rate(band, 2, role)
        return 2 * total / FREF

    def run(self):
        self.trial(0, 8, {})
        return self

    def trial(self, base, bit, counted):
        """Successive approximation over the upper three band bits; kept when the count is at most 32."""
        if bit < 2:
            self.near(base, counted)
            return
        band = base + bit
        value = self.count(band, SEARCH, "search")
        counted = {**counted, band: value}
        if value < 33:  # the count may read 32 or less
            self.trial(band, bit // 2, counted)
        if value > 32:  # the count may read 33 or more
            self.trial(base, bit // 2, counted)

    def near(self, base, counted):
        """The near state: start on B when B may have read exactly 32, else on B + 1."""
        value = counted.get(base)
        starts = []
        if value is not None and value > 31:
            starts.append(base)
        if value is None or value < 32:
            starts.append(base + 1)
        for first in starts:
            value = self.count(first, NEAR_FIRST, "near")
            if value < 91:  # may read 90 or less: the band above
                self.pair(first, first + 1)
            if value > 90:  # may read 91 or more: the band below
                self.pair(first, first - 1)

    def pair(self, first, second):
        if not 0 <= second <= 15:  # band 15 or band 0 has no neighbour there, and is taken
            self.gain(first)
            return
        total = self.count(first, NEAR_HALF, "near") + self.count(second, NEAR_HALF, "near")
        lower, upper = min(first, second), max(first, second)
        if total > 191:  # may read 192 or more: the lower band
            self.gain(lower)
        if total < 193:  # may read 191 or less: the upper band
            self.gain(upper)

    def gain(self, band):
        low = 2 * GAIN * self.rate(band, 1, "gain") / FREF
        high = 2 * GAIN * self.rate(band, 2, "gain") / FREF
        self.rate(band, 0, "lock")
        fail = high - low <= 0
        if band in (0, 15):
            fail = fail or not (3 * high - low >= 400 and 3 * low - high <= 369)
        outcome = Outcome(band, fail, low, high)
        if outcome not in self.outcomes:
            self.outcomes.append(outcome)


# The control logic itself on the same counts

def logic_outcome(points, n, out_dir):
    """agaris_ctrl in Icarus with fb at each measured point's rate (agaris.logic.table_search)."""
    from .logic import run as logic_run

    rates = {f"{band}/{level}": point.fb_hz for (band, level, rate), point in points.done.items() if rate == n}
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    table = out_dir / "table.json"
    table.write_text(json.dumps({"ndiv": n, "rates": rates}, indent=1))
    try:
        return logic_run.run_module("agaris.logic.table_search", out_dir, {"AGARIS_CHAIN_TABLE": str(table.resolve())})
    except Exception as error:  # the simulator's own failures come in many types
        raise ChainError(f"{points.crossing} N = {n}: the logic run failed ({error})") from None


def logic_text(result):
    if result["missing"]:
        return "drove unmeasured " + " ".join(result["missing"])
    if result["cal_fail"]:
        return f"band {result['band']} cal_fail, state {result['state']}"
    return f"band {result['band']}, trim {result['trim']}, state {result['state']}"


def logic_agrees(result, search):
    if result["missing"] or result["state"] not in ("close", "acquire", "fail"):
        return False
    return any(outcome.band == result["band"] and outcome.cal_fail == bool(result["cal_fail"])
               for outcome in search.outcomes)


# Records

def read_records(path, columns):
    """A record file written earlier, refused when its header or a line is garbled."""
    try:
        return crossings.read_records(path, columns)
    except crossings.CrossingError as error:
        raise ChainError(str(error)) from None


def merged(old, new):
    """Earlier records stay, except those of a crossing run again at the same commit."""
    fresh = {(record["crossing"], record["run"]) for record in new}
    return [record for record in old if (record["crossing"], record["run"]) not in fresh] + new


def point_records(points, searches, run):
    records = []
    for (band, level, n), point in sorted(points.done.items()):
        roles = sorted(searches[n].visited.get((band, level), ()))
        records.append({
            "crossing": points.crossing, "band": band, "level": LEVELS[level], "n": n,
            "visited": ";".join(roles), "ring_mhz": f"{point.value('ring_mhz'):.2f}",
            "tap_swing_mv": f"{point.value('tap_swing_mv'):.1f}",
            "div2_swing_mv": f"{point.value('div2_swing_mv'):.1f}",
            "vi_offset_mv": f"{point.value('vi_offset_mv'):.1f}",
            "fb_cycles": f"{point.value('fb_cycles'):g}",
            "ring_cycles_least": f"{point.value('ring_cycles_least'):.3f}",
            "ring_cycles_most": f"{point.value('ring_cycles_most'):.3f}",
            "counts": "yes" if point.counts else "no", "run": run})
    return records


def outcome_records(points, searches, logic, run):
    records = []
    for n in RATES:
        search = searches[n]
        wrong = [f"{band}/{LEVELS[level]}" for (band, level) in sorted(search.visited)
                 if not points.done[(band, level, n)].counts]
        first, others = search.outcomes[0], search.outcomes[1:]
        other_text = "; ".join(f"band {o.band}{' cal_fail' if o.cal_fail else ''}" for o in others)
        # the logic agrees only with an outcome of the search, none of which may end in cal_fail
        good = (not wrong and not any(outcome.cal_fail for outcome in search.outcomes)
                and logic_agrees(logic[n], search))
        records.append({
            "crossing": points.crossing, "n": n, "band": first.band, "cal_fail": "yes" if first.cal_fail else "no",
            "gain_lo": f"{first.gain_lo:.1f}", "gain_hi": f"{first.gain_hi:.1f}", "other_outcomes": other_text,
            "points": len(search.visited), "wrong_points": " ".join(wrong), "logic": logic_text(logic[n]),
            "verdict": "pass" if good else "miss", "run": run})
    return records


def report(points, outcomes, times=()):
    """doc/chain.md from the records, grouped by the commit that made them."""
    lines = ["# The divider chain from the ring", "",
             "This page is generated by `make chain` (`python3 -m agaris.chain`) from doc/results/chain.csv and "
             "doc/results/chain_search.csv, with CPU times from doc/results/chain_cpu.csv. Do not edit it by hand.", "",
             "benches/chain.sp holds the whole top (schematic blocks with the extracted ring, 150 fF on each of "
             "clk_p and clk_n) at one band with vi preset to vmid, vpre_lo or vpre_hi, bias_fast high and the "
             "detector held, as the control logic holds them through the band search and the gain counts. vi starts "
             "at the preset's level from an operating point, and the deck counts the ring's cycles in every feedback "
             "cycle over 80 ns after 60 ns of settling, at the N of the search that visits the point. A point counts N when at least two whole feedback cycles "
             "fall in the window and each spans N ring cycles within a quarter cycle.", "",
             "The script follows the search of doc/logic.md (Sequence) through those counts at each rate: three "
             "trial bands counted for 12 cycles at vmid and 4 at vpre_hi, the near state's two bands, and the "
             "gain counts at vpre_lo and vpre_hi of the band it takes, whose vmid point the locked loop also "
             "uses. Where the chain counts wrong, its own feedback rate stands in for the ring's over N. Where a "
             "count lies within one of a decision's threshold both ways are followed, so a crossing can have more "
             "than one outcome. The settled preset is held for the whole count, while in the search vi slews "
             "towards vpre_hi for the last quarter only, so the vpre_hi points are the fastest that the search "
             "can see.", ""]
    runs = list(dict.fromkeys(record["run"] for record in outcomes))
    for run in runs:
        mine = [record for record in outcomes if record["run"] == run]
        passed = sum(record["verdict"] == "pass" for record in mine)
        lines += [f"## Run at {run}", "",
                  f"{passed} of {len(mine)} searches pass: every point they visit counts N, and no way "
                  "they can go ends in cal_fail.", "",
                  "| Crossing | N | Band taken | cal_fail | Gain counts lo, hi | Other outcomes | Points | "
                  "Points counted wrong | Control logic | Verdict |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for record in mine:
            lines.append(f"| {record['crossing']} | {record['n']} | {record['band']} | {record['cal_fail']} | "
                         f"{record['gain_lo']}, {record['gain_hi']} | {record['other_outcomes'] or '-'} | "
                         f"{record['points']} | {record['wrong_points'] or '-'} | {record['logic']} | "
                         f"{record['verdict']} |")
        wrong = [record for record in points if record["run"] == run and record["counts"] == "no"]
        lines += ["", f"{len(wrong)} of {sum(record['run'] == run for record in points)} point counts are wrong"
                  + (":" if wrong else "."), ""]
        if wrong:
            lines += ["| Crossing | Band | Level | N | Visited by | Ring MHz | Tap swing mV | div2 swing mV | "
                      "Feedback cycles | Ring cycles per feedback cycle |",
                      "|---|---|---|---|---|---|---|---|---|---|"]
            for record in wrong:
                spread = ("none" if record["fb_cycles"] == "0"
                          else f"{record['ring_cycles_least']} to {record['ring_cycles_most']}")
                lines.append(f"| {record['crossing']} | {record['band']} | {record['level']} | {record['n']} | "
                             f"{record['visited'] or 'no search'} | {record['ring_mhz']} | {record['tap_swing_mv']} | "
                             f"{record['div2_swing_mv']} | {record['fb_cycles']} | {spread} |")
            lines.append("")
        mine_points = [record for record in points if record["run"] == run]
        if mine_points:
            swings = [float(record["tap_swing_mv"]) for record in mine_points]
            lines += [f"The ring swung ±{min(swings):.0f} to ±{max(swings):.0f} mV at the divider's tap over "
                      "these points.", ""]
        mine_times = [entry for entry in times if entry["run"] == run]
        if mine_times:
            cpu = sum(float(entry["cpu_s"]) for entry in mine_times) / 60
            lines += [f"The run took {cpu:.1f} CPU-minutes in {len(mine_times)} invocation"
                      f"{'s' if len(mine_times) > 1 else ''} (user and system time of every ngspice and logic "
                      "run under them).", ""]
        else:
            lines += ["The run's CPU time was not recorded.", ""]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the divider chain from the ring where the band search looks")
    parser.add_argument("--crossing", action="append", help="run only this crossing or corner (repeatable)")
    parser.add_argument("--jobs", type=int, default=2, help=f"deck runs at once, 1 to {MAX_JOBS}")
    parser.add_argument("--report", action="store_true", help="only write doc/chain.md from the records")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        sys.exit(f"chain: --jobs must be 1 to {MAX_JOBS}, not {args.jobs}")
    try:
        old_points = read_records(POINTS, POINT_COLUMNS)
        old_outcomes = read_records(OUTCOMES, OUTCOME_COLUMNS)
        old_times = read_records(TIMES, TIME_COLUMNS)
        known = corners.corners()
    except (ChainError, corners.CornerError) as error:
        sys.exit(f"chain: {error}")
    if args.report:
        REPORT.write_text(report(old_points, old_outcomes, old_times))
        log(f"wrote {REPORT}")
        return
    names = args.crossing or [*SIGNOFF_CORNERS, *corners.CROSSINGS]
    unknown = [name for name in names if name not in known]
    if unknown:
        sys.exit(f"chain: unknown crossing {', '.join(unknown)}; known: {', '.join(known)}")
    try:
        spice.extracted_ring()
    except spice.SimulationError as error:
        sys.exit(f"chain: {error}")

    run = crossings.commit_name()
    slots = threading.BoundedSemaphore(args.jobs)
    started = time.time()

    def one(crossing):
        points = Points(crossing, slots)
        with ThreadPoolExecutor(max_workers=len(RATES)) as pool:
            searches = dict(zip(RATES, pool.map(lambda n: Search(n, points).run(), RATES)))
        with slots:
            logic = {n: logic_outcome(points, n, RUNS / crossing / f"logic_n{n}") for n in RATES}
        return points, searches, logic

    new_points, new_outcomes, problems = [], [], []
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        futures = {name: pool.submit(one, name) for name in names}
        for name, future in futures.items():
            try:
                points, searches, logic = future.result()
            except (ChainError, spice.SimulationError, corners.CornerError) as error:
                problems.append(f"{name}: {error}")
                log(f"{name} failed: {error}")
                continue
            new_points += point_records(points, searches, run)
            new_outcomes += outcome_records(points, searches, logic, run)
            for record in new_outcomes[-len(RATES):]:
                log(f"{name} N = {record['n']}: band {record['band']}, cal_fail {record['cal_fail']}, "
                    f"wrong points {record['wrong_points'] or 'none'}, logic {record['logic']}, {record['verdict']}")

    # CPU time of every child this process waited for: the decks and the logic runs
    usage = os.times()
    entry = {"run": run, "crossings": " ".join(names),
             "cpu_s": f"{usage.children_user + usage.children_system:.1f}", "wall_s": f"{time.time() - started:.1f}"}

    # Read the records again now, so that another run that ended meanwhile is kept
    try:
        all_points = merged(read_records(POINTS, POINT_COLUMNS), new_points)
        all_outcomes = merged(read_records(OUTCOMES, OUTCOME_COLUMNS), new_outcomes)
        all_times = [old for old in read_records(TIMES, TIME_COLUMNS)
                     if (old["run"], old["crossings"]) != (run, entry["crossings"])] + [entry]
    except ChainError as error:
        sys.exit(f"chain: {error}")
    crossings.write_records(POINTS, POINT_COLUMNS, all_points)
    crossings.write_records(OUTCOMES, OUTCOME_COLUMNS, all_outcomes)
    crossings.write_records(TIMES, TIME_COLUMNS, all_times)
    REPORT.write_text(report(all_points, all_outcomes, all_times))
    misses = sum(record["verdict"] != "pass" for record in new_outcomes)
    log(f"{misses} of {len(new_outcomes)} searches miss, {time.time() - started:.0f} s; wrote {POINTS}, "
        f"{OUTCOMES} and {REPORT}")
    if problems:
        sys.exit(f"chain: {len(problems)} crossings did not run: {'; '.join(problems)}")


if __name__ == "__main__":
    main()
