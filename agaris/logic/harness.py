"""Plant and drivers of the logic testbench"""

import copy
import random

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from model.cycle import Loop


class HarnessError(RuntimeError):
    pass


PRESET_LEVELS = {0: "mid", 1: "lo", 2: "hi", 3: "hi"}
DIVIDE_RATIOS = {0: 12, 1: 14, 2: 16, 3: 16}
DIVIDE_CODES = {12: 0, 14: 1, 16: 2}
STATES = ["idle", "bias", "search", "near", "gain_lo", "gain_hi", "divide", "close", "acquire", "locked",
          "hold", "relock", "fail"]
OUTPUTS = ["band", "trim", "div_sel", "bias_en", "bias_fast", "preset", "preset_sel", "hold", "locked",
           "cal_fail", "reg_rdata"]
GAP_STEP = 4e-9

# register map
CTRL, SLOPE, TRIM_FORCE, STATUS, STATE, BAND, TRIM, GAIN, FREQ, DUTY_HI, DUTY_LO, ERROR = range(12)


def state_code(name):
    return STATES.index(name)


def level(signal, name):
    """Integer value of a DUT signal, refusing X and Z."""
    value = signal.value
    if not value.is_resolvable:
        raise HarnessError(f"{name} is unknown ({value})")
    return int(value)


