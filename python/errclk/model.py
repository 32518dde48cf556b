"""Sampled loop model"""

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
PHASE_GOOD_S = 1e-9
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


# Oscillator

RING_PARAMETERS = {
    "scale": 1, "saturation": 1, "quadratic": 1, "conductance": 5, "capacitance": 5,
    "strength": 1, "knee": 1, "width": 1, "curvature": 1, "coupling": 1, "gate": 1, "vp_ratio": 1,
}


def _softplus(z):
    return z + math.log1p(math.exp(-z)) if z > 0 else math.log1p(math.exp(z))


def _logistic(z):
    return 1 / (1 + math.exp(-z)) if z > -700 else 0.0


@dataclass
class RingFit:
    """Ring frequency from its load conductance u and capacitance c, both relative to band 0.

    f = 1 GHz * u / (scale * c + saturation * u + quadratic * u^2). u adds one conductance a band
    bit and a triode term t(x) for v_i and vp_ratio times t for v_p, with x = v - 1.65 V:
    t(x) = strength * width * (softplus((knee - x) / width) - softplus(knee / width)) + curvature x^2,
    a conductance that fades as the pfets near cut-off. The triode term grows by coupling times the
    band's own conductance, and c adds one capacitance a bit and gate times the triode voltages.
    """
    parameters: dict

    def __post_init__(self):
        if not isinstance(self.parameters, dict) or set(self.parameters) != set(RING_PARAMETERS):
            raise ModelError(f"ring fit needs exactly {sorted(RING_PARAMETERS)}")
        checked = {}
        for name, size in RING_PARAMETERS.items():
            value = self.parameters[name]
            checked[name] = (list(_array(value, f"ring {name}", size)) if size > 1
                             else _number(value, f"ring {name}"))
        if checked["width"] <= 0:
            raise ModelError("ring width must be positive")
        self.parameters = checked

    @staticmethod
    def _bits(band):
        band = np.asarray(band)
        if np.any((band < 0) | (band >= BANDS)) or np.any(band != np.round(band)):
            raise ModelError(f"band must be an integer 0 to {BANDS - 1}")
        return np.stack([(band.astype(int) >> bit) & 1 for bit in range(5)], axis=-1)

    def _triode(self, x):
        p = self.parameters
        width = p["width"]
        fading = np.logaddexp(0, (p["knee"] - x) / width) - np.logaddexp(0, p["knee"] / width)
        return p["strength"] * width * fading + p["curvature"] * x * x

    def _triode_slope(self, x):
        p = self.parameters
        return -p["strength"] / (1 + np.exp(-(p["knee"] - x) / p["width"])) + 2 * p["curvature"] * x

    def _terms(self, band, vi, vp):
        p = self.parameters
        bits = self._bits(band)
        xi = np.clip(vi, *V_WINDOW) - V_ORIGIN
        xp = np.clip(vp, *V_WINDOW) - V_ORIGIN
        ratio = p["vp_ratio"]
        triode = self._triode(xi) + ratio * self._triode(xp)
        legs = bits @ np.array(p["conductance"])
        u = 1 + legs + triode * (1 + p["coupling"] * legs)
        c = 1 + bits @ np.array(p["capacitance"]) + p["gate"] * (xi + ratio * xp)
        return u, c, xi, xp, legs

    def frequency(self, band, vi, vp):
        """Frequency in Hz; v_i and v_p are held at the edges of 0.9 to 2.4 V outside it."""
        p = self.parameters
        if np.ndim(band) == 0 and np.ndim(vi) == 0 and np.ndim(vp) == 0:
            return self._scalar(band, vi, vp)[0]
        u, c, _, _, _ = self._terms(band, vi, vp)
        return 1e9 * u / (p["scale"] * c + p["saturation"] * u + p["quadratic"] * u ** 2)

    def gains(self, band, vi, vp):
        """(K_I, K_P) in Hz/V, zero outside the window where the frequency is held."""
        p = self.parameters
        if np.ndim(band) == 0 and np.ndim(vi) == 0 and np.ndim(vp) == 0:
            return self._scalar(band, vi, vp)[1:]
        u, c, xi, xp, legs = self._terms(band, vi, vp)
        denominator = p["scale"] * c + p["saturation"] * u + p["quadratic"] * u ** 2
        d_u = (p["scale"] * c - p["quadratic"] * u ** 2) / denominator ** 2
        d_c = -u * p["scale"] / denominator ** 2
        result = []
        for x, v, weight in ((xi, vi, 1.0), (xp, vp, p["vp_ratio"])):
            du = weight * self._triode_slope(x) * (1 + p["coupling"] * legs)
            inside = (np.asarray(v) >= V_WINDOW[0]) & (np.asarray(v) <= V_WINDOW[1])
            result.append(1e9 * (d_u * du + d_c * weight * p["gate"]) * inside)
        return tuple(result)

    def _scalar(self, band, vi, vp):
        # plain arithmetic, because the time-domain loop calls this millions of times
        p = self.parameters
        if not (0 <= band < BANDS) or band != int(band):
            raise ModelError(f"band must be an integer 0 to {BANDS - 1}")
        band = int(band)
        low, high = V_WINDOW
        ratio, width, knee = p["vp_ratio"], p["width"], p["knee"]
        legs = 0.0
        c = 1.0
        for bit in range(5):
            if band >> bit & 1:
                legs += p["conductance"][bit]
                c += p["capacitance"][bit]
        triode, slopes = 0.0, []
        for v, weight in ((vi, 1.0), (vp, ratio)):
            x = min(max(v, low), high) - V_ORIGIN
            fading = _softplus((knee - x) / width) - _softplus(knee / width)
            triode += weight * (p["strength"] * width * fading + p["curvature"] * x * x)
            c += weight * p["gate"] * x
            inside = low <= v <= high
            slopes.append((weight * (-p["strength"] * _logistic((knee - x) / width) + 2 * p["curvature"] * x),
                           weight * p["gate"], inside))
        u = 1 + legs + triode * (1 + p["coupling"] * legs)
        denominator = p["scale"] * c + p["saturation"] * u + p["quadratic"] * u * u
        d_u = (p["scale"] * c - p["quadratic"] * u * u) / denominator ** 2
        d_c = -u * p["scale"] / denominator ** 2
        gains = [1e9 * (d_u * du * (1 + p["coupling"] * legs) + d_c * dc) if inside else 0.0
                 for du, dc, inside in slopes]
        return 1e9 * u / denominator, gains[0], gains[1]

    def to_dict(self):
        return dict(self.parameters)

    @classmethod
    def from_dict(cls, data):
        return cls(dict(data) if isinstance(data, dict) else data)


