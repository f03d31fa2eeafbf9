"""Reset test of agaris_ctrl"""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

OUTPUTS = ["reg_rdata", "band", "trim", "div_sel", "bias_en", "bias_fast", "preset", "preset_sel", "hold",
           "locked", "cal_fail"]
UNKNOWN_INPUTS = ["reg_addr", "reg_wdata", "reg_write", "duty_hi", "duty_lo", "lock_win"]
CYCLES = 700


async def count_unknown(dut, cycles, unknown):
    """Sample every output in the middle of each reference cycle."""
    for _ in range(cycles):
        await FallingEdge(dut.ref_clk)
        for name in OUTPUTS:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)


@cocotb.test()
async def reset_with_unknown_inputs(dut):
    """Release rst_n with every input but the clocks unknown; count outputs that are ever X or Z."""
    results = Path(os.environ["AGARIS_LOGIC_RESULTS"])
    report = {"unknown": [], "cycles": 0, "runs": []}

    # Choose the input levels
    # The RTL leaves the inputs unknown. A gate netlist takes an unknown write strobe as a
    # possible write and an unknown clock as a possible edge, so it is run with the same inputs
    # held low and then high, and fb held low where the RTL leaves it unknown.
    levels = os.environ.get("AGARIS_RESET_LEVELS", "x").split(",")
    if not levels or any(level not in ("x", "0", "1") for level in levels):
        raise ValueError(f"AGARIS_RESET_LEVELS must list x, 0 or 1, not {os.environ['AGARIS_RESET_LEVELS']!r}")

    # reference running, fb stopped, then fb running
    cocotb.start_soon(Clock(dut.ref_clk, 16000, "ps").start())
    for level in levels:
        for fb_running in (False, True):
            unknown = set()
            for name in UNKNOWN_INPUTS:
                signal = getattr(dut, name)
                signal.value = level * len(signal)
            dut.rst_n.value = 0
            if fb_running:
                await Timer(5000, "ps")
                fb_clock = cocotb.start_soon(Clock(dut.fb_clk, 16000, "ps").start())
            else:
                dut.fb_clk.value = "x" if level == "x" else 0
            for _ in range(4):
                await FallingEdge(dut.ref_clk)
            dut.rst_n.value = 1
            await count_unknown(dut, CYCLES, unknown)
            if fb_running:
                fb_clock.cancel()
            dut._log.info("inputs %s, fb %s: unknown outputs %s", level, "running" if fb_running else "stopped",
                          sorted(unknown) or "none")
            report["runs"].append({"inputs": level, "fb_running": fb_running, "unknown": sorted(unknown)})
            report["unknown"] = sorted(set(report["unknown"]) | unknown)
            report["cycles"] += CYCLES
    results.write_text(json.dumps(report, indent=1))
