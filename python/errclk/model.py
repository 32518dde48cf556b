"""Sampled loop model"""

import bisect
import copy
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

F_REF = 125e6
BANDS = 32
M_VALUES = (4, 5, 6, 7, 8)
V_WINDOW = (0.9, 2.4)
V_ORIGIN = 1.65
FALLING_EDGE_CONTROLS = ("pfd_rst", "pump_en", "int_iso")

# Substeps: short while a pump is on, longer while the loop filter only relaxes
STEP_PULSE_S = 0.25e-9
STEP_IDLE_S = 1.0e-9

# Folded terms of the sampled open loop on either side of the baseband
ALIASES = 2000


class ModelError(ValueError):
    pass


def _array(values, name, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} must be a finite one-dimensional list")
    if length is not None and len(array) != length:
        raise ModelError(f"{name} has {len(array)} values, expected {length}")
    return array


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{name} must be positive, got {value!r}")
    return float(value)


# Pump curves

@dataclass
class Curve:
    v: np.ndarray
    up: np.ndarray
    dn: np.ndarray
    idle: np.ndarray

    def __post_init__(self):
        self.v = _array(self.v, "curve v")
        if len(self.v) < 3 or np.any(np.diff(self.v) <= 0):
            raise ModelError("curve v must hold three or more strictly rising voltages")
        for name in ("up", "dn", "idle"):
            setattr(self, name, _array(getattr(self, name), f"curve {name}", len(self.v)))

        # Catch a swapped sign, since up and dn are magnitudes
        for name in ("up", "dn"):
            if np.median(getattr(self, name)) <= 0:
                raise ModelError(f"curve {name} is not a magnitude (median {np.median(getattr(self, name)):.3g} A)")

    def sink(self, v):
        return float(np.interp(v, self.v, self.up))

    def source(self, v):
        return float(np.interp(v, self.v, self.dn))

    def leak(self, v):
        return float(np.interp(v, self.v, self.idle))

    def into_output(self, v, up_on, dn_on):
        """Current into the output node in A for the given switch states."""
        if up_on and dn_on:
            return self.source(v) - self.sink(v)
        if up_on:
            return -self.sink(v)
        if dn_on:
            return self.source(v)
        return self.leak(v)

    def mean(self, v):
        return (self.sink(v) + self.source(v)) / 2

    def minimum(self, window=V_WINDOW):
        """Voltage and value of the smallest mean of up and dn inside the window."""
        inside = (self.v >= window[0] - 1e-9) & (self.v <= window[1] + 1e-9)
        if inside.sum() < 3:
            raise ModelError("curve has fewer than three points inside the window")
        mean = (self.up[inside] + self.dn[inside]) / 2
        lowest = int(np.argmin(mean))
        return float(self.v[inside][lowest]), float(mean[lowest])

    def constant(self, current):
        """The same pump with up and dn held at one current, for the constant-pump comparison."""
        return Curve(self.v, np.full_like(self.v, current), np.full_like(self.v, current), self.idle)

    def to_dict(self):
        return {name: [float(x) for x in getattr(self, name)] for name in ("v", "up", "dn", "idle")}

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict) or set(data) != {"v", "up", "dn", "idle"}:
            raise ModelError("a curve needs exactly v, up, dn and idle")
        return cls(data["v"], data["up"], data["dn"], data["idle"])


# Oscillator table

# A control voltage this close to the table's vmid counts as at vmid. Knots on one axis must lie
# this far apart, because runs in different decks differ by about 0.01 % and closer knots would
# turn that into a gain.
VMID_TOLERANCE = 5e-3
KNOT_SPACING = 10e-3
END_TOLERANCE = 1e-6

# The margin rows take their gains from a pair whose centre lies this close to the lock point
PAIR_REACH = 25e-3

DIVIDES = (16, 20, 24, 28, 32)

# Band search window in reference cycles (rtl/band_search.sv); the count is fb2 edges, N f_ref / 2
# a second, so a band at exactly N f_ref counts half the window.
SEARCH_WINDOW = 256
SEARCH_HALF = SEARCH_WINDOW // 2


class _Axis:
    """Frequency change along one control voltage from its value at vmid: a cubic through the
    measured knots, held at the end knots beyond them.

    Each knot's slope is that of the parabola through it and its neighbours, which a pair of runs
    can replace at vmid, and is kept between zero and three times the smaller secant beside it,
    so the cubic falls monotonically wherever the runs do."""

    def __init__(self, x, f, centre, slope=None):
        order = np.argsort(x)
        self.x = [float(value) for value in np.asarray(x, dtype=float)[order]]
        values = np.asarray(f, dtype=float)[order]
        base = float(values[self.x.index(centre)])
        self.y = [float(value - base) for value in values]
        x, y = self.x, self.y
        widths = [x[k + 1] - x[k] for k in range(len(x) - 1)]
        secants = [(y[k + 1] - y[k]) / widths[k] for k in range(len(widths))]
        if len(x) == 2:
            slopes = [secants[0], secants[0]]
        else:
            slopes = [((2 * widths[0] + widths[1]) * secants[0] - widths[0] * secants[1]) / (widths[0] + widths[1])]
            slopes += [(widths[k] * secants[k - 1] + widths[k - 1] * secants[k]) / (widths[k - 1] + widths[k])
                       for k in range(1, len(widths))]
            slopes.append(((2 * widths[-1] + widths[-2]) * secants[-1] - widths[-1] * secants[-2])
                          / (widths[-1] + widths[-2]))
        index = x.index(centre)
        if slope is not None and 0 < index < len(x) - 1:
            slopes[index] = slope

        # Keep every slope falling, and under three times the smaller secant beside it
        self.d = []
        for k, value in enumerate(slopes):
            beside = [abs(secants[j]) for j in (k - 1, k) if 0 <= j < len(secants)]
            self.d.append(-min(max(-value, 0.0), 3 * min(beside)))
        self.low, self.high = x[0], x[-1]

    def covers(self, v):
        return self.low - END_TOLERANCE <= v <= self.high + END_TOLERANCE

    def at(self, v):
        """(change from vmid in Hz, slope in Hz/V, whether v lies outside the knots)."""
        x, y, d = self.x, self.y, self.d
        if v <= x[0]:
            return y[0], 0.0, v < x[0] - END_TOLERANCE
        if v >= x[-1]:
            return y[-1], 0.0, v > x[-1] + END_TOLERANCE
        k = bisect.bisect_right(x, v) - 1
        h = x[k + 1] - x[k]
        t = (v - x[k]) / h
        t2, t3 = t * t, t * t * t
        value = ((2 * t3 - 3 * t2 + 1) * y[k] + (t3 - 2 * t2 + t) * h * d[k] + (-2 * t3 + 3 * t2) * y[k + 1]
                 + (t3 - t2) * h * d[k + 1])
        slope = ((6 * t2 - 6 * t) * (y[k] - y[k + 1]) / h + (3 * t2 - 4 * t + 1) * d[k]
                 + (3 * t2 - 2 * t) * d[k + 1])
        return value, slope, False