# Block figures at one corner

BLOCK_FIELDS = ("corner", "vdd", "vmid", "pump_st", "pump_prop", "c_i", "r_p", "c_p", "z_vmid", "ring",
                "divider_latency_s", "reset_pulse_s", "leakage_a", "wake_restart_s", "wake_first_error_s")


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
    ring: RingFit
    divider_latency_s: float
    reset_pulse_s: float
    leakage_a: float
    wake_restart_s: float = None
    wake_first_error_s: float = None

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError("corner must be a name")
        self.vdd = _number(self.vdd, "vdd", positive=True)
        self.vmid = _number(self.vmid, "vmid", positive=True)
        for name in ("c_i", "r_p", "c_p", "divider_latency_s", "reset_pulse_s"):
            setattr(self, name, _number(getattr(self, name), name, positive=True))
        self.leakage_a = _number(self.leakage_a, "leakage_a")
        for name in ("wake_restart_s", "wake_first_error_s"):
            if getattr(self, name) is not None:
                setattr(self, name, _number(getattr(self, name), name))
        for name in ("pump_st", "pump_prop"):
            curves = getattr(self, name)
            if not isinstance(curves, dict) or sorted(curves) != list(M_VALUES):
                raise ModelError(f"{name} needs curves at M = 4 to 8")
            if not all(isinstance(curve, Curve) for curve in curves.values()):
                raise ModelError(f"{name} holds something other than curves")
        if not isinstance(self.ring, RingFit):
            raise ModelError("ring must be a RingFit")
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
            "leakage_a": self.leakage_a, "wake_restart_s": self.wake_restart_s,
            "wake_first_error_s": self.wake_first_error_s,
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
            return cls(**arguments, **curves, z_vmid=(z["f"], impedance), ring=RingFit.from_dict(data["ring"]))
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
    def __init__(self, blocks, f_ref=F_REF, self_tracking=True, constant_at=None):
        if not isinstance(blocks, Blocks):
            raise ModelError("Loop needs Blocks")
        self.blocks = blocks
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
        return self.blocks.ring.frequency(state.controls.band, state.vi, self.vp())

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
                pairs.append((state.dn_since - state.up_since, state.reset_at - state.up_since,
                              state.reset_at - state.dn_since))
                state.up_since = state.dn_since = state.reset_at = None
        state.time_s = end

        # Report the pair that the PFD compared in this cycle
        phase_error, phase_good = None, 0
        if pairs:
            phase_error, up_width, dn_width = pairs[-1]
            phase_good = int(up_width < PHASE_GOOD_S and dn_width < PHASE_GOOD_S)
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
            f_middle = blocks.ring.frequency(controls.band, vi_middle, vp_middle)
            k_i, k_p = blocks.ring.gains(controls.band, vi_middle, vp_middle)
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
    """The loop linearised where the band runs at n f_ref, with the static error that balances C_I."""
    if n not in (16, 20, 24, 28, 32):
        raise ModelError(f"N must be 16 to 32 in steps of 4, not {n}")
    m = n // 4
    period = 1 / f_ref
    st = blocks.pump_st[m] if self_tracking else constant_pumps(blocks, constant_at)[m]
    prop = blocks.pump_prop[m]
    ring = blocks.ring
    target = n * f_ref
    tau = blocks.reset_pulse_s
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
        f_low, f_high = ring.frequency(band, low, vp), ring.frequency(band, high, vp)
        if not min(f_low, f_high) <= target <= max(f_low, f_high):
            raise ModelError(f"band {band} spans {f_high / 1e9:.3f} to {f_low / 1e9:.3f} GHz "
                             f"and cannot reach {target / 1e9:.3f} GHz")
        for _ in range(60):
            middle = (low + high) / 2
            if (ring.frequency(band, middle, vp) - target) * (f_low - target) > 0:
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

    k_i, k_p = ring.gains(band, vi, vp)
    if k_i >= 0 or k_p >= 0:
        raise ModelError(f"band {band} has a gain of the wrong sign at v_i {vi:.3f} V")

    # Conductance of each node: the idle current's slope plus the mismatch current's during the reset pulse
    def conductance(curve, v):
        share = tau / period
        return -(_slope(curve.leak, v) * (1 - share) + (_slope(curve.source, v) - _slope(curve.sink, v)) * share)

    return LoopPoint(n=n, band=band, vi=vi, vp=vp, i_i=st.mean(vi), i_p=prop.mean(vp), k_i=k_i, k_p=k_p,
                     r_p=blocks.r_p, c_p=blocks.c_p, c_i=blocks.c_i, z_vmid=blocks.vmid_impedance,
                     latency_s=blocks.divider_latency_s, g_i=conductance(st, vi), g_p=conductance(prop, vp),
                     static_error_s=error, f_ref=f_ref)


PREROLL_CYCLES = 12


def lock_state(blocks, n, band, self_tracking=True, f_ref=F_REF, constant_at=None):
    """A Loop state in lock at the lock point, just before a reference edge at time 0.

    A few cycles are run first with v_i and the fb edge held, so that v_p starts on its
    periodic ripple rather than on its mean.
    """
    point = lock_point(blocks, n, band, self_tracking, f_ref, constant_at)
    controls = Controls(band=band, msel=n // 4 - 4, ring_en=1, pump_en=1, int_iso=0, vint_force=0,
                        prop_reset=0, div_rst_n=1, pfd_rst=0)
    loop = Loop(blocks, f_ref, self_tracking, constant_at)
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
    The ring restarts wake_restart_s after ring_en, the dividers leave reset on the fourth
    reference edge after it, and the PFD, pumps and C_I follow on the next falling edge. Without
    self-tracking, pump_st is held at the current it gives at the self-tracking lock point.
    """
    constant_at = None if self_tracking else lock_point(blocks, n, band, True, f_ref).vi
    loop = Loop(blocks, f_ref, self_tracking, constant_at)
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
