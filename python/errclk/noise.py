"""Phase noise and jitter estimate"""

import json
import math
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from errclk import characterise, kit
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
KICK_PERIODS = 5
SETTLE_PERIODS = 2.5
START_PERIODS = 10
STEPS_PER_PERIOD = 40
LINEARITY_BOUND = 0.05
SCATTER_BOUND = 0.10
SETTLING_BOUND = 0.05

# Tail step for the ring's gain from its tail bias, after the last kick
TAIL_STEP = 10e-3
TAIL_LEAD_PERIODS = 6
TAIL_SETTLE_PERIODS = 3
TAIL_MEASURE_PERIODS = 6

# Phases of the cycle at which the stage is held for .noise, and the ISF grid
PHASES = 8
GRID = 64

# .noise sweeps
RING_SWEEP = "dec 3 1e3 1e10"
BLOCK_SWEEP = "dec 3 1e3 1e9"
EDGE_SWEEP = "dec 3 1e3 1e10"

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


def kick_shifts(time, swing, kicks, period, settle=SETTLE_PERIODS, spacing=KICK_PERIODS):
    """Edge shift in s caused by each kick, its phase in cycles and the worst fit residual in s.

    kicks holds the kick centres. The edges in the window before a kick and in the window after
    it (from settle periods on) are fitted together: one slope and intercept each, and a common
    offset of falling against rising edges. The shift is the gap between the two lines at the kick.
    """
    rising = waves.edges(time, swing, 0.0)
    falling = waves.edges(time, swing, 0.0, rising=False)
    if len(rising) < 4 or len(falling) < 4:
        raise NoiseError("the kicked ring has too few edges")
    edges = np.concatenate([rising, falling])
    polarity = np.concatenate([np.zeros(len(rising)), np.ones(len(falling))])
    order = np.argsort(edges)
    edges, polarity = edges[order], polarity[order]
    kicks = np.asarray(kicks, dtype=float)

    shifts, phases, residuals = [], [], []
    for index, kick in enumerate(kicks):
        start = kicks[index - 1] + settle * period if index else kick - (spacing - settle) * period
        stop = kicks[index + 1] if index + 1 < len(kicks) else kick + spacing * period
        before = (edges > start) & (edges < kick)
        after = (edges > kick + settle * period) & (edges < stop)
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


@dataclass
class Sensitivity:
    phases: np.ndarray
    gain: np.ndarray
    check_gain: np.ndarray
    partner_gain: np.ndarray
    period_s: float
    residual_s: float

    def on_grid(self, grid=GRID):
        return periodic(np.arange(grid) / grid, self.phases, self.gain)

    def rms(self):
        return math.sqrt(np.mean(self.on_grid() ** 2))

    def ratio(self):
        """Least-squares ratio of the double kicks' ISF to that of the small kicks at their phases."""
        return float(np.sum(self.check_gain * self.partner_gain) / np.sum(self.partner_gain ** 2))

    def linearity(self):
        """How far the double kicks' ISF departs from the small kicks' as a whole, |ratio - 1|."""
        return abs(self.ratio() - 1)

    def scatter(self):
        """rms difference of each double kick from its scaled partner, over the ISF's rms.

        This is the numerical noise of a single kick, which the ratio averages out.
        """
        residual = self.check_gain - self.ratio() * self.partner_gain
        return math.sqrt(np.mean(residual ** 2)) / self.rms()

    def settling(self, charge=KICK_CHARGE):
        """Worst fit residual as a share of the rms edge shift of a small kick."""
        return self.residual_s / (self.rms() * charge * self.period_s / (2 * math.pi))


def sensitivity(time, swing, kicks, charges, period):
    """ISF in rad/C from kicks of the given charges; a kick that advances the edges is positive.

    Each larger kick is paired with the small kick one spacing before it, at the same phase.
    """
    shifts, phases, residual = kick_shifts(time, swing, kicks, period)
    charges = np.asarray(charges, dtype=float)
    gain = -2 * np.pi * shifts / period / charges
    small = charges < 1.5 * charges.min()
    checks = np.nonzero(~small)[0]
    if len(checks) == 0 or checks[0] == 0 or not np.all(small[checks - 1]):
        raise NoiseError("every larger kick must follow a small kick")
    return Sensitivity(phases[small], gain[small], gain[checks], gain[checks - 1], period, residual)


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