class Bench:
    """The RTL in the simulator and model.cycle.Loop around it, one reference cycle at a time."""

    def __init__(self, dut, params, phase=0.0, jitter=0.0, seed=1, status=False):
        self.dut = dut
        self.params = copy.deepcopy(params)
        self.ndiv = self.params.ndiv
        self.period = 1 / self.params.fref
        self.loop = Loop(self.params, band=8, trim=0, phase=phase, time=0.0)
        self.loop.bias_on = False
        self.jitter = float(jitter)
        self.random = random.Random(seed)
        self.origin = get_sim_time("ps")
        self.time = 0.0
        self.release = None
        self.samples = []
        self.probes = []
        self.gap_samples = []
        self.fb_rises = []
        self.writes = []
        self.read_address = 0
        self.lock_win_until = None
        self.status = status

    # time
    def sim_ps(self, seconds):
        return self.origin + int(round(seconds * 1e12))

    # outputs to the plant
    def observe(self):
        dut = self.dut
        sample = {name: level(getattr(dut, name), name) for name in OUTPUTS}
        sample["state"] = level(dut.state, "state")
        sample["time"] = self.time
        if self.status:
            sample["reg_addr"] = level(dut.reg_addr, "reg_addr")
            sample["cal_hold"] = level(dut.cal_hold, "cal_hold")
            sample["reference_lost"] = level(dut.reference_lost, "reference_lost")
            sample["lost_synchronised"] = level(dut.reference_lost_sync, "reference_lost_sync") >> 1
            sample["lock_state"] = level(dut.lock_state, "lock_state")
        loop = self.loop
        loop.band = sample["band"]
        loop.trim = sample["trim"]
        loop.preset = PRESET_LEVELS[sample["preset_sel"]] if sample["preset"] else None
        loop.bias_on = bool(sample["bias_en"])
        self.params.ndiv = DIVIDE_RATIOS[sample["div_sel"]]
        return sample

    async def drive(self, events):
        dut = self.dut
        for moment, name, value in sorted(events):
            wait = self.sim_ps(moment) - get_sim_time("ps")
            await Timer(max(wait, 1), "ps")
            getattr(dut, name).value = value

    def schedule(self, cycle, lock_win_at=None):
        events = []
        for moment in cycle.fb_rises:
            moment += self.random.uniform(-self.jitter, self.jitter)
            self.fb_rises.append(moment)
            events.append((moment, "fb_clk", 1))
        for moment in cycle.fb_falls:
            events.append((moment + self.random.uniform(-self.jitter, self.jitter), "fb_clk", 0))
        if lock_win_at is not None:
            forced = self.lock_win_until is not None and lock_win_at < self.lock_win_until
            events.append((lock_win_at, "lock_win", int(cycle.lock_win or forced)))
        if events:
            cocotb.start_soon(self.drive(events))

    # one reference cycle, opened by the rising edge at self.time
    async def cycle(self):
        dut = self.dut
        half = self.period / 2
        dut.ref_clk.value = 1
        await ReadOnly()
        sample = self.observe()
        result = self.loop.run_cycle(self.time + self.period, bool(sample["hold"]))
        sample["phase_error"] = result.phase_error
        sample["lock_win"] = result.lock_win
        sample["frequency"] = self.loop.frequency
        sample["vi"] = self.loop.vi
        self.schedule(result, lock_win_at=self.time + 0.75 * self.period)
        self.samples.append(sample)

        # mid-cycle probe of the window counts that the next edge uses
        await Timer(int(round(half * 1e12)), "ps")
        self.probes.append({"state": level(dut.state, "state"), "tick": level(dut.tick, "tick"),
                            "count": level(dut.window_count, "window_count"),
                            "lock_count": level(dut.lock_count, "lock_count"),
                            "band": sample["band"], "time": self.time})
        dut.ref_clk.value = 0

        # register port changes on the falling edge
        if self.writes:
            address, data = self.writes.pop(0)
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_write.value = 1
        else:
            dut.reg_write.value = 0
            dut.reg_addr.value = self.read_address
        await Timer(self.sim_ps(self.time + self.period) - get_sim_time("ps"), "ps")
        self.time += self.period
        return sample

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()
        return self.samples[-1]

    async def run_until(self, condition, limit):
        """Run until condition(sample) holds; the sample, or None after limit cycles."""
        for _ in range(limit):
            sample = await self.cycle()
            if condition(sample):
                return sample
        return None

    # reference missing for a number of edges, the plant stepped in short pieces
    async def gap(self, edges):
        start = self.time
        stop = start + edges * self.period
        moment = start
        while moment < stop - 1e-15:
            await ReadOnly()
            hold = level(self.dut.hold, "hold")
            locked = level(self.dut.locked, "locked")
            self.gap_samples.append({"time": moment, "hold": hold, "locked": locked})
            self.loop._skip_reference = True
            step = min(GAP_STEP, stop - moment)
            result = self.loop.run_cycle(moment + step, bool(hold))
            self.schedule(result)
            moment += step
            await Timer(self.sim_ps(moment) - get_sim_time("ps"), "ps")
        self.time = stop

    # plant phase
    def delay_fb(self, seconds):
        """Move the plant's divider so that fb comes the given time later (earlier when negative)."""
        rate = self.loop.frequency / self.ndiv
        if rate <= 0:
            raise HarnessError("the ring is stopped, so fb cannot be moved")
        if abs(seconds) * rate >= 0.25:
            raise HarnessError(f"a shift of {seconds * 1e12:.0f} ps is over a quarter of an fb period")
        self.loop._theta -= seconds * rate

    # register port
    def write(self, address, data):
        self.writes.append((address, data))

    async def read(self, address):
        self.read_address = address
        await self.run(3)
        return self.samples[-1]["reg_rdata"]

    # reset with the port idle, then the divider
    # SLOPE keeps its reset value at every corner and rate, because a chip has one value,
    # and a corner's own slope_ratio written here would give the bandwidth rows a
    # correction that silicon cannot make.
    async def reset(self, cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        dut.fb_clk.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        dut.duty_hi.value = 0
        dut.duty_lo.value = 0
        dut.lock_win.value = 0
        await Timer(1, "ns")
        self.origin = get_sim_time("ps") + 1000
        await Timer(1, "ns")
        await self.run(cycles)
        self.release = self.time
        dut.rst_n.value = 1

        # the port is live once the reset synchroniser has released
        await self.run(3)
        if self.ndiv != 16:
            self.write(CTRL, DIVIDE_CODES[self.ndiv])

    # results
    def lock_time(self, after=None):
        """First reference edge with locked high, from after (the reset release by default)."""
        after = self.release if after is None else after
        for sample in self.samples:
            if sample["time"] >= after and sample["locked"]:
                return sample["time"] - after
        return None

    def errors_after(self, moment):
        return [sample["phase_error"] for sample in self.samples if sample["time"] >= moment]

    def states_after(self, moment):
        return [sample["state"] for sample in self.samples if sample["time"] >= moment]