class _Borrowed:
    """Another band's axis, for a band that was run at vmid alone: inside only at vmid."""

    def __init__(self, axis, centre):
        self.axis = axis
        self.centre = centre

    def at(self, v):
        value, slope, _ = self.axis.at(v)
        return value, slope, abs(v - self.centre) > VMID_TOLERANCE


@dataclass
class RingPair:
    """Runs either side of a lock point: v_i moved with v_p at vmid, then v_p moved with v_i held."""
    n: int
    band: int
    vi: float
    vp: float
    vi_low: float
    vi_high: float
    f_vi_low: float
    f_vi_high: float
    vp_low: float
    vp_high: float
    f_vp_low: float
    f_vp_high: float

    def __post_init__(self):
        if self.n not in DIVIDES:
            raise ModelError(f"a ring pair needs N of 16 to 32 in steps of 4, not {self.n!r}")
        if isinstance(self.band, bool) or not isinstance(self.band, int) or not 0 <= self.band < BANDS:
            raise ModelError(f"a ring pair's band must be an integer 0 to {BANDS - 1}, got {self.band!r}")
        for name in ("vi", "vp", "vi_low", "vi_high", "vp_low", "vp_high"):
            setattr(self, name, _number(getattr(self, name), f"ring pair {name}", positive=True))
        for name in ("f_vi_low", "f_vi_high", "f_vp_low", "f_vp_high"):
            setattr(self, name, _number(getattr(self, name), f"ring pair {name}", positive=True))
        if not self.vi_low < self.vi < self.vi_high or not self.vp_low < self.vp < self.vp_high:
            raise ModelError(f"the ring pair of band {self.band} at N = {self.n} does not straddle its centre")
        if self.k_i >= 0 or self.k_p >= 0:
            raise ModelError(f"the ring pair of band {self.band} at N = {self.n} gives a gain of the wrong sign "
                             f"(K_I {self.k_i / 1e6:.1f}, K_P {self.k_p / 1e6:.1f} MHz/V)")

    @property
    def k_i(self):
        return (self.f_vi_high - self.f_vi_low) / (self.vi_high - self.vi_low)

    @property
    def k_p(self):
        return (self.f_vp_high - self.f_vp_low) / (self.vp_high - self.vp_low)

    def to_dict(self):
        return {name: getattr(self, name) for name in self.__dataclass_fields__}


class _Band:
    __slots__ = ("centre", "vi", "vp", "run")

    def __init__(self, centre, vi, vp, run):
        self.centre, self.vi, self.vp, self.run = centre, vi, vp, run


