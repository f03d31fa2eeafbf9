"""Lock held over a temperature ramp"""

import math
from dataclasses import dataclass, replace

import numpy as np

from .cycle import Loop
from .params import Curve, ParamsError

SETTLE_CYCLES = 200
RAMP_CYCLES = 3000
COLD = -40.0
HOT = 125.0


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
    reason: str = ""
    lost_at: float = math.nan


class BandOverTemperature:
    """One band's tuning curve at any temperature between the measured ones.

    The frequency at each control voltage is linear in temperature between the two
    measured temperatures around it, and each measured curve is read linearly in control
    between its own points. The curves share the control points of all of them, inside
    the span that every one covers.
    """

    def __init__(self, curves):
        if not isinstance(curves, dict) or not curves:
            raise ParamsError(f"the ramp needs the band's curves by temperature, not {curves!r}")
        measured = {}
        for temp, curve in curves.items():
            if not (isinstance(temp, (int, float)) and math.isfinite(temp)):
                raise ParamsError(f"a curve's temperature must be a number in °C, not {temp!r}")
            if isinstance(curve, dict):
                curve = Curve(**curve)
            if not isinstance(curve, Curve):
                raise ParamsError(f"the curve at {temp:g} °C is not a tuning curve: {curve!r}")
            measured[float(temp)] = curve
        for end in (COLD, HOT):
            if end not in measured:
                raise ParamsError(f"the ramp needs the band's curve at {end:g} °C; it has "
                                  + ", ".join(f"{temp:g}" for temp in sorted(measured)) + " °C")

        # common control points inside every curve's span
        low = max(curve.control[0] for curve in measured.values())
        high = min(curve.control[-1] for curve in measured.values())
        if not low < high:
            raise ParamsError("the band's curves share no control span")
        points = np.unique(np.concatenate([curve.control for curve in measured.values()]))
        self.control = points[(points >= low) & (points <= high)]
        self.temperatures = np.array(sorted(measured))
        self.frequency = np.array([[measured[temp].at(point) for point in self.control]
                                   for temp in self.temperatures])

    def at(self, temp):
        if not self.temperatures[0] <= temp <= self.temperatures[-1]:
            raise ParamsError(f"{temp:g} °C lies outside the measured {self.temperatures[0]:g} "
                              f"to {self.temperatures[-1]:g} °C")
        upper = int(np.clip(np.searchsorted(self.temperatures, temp), 1, self.temperatures.size - 1))
        below, above = self.temperatures[upper - 1], self.temperatures[upper]
        weight = (temp - below) / (above - below)
        row = (1 - weight) * self.frequency[upper - 1] + weight * self.frequency[upper]
        return Curve(list(self.control), list(row))


def reach(params, band, over):
    """Why the band cannot hold the rate at a measured temperature, or an empty string."""
    for temp in over.temperatures:
        curve = over.at(temp)
        if curve.control_for(params.target) is None:
            return (f"band {band} spans {curve.frequency[0] / 1e9:.3f} to {curve.frequency[-1] / 1e9:.3f} GHz "
                    f"at {temp:g} °C, which misses {params.target / 1e6:.0f} MHz")
    return ""


def profile(settle, cycles):
    """Temperature of each reference cycle: cold, ramp up, hot, ramp down, cold."""
    return np.concatenate([np.full(settle, COLD), np.linspace(COLD, HOT, cycles), np.full(settle, HOT),
                           np.linspace(HOT, COLD, cycles), np.full(settle, COLD)])


def ramp(params, band, trim, curves, settle=SETTLE_CYCLES, cycles=RAMP_CYCLES):
    """Lock at -40 °C on the given band and trim, then ramp to 125 °C and back with the loop closed.

    curves maps temperatures in °C to the band's Curve there, with both ends of the range.
    A band that misses the rate at a measured temperature is simulated all the same, and
    the reason stands in the result.
    """
    if not (isinstance(band, (int, np.integer)) and 0 <= band <= 15):
        raise ParamsError(f"band must be an integer 0 to 15, not {band!r}")
    if not (isinstance(settle, int) and isinstance(cycles, int) and settle >= 2 and cycles >= 2):
        raise ParamsError(f"settle and ramp lengths must be whole cycle counts, not {settle!r} and {cycles!r}")
    band = int(band)
    over = BandOverTemperature(curves)
    reason = reach(params, band, over)

    # lock point at -40 °C, or the band's end nearest to it
    cold = over.at(COLD)
    control = cold.control_for(params.target)
    if control is None:
        control = cold.control[0] if params.target < cold.frequency[0] else cold.control[-1]
    plant = replace(params, curves={band: cold})
    loop = Loop(plant, band, trim, vi=params.vmid + control, time=0.0)

    temperatures = profile(settle, cycles)
    period = 1 / params.fref
    worst, flagged = 0.0, 0
    low = high = loop.control
    kept = True
    lost_at = math.nan
    rises = 0
    previous = COLD
    for index, temp in enumerate(temperatures):
        if temp != previous:
            plant.curves[band] = over.at(float(temp))
            loop.band = band
            previous = temp
        cycle = loop.run_cycle((index + 1) * period, False)
        rises += len(cycle.fb_rises)
        if index < settle // 2:
            continue
        error = cycle.phase_error
        failed = cycle.lock_win
        if not math.isfinite(error) or abs(error) > period / 2:
            failed = True
        else:
            worst = max(worst, abs(error))
        if cycle.lock_win:
            flagged += 1
        if failed and kept:
            kept = False
            lost_at = float(temp)
        control = loop.control
        low, high = min(low, control), max(high, control)

    reasons = [reason] if reason else []
    if not kept:
        reasons.append(f"lock lost at {lost_at:.0f} °C")

    # a slipped cycle shows as a feedback edge gained or lost over the run
    slipped = rises - len(temperatures)
    if abs(slipped) > 1:
        reasons.append(f"{slipped:+d} feedback edges over {len(temperatures)} cycles")
    used = max(abs(low), abs(high)) / params.control_limit
    return Ramp(band, trim, not reasons, worst, low, high, used, flagged, ", ".join(reasons), lost_at)
