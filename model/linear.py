"""Linear loop"""

import numpy as np
from scipy import optimize

from .params import ParamsError


def proportional_impedance(s, params):
    """vp node: R to vmid, Cr and the pump's output resistance to ground."""
    return 1 / (1 / params.r + s * params.cr + 1 / params.pump_rout)


def integral_impedance(s, params):
    """vi node: Ci and the pump's output resistance."""
    return 1 / (s * params.ci + 1 / params.pump_rout)


def open_loop(frequency, params, kv, code):
    """G(j2πf) = Kv/(N·s)·(Ip·Zp + Ii·Zi)·exp(-s·Tref/2), Kv in Hz/V on vi - vp."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    pumps = params.ip(code) * proportional_impedance(s, params) + params.ii(code) * integral_impedance(s, params)
    sampling = np.exp(-s / (2 * params.fref))
    return kv / (params.ndiv * s) * pumps * sampling


def crossover(params, kv, code):
    """Frequency where |G| falls through one."""
    if not kv > 0:
        raise ParamsError(f"Kv must be positive, not {kv!r}")

    def excess(log_frequency):
        return np.log(abs(open_loop(10 ** log_frequency, params, kv, code)))

    low, high = 3.0, np.log10(params.fref / 2)
    if excess(low) < 0 or excess(high) > 0:
        raise ParamsError("the open loop does not cross unity below half the reference")
    return float(10 ** optimize.brentq(excess, low, high, xtol=1e-6))


def phase_margin(params, kv, code):
    """180° plus the open loop's phase at the crossover."""
    gain = open_loop(crossover(params, kv, code), params, kv, code)
    return float(180 + np.degrees(np.angle(gain)))


def closed_loop(frequency, params, kv, code):
    """Output phase over reference phase, N·G/(1 + G)."""
    gain = open_loop(frequency, params, kv, code)
    return params.ndiv * gain / (1 + gain)


def error_transfer(frequency, params, kv, code):
    """Phase error over reference phase, 1/(1 + G); also the ring's noise transfer."""
    return 1 / (1 + open_loop(frequency, params, kv, code))


def bandwidth(params, kv, code):
    """-3 dB frequency of the closed loop."""
    frequencies = np.logspace(4, np.log10(params.fref / 2), 2000)
    response = np.abs(closed_loop(frequencies, params, kv, code)) / params.ndiv
    below = np.nonzero(response < 1 / np.sqrt(2))[0]
    below = below[frequencies[below] > frequencies[np.argmax(response)]]
    if below.size == 0:
        raise ParamsError("the closed loop does not fall 3 dB below half the reference")
    index = below[0]
    return float(np.interp(1 / np.sqrt(2), response[[index, index - 1]], frequencies[[index, index - 1]]))


def ideal_code(params, kv, crossover_hz=3e6):
    """Trim code nearest Kv·Ip·R = 2π·N·fc, for hand cases; the logic sets its own."""
    ip = 2 * np.pi * params.ndiv * crossover_hz / (kv * params.r)
    return int(np.clip(round(ip / params.unit_current - 8), 0, 63))