class RingTable:
    """Measured ring frequencies at one corner, and the gains that the margin rows take.

    runs holds (band, vi, vp, frequency in Hz), with vi or vp None for a run that took it at vmid
    through the loop filter's gates, which measured vmid_vi and vmid_vp. A band's frequency is its
    vmid run plus a change along v_i (runs with v_p at vmid) and a change along v_p (runs with v_i at
    vmid), each a monotone cubic through its runs. A band that was not run, or a voltage beyond the
    band's runs, holds the nearest measured value and counts in outside; evaluate with strict
    set refuses such a point.
    """

    def __init__(self, vmid_vi, vmid_vp, runs, pairs=(), margin_divides=()):
        self.vmid_vi = _number(vmid_vi, "ring table vmid_vi", positive=True)
        self.vmid_vp = _number(vmid_vp, "ring table vmid_vp", positive=True)
        self.runs = self._checked_runs(runs)
        self.pairs = [pair if isinstance(pair, RingPair) else RingPair(**pair) for pair in pairs]
        if not all(isinstance(pair, RingPair) for pair in self.pairs):
            raise ModelError("ring table pairs must be RingPair")
        self.margin_divides = tuple(sorted(set(margin_divides)))
        if any(n not in DIVIDES for n in self.margin_divides):
            raise ModelError(f"margin divides must be among {DIVIDES}, got {self.margin_divides}")
        self.outside = {"band": 0, "vi": 0, "vp": 0}
        self.first_outside = None
        self._bands = self._laws()

    @staticmethod
    def _checked_runs(runs):
        checked, seen = [], set()
        if isinstance(runs, (str, bytes, dict)) or not hasattr(runs, "__iter__"):
            raise ModelError("ring table runs must be a list of (band, vi, vp, frequency)")
        for run in runs:
            if isinstance(run, (str, bytes, dict)) or not hasattr(run, "__len__") or len(run) != 4:
                raise ModelError(f"a ring run must be (band, vi, vp, frequency), got {run!r}")
            band, vi, vp, frequency = run
            if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
                raise ModelError(f"a ring run's band must be an integer 0 to {BANDS - 1}, got {band!r}")
            vi = None if vi is None else _number(vi, "ring run vi", positive=True)
            vp = None if vp is None else _number(vp, "ring run vp", positive=True)
            frequency = _number(frequency, "ring run frequency", positive=True)
            if vi is not None and vp is not None:
                raise ModelError(f"band {band} was run off vmid in both v_i and v_p, which no axis holds")
            key = (int(band), vi, vp)
            if key in seen:
                raise ModelError(f"band {band} at v_i {vi}, v_p {vp} is in the ring table twice")
            seen.add(key)
            checked.append((int(band), vi, vp, frequency))
        if not checked:
            raise ModelError("the ring table holds no runs")
        return checked

    def _laws(self):
        centres, vi_runs, vp_runs = {}, {}, {}
        for band, vi, vp, frequency in self.runs:
            if vi is None and vp is None:
                centres[band] = frequency
            elif vp is None:
                vi_runs.setdefault(band, []).append((vi, frequency))
            else:
                vp_runs.setdefault(band, []).append((vp, frequency))
        for band in set(vi_runs) | set(vp_runs):
            if band not in centres:
                raise ModelError(f"band {band} was run off vmid but never at vmid")

        def axis(band, runs, centre, name, slope=None):
            knots = [(centre, centres[band])]
            for v, frequency in sorted(runs):
                if all(abs(v - x) >= KNOT_SPACING for x, _ in knots):
                    knots.append((v, frequency))
            knots.sort()
            for (x0, f0), (x1, f1) in zip(knots, knots[1:]):
                if f1 >= f0:
                    raise ModelError(f"band {band} rises with {name} from {x0:.3f} to {x1:.3f} V "
                                     f"({f0 / 1e9:.4f} to {f1 / 1e9:.4f} GHz)")
            return _Axis([x for x, _ in knots], [f for _, f in knots], centre, slope)

        own_vi = {band: axis(band, runs, self.vmid_vi, "v_i") for band, runs in vi_runs.items()}
        own_vp = {}
        for band, runs in vp_runs.items():
            slopes = [pair.k_p for pair in self.pairs if pair.band == band]
            own_vp[band] = axis(band, runs, self.vmid_vp, "v_p", float(np.mean(slopes)) if slopes else None)
        if not own_vi or not own_vp:
            raise ModelError("the ring table needs a band run along v_i and one run along v_p")
        for pair in self.pairs:
            if pair.band not in own_vi:
                raise ModelError(f"the ring pair of band {pair.band} has no v_i runs of its band to lie on")

        # Bands without runs borrow from the nearest band that has them, the lower one on a tie
        def nearest(band, found):
            return min(found, key=lambda other: (abs(other - band), other))

        laws = []
        for band in range(BANDS):
            vi = own_vi.get(band) or _Borrowed(own_vi[nearest(band, own_vi)], self.vmid_vi)
            vp = own_vp.get(band) or _Borrowed(own_vp[nearest(band, own_vp)], self.vmid_vp)
            centre = centres[band] if band in centres else centres[nearest(band, centres)]
            laws.append(_Band(centre, vi, vp, band in centres))
        return laws

    # Lookups

    def evaluate(self, band, vi, vp, strict=False):
        """(frequency in Hz, K_I, K_P in Hz/V) of a band; a point outside the table is held and
        counted, or refused when strict."""
        if isinstance(band, bool) or not 0 <= band < BANDS or band != int(band):
            raise ModelError(f"band must be an integer 0 to {BANDS - 1}, got {band!r}")
        law = self._bands[int(band)]
        change_i, k_i, out_i = law.vi.at(vi)
        change_p, k_p, out_p = law.vp.at(vp)
        if out_i or out_p or not law.run:
            self._outside(band, vi, vp, not law.run, out_i, out_p, strict)
        return law.centre + change_i + change_p, k_i, k_p

    def _outside(self, band, vi, vp, band_out, vi_out, vp_out, strict):
        reasons = [name for name, out in (("band", band_out), ("vi", vi_out), ("vp", vp_out)) if out]
        text = (f"band {int(band)} at v_i {vi:.4f} V, v_p {vp:.4f} V lies outside the ring table "
                f"({', '.join(reasons)})")
        if strict:
            raise ModelError(text)
        for reason in reasons:
            self.outside[reason] += 1
        if self.first_outside is None:
            self.first_outside = text

    def outside_count(self):
        return sum(self.outside.values())

    def frequency(self, band, vi, vp):
        if np.ndim(band) or np.ndim(vi) or np.ndim(vp):
            return np.vectorize(lambda b, x, y: self.evaluate(b, x, y)[0])(band, vi, vp)
        return self.evaluate(band, vi, vp)[0]

    def gains(self, band, vi, vp):
        """(K_I, K_P) in Hz/V, zero where a voltage is held beyond the band's runs."""
        return self.evaluate(band, vi, vp)[1:]

    def covers(self, band, vi, vp):
        """Whether a point lies inside the table."""
        law = self._bands[band]
        inside = [law.run]
        for axis, v, centre in ((law.vi, vi, self.vmid_vi), (law.vp, vp, self.vmid_vp)):
            inside.append(axis.covers(v) if isinstance(axis, _Axis) else abs(v - centre) <= VMID_TOLERANCE)
        return all(inside)

    def bands_run(self):
        return sorted({band for band, vi, vp, _ in self.runs if vi is None and vp is None})

    def span(self, band, control):
        """(low, high) volts of a band's own runs along vi or vp, or None when it has none."""
        axis = getattr(self._bands[band], control)
        return (axis.low, axis.high) if isinstance(axis, _Axis) else None

    def pair(self, n, band):
        found = [pair for pair in self.pairs if pair.n == n and pair.band == band]
        return found[-1] if found else None

    def count(self, band, n, f_ref=F_REF):
        """Expected band search count of a band at vmid."""
        return SEARCH_HALF * self.frequency(band, self.vmid_vi, self.vmid_vp) / (n * f_ref)

    def search(self, n, f_ref=F_REF):
        """The band that the controller's search and centring leave at N, with v_i and v_p at vmid.
        Only the bands that the search visits are read."""
        (band,) = band_search(lambda code: self.count(code, n, f_ref)).chosen
        return band

    # Storage

    def to_dict(self):
        return {"vmid_vi": self.vmid_vi, "vmid_vp": self.vmid_vp,
                "runs": [[band, vi, vp, frequency] for band, vi, vp, frequency in self.runs],
                "pairs": [pair.to_dict() for pair in self.pairs], "margin_divides": list(self.margin_divides)}

    @classmethod
    def from_dict(cls, data):
        fields = {"vmid_vi", "vmid_vp", "runs", "pairs", "margin_divides"}
        if not isinstance(data, dict) or set(data) != fields:
            raise ModelError(f"a ring table needs exactly {sorted(fields)}")
        if not isinstance(data["pairs"], list) or not all(isinstance(pair, dict) for pair in data["pairs"]):
            raise ModelError("ring table pairs must be a list of objects")
        try:
            pairs = [RingPair(**pair) for pair in data["pairs"]]
        except TypeError as error:
            raise ModelError(f"a ring pair is garbled: {error}") from None
        if not isinstance(data["margin_divides"], list):
            raise ModelError("ring table margin_divides must be a list")
        return cls(data["vmid_vi"], data["vmid_vp"], data["runs"], pairs, data["margin_divides"])

    @classmethod
    def sample(cls, function, vmid=V_ORIGIN, bands=range(BANDS), vi_levels=V_WINDOW, vp_levels=V_WINDOW):
        """A table of function(band, vi, vp) in Hz at vmid and at the levels given, for every band."""
        runs = []
        for band in bands:
            runs.append((band, None, None, function(band, vmid, vmid)))
            runs += [(band, vi, None, function(band, vi, vmid)) for vi in vi_levels if abs(vi - vmid) > KNOT_SPACING]
            runs += [(band, None, vp, function(band, vmid, vp)) for vp in vp_levels if abs(vp - vmid) > KNOT_SPACING]
        return cls(vmid, vmid, runs)


