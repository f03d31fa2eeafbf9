"""Phase noise and jitter from device noise"""

import math

import numpy as np

from . import linear
from .params import ParamsError

BAND = (10e3, 31e6)
HARMONICS = 6
BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    pass


def _finite_array(name, values, min_length=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < min_length:
        raise NoiseError(f"{name} needs at least {min_length} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds a value that is not finite")
    return array


def density_on(frequency, source_frequency, source_density):
    """A density (any unit per Hz) moved onto new frequencies, log-log between its points.

    Frequencies outside the source's span are an error, never an extrapolation.
    """
    source_frequency = _finite_array("source frequency", source_frequency)
    source_density = _finite_array("source density", source_density)
    if source_frequency.size != source_density.size:
        raise NoiseError("source frequency and density differ in length")
    if np.any(np.diff(source_frequency) <= 0) or source_frequency[0] <= 0:
        raise NoiseError("source frequencies must be positive and rising")
    if np.any(source_density < 0):
        raise NoiseError("a noise density is negative")
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency < source_frequency[0] * (1 - 1e-9)) or np.any(frequency > source_frequency[-1] * (1 + 1e-9)):
        raise NoiseError(f"{frequency.min():g} to {frequency.max():g} Hz lies outside the source's "
                         f"{source_frequency[0]:g} to {source_frequency[-1]:g} Hz")
    floor = np.maximum(source_density, 1e-300)
    return np.exp(np.interp(np.log(frequency), np.log(source_frequency), np.log(floor)))


def integrate_rms(frequency, density, low=BAND[0], high=BAND[1], points=4000):
    """Square root of the integral of a one-sided density from low to high."""
    frequency = _finite_array("frequency", frequency)
    density = _finite_array("density", density)
    if not 0 < low < high:
        raise NoiseError(f"integration band {low:g} to {high:g} Hz is not in order")
    grid = np.logspace(math.log10(low), math.log10(high), points)
    values = density_on(grid, frequency, density)
    return math.sqrt(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))


def phase_noise_dbc(time_density, carrier):
    """Single-sideband phase noise L(f) in dBc/Hz from a one-sided excess-time density (s²/Hz)."""
    time_density = np.asarray(time_density, dtype=float)
    return 10 * np.log10(np.maximum((2 * math.pi * carrier) ** 2 * time_density / 2, 1e-300))


# Impulse sensitivity