def noise_commands(output, source, sweep, raw):
    return [f"alter @vhold_{source}[acmag]=1", f"noise v({output}) vhold_{source} {sweep}", "setplot previous",
            f"write {raw} onoise_spectrum inoise_spectrum", "destroy all",
            f"alter @vhold_{source}[acmag]=0"]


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


def kick_plan(period):
    """Kick centres and charges: each phase step is one spacing plus 1/KICKS of a period."""
    times, charges = [], []
    moment = START_PERIODS * period
    for index in range(KICKS):
        times.append(moment)
        charges.append(KICK_CHARGE)
        moment += KICK_PERIODS * period
        if index % CHECK_EVERY == 0:
            times.append(moment)
            charges.append(2 * KICK_CHARGE)
            moment += KICK_PERIODS * period
        moment += period / KICKS
    return np.array(times), np.array(charges)


def kick_deck(header, cells, point, seed=True, steps=STEPS_PER_PERIOD):
    period = 1 / (point.n * point.f_ref)
    times, charges = kick_plan(period)
    tail_step = times[-1] + TAIL_LEAD_PERIODS * period
    stop = tail_step + (TAIL_SETTLE_PERIODS + TAIL_MEASURE_PERIODS + 0.5) * period
    bits = {f"bandb{bit}": f"bandb{bit}" for bit in range(5)}
    sigma = KICK_SIGMA_PERIODS * period
    pulses = " + ".join(f"{charge / (sigma * math.sqrt(2 * math.pi)):.6g}*exp(-(time-{centre:.6e})^2/"
                        f"{2 * sigma ** 2:.4e})" for centre, charge in zip(times, charges))
    lines = [f"* ring kicks at band {point.band}, vi {point.vi:.4f} V, vp {point.vp:.4f} V", header, ring_cells(cells),
             "vsupply vdd 0 {vdd}"] + bits_lines(point.band)
    lines += [f"vvi vi 0 {point.vi:.5f}", f"vvp vp 0 {point.vp:.5f}",
              characterise.place(cells, "ring_bias", "bias", bits | {"vi": "vi", "vp": "vp", "en": "vdd",
                                                                     "vtail": "vtail_bias", "vdd": "vdd", "vss": "0"}),
              "* measurement stimulus outside the IP: a 0 V tail source that steps after the last kick",
              f"vtail_step vtail vtail_bias pwl(0 0 {tail_step:.6e} 0 {tail_step + 20e-12:.6e} {TAIL_STEP:g})",
              ring_instance(cells),
              characterise.place(cells, "cml_div2", "div", {"inp": "outp", "inn": "outn", "rst": "0", "outp": "divp",
                                                            "outn": "divn", "vdd": "vdd", "vss": "0"}),
              characterise.place(cells, "cml_outbuf", "buf", {"inp": "outp", "inn": "outn", "outp": "padp",
                                                              "outn": "padn", "vdd": "vdd", "vss": "0"}),
              "xpadp padp 0 cap_cmim w=11.5u l=11.5u", "xpadn padn 0 cap_cmim w=11.5u l=11.5u",
              "* start the ring off its balanced point at once",
              "istart outp 0 pulse(0 200u 10p 20p 20p 50p 1)",
              "* measurement stimulus outside the IP: charge kicks into s1p. Gaussian pulses over about three",
              "* steps set no breakpoints, which would shorten the steps at each kick and shift the ring's",
              "* numerical phase, and are still sampled finely enough to deliver their charge.",
              f"bkick 0 s1p i = {pulses}",
              ".nodeset v(vtail_bias)=1.1 v(xbias.aout)=2.3 v(xbias.rep)={vdd-0.35}"]
    if seed:
        lines.append(".nodeset " + " ".join(f"v({node})={{vdd-0.175}}" for node in HELD_RING))
    step = period / steps
    saves = " ".join(f"v({node})" for node in HELD_RING + ("vtail", "divp", "divn"))
    lines += ["* 1 Gohm on every node, as in the ring bench, lets the fast corner converge",
              ".options method=trap rshunt=1e9", ".control", "set filetype=binary",
              f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"write kicks.raw {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n", times, charges, tail_step


def kick_run(header, cells, point, folder):
    """The kicked ring, retried without the output seeds and then with a finer step."""
    attempts = [dict(), dict(seed=False), dict(steps=2 * STEPS_PER_PERIOD)]
    spent = 0.0
    for number, attempt in enumerate(attempts, 1):
        deck, times, charges, tail_step = kick_deck(header, cells, point, **attempt)
        started = cpu_seconds()
        try:
            kit.run(deck, folder, 20)
            spent += cpu_seconds() - started
            return times, charges, tail_step, spent
        except kit.SimulationError as error:
            spent += cpu_seconds() - started
            if number == len(attempts) or "timestep too small" not in str(error).lower():
                raise
            log(f"kicked ring did not converge ({error}), trying again")


@dataclass
class RingRun:
    sensitivity: Sensitivity
    tail_gain: float
    phase_voltages: dict
    tail_voltage: float
    ring_swing: tuple
    divider_swing: tuple
    period_s: float


def read_kicks(folder, times, charges, tail_step, guess_period):
    data = waves.read_raw(Path(folder) / "kicks.raw")
    time = waves.vector(data, "time")
    swing = waves.vector(data, "v(outp)") - waves.vector(data, "v(outn)")
    rising = waves.edges(time, swing, 0.0)
    early = rising[(rising > times[0] - (START_PERIODS / 2) * guess_period) & (rising < times[0])]
    if len(early) < 4:
        raise NoiseError("the ring has fewer than four rising edges before the first kick")
    period = float(np.mean(np.diff(early)))
    if abs(period / guess_period - 1) > 0.1:
        raise NoiseError(f"the ring runs at {1e-9 / period:.3f} GHz, not near {1e-9 / guess_period:.3f} GHz")
    found = sensitivity(time, swing, times, charges, period)

    # Frequency before the tail step, from the last kick's settled window, and after it
    def frequency(start, stop):
        inside = rising[(rising > start) & (rising < stop)]
        if len(inside) < 3:
            raise NoiseError("too few edges to measure the tail gain")
        return (len(inside) - 1) / (inside[-1] - inside[0])

    before = frequency(times[-1] + SETTLE_PERIODS * period, tail_step)
    after = frequency(tail_step + TAIL_SETTLE_PERIODS * period, time[-1])
    tail_gain = (after - before) / TAIL_STEP

    # Node voltages at each held phase of the last period before the first kick
    start = early[-2]
    if start + period > times[0] - 4 * KICK_SIGMA_PERIODS * period:
        start = early[-3]
    instants = start + np.arange(PHASES) / PHASES * period
    voltages = {node: np.interp(instants, time, waves.vector(data, f"v({node})")) for node in HELD_RING}
    window = (time > start) & (time < start + period)
    tail = float(np.mean(waves.vector(data, "v(vtail)")[window]))
    outp = waves.vector(data, "v(outp)")[window]
    divider = waves.vector(data, "v(divp)")[(time > start - 2 * period) & (time < start + period)]
    return RingRun(found, tail_gain, voltages, tail, (float(np.max(outp)), float(np.min(outp))),
                   (float(np.max(divider)), float(np.min(divider))), period)


def held_deck(header, cells, point, run):
    """The ring with all six stage nodes and its tail held at each phase in turn, for .noise."""
    lines = [f"* ring held along its cycle at band {point.band}", header, ring_cells(cells), "vsupply vdd 0 {vdd}"]
    lines += bits_lines(point.band) + [f"vvi vi 0 {point.vi:.5f}", f"vvp vp 0 {point.vp:.5f}", ring_instance(cells)]
    lines += [hold(node, run.phase_voltages[node][0]) for node in HELD_RING]
    lines.append(hold("vtail", run.tail_voltage))
    lines += sense("s1p") + sense("s1p", "s1n")
    lines += [".options rshunt=1e9", ".control", "set filetype=binary"]
    for phase in range(PHASES):
        lines += [alter(node, run.phase_voltages[node][phase]) for node in HELD_RING]
        lines += noise_commands("sense_s1p", "s1p", RING_SWEEP, f"ring_p{phase}.raw")
        lines += noise_commands("sense_s1p_s1n", "s1p", RING_SWEEP, f"ring_d{phase}.raw")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tail_deck(header, cells, point, run):
    """ring_bias driving the ring's tails, the ring held at the first phase, for .noise at vtail."""
    bits = {f"bandb{bit}": f"bandb{bit}" for bit in range(5)}
    lines = [f"* ring bias noise at band {point.band}", header, ring_cells(cells), "vsupply vdd 0 {vdd}"]
    lines += bits_lines(point.band) + [f"vvi vi 0 {point.vi:.5f}", f"vvp vp 0 {point.vp:.5f}", ring_instance(cells)]
    lines.append(characterise.place(cells, "ring_bias", "bias", bits | {"vi": "vi", "vp": "vp", "en": "vdd",
                                                                        "vtail": "vtail", "vdd": "vdd", "vss": "0"}))
    lines += [hold(node, run.phase_voltages[node][0]) for node in HELD_RING]
    lines += [f".nodeset v(vtail)={run.tail_voltage:.5f} v(xbias.aout)=2.3 v(xbias.rep)={{vdd-0.35}}",
              ".options rshunt=1e9", ".control", "set filetype=binary"]
    lines += noise_commands("vtail", "s1p", RING_SWEEP, "tail.raw")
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

PUMP_STATES = {"idle": (0, 1, 0, 1), "both": (1, 0, 1, 0)}


def level_lines(cells):
    return [characterise.place(cells, "level_up", f"shift_{side}", {
        "in": side, "out": f"{side}_level", "outb": f"{side}b_level", "vdd_logic": "vdd_logic", "vdd": "vdd",
        "vss": "0"}) for side in ("up", "dn")]


def pump_deck(header, cells, point, vdd, vdd_logic):
    """bias_gen, both pumps, the loop filter and both level shifters, with every interface held."""
    msel = point.n // 4 - 4
    lines = [f"* pumps and level shifters at N = {point.n}", header, cells, "vsupply vdd 0 {vdd}",
             "vlogic vdd_logic 0 {vdd_logic}"]
    lines += characterise.bias_lines(cells, msel, vdd)
    lines += characterise.pump_lines(cells, True, "cpi", "vp", sources=False)
    lines += [characterise.place(cells, "loop_filter", "filter", {
                  "cpi": "cpi", "vi": "vi", "vp": "vp", "vmid": "vmid", "iso": "control_low", "force": "control_low",
                  "reset": "control_low", "vdd": "vdd", "vss": "0"}),
              "vcontrol_low control_low 0 0"]
    lines += level_lines(cells)
    lines += [hold(node, value) for node, value in pump_state(point, vdd, vdd_logic, "idle").items()]
    lines += sense("cpi") + sense("vp") + sense("up_level")
    lines += ["* a node shunt and gmin let bias_gen with both pumps find its operating point",
              ".option rshunt=1e12 gmin=GMIN", ".control", "set filetype=binary"]

    # Pumps idle and both on
    lines += noise_commands("sense_cpi", "cpi", BLOCK_SWEEP, "pump_st_idle.raw")
    lines += noise_commands("sense_vp", "vp", BLOCK_SWEEP, "pump_prop_idle.raw")
    lines += noise_commands("vmid", "vp", BLOCK_SWEEP, "vmid.raw")
    lines += [alter(node, value) for node, value in pump_state(point, vdd, vdd_logic, "both").items()]
    lines += noise_commands("sense_cpi", "cpi", BLOCK_SWEEP, "pump_st_both.raw")
    lines += noise_commands("sense_vp", "vp", BLOCK_SWEEP, "pump_prop_both.raw")

    # Level shifter edges with up_level held at the crossing
    for name in ("level_rise", "level_fall"):
        lines += [alter(node, value) for node, value in pump_state(point, vdd, vdd_logic, name).items()]
        lines += edge_commands(name, "up_level")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_state(point, vdd, vdd_logic, name):
    """Held levels of the pump deck: both pumps idle or on, or a level shifter edge."""
    state = {"up": 0.0, "dn": 0.0, "cpi": point.vi, "vp": point.vp}
    levels = PUMP_STATES["both" if name == "both" else "idle"]
    for node, level in zip(("up_level", "upb_level", "dn_level", "dnb_level"), levels):
        state[node] = vdd * level
    if name == "both":
        state |= {"up": vdd_logic, "dn": vdd_logic}
    elif name == "level_rise":
        state |= {"up": vdd_logic, "up_level": vdd / 2, "upb_level": 0.0}
    elif name == "level_fall":
        state |= {"up_level": vdd / 2, "upb_level": vdd}
    elif name != "idle":
        raise NoiseError(f"no pump deck state {name}")
    return state


def pfd_deck(header, cells, vdd_logic):
    """The PFD loaded by both level shifters, its flop outputs and ports held."""
    exposed = cells + expose(cells, "pfd", ("up_q", "dn_q"), "pfd_nodes")
    lines = ["* pfd edges", header, kit.stdcells(), exposed, "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}",
             characterise.place(exposed, "pfd_nodes", "pfd", {
                 "ref": "ref", "fb": "fb", "rst": "rst", "up": "up", "dn": "dn", "phase_good": "phase_good",
                 "vdd_logic": "vdd_logic", "vss": "0", "up_q": "up_q", "dn_q": "dn_q"})]
    lines += level_lines(cells)
    states = pfd_states(vdd_logic)
    lines += [hold(node, value) for node, value in states["pfd_rise"].items()]
    lines += sense("up") + [".options rshunt=1e9", ".control", "set filetype=binary"]
    for name, state in states.items():
        lines += [alter(node, value) for node, value in state.items()]
        lines += edge_commands(name, "up")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pfd_states(vdd_logic):
    """up_q set for a rising up and cleared for a falling one, the dn side idle."""
    idle = {"ref": 0.0, "fb": 0.0, "rst": 0.0, "up_q": 0.0, "dn_q": 0.0, "up": vdd_logic / 2, "dn": 0.0,
            "up_level": 0.0, "upb_level": 0.0, "dn_level": 0.0, "dnb_level": 0.0}
    return {"pfd_rise": idle | {"ref": vdd_logic, "up_q": vdd_logic}, "pfd_fall": idle}


def edge_commands(name, node, differential=None):
    output = f"sense_{node}" if differential is None else f"sense_{node}_{differential}"
    lines = [f"echo edge {name}", "op", f"print i(vhold_{node})" + ("" if differential is None
                                                                       else f" i(vhold_{differential})"),
             "destroy all"]
    return lines + noise_commands(output, node, EDGE_SWEEP, f"{name}.raw")


def divider_deck(header, cells, run):
    """Both cml_div2 stages and cml_to_cmos as the load, every node of the edges held."""
    exposed = cells + expose(cells, "cml_div2", ("mp", "mn"), "cml_div2_nodes")
    lines = ["* divider edges", header, exposed, "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}"]
    for stage, clock in (("div1", "ring"), ("div2", "div1")):
        lines.append(characterise.place(exposed, "cml_div2_nodes", stage, {
            "inp": f"{clock}p", "inn": f"{clock}n", "rst": "0", "outp": f"{stage}p", "outn": f"{stage}n",
            "vdd": "vdd", "vss": "0", "mp": f"{stage}_mp", "mn": f"{stage}_mn"}))
    lines.append(characterise.place(cells, "cml_to_cmos", "cmos", {"inp": "div2p", "inn": "div2n", "out": "clk4",
                                                                   "vdd": "vdd", "vdd_logic": "vdd_logic",
                                                                   "vss": "0"}))
    states = divider_states(run)
    lines += [hold(node, value) for node, value in states["div1"].items()]
    lines += sense("div1p", "div1n") + sense("div2p", "div2n")
    lines += [".options rshunt=1e9", ".control", "set filetype=binary"]
    for name in ("div1", "div2"):
        lines += [alter(node, value) for node, value in states[name].items()]
        lines += edge_commands(name, f"{name}p", f"{name}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def divider_states(run):
    """Held levels: the slave of the measured stage tracks a settled master, its outputs cross."""
    ring_high, ring_low = run.ring_swing
    high, low = run.divider_swing
    middle = (high + low) / 2
    states = {}
    for name in ("div1", "div2"):
        state = {"ringp": ring_low, "ringn": ring_high}
        for stage in ("div1", "div2"):
            state |= {f"{stage}_mp": high, f"{stage}_mn": low, f"{stage}p": high, f"{stage}n": low}
        if name == "div1":
            state |= {"div1p": middle, "div1n": middle}
        else:
            state |= {"div1p": low, "div1n": high, "div2p": middle, "div2n": middle}
        states[name] = state
    return states


def logic_deck(header, cells, point, vdd_logic):
    """cml_to_cmos into tspc_divm, and tspc_divm into tspc_div2 and a kit flop as the PFD's clock pin."""
    exposed = cells + expose(cells, "cml_to_cmos", ("gp", "gn"), "cml_to_cmos_nodes")
    msel = point.n // 4 - 4
    lines = [f"* logic edges at M = {point.n // 4}", header, kit.stdcells(), exposed, "vsupply vdd 0 {vdd}",
             "vlogic vdd_logic 0 {vdd_logic}", "vreset rst_n 0 0"]
    lines += [f"vmsel{bit} msel{bit} 0 {vdd_logic if msel >> bit & 1 else 0}" for bit in range(3)]
    lines += [characterise.place(exposed, "cml_to_cmos_nodes", "cmos", {
                  "inp": "div2p", "inn": "div2n", "out": "clk4", "vdd": "vdd", "vdd_logic": "vdd_logic", "vss": "0",
                  "gp": "gp", "gn": "gn"}),
              "vdiv2p div2p 0 {vdd}", "vdiv2n div2n 0 {vdd}",
              characterise.place(cells, "tspc_divm", "divm", {"clk": "clk4", "msel0": "msel0", "msel1": "msel1",
                                                              "msel2": "msel2", "rst_n": "rst_n", "out": "fb",
                                                              "vdd_logic": "vdd_logic", "vss": "0"}),
              characterise.place(cells, "tspc_div2", "fb2", {"clk": "fb", "rst_n": "rst_n", "out": "fb2",
                                                             "vdd_logic": "vdd_logic", "vss": "0"}),
              "* fb drives the clock pin of the PFD's kit flop, which this flop stands for",
              "xload load_q fb vdd_logic vdd_logic vdd_logic 0 sg13g2_dfrbpq_1"]
    states = logic_states(vdd_logic)
    lines += [hold(node, value) for node, value in states["cml_to_cmos"].items()]
    lines += sense("clk4") + sense("fb")
    lines += [".options rshunt=1e9", ".control", "set filetype=binary"]
    for name, node in (("cml_to_cmos", "clk4"), ("tspc_divm", "fb")):
        lines += [alter(key, value) for key, value in states[name].items()]
        lines += edge_commands(name, node)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def logic_states(vdd_logic):
    """cml_to_cmos's gates set for a rising clk4; tspc_divm in reset, the state after a rising fb."""
    return {"cml_to_cmos": {"gp": 0.0, "gn": vdd_logic, "clk4": vdd_logic / 2, "fb": vdd_logic},
            "tspc_divm": {"gp": 0.0, "gn": vdd_logic, "clk4": vdd_logic, "fb": vdd_logic / 2}}


def edge_capacitance(frequency, output, referred, low=1e9, high=1e10):
    """Capacitance of a held node from |Y| = output / input-referred noise at two frequencies.

    The noise input is the hold source itself, so the gain is the node's admittance, whose
    conductance drops out of |Y(high)|^2 - |Y(low)|^2.
    """
    magnitude = loglog(np.array([low, high]), frequency, output) / loglog(np.array([low, high]), frequency, referred)
    difference = magnitude[1] - magnitude[0]
    if not difference > 0:
        raise NoiseError("the held node's admittance does not rise with frequency")
    return math.sqrt(difference) / (2 * math.pi * math.sqrt(high ** 2 - low ** 2))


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

    # Kick the free-running ring
    log(f"kicked ring at band {point.band}, vi {point.vi:.3f} V, {corner}")
    times, charges, tail_step, spent["kicks"] = kick_run(header, cells, point, folder / "kicks")
    run = read_kicks(folder / "kicks", times, charges, tail_step, 1 / (point.n * point.f_ref))

    # Hold the ring along its cycle, and ring_bias at the tails
    log(f"ring held at {PHASES} phases, and ring_bias, for .noise")
    spent["ring_noise"] = characterise.run(held_deck(header, cells, point, run), folder / "held", 20)
    spent["tail_noise"] = characterise.run(tail_deck(header, cells, point, run), folder / "tail", 10)

    # Pumps, vmid, level shifters, PFD and dividers
    log("pumps, vmid and level shifters")
    spent["pumps"] = characterise.run_with_aids(pump_deck(header, cells, point, vdd, vdd_logic), folder / "pumps",
                                                "noise pumps")
    log("PFD, divider and logic edges")
    spent["pfd"] = characterise.run(pfd_deck(header, cells, vdd_logic), folder / "pfd", 10)
    spent["dividers"] = characterise.run(divider_deck(header, cells, run), folder / "dividers", 10)
    spent["logic"] = characterise.run(logic_deck(header, cells, point, vdd_logic), folder / "logic", 10)
    if reset_pulse_s is None:
        log("PFD reset pulse")
        spent["reset_pulse"] = characterise.run_with_aids(characterise.pfd_deck(header, cells, vdd),
                                                          folder / "reset_pulse", "reset pulse")
        reset_pulse_s = characterise.reset_pulse(folder / "reset_pulse", vdd)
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
    pumps = folder / "pumps"
    duty = (inputs["reset_pulse_s"] + abs(point.static_error_s)) * point.f_ref
    idle = {}
    for pump in ("pump_st", "pump_prop"):
        frequency, idle[pump], _ = noise_spectrum(pumps / f"{pump}_idle.raw")
        _, both, _ = noise_spectrum(pumps / f"{pump}_both.raw")
        on_white, on_excess = split(frequency, np.maximum(both - idle[pump], 0.0))
        sources[pump] = gated(on_white, loglog(f, frequency, on_excess), duty)
        figures[f"{pump}_on_pa_per_rthz"] = math.sqrt(on_white) * 1e12
    sources["pump_st"] = sources["pump_st"] + loglog(f, frequency, idle["pump_st"])

    # vmid reaches the held vp through R_P and C_P. R_P's own noise is its thermal current, which the
    # idle current at vp, less vmid's share, checks at 1 MHz. Above the R_P C_P corner vmid's share
    # dominates that current, so the difference is not used as the source.
    frequency, vmid_psd, _ = noise_spectrum(pumps / "vmid.raw")
    network = np.abs(point.r_p / (1 + 2j * np.pi * f * point.r_p * point.c_p)) ** 2
    sources["vmid"] = loglog(f, frequency, vmid_psd) / network
    thermal = 4 * BOLTZMANN * (inputs["temp"] + 273.15) / point.r_p
    sources["r_p"] = np.full_like(f, thermal)
    remainder = loglog(1e6, frequency, idle["pump_prop"]) - float(loglog(1e6, f, sources["vmid"]))
    figures |= {"pump_duty_pct": duty * 100, "reset_pulse_ps": inputs["reset_pulse_s"] * 1e12,
                "r_p_over_thermal_1mhz": float(remainder / thermal),
                "vmid_nv_per_rthz_1mhz": math.sqrt(float(loglog(1e6, frequency, vmid_psd))) * 1e9}

    # Edges of the dividers, the PFD and the level shifters
    swings = {"cml_div2": 2 * (run.divider_swing[0] - run.divider_swing[1]), "cml_to_cmos": inputs["vdd_logic"],
              "tspc_divm": inputs["vdd_logic"], "pfd": inputs["vdd_logic"], "level_up": inputs["vdd"]}
    places = {"div1": "dividers", "div2": "dividers", "cml_to_cmos": "logic", "tspc_divm": "logic",
              "pfd_rise": "pfd", "pfd_fall": "pfd", "level_rise": "pumps", "level_fall": "pumps"}
    variance, slow = 0.0, np.zeros_like(f)
    for name, (cell, stages, count) in EDGES.items():
        one, low = edge_noise(folder / places[name], name, swings[cell], stages, f, cell == "cml_div2")
        variance += count * one
        slow = slow + count * low
        figures[f"edge_{name}_fs"] = math.sqrt(one) * 1e15
    sources["dividers_pfd"] = sampled_phase_psd(f, variance, slow, point.f_ref)
    figures["edges_fs"] = math.sqrt(variance) * 1e15

    # Reference, assumed
    sources["reference"] = reference_psd(f)
    figures |= {f"cpu_{name}_s": value for name, value in inputs["cpu_s"].items()}
    return combine(point, f, {name: sources[name] for name in SOURCES}, carrier, inputs["corner"], figures)


def edge_noise(folder, name, swing, stages, f, differential=False):
    """White variance and slow timing PSD of one edge from its held-output runs."""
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
    current = abs(currents[0] - currents[1]) if differential else abs(currents[0])
    frequency, psd, referred = noise_spectrum(folder / f"{name}.raw")
    white, excess = split(frequency[frequency <= 1e9], psd[frequency <= 1e9])
    return edge_timing(white, loglog(f, frequency, np.maximum(psd - white, 0)),
                       edge_capacitance(frequency, psd, referred), current, swing, stages)