@dataclass
class Search:
    visited: set = field(default_factory=set)
    found: set = field(default_factory=set)
    chosen: set = field(default_factory=set)
    unknown: set = field(default_factory=set)


def band_search(count, slack=0.0):
    """Bands that the controller's binary search visits, finds and leaves after centring.

    count(band) is the band's expected fb2 count over one window, or None while it is not known.
    A trial counts fast above half the window plus a half, as a rounded count would. With slack,
    a count within slack of a decision goes both ways, and a centring step within twice slack.
    """
    result = Search()
    fast_above = SEARCH_HALF + 0.5

    def ways(value, threshold, spread):
        return [way for way, possible in ((True, value + spread > threshold), (False, value - spread <= threshold))
                if possible]

    def walk(trial, bit, upper, lower):
        value = count(trial)
        if value is None:
            result.unknown.add(trial)
            return
        result.visited.add(trial)
        for fast in ways(value, fast_above, slack):
            kept = trial & ~(1 << bit) if fast else trial
            next_upper, next_lower = (value, lower) if fast else (upper, value)
            if bit > 0:
                walk(kept | 1 << (bit - 1), bit - 1, next_upper, next_lower)
            elif kept == 0:
                zero = count(0)
                if zero is None:
                    result.unknown.add(0)
                    continue
                result.visited.add(0)
                centre(0, zero, next_upper)
            else:
                centre(kept, next_lower, next_upper)

    def centre(found, lower, upper):
        result.found.add(found)
        if upper is None:
            result.chosen.add(BANDS - 1)
            return
        if found == 0:
            end = ways(lower, fast_above, slack)
            if True in end:
                result.chosen.add(0)
            if False not in end:
                return
        above, below = upper - SEARCH_HALF, SEARCH_HALF - lower
        for up in ways(below - above, 0.0, 2 * slack):
            result.chosen.add(found + 1 if up else found)

    walk(BANDS // 2, 4, None, None)
    return result


# Block figures at one corner

BLOCK_FIELDS = ("corner", "vdd", "vmid", "pump_st", "pump_prop", "c_i", "r_p", "c_p", "z_vmid", "ring",
                "divider_latency_s", "reset_pulse_s", "phase_good_lag_s", "phase_good_lead_s", "leakage_a",
                "wake_restart_s")


@dataclass
class Blocks:
    corner: str
    vdd: float
    vmid: float
    pump_st: dict
    pump_prop: dict
    c_i: float
    r_p: float
    c_p: float
    z_vmid: tuple
    ring: RingTable
    divider_latency_s: float
    reset_pulse_s: float
    leakage_a: float
    phase_good_lag_s: float = None
    phase_good_lead_s: float = None
    wake_restart_s: float = None

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError("corner must be a name")
        self.vdd = _number(self.vdd, "vdd", positive=True)
        self.vmid = _number(self.vmid, "vmid", positive=True)
        for name in ("c_i", "r_p", "c_p", "divider_latency_s", "reset_pulse_s"):
            setattr(self, name, _number(getattr(self, name), name, positive=True))

        # The phase-good window is measured only where lock detection runs against the model
        window = (self.phase_good_lag_s, self.phase_good_lead_s)
        if (window[0] is None) != (window[1] is None):
            raise ModelError("the phase-good window needs both its lag and its lead threshold")
        if window[0] is not None:
            for name in ("phase_good_lag_s", "phase_good_lead_s"):
                setattr(self, name, _number(getattr(self, name), name, positive=True))
        self.leakage_a = _number(self.leakage_a, "leakage_a")
        if self.wake_restart_s is not None:
            self.wake_restart_s = _number(self.wake_restart_s, "wake_restart_s")
        for name in ("pump_st", "pump_prop"):
            curves = getattr(self, name)
            if not isinstance(curves, dict) or sorted(curves) != list(M_VALUES):
                raise ModelError(f"{name} needs curves at M = 4 to 8")
            if not all(isinstance(curve, Curve) for curve in curves.values()):
                raise ModelError(f"{name} holds something other than curves")
        if not isinstance(self.ring, RingTable):
            raise ModelError("ring must be a RingTable")
        frequencies, impedance = self.z_vmid
        frequencies = _array(frequencies, "z_vmid frequencies")
        impedance = np.asarray(impedance, dtype=complex)
        if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0) or impedance.shape != frequencies.shape:
            raise ModelError("z_vmid needs rising frequencies and one impedance each")
        if not np.all(np.isfinite(impedance)):
            raise ModelError("z_vmid holds values that are not finite")
        self.z_vmid = (frequencies, impedance)

    def vmid_impedance(self, f):
        """vmid's impedance at f in Hz, interpolated on a log scale and held beyond the sweep."""
        frequencies, impedance = self.z_vmid
        x = np.log(np.clip(np.abs(f), frequencies[0], frequencies[-1]))
        grid = np.log(frequencies)
        result = np.interp(x, grid, impedance.real) + 1j * np.interp(x, grid, impedance.imag)
        return complex(result) if np.ndim(result) == 0 else result

    def to_json(self, path):
        frequencies, impedance = self.z_vmid
        data = {
            "corner": self.corner, "vdd": self.vdd, "vmid": self.vmid,
            "pump_st": {str(m): curve.to_dict() for m, curve in self.pump_st.items()},
            "pump_prop": {str(m): curve.to_dict() for m, curve in self.pump_prop.items()},
            "c_i": self.c_i, "r_p": self.r_p, "c_p": self.c_p,
            "z_vmid": {"f": [float(x) for x in frequencies],
                       "z": [[float(z.real), float(z.imag)] for z in impedance]},
            "ring": self.ring.to_dict(),
            "divider_latency_s": self.divider_latency_s, "reset_pulse_s": self.reset_pulse_s,
            "phase_good_lag_s": self.phase_good_lag_s, "phase_good_lead_s": self.phase_good_lead_s,
            "leakage_a": self.leakage_a, "wake_restart_s": self.wake_restart_s,
        }
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"cannot read blocks from {path}: {error}") from None
        if not isinstance(data, dict):
            raise ModelError(f"{path} does not hold an object")
        missing = [name for name in BLOCK_FIELDS if name not in data]
        extra = [name for name in data if name not in BLOCK_FIELDS]
        if missing or extra:
            raise ModelError(f"{path}: missing {missing}, unknown {extra}")
        try:
            curves = {name: {int(m): Curve.from_dict(curve) for m, curve in data[name].items()}
                      for name in ("pump_st", "pump_prop")}
            z = data["z_vmid"]
            impedance = [complex(*pair) for pair in z["z"]]
            arguments = {name: data[name] for name in BLOCK_FIELDS
                         if name not in ("pump_st", "pump_prop", "z_vmid", "ring")}
            return cls(**arguments, **curves, z_vmid=(z["f"], impedance), ring=RingTable.from_dict(data["ring"]))
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise ModelError(f"{path} is garbled: {error}") from None


