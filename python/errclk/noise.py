"""Phase noise and jitter estimate"""

import json
import math
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from errclk import characterise, kit, ring_runs, start
from errclk import measure as waves

BOLTZMANN = 1.380649e-23

# Integration band. The sampled loop is defined below f_ref/2, so the grid stops a hair short.
BAND = (1e4, 62.5e6)
GRID_PER_DECADE = 20
TOP_MARGIN = 1e-4

# Kicks: the small charge at KICKS phases across the cycle, and every CHECK_EVERY-th phase once
# more at twice the charge, one spacing later, for the linearity check
KICKS = 20
CHECK_EVERY = 4
KICK_CHARGE = 0.4e-15
KICK_SIGMA_PERIODS = 0.04
KICK_PERIODS = 6
SETTLE_PERIODS = 2.5
STEPS_PER_PERIOD = 40

# The ring restarts within 1.5 to 3.5 ns of its tails' enable, so the first kick waits START_TIME.
# Its period is taken over the PRE_PERIODS before that kick.
START_KICK = "pulse(0 200u 0.3n 20p 20p 50p 1)"
START_TIME = 8e-9
PRE_PERIODS = 5
LINEARITY_BOUND = 0.05
SCATTER_BOUND = 0.10
SETTLING_BOUND = 0.05
GAP_BOUND = 0.25

# Tail step for the ring's gain from its tail bias, after the last kick
TAIL_STEP = 10e-3
TAIL_LEAD_PERIODS = 6
TAIL_SETTLE_PERIODS = 3
TAIL_MEASURE_PERIODS = 6
TAIL_LOAD_OHM = 10e3

# Phases of the cycle at which the stage is held for .noise, the ISF grid, and the harmonics of
# the ISF's series
PHASES = 8
GRID = 64
HARMONICS = 4

# .noise sweeps
RING_SWEEP = "dec 3 1e3 1e10"
BLOCK_SWEEP = "dec 3 1e3 1e9"
EDGE_SWEEP = "dec 3 1e3 1e10"
LOAD_SWEEP = "dec 3 1e9 1e10"

# Reference: outside the IP, so its phase noise is an input assumption (offset Hz, dBc/Hz)
REFERENCE = ((1e3, -130.0), (1e4, -140.0), (1e5, -150.0), (1e6, -155.0), (1e9, -155.0))
REFERENCE_TEXT = ("a 125 MHz reference of -140 dBc/Hz at 10 kHz, -150 dBc/Hz at 100 kHz and a floor of "
                  "-155 dBc/Hz from 1 MHz (assumed, not simulated)")

# Edges on the feedback and PFD paths: output driver measured, stages counted on each cell's
# path from its input edge, and the number of such edges in one reference cycle
EDGES = {
    "div1": ("cml_div2", 1, 1),
    "div2": ("cml_div2", 1, 1),
    "cml_to_cmos": ("cml_to_cmos", 3, 1),
    "tspc_divm": ("tspc_divm", 4, 1),
    "pfd_rise": ("pfd", 6, 2),
    "pfd_fall": ("pfd", 5, 2),
    "level_rise": ("level_up", 2, 2),
    "level_fall": ("level_up", 2, 2),
}

SOURCES = ("ring", "ring_bias", "pump_st", "pump_prop", "r_p", "vmid", "dividers_pfd", "reference")
RING_NODES = ("s1p", "s1n", "s2p", "s2n")
HELD_RING = ("s1p", "s1n", "s2p", "s2n", "outp", "outn")


class NoiseError(waves.MeasureError):
    pass


