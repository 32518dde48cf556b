"""Figures of the block benches"""

import numpy as np

from errclk.measure import MeasureError

WINDOW = 0.3
BOOST_DISTANCE = 0.6


# Pump curves

def mismatch_pct(voltage, sink, source, centre, half_width=WINDOW):
    """Worst |I_up - I_dn| over their mean, in %, for voltage within centre +- half_width."""
    voltage = np.asarray(voltage, dtype=float)
    sink, source = (np.abs(np.asarray(array, dtype=float)) for array in (sink, source))
    inside = np.abs(voltage - centre) <= half_width + 1e-9
    if not inside.any():
        raise MeasureError(f"no sweep point within {half_width} V of {centre:.3f} V")
    mean = (sink[inside] + source[inside]) / 2
    if np.any(mean <= 0):
        raise MeasureError("pump current vanishes inside the mismatch window")
    return float(np.max(np.abs(sink[inside] - source[inside]) / mean) * 100)


def current_minimum(voltage, current):
    """Voltage and value of the current minimum, refined by a parabola through the lowest point."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    lowest = int(np.argmin(current))
    if lowest == 0 or lowest == len(current) - 1:
        raise MeasureError(f"current minimum at the sweep end, {voltage[lowest]:.3f} V")

    # Fit a parabola through the lowest point and its neighbours
    x = voltage[lowest - 1:lowest + 2]
    y = current[lowest - 1:lowest + 2]
    a, b, c = np.polyfit(x, y, 2)
    if a <= 0:
        return float(voltage[lowest]), float(current[lowest])
    vertex = -b / (2 * a)
    return float(vertex), float(np.polyval([a, b, c], vertex))


def boost_ratio(voltage, current, distance=BOOST_DISTANCE):
    """Current at distance either side of the minimum, the smaller side, over the minimum current."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    v_min, i_min = current_minimum(voltage, current)
    low, high = v_min - distance, v_min + distance
    if low < voltage.min() - 1e-9 or high > voltage.max() + 1e-9:
        raise MeasureError(f"sweep does not reach {distance} V either side of {v_min:.3f} V")
    sides = np.interp([low, high], voltage, current)
    return float(min(sides) / i_min)


# Ring bands

def ring_figures(bands):
    """The five range figures from {band: {"low": f, "mid": f, "high": f}} at v_i = 0.9 V, vmid and 2.4 V.

    Every band needs low and high, and bands 0 and 31 mid as well.
    """
    expected = set(range(32))
    if set(bands) != expected:
        raise MeasureError(f"ring table lacks bands {sorted(expected - set(bands))}")
    for band, row in bands.items():
        needed = {"low", "mid", "high"} if band in (0, 31) else {"low", "high"}
        if not needed <= set(row) <= {"low", "mid", "high"} or not all(np.isfinite(list(row.values()))):
            raise MeasureError(f"band {band} needs finite frequencies at {', '.join(sorted(needed))}")

    # Overlap of each band's span with the next one up, over the lower band's span
    overlaps = []
    for band in range(31):
        lower, upper = bands[band].values(), bands[band + 1].values()
        span = max(lower) - min(lower)
        if span <= 0:
            raise MeasureError(f"band {band} does not tune")
        overlaps.append(100.0 * (max(lower) - min(upper)) / span)
    return {
        "f_low_ghz": min(bands[0].values()) / 1e9,
        "f_high_ghz": max(bands[31].values()) / 1e9,
        "f_low_mid_ghz": bands[0]["mid"] / 1e9,
        "f_high_mid_ghz": bands[31]["mid"] / 1e9,
        "overlap_min_pct": min(overlaps),
    }
