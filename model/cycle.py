"""Cycle-by-cycle phase simulation"""

import bisect
import math
from dataclasses import dataclass, field

import numpy as np

from .params import ParamsError

PRESETS = (None, "mid", "lo", "hi")
LOCK_WINDOW = 1e-9
SUBSTEPS = 32


@dataclass
class Cycle:
    """What one reference cycle showed at the detector; times are absolute, in s."""
    ref_edge: float
    fb_rises: list = field(default_factory=list)
    fb_falls: list = field(default_factory=list)
    up_width: float = 0.0
    dn_width: float = 0.0
    lock_win: bool = False
    phase_error: float = math.nan


def _saturation(margin, headroom):
    """Share of a pump's current left with margin volts across its output device."""
    if margin <= 0:
        return 0.0
    return 1.0 - math.exp(-3.0 * margin / headroom)


class Loop:
    """The loop from the detector to the divider, stepped one reference edge at a time.

    The ring-side divider phase is counted in feedback cycles; its edges reach the
    detector divider_delay later. Phase error is fb rise minus ref rise, positive when
    fb lags, taken at the nearest fb rise as in the transistor loop's measurement.
    """

    def __init__(self, params, band, trim, vi=None, vp=None, phase=0.0, time=0.0):
        self.params = params
        self.band = band
        self.trim = trim
        self._vi = float(params.vmid if vi is None else vi)
        self._vp = float(params.vmid if vp is None else vp)
        for name, value in (("vi", self._vi), ("vp", self._vp), ("phase", phase), ("time", time)):
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ParamsError(f"{name} must be a number, not {value!r}")
        self._theta = float(phase) % 1.0
        self.time = float(time)
        self.preset = None
        self.scale = 1.0
        self._bias_on = True
        self._bias_since = -math.inf
        self._edge_pending = True
        self._skip_reference = False

        # detector state and the fb edges on their way to it
        self._up = self._dn = False
        self._up_since = self._dn_since = 0.0
        self._reset_at = None
        self._pending = []
        self._last_rise = None
        self._next_rise = math.floor(self._theta) + 1.0
        fall = math.floor(self._theta) + params.fb_duty
        self._next_fall = fall if fall > self._theta else fall + 1.0

        # start curve as two lists
        self._start_times = [point[0] for point in params.start]
        self._start_fractions = [point[1] for point in params.start]

    # settings
    @property
    def band(self):
        return self._band

    @band.setter
    def band(self, value):
        if not (isinstance(value, (int, np.integer)) and 0 <= value <= 15):
            raise ParamsError(f"band must be an integer 0 to 15, not {value!r}")
        if int(value) not in self.params.curves:
            raise ParamsError(f"no tuning curve for band {value}")
        self._band = int(value)
        curve = self.params.curves[self._band]
        self._control = curve.control
        self._frequency = curve.frequency
        self._vp_gain = curve.vp_gain

    @property
    def trim(self):
        return self._trim

    @trim.setter
    def trim(self, value):
        if isinstance(value, np.integer):
            value = int(value)
        self._ip = self.params.ip(value)
        self._ii = self.params.ii(value)
        self._trim = value

    @property
    def preset(self):
        return self._preset

    @preset.setter
    def preset(self, value):
        if value not in PRESETS:
            raise ParamsError(f"preset must be one of {PRESETS}, not {value!r}")
        self._preset = value

    @property
    def bias_on(self):
        return self._bias_on

    @bias_on.setter
    def bias_on(self, value):
        value = bool(value)
        if value and not self._bias_on:
            self._bias_since = self.time
        self._bias_on = value

    # state
    @property
    def vi(self):
        return self._vi

    @property
    def vp(self):
        return self._vp

    @property
    def control(self):
        """The band curve's control at the present vi and vp."""
        return self._tuning(self._vi, self._vp)

    @property
    def frequency(self):
        return self._ring(self.time, self.control)

    def _tuning(self, vi, vp):
        vmid = self.params.vmid
        return (vi - vmid) - self._vp_gain * (vp - vmid)

    def _ring(self, moment, control):
        if not self._bias_on:
            return 0.0
        frequency = self._interpolate(control, self._control, self._frequency) * self.scale
        if self._start_times and moment - self._bias_since < self._start_times[-1]:
            frequency *= self._interpolate(moment - self._bias_since, self._start_times, self._start_fractions)
        return frequency

    @staticmethod
    def _interpolate(x, xs, ys):
        if x <= xs[0]:
            return ys[0]
        if x >= xs[-1]:
            return ys[-1]
        index = bisect.bisect_right(xs, x)
        x0, x1 = xs[index - 1], xs[index]
        return ys[index - 1] + (ys[index] - ys[index - 1]) * (x - x0) / (x1 - x0)

    def _preset_level(self):
        params = self.params
        return {"mid": params.vmid, "lo": params.vmid - params.preset_step,
                "hi": params.vmid + params.preset_step}[self._preset]

    # continuous part
    def _flows(self, moment):
        band = self.params.dead_band
        up = self._up and (self._dn or moment >= self._up_since + band)
        dn = self._dn and (self._up or moment >= self._dn_since + band)
        return up, dn

    def _derivative(self, moment, vi, vp, up, dn, preset):
        params = self.params
        headroom = params.pump_headroom
        down_scale = 1.0 + params.pump_mismatch

        # proportional pump sinks on up and sources on dn
        current = 0.0
        if up:
            current -= self._ip * _saturation(vp, headroom)
        if dn:
            current += self._ip * down_scale * _saturation(params.vdd - vp, headroom)
        current -= (vp - params.vmid) * (1.0 / params.r + 1.0 / params.pump_rout)
        dvp = current / params.cr

        # integral pump sources on up and sinks on dn
        current = -params.leakage - (vi - params.vmid) / params.pump_rout
        if up:
            current += self._ii * _saturation(params.vdd - vi, headroom)
        if dn:
            current -= self._ii * down_scale * _saturation(vi, headroom)
        if preset is not None:
            current += (preset - vi) / params.preset_resistance
        dvi = current / params.ci

        return dvi, dvp, self._ring(moment, self._tuning(vi, vp)) / params.ndiv

    def _step(self, start, stop):
        """Advance vi, vp and the divider phase from start to stop with one RK4 step."""
        up, dn = self._flows(start)
        preset = None if self._preset is None else self._preset_level()
        h = stop - start
        vi, vp, theta = self._vi, self._vp, self._theta
        k1 = self._derivative(start, vi, vp, up, dn, preset)
        k2 = self._derivative(start + h / 2, vi + h / 2 * k1[0], vp + h / 2 * k1[1], up, dn, preset)
        k3 = self._derivative(start + h / 2, vi + h / 2 * k2[0], vp + h / 2 * k2[1], up, dn, preset)
        k4 = self._derivative(stop, vi + h * k3[0], vp + h * k3[1], up, dn, preset)
        self._vi = vi + h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        self._vp = vp + h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        self._theta = theta + h / 6 * (k1[2] + 2 * k2[2] + 2 * k3[2] + k4[2])
        return theta, k1[2], self._derivative(stop, self._vi, self._vp, up, dn, preset)[2]

    @staticmethod
    def _crossing(level, start, stop, theta0, theta1, rate0, rate1):
        """Time the phase passes level inside a step, by Newton on its cubic Hermite."""
        h = stop - start
        s = (level - theta0) / (theta1 - theta0)
        for _ in range(6):
            h00 = 2 * s ** 3 - 3 * s ** 2 + 1
            h10 = s ** 3 - 2 * s ** 2 + s
            h01 = -2 * s ** 3 + 3 * s ** 2
            h11 = s ** 3 - s ** 2
            value = h00 * theta0 + h10 * h * rate0 + h01 * theta1 + h11 * h * rate1 - level
            slope = ((6 * s ** 2 - 6 * s) * theta0 + (3 * s ** 2 - 4 * s + 1) * h * rate0
                     + (-6 * s ** 2 + 6 * s) * theta1 + (3 * s ** 2 - 2 * s) * h * rate1)
            if slope <= 0:
                break
            s = min(max(s - value / slope, 0.0), 1.0)
        return start + s * h

    def _max_step(self):
        params = self.params
        limit = 1 / (params.fref * SUBSTEPS)
        limit = min(limit, 0.25 * params.cr / (1 / params.r + 1 / params.pump_rout))
        if self._preset is not None:
            limit = min(limit, 0.25 * params.preset_resistance * params.ci)
        return limit

    # detector events
    def _next_event(self):
        moments = []
        if self._pending:
            moments.append(self._pending[0][0])
        if self._reset_at is not None:
            moments.append(self._reset_at)
        band = self.params.dead_band
        if band > 0:
            for on, since in ((self._up, self._up_since), (self._dn, self._dn_since)):
                if on and since + band > self.time:
                    moments.append(since + band)
        return min(moments) if moments else math.inf

    def _fb_rise(self, moment, hold, cycle):
        cycle.fb_rises.append(moment)
        self._last_rise = moment
        if hold or self._dn:
            return
        self._dn = True
        self._dn_since = moment
        if self._up:
            self._reset_at = moment + self.params.reset_pulse

    def _reset(self, moment, cycle):
        if self._up:
            cycle.up_width = max(cycle.up_width, moment - self._up_since)
        if self._dn:
            cycle.dn_width = max(cycle.dn_width, moment - self._dn_since)
        self._up = self._dn = False
        self._reset_at = None

    # one reference cycle
    def run_cycle(self, ref_edge, hold):
        """Advance from the last reference edge to ref_edge; the edge at the start opens the cycle."""
        return self._run(ref_edge, hold, True)

    def advance(self, moment, hold, edge=False):
        """Advance to moment, opening a reference edge still pending, with a reference edge at moment if edge.

        This carries the loop through a missing reference: a run of advance calls can
        change hold inside the gap, and the last one, with edge true, ends on the first
        reference edge after it.
        """
        return self._run(moment, hold, edge)

    def _run(self, stop_time, hold, edge):
        if not (isinstance(stop_time, (int, float)) and math.isfinite(stop_time) and stop_time > self.time):
            raise ParamsError(f"reference edge {stop_time!r} does not follow {self.time}")
        ref_edge = stop_time
        start = self.time
        cycle = Cycle(ref_edge=start)
        previous_rise = self._last_rise
        opening = self._edge_pending and not self._skip_reference
        self._edge_pending = bool(edge)
        self._skip_reference = False

        # reference edge, or the detector held in reset
        if hold:
            self._reset(start, cycle)
            cycle.up_width = cycle.dn_width = 0.0
        elif opening and not self._up:
            self._up = True
            self._up_since = start
            if self._dn:
                self._reset_at = start + self.params.reset_pulse

        # integrate between events
        moment = start
        while moment < ref_edge:
            self.time = moment
            event = self._next_event()
            if event <= moment:
                self._handle(moment, hold, cycle)
                continue
            stop = min(moment + self._max_step(), event, ref_edge)
            saved = (self._vi, self._vp, self._theta)
            theta0, rate0, rate1 = self._step(moment, stop)
            earliest = self._schedule(moment, stop, theta0, rate0, rate1)
            if earliest < stop:
                self._vi, self._vp, self._theta = saved
                self._step(moment, earliest)
                stop = earliest
            moment = stop
        self.time = ref_edge

        # pulses still running at the cycle's end
        if self._up:
            cycle.up_width = max(cycle.up_width, ref_edge - self._up_since)
        if self._dn:
            cycle.dn_width = max(cycle.dn_width, ref_edge - self._dn_since)
        cycle.lock_win = max(cycle.up_width, cycle.dn_width) > LOCK_WINDOW

        # nearest fb rise to the opening reference edge
        if not opening:
            return cycle
        candidates = cycle.fb_rises[:1]
        if previous_rise is not None:
            candidates.append(previous_rise)
        if candidates:
            nearest = min(candidates, key=lambda rise: abs(rise - start))
            cycle.phase_error = nearest - start
        return cycle

    def _schedule(self, start, stop, theta0, rate0, rate1):
        """Queue the detector edges of divider crossings inside a step; return the earliest."""
        delay = self.params.divider_delay
        earliest = math.inf
        theta1 = self._theta
        while theta1 >= self._next_rise or theta1 >= self._next_fall:
            rising = self._next_rise <= self._next_fall
            level = self._next_rise if rising else self._next_fall
            crossing = self._crossing(level, start, stop, theta0, theta1, rate0, rate1)
            self._pending.append((crossing + delay, "rise" if rising else "fall"))
            earliest = min(earliest, crossing + delay)
            if rising:
                self._next_rise += 1.0
            else:
                self._next_fall += 1.0
        self._pending.sort()
        return earliest

    def _handle(self, moment, hold, cycle):
        if self._reset_at is not None and self._reset_at <= moment:
            self._reset(moment, cycle)
            return
        if self._pending and self._pending[0][0] <= moment:
            _, kind = self._pending.pop(0)
            if kind == "rise":
                self._fb_rise(moment, hold, cycle)
            else:
                cycle.fb_falls.append(moment)
            return
        # a dead-band end: nothing changes but the pump currents
        self.time = math.nextafter(moment, math.inf)