# Controller outputs and one reference cycle

CONTROL_RANGES = {"band": 31, "msel": 4, "ring_en": 1, "pump_en": 1, "int_iso": 1, "vint_force": 1,
                  "prop_reset": 1, "div_rst_n": 1, "pfd_rst": 1}


@dataclass
class Controls:
    band: int = 0
    msel: int = 2
    ring_en: int = 0
    pump_en: int = 0
    int_iso: int = 1
    vint_force: int = 0
    prop_reset: int = 0
    div_rst_n: int = 0
    pfd_rst: int = 1

    def __post_init__(self):
        for name, top in CONTROL_RANGES.items():
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
                raise ModelError(f"control {name} must be an integer 0 to {top}, got {value!r}")
            setattr(self, name, int(value))

    @property
    def m(self):
        return self.msel + 4

    @property
    def n(self):
        return 4 * self.m


@dataclass
class Cycle:
    fb_edges: list
    fb2_edges: list
    fb2_levels: list
    phase_error_s: float
    phase_good: int
    vi: float
    vp: float
    f_vco: float


@dataclass
class State:
    time_s: float = 0.0
    vi: float = None
    vcp: float = 0.0
    ring_phase: float = 0.0
    ring_start_s: float = None
    count_phase: float = None
    pending_fb: list = field(default_factory=list)
    fb2_level: int = 0
    up_since: float = None
    dn_since: float = None
    reset_at: float = None
    controls: Controls = field(default_factory=Controls)


# Time-domain loop

def constant_pumps(blocks, constant_at=None):
    """pump_st held at its smallest mean current, or at its mean current at v_i = constant_at."""
    return {m: curve.constant(curve.minimum()[1] if constant_at is None else curve.mean(constant_at))
            for m, curve in blocks.pump_st.items()}