def log(text):
    print(f"noise: {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# Spectra and integration

def offset_grid(band=BAND, per_decade=GRID_PER_DECADE):
    low, high = band[0], band[1] * (1 - TOP_MARGIN)
    count = int(math.ceil(math.log10(high / low) * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def loglog(f, frequencies, values):
    """values at f, interpolated on log scales and held beyond the ends; zeros stay zero."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise NoiseError("a spectrum needs two or more rising frequencies")
    if np.any(values < 0) or not np.all(np.isfinite(values)):
        raise NoiseError("a spectrum holds negative or non-finite values")
    result = np.exp(np.interp(np.log(f), np.log(frequencies), np.log(values + 1e-300)))
    return np.where(result < 1e-290, 0.0, result)


def integrate(f, psd):
    """Integral of a PSD over f, exact for a power law between grid points."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != psd.shape or len(f) < 2 or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise NoiseError("integration needs rising positive frequencies and one PSD value each")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise NoiseError("integration got a negative or non-finite PSD")
    total = 0.0
    for index in range(len(f) - 1):
        f1, f2, s1, s2 = f[index], f[index + 1], psd[index], psd[index + 1]
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_s(f, phase_psd, carrier_hz):
    """rms jitter in s from a one-sided phase PSD in rad^2/Hz over the grid f."""
    return math.sqrt(integrate(f, phase_psd)) / (2 * math.pi * carrier_hz)


def dbc(phase_psd):
    """Single-sideband L(f) in dBc/Hz from a one-sided phase PSD, small-angle."""
    return 10 * np.log10(np.maximum(np.asarray(phase_psd, dtype=float) / 2, 1e-300))


def reference_psd(f, table=REFERENCE):
    """One-sided phase PSD of the assumed reference, rad^2/Hz."""
    frequencies, levels = zip(*table)
    return 2 * loglog(f, frequencies, 10 ** (np.array(levels) / 10))


# Impulse sensitivity

def periodic(x, phases, values):
    """values sampled at phases (cycles, any order) on a uniform grid of the cycle, wrapping round."""
    x = np.mod(np.asarray(x, dtype=float), 1.0)
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    values = np.asarray(values, dtype=float)
    if len(phases) < 3 or phases.shape[0] != values.shape[0]:
        raise NoiseError("a periodic function needs three or more samples")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseError("two samples share one phase")
    wrapped = np.concatenate([phases[-1:] - 1, phases, phases[:1] + 1])
    stacked = np.concatenate([values[-1:], values, values[:1]])
    if stacked.ndim == 1:
        return np.interp(x, wrapped, stacked)
    return np.stack([np.interp(x, wrapped, column) for column in stacked.T], axis=-1)


def node_rate_psd(gain_p, white_p, flicker_p, gain_n=None, white_n=None, flicker_n=None,
                  white_pair=None, flicker_pair=None):
    """One-sided PSD of the phase rate, (rad/s)^2/Hz, from noise currents into one node or a pair.

    gain is the ISF in rad/C on a uniform grid of the cycle, white the white current PSD at each
    grid phase (A^2/Hz) and flicker the excess over white at each phase and offset (grid x
    offsets). white_pair and flicker_pair hold the real cross-spectra of the two nodes. The white
    noise converts through the mean of gain^2 S, every harmonic of the ISF. The excess converts
    through the mean of the ISF times its amplitude, the ISF's DC term: the cross-spectrum is split
    into a part common to both nodes and a part of each alone.
    """
    gain_p = np.asarray(gain_p, dtype=float)
    white_p = np.asarray(white_p, dtype=float)
    flicker_p = np.atleast_2d(np.asarray(flicker_p, dtype=float).T).T
    if gain_n is None:
        rate_white = np.mean(gain_p ** 2 * white_p)
        rate_flicker = np.mean(gain_p[:, None] * np.sqrt(flicker_p), axis=0) ** 2
        return rate_white + rate_flicker

    gain_n = np.asarray(gain_n, dtype=float)
    white_n = np.asarray(white_n, dtype=float)
    flicker_n = np.atleast_2d(np.asarray(flicker_n, dtype=float).T).T
    flicker_pair = np.atleast_2d(np.asarray(flicker_pair, dtype=float).T).T
    rate_white = np.mean(gain_p ** 2 * white_p + gain_n ** 2 * white_n + 2 * gain_p * gain_n * white_pair)

    # Split each node's excess into the part common to both and the part of its own
    product = np.sqrt(flicker_p * flicker_n)
    with np.errstate(invalid="ignore", divide="ignore"):
        correlation = np.where(product > 0, np.clip(flicker_pair / np.where(product > 0, product, 1), -1, 1), 0)
    shared = np.abs(correlation)
    common = (gain_p[:, None] * np.sqrt(shared * flicker_p)
              + np.sign(correlation) * gain_n[:, None] * np.sqrt(shared * flicker_n))
    own_p = gain_p[:, None] * np.sqrt((1 - shared) * flicker_p)
    own_n = gain_n[:, None] * np.sqrt((1 - shared) * flicker_n)
    rate_flicker = sum(np.mean(part, axis=0) ** 2 for part in (common, own_p, own_n))
    return rate_white + rate_flicker


def phase_from_rate(f, rate_psd):
    """Phase PSD from the PSD of its rate of change: S_phi = S_rate / (2 pi f)^2."""
    return np.asarray(rate_psd, dtype=float) / (2 * np.pi * np.asarray(f, dtype=float)) ** 2


def crossings(time, signal, rising=True):
    """Times at which signal crosses zero, each from a cubic through the two samples either side.

    A straight line between samples misplaces a crossing by up to a few tens of fs at 40 steps a
    period, by an amount that changes from edge to edge unless the period is a whole number of
    steps, so the kicked ring's edges take the cubic.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    below = signal < 0
    found = np.nonzero(below[:-1] & ~below[1:] if rising else ~below[:-1] & below[1:])[0]
    result = []
    for index in found:
        if index < 1 or index + 2 >= len(signal):
            continue
        moments = time[index - 1:index + 3] - time[index]
        span = moments[2]
        roots = np.roots(np.polyfit(moments / span, signal[index - 1:index + 3], 3))
        roots = roots[np.abs(roots.imag) < 1e-9].real
        roots = roots[(roots >= -1e-9) & (roots <= 1 + 1e-9)]
        if len(roots) == 1:
            result.append(time[index] + roots[0] * span)
        else:
            result.append(np.interp(0.0, signal[index:index + 2] * (1 if rising else -1),
                                    time[index:index + 2]))
    return np.array(result)


def kick_shifts(time, swing, kicks, period, settle=SETTLE_PERIODS, spacing=KICK_PERIODS, last=None):
    """Edge shift in s caused by each kick, its phase in cycles and the worst fit residual in s.

    kicks holds the kick centres. The edges in the window before a kick and in the window after
    it (from settle periods on) are fitted together: one slope and intercept each, and a common
    offset of falling against rising edges. The shift is the gap between the two lines at the kick.
    The last kick's window ends spacing periods on, or at last if that comes first.
    """
    rising = crossings(time, swing)
    falling = crossings(time, swing, rising=False)
    if len(rising) < 4 or len(falling) < 4:
        raise NoiseError("the kicked ring has too few edges")
    edges = np.concatenate([rising, falling])
    polarity = np.concatenate([np.zeros(len(rising)), np.ones(len(falling))])
    order = np.argsort(edges)
    edges, polarity = edges[order], polarity[order]
    kicks = np.asarray(kicks, dtype=float)

    # An edge within four sigma ahead of a kick's centre takes part of that kick
    reach = 4 * KICK_SIGMA_PERIODS * period
    shifts, phases, residuals = [], [], []
    for index, kick in enumerate(kicks):
        begin = kicks[index - 1] + settle * period if index else kick - (spacing - settle) * period
        end = kicks[index + 1] if index + 1 < len(kicks) else min(kick + spacing * period, last or math.inf)
        before = (edges > begin) & (edges < kick - reach)
        after = (edges > kick + settle * period) & (edges < end - reach)
        if before.sum() < 4 or after.sum() < 4:
            raise NoiseError(f"kick {index} has {before.sum()} edges before and {after.sum()} after it, "
                             "4 each needed")
        chosen = before | after
        t = edges[chosen]
        count = np.round((t - t[0]) / (period / 2))
        late = after[chosen].astype(float)
        design = np.stack([np.ones_like(t), count, polarity[chosen], late, late * count], axis=1)
        solution, *_ = np.linalg.lstsq(design, t, rcond=None)
        at = (kick - t[0]) / (period / 2)
        shifts.append(solution[3] + solution[4] * at)
        residuals.append(float(np.max(np.abs(design @ solution - t))))
        previous = rising[rising < kick]
        if len(previous) == 0:
            raise NoiseError(f"kick {index} comes before the first rising edge")
        phases.append(((kick - previous[-1]) / period) % 1.0)
    return np.array(shifts), np.array(phases), max(residuals)


def harmonics(x, count=HARMONICS):
    """Columns of a Fourier series of the cycle at phases x: 1, then cos and sin of each harmonic."""
    x = np.asarray(x, dtype=float)
    columns = [np.ones_like(x)]
    for k in range(1, count + 1):
        columns += [np.cos(2 * np.pi * k * x), np.sin(2 * np.pi * k * x)]
    return np.stack(columns, axis=-1)


@dataclass
class Sensitivity:
    """ISF of the small kicks at their phases, and the double kicks at theirs.

    The ring seldom runs at exactly the planned frequency, so a double kick does not land at its
    partner's phase (at 1.6 % off, 0.08 of a cycle five periods later). Each double kick is
    therefore compared with the small kicks' Fourier series at its own phase.
    """
    phases: np.ndarray
    gain: np.ndarray
    check_phases: np.ndarray
    check_gain: np.ndarray
    period_s: float
    residual_s: float

    def coefficients(self):
        if len(self.phases) < 2 * HARMONICS + 2:
            raise NoiseError(f"{len(self.phases)} small kicks cannot fit {HARMONICS} harmonics of the ISF")
        found, *_ = np.linalg.lstsq(harmonics(self.phases), np.asarray(self.gain, dtype=float), rcond=None)
        return found

    def at(self, x):
        return harmonics(x) @ self.coefficients()

    def on_grid(self, grid=GRID):
        return self.at(np.arange(grid) / grid)

    def rms(self):
        return math.sqrt(np.mean(self.on_grid() ** 2))

    def largest_gap(self):
        """The widest stretch of the cycle, in cycles, that no small kick falls in."""
        phases = np.sort(np.mod(self.phases, 1.0))
        return float(np.max(np.diff(np.concatenate([phases, phases[:1] + 1]))))

    def partner_gain(self):
        return self.at(self.check_phases)

    def ratio(self):
        """Least-squares ratio of the double kicks' ISF to that of the small kicks at their phases."""
        partner = self.partner_gain()
        return float(np.sum(self.check_gain * partner) / np.sum(partner ** 2))

    def linearity(self):
        """How far the double kicks' ISF departs from the small kicks' as a whole, |ratio - 1|."""
        return abs(self.ratio() - 1)

    def scatter(self):
        """rms difference of each double kick from the scaled series, over the ISF's rms.

        This is the numerical noise of a single kick, which the ratio averages out.
        """
        residual = self.check_gain - self.ratio() * self.partner_gain()
        return math.sqrt(np.mean(residual ** 2)) / self.rms()

    def settling(self, charge=KICK_CHARGE):
        """Worst fit residual as a share of the rms edge shift of a small kick."""
        return self.residual_s / (self.rms() * charge * self.period_s / (2 * math.pi))


def sensitivity(time, swing, kicks, charges, period, last=None):
    """ISF in rad/C from kicks of the given charges; a kick that advances the edges is positive.

    Each larger kick must follow a small kick, one spacing before it. last ends the last kick's
    window, before the run goes on to another stimulus.
    """
    shifts, phases, residual = kick_shifts(time, swing, kicks, period, last=last)
    charges = np.asarray(charges, dtype=float)
    gain = -2 * np.pi * shifts / period / charges
    small = charges < 1.5 * charges.min()
    checks = np.nonzero(~small)[0]
    if len(checks) == 0 or checks[0] == 0 or not np.all(small[checks - 1]):
        raise NoiseError("every larger kick must follow a small kick")
    return Sensitivity(phases[small], gain[small], phases[checks], gain[checks], period, residual)


# Edge jitter

def edge_timing(white, flicker, capacitance, current, swing, stages=1):
    """Jitter of one edge from the noise current into its output at the crossing.

    A charge q on the node before the crossing moves it by q / I, and the node collects noise
    for the time t_w = C swing / (2 I) from the start of the edge to the crossing. Returns the
    white variance in s^2 and the low-frequency timing PSD in s^2/Hz, both times stages.
    """
    for name, value in (("capacitance", capacitance), ("current", current), ("swing", swing)):
        if not value > 0 or not math.isfinite(value):
            raise NoiseError(f"an edge needs a positive {name}, got {value!r}")
    window = capacitance * swing / (2 * current)
    variance = white / 2 * window / current ** 2
    return stages * variance, stages * np.asarray(flicker, dtype=float) * (window / current) ** 2


def sampled_phase_psd(f, variance, flicker, rate):
    """Input-referred phase PSD, rad^2/Hz of the reference, of edge timing sampled once a cycle.

    A white timing sequence of the given variance spreads as 2 variance / rate over 0 to rate/2.
    """
    timing = 2 * variance / rate + np.asarray(flicker, dtype=float)
    return (2 * np.pi * rate) ** 2 * timing * np.ones_like(np.asarray(f, dtype=float))


# Loop transfer

def transfers(point, f):
    """|H|^2 from each injection point to the output phase, in rad^2 per unit^2 of the source."""
    return {"vco": np.abs(point.from_vco(f)) ** 2, "reference": np.abs(point.from_reference(f)) ** 2,
            "integral_current": np.abs(point.from_int_current(f)) ** 2,
            "prop_current": np.abs(point.from_prop_current(f)) ** 2}


def gated(white, flicker, duty):
    """Noise of a source that is on for a share duty of every reference cycle.

    White noise keeps duty of its power; slow noise passes at the mean of the gate, duty^2.
    """
    if not 0 < duty <= 1:
        raise NoiseError(f"a pump duty must lie in (0, 1], got {duty!r}")
    return duty * white + duty ** 2 * np.asarray(flicker, dtype=float)


# Netlist helpers

def header_temperature(header):
    return characterise.header_value(header, "temp")


def expose(cells, cell, nodes, name):
    """A copy of a subcircuit under a new name with some internal nodes as extra ports."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+((?:.*\n\+.*)*.*)$", cells, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise NoiseError(f"the cell netlist has no subcircuit {cell}")
    end = re.search(r"^\.ends\b.*$", cells[match.end():], re.MULTILINE | re.IGNORECASE)
    if not end:
        raise NoiseError(f"subcircuit {cell} has no .ends")
    body = cells[match.end():match.end() + end.end()]
    for node in nodes:
        if not re.search(rf"(?<![\w.]){re.escape(node)}(?![\w.])", body):
            raise NoiseError(f"subcircuit {cell} has no node {node}")
    words = re.sub(r"\n\+", " ", match.group(1)).split()
    ports = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    return f".subckt {name} {' '.join(ports + list(nodes) + parameters)}{body}\n"


HBT_LINE = re.compile(r"(?im)^(x\S+)(?=(?:\s+\S+){4}\s+npn13g2\b)")


def transistors(cells, cell="ring_osc"):
    """Instance names of a cell's npn13G2 devices, lower case, as ngspice names their nodes."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b", cells, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise NoiseError(f"the cell netlist has no subcircuit {cell}")
    found = [name.lower() for name in HBT_LINE.findall(match.group(0))]
    if len(found) != len(re.findall(r"(?im)\bnpn13g2\b", match.group(0))):
        raise NoiseError(f"{cell} has an npn13G2 instance that is not on one line")
    return found


def thermal_holds(subcircuit, temperatures):
    """A subcircuit whose npn13G2 devices become npn13G2_5t, each thermal node held at its rise in K."""
    used = set()

    def swap(match):
        name, ports, rest = match.group(1), match.group(2), match.group(3)
        if name.lower() not in temperatures:
            raise NoiseError(f"no temperature for {name}")
        rise = temperatures[name.lower()]
        if not math.isfinite(rise):
            raise NoiseError(f"{name} has a temperature rise of {rise!r} K")
        used.add(name.lower())
        return (f"{name} {ports} thermal_{name} npn13g2_5t{rest}\n"
                f"vtemp_{name} thermal_{name} 0 dc {rise:.4f}")

    text = re.sub(r"(?im)^(x\S+)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+npn13g2\b(.*)$", swap, subcircuit)
    unused = sorted(set(temperatures) - used)
    if unused:
        raise NoiseError(f"temperatures given for devices that the subcircuit lacks: {unused}")
    return text


def hold(node, value):
    return f"vhold_{node} {node} 0 dc {value:.6f} ac 0"


def alter(node, value):
    return f"alter @vhold_{node}[dc]={value:.6f}"


def sense(node, differential=None):
    """A noiseless voltage equal to the current into a hold source, or the difference of two."""
    if differential is None:
        return [f"hsense_{node} sense_{node} 0 vhold_{node} 1"]
    pair = f"{node}_{differential}"
    return [f"hsense_{pair}_a sense_{pair}_a 0 vhold_{node} 1",
            f"hsense_{pair} sense_{pair} sense_{pair}_a vhold_{differential} -1"]


def noise_commands(output, source, sweep, raw, device=None):
    """.noise at an output, referred to the hold source of a node or to the named device."""
    device = device or f"vhold_{source}"
    return [f"alter @{device}[acmag]=1", f"noise v({output}) {device} {sweep}", "setplot previous",
            f"write {raw} onoise_spectrum inoise_spectrum", "destroy all", f"alter @{device}[acmag]=0"]


def admittance_commands(node, raw, differential=None):
    """AC of 1 V on a node's hold source, writing the current into it, or into a pair."""
    currents = f"i(vhold_{node})" + (f" i(vhold_{differential})" if differential else "")
    return [f"alter @vhold_{node}[acmag]=1", f"ac {LOAD_SWEEP}", f"write {raw} {currents}", "destroy all",
            f"alter @vhold_{node}[acmag]=0"]


def noise_spectrum(path):
    """(frequency, output PSD, input-referred PSD) from a written .noise spectrum, V^2/Hz."""
    data = waves.read_raw(path)
    frequency = waves.vector(data, "frequency")
    output = np.real(waves.vector(data, "onoise_spectrum")) ** 2
    referred = np.real(waves.vector(data, "inoise_spectrum")) ** 2
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path} does not hold a rising frequency sweep")
    return np.asarray(frequency, dtype=float), output, referred


def split(frequency, psd, at=None):
    """White level (at a frequency, or the floor of the sweep) and the excess over the floor."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    floor = float(np.min(psd))
    white = floor if at is None else float(loglog(at, frequency, psd))
    return white, np.maximum(psd - floor, 0.0)


# Ring decks

def bits_lines(band):
    return [f"vbandb{bit} bandb{bit} 0 {0 if band >> bit & 1 else '{vdd}'}" for bit in range(5)]


def ring_cells(cells):
    return cells + expose(cells, "ring_osc", RING_NODES, "ring_osc_nodes")


def ring_instance(cells, tail="vtail"):
    names = characterise.ports(cells, "ring_osc")
    nodes = {f"bandb{bit}": f"bandb{bit}" for bit in range(5)} | {
        "vi": "vi", "vp": "vp", "vtail": tail, "outp": "outp", "outn": "outn", "vdd": "vdd", "vss": "0"}
    missing = [port for port in names if port not in nodes]
    if missing:
        raise NoiseError(f"ring_osc has ports that the noise decks do not drive: {missing}")
    return "xosc " + " ".join(nodes[port] for port in names) + " " + " ".join(RING_NODES) + " ring_osc_nodes"


def bit_reversed(index):
    """The van der Corput fraction of index: its binary digits mirrored about the point."""
    fraction, scale = 0.0, 0.5
    while index:
        index, digit = divmod(index, 2)
        fraction += digit * scale
        scale /= 2
    return fraction


def kick_plan(period):
    """Kick centres and charges in sequence time, from START_TIME after the ring's tails are enabled.

    Each kick has a slot of KICK_PERIODS, and each small one is offset into its slot by the
    bit-reversed fraction of its number of periods, as is the double kick in the slot after it. The ring runs some way off the planned period, which adds a phase that grows
    with each kick; with steps of 1/KICKS a ring 0.4 % off covered only 60 % of the cycle, and with
    the bit-reversed order no gap exceeds a fifth of the cycle up to 2 % off.
    """
    times, charges = [], []
    moment = START_TIME
    for index in range(KICKS):
        offset = bit_reversed(index) * period
        times.append(moment + offset)
        charges.append(KICK_CHARGE)
        moment += KICK_PERIODS * period
        if index % CHECK_EVERY == 0:
            times.append(moment + offset)
            charges.append(2 * KICK_CHARGE)
            moment += KICK_PERIODS * period
    return np.array(times), np.array(charges)


def kick_deck(header, cells, point):
    """The free-running ring at the lock point, kicked at s1p, then its tail line stepped.

    The ring's tails are held off through the power-up and enabled at the start of the sequence.
    Returns the deck, the kick times and charges and the time of the tail step, in sequence time.
    """
    period = 1 / (point.n * point.f_ref)
    times, charges = kick_plan(period)
    tail_step = times[-1] + TAIL_LEAD_PERIODS * period
    stop = tail_step + (TAIL_SETTLE_PERIODS + TAIL_MEASURE_PERIODS + 0.5) * period
    bits = {f"bandb{bit}": f"bandb{bit}" for bit in range(5)}
    sigma = KICK_SIGMA_PERIODS * period
    pulses = " + ".join(f"{charge / (sigma * math.sqrt(2 * math.pi)):.6g}*exp(-(time-{start.READY + centre:.9e})^2/"
                        f"{2 * sigma ** 2:.4e})" for centre, charge in zip(times, charges))
    lines = [f"* ring kicks at band {point.band}, vi {point.vi:.4f} V, vp {point.vp:.4f} V", header, ring_cells(cells),
             "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}", "ven en 0 {vdd}"] + bits_lines(point.band)
    lines += [f"vvi vi 0 {point.vi:.5f}", f"vvp vp 0 {point.vp:.5f}",
              characterise.place(cells, "ring_bias", "bias", bits | {"vi": "vi", "vp": "vp", "en": "en",
                                                                     "vtail": "vtail_bias", "vdd": "vdd", "vss": "0"}),
              "* measurement stimulus outside the IP: a 0 V tail source that steps after the last kick",
              f"vtail_step vtail vtail_bias pwl(0 0 {tail_step:.9e} 0 {tail_step + 20e-12:.9e} {TAIL_STEP:g})",
              ring_instance(cells),
              characterise.place(cells, "cml_div2", "div", {"inp": "outp", "inn": "outn", "rst_n": "vdd_logic",
                                                            "rest": "divp", "outp": "divp", "outn": "divn",
                                                            "vdd": "vdd", "vdd_logic": "vdd_logic", "vss": "0"}),
              characterise.place(cells, "cml_outbuf", "buf", {"inp": "outp", "inn": "outn", "outp": "padp",
                                                              "outn": "padn", "vdd": "vdd", "vss": "0"}),
              "xpadp padp 0 cap_cmim w=11.5u l=11.5u", "xpadn padn 0 cap_cmim w=11.5u l=11.5u",
              "* start the ring off its balanced point as its tails come on",
              f"istart outp 0 {START_KICK}",
              "* measurement stimulus outside the IP: charge kicks into s1p. Gaussian pulses over about three",
              "* steps set no breakpoints, which would shorten the steps at each kick and shift the ring's",
              "* numerical phase, and are still sampled finely enough to deliver their charge. The B source",
              "* runs on the absolute time of the power-up run.",
              f"bkick 0 s1p i = {pulses}"]
    # The ring decks' step cap holds here too: at 40 steps a period (8.3 ps) the ff_cold run stopped
    # in cml_outbuf's tail as the ring started, on a NaN from the HBTs' self-heating
    step = min(period / STEPS_PER_PERIOD, ring_runs.MAX_STEP)
    saves = " ".join(f"v({node})" for node in HELD_RING + ("vtail", "divp", "divn"))
    saves += " " + " ".join(f"v(xosc.{name}.t)" for name in transistors(cells))
    lines += [".options method=trap", ".control", "set filetype=binary",
              f"tran {step:.4g} {stop:.9g} 0 {step:.4g}", f"write kicks.raw {saves} i(vtail_step)", ".endc", ".end"]
    return start.deck("\n".join(lines) + "\n", held={"en": 0}), times, charges, tail_step


def kick_run(header, cells, point, folder):
    """(kick times, charges, tail step, CPU seconds) of the kicked ring's one run."""
    deck, times, charges, tail_step = kick_deck(header, cells, point)
    return times, charges, tail_step, characterise.run(deck, folder)


@dataclass
class RingRun:
    sensitivity: Sensitivity
    tail_gain: float
    phase_voltages: dict
    tail_voltage: float
    tail_current: float
    ring_swing: tuple
    divider_swing: tuple
    period_s: float
    temperatures: dict = field(default_factory=dict)


def read_kicks(folder, times, charges, tail_step, guess_period):
    """The ring's ISF, tail gain and the levels of one undisturbed cycle from the kicked run.

    times and tail_step are in sequence time, as the raw file is read. The temperatures are each
    HBT's mean rise over that cycle, read from its thermal node."""
    data = waves.read_raw(Path(folder) / "kicks.raw")
    time = start.sequence(waves.vector(data, "time"))
    swing = waves.vector(data, "v(outp)") - waves.vector(data, "v(outn)")
    rising = crossings(time, swing)
    early = rising[(rising > times[0] - PRE_PERIODS * guess_period) & (rising < times[0])]
    if len(early) < 4:
        raise NoiseError("the ring has fewer than four rising edges before the first kick")
    period = float(np.mean(np.diff(early)))
    if abs(period / guess_period - 1) > 0.1:
        raise NoiseError(f"the ring runs at {1e-9 / period:.3f} GHz, not near {1e-9 / guess_period:.3f} GHz")
    found = sensitivity(time, swing, times, charges, period, last=tail_step)

    # Frequency before the tail step, from the last kick's settled window, and after it
    def frequency(begin, end):
        inside = rising[(rising > begin) & (rising < end)]
        if len(inside) < 3:
            raise NoiseError("too few edges to measure the tail gain")
        return (len(inside) - 1) / (inside[-1] - inside[0])

    before = frequency(times[-1] + SETTLE_PERIODS * period, tail_step)
    after = frequency(tail_step + TAIL_SETTLE_PERIODS * period, time[-1])
    tail_gain = (after - before) / TAIL_STEP

    # Node voltages at each held phase of the last period before the first kick
    begin = early[-2]
    if begin + period > times[0] - 4 * KICK_SIGMA_PERIODS * period:
        begin = early[-3]
    instants = begin + np.arange(PHASES) / PHASES * period
    voltages = {node: np.interp(instants, time, waves.vector(data, f"v({node})")) for node in HELD_RING}
    window = (time > begin) & (time < begin + period)
    tail = float(np.mean(waves.vector(data, "v(vtail)")[window]))

    # The ring draws its tail line's current through the 0 V source, from vtail_bias to vtail
    drawn = -float(np.mean(waves.vector(data, "i(vtail_step)")[window]))
    outp = waves.vector(data, "v(outp)")[window]
    divider = waves.vector(data, "v(divp)")[(time > begin - 2 * period) & (time < begin + period)]

    # Average each HBT's thermal node over the cycle
    temperatures = {}
    for name in sorted({vector[len("v(xosc."):-len(".t)")] for vector in data
                        if vector.startswith("v(xosc.") and vector.endswith(".t)")}):
        rise = float(np.mean(waves.vector(data, f"v(xosc.{name}.t)")[window]))
        if not math.isfinite(rise):
            raise NoiseError(f"the kicked run gives {name} a temperature rise of {rise!r} K")
        temperatures[name] = rise
    if not temperatures:
        raise NoiseError("the kicked run saved no HBT thermal node")
    return RingRun(found, tail_gain, voltages, tail, drawn, (float(np.max(outp)), float(np.min(outp))),
                   (float(np.max(divider)), float(np.min(divider))), period, temperatures)


def held_deck(header, cells, point, run):
    """ring_osc alone, its six stage nodes and its tail line held at each phase in turn, and each
    HBT's thermal node at its mean over the kicked run's cycle.

    It carries the noise of the ring's own devices into s1p and into s1p - s1n.
    """
    # Hold the thermal nodes too. They settle over some 5 ns, 15 periods, so in the running ring
    # each HBT sits at its mean temperature, not at that of the held phase's power. Left free, they
    # broke the operating point at ss_hot on a NaN from the self-heating model.
    held = thermal_holds(expose(cells, "ring_osc", RING_NODES, "ring_osc_nodes"), run.temperatures)
    lines = [f"* ring held along its cycle at band {point.band}", header, cells + held, "vsupply vdd 0 {vdd}"]
    lines += bits_lines(point.band) + [f"vvi vi 0 {point.vi:.5f}", f"vvp vp 0 {point.vp:.5f}", ring_instance(cells)]
    lines += [hold(node, run.phase_voltages[node][0]) for node in HELD_RING]
    lines.append(hold("vtail", run.tail_voltage))
    lines += sense("s1p") + sense("s1p", "s1n")
    lines += [".control", "set filetype=binary"]
    for phase in range(PHASES):
        lines += [alter(node, run.phase_voltages[node][phase]) for node in HELD_RING]
        lines += noise_commands("sense_s1p", "s1p", RING_SWEEP, f"ring_p{phase}.raw")
        lines += noise_commands("sense_s1p_s1n", "s1p", RING_SWEEP, f"ring_d{phase}.raw")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tail_deck(header, cells, point, run):
    """ring_bias alone, its tail line loaded as the ring loads it, for .noise at vtail.

    It carries ring_bias's noise. The ring's tails draw the current that the kicked run measured
    at its vtail, through some kilohms, beside the follower's output resistance of a few hundred
    ohms. The load stands for them as a level behind TAIL_LOAD_OHM, which gives that current at
    that vtail; the base current's own shot noise is left out.
    """
    behind = run.tail_voltage - run.tail_current * TAIL_LOAD_OHM
    bits = {f"bandb{bit}": f"bandb{bit}" for bit in range(5)}
    lines = [f"* ring bias noise at band {point.band}", header, cells, "vsupply vdd 0 {vdd}"]
    lines += bits_lines(point.band) + [f"vvi vi 0 {point.vi:.5f}", f"vvp vp 0 {point.vp:.5f}",
                                       characterise.place(cells, "ring_bias", "bias", bits | {
                                           "vi": "vi", "vp": "vp", "en": "vdd", "vtail": "vtail", "vdd": "vdd",
                                           "vss": "0"}),
                                       f"vtail_load tail_load 0 dc {behind:.6f} ac 0",
                                       "* the bench load makes no noise of its own",
                                       f"rtail_load vtail tail_load {TAIL_LOAD_OHM:g} noisy=0",
                                       ".control", "set filetype=binary", "op", "print v(vtail)"]
    lines += noise_commands("vtail", "tail", RING_SWEEP, "tail.raw", device="vtail_load")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_noise(folder, run, f, carrier_hz):
    """Open-loop phase PSD of the ring from its own devices, and the mean white noise into s1p."""
    spectra = {}
    for kind in ("p", "d"):
        rows = []
        for phase in range(PHASES):
            frequency, output, _ = noise_spectrum(Path(folder) / f"ring_{kind}{phase}.raw")
            rows.append((frequency, output))
        spectra[kind] = rows

    # White level at the carrier, excess over the floor at each offset
    white, excess = {}, {}
    for kind, rows in spectra.items():
        white[kind] = np.array([split(fr, psd, carrier_hz)[0] for fr, psd in rows])
        excess[kind] = np.array([loglog(f, fr, split(fr, psd)[1]) for fr, psd in rows])

    # s1n sees the s1p spectra half a cycle later; the cross-spectrum follows from the difference
    shift = PHASES // 2
    white_n, excess_n = np.roll(white["p"], -shift), np.roll(excess["p"], -shift, axis=0)
    white_pair = (white["p"] + white_n - white["d"]) / 2
    excess_pair = (excess["p"] + excess_n - excess["d"]) / 2

    grid = np.arange(GRID) / GRID
    phases = np.arange(PHASES) / PHASES
    gain = run.sensitivity.on_grid()
    gain_n = periodic(grid + 0.5, grid, gain)

    def on_grid(values):
        return periodic(grid, phases, values)

    rate = node_rate_psd(gain, on_grid(white["p"]), on_grid(excess["p"]), gain_n, on_grid(white_n),
                         on_grid(excess_n), on_grid(white_pair), on_grid(excess_pair))

    # Three stages alike, each an independent copy of the first
    details = {"ring_white_pa_per_rthz": math.sqrt(float(np.mean(white["p"]))) * 1e12}
    return phase_from_rate(f, 3 * rate), details


# Block decks
#
# Each block is a deck of its own with its operating point held by bench sources, so .noise
# carries that block's devices alone. A block's load is the next stage's input, whose
# capacitance at the same levels is measured on that stage's own deck and added to the node.

# Switch levels (up, upb, dn, dnb) of the pump states, as fractions of vdd
PUMP_STATES = {"idle": (0, 1, 0, 1), "both": (1, 0, 1, 0), "level_rise": (0.5, 0, 0, 1),
               "level_fall": (0.5, 1, 0, 1)}
PUMP_CELLS = {"st": "pump_st", "prop": "pump_prop"}


def msel_code(point):
    return point.n // 4 - 4


def bias_deck(header, cells, point, vdd):
    """bias_gen alone: the noise current of each pump reference into its diode's level, and vmid's
    noise voltage."""
    lines = [f"* bias_gen noise at M = {point.n // 4}", header, cells, "vsupply vdd 0 {vdd}"]
    lines += characterise.bias_lines(cells, msel_code(point), vdd)
    lines += [hold(node, characterise.REFERENCE_DIODE_V) for node in ("ist", "iprop")]
    lines += sense("ist") + sense("iprop")
    lines += [".control", "set filetype=binary", "op", "print i(vhold_ist) i(vhold_iprop) v(vmid)"]
    lines += noise_commands("sense_ist", "ist", BLOCK_SWEEP, "ist.raw")
    lines += noise_commands("sense_iprop", "iprop", BLOCK_SWEEP, "iprop.raw")
    lines += noise_commands("vmid", "ist", BLOCK_SWEEP, "vmid.raw")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_currents(log_text, point):
    """The pump reference currents that bias_gen alone gives, refused in its zero-current state."""
    found = {}
    for name in ("ist", "iprop"):
        found[name] = characterise.printed(log_text, f"i(vhold_{name})")
        share = found[name] / (point.n // 4 * characterise.UNIT_CURRENT)
        if share < characterise.BIAS_ALIVE:
            raise NoiseError(f"bias_gen's {name} carries {share * 100:.1f} % of M x 10 uA, so it solved in its "
                             "zero-current state")
    return found


def pump_deck(header, cells, point, vdd, pump, current):
    """One pump alone on a noiseless reference of bias_gen's current, its output held at the lock
    point, idle and with both sides on; then the up gate's capacitance at level_up's crossing."""
    level = point.vi if pump == "st" else point.vp
    gates = ("up", "upb", "dn", "dnb")
    lines = [f"* {PUMP_CELLS[pump]} noise", header, cells, "vsupply vdd 0 {vdd}", "ven en 0 {vdd}",
             f"iref vdd ibias dc {current:.6e} ac 0", hold("out", level)]
    lines += [hold(gate, vdd * on) for gate, on in zip(gates, PUMP_STATES["idle"])]
    lines += [characterise.place(cells, PUMP_CELLS[pump], "pump", {gate: gate for gate in gates} | {
                  "en": "en", "ibias": "ibias", "out": "out", "vdd": "vdd", "vss": "0"})]
    lines += sense("out") + [".control", "set filetype=binary", "op", "print v(ibias)"]
    for state, levels in PUMP_STATES.items():
        lines += [alter(gate, vdd * on) for gate, on in zip(gates, levels)]
        if state.startswith("level"):
            lines += admittance_commands("up", f"gate_{state[6:]}.raw")
        else:
            lines += noise_commands("sense_out", "out", BLOCK_SWEEP, f"{state}.raw", device="iref")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_deck(header, cells, point, vmid):
    """The loop filter alone with v_P, vmid and cpi held: R_P's noise current into v_P."""
    lines = ["* loop filter noise", header, cells, "vsupply vdd 0 {vdd}", "vcontrol_low control_low 0 0",
             hold("vp", point.vp), hold("vmid", vmid), hold("cpi", point.vi),
             characterise.place(cells, "loop_filter", "filter", {
                 "cpi": "cpi", "vi": "vi", "vp": "vp", "vmid": "vmid", "iso": "control_low", "force": "control_low",
                 "reset": "control_low", "vdd": "vdd", "vss": "0"})]
    lines += sense("vp") + [".control", "set filetype=binary"]
    lines += noise_commands("sense_vp", "vp", BLOCK_SWEEP, "r_p.raw")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def level_deck(header, cells, vdd, vdd_logic):
    """level_up alone: its out edges held at the crossing, then its input's capacitance."""
    lines = ["* level_up edges", header, cells, "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}"]
    states = level_states(vdd, vdd_logic)
    lines += [hold(node, value) for node, value in states["level_rise"].items()]
    lines += [characterise.place(cells, "level_up", "shift", {"in": "in", "out": "out", "outb": "outb",
                                                              "vdd_logic": "vdd_logic", "vdd": "vdd", "vss": "0"})]
    lines += sense("out") + [".control", "set filetype=binary"]
    for name in ("level_rise", "level_fall"):
        lines += [alter(node, value) for node, value in states[name].items()]
        lines += edge_commands(name, "out")
    lines += [alter(node, value) for node, value in states["input"].items()]
    lines += admittance_commands("in", "input.raw") + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def level_states(vdd, vdd_logic):
    """out held at its crossing after in rises or falls, and in at the PFD's crossing with out low."""
    return {"level_rise": {"in": vdd_logic, "out": vdd / 2, "outb": 0.0},
            "level_fall": {"in": 0.0, "out": vdd / 2, "outb": vdd},
            "input": {"in": vdd_logic / 2, "out": 0.0, "outb": vdd}}


def pfd_deck(header, cells, vdd_logic):
    """The PFD alone, its ports and flop outputs held: its up edges, then fb's capacitance."""
    exposed = cells + expose(cells, "pfd", ("up_q", "dn_q"), "pfd_nodes")
    lines = ["* pfd edges", header, kit.stdcells(), exposed, "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}",
             characterise.place(exposed, "pfd_nodes", "pfd", {
                 "ref": "ref", "fb": "fb", "rst": "rst", "up": "up", "dn": "dn", "phase_good": "phase_good",
                 "vdd_logic": "vdd_logic", "vss": "0", "up_q": "up_q", "dn_q": "dn_q"})]
    states = pfd_states(vdd_logic)
    lines += [hold(node, value) for node, value in states["pfd_rise"].items()]
    lines += sense("up") + [".control", "set filetype=binary"]
    for name in ("pfd_rise", "pfd_fall"):
        lines += [alter(node, value) for node, value in states[name].items()]
        lines += edge_commands(name, "up")
    lines += [alter(node, value) for node, value in states["fb"].items()]
    lines += admittance_commands("fb", "fb.raw") + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pfd_states(vdd_logic):
    """up_q set for a rising up and cleared for a falling one, the dn side idle; then fb at its
    crossing with both flops clear."""
    idle = {"ref": 0.0, "fb": 0.0, "rst": 0.0, "up_q": 0.0, "dn_q": 0.0, "up": vdd_logic / 2, "dn": 0.0}
    return {"pfd_rise": idle | {"ref": vdd_logic, "up_q": vdd_logic}, "pfd_fall": idle,
            "fb": idle | {"up": 0.0, "fb": vdd_logic / 2}}


def edge_commands(name, node, differential=None):
    output = f"sense_{node}" if differential is None else f"sense_{node}_{differential}"
    lines = [f"echo edge {name}", "op", f"print i(vhold_{node})" + ("" if differential is None
                                                                       else f" i(vhold_{differential})"),
             "destroy all"]
    return lines + noise_commands(output, node, EDGE_SWEEP, f"{name}.raw")


def divider_deck(header, cells, run):
    """cml_div2 alone, every node of its output edge held, for both stages' levels; then its input
    pair's capacitance, which loads the stage before it.

    It is wired as the first stage, rest on outp. The second stage ties rest to outn, which moves
    one idle diode chain of its output reset tail, and that chain's share of the 2.5 uA bleed, to outn."""
    exposed = cells + expose(cells, "cml_div2", ("mp", "mn"), "cml_div2_nodes")
    lines = ["* divider edges", header, exposed, "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}",
             characterise.place(exposed, "cml_div2_nodes", "div", {
                 "inp": "inp", "inn": "inn", "rst_n": "vdd_logic", "rest": "outp", "outp": "outp", "outn": "outn",
                 "vdd": "vdd", "vdd_logic": "vdd_logic", "vss": "0", "mp": "mp", "mn": "mn"})]
    states = divider_states(run)
    lines += [hold(node, value) for node, value in states["div1"].items()]
    lines += sense("outp", "outn") + [".control", "set filetype=binary"]
    for name in ("div1", "div2"):
        lines += [alter(node, value) for node, value in states[name].items()]
        lines += edge_commands(name, "outp", "outn")
    lines += [alter(node, value) for node, value in states["input"].items()]
    lines += admittance_commands("inp", "input.raw", "inn") + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def divider_states(run):
    """The slave of the measured stage tracks a settled master and its outputs cross; div1 is
    clocked by the ring's swing and div2 by div1's. Then the inputs cross with the stage settled,
    as div2 sits while div1's outputs cross."""
    ring_high, ring_low = run.ring_swing
    high, low = run.divider_swing
    middle = (high + low) / 2
    settled = {"mp": high, "mn": low}
    return {"div1": settled | {"inp": ring_low, "inn": ring_high, "outp": middle, "outn": middle},
            "div2": settled | {"inp": low, "inn": high, "outp": middle, "outn": middle},
            "input": settled | {"inp": middle, "inn": middle, "outp": high, "outn": low}}


def converter_deck(header, cells, vdd_logic):
    """cml_to_cmos alone, the gates behind its coupling capacitors held for a rising out, which is
    held at its crossing."""
    exposed = cells + expose(cells, "cml_to_cmos", ("gp", "gn"), "cml_to_cmos_nodes")
    lines = ["* cml_to_cmos edge", header, exposed, "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}",
             "vinp inp 0 {vdd}", "vinn inn 0 {vdd}",
             characterise.place(exposed, "cml_to_cmos_nodes", "cmos", {
                 "inp": "inp", "inn": "inn", "out": "out", "vdd": "vdd", "vdd_logic": "vdd_logic", "vss": "0",
                 "gp": "gp", "gn": "gn"}),
             hold("gp", 0.0), hold("gn", vdd_logic), hold("out", vdd_logic / 2)]
    lines += sense("out") + [".control", "set filetype=binary"] + edge_commands("cml_to_cmos", "out")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def converter_input_deck(header, cells, run):
    """cml_to_cmos alone, self-biased, with its inputs held where div2's outputs cross: the input
    pair's capacitance through the coupling capacitors."""
    high, low = run.divider_swing
    middle = (high + low) / 2
    lines = ["* cml_to_cmos input", header, cells, "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}",
             hold("inp", middle), hold("inn", middle),
             characterise.place(cells, "cml_to_cmos", "cmos", {"inp": "inp", "inn": "inn", "out": "out", "vdd": "vdd",
                                                                "vdd_logic": "vdd_logic", "vss": "0"}),
             ".control", "set filetype=binary"]
    lines += admittance_commands("inp", "input.raw", "inn") + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def counter_deck(header, cells, point, vdd_logic):
    """tspc_divm alone in reset, the state just after a rising fb: fb held at its crossing, then the
    clock input's capacitance."""
    msel = msel_code(point)
    lines = [f"* tspc_divm edge at M = {point.n // 4}", header, cells, "vsupply vdd 0 {vdd}",
             "vlogic vdd_logic 0 {vdd_logic}", "vreset rst_n 0 0"]
    lines += [f"vmsel{bit} msel{bit} 0 {vdd_logic if msel >> bit & 1 else 0}" for bit in range(3)]
    lines += [characterise.place(cells, "tspc_divm", "divm", {"clk": "clk", "msel0": "msel0", "msel1": "msel1",
                                                              "msel2": "msel2", "rst_n": "rst_n", "out": "out",
                                                              "vdd_logic": "vdd_logic", "vss": "0"}),
              hold("clk", vdd_logic), hold("out", vdd_logic / 2)]
    lines += sense("out") + [".control", "set filetype=binary"] + edge_commands("tspc_divm", "out")
    lines += [alter("clk", vdd_logic / 2), alter("out", vdd_logic)]
    lines += admittance_commands("clk", "input.raw") + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def halver_deck(header, cells, vdd_logic):
    """tspc_div2 alone in reset, its clock held at the crossing of fb: the clock input's capacitance."""
    lines = ["* tspc_div2 input", header, cells, "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}",
             "vreset rst_n 0 0", hold("clk", vdd_logic / 2),
             characterise.place(cells, "tspc_div2", "fb2", {"clk": "clk", "rst_n": "rst_n", "out": "out",
                                                            "vdd_logic": "vdd_logic", "vss": "0"}),
             ".control", "set filetype=binary"]
    lines += admittance_commands("clk", "input.raw") + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance(frequency, admittance_squared, low=1e9, high=1e10):
    """Capacitance from |Y|^2 at two frequencies, whose conductance drops out of the difference."""
    magnitude = loglog(np.array([low, high]), frequency, admittance_squared)
    difference = magnitude[1] - magnitude[0]
    if not difference > 0:
        raise NoiseError("the node's admittance does not rise with frequency")
    return math.sqrt(difference) / (2 * math.pi * math.sqrt(high ** 2 - low ** 2))


def edge_capacitance(frequency, output, referred, low=1e9, high=1e10):
    """Capacitance of a held node from |Y|^2 = output / input-referred noise at two frequencies.

    The noise input is the hold source itself, so the gain is the node's admittance.
    """
    if np.any(np.asarray(referred) <= 0):
        raise NoiseError("an input-referred noise is not positive")
    return capacitance(frequency, np.asarray(output) / np.asarray(referred), low, high)


def load_capacitance(path, node, differential=None):
    """Capacitance of a load's input from an AC run of 1 V on its hold source, or on one of a pair
    with the other held, from the difference of the two currents."""
    data = waves.read_raw(path)
    frequency = np.asarray(np.real(waves.vector(data, "frequency")), dtype=float)
    current = waves.vector(data, f"i(vhold_{node})")
    if differential:
        current = current - waves.vector(data, f"i(vhold_{differential})")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path} does not hold a rising frequency sweep")
    return capacitance(frequency, np.abs(current) ** 2, frequency[0], frequency[-1])


# Estimate

@dataclass
class Estimate:
    corner: str
    carrier_hz: float
    frequencies: np.ndarray
    psd_dbc: dict
    jitter_ps: dict
    jitter_rms_ps: float
    jitter_without_reference_ps: float
    reference: str = REFERENCE_TEXT
    figures: dict = field(default_factory=dict)
    run: str = ""

    def lines(self):
        rows = [f"jitter_rms_ps = {self.jitter_rms_ps:.4g}",
                f"jitter_without_reference_ps = {self.jitter_without_reference_ps:.4g}"]
        rows += [f"jitter_{name}_ps = {value:.4g}" for name, value in self.jitter_ps.items() if name != "total"]
        rows += [f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}"
                 for name, value in self.figures.items()]
        return rows

    def write(self, folder):
        """estimate.json and phase_noise.csv in folder, for the plot script."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        data = {"corner": self.corner, "run": self.run, "carrier_hz": self.carrier_hz, "reference": self.reference,
                "jitter_rms_ps": self.jitter_rms_ps, "jitter_without_reference_ps": self.jitter_without_reference_ps,
                "jitter_ps": self.jitter_ps, "figures": self.figures}
        (folder / "estimate.json").write_text(json.dumps(data, indent=1) + "\n")
        names = list(self.psd_dbc)
        rows = ["frequency_hz," + ",".join(f"{name}_dbc" for name in names)]
        for index, frequency in enumerate(self.frequencies):
            rows.append(f"{frequency:.6g}," + ",".join(f"{self.psd_dbc[name][index]:.3f}" for name in names))
        (folder / "phase_noise.csv").write_text("\n".join(rows) + "\n")


def read_estimate(folder):
    """(estimate.json as a dict, frequencies, {source: dBc/Hz}) from a folder that Estimate.write filled."""
    folder = Path(folder)
    try:
        data = json.loads((folder / "estimate.json").read_text())
        text = (folder / "phase_noise.csv").read_text().strip().splitlines()
    except (OSError, json.JSONDecodeError) as error:
        raise NoiseError(f"cannot read the estimate in {folder}: {error}") from None
    if not isinstance(data, dict) or any(name not in data for name in ("corner", "run", "jitter_rms_ps")):
        raise NoiseError(f"{folder}/estimate.json lacks its corner, run or jitter")
    names = text[0].split(",") if text else []
    if not names or names[0] != "frequency_hz" or len(names) < 3 or len(text) < 3:
        raise NoiseError(f"{folder}/phase_noise.csv is garbled")
    try:
        table = np.array([[float(value) for value in row.split(",")] for row in text[1:]])
    except ValueError:
        raise NoiseError(f"{folder}/phase_noise.csv holds a value that is not a number") from None
    if table.shape[1] != len(names):
        raise NoiseError(f"{folder}/phase_noise.csv has rows of the wrong length")
    return data, table[:, 0], {name[:-4]: table[:, column + 1] for column, name in enumerate(names[1:])}


def combine(point, f, sources, carrier_hz, corner, figures):
    """Output phase noise by source, integrated jitter, and the estimate."""
    gains = transfers(point, f)
    paths = {"ring": "vco", "ring_bias": "vco", "pump_st": "integral_current", "pump_prop": "prop_current",
             "r_p": "prop_current", "vmid": "prop_current", "dividers_pfd": "reference", "reference": "reference"}
    output = {name: gains[paths[name]] * psd for name, psd in sources.items()}
    total = sum(output.values())
    without = sum(psd for name, psd in output.items() if name != "reference")
    jitter = {name: jitter_s(f, psd, carrier_hz) * 1e12 for name, psd in output.items()}
    jitter["total"] = jitter_s(f, total, carrier_hz) * 1e12
    psd_dbc = {name: dbc(psd) for name, psd in output.items()} | {"total": dbc(total)}
    return Estimate(corner=corner, carrier_hz=carrier_hz, frequencies=f, psd_dbc=psd_dbc, jitter_ps=jitter,
                    jitter_rms_ps=jitter["total"], jitter_without_reference_ps=jitter_s(f, without, carrier_hz) * 1e12,
                    figures=figures)


def estimate(header, cells, folder, corner, point, reset_pulse_s=None, run=None):
    """Output phase noise and jitter at the lock point, from simulated sensitivities and device noise.

    reset_pulse_s is the PFD's reset pulse; without it the PFD deck of the characterisation is run.
    run names the command that asked for the estimate, for the plot.
    """
    started = cpu_seconds() + own_seconds()
    folder = Path(folder)

    # Clear the last estimate, so that a failed run leaves none behind
    for name in ("inputs.json", "estimate.json", "phase_noise.csv"):
        (folder / name).unlink(missing_ok=True)
    simulate(header, cells, folder, corner, point, reset_pulse_s)
    result = evaluate(folder, point)
    result.run = run or f"errclk.noise.estimate at {corner}"
    result.figures["cpu_s"] = cpu_seconds() + own_seconds() - started
    result.write(folder)
    log(f"jitter {result.jitter_rms_ps:.3f} ps rms, {result.jitter_without_reference_ps:.3f} ps without the "
        f"reference, {result.figures['cpu_s']:.0f} CPU s")
    return result


def own_seconds():
    used = resource.getrusage(resource.RUSAGE_SELF)
    return used.ru_utime + used.ru_stime


def simulate(header, cells, folder, corner, point, reset_pulse_s=None):
    """Every run of the estimate into folder, with the corner's figures in inputs.json."""
    folder.mkdir(parents=True, exist_ok=True)
    vdd = characterise.header_value(header, "vdd")
    vdd_logic = characterise.header_value(header, "vdd_logic")
    spent = {}

    def timed(label, deck, place):
        spent[label] = characterise.run(deck, folder / place)

    # Kick the free-running ring
    log(f"kicked ring at band {point.band}, vi {point.vi:.3f} V, {corner}")
    times, charges, tail_step, spent["kicks"] = kick_run(header, cells, point, folder / "kicks")
    run = read_kicks(folder / "kicks", times, charges, tail_step, 1 / (point.n * point.f_ref))

    # Hold the ring along its cycle, and ring_bias at the tails
    log(f"ring held at {PHASES} phases, and ring_bias, for .noise")
    timed("ring_noise", held_deck(header, cells, point, run), "held")
    timed("tail_noise", tail_deck(header, cells, point, run), "tail")

    # bias_gen, then each pump on bias_gen's own current, and R_P
    log("bias_gen, pumps and R_P")
    timed("bias", bias_deck(header, cells, point, vdd), "bias")
    currents = bias_currents((folder / "bias" / "run.log").read_text(), point)
    vmid = characterise.printed((folder / "bias" / "run.log").read_text(), "v(vmid)")
    timed("pump_st", pump_deck(header, cells, point, vdd, "st", currents["ist"]), "pump_st")
    timed("pump_prop", pump_deck(header, cells, point, vdd, "prop", currents["iprop"]), "pump_prop")
    timed("filter", filter_deck(header, cells, point, vmid), "filter")

    # Level shifter, PFD, divider and logic edges, and the inputs that load them
    log("level shifter, PFD, divider and logic edges")
    timed("level_up", level_deck(header, cells, vdd, vdd_logic), "level_up")
    timed("pfd", pfd_deck(header, cells, vdd_logic), "pfd")
    timed("cml_div2", divider_deck(header, cells, run), "cml_div2")
    timed("cml_to_cmos", converter_deck(header, cells, vdd_logic), "cml_to_cmos")
    timed("cml_to_cmos_input", converter_input_deck(header, cells, run), "cml_to_cmos_input")
    timed("tspc_divm", counter_deck(header, cells, point, vdd_logic), "tspc_divm")
    timed("tspc_div2", halver_deck(header, cells, vdd_logic), "tspc_div2")
    if reset_pulse_s is None:
        log("PFD reset pulse")
        timed("reset_pulse", characterise.pfd_deck(header, cells, vdd), "reset_pulse")
        reset_pulse_s = characterise.reset_pulse(folder / "reset_pulse", vdd)
    log(f"{len(spent)} runs, {sum(spent.values()):.1f} CPU s")
    inputs = {"corner": corner, "vdd": vdd, "vdd_logic": vdd_logic, "temp": header_temperature(header),
              "reset_pulse_s": reset_pulse_s, "cpu_s": spent}
    (folder / "inputs.json").write_text(json.dumps(inputs, indent=1) + "\n")


def read_inputs(folder):
    try:
        data = json.loads((Path(folder) / "inputs.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise NoiseError(f"cannot read the inputs in {folder}: {error}") from None
    needed = ("corner", "vdd", "vdd_logic", "temp", "reset_pulse_s", "cpu_s")
    if not isinstance(data, dict) or any(name not in data for name in needed):
        raise NoiseError(f"{folder}/inputs.json lacks one of {needed}")
    return data


def pump_noise(folder, state, reference):
    """Output current PSD of a pump in one state: its own devices, and its reference's noise
    current through the pump's gain from the reference, which the run referred to its input."""
    frequency, own, referred = noise_spectrum(Path(folder) / f"{state}.raw")
    if np.any(referred <= 0):
        raise NoiseError(f"{folder}/{state}.raw holds an input-referred noise that is not positive")
    return frequency, own + own / referred * loglog(frequency, *reference)


def evaluate(folder, point):
    """The estimate from the runs in folder."""
    folder = Path(folder)
    inputs = read_inputs(folder)
    carrier = point.n * point.f_ref
    period = 1 / carrier
    times, charges = kick_plan(period)
    run = read_kicks(folder / "kicks", times, charges, times[-1] + TAIL_LEAD_PERIODS * period, period)
    f = offset_grid()
    sources, figures = {}, {}

    # Ring from its ISF and held noise, checked small, settled and clean
    found = run.sensitivity
    linearity, scatter, settling = found.linearity(), found.scatter(), found.settling()
    gain = found.on_grid()
    figures |= {"ring_ghz": 1e-9 / run.period_s, "isf_rms_rad_per_fc": found.rms() * 1e-15,
                "isf_dc_rad_per_fc": float(np.mean(gain)) * 1e-15, "isf_linearity_pct": linearity * 100,
                "isf_scatter_pct": scatter * 100, "isf_settling_pct": settling * 100, "kicks": len(times),
                "k_tail_mhz_per_mv": run.tail_gain * 1e-9}
    gap = found.largest_gap()
    figures["isf_largest_gap"] = gap
    if gap > GAP_BOUND:
        raise NoiseError(f"the small kicks leave {gap:.2f} of the cycle uncovered, over {GAP_BOUND}, because the "
                         f"ring runs at {1e-9 / run.period_s:.4f} GHz against {carrier * 1e-9:.4f} GHz")
    if linearity > LINEARITY_BOUND:
        raise NoiseError(f"double kicks give {linearity * 100:.1f} % more or less ISF than single ones, over "
                         f"{LINEARITY_BOUND * 100:.0f} %, so the kicks are not small")
    if scatter > SCATTER_BOUND:
        raise NoiseError(f"single kicks scatter by {scatter * 100:.1f} % of the ISF's rms, over "
                         f"{SCATTER_BOUND * 100:.0f} %, so the run's step is too coarse")
    if settling > SETTLING_BOUND:
        raise NoiseError(f"the edges stray {settling * 100:.1f} % of a kick's shift from their fit, "
                         f"over {SETTLING_BOUND * 100:.0f} %, so the ring has not settled between kicks")
    sources["ring"], details = ring_noise(folder / "held", run, f, carrier)
    figures |= details

    # ring_bias through the gain from the tail bias
    frequency, tail_psd, _ = noise_spectrum(folder / "tail" / "tail.raw")
    sources["ring_bias"] = run.tail_gain ** 2 * loglog(f, frequency, tail_psd) / f ** 2

    # Pumps while on, weighted by their share of the cycle; pump_st's idle current always
    duty = (inputs["reset_pulse_s"] + abs(point.static_error_s)) * point.f_ref
    idle = {}
    for pump, reference in (("pump_st", "ist"), ("pump_prop", "iprop")):
        frequency, psd, _ = noise_spectrum(folder / "bias" / f"{reference}.raw")
        frequency, idle[pump] = pump_noise(folder / pump, "idle", (frequency, psd))
        _, both = pump_noise(folder / pump, "both", (frequency, psd))
        on_white, on_excess = split(frequency, np.maximum(both - idle[pump], 0.0))
        sources[pump] = gated(on_white, loglog(f, frequency, on_excess), duty)
        figures[f"{pump}_on_pa_per_rthz"] = math.sqrt(on_white) * 1e12
    sources["pump_st"] = sources["pump_st"] + loglog(f, frequency, idle["pump_st"])

    # vmid reaches the held v_P through R_P and C_P; R_P's own current noise from the loop filter
    frequency, vmid_psd, _ = noise_spectrum(folder / "bias" / "vmid.raw")
    network = np.abs(point.r_p / (1 + 2j * np.pi * f * point.r_p * point.c_p)) ** 2
    sources["vmid"] = loglog(f, frequency, vmid_psd) / network
    frequency, resistor, _ = noise_spectrum(folder / "filter" / "r_p.raw")
    sources["r_p"] = loglog(f, frequency, resistor)
    thermal = 4 * BOLTZMANN * (inputs["temp"] + 273.15) / point.r_p
    figures |= {"pump_duty_pct": duty * 100, "reset_pulse_ps": inputs["reset_pulse_s"] * 1e12,
                "r_p_over_thermal_1mhz": float(loglog(1e6, frequency, resistor)) / thermal,
                "vmid_nv_per_rthz_1mhz": math.sqrt(float(loglog(1e6, frequency, vmid_psd))) * 1e9}

    # Edges of the dividers, the PFD and the level shifters, each with its load's capacitance
    swings = {"cml_div2": 2 * (run.divider_swing[0] - run.divider_swing[1]), "cml_to_cmos": inputs["vdd_logic"],
              "tspc_divm": inputs["vdd_logic"], "pfd": inputs["vdd_logic"], "level_up": inputs["vdd"]}
    places = {"div1": "cml_div2", "div2": "cml_div2", "cml_to_cmos": "cml_to_cmos", "tspc_divm": "tspc_divm",
              "pfd_rise": "pfd", "pfd_fall": "pfd", "level_rise": "level_up", "level_fall": "level_up"}
    loads = edge_loads(folder)
    variance, slow = 0.0, np.zeros_like(f)
    for name, (cell, stages, count) in EDGES.items():
        one, low = edge_noise(folder / places[name], name, swings[cell], stages, f, cell == "cml_div2", loads[name])
        variance += count * one
        slow = slow + count * low
        figures[f"edge_{name}_fs"] = math.sqrt(one) * 1e15
        figures[f"edge_{name}_load_ff"] = loads[name] * 1e15
    sources["dividers_pfd"] = sampled_phase_psd(f, variance, slow, point.f_ref)
    figures["edges_fs"] = math.sqrt(variance) * 1e15

    # Reference, assumed
    sources["reference"] = reference_psd(f)
    figures |= {f"cpu_{name}_s": value for name, value in inputs["cpu_s"].items()}
    figures["noise_runs"] = len(inputs["cpu_s"])
    return combine(point, f, {name: sources[name] for name in SOURCES}, carrier, inputs["corner"], figures)


def edge_loads(folder):
    """Capacitance of the next stage's input on each edge's output node."""
    folder = Path(folder)
    gates = {side: sum(load_capacitance(folder / pump / f"gate_{side}.raw", "up") for pump in ("pump_st", "pump_prop"))
             for side in ("rise", "fall")}
    stage = load_capacitance(folder / "cml_div2" / "input.raw", "inp", "inn")
    shifter = load_capacitance(folder / "level_up" / "input.raw", "in")
    return {"div1": stage, "div2": load_capacitance(folder / "cml_to_cmos_input" / "input.raw", "inp", "inn"),
            "cml_to_cmos": load_capacitance(folder / "tspc_divm" / "input.raw", "clk"),
            "tspc_divm": load_capacitance(folder / "tspc_div2" / "input.raw", "clk")
            + load_capacitance(folder / "pfd" / "fb.raw", "fb"),
            "pfd_rise": shifter, "pfd_fall": shifter, "level_rise": gates["rise"], "level_fall": gates["fall"]}


def edge_noise(folder, name, swing, stages, f, differential=False, load=0.0):
    """White variance and slow timing PSD of one edge from its held-output runs, with load the
    capacitance that the next stage adds to the node."""
    folder = Path(folder)
    sections = re.split(r"^edge (\w+)\s*$", (folder / "run.log").read_text(), flags=re.MULTILINE)
    found = {sections[index]: sections[index + 1] for index in range(1, len(sections) - 1, 2)}
    if name not in found:
        raise NoiseError(f"the run in {folder} has no edge {name}")
    values = re.findall(r"^\s*i\(vhold_(\w+)\)\s*=\s*(\S+)", found[name], re.MULTILINE | re.IGNORECASE)
    if len(values) != (2 if differential else 1):
        raise NoiseError(f"edge {name} printed {len(values)} hold currents")
    try:
        currents = [float(text) for _, text in values]
    except ValueError:
        raise NoiseError(f"edge {name} printed a hold current that is not a number") from None
    if not load >= 0:
        raise NoiseError(f"edge {name} got a load of {load!r} F")
    current = abs(currents[0] - currents[1]) if differential else abs(currents[0])
    frequency, psd, referred = noise_spectrum(folder / f"{name}.raw")
    white, excess = split(frequency[frequency <= 1e9], psd[frequency <= 1e9])
    return edge_timing(white, loglog(f, frequency, np.maximum(psd - white, 0)),
                       edge_capacitance(frequency, psd, referred) + load, current, swing, stages)
