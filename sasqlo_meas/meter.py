from pathlib import Path

import numpy as np

MIN_ROWS = 8
MIN_CYCLES = 3
FREQUENCY_MATCH = 0.01  # relative


class MeasurementError(ValueError):
    pass


# INPUT CHECKS
def _signal(t, *signals):
    time = np.asarray(t, dtype=float)
    values = [np.asarray(v, dtype=float) for v in signals]
    if time.ndim != 1 or len(time) < 2:
        raise MeasurementError("a waveform needs at least two samples")
    for v in values:
        if v.shape != time.shape:
            raise MeasurementError("signal and time have different lengths")
    for array in (time, *values):
        if not np.all(np.isfinite(array)):
            raise MeasurementError("waveform holds a NaN or infinite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return (time, *values)


# FILE READING
def read_waveforms(path, scale="time"):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names = lines[0]
    if names[0] != scale:
        raise MeasurementError(f"{path}: first column is {names[0]!r}, not {scale}")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated vector name")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    if len(rows) < MIN_ROWS:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: {scale} is not strictly increasing")
    return {name: data[:, column] for column, name in enumerate(names)}


# ZERO CROSSINGS
def crossings(t, v, edge, level=None):
    t, v = _signal(t, v)
    if level is None:
        level = 0.5 * (v.max() + v.min())
    offset = v - level

    # A sample sitting exactly on the level counts once, on the interval that reaches it.
    if edge == "rise":
        index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    fraction = offset[index] / (offset[index] - offset[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def _period(times, name):
    if len(times) < MIN_CYCLES + 1:
        raise MeasurementError(
            f"{name}: {max(len(times) - 1, 0)} full cycles, at least {MIN_CYCLES} needed")
    return (times[-1] - times[0]) / (len(times) - 1)


# FREQUENCY AND PHASE
def frequency(t, v):
    rise = _period(crossings(t, v, "rise"), "rising crossings")
    fall = _period(crossings(t, v, "fall"), "falling crossings")
    return 2.0 / (rise + fall)


def lead_deg(t, a, b):
    t, a, b = _signal(t, a, b)
    frequency_a = frequency(t, a)
    frequency_b = frequency(t, b)
    if abs(frequency_a - frequency_b) > FREQUENCY_MATCH * frequency_a:
        raise MeasurementError(
            f"signals differ in frequency ({frequency_a:.6g} and {frequency_b:.6g} Hz)")
    period = 2.0 / (frequency_a + frequency_b)

    # Rising and falling edges are averaged, so an offset that moves them apart cancels.
    phasors = []
    for edge in ("rise", "fall"):
        times_a = crossings(t, a, edge)
        times_b = crossings(t, b, edge)
        after = np.clip(np.searchsorted(times_a, times_b), 1, len(times_a) - 1)
        before = after - 1
        nearest = np.where(np.abs(times_a[after] - times_b) < np.abs(times_a[before] - times_b),
                           after, before)
        delay = times_b - times_a[nearest]
        phasors.append(np.mean(np.exp(2j * np.pi * delay / period)))

    lead = np.degrees(np.angle(phasors[0] + phasors[1]))
    return 180.0 if lead <= -180.0 else float(lead)


# AMPLITUDE AND ENVELOPE
def amplitude(t, p, n):
    t, p, n = _signal(t, p, n)
    difference = p - n
    return 0.5 * float(difference.max() - difference.min())


def envelope(t, v, level=None):
    t, v = _signal(t, v)
    edges = crossings(t, v, "rise", level)
    if len(edges) < 2:
        raise MeasurementError("envelope needs at least one full cycle")

    times = 0.5 * (edges[:-1] + edges[1:])
    first = np.searchsorted(t, edges[:-1], side="left")
    last = np.searchsorted(t, edges[1:], side="right")
    values = np.empty(len(times))
    for cycle, (start, stop) in enumerate(zip(first, last)):
        values[cycle] = 0.5 * (v[start:stop].max() - v[start:stop].min())
    return times, values


# SETTLING
def settle_time(t, env, window, tolerance):
    t, env = _signal(t, env)
    start, end = window
    if t[-1] < end:
        raise MeasurementError(f"record ends at {t[-1]:.6g} s, before the window ends at {end:.6g} s")
    inside = (t >= start) & (t <= end)
    if not np.any(inside):
        raise MeasurementError("no envelope sample falls in the window")
    final = np.mean(env[inside])

    error = np.abs(env - final) - tolerance * abs(final)
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return float(t[0])
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasurementError("envelope never settles within the tolerance")

    # Interpolate where the error meets the band edge for the last time.
    fraction = error[last] / (error[last] - error[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


# WORST CASE
def worst(values, sense):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to pick from")
    if np.any(np.isnan(values)):
        raise MeasurementError("a value is NaN")
    if sense == "max":
        return float(values.max())
    if sense == "min":
        return float(values.min())
    raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
