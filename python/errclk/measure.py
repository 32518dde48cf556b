"""Waveform and log measurements"""

import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# Raw files

def read_raw(path, plot=0):
    """Return the vectors of one plot of an ngspice raw file, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    blob = path.read_bytes()
    if not blob.strip():
        raise MeasureError(f"empty raw file {path}")

    position = 0
    for _ in range(plot + 1):
        if not blob[position:].strip():
            raise MeasureError(f"{path} has no plot {plot}")
        header, position, binary = _raw_header(blob, position, path)
        names, flags, points = header
        if binary:
            data, position = _raw_binary(blob, position, names, flags, points, path)
        else:
            data, position = _raw_ascii(blob, position, names, flags, points, path)
    return data


def _raw_header(blob, position, path):
    fields, names = {}, []

    # Read the keyed lines up to the variable list
    while True:
        line, position = _raw_line(blob, position, path)
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            break
        if key in ("values", "binary"):
            raise MeasureError(f"{path} has values before its variable list")
        fields[key] = value.strip()
    if "no. variables" not in fields or "no. points" not in fields:
        raise MeasureError(f"{path} has a garbled header")
    count = _integer(fields["no. variables"], path)
    points = _integer(fields["no. points"], path)

    # Read one line a variable, index then name
    for index in range(count):
        line, position = _raw_line(blob, position, path)
        parts = line.split()
        if len(parts) < 2 or parts[0] != str(index):
            raise MeasureError(f"{path} has a garbled variable line: {line!r}")
        names.append(parts[1].lower())

    line, position = _raw_line(blob, position, path)
    kind = line.strip().lower().rstrip(":")
    if kind not in ("values", "binary"):
        raise MeasureError(f"{path} lacks a Values or Binary line after its variables")
    if count == 0 or points == 0:
        raise MeasureError(f"{path} holds no points")
    return (names, fields.get("flags", "").lower(), points), position, kind == "binary"


def _raw_line(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise MeasureError(f"{path} ends inside a header")
    return blob[position:end].decode("latin-1").rstrip("\r"), end + 1


def _integer(text, path):
    try:
        return int(text.strip())
    except ValueError:
        raise MeasureError(f"{path} has a garbled count: {text.strip()!r}") from None


def _raw_binary(blob, position, names, flags, points, path):
    complex_values = "complex" in flags
    width = 2 if complex_values else 1
    count = points * len(names) * width
    if len(blob) - position < count * 8:
        raise MeasureError(f"{path} is cut short: {len(blob) - position} bytes for {points} points")
    values = np.frombuffer(blob, dtype="<f8", count=count, offset=position).reshape(points, len(names) * width)
    if complex_values:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return _vectors(names, values, path), position + count * 8


def _raw_ascii(blob, position, names, flags, points, path):
    complex_values = "complex" in flags

    # Stop at the next plot, if the file holds more than one
    following = blob.find(b"\nTitle:", position)
    end = len(blob) if following < 0 else following + 1
    tokens = blob[position:end].decode("latin-1").split()
    per_point = len(names) + 1
    if len(tokens) < points * per_point:
        raise MeasureError(f"{path} is cut short: {len(tokens)} values for {points} points")
    if len(tokens) > points * per_point:
        raise MeasureError(f"{path} holds more values than its {points} points")

    rows = []
    for point in range(points):
        chunk = tokens[point * per_point:(point + 1) * per_point]
        try:
            if int(chunk[0]) != point:
                raise ValueError
            if complex_values:
                rows.append([complex(*map(float, token.split(","))) for token in chunk[1:]])
            else:
                rows.append([float(token) for token in chunk[1:]])
        except (ValueError, TypeError):
            raise MeasureError(f"{path} has a garbled value at point {point}") from None
    return _vectors(names, np.array(rows), path), end


def _vectors(names, values, path):
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds values that are not finite")
    data = {name: values[:, column] for column, name in enumerate(names)}

    # Return a complex scale as real, because ngspice stores frequency as complex
    scale = names[0]
    if np.iscomplexobj(data[scale]) and not np.any(data[scale].imag):
        data[scale] = data[scale].real
    return data


def vector(data, name):
    """Return data[name] (any case), or raise naming the absent vector."""
    key = name.lower()
    if key not in data:
        raise MeasureError(f"no vector {name} among {', '.join(sorted(data))}")
    return data[key]


# Edges and frequency

def edges(t, v, level, rising=True, start=None, stop=None, hysteresis=0.0):
    """Return the times where v crosses level, interpolated linearly between samples.

    With hysteresis h, a crossing counts only when the signal has been beyond level - h before
    it and reaches level + h after it (mirrored for falling edges), which rejects glitches.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("edges needs two equal one-dimensional arrays of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("edges got values that are not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("edges needs a time axis that never decreases")
    if hysteresis < 0:
        raise MeasureError("hysteresis must not be negative")

    # Mirror falling edges onto rising ones
    signal = v - level if rising else level - v

    # Arm below the low threshold, take the last level crossing, confirm above the high one
    crossings = []
    armed, candidate = signal[0] < -hysteresis, None
    for index in range(1, len(signal)):
        if signal[index] < -hysteresis:
            armed = True
        if armed and signal[index - 1] < 0 <= signal[index]:
            fraction = -signal[index - 1] / (signal[index] - signal[index - 1])
            candidate = t[index - 1] + fraction * (t[index] - t[index - 1])
        if candidate is not None and signal[index] >= hysteresis:
            crossings.append(candidate)
            armed, candidate = False, None
    times = np.array(crossings)

    # Keep the window
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def frequency(t, v, level, start=None, stop=None):
    """Return the mean frequency in Hz from the rising edges after start."""
    times = edges(t, v, level, rising=True, start=start, stop=stop)
    if len(times) < 3:
        raise MeasureError(f"frequency needs three rising edges through {level}, found {len(times)}")
    return (len(times) - 1) / (times[-1] - times[0])


# Phase comparison

def phase_errors(ref_edges, fb_edges):
    """Pair each reference edge with the nearest feedback edge within half a reference period.

    Returns (times, errors) with error = t_fb - t_ref, positive when feedback lags.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(ref_edges) < 2:
        raise MeasureError("phase_errors needs two or more reference edges")
    if len(fb_edges) == 0:
        raise MeasureError("phase_errors got no feedback edges")
    period = np.median(np.diff(ref_edges))
    if not period > 0:
        raise MeasureError("reference edges are not in increasing order")

    times, errors = [], []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < period / 2:
            times.append(edge)
            errors.append(nearest - edge)
    if not times:
        raise MeasureError("no feedback edge lies within half a reference period of a reference edge")
    return np.array(times), np.array(errors)


def settled(errors, times, tolerance, hold, centre=0.0):
    """Return (locked, settle_time) for the final run of pairs within tolerance of centre.

    centre is the offset the error settles to, such as the mean of the last errors, so that a
    steady static phase error still counts as settled.
    """
    errors = np.asarray(errors, dtype=float)
    times = np.asarray(times, dtype=float)
    if errors.shape != times.shape or len(errors) == 0:
        raise MeasureError("settled needs equal, non-empty error and time arrays")
    if hold < 1 or tolerance <= 0 or not np.isfinite(centre):
        raise MeasureError("settled needs hold of one or more pairs, a positive tolerance and a finite centre")

    # Walk back from the end while the error stays inside
    inside = np.abs(errors - centre) <= tolerance
    first = len(errors)
    while first > 0 and inside[first - 1]:
        first -= 1
    run = len(errors) - first
    if run < hold:
        return False, None
    return True, float(times[first])


def static_phase_error(errors, last):
    """Return the magnitude of the mean of the last `last` phase errors."""
    errors = np.asarray(errors, dtype=float)
    if last < 1 or len(errors) < last:
        raise MeasureError(f"static_phase_error needs {last} errors, got {len(errors)}")
    return float(abs(np.mean(errors[-last:])))


# Power

def supply_power(t, pairs, start, stop):
    """Return the average power in W delivered by ideal sources over [start, stop].

    pairs holds (volts, current) per source, with the ngspice sign of a source current,
    which is negative while the source delivers.
    """
    t = np.asarray(t, dtype=float)
    if not pairs:
        raise MeasureError("supply_power got no supplies")
    if not stop > start:
        raise MeasureError(f"supply_power window [{start}, {stop}] is empty")
    if len(t) < 2 or start < t[0] or stop > t[-1]:
        raise MeasureError(f"supply_power window [{start}, {stop}] lies outside the run")

    # Interpolate the currents at the window ends so the integral spans it exactly
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    total = 0.0
    for volts, current in pairs:
        current = np.asarray(current, dtype=float)
        if current.shape != t.shape:
            raise MeasureError("a supply current does not match the time axis")
        samples = np.concatenate([[np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]])
        total += np.trapezoid(-volts * samples, times)
    return total / (stop - start)


# Worst cases

def worst(values, pick=max):
    """Return (key, value) of the entry chosen by pick, from a dict or a sequence (key = index)."""
    items = _items(values)
    chosen = pick(value for _, value in items)
    return next((key, value) for key, value in items if value == chosen)


def worst_magnitude(values):
    """Return (key, value) of the entry farthest from zero, with its sign."""
    items = _items(values)
    return max(items, key=lambda item: abs(item[1]))


def spread(values):
    """Return the largest minus the smallest value."""
    numbers = [value for _, value in _items(values)]
    return max(numbers) - min(numbers)


def spread_over(times, values, start, stop, least):
    """Largest minus smallest of the values whose times lie in [start, stop], of which there must be
    at least `least`."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape:
        raise MeasureError("spread_over needs equal time and value arrays")
    if not stop > start:
        raise MeasureError(f"spread_over window [{start}, {stop}] is empty")
    inside = (times >= start) & (times <= stop)
    if inside.sum() < least:
        raise MeasureError(f"spread_over found {int(inside.sum())} values in [{start}, {stop}], "
                           f"fewer than {least}")
    return spread(values[inside])


def _items(values):
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise MeasureError("no values to compare")
    for key, value in items:
        if value is None or not np.isfinite(value):
            raise MeasureError(f"value at {key} is not finite")
    return items


# ngspice logs

def failed_measures(log_text):
    """Return the names of the measures that ngspice reported as failed, in log order."""
    patterns = (r"^\s*Error:\s*measure\s+(\S+)",
                r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+)\s.*\bfailed!?\s*$",
                r"^\s*(\S+)\s*=\s*failed\b")
    found = []
    for line in log_text.splitlines():
        for pattern in patterns:
            match = re.match(pattern, line, re.IGNORECASE)
            if match and match.group(1).lower() not in found:
                found.append(match.group(1).lower())
    return found


def measures(log_text, names):
    """Return {name: value} for the named measures of a log, checking that each one ran."""
    failed = set(failed_measures(log_text))
    found = {}
    for name in names:
        key = name.lower()
        if key in failed:
            raise MeasureError(f"measure {name} failed")
        matches = re.findall(rf"^\s*{re.escape(key)}\s*=\s*(\S+)", log_text, re.MULTILINE | re.IGNORECASE)
        if not matches:
            raise MeasureError(f"measure {name} is absent from the log")
        try:
            value = float(matches[-1])
        except ValueError:
            raise MeasureError(f"measure {name} has no number: {matches[-1]!r}") from None
        if not np.isfinite(value):
            raise MeasureError(f"measure {name} is not finite")
        found[name] = value
    return found
