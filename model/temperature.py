"""Lock held over a temperature ramp"""

import math
from dataclasses import dataclass

import numpy as np

from . import linear
from .cycle import Loop
from .params import ParamsError

SETTLE_CYCLES = 200
RAMP_CYCLES = 3000


@dataclass
class Ramp:
    band: int
    trim: int
    kept: bool
    worst_error: float
    control_low: float
    control_high: float
    control_used: float
    flagged_cycles: int


def calibrate(params, scale):
    """Band and trim as the sequencer picks them with the ring running at scale times its curves.

    The band search runs at vmid and ends on the nearer bracketing band; the trim is the
    code for the design crossover at the local slope.
    """
    target = params.target / scale
    missing = [band for band in range(16) if band not in params.curves]
    if missing:
        raise ParamsError(f"the ramp case needs every band's curve; missing {missing}")
    low, high = 0, 15
    while low < high:
        middle = (low + high) // 2
        if params.curves[middle].at(0.0) < target:
            low = middle + 1
        else:
            high = middle
    bracket = [band for band in (low - 1, low) if 0 <= band <= 15]
    band = min(bracket, key=lambda band: abs(math.log(params.curves[band].at(0.0) / target)))
    control = params.curves[band].control_for(target)
    if control is None:
        raise ParamsError(f"band {band} does not reach {params.target / 1e6:.0f} MHz at scale {scale:.4f}")
    kv = params.curves[band].slope(control) * scale
    return band, linear.ideal_code(params, kv), control


def ramp(params, cold_scale, hot_scale, settle=SETTLE_CYCLES, cycles=RAMP_CYCLES):
    """Calibrate cold, then ramp the ring's scale from cold to hot and back with the loop closed."""
    for name, value in (("cold_scale", cold_scale), ("hot_scale", hot_scale)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and 0.5 < value < 2):
            raise ParamsError(f"{name} must be a ring frequency ratio near 1, not {value!r}")
    band, trim, control = calibrate(params, cold_scale)
    loop = Loop(params, band, trim, vi=params.vmid + control, time=0.0)
    loop.scale = cold_scale

    # cold, ramp up, hot, ramp down, cold
    profile = np.concatenate([np.full(settle, cold_scale), np.linspace(cold_scale, hot_scale, cycles),
                              np.full(settle, hot_scale), np.linspace(hot_scale, cold_scale, cycles),
                              np.full(settle, cold_scale)])
    period = 1 / params.fref
    worst, flagged = 0.0, 0
    low = high = loop.vi - loop.vp
    kept = True
    rises = 0
    for index, scale in enumerate(profile):
        loop.scale = float(scale)
        cycle = loop.run_cycle((index + 1) * period, False)
        rises += len(cycle.fb_rises)
        if index < settle // 2:
            continue
        error = cycle.phase_error
        if not math.isfinite(error) or abs(error) > period / 2:
            kept = False
        else:
            worst = max(worst, abs(error))
        if cycle.lock_win:
            flagged += 1
        control = loop.vi - loop.vp
        low, high = min(low, control), max(high, control)

    # a slipped cycle shows as a feedback edge gained or lost over the run
    kept = kept and flagged == 0 and abs(rises - len(profile)) <= 1
    used = max(abs(low), abs(high)) / params.control_limit
    return Ramp(band, trim, kept, worst, low, high, used, flagged)