def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients of a Fourier series of period 1 fitted to samples at phases (cycles)."""
    phases = _finite_array("phases", np.mod(phases, 1.0), 2 * harmonics + 1)
    values = _finite_array("values", values, 2 * harmonics + 1)
    if phases.size != values.size:
        raise NoiseError("phases and values differ in length")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * order * phases), np.sin(2 * math.pi * order * phases)]
    matrix = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def fourier_eval(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    result = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * order - 1] * np.cos(2 * math.pi * order * phases)
        result += coefficients[2 * order] * np.sin(2 * math.pi * order * phases)
    return result


def largest_gap(phases):
    """Widest stretch of the cycle with no sample, in cycles."""
    ordered = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if ordered.size == 0:
        return 1.0
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1]]))))


def pulses(time, current, threshold=0.02):
    """Centroid time and charge of each current pulse in a record."""
    time = _finite_array("time", time)
    current = np.asarray(current, dtype=float)
    if current.shape != time.shape or not np.all(np.isfinite(current)):
        raise NoiseError("pulse current does not match the time axis")
    peak = float(np.max(np.abs(current)))
    if peak == 0:
        return np.zeros(0), np.zeros(0)
    on = np.abs(current) > threshold * peak
    change = np.diff(on.astype(int))
    starts = np.flatnonzero(change == 1)
    stops = np.flatnonzero(change == -1) + 1
    if on[0] or on[-1] or starts.size != stops.size:
        raise NoiseError("a pulse runs over an end of the record")
    centres, charges = [], []
    for start, stop in zip(starts, stops + 1):
        window_time, window_current = time[start:stop], current[start:stop]
        charge = float(np.sum(0.5 * (window_current[1:] + window_current[:-1]) * np.diff(window_time)))
        moment = window_current * window_time
        centre = float(np.sum(0.5 * (moment[1:] + moment[:-1]) * np.diff(window_time))) / charge
        centres.append(centre)
        charges.append(charge)
    return np.array(centres), np.array(charges)


def kick_shifts(crossings, kicks, period, settle_cycles=1.5, min_crossings=4):
    """Time shift of the crossings caused by each kick, positive when they come later.

    The crossings (both edges, in order) are fitted as one line with a common slope, an
    offset between rising and falling edges, and an intercept of its own for each
    stretch between kicks. settle_cycles after each kick are left out, and the stretch
    before the first kick starts as far before it as the kicks are apart. Each kick's
    shift is the step between the intercepts on either side of it.
    """
    crossings = _finite_array("crossings", crossings, 2 * min_crossings)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0:
        raise NoiseError("no kicks")
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("crossings and kicks must be in time order")
    if not period > 0:
        raise NoiseError("period must be positive")
    spacing = np.diff(crossings)
    if np.any(spacing < 0.25 * period) or np.any(spacing > 0.75 * period):
        raise NoiseError("crossings are not half a period apart, so one is missing or doubled")

    # Sort the settled crossings into stretches
    lead = float(np.min(np.diff(kicks))) if kicks.size > 1 else kicks[0] - crossings[0]
    starts = np.concatenate([[kicks[0] - lead], kicks])
    stops = np.concatenate([kicks, [crossings[-1] + period]])
    stretch = np.full(crossings.size, -1)
    for number, (start, stop) in enumerate(zip(starts, stops)):
        chosen = (crossings > start + settle_cycles * period) & (crossings < stop)
        if chosen.sum() < min_crossings:
            raise NoiseError(f"{int(chosen.sum())} crossings between kicks at {start:.4g} and {stop:.4g} s, "
                             f"need {min_crossings}")
        stretch[chosen] = number

    # Fit every stretch at once, in periods from the first crossing
    used = stretch >= 0
    index = np.arange(crossings.size)[used]
    matrix = np.zeros((index.size, starts.size + 2))
    matrix[np.arange(index.size), stretch[used]] = 1.0
    matrix[:, -2] = index / 2
    matrix[:, -1] = index % 2
    solution, *_ = np.linalg.lstsq(matrix, (crossings[used] - crossings[0]) / period, rcond=None)
    return np.diff(solution[:starts.size]) * period


def kick_phases(rises, kicks, period):
    """Phase in cycles of each kick after the last rising crossing before it."""
    rises = np.asarray(rises, dtype=float)
    before = np.searchsorted(rises, kicks) - 1
    if np.any(before < 0):
        raise NoiseError("a kick comes before the first rising crossing")
    return np.mod((kicks - rises[before]) / period, 1.0)


# Ring noise through the impulse sensitivity

def _stage_table(name, values, stages=None):
    table = np.asarray(values, dtype=float)
    if table.ndim != 2 or table.shape[0] < 1 or (stages is not None and table.shape[0] != stages):
        raise NoiseError(f"{name} needs one row a stage")
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{name} holds a value that is not finite")
    return table


def ring_rate_density(frequency, sensitivity, steering, spectra, white_frequency, slow):
    """One-sided density of d(excess time)/dt of the ring, in 1/Hz, summed over its stages.

    Each stage is held at bias points along the cycle, one row a stage. sensitivity
    holds the stage's own ISF (s/C) there, steering the signed part of its tail current
    that reaches its output (see steering), and spectra its output noise current density
    (A/√Hz) on frequency, indexed stage, point, frequency. Noise near the carrier's
    harmonics is taken white, at its density at white_frequency, and couples through the
    ISF's mean square less its steered mean. slow is the rate density of the stage noise
    near the carrier, which the tails' measured gains give better than the held stages'
    steered mean.
    """
    sensitivity = _stage_table("sensitivity", sensitivity)
    steering = np.asarray(steering, dtype=float)
    spectra = np.asarray(spectra, dtype=float)
    slow = np.asarray(slow, dtype=float)
    if spectra.shape != sensitivity.shape + (np.size(frequency),) or steering.shape != sensitivity.shape:
        raise NoiseError("bias points, steering and spectra do not line up")
    if not np.all(np.abs(steering) <= 1):
        raise NoiseError("steering must lie between -1 and 1")
    if slow.shape != np.shape(frequency) or np.any(slow < 0) or not np.all(np.isfinite(slow)):
        raise NoiseError("the slow rate density does not match the frequencies")
    if not np.all(np.isfinite(spectra)) or np.any(spectra < 0):
        raise NoiseError("a ring noise spectrum is negative or not finite")
    total = slow.copy()
    for isf, steered, rows in zip(sensitivity, steering, spectra):
        white = np.array([density_on([white_frequency], frequency, row ** 2)[0] for row in rows]) ** 0.5
        folded = np.mean(isf ** 2 * white ** 2) - np.mean(isf * steered * white) ** 2
        total = total + max(folded, 0.0)
    return total


def steering(tail_gain):
    """Each bias point's tail gain over its stage's largest, the signed part of the tail
    current that reaches the output: ±1 where one side takes it all, 0 at balance."""
    tail_gain = _stage_table("tail gain", tail_gain)
    largest = np.max(np.abs(tail_gain), axis=1, keepdims=True)
    if np.any(largest == 0):
        raise NoiseError("a stage's tail moves its output at none of its bias points")
    return tail_gain / largest


def stage_shares(sensitivity, tail_gain):
    """Each stage's part of the ring's gain from its tail line, from the ISF and the held stages.

    The stages' parts must all pull the same way, and they add up to 1.
    """
    sensitivity = _stage_table("sensitivity", sensitivity)
    tail_gain = _stage_table("tail gain", tail_gain, sensitivity.shape[0])
    if tail_gain.shape != sensitivity.shape:
        raise NoiseError("sensitivity and tail gain do not line up")
    weights = np.mean(sensitivity * tail_gain, axis=1)
    if not (np.all(weights > 0) or np.all(weights < 0)):
        raise NoiseError(f"the stages' tail gains do not pull the same way: {weights}")
    return weights / np.sum(weights)


def tail_rate_density(steer_density, common_density, kv, tail_slope, carrier, shares):
    """Rate density from each stage's own tail noise, referred to vi (V²/Hz) and to the tail line.

    The stages' noise is independent, while kv and tail_slope move all of them at once,
    each stage by its share. The densities have one row a stage.
    """
    if not carrier > 0:
        raise NoiseError("carrier must be positive")
    shares = np.asarray(shares, dtype=float)
    steer = np.asarray(steer_density, dtype=float)
    common = np.asarray(common_density, dtype=float)
    if shares.ndim != 1 or steer.shape[:1] != shares.shape or common.shape != steer.shape:
        raise NoiseError("tail densities need one row for each stage's share")
    if np.any(steer < 0) or np.any(common < 0):
        raise NoiseError("a noise density is negative")
    parts = (kv ** 2 * steer + tail_slope ** 2 * common) / carrier ** 2
    return np.tensordot(shares ** 2, parts, axes=1)


def isf_tail_slope(sensitivity, tail_gain, carrier):
    """The ring's gain from its tail line (Hz/V) as the stages' ISFs and held stages predict it."""
    sensitivity = _stage_table("sensitivity", sensitivity)
    tail_gain = _stage_table("tail gain", tail_gain, sensitivity.shape[0])
    return abs(carrier * float(np.sum(np.mean(sensitivity * tail_gain, axis=1))))


# Loop shaping

def free_time_density(frequency, rate_density):
    """Excess-time density of a free-running oscillator from the density of its rate."""
    frequency = np.asarray(frequency, dtype=float)
    return np.asarray(rate_density) / (2 * math.pi * frequency) ** 2


def control_time_density(frequency, voltage_density, gain, carrier):
    """Free-running excess-time density from a voltage density (V²/Hz) on a tuning input of gain Hz/V."""
    return free_time_density(frequency, (gain / carrier) ** 2 * np.asarray(voltage_density))


def error_shaping(frequency, params, kv, code):
    """|1/(1 + G)|², for the ring and every source inside it."""
    return np.abs(linear.error_transfer(frequency, params, kv, code)) ** 2


def reference_shaping(frequency, params, kv, code):
    """|G/(1 + G)|², for timing noise at the detector's inputs."""
    return np.abs(linear.closed_loop(frequency, params, kv, code) / params.ndiv) ** 2


