"""Waveform measurements for the benches."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _array(name, values, min_length=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise MeasureError(f"{name} has {array.size} values, needs at least {min_length}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    return array


def _increasing(name, values, min_length=2):
    array = _array(name, values, min_length)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _same_length(**arrays):
    lengths = {name: array.size for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"unequal lengths: {lengths}")


def _wave(t, **signals):
    time = _increasing("time", t)
    named = {name: _array(name, signal) for name, signal in signals.items()}
    _same_length(time=time, **named)
    return (time, *named.values())


def _scalar(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    if positive and number <= 0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


def _integral(values, time):
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time))


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
        raise MeasureError(f"{name} must be a non-negative integer, got {value!r}")
    return int(value)


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Lines that begin with # are skipped.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    # Skip blank and comment lines
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields and not fields[0].startswith("#")]
    if not lines:
        raise MeasureError(f"{path} holds no data")

    # Check header
    header_line, names = lines[0]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}:{header_line}: header has a number ({name}), was wr_vecnames set?")
    if names[0] != "time":
        raise MeasureError(f"{path}:{header_line}: first column is {names[0]!r}, not time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:{header_line}: repeated names in header, was wr_singlescale set?")

    # Parse rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} data rows, needs at least 2")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} contains NaN or infinite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time is not strictly increasing")
    return {name: data[:, index].copy() for index, name in enumerate(names)}


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    time, signal = _wave(t, v=v)
    level = _scalar("level", level)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, got {edge!r}")

    # A sample exactly at the level counts as above it, so a crossing is found once.
    above = signal >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if edge == "rise":
        index = rising
    elif edge == "fall":
        index = falling
    else:
        index = np.sort(np.concatenate([rising, falling]))

    # Interpolate each crossing
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, skip=2):
    """Mean frequency from rising edges after the first skip."""
    skip = _count("skip", skip)
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} rising edges after skipping {skip}, need at least 2")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(t, vp, vn, skip=2, min_cycles=20):
    """Duty in percent of vp - vn over whole cycles after skip rising crossings."""
    skip = _count("skip", skip)
    min_cycles = _count("min_cycles", min_cycles)
    time, positive, negative = _wave(t, vp=vp, vn=vn)
    difference = positive - negative

    # Select whole cycles
    rises = crossings(time, difference, 0.0, "rise")[skip:]
    falls = crossings(time, difference, 0.0, "fall")
    cycles = rises.size - 1
    if cycles < max(min_cycles, 1):
        raise MeasureError(f"{max(cycles, 0)} whole cycles after skipping {skip}, need {min_cycles}")

    # Pair each cycle with its one falling crossing
    first = np.searchsorted(falls, rises[:-1], side="right")
    last = np.searchsorted(falls, rises[1:], side="left")
    if np.any(last - first != 1):
        bad = int(np.flatnonzero(last - first != 1)[0])
        raise MeasureError(f"cycle {bad} after the skipped edges has {last[bad] - first[bad]} falling crossings")
    high = falls[first] - rises[:-1]
    return 100.0 * high.sum() / (rises[-1] - rises[0])


def phase_errors(ref_edges, fb_edges):
    """Per reference cycle, fb edge minus ref edge (positive when fb lags), and slipped cycles.

    A cycle spans the midpoints to its neighbouring reference edges (half a period at
    either end). It has slipped unless it holds exactly one fb edge. Its error is then
    the time to the nearest fb edge, which can lie outside the cycle. Pass only
    reference edges whose cycle lies inside the simulated span.
    """
    ref = _increasing("ref_edges", ref_edges, 2)
    fb = _increasing("fb_edges", fb_edges, 1)

    # Bound each cycle
    middle = 0.5 * (ref[:-1] + ref[1:])
    start = np.concatenate([[ref[0] - 0.5 * (ref[1] - ref[0])], middle])
    stop = np.concatenate([middle, [ref[-1] + 0.5 * (ref[-1] - ref[-2])]])
    first = np.searchsorted(fb, start, side="left")
    count = np.searchsorted(fb, stop, side="left") - first

    # Take the nearest fb edge, or the cycle's own one
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    chosen = np.where(count == 1, np.minimum(first, fb.size - 1), nearest)
    return fb[chosen] - ref, count != 1


def pfd_phase_errors(t, ref, fb, vdd):
    """phase_errors of ref and fb waveforms at half supply, over whole cycles of the record."""
    time, reference, feedback = _wave(t, ref=ref, fb=fb)
    vdd = _scalar("vdd", vdd, positive=True)
    ref_edges = crossings(time, reference, vdd / 2, "rise")
    fb_edges = crossings(time, feedback, vdd / 2, "rise")
    if ref_edges.size < 3:
        raise MeasureError(f"{ref_edges.size} reference edges, need at least 3")

    # Drop reference cycles that run past either end of the record
    half_period = 0.5 * np.median(np.diff(ref_edges))
    inside = (ref_edges - half_period >= time[0]) & (ref_edges + half_period <= time[-1])
    if inside.sum() < 2:
        raise MeasureError("fewer than 2 whole reference cycles in the record")
    if fb_edges.size < 1:
        raise MeasureError("no feedback edges in the record")
    return phase_errors(ref_edges[inside], fb_edges)


@dataclass(frozen=True)
class LockFigures:
    locked: bool
    static_phase_error: float
    spread: float


def lock_figures(errors, slipped, window=32, tolerance=25e-12):
    """Lock state, static phase error and spread over the last window cycles.

    The spread is the largest distance of a cycle's error from the window's mean.
    """
    window = _count("window", window)
    if window < 1:
        raise MeasureError("window must be at least 1")
    tolerance = _scalar("tolerance", tolerance, positive=True)
    errors = _array("errors", errors, window)
    slipped = np.asarray(slipped)
    if slipped.ndim != 1 or slipped.dtype != bool:
        raise MeasureError("slipped must be a one-dimensional bool array")
    _same_length(errors=errors, slipped=slipped)

    # Judge the last window
    recent = errors[-window:]
    mean = recent.mean()
    spread = float(np.max(np.abs(recent - mean)))
    locked = bool(spread <= tolerance and not slipped[-window:].any())
    return LockFigures(locked, abs(float(mean)), spread)


def band_margin_pct(f, fmin, fmax):
    """Margin of rate f inside the band fmin to fmax, in percent of f."""
    f = _scalar("f", f, positive=True)
    fmin = _scalar("fmin", fmin, positive=True)
    fmax = _scalar("fmax", fmax, positive=True)
    if fmin >= fmax:
        raise MeasureError(f"band limits out of order: fmin {fmin} >= fmax {fmax}")
    return 100.0 * min((f - fmin) / f, (fmax - f) / f)


def best_band(table, f):
    """Index and margin of the band with the largest margin for f (first on a tie)."""
    try:
        bands = [tuple(row) for row in table]
    except TypeError:
        raise MeasureError("band table must be a sequence of (fmin, fmax)") from None
    if not bands:
        raise MeasureError("band table is empty")

    margins = []
    for index, band in enumerate(bands):
        if len(band) != 2:
            raise MeasureError(f"band {index} has {len(band)} values, needs (fmin, fmax)")
        margins.append(band_margin_pct(f, *band))
    best = int(np.argmax(margins))
    return best, margins[best]


def spur_dbc(t, v, fref, kv):
    """Reference spur in dBc from a control voltage ripple and the gain kv (Hz/V)."""
    time, signal = _wave(t, v=v)
    fref = _scalar("fref", fref, positive=True)
    kv = _scalar("kv", kv, positive=True)

    # Take the last whole reference periods
    periods = math.floor((time[-1] - time[0]) * fref + 1e-9)
    if periods < 1:
        raise MeasureError("record is shorter than one reference period")
    start = time[-1] - periods / fref
    keep = time > start
    window_time = np.concatenate([[start], time[keep]])
    window_signal = np.concatenate([[np.interp(start, time, signal)], signal[keep]])
    if window_time.size < 8:
        raise MeasureError(f"{window_time.size} samples in the analysis window, need at least 8")

    # Remove the chord between the window's ends, so a slow drift does not leak into
    # the fref bin. A periodic waveform only loses a constant by it.
    span = window_time[-1] - window_time[0]
    chord = window_signal[0] + (window_signal[-1] - window_signal[0]) * (window_time - window_time[0]) / span
    ripple = window_signal - chord

    # Project onto fref
    phasor = np.exp(-2j * np.pi * fref * window_time)
    amplitude = 2.0 * abs(_integral(ripple * phasor, window_time)) / span
    if amplitude == 0:
        raise MeasureError("control voltage has no fref component")
    return 20.0 * math.log10(kv * amplitude / (2.0 * fref))


def average(t, v, start=None, stop=None):
    """Time average of v from start to stop (the whole record by default)."""
    time, signal = _wave(t, v=v)
    start = time[0] if start is None else _scalar("start", start)
    stop = time[-1] if stop is None else _scalar("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"interval {start} to {stop} is not inside the record {time[0]} to {time[-1]}")

    inside = (time > start) & (time < stop)
    window_time = np.concatenate([[start], time[inside], [stop]])
    window_signal = np.interp(window_time, time, signal)
    return float(_integral(window_signal, window_time) / (stop - start))


def model_error_pct(model_errors, circuit_errors, initial_error):
    """Largest per-cycle difference of two phase-error records, in percent of the initial error."""
    model = _array("model_errors", model_errors, 1)
    circuit = _array("circuit_errors", circuit_errors, 1)
    _same_length(model_errors=model, circuit_errors=circuit)
    initial = _scalar("initial_error", initial_error)
    if initial == 0:
        raise MeasureError("initial_error must not be zero")
    return 100.0 * float(np.max(np.abs(model - circuit))) / abs(initial)
