"""Logic testbench top"""

import json
import os
import traceback
from pathlib import Path

import cocotb

from model.params import Params

from . import cases as library


async def command_case(dut, name, params_path):
    params = Params.from_json(params_path)
    if name == "cold_start":
        return await library.case_cold_start(dut, name, params.ndiv, params=params)
    outcome = library.Outcome(name)
    bench = library.Bench(dut, params)
    if await library.cold_start(bench, outcome) is None:
        return outcome, bench
    # gaps at three window phases, one after another
    times = []
    for window_cycle in (1, 16, 31):
        relock = await library.relock_after_gap(bench, outcome, window_cycle)
        if relock is None:
            break
        times.append(relock)
    if len(times) == 3:
        outcome.figures["relock_us"] = max(times) * 1e6
    outcome.figures["band"] = bench.samples[-1]["band"]
    outcome.figures["trim"] = bench.samples[-1]["trim"]
    return outcome, bench


@cocotb.test()
async def run_cases(dut):
    """Run the cases named in AGARIS_LOGIC_CASES and write their outcomes."""
    names = [name for name in os.environ.get("AGARIS_LOGIC_CASES", "").split(",") if name]
    results_path = Path(os.environ["AGARIS_LOGIC_RESULTS"])
    params_path = os.environ.get("AGARIS_LOGIC_PARAMS")
    known = library.registry()
    results = []
    for name in names:
        dut._log.info("case %s", name)
        try:
            if name in ("cold_start", "relock"):
                outcome, _ = await command_case(dut, name, params_path)
            else:
                function, arguments = known[name]
                outcome, _ = await function(dut, name, **arguments)
        except Exception as error:
            outcome = library.Outcome(name)
            outcome.failures.append("error: %s" % error)
            dut._log.error(traceback.format_exc())
        dut._log.info("case %s: %s", name, "; ".join(outcome.failures) or "pass")
        results.append(outcome.as_dict())
        results_path.write_text(json.dumps(results, indent=1))
