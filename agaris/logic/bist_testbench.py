"""Monitor sweep testbench"""

import json
import math
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge

from model.cycle import LOCK_WINDOW, Cycle

from .checks import nominal
from .harness import DUTY_HI, DUTY_LO, FREQ, STATUS, Bench, level

LOCK_LIMIT = 1400
AFTER_LOCK = 8
MONITOR_WINDOW = 64
# A duty input is sampled one cycle late, so a window that ends this long after the
# change saw the new input alone.
DUTY_SETTLE = 2 * MONITOR_WINDOW + 2
FREQUENCY_WINDOWS = 8
# Switch fb this many cycles before a monitor window opens, so that the Gray count's
# two-flop crossing carries only ideal edges into that window.
SWITCH_LEAD = 8
READ_TICK = 20


class IdealFeedback:
    """fb at a fixed period from start, in place of the plant once the loop is locked.

    lock_win follows the phase of the nearest fb rise to each reference edge, as the
    detector would report it, so the sequencer sees the same loss of lock as on silicon.
    """

    def __init__(self, start, period, ndiv):
        self.start = start
        self.fb_period = period
        self.time = start
        self.frequency = ndiv / period
        self.vi = math.nan
        self.band = self.trim = 0
        self.preset = None
        self.bias_on = True

    def moment(self, index, offset):
        return self.start + (index + offset) * self.fb_period

    def edges(self, begin, end, offset):
        """Edges from begin up to but not including end."""
        # Settle the first index on the same rounded moments that the cycle before used
        # against its end, so that an edge on a reference edge is sent exactly once.
        index = math.ceil((begin - self.start) / self.fb_period - offset)
        while self.moment(index - 1, offset) >= begin:
            index -= 1
        while self.moment(index, offset) < begin:
            index += 1
        moments = []
        while self.moment(index, offset) < end:
            moments.append(self.moment(index, offset))
            index += 1
        return moments

    def run_cycle(self, stop, hold):
        cycle = Cycle(ref_edge=self.time)
        cycle.fb_rises = self.edges(self.time, stop, 0.0)
        cycle.fb_falls = self.edges(self.time, stop, 0.5)
        nearest = self.moment(round((self.time - self.start) / self.fb_period), 0.0)
        cycle.phase_error = nearest - self.time
        cycle.lock_win = not hold and abs(cycle.phase_error) > LOCK_WINDOW
        self.time = stop
        return cycle


async def set_after_fall(dut, hi, lo):
    await FallingEdge(dut.ref_clk)
    dut.duty_hi.value = int(hi)
    dut.duty_lo.value = int(lo)


async def lock(bench):
    """Reset and run to the lock flag; the state after a few more cycles, or None."""
    await bench.reset()
    sample = await bench.run_until(lambda sample: sample["locked"] or sample["cal_fail"], LOCK_LIMIT)
    if sample is None or not sample["locked"]:
        return None
    await bench.run(AFTER_LOCK)
    return bench.samples[-1]


async def run_to_tick(bench, tick, leave=False):
    """Run until the monitor's tick reads tick, after at least one cycle if leave."""
    # The window phase is taken from the RTL's own counter, only to time the reads.
    if leave:
        await bench.cycle()
    for _ in range(MONITOR_WINDOW + 1):
        if level(bench.dut.monitor_tick, "monitor_tick") == tick:
            return
        await bench.cycle()
    raise RuntimeError(f"monitor tick {tick} not reached")


async def duty_points(dut, points):
    """Every duty decision into the locked logic in turn, flags read from STATUS."""
    bench = Bench(dut, nominal(16))
    if await lock(bench) is None:
        return [{"duty": duty, "error": "no lock before the duty points"} for duty, _, _ in points]
    results = []
    for duty, hi, lo in points:
        cocotb.start_soon(set_after_fall(dut, hi, lo))
        await bench.run(DUTY_SETTLE)
        status = await bench.read(STATUS)
        hi_count = await bench.read(DUTY_HI)
        lo_count = await bench.read(DUTY_LO)
        state = bench.samples[-1]["state"]
        dut._log.info("duty %s %%: inputs hi %d lo %d, STATUS %#04x, counts %d and %d, state %d",
                      duty, hi, lo, status, hi_count, lo_count, state)
        results.append({"duty": duty, "hi_in": int(hi), "lo_in": int(lo), "status": status,
                        "hi_count": hi_count, "lo_count": lo_count, "state": state})
    return results


async def frequency_point(dut, offset_pct):
    """Lock, move fb to the offset, and read STATUS and FREQ in consecutive monitor windows."""
    bench = Bench(dut, nominal(16))
    locked = await lock(bench)
    if locked is None:
        return {"offset": offset_pct, "error": "no lock before the switch"}

    # switch fb to its new rate just before a window opens
    await run_to_tick(bench, MONITOR_WINDOW - SWITCH_LEAD)
    bench.loop = IdealFeedback(bench.time, bench.period / (1 + offset_pct / 100), bench.ndiv)
    await run_to_tick(bench, 0)

    # read each whole window after it closes
    windows = []
    for _ in range(FREQUENCY_WINDOWS):
        await run_to_tick(bench, 0, leave=True)
        await run_to_tick(bench, READ_TICK)
        status = await bench.read(STATUS)
        count = await bench.read(FREQ)
        windows.append({"status": status, "count": count})
    dut._log.info("frequency %+.3f %%: counts %s, STATUS %s", offset_pct, [window["count"] for window in windows],
                  " ".join(f"{window['status']:#04x}" for window in windows))
    return {"offset": offset_pct, "windows": windows, "locked_band": locked["band"], "locked_trim": locked["trim"]}


@cocotb.test()
async def monitor_sweep(dut):
    """Duty decisions and fb offsets from AGARIS_BIST_POINTS, flags read through the register port."""
    results_path = Path(os.environ["AGARIS_LOGIC_RESULTS"])
    points = json.loads(os.environ["AGARIS_BIST_POINTS"])
    results = {"duty": [], "frequency": []}

    # duty decisions, one lock for all
    try:
        results["duty"] = await duty_points(dut, points["duty"])
    except Exception as error:
        dut._log.error(traceback.format_exc())
        results["duty"] = [{"duty": duty, "error": str(error)} for duty, _, _ in points["duty"]]
    results_path.write_text(json.dumps(results, indent=1))

    # frequency offsets, each from its own lock
    for offset in points["frequency"]:
        try:
            result = await frequency_point(dut, offset)
        except Exception as error:
            dut._log.error(traceback.format_exc())
            result = {"offset": offset, "error": str(error)}
        results["frequency"].append(result)
        results_path.write_text(json.dumps(results, indent=1))