def proportional_divider(frequency, params):
    """|Zp/R|², from a voltage in series with R (vmid or R's own) to vp."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return np.abs(linear.proportional_impedance(s, params) / params.r) ** 2


def pump_voltage_density(frequency, params, proportional, integral):
    """Voltage density at the ring's control from the pumps' current densities (A²/Hz)."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return (np.abs(linear.proportional_impedance(s, params)) ** 2 * np.asarray(proportional)
            + np.abs(linear.integral_impedance(s, params)) ** 2 * np.asarray(integral))


def switched_density(density, white, duty):
    """Density of a noise current passed on for a fraction duty of each reference cycle.

    Slow noise comes through as its average, duty² of its density, while the white part
    folds down from every harmonic of the switching and keeps duty of its density.
    """
    if not 0 < duty <= 1:
        raise NoiseError(f"duty must lie in (0, 1], not {duty!r}")
    density = np.asarray(density, dtype=float)
    if white < 0 or np.any(density < 0):
        raise NoiseError("a noise density is negative")
    return duty ** 2 * density + (duty - duty ** 2) * white


def sampled_time_density(sigma, fref):
    """One-sided density of independent edge errors of rms sigma taken once a reference cycle."""
    if not (sigma >= 0 and fref > 0):
        raise NoiseError("edge jitter must be zero or positive and the reference rate positive")
    return 2 * sigma ** 2 / fref


