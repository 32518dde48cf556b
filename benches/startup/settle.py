"""Start-up settling figures"""

import numpy as np


class SettleError(ValueError):
    pass


def _checked(t, y, name):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise SettleError(f"{name}: time and values must be equal one-dimensional arrays of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise SettleError(f"{name}: values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise SettleError(f"{name}: time does not rise")
    return t, y


def value_at(t, y, when, name="trace"):
    """Linear interpolation of y at time when, which must lie inside the trace."""
    t, y = _checked(t, y, name)
    if not t[0] <= when <= t[-1]:
        raise SettleError(f"{name}: {when:g} s lies outside {t[0]:g} to {t[-1]:g} s")
    return float(np.interp(when, t, y))


def settled_value(t, y, window, name="trace"):
    """Time average of y over the last window seconds of the trace."""
    t, y = _checked(t, y, name)
    if not 0 < window < t[-1] - t[0]:
        raise SettleError(f"{name}: window {window:g} s does not fit the trace")
    start = t[-1] - window
    inside = t > start
    times = np.concatenate([[start], t[inside]])
    values = np.concatenate([[np.interp(start, t, y)], y[inside]])
    return float(np.trapezoid(values, times) / window)


def settle_errors(traces, check, window):
    """For each name: (value at check, settled value, distance between them in % of the settled value).

    traces maps a name to (t, current). A settled value of zero gives an infinite distance.
    """
    if not traces:
        raise SettleError("no traces")
    found = {}
    for name, (t, y) in traces.items():
        now = value_at(t, y, check, name)
        final = settled_value(t, y, window, name)
        distance = abs(now - final) / abs(final) * 100 if final != 0 else float("inf")
        found[name] = (now, final, distance)
    return found


def design_shares(settled, design):
    """Settled value over design value in % for every name of design, with the sign kept."""
    missing = sorted(set(design) - set(settled))
    if missing:
        raise SettleError(f"no settled value for {', '.join(missing)}")
    shares = {}
    for name, target in design.items():
        if not target > 0:
            raise SettleError(f"{name}: design value {target!r} is not positive")
        shares[name] = settled[name] / target * 100
    return shares


def worst(values, pick):
    """(name, value) chosen by pick (max or min) among finite or infinite numbers; NaN refuses."""
    if not values:
        raise SettleError("no values to compare")
    for name, value in values.items():
        if value is None or np.isnan(value):
            raise SettleError(f"{name}: no number")
    name = pick(values, key=values.get)
    return name, values[name]
