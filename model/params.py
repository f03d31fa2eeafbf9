"""Loop parameters"""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np


class ParamsError(ValueError):
    pass


@dataclass
class Curve:
    """One band's frequency against its control, (vi - vmid) - vp_gain·(vp - vmid).

    The curve is measured on vi with vp at vmid. vp_gain is the ring's gain from vp over
    its gain from vi at the lock point, because the two gates of the control pair do not
    see the same drain headroom.
    """
    control: list
    frequency: list
    vp_gain: float = 1.0

    def __post_init__(self):
        if not (isinstance(self.vp_gain, (int, float)) and math.isfinite(self.vp_gain) and self.vp_gain > 0):
            raise ParamsError(f"vp_gain must be a positive number, not {self.vp_gain!r}")
        self.vp_gain = float(self.vp_gain)
        control = np.asarray(self.control, dtype=float)
        frequency = np.asarray(self.frequency, dtype=float)
        if control.ndim != 1 or control.size < 2 or control.size != frequency.size:
            raise ParamsError("a curve needs matching control and frequency lists of two points or more")
        if not (np.all(np.isfinite(control)) and np.all(np.isfinite(frequency))):
            raise ParamsError("a curve holds a value that is not a number")
        if np.any(np.diff(control) <= 0):
            raise ParamsError("a curve's control voltages must rise")
        if np.any(np.diff(frequency) <= 0):
            raise ParamsError("a curve's frequency must rise with the control voltage")
        self.control = [float(value) for value in control]
        self.frequency = [float(value) for value in frequency]

    def at(self, control):
        """Frequency at a control voltage, held at the curve's ends beyond them."""
        return float(np.interp(control, self.control, self.frequency))

    def control_for(self, frequency):
        """Control voltage that gives a frequency, or None outside the band."""
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            return None
        return float(np.interp(frequency, self.frequency, self.control))

    def slope(self, control):
        """Local gain in Hz/V from the two points around control."""
        points = np.asarray(self.control)
        index = int(np.clip(np.searchsorted(points, control), 1, points.size - 1))
        return (self.frequency[index] - self.frequency[index - 1]) / (points[index] - points[index - 1])


@dataclass
class Params:
    """Everything the model needs, measured at one corner or set by hand.

    Currents in A, resistances in ohm, capacitances in F, times in s, frequencies in Hz.
    """
    corner: str = "nominal"
    source: str = "nominal"
    fref: float = 62.5e6
    ndiv: int = 16
    vdd: float = 1.8
    vmid: float = 0.9
    preset_step: float = 7 / 32 * 0.9
    unit_current: float = 0.9 / (32 * 5e3)
    integral_ratio: float = 0.2
    r: float = 5e3
    cr: float = 2.1e-12
    ci: float = 10.6e-12
    pump_rout: float = 50e6
    reset_pulse: float = 150e-12
    dead_band: float = 0.0
    divider_delay: float = 0.5e-9
    control_limit: float = 0.4
    slope_ratio: float = 1.0
    pump_headroom: float = 0.2
    pump_mismatch: float = 0.0
    leakage: float = 0.0
    preset_resistance: float = 1e3
    fb_duty: float = 0.5
    curves: dict = field(default_factory=dict)
    start: list = field(default_factory=list)

    def __post_init__(self):
        if self.ndiv not in (12, 14, 16):
            raise ParamsError(f"ndiv must be 12, 14 or 16, not {self.ndiv}")
        for name in ("fref", "vdd", "vmid", "preset_step", "unit_current", "integral_ratio", "r", "cr",
                     "ci", "pump_rout", "control_limit", "slope_ratio", "pump_headroom", "preset_resistance"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ParamsError(f"{name} must be a positive number, not {value!r}")
        for name in ("reset_pulse", "dead_band", "divider_delay"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ParamsError(f"{name} must be zero or positive, not {value!r}")
        for name in ("pump_mismatch", "leakage"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ParamsError(f"{name} must be a number, not {value!r}")
        if not (isinstance(self.fb_duty, (int, float)) and 0 < self.fb_duty < 1):
            raise ParamsError(f"fb_duty must lie between 0 and 1, not {self.fb_duty!r}")
        start = []
        for point in list(self.start):
            try:
                moment, fraction = (float(value) for value in point)
            except (TypeError, ValueError):
                raise ParamsError(f"a start point must be [time_s, fraction], not {point!r}") from None
            if not (math.isfinite(moment) and math.isfinite(fraction) and moment >= 0 and fraction >= 0):
                raise ParamsError(f"start point {point!r} is not a time and fraction of zero or more")
            start.append([moment, fraction])
        if any(later[0] <= earlier[0] for earlier, later in zip(start, start[1:])):
            raise ParamsError("start times must rise")
        self.start = start
        curves = {}
        for band, curve in dict(self.curves).items():
            band = int(band)
            if not 0 <= band <= 15:
                raise ParamsError(f"band {band} is outside 0 to 15")
            curves[band] = curve if isinstance(curve, Curve) else Curve(**curve)
        self.curves = curves

    # pump currents
    def ip(self, code):
        if not (isinstance(code, int) and 0 <= code <= 63):
            raise ParamsError(f"trim code must be an integer 0 to 63, not {code!r}")
        return self.unit_current * (8 + code)

    def ii(self, code):
        return self.ip(code) * self.integral_ratio

    def leakage_for_offset(self, code, offset):
        """Leakage from vi that holds the lock point offset seconds late (early when negative)."""
        return offset * self.ii(code) * self.fref

    @property
    def target(self):
        return self.ndiv * self.fref

    def kv(self, band, control):
        return self.curves[band].slope(control)

    # file form
    def to_json(self, path):
        data = asdict(self)
        data["curves"] = {str(band): asdict(curve) for band, curve in self.curves.items()}
        Path(path).write_text(json.dumps(data, indent=1))

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParamsError(f"cannot read parameters from {path}: {error}") from error
        if not isinstance(data, dict):
            raise ParamsError(f"{path} holds no parameter table")
        known = set(cls.__dataclass_fields__)
        unknown = set(data) - known
        if unknown:
            raise ParamsError(f"unknown parameters in {path}: {', '.join(sorted(unknown))}")
        return cls(**data)


def linear_curves(centre=1.0e9, kv=600e6, step=0.06, bands=16, span=0.4, points=9):
    """Straight tuning curves, band b centred at centre·(1 + step)^(b - 8), for hand cases."""
    control = np.linspace(-span, span, points)
    curves = {}
    for band in range(bands):
        middle = centre * (1 + step) ** (band - 8)
        curves[band] = Curve(list(control), list(middle + kv * middle / centre * control))
    return curves
