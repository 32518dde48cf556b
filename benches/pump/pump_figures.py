"""Pump transient figures"""

import numpy as np

from errclk.measure import MeasureError


def _window(t, values, start, stop):
    """Samples of values within start to stop, with both ends interpolated in."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.shape != values.shape or t.size < 2:
        raise MeasureError("time and value arrays differ in length or hold under two points")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold NaN or infinity")
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run, {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times, np.interp(times, t, values)


def wake_time(t, current, start, stop, target, tolerance=0.05):
    """Time from start after which current stays within tolerance of target up to stop."""
    if target == 0:
        raise MeasureError("the target current is zero")
    times, values = _window(t, current, start, stop)
    outside = np.abs(values - target) > tolerance * abs(target)
    if outside[-1]:
        raise MeasureError(f"the current ends {values[-1] / target:.3f} of its target, outside the band")
    if not outside.any():
        return 0.0

    # Interpolate the last entry into the band
    last = int(np.nonzero(outside)[0][-1])
    edge = target + np.sign(values[last] - target) * tolerance * abs(target)
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def charge_per_cycle(t, current, start, period, cycles):
    """Mean charge a cycle over whole cycles from start, in coulombs."""
    if cycles < 1 or period <= 0:
        raise MeasureError("needs at least one cycle of positive period")
    times, values = _window(t, current, start, start + cycles * period)
    return float(np.trapezoid(values, times) / cycles)


def static_offset(charges, currents):
    """Signed worst of charge over current: the phase offset a pump's own charge asks of the loop."""
    charges = np.asarray(charges, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if charges.shape != currents.shape or charges.size == 0:
        raise MeasureError("needs one current for each charge")
    if not np.all(np.isfinite(charges)) or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError("charges must be finite and currents positive")
    offsets = charges / currents
    return float(offsets[np.argmax(np.abs(offsets))])
