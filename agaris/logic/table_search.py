"""The control logic's calibration around a table of feedback rates.

The plant is no loop: fb runs at the rate that the divider chain gave at the band and vi
preset that the logic drives, one rate for each band and level at one divide ratio, as
agaris.chain measured them on the transistors. A band or level that the table lacks is
recorded and stops fb. The run ends when the sequencer closes the loop or fails, and writes
the band, cal_fail, the gain count, the trim and every band and level that the logic drove while it
counted.
"""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from .harness import CTRL, DIVIDE_CODES, STATES, level

REF_PS = 16000
LIMIT = 2000
COUNTING = {STATES.index(name) for name in ("search", "near", "gain_lo", "gain_hi")}
ENDS = {STATES.index(name) for name in ("close", "acquire", "fail")}


def read_table(path):
    """{"ndiv": N, "rates": {"band/level": Hz}} with level 0 vmid, 1 vpre_lo, 2 vpre_hi."""
    data = json.loads(Path(path).read_text())
    rates = {}
    for key, value in data["rates"].items():
        band, preset_level = (int(part) for part in key.split("/"))
        rates[band, preset_level] = float(value)
    return int(data["ndiv"]), rates


@cocotb.test()
async def table_search(dut):
    ndiv, rates = read_table(os.environ["AGARIS_CHAIN_TABLE"])
    driven, missing = set(), set()

    def current():
        return level(dut.band, "band"), level(dut.preset_sel, "preset_sel") if level(dut.preset, "preset") else 0

    async def feedback():
        value = 0
        while True:
            key = current()
            rate = rates.get(key)
            if rate is None:
                missing.add(key)
                rate = 0.0
            if rate <= 0:
                await Timer(1000, "ps")
                continue
            await Timer(max(int(round(0.5e12 / rate)), 1), "ps")
            value ^= 1
            dut.fb_clk.value = value

    async def reference():
        while True:
            dut.ref_clk.value = 1
            await Timer(REF_PS // 2, "ps")
            dut.ref_clk.value = 0
            await Timer(REF_PS // 2, "ps")

    dut.rst_n.value = 0
    for name in ("ref_clk", "fb_clk", "reg_addr", "reg_wdata", "reg_write", "duty_hi", "duty_lo", "lock_win"):
        getattr(dut, name).value = 0
    await Timer(3 * REF_PS, "ps")
    cocotb.start_soon(reference())
    await Timer(4 * REF_PS, "ps")
    dut.rst_n.value = 1
    await Timer(4 * REF_PS, "ps")
    cocotb.start_soon(feedback())
    if ndiv != 16:
        dut.reg_addr.value = CTRL
        dut.reg_wdata.value = DIVIDE_CODES[ndiv]
        dut.reg_write.value = 1
        await Timer(REF_PS, "ps")
        dut.reg_write.value = 0

    state = None
    for _ in range(LIMIT):
        await Timer(REF_PS, "ps")
        state = level(dut.state, "state")
        if state in COUNTING:
            driven.add(current())
        if state in ENDS:
            break
    # the outputs are registered one cycle after the state
    await Timer(2 * REF_PS, "ps")
    result = {"state": STATES[state], "band": level(dut.band, "band"), "cal_fail": level(dut.cal_fail, "cal_fail"),
              "gain": level(dut.gain_delta, "gain_delta"),
              "trim": level(dut.trim, "trim"), "driven": sorted(f"{b}/{l}" for b, l in driven),
              "missing": sorted(f"{b}/{l}" for b, l in missing)}
    Path(os.environ["AGARIS_LOGIC_RESULTS"]).write_text(json.dumps(result))