def ripple_jitter_pp(sensitivity, amplitude, ripple, carrier, params, kv, code):
    """Peak-to-peak output time error for a sine on the supply, amplitude in V, at ripple Hz."""
    if not (ripple > 0 and carrier > 0 and amplitude >= 0):
        raise ParamsError("ripple, carrier and amplitude must be positive")
    free = abs(sensitivity) * amplitude / (2 * math.pi * ripple * carrier)
    return 2 * free * float(np.abs(linear.error_transfer(ripple, params, kv, code)))


# Supply ripple by path

PATHS = ("frequency", "feedback", "reference", "output")


def path_phasor(kind, sensitivity, frequency, carrier, params, kv, code):
    """Output edge time (s, later positive) per volt on a path's own node, at frequency.

    A frequency path moves the ring by sensitivity Hz/V inside the loop, a feedback path
    delays the divider's edge at the detector by sensitivity s/V, a reference path delays
    the reference's edge there, and an output path delays the output's edges after the loop.
    """
    if kind not in PATHS:
        raise NoiseError(f"path kind must be one of {', '.join(PATHS)}, not {kind!r}")
    frequency = np.asarray(frequency, dtype=float)
    if not (np.all(np.isfinite(frequency)) and np.all(frequency > 0) and carrier > 0):
        raise NoiseError("frequency and carrier must be positive")
    if not np.all(np.isfinite(sensitivity)):
        raise NoiseError(f"sensitivity {sensitivity!r} is not finite")
    if kind == "frequency":
        s = 2j * math.pi * frequency
        return -sensitivity / (s * carrier) * linear.error_transfer(frequency, params, kv, code)
    if kind == "output":
        return sensitivity * np.ones_like(frequency, dtype=complex)
    follows = linear.closed_loop(frequency, params, kv, code) / params.ndiv
    return (sensitivity if kind == "reference" else -sensitivity) * follows


def ripple_budget(phasors, amplitude):
    """Each path's peak-to-peak output time for a sine of amplitude V on the supply, the
    peak-to-peak of their phasor sum, and the sum of the paths' peak-to-peak as a bound."""
    if not phasors:
        raise NoiseError("no supply path to add")
    if not (math.isfinite(amplitude) and amplitude >= 0):
        raise NoiseError(f"amplitude must be zero or positive, not {amplitude!r}")
    values = {}
    for name, value in phasors.items():
        value = complex(np.asarray(value).item()) if np.ndim(value) == 0 else None
        if value is None or not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise NoiseError(f"path {name} has no single finite phasor")
        values[name] = value
    each = {name: 2 * amplitude * abs(value) for name, value in values.items()}
    return each, 2 * amplitude * abs(sum(values.values())), sum(each.values())