class Loop:
    def __init__(self, blocks, f_ref=F_REF, self_tracking=True, constant_at=None, strict=False):
        if not isinstance(blocks, Blocks):
            raise ModelError("Loop needs Blocks")
        self.blocks = blocks

        # A loop behind a reported figure refuses any ring point outside the table
        self.strict = strict
        self.f_ref = _number(f_ref, "f_ref", positive=True)
        self.period = 1 / self.f_ref
        self.self_tracking = self_tracking
        self.pump_st = dict(blocks.pump_st) if self_tracking else constant_pumps(blocks, constant_at)
        self.vmid_resistance = blocks.vmid_impedance(1e6).real

        # Keep each substep shorter than the divider latency, so that an fb edge never falls
        # inside the substep whose ring edge started it.
        self.step_idle = min(STEP_IDLE_S, 0.9 * blocks.divider_latency_s)
        self.step_pulse = min(STEP_PULSE_S, self.step_idle)
        self._state = State(vi=blocks.vmid)

    @property
    def state(self):
        return copy.deepcopy(self._state)

    @state.setter
    def state(self, value):
        if not isinstance(value, State) or value.vi is None or not isinstance(value.controls, Controls):
            raise ModelError("state must be a State with v_i and controls set")
        self._state = copy.deepcopy(value)

    def vp(self):
        return self.blocks.vmid + self._state.vcp

    def frequency(self):
        state = self._state
        if state.ring_start_s is None or state.ring_start_s > state.time_s:
            return 0.0
        return self.blocks.ring.evaluate(state.controls.band, state.vi, self.vp(), self.strict)[0]

    def place_next_fb(self, error_s):
        """Move the divider so that the next fb edge falls error_s after the next reference edge.

        The ring is taken to hold its present frequency until then, as in an open-loop wake run,
        and the PFD starts that cycle with both outputs low.
        """
        state = self._state
        if state.count_phase is None:
            raise ModelError("the dividers are in reset")
        frequency = self.frequency()
        if frequency <= 0:
            raise ModelError("the ring is stopped")
        n = state.controls.n
        now = state.time_s
        ahead = error_s - self.blocks.divider_latency_s
        state.pending_fb = []
        state.up_since = state.dn_since = state.reset_at = None
        if ahead >= 0:
            state.count_phase = n - frequency * ahead
        else:
            state.count_phase = -frequency * ahead
            if error_s >= 0:
                state.pending_fb = [now + error_s]
            elif not state.controls.pfd_rst:
                state.dn_since = now + error_s
        if not 0 <= state.count_phase <= n:
            raise ModelError(f"an error of {error_s:.3g} s needs more than one divider cycle")

    def step(self, controls):
        if not isinstance(controls, Controls):
            raise ModelError("step needs Controls")
        state = self._state
        start = state.time_s
        end = start + self.period
        middle = start + self.period / 2
        fb_edges, fb2_edges, fb2_levels, pairs = [], [], [], []

        # Apply the rising-edge controls, then take the reference edge
        early = Controls(**{name: getattr(state.controls if name in FALLING_EDGE_CONTROLS else controls, name)
                            for name in CONTROL_RANGES})
        if self._apply(early, start):
            fb2_levels.append((0.0, 0))
        held = bool(state.controls.pfd_rst)
        self._reference_edge(start)

        # Walk the cycle from event to event
        t = start
        late = False
        while t < end:
            if not late and t >= middle:
                if self._apply(controls, middle):
                    fb2_levels.append((middle - start, 0))
                late = True
            events = [end, t + (self.step_pulse if self._pumping() else self.step_idle)]
            events += [time for time in state.pending_fb if time > t]
            if not late:
                events.append(middle)
            if state.reset_at is not None and state.reset_at > t:
                events.append(state.reset_at)
            if state.ring_start_s is not None and state.ring_start_s > t:
                events.append(state.ring_start_s)
            until = min(events)
            self._advance(t, until)
            t = until

            # Deliver fb edges, then a reset that falls due
            for time in sorted(time for time in state.pending_fb if time <= t):
                state.pending_fb.remove(time)
                fb_edges.append(time - start)
                state.fb2_level ^= 1
                fb2_levels.append((time - start, state.fb2_level))
                if state.fb2_level:
                    fb2_edges.append(time - start)
                self._feedback_edge(time)
            if state.reset_at is not None and state.reset_at <= t:
                pairs.append(state.dn_since - state.up_since)
                state.up_since = state.dn_since = state.reset_at = None
        state.time_s = end

        # Report the pair that the PFD compared in this cycle, good inside the PFD's window. The
        # PFD's reset clears its lag and lead flops, so a reference edge that meets it in reset
        # leaves phase_good set.
        phase_error, phase_good = None, int(held)
        if pairs:
            phase_error = pairs[-1]
            if self.blocks.phase_good_lag_s is None:
                phase_good = None
            else:
                phase_good = int(-self.blocks.phase_good_lead_s < phase_error < self.blocks.phase_good_lag_s)
        return Cycle(fb_edges=fb_edges, fb2_edges=fb2_edges, fb2_levels=fb2_levels, phase_error_s=phase_error,
                     phase_good=phase_good, vi=state.vi, vp=self.vp(), f_vco=self.frequency())

    def _pumping(self):
        return self._state.up_since is not None or self._state.dn_since is not None

    def _apply(self, controls, time):
        """Take new controls at time; return True when this resets a high fb2."""
        state = self._state
        previous = state.controls
        state.controls = controls
        dropped = False
        if controls.ring_en and not previous.ring_en:
            state.ring_start_s = time + (self.blocks.wake_restart_s or 0.0)
        if not controls.ring_en:
            state.ring_start_s = None
        if not controls.div_rst_n:
            dropped = bool(state.fb2_level)
            state.fb2_level = 0
            state.count_phase = None
            state.pending_fb = []
        elif state.count_phase is None:
            # The first fb edge follows the N-th ring edge after the release
            state.count_phase = state.ring_phase % 1.0
        if controls.pfd_rst:
            state.up_since = state.dn_since = state.reset_at = None
        if controls.vint_force:
            state.vi = self.blocks.vmid
        if controls.prop_reset:
            state.vcp = 0.0
        return dropped

    def _reference_edge(self, time):
        state = self._state
        if state.controls.pfd_rst or state.reset_at is not None:
            return
        if state.up_since is None:
            state.up_since = time
        if state.dn_since is not None:
            state.reset_at = max(state.up_since, state.dn_since) + self.blocks.reset_pulse_s

    def _feedback_edge(self, time):
        state = self._state
        if state.controls.pfd_rst or state.reset_at is not None:
            return
        if state.dn_since is None:
            state.dn_since = time
        if state.up_since is not None:
            state.reset_at = max(state.up_since, state.dn_since) + self.blocks.reset_pulse_s

    def _currents(self, vi, vp):
        """Currents into C_I and into the proportional network, in A."""
        state = self._state
        controls = state.controls
        up_on = state.up_since is not None
        dn_on = state.dn_since is not None
        m = controls.m
        if controls.int_iso or not controls.pump_en:
            integral = -self.blocks.leakage_a
        else:
            integral = self.pump_st[m].into_output(vi, up_on, dn_on)
        proportional = 0.0
        if controls.pump_en and not controls.prop_reset:
            proportional = self.blocks.pump_prop[m].into_output(vp, up_on, dn_on)
        return integral, proportional

    def _advance(self, t, until):
        state = self._state
        blocks = self.blocks
        controls = state.controls
        h = until - t
        if h <= 0:
            return

        # Charge C_I and the proportional network with the currents at the start
        integral, proportional = self._currents(state.vi, blocks.vmid + state.vcp)
        vi_start = state.vi
        vi_end = blocks.vmid if controls.vint_force else vi_start + integral * h / blocks.c_i
        tau = blocks.r_p * blocks.c_p
        target = proportional * blocks.r_p
        vcp_start = state.vcp
        lift = self.vmid_resistance * proportional

        def vcp_at(s):
            return 0.0 if controls.prop_reset else target + (vcp_start - target) * math.exp(-s / tau)

        # Advance the ring phase while it runs
        if state.ring_start_s is not None and state.ring_start_s < until:
            offset = max(0.0, state.ring_start_s - t)
            middle = (offset + h) / 2
            rate = (vi_end - vi_start) / h
            settle = 0.0 if controls.prop_reset else vcp_start - target

            # Expand the ring about the middle of the span and integrate v_i and v_p exactly in it
            vi_middle = vi_start + rate * middle
            vcp_middle = vcp_at(middle)
            vp_middle = blocks.vmid + vcp_middle + lift
            f_middle, k_i, k_p = blocks.ring.evaluate(controls.band, vi_middle, vp_middle, self.strict)
            drift = (0.0 if controls.prop_reset else target) - vcp_middle

            def antiderivative(s):
                decay = settle * tau * (1 - math.exp(-s / tau)) if settle else 0.0
                return f_middle * s + k_i * rate * (s * s / 2 - middle * s) + k_p * (drift * s + decay)

            def frequency_at(s):
                return f_middle + k_i * rate * (s - middle) + k_p * (vcp_at(s) - vcp_middle)

            base = antiderivative(offset)
            total = antiderivative(h) - base
            n = controls.n
            if state.count_phase is not None:
                if state.count_phase + total >= n:
                    need = n - state.count_phase
                    s = offset + (h - offset) * need / total
                    for _ in range(6):
                        s = min(max(s - (antiderivative(s) - base - need) / frequency_at(s), offset), h)
                    state.pending_fb.append(t + s + blocks.divider_latency_s)
                    state.count_phase += total - n
                else:
                    state.count_phase += total
            state.ring_phase = (state.ring_phase + total) % 1.0

        # Move the loop filter to the end of the substep
        state.vi = vi_end
        state.vcp = vcp_at(h)


# Linearised loop