def _stepped_loop(params, band, trim, vi, rise):
    """A loop released half a period before the reference edge at 0, its detector to see fb rise at rise.

    The half cycle ahead of the edge is live, as the transistor bench releases hold then,
    so an early fb edge starts its dn pulse before the reference edge.
    """
    release = -0.5 / params.fref
    loop = Loop(params, band, trim, vi=vi, time=release)
    rate = loop.frequency / params.ndiv
    crossing = rise - params.divider_delay
    loop._theta = (release - crossing) * rate
    if crossing < release:
        loop._theta = 0.0
        loop._pending.append((rise, "rise"))
    loop._next_rise = math.floor(loop._theta) + 1.0
    fall = math.floor(loop._theta) + params.fb_duty
    loop._next_fall = fall if fall > loop._theta else fall + 1.0
    loop._edge_pending = False
    loop.run_cycle(0.0, False)
    return loop


def phase_step(params, band, trim, vi, initial_error, cycles):
    """Per-cycle phase errors after a phase step, from vi and vp at vmid, detector live from the first edge."""
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 1):
        raise ParamsError(f"cycles must be a positive integer, not {cycles!r}")
    if not (isinstance(initial_error, (int, float)) and math.isfinite(initial_error)
            and abs(initial_error) < 0.5 / params.fref):
        raise ParamsError(f"initial error must be under half a reference period, not {initial_error!r}")
    if Loop(params, band, trim, vi=vi).frequency <= 0:
        raise ParamsError("the ring does not run at this vi")
    period = 1 / params.fref

    # place the first fb edge so that the first cycle shows the initial error
    rise = float(initial_error)
    for _ in range(4):
        error = _stepped_loop(params, band, trim, vi, rise).run_cycle(period, False).phase_error
        rise += initial_error - error

    loop = _stepped_loop(params, band, trim, vi, rise)
    errors = [loop.run_cycle((index + 1) * period, False).phase_error for index in range(cycles)]
    return np.asarray(errors)