@dataclass
class LoopPoint:
    n: int
    band: int
    vi: float
    vp: float
    i_i: float
    i_p: float
    k_i: float
    k_p: float
    r_p: float
    c_p: float
    c_i: float
    z_vmid: object
    latency_s: float
    g_i: float = 0.0
    g_p: float = 0.0
    static_error_s: float = 0.0
    f_ref: float = F_REF
    gain_source: str = "table"

    def _vmid(self, f):
        f = np.abs(np.asarray(f, dtype=float))
        if callable(self.z_vmid):
            return self.z_vmid(f)
        return np.full(f.shape, complex(self.z_vmid))

    def z_integral(self, f):
        return 1 / (2j * np.pi * np.asarray(f, dtype=float) * self.c_i + self.g_i)

    def z_proportional(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        network = self.r_p / (1 + s * self.r_p * self.c_p) + self._vmid(f)
        return 1 / (1 / network + self.g_p)

    def continuous(self, f):
        """Open loop without sampling: mean pump current per second of error, through filter and ring."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        gain = -self.i_i * self.k_i * self.z_integral(f) - self.i_p * self.k_p * self.z_proportional(f)
        return gain / (self.n * s) * np.exp(-s * self.latency_s)

    def open_loop(self, f, sampled=True):
        """Open-loop gain at f in Hz.

        The pumps deliver one charge packet a reference cycle, so the sampled loop is the sum of
        the continuous loop over every image of f about the reference harmonics.
        """
        f = np.asarray(f, dtype=float)
        if not sampled:
            result = self.continuous(f)
        else:
            if np.any((f <= 0) | (f >= self.f_ref / 2)):
                raise ModelError("the sampled open loop is defined between 0 and f_ref/2")
            images = np.arange(-ALIASES, ALIASES + 1) * self.f_ref
            result = self.continuous(f[..., None] + images).sum(axis=-1)
        return complex(result) if result.ndim == 0 else result

    def closed_loop(self, f, sampled=True):
        loop = self.open_loop(f, sampled)
        return loop / (1 + loop)

    def crossover_hz(self, sampled=True):
        low, high = 1e3, self.f_ref / 2 * 0.999
        if abs(self.open_loop(low, sampled)) < 1 or abs(self.open_loop(high, sampled)) > 1:
            raise ModelError("the open-loop gain does not cross unity between 1 kHz and f_ref/2")
        for _ in range(60):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle, sampled)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def phase_margin_deg(self, sampled=True):
        angle = math.degrees(np.angle(self.open_loop(self.crossover_hz(sampled), sampled)))
        return 180 + (angle - 360 if angle > 0 else angle)

    def bandwidth_hz(self, sampled=True):
        """Closed-loop -3 dB frequency, the first fall below 1/sqrt(2) going up from 1 kHz."""
        grid = np.logspace(3, math.log10(self.f_ref / 2 * 0.999), 400)
        below = np.nonzero(np.abs(self.closed_loop(grid, sampled)) < 1 / math.sqrt(2))[0]
        if len(below) == 0 or below[0] == 0:
            raise ModelError("the closed loop does not fall through -3 dB between 1 kHz and f_ref/2")
        low, high = grid[below[0] - 1], grid[below[0]]
        for _ in range(50):
            middle = math.sqrt(low * high)
            if abs(self.closed_loop(middle, sampled)) >= 1 / math.sqrt(2):
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def zero_hz(self):
        resistance = self.r_p + float(self._vmid(1e3).real)
        return self.i_i * self.k_i / (2 * math.pi * self.c_i * self.i_p * self.k_p * resistance)

    # Transfer functions to the output phase in rad, for f below f_ref/2

    def from_reference(self, f):
        return self.n * self.closed_loop(f)

    def from_vco(self, f):
        return 1 / (1 + self.open_loop(f))

    def from_prop_current(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 2 * np.pi * self.k_p * self.z_proportional(f) / s / (1 + self.open_loop(f))

    def from_int_current(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 2 * np.pi * self.k_i * self.z_integral(f) / s / (1 + self.open_loop(f))


def _slope(curve_function, v, step=0.02):
    return (curve_function(v + step) - curve_function(v - step)) / (2 * step)


def lock_point(blocks, n, band, self_tracking=True, f_ref=F_REF, constant_at=None):
    """The loop linearised where the band runs at n f_ref, with the static error that balances C_I.

    Every ring point that it reads must lie inside the table. At an N whose margin rows the table
    serves, K_I and K_P come from the table's pair of runs at this lock point."""
    if n not in DIVIDES:
        raise ModelError(f"N must be 16 to 32 in steps of 4, not {n}")
    m = n // 4
    period = 1 / f_ref
    st = blocks.pump_st[m] if self_tracking else constant_pumps(blocks, constant_at)[m]
    prop = blocks.pump_prop[m]
    ring = blocks.ring
    target = n * f_ref
    tau = blocks.reset_pulse_s

    def frequency(vi, vp):
        return ring.evaluate(band, vi, vp, strict=True)[0]
    resistance = blocks.r_p + blocks.vmid_impedance(1e3).real

    def charge(curve, v, error):
        # net charge into the node in one cycle with the fb edge error seconds after the reference
        up_width = tau + max(error, 0.0)
        dn_width = tau + max(-error, 0.0)
        both = min(up_width, dn_width)
        return ((curve.source(v) - curve.sink(v)) * both - curve.sink(v) * (up_width - both)
                + curve.source(v) * (dn_width - both) + curve.leak(v) * (period - max(up_width, dn_width)))

    vp = blocks.vmid
    vi = error = None
    for _ in range(20):
        # Solve the band for v_i at this v_p
        low, high = V_WINDOW
        f_low, f_high = frequency(low, vp), frequency(high, vp)
        if not min(f_low, f_high) <= target <= max(f_low, f_high):
            raise ModelError(f"band {band} spans {f_high / 1e9:.3f} to {f_low / 1e9:.3f} GHz "
                             f"and cannot reach {target / 1e9:.3f} GHz")
        for _ in range(60):
            middle = (low + high) / 2
            if (frequency(middle, vp) - target) * (f_low - target) > 0:
                low = middle
            else:
                high = middle
        vi = (low + high) / 2

        # Balance C_I's charge with the static error, then place v_p on the prop pump's mean
        low_error, high_error = -period / 4, period / 4
        if charge(st, vi, low_error) * charge(st, vi, high_error) > 0:
            raise ModelError("no static phase error balances the integral pump")
        for _ in range(60):
            middle = (low_error + high_error) / 2
            if charge(st, vi, middle) * charge(st, vi, low_error) > 0:
                low_error = middle
            else:
                high_error = middle
        error = (low_error + high_error) / 2
        updated = blocks.vmid + charge(prop, vp, error) / period * resistance
        if abs(updated - vp) < 1e-7:
            vp = updated
            break
        vp = updated

    # Take the margin rows' gains from their pair, the others from the table's slopes
    _, k_i, k_p = ring.evaluate(band, vi, vp, strict=True)
    source = "table"
    if n in ring.margin_divides:
        pair = ring.pair(n, band)
        if pair is None:
            raise ModelError(f"the ring table holds no pair of runs for band {band} at N = {n}, "
                             "whose margin rows need one")
        if abs(pair.vi - vi) > PAIR_REACH or abs(pair.vp - vp) > PAIR_REACH:
            raise ModelError(f"the ring pair of band {band} at N = {n} lies at v_i {pair.vi:.3f} V, v_p "
                             f"{pair.vp:.3f} V, more than {PAIR_REACH * 1e3:.0f} mV from the lock point at "
                             f"v_i {vi:.3f} V, v_p {vp:.3f} V")
        k_i, k_p, source = pair.k_i, pair.k_p, "pair"
    if k_i >= 0 or k_p >= 0:
        raise ModelError(f"band {band} has a gain of the wrong sign at v_i {vi:.3f} V")

    # Conductance of each node: the idle current's slope plus the mismatch current's during the reset pulse
    def conductance(curve, v):
        share = tau / period
        return -(_slope(curve.leak, v) * (1 - share) + (_slope(curve.source, v) - _slope(curve.sink, v)) * share)

    return LoopPoint(n=n, band=band, vi=vi, vp=vp, i_i=st.mean(vi), i_p=prop.mean(vp), k_i=k_i, k_p=k_p,
                     r_p=blocks.r_p, c_p=blocks.c_p, c_i=blocks.c_i, z_vmid=blocks.vmid_impedance,
                     latency_s=blocks.divider_latency_s, g_i=conductance(st, vi), g_p=conductance(prop, vp),
                     static_error_s=error, f_ref=f_ref, gain_source=source)


PREROLL_CYCLES = 12


def lock_state(blocks, n, band, self_tracking=True, f_ref=F_REF, constant_at=None):
    """A Loop state in lock at the lock point, just before a reference edge at time 0.

    A few cycles are run first with v_i and the fb edge held, so that v_p starts on its
    periodic ripple rather than on its mean.
    """
    point = lock_point(blocks, n, band, self_tracking, f_ref, constant_at)
    controls = Controls(band=band, msel=n // 4 - 4, ring_en=1, pump_en=1, int_iso=0, vint_force=0,
                        prop_reset=0, div_rst_n=1, pfd_rst=0)
    loop = Loop(blocks, f_ref, self_tracking, constant_at, strict=True)
    loop.state = State(vi=point.vi, vcp=point.vp - blocks.vmid, ring_start_s=-1.0, count_phase=0.0,
                       controls=controls)
    for _ in range(PREROLL_CYCLES):
        loop.place_next_fb(point.static_error_s)
        loop.step(controls)
        loop._state.vi = point.vi
    loop._state.time_s = 0.0
    loop.place_next_fb(point.static_error_s)
    return loop.state


# Cases and judgements

def settle_time(times, errors, tolerance):
    """Time of the first pair after which every phase error stays within tolerance, or None."""
    times = _array(times, "times")
    errors = _array(errors, "errors", len(times))
    if len(times) == 0 or not tolerance > 0:
        raise ModelError("settle_time needs errors and a positive tolerance")
    inside = np.abs(errors) <= tolerance
    if not inside[-1]:
        return None
    first = len(inside)
    while first > 0 and inside[first - 1]:
        first -= 1
    return float(times[first])


def step_error_pct(model_errors, transistor_errors, step_s, least=10):
    """Largest difference of two per-cycle phase-error runs, as a share of the step, in %.

    Both runs start at the first pair compared after the step, and are compared over their
    common length.
    """
    model_errors = _array(model_errors, "model errors")
    transistor_errors = _array(transistor_errors, "transistor errors")
    length = min(len(model_errors), len(transistor_errors))
    if length < least:
        raise ModelError(f"the step responses share {length} cycles, {least} needed")
    if not step_s or not math.isfinite(step_s):
        raise ModelError("the step must be a finite, non-zero time")
    return float(np.max(np.abs(model_errors[:length] - transistor_errors[:length])) / abs(step_s) * 100)


RELOCK_RUN_S = 4e-6
STANDBY_CONTROLS = dict(ring_en=0, pump_en=0, int_iso=1, vint_force=0, prop_reset=0, div_rst_n=0, pfd_rst=1)
WAKE_DIVIDER_CYCLES = 4


def relock_case(blocks, n, band, first_error_s, standby_s=20e-6, run_s=RELOCK_RUN_S, tolerance_s=50e-12,
                self_tracking=True, f_ref=F_REF):
    """Standby from lock, then wake as the controller sequences it, with the first error given.

    Returns (relock time from the wake request in s or None, per-cycle times, per-cycle errors).
    A ring point outside the table stops the case with an error. The ring restarts wake_restart_s after ring_en, the dividers leave reset on the fourth
    reference edge after it, and the PFD, pumps and C_I follow on the next falling edge. Without
    self-tracking, pump_st is held at the current it gives at the self-tracking lock point.
    """
    constant_at = None if self_tracking else lock_point(blocks, n, band, True, f_ref).vi
    loop = Loop(blocks, f_ref, self_tracking, constant_at, strict=True)
    loop.state = lock_state(blocks, n, band, self_tracking, f_ref, constant_at)
    running = loop.state.controls
    msel = n // 4 - 4
    standby = Controls(band=band, msel=msel, **STANDBY_CONTROLS)

    # Park for the standby time with C_I isolated
    for _ in range(int(round(standby_s * f_ref))):
        loop.step(standby)

    # Wake: ring first, dividers on the fourth edge, the rest on the falling edge that follows
    wake = loop.state.time_s
    waking = Controls(band=band, msel=msel, ring_en=1, pump_en=0, int_iso=1, vint_force=0, prop_reset=0,
                      div_rst_n=0, pfd_rst=1)
    for _ in range(WAKE_DIVIDER_CYCLES):
        loop.step(waking)
    loop.step(running)
    loop.place_next_fb(first_error_s)

    # Run to the end and judge from each compared pair
    times, errors = [], []
    for _ in range(int(round(run_s * f_ref))):
        cycle = loop.step(running)
        if cycle.phase_error_s is not None:
            times.append(loop.state.time_s - 1 / f_ref - wake)
            errors.append(cycle.phase_error_s)
    if not errors:
        raise ModelError("no pair was compared after the wake")
    return settle_time(times, errors, tolerance_s), times, errors
