"""Transistor wake run"""

import os
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from errclk import kit, ring_runs, start
from errclk import measure as waves
from errclk.model import SEARCH_HALF, band_search
from errclk.ring_runs import Ring

ROOT = Path(__file__).resolve().parents[2]
TOP = ROOT / "spice" / "errclk.spice"
CELLS = ["bias_gen", "pump_st", "pump_prop", "loop_filter", "ring_osc", "ring_bias", "cml_div2", "cml_to_cmos",
         "tspc_divm", "tspc_div2", "pfd", "level_up", "cml_outbuf"]

F_REF = 125e6
T_REF = 1 / F_REF
N = 24
DIVIDES = (16, 20, 24, 28, 32)
MSEL = N // 4 - 4
F_TARGET = N * F_REF

# Wake sequence. The reference edge at FIRST_EDGE issues ring_en, the fourth edge after it is t0.
FIRST_EDGE = 0.5e-9
WAKE_CYCLES = 4
# The controller's outputs follow their clock edge by a kit flop's clock-to-output delay and
# leave through about 1 kohm with 50 ps edges.
CONTROLLER_DELAY = 0.2e-9
CONTROL_EDGE = 50e-12
CONTROL_RESISTANCE = 1e3
REF_EDGE = 100e-12
REF_RESISTANCE = 50
# The first reference edge that the PFD compares after its release
FIRST_COMPARE = FIRST_EDGE + (WAKE_CYCLES + 1) * T_REF
# A run stops just after the reference edge that samples its last compare, and a little off the
# step grid, because ngspice fails on a last step of 1e-23 s when the stop time falls on a whole
# number of capped steps.
AFTER_SAMPLE = 0.2e-9 + 1.7e-12

# Step cap of the wake run. At 10 ps, 33 steps a cycle at 3.0 GHz, the ring runs about 0.3 % slower
# than in the band runs at 50 steps a cycle, which moves the first fb edge by about 25 ps.
MAX_STEP = 10e-12

# Band pick at vmid: two bands to interpolate, then the candidates around the estimate. The search
# deck's step is set for 6.5 GHz, which leaves band 18 at ff_cold (9.1 GHz) 36 steps a period,
# enough for an estimate, and its length for band 6 at ss_hot (1.36 GHz).
SEARCH_BANDS = (6, 18)
SEARCH_SPAN = (6.5e9, 1.2e9)
SEARCH_TRIES = 3
GAIN_STEP = 0.1
GAIN_BOUND = 1.5e9
RUN_MARGIN = 1.25
VI_LOW, VI_HIGH = 0.9, 2.4

# v_i and c_pi are preset with nothing of the bench left on them after the power-up, and v_i must
# sit this close to its preset when the sequence starts
PRESET_TOLERANCE = 5e-3

# Pump currents: sourcing until SOURCE_END, sinking until SINK_END, each averaged over its last AVERAGE
SOURCE_END = 20e-9
SINK_END = 40e-9
AVERAGE = 5e-9
PUMP_STEP = 50e-12

# Figures
FIRST_ERROR_BOUND = 1.2e-9
# The ring must run within this share of its target after the release, which moves the first fb
# edge by at most 120 ps at N = 24. The step cap alone takes 0.3 % off, and a v_i preset from a
# coarse gain more.
RING_TOLERANCE = 0.015
RESTART_TOLERANCE = 0.1
FINAL_WINDOW = 3e-9
FINAL_HALF_CYCLES = 6
SMALLEST_SWING = 0.02
DELIVERY_SHARE = 0.5
# A cml_div2 stage has moved once its output is this far past zero on the side away from its rest
TOGGLE_LEVEL = 0.1

# lock_detect samples phase_good on the rising reference edge. The level is read this long before
# the edge's crossing, which no flop behind that edge can have changed yet, and must be a clean
# logic level.
SAMPLE_LEAD = 50e-12
LOGIC_LOW, LOGIC_HIGH = 0.3, 0.7

# First error minus wait must agree over the phases within this. It spread by at most 0.95 ps over
# the four phases of the ss_hot sweep at N = 16, 24 and 32, where the ring moves against a fixed
# step grid, and a lost or added ring pulse moves it by a ring period, 250 ps or more.
LINEARITY_TOLERANCE = 10e-12

# The ngspice runs' CPU time is read from /proc this often while they run
CPU_POLL = 0.25


class WakeError(RuntimeError):
    pass


LOG_LOCK = threading.Lock()


def log(text):
    # Write each line whole, since the sweep's threads log at once
    with LOG_LOCK:
        sys.stderr.write(f"wake: {text}\n")
        sys.stderr.flush()


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Measurements

def half_cycle_peaks(t, v, start):
    """Peak magnitude of a zero-centred signal in each half cycle after start, with its time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = t >= start
    t, v = t[inside], v[inside]
    if len(t) < 3:
        raise waves.MeasureError("no samples after the start")
    sign = np.sign(v)
    crossings = np.where(sign[1:] * sign[:-1] < 0)[0] + 1
    times, peaks = [], []
    for first, last in zip(crossings[:-1], crossings[1:]):
        segment = np.abs(v[first:last])
        top = int(np.argmax(segment))
        times.append(t[first + top])
        peaks.append(segment[top])
    return np.array(times), np.array(peaks)


def restart_time(t, v, enabled, tolerance=RESTART_TOLERANCE, window=FINAL_WINDOW, least=FINAL_HALF_CYCLES,
                 smallest=SMALLEST_SWING):
    """Time from enabled until the half-cycle peaks of v stay within tolerance of their final value.

    Returns (restart time, final peak). The final peak is the median over the last window, which
    must hold at least `least` half cycles, all within tolerance, drift by less than half the
    tolerance across it, and exceed `smallest`.
    """
    times, peaks = half_cycle_peaks(t, v, enabled)
    end = np.asarray(t, dtype=float)[-1]
    last = times > end - window
    if last.sum() < least:
        raise waves.MeasureError(f"only {last.sum()} half cycles in the last {window * 1e9:.1f} ns, "
                                 "so the ring did not run")
    spacing = float(np.median(np.diff(times[last])))
    if end - times[-1] > 3 * spacing:
        raise waves.MeasureError(f"the ring stopped {(end - times[-1]) * 1e9:.2f} ns before the end")
    final = float(np.median(peaks[last]))
    if final < smallest:
        raise waves.MeasureError(f"the running peak is {final * 1e3:.1f} mV, below {smallest * 1e3:.0f} mV")
    outside = np.abs(peaks - final) > tolerance * final
    drift = np.polyfit(times[last], peaks[last], 1)[0] * window
    if outside[last].any() or abs(drift) > tolerance / 2 * final:
        raise waves.MeasureError("the swing is still moving in the last window")

    # The restart is the first peak of the run that stays inside to the end
    if not outside.any():
        return float(times[0] - enabled), final
    settled = int(np.where(outside)[0][-1]) + 1
    return float(times[settled] - enabled), final


def single_crossing(t, v, level, rising):
    """The one time at which v crosses level in the given direction."""
    found = waves.edges(t, v, level, rising=rising)
    if len(found) != 1:
        raise waves.MeasureError(f"expected one {'rising' if rising else 'falling'} crossing, found {len(found)}")
    return float(found[0])


def first_error(ref_edges, fb_edges, divider_release, pfd_release, period=T_REF):
    """First fb edge after the divider release minus the first reference edge after the PFD release.

    Positive when fb lags. The pair must lie within half a reference period, and fb must not rise
    before the PFD is released, because the PFD would then compare another pair.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if pfd_release < divider_release:
        raise waves.MeasureError("the PFD was released before the dividers")
    compared = ref_edges[ref_edges > pfd_release]
    if len(compared) == 0:
        raise waves.MeasureError("no reference edge after the PFD release")
    first = fb_edges[fb_edges > divider_release]
    if len(first) == 0:
        raise waves.MeasureError("no fb edge after the divider release")
    if first[0] < pfd_release:
        raise waves.MeasureError(f"fb rose {(pfd_release - first[0]) * 1e9:.2f} ns before the PFD release")
    error = float(first[0] - compared[0])
    if abs(error) >= period / 2:
        raise waves.MeasureError(f"the first fb edge is {error * 1e9:.2f} ns from the compared reference edge")
    return error, float(compared[0]), float(first[0])


# The first count after the release is two ring periods short of N. The second stage toggles on the
# first stage's first edge and clk4 first rises on its second toggle, so the first fb edge follows the
# (N - 1)-th falling ring edge from the counted one, by the dividers' own delay.
FIRST_COUNT_SHORT = 1


def divider_latency(ring_falls, first_fb, counted, count=N - FIRST_COUNT_SHORT):
    """(first fb edge minus the count-th falling ring edge of the count, ring frequency over them).

    The count starts with the counted edge, the falling ring edge that clocked the first stage's
    first toggle.
    """
    ring_falls = np.asarray(ring_falls, dtype=float)
    inside = ring_falls[(ring_falls >= counted - 1e-15) & (ring_falls <= first_fb)]
    if len(inside) < count:
        raise waves.MeasureError(f"only {len(inside)} falling ring edges from the counted one to the first fb edge, "
                                 f"{count} expected")
    frequency = (count - 1) / (inside[count - 1] - inside[0])
    return float(first_fb - inside[count - 1]), float(frequency)


def first_toggle(t, v, after, level=TOGGLE_LEVEL, what="signal"):
    """Zero crossing of a differential output that starts its first move away from its rest side.

    The rest side is the sign of v at the time given. A move counts once v is level past zero on the
    other side, so a mid-swing output that regenerates towards its own side is not a move.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not np.all(np.isfinite(v)):
        raise waves.MeasureError(f"no trace of {what}")
    if not t[0] <= after < t[-1]:
        raise waves.MeasureError(f"the trace of {what} does not hold {after * 1e9:.2f} ns")
    rest = np.sign(np.interp(after, t, v))
    if rest == 0:
        raise waves.MeasureError(f"{what} rests at zero, on neither side")
    inside = np.where(t > after)[0]
    beyond = inside[-rest * v[inside] >= level]
    if len(beyond) == 0:
        raise waves.MeasureError(f"{what} does not move after {after * 1e9:.2f} ns")

    # Walk back to the zero crossing that led there
    index = int(beyond[0])
    while t[index - 1] > after and -rest * v[index - 1] > 0:
        index -= 1
    if -rest * v[index - 1] > 0:
        return float(after)
    fraction = v[index - 1] / (v[index - 1] - v[index])
    return float(t[index - 1] + fraction * (t[index] - t[index - 1]))


def release_path(time, div1, div2, clk4, ring, released, first_fb, vdd_logic):
    """Times from the divider release (div_rst_n crossing) to the first move of each stage, in s.

    div1 and div2 are the differential outputs of the cml_div2 stages, each starting from its rest
    side. counted_edge_s is the last falling ring crossing before the first stage's first toggle,
    the ring edge that the count starts from. clk4_before_fb counts the clk4 edges up to the first
    fb edge.
    """
    first_div1 = first_toggle(time, div1, released, what="the first cml_div2")
    first_div2 = first_toggle(time, div2, released, what="the second cml_div2")
    clk4_edges = waves.edges(time, clk4, vdd_logic / 2, hysteresis=0.1 * vdd_logic)
    clk4_edges = clk4_edges[clk4_edges > released]
    if len(clk4_edges) == 0 or clk4_edges[0] > first_fb:
        raise waves.MeasureError("clk4 does not rise between the release and the first fb edge")
    ring_falls = waves.edges(time, ring, 0.0, rising=False)
    counted = ring_falls[ring_falls < first_div1]
    if len(counted) == 0:
        raise waves.MeasureError("no falling ring edge before the first toggle")
    return {"counted_edge_s": float(counted[-1] - released), "div1_s": float(first_div1 - released),
            "div2_s": float(first_div2 - released), "clk4_s": float(clk4_edges[0] - released),
            "clk4_before_fb": int(np.sum(clk4_edges <= first_fb))}


def ring_on_target(frequency, target=F_TARGET, tolerance=RING_TOLERANCE):
    """The ring frequency after the release, which must lie within tolerance of the target."""
    if not np.isfinite(frequency) or abs(frequency / target - 1) > tolerance:
        raise waves.MeasureError(f"the ring runs at {frequency / 1e9:.4f} GHz after the release, more than "
                                 f"{tolerance * 100:g} % from {target / 1e9:.3f} GHz")
    return float(frequency)


def first_delivery(t, current, start, threshold):
    """First time after start at which |current| reaches threshold, interpolated between samples."""
    if not threshold > 0:
        raise waves.MeasureError("the delivery threshold must be positive")
    t = np.asarray(t, dtype=float)
    magnitude = np.abs(np.asarray(current, dtype=float))
    if t.shape != magnitude.shape:
        raise waves.MeasureError("current and time differ in length")
    above = np.where((t >= start) & (magnitude >= threshold))[0]
    if len(above) == 0:
        raise waves.MeasureError(f"the current never reaches {threshold * 1e6:.1f} uA after {start * 1e9:.2f} ns")
    index = int(above[0])
    if index == 0 or t[index - 1] < start:
        return float(max(t[index], start))
    fraction = (threshold - magnitude[index - 1]) / (magnitude[index] - magnitude[index - 1])
    return float(t[index - 1] + fraction * (t[index] - t[index - 1]))


def compared_errors(ref_edges, fb_edges, pfd_release, compares, period=T_REF):
    """fb edge minus the reference edge that it pairs with, within half a period, for each of the
    first `compares` reference edges after the PFD release. Positive when fb lags."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    compared = ref_edges[ref_edges > pfd_release][:compares]
    if compares < 1 or len(compared) < compares:
        raise waves.MeasureError(f"{len(compared)} reference edges after the PFD release, {compares} compares needed")
    errors = []
    for index, edge in enumerate(compared):
        near = fb_edges[np.abs(fb_edges - edge) < period / 2]
        if len(near) != 1:
            raise waves.MeasureError(f"compare {index} at {edge * 1e9:.2f} ns has {len(near)} fb edges within half "
                                     "a period")
        errors.append(float(near[0] - edge))
    return errors


def phase_good_samples(time, good, ref_edges, pfd_release, compares, vdd_logic, lead=SAMPLE_LEAD):
    """phase_good as lock_detect samples it, True while set, one sample a compare.

    The sample of compare k is the level just before the rising reference edge after compare k's,
    when both phase-good flops have taken that compare. It must be a clean logic level.
    """
    time = np.asarray(time, dtype=float)
    good = np.asarray(good, dtype=float)
    if time.ndim != 1 or time.shape != good.shape or len(time) < 2 or not np.all(np.isfinite(good)):
        raise waves.MeasureError("no phase_good trace to sample")
    edges = np.asarray(ref_edges, dtype=float)
    edges = edges[edges > pfd_release]
    if len(edges) < compares + 1:
        raise waves.MeasureError(f"{len(edges)} reference edges after the PFD release, {compares + 1} needed to "
                                 f"sample {compares} compares")
    samples = []
    for index, edge in enumerate(edges[1:compares + 1]):
        moment = edge - lead
        if not time[0] <= moment <= time[-1]:
            raise waves.MeasureError(f"the run does not hold the sample of compare {index}")
        level = float(np.interp(moment, time, good)) / vdd_logic
        if LOGIC_LOW < level < LOGIC_HIGH:
            raise waves.MeasureError(f"phase_good is at {level * vdd_logic:.3f} V when compare {index} is sampled, "
                                     "neither low nor high")
        samples.append(level >= LOGIC_HIGH)
    return samples


def longest_low_run(samples):
    """Most phase_good samples low in a row."""
    longest = current = 0
    for sample in samples:
        if not isinstance(sample, (bool, np.bool_)):
            raise waves.MeasureError(f"a phase_good sample must be True or False, not {sample!r}")
        current = 0 if sample else current + 1
        longest = max(longest, current)
    return longest


def linearity(first_errors, waits, ring_period, tolerance=LINEARITY_TOLERANCE):
    """(spread of first error minus wait over the phases, True when the first error follows the wait).

    The first error moves one for one with the wait while the dividers count from the first ring edge
    after the release. The waits of P equally spaced phases then span (P - 1) / P of a ring period.
    """
    errors = np.asarray(first_errors, dtype=float)
    waits = np.asarray(waits, dtype=float)
    if len(errors) == 0 or errors.shape != waits.shape:
        raise waves.MeasureError("linearity needs one first error and one wait a phase")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(waits)) and ring_period > 0):
        raise waves.MeasureError("linearity got values that are not finite")
    spread = float(np.ptp(errors - waits))
    span = (len(waits) - 1) / len(waits) * ring_period
    return spread, bool(spread <= tolerance and np.ptp(waits) <= span + tolerance)


# Netlist helpers

def header_value(header, name):
    found = re.findall(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)", header, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise WakeError(f"the corner header sets no {name}")
    return float(found[-1])


def ports(text, cell):
    """Port names of a subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", joined, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise WakeError(f"no subcircuit {cell}")
    return found.group(1).split()


def metered_top(cells, text=None):
    """The errclk top level with a zero-volt meter on each pump output."""
    text = TOP.read_text() if text is None else text
    lines = re.sub(r"\n\+", " ", text).split("\n")
    meters = []
    for pump, short in (("pump_prop", "prop"), ("pump_st", "st")):
        place = ports(cells, pump).index("out") + 1
        hits = [number for number, line in enumerate(lines) if line.split()[-1:] == [pump]]
        if len(hits) != 1:
            raise WakeError(f"the top level holds {len(hits)} instances of {pump}")
        words = lines[hits[0]].split()
        node = words[place]
        words[place] = f"{node}_{short}_meter"
        lines[hits[0]] = " ".join(words)
        meters.append(f"vmeter_{short} {node}_{short}_meter {node} 0")
    end = next(number for number, line in enumerate(lines) if line.lower().startswith(".ends"))
    return "\n".join(lines[:end] + ["* zero-volt meters on the pump outputs"] + meters + lines[end:]) + "\n"


def instance_nodes(top, cell, cells, instance=None):
    """{port: node} of the one instance of cell in the top level, or of the instance named."""
    lines = re.sub(r"\n\+", " ", top).split("\n")
    hits = [line.split() for line in lines if line.split()[-1:] == [cell]
            and (instance is None or line.split()[0].lower() == instance.lower())]
    if len(hits) != 1:
        raise WakeError(f"the top level holds {len(hits)} instances of {cell}"
                        + (f" named {instance}" if instance else ""))
    names = ports(cells, cell)
    if len(hits[0]) != len(names) + 2:
        raise WakeError(f"the {cell} instance has {len(hits[0]) - 2} nodes for {len(names)} ports")
    return dict(zip(names, hits[0][1:-1]))


def probes(top, cells):
    """Nodes of the release path in the wake deck: the divider reset, both cml_div2 outputs and clk4.

    The reset is a port of errclk, which the wake deck wires to a node of the same name.
    """
    first = instance_nodes(top, "cml_div2", cells, "xdiv1")
    second = instance_nodes(top, "cml_div2", cells, "xdiv2")
    counted = instance_nodes(top, "tspc_divm", cells)
    reset = first["rst_n"]
    if second["rst_n"] != reset or counted["rst_n"] != reset:
        raise WakeError("the divider stages take different resets")
    if reset not in ports(top, "errclk"):
        raise WakeError(f"the divider reset {reset} is not a port of errclk")
    names = {"div1p": first["outp"], "div1n": first["outn"], "div2p": second["outp"], "div2n": second["outn"],
             "clk4": counted["clk"]}
    return {"reset": reset} | {key: f"xpll.{node}" for key, node in names.items()}


def band_levels(band):
    return [(band >> bit) & 1 for bit in range(5)]


# Band pick

def nearest_band(frequencies, target):
    """(band nearest target, True unless a band beyond the run ones might be nearer).

    frequencies holds consecutive bands. The nearest one is settled when it has a run
    neighbour on each side, or when it is band 0 or band 31.
    """
    if not frequencies:
        raise WakeError("no band runs to choose from")
    bands = sorted(frequencies)
    if bands != list(range(bands[0], bands[-1] + 1)):
        raise WakeError(f"the band runs are not consecutive: {bands}")
    chosen = min(bands, key=lambda band: abs(frequencies[band] - target))
    settled = bands[0] < chosen < bands[-1] or chosen == bands[0] == 0 or chosen == bands[-1] == 31
    return chosen, settled


@dataclass
class BandPick:
    """The band nearest the target at vmid, with its gains measured on it."""
    band: int
    f_mid: float
    vmid: float
    k_i: float
    k_p: float = None
    frequencies: dict = field(default_factory=dict)
    decks: int = 0
    rings: int = 0
    cpu_s: float = 0.0


def run_span(expected):
    """(fastest, slowest) of a ring deck whose rings are expected near these frequencies."""
    return RUN_MARGIN * max(expected), min(expected) / RUN_MARGIN


def gain_rings(band, vmid, vp_gain):
    """Rings of one band GAIN_STEP either side of vmid in v_i, and in v_p when asked."""
    rings = [Ring(band, vmid - GAIN_STEP), Ring(band, vmid + GAIN_STEP)]
    if vp_gain:
        rings += [Ring(band, None, vmid - GAIN_STEP), Ring(band, None, vmid + GAIN_STEP)]
    return rings


def gains(found, band, vmid, vp_gain):
    """(K_I, K_P) in Hz/V from the gain rings of band among found {Ring: RingResult}."""
    def slope(low, high):
        return (found[high].frequency_hz - found[low].frequency_hz) / (2 * GAIN_STEP)
    rings = gain_rings(band, vmid, vp_gain)
    k_i = slope(rings[0], rings[1])
    k_p = slope(rings[2], rings[3]) if vp_gain else None
    return k_i, k_p


def search_rings(header, cells, folder):
    """({Ring: RingResult} of SEARCH_BANDS at vmid, CPU seconds) from one ring deck."""
    low, high = SEARCH_BANDS
    results, spent = ring_runs.run(header, cells, Path(folder) / "search", [Ring(low), Ring(high)], *SEARCH_SPAN,
                                   title="band pick, search")
    return {result.ring: result for result in results}, spent


def pick_band(header, cells, folder, target=F_TARGET, vp_gain=False, report=None, search=None, workers=1):
    """BandPick of the band nearest target at vmid, from ring runs on the power-up start.

    Bands SEARCH_BANDS at vmid give a first estimate; the estimate and its neighbours run at vmid
    with the gain rings of the estimate, and the trio moves until it brackets the target. Gains
    are measured on the band that is chosen, with one more deck when that is not the estimate.
    search holds the search bands' results when a caller has run them for several targets.
    workers above one splits each deck's rings into that many decks at once, each ring with its
    own bias as in one deck.
    """
    report = report or log
    folder = Path(folder)
    pick = BandPick(band=-1, f_mid=0.0, vmid=0.0, k_i=0.0)

    def ring_deck(name, rings, span):
        fastest, slowest = span
        parts = ring_runs.split(rings, workers)
        names = [name] if len(parts) == 1 else [f"{name}_{index}" for index in range(len(parts))]
        with ThreadPoolExecutor(max_workers=len(parts)) as pool:
            futures = [pool.submit(ring_runs.run, header, cells, folder / part_name, part, fastest, slowest,
                                   title=f"band pick, {part_name}") for part_name, part in zip(names, parts)]
            wait(futures)
            outcomes = [future.result() for future in futures]
        found = {}
        for results, spent in outcomes:
            pick.decks += 1
            pick.cpu_s += spent
            found |= {result.ring: result for result in results}
        pick.rings += len(rings)
        return found

    # Estimate the band from two runs at vmid
    low, high = SEARCH_BANDS
    if search is None:
        found = ring_deck("search", [Ring(low), Ring(high)], SEARCH_SPAN)
    else:
        found = dict(search)
        if Ring(low) not in found or Ring(high) not in found:
            raise WakeError(f"the search results do not hold bands {low} and {high} at vmid")
    f_low, f_high = found[Ring(low)].frequency_hz, found[Ring(high)].frequency_hz
    vmid = float(np.mean([found[Ring(band)].vi_v for band in SEARCH_BANDS]))
    step = (f_high - f_low) / (high - low)
    if not step > 0:
        raise WakeError(f"band {high} does not run faster than band {low}")
    guess = int(np.clip(round(low + (target - f_low) / step), 0, 31))
    report(f"bands {low} and {high} at {f_low / 1e9:.3f} and {f_high / 1e9:.3f} GHz, v_i at vmid {vmid:.4f} V, "
           f"trying band {guess}")

    # Run the estimate and its neighbours until the trio brackets the target
    at_mid = {}
    for attempt in range(SEARCH_TRIES):
        trio = [band for band in (guess - 1, guess, guess + 1) if 0 <= band <= 31 and band not in at_mid]
        rings = [Ring(band) for band in trio] + gain_rings(guess, vmid, vp_gain)
        centre = at_mid.get(guess, f_low + step * (guess - low))
        expected = [centre - step, centre + step, centre - GAIN_STEP * GAIN_BOUND, centre + GAIN_STEP * GAIN_BOUND]
        found |= ring_deck(f"trio{attempt}", rings, run_span(expected))
        at_mid |= {band: found[Ring(band)].frequency_hz for band in trio}
        report("  " + "  ".join(f"band {band} {at_mid[band] / 1e9:.3f}" for band in sorted(at_mid)) + " GHz")
        window = {band: at_mid[band] for band in range(guess - 1, guess + 2) if band in at_mid}
        chosen, settled = nearest_band(window, target)
        if settled:
            break
        guess = chosen
    else:
        raise WakeError(f"no band brackets {target / 1e9:.3f} GHz after {SEARCH_TRIES} decks")

    # Measure the gains on the chosen band
    if any(ring not in found for ring in gain_rings(chosen, vmid, vp_gain)):
        f_chosen = at_mid[chosen]
        found |= ring_deck("gains", gain_rings(chosen, vmid, vp_gain),
                           run_span([f_chosen - GAIN_STEP * GAIN_BOUND, f_chosen + GAIN_STEP * GAIN_BOUND]))
    k_i, k_p = gains(found, chosen, vmid, vp_gain)
    pick.band, pick.f_mid, pick.vmid, pick.k_i, pick.k_p = chosen, at_mid[chosen], vmid, k_i, k_p
    pick.frequencies = dict(sorted(at_mid.items()))
    return pick


def pick_from_table(table, target=F_TARGET, n=N):
    """BandPick of the band nearest target at vmid from a ring table measured at the same corner.

    The band is settled when the table holds both its neighbours at vmid. Otherwise the band that
    the table's band search leaves at N is taken, as the controller's search would wake in it. The
    band needs runs along v_i, whose law gives K_I at vmid.
    """
    centres = {band: frequency for band, vi, vp, frequency in table.runs if vi is None and vp is None}
    if not centres:
        raise WakeError("the ring table holds no band at vmid")
    chosen = min(centres, key=lambda band: abs(centres[band] - target))
    window = {band: centres[band] for band in range(chosen - 1, chosen + 2) if band in centres}

    # Fall back on the band search over the table's runs where a neighbour was never run
    if not nearest_band(window, target)[1]:
        search = band_search(lambda band: SEARCH_HALF * centres[band] / (n * F_REF) if band in centres else None)
        if search.unknown or len(search.chosen) != 1:
            raise WakeError(f"the ring table does not hold both neighbours of band {chosen} at vmid, and its search "
                            f"at N = {n} needs bands {sorted(search.unknown)} that it never ran")
        (searched,) = search.chosen
        log(f"the ring table does not hold both neighbours of band {chosen} at vmid, so the band that its search "
            f"leaves at N = {n} is taken: {searched}")
        chosen = searched
        if chosen not in centres:
            raise WakeError(f"the ring table's search at N = {n} leaves band {chosen}, which it never ran at vmid")
        window = {band: centres[band] for band in range(chosen - 1, chosen + 2) if band in centres}
    if table.span(chosen, "vi") is None:
        raise WakeError(f"the ring table holds no runs of band {chosen} along v_i")
    f_mid, k_i, k_p = table.evaluate(chosen, table.vmid_vi, table.vmid_vp, strict=True)
    return BandPick(band=chosen, f_mid=float(f_mid), vmid=float(table.vmid_vi), k_i=float(k_i), k_p=float(k_p),
                    frequencies=dict(sorted(window.items())))


# Pump currents

def pump_deck(header, cells, vi, msel=MSEL):
    """bias_gen and both pumps at msel with their outputs held, sourcing, then sinking."""
    levels = ["{vdd}" if msel >> bit & 1 else "0" for bit in range(3)]
    switch = f"{SOURCE_END:.6e} {{level}} {SOURCE_END + CONTROL_EDGE:.6e} {{other}}"

    def source(name, node, level, other):
        return f"v{name} {node} 0 pwl(0 {level} " + switch.format(level=level, other=other) + ")"
    lines = ["* pump currents", header, cells, "vsupply vdd 0 {vdd}",
             *(f"vmsel{bit} msel{bit} 0 {level}" for bit, level in enumerate(levels)),
             "ven en 0 {vdd}",
             source("up", "up", "{vdd}", "0"), source("upb", "upb", "0", "{vdd}"),
             source("dn", "dn", "0", "{vdd}"), source("dnb", "dnb", "{vdd}", "0"),
             "xbias msel0 msel1 msel2 iprop ist vmid vdd 0 bias_gen",
             "xprop up upb dn dnb en iprop prop_out vdd 0 pump_prop",
             "xst up upb dn dnb en ist st_out vdd 0 pump_st",
             "vprop prop_out 0 {vdd/2}", f"vst st_out 0 {vi:.4f}",
             ".options method=trap klu", ".save time i(vprop) i(vst)",
             f".tran 5p {SINK_END:.6e} 0 {PUMP_STEP:.3e}",
             ".control", "set filetype=binary", "run", "write pumps.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_current(time, current, end, span=AVERAGE):
    """Mean of current over the last span before end, in A."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= end - span) & (time <= end)
    if inside.sum() < 3:
        raise waves.MeasureError(f"fewer than three samples in the {span * 1e9:.1f} ns before {end * 1e9:.1f} ns")
    if not np.all(np.isfinite(current[inside])):
        raise waves.MeasureError("the pump current is not finite")
    return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def nominal_currents(header, cells, folder, vi, msel=MSEL):
    """The smaller of each pump's source and sink currents at msel, in A."""
    kit.run(start.deck(pump_deck(header, cells, vi, msel)), folder)
    data = waves.read_raw(Path(folder) / "pumps.raw")
    time = start.sequence(waves.vector(data, "time"))
    found = []
    for name in ("vprop", "vst"):
        current = waves.vector(data, f"i({name})")
        found.append(min(abs(settled_current(time, current, SOURCE_END)),
                         abs(settled_current(time, current, SINK_END))))
    return tuple(found)


# Wake run

def msel_of(n):
    """msel of a divide ratio N, which must be one of DIVIDES."""
    if n not in DIVIDES:
        raise WakeError(f"N = {n} is not one of {', '.join(str(divide) for divide in DIVIDES)}")
    return n // 4 - 4


def run_stop(compares):
    """Stop of a wake run just after the reference edge that samples its last compare."""
    if compares < 1:
        raise WakeError("a wake run reads at least one compare")
    return FIRST_COMPARE + compares * T_REF + AFTER_SAMPLE


# Cells whose HBTs the wake deck runs at the ambient temperature (see isothermal)
ISOTHERMAL = ("cml_div2", "cml_outbuf")


def isothermal(cells, names=ISOTHERMAL):
    """The cells with every npn13G2 instance inside the subcircuits named at the ambient temperature
    (selft=0).

    With the kit's self-heating on, wake runs stop where a Newton step hands the model's temperature
    limiting a NaN ("The temperature limiting function received NaN"): at xdiv2's xqshn at the
    dividers' release at tt and ff_cold, and, with the dividers alone isothermal, at the output
    buffer's tail in the power-up at ff_cold. The kit's maintainers answer that message with selft=0.
    The ring keeps self-heating, since it moves the ring's frequency, which the ring table measures
    with it on: with every HBT of the deck isothermal, the first error at N = 24, phase 0 moved by
    251 ps at ff_cold and 109 ps at tt from the runs with the dividers alone isothermal. The dividers
    and the buffer only load the ring, and power comes from the benches that keep self-heating on."""
    lines = re.sub(r"\n\+\s*", " ", cells).split("\n")
    inside = None
    for number, line in enumerate(lines):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            inside = words[1]
        elif first == ".ends":
            inside = None
        elif (inside in names and first[:1] == "x" and "npn13g2" in (word.lower() for word in words[1:])
              and not any(word.lower().startswith("selft=") for word in words)):
            lines[number] = line.rstrip() + " selft=0"
    return "\n".join(lines)


def wake_deck(header, cells, top, band, stop, msel=MSEL, ring_shift=0.0):
    """The whole loop in standby, woken by the controller's sequence from the first reference edge,
    with ring_en's edge ring_shift later than the controller issues it."""
    logic = "{vdd_logic}"
    t0 = FIRST_EDGE + WAKE_CYCLES * T_REF
    moves = {"ring_en": FIRST_EDGE + ring_shift, "div_rst_n": t0, "pfd_rst": t0 + T_REF / 2,
             "pump_en": t0 + T_REF / 2, "int_iso": t0 + T_REF / 2, "prop_reset": t0 + T_REF / 2}
    lines = ["* errclk wake from standby", header, kit.stdcells(), isothermal(cells), top,
             "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}",
             "* reference through 50 ohm with 100 ps edges",
             f"vref ref_source 0 pulse(0 {logic} {FIRST_EDGE - REF_EDGE / 2:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
             f"{T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})",
             f"rref ref_source ref {REF_RESISTANCE}",
             "* static controls"]
    static = {f"band{bit}": level for bit, level in enumerate(band_levels(band))}
    static |= {f"msel{bit}": msel >> bit & 1 for bit in range(3)} | {"vint_force": start.STANDBY["vint_force"]}
    lines += [f"v{name} {name} 0 {logic if level else 0}" for name, level in static.items()]
    lines.append("* controls from the controller, each a clock-to-output delay after its edge")
    for name, edge in moves.items():
        begin = edge + CONTROLLER_DELAY - CONTROL_EDGE / 2
        before, after = (logic, 0) if start.STANDBY[name] else (0, logic)
        lines += [f"v{name} {name}_source 0 pwl(0 {before} {begin:.6e} {before} {begin + CONTROL_EDGE:.6e} {after})",
                  f"r{name} {name}_source {name} {CONTROL_RESISTANCE:g}"]
    names = ports(top, "errclk")
    nodes = {name: name for name in names} | {"vss": "0"}
    saved = ["v(ref)", "v(xpll.fb)", "v(xpll.ringp)", "v(xpll.ringn)", "v(ring_en)", "v(div_rst_n)", "v(pfd_rst)",
             "v(phase_good)", "v(xpll.up)", "v(xpll.dn)", "v(xpll.vi)", "v(xpll.vp)", "i(v.xpll.vmeter_prop)",
             "i(v.xpll.vmeter_st)"] + [f"v({node})" for node in probes(top, cells).values()]
    lines += ["* link load of 200 fF a side, and one logic input on each output to the controller",
              "xload_p outp 0 cap_cmim w=11.5u l=11.5u", "xload_n outn 0 cap_cmim w=11.5u l=11.5u",
              "xlogic_fb2 fb2_in fb2 vdd_logic 0 sg13g2_inv_1",
              "xlogic_good good_in phase_good vdd_logic 0 sg13g2_inv_1",
              "xpll " + " ".join(nodes[name] for name in names) + " errclk",
              ".options method=trap klu",
              ".save " + " ".join(dict.fromkeys(saved)),
              f".tran 5p {stop:.6e} 0 {MAX_STEP:.4e}",
              ".control", "set filetype=binary", "run", "write wake.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wake_presets(top, cells, vi):
    """C_I holds the lock point while int_iso isolates it, and the pump side of the isolation gate,
    which has no DC path in standby, starts where it was left when the gate opened."""
    held = instance_nodes(top, "loop_filter", cells)
    return {f"xpll.{held['vi']}": vi, f"xpll.{held['cpi']}": vi}


def preset_held(time, vi, preset, tolerance=PRESET_TOLERANCE):
    """v_i where the sequence starts, which must lie within tolerance of its preset."""
    time = np.asarray(time, dtype=float)
    vi = np.asarray(vi, dtype=float)
    if len(time) == 0 or time.shape != vi.shape or not np.all(np.isfinite(vi)):
        raise waves.MeasureError("no v_i trace to check the preset on")
    if time[0] > start.READY + 1e-12 or time[-1] < start.READY:
        raise waves.MeasureError("the run does not hold the start of the sequence")
    value = float(np.interp(start.READY, time, vi))
    if abs(value - preset) > tolerance:
        raise waves.MeasureError(f"v_i starts the sequence at {value:.4f} V, {(value - preset) * 1e3:+.1f} mV from "
                                 f"its preset {preset:.4f} V")
    return value


def figures_from_run(data, vdd_logic, prop_nominal, st_nominal, nodes, n=N, compares=1):
    """Restart, first error, the release path, pump turn-on, the compared errors and phase_good's
    samples from the wake run's waveforms, on the sequence's time. nodes are the release path's probes."""
    time = start.sequence(waves.vector(data, "time"))
    half = vdd_logic / 2
    enabled = single_crossing(time, waves.vector(data, "v(ring_en)"), half, True)
    released = single_crossing(time, waves.vector(data, f"v({nodes['reset']})"), half, True)
    pfd_free = single_crossing(time, waves.vector(data, "v(pfd_rst)"), half, False)
    ring = waves.vector(data, "v(xpll.ringp)") - waves.vector(data, "v(xpll.ringn)")
    restart, peak = restart_time(time, ring, enabled)
    ref = waves.edges(time, waves.vector(data, "v(ref)"), half, hysteresis=0.1 * vdd_logic)
    fb = waves.edges(time, waves.vector(data, "v(xpll.fb)"), half, hysteresis=0.1 * vdd_logic)
    error, compared, first_fb = first_error(ref, fb, released, pfd_free)

    # Time the release path stage by stage, and the count from its ring edge
    def swing(name):
        return waves.vector(data, f"v({nodes[name + 'p']})") - waves.vector(data, f"v({nodes[name + 'n']})")
    path = release_path(time, swing("div1"), swing("div2"), waves.vector(data, f"v({nodes['clk4']})"), ring,
                        released, first_fb, vdd_logic)
    latency, ring_hz = divider_latency(waves.edges(time, ring, 0.0, rising=False), first_fb,
                                       released + path["counted_edge_s"], count=n - FIRST_COUNT_SHORT)

    # Read every compare and phase_good as lock_detect samples it
    errors = compared_errors(ref, fb, pfd_free, compares)
    good = phase_good_samples(time, waves.vector(data, "v(phase_good)"), ref, pfd_free, compares, vdd_logic)

    begins = min(compared, first_fb)
    prop_on = first_delivery(time, waves.vector(data, "i(v.xpll.vmeter_prop)"), begins, DELIVERY_SHARE * prop_nominal)
    st_on = first_delivery(time, waves.vector(data, "i(v.xpll.vmeter_st)"), begins, DELIVERY_SHARE * st_nominal)
    return {"restart_s": restart, "ring_peak_v": peak, "first_error_s": error, "compared_ref_s": compared,
            "first_fb_s": first_fb, "divider_release_s": released, "pfd_release_s": pfd_free,
            "ring_en_s": enabled, "prop_on_s": prop_on - begins, "st_on_s": st_on - begins,
            "divider_latency_s": latency, "ring_hz": ring_hz, "compared_errors_s": errors, "phase_good": good,
            "good_low_run": longest_low_run(good),
            **{f"release_{key}": value for key, value in path.items()}}


# CPU time of runs in parallel

CLOCK_TICKS = os.sysconf("SC_CLK_TCK")


def stat_times(text):
    """(parent pid, user plus system CPU seconds) from a /proc/<pid>/stat line."""
    try:
        fields = text[text.rindex(")") + 2:].split()
        return int(fields[1]), (int(fields[11]) + int(fields[12])) / CLOCK_TICKS
    except (ValueError, IndexError) as error:
        raise waves.MeasureError(f"not a process status line: {text[:60]!r}") from error


class ChildCpu:
    """CPU seconds of this process's children that run inside a folder, read from /proc while they run.

    kit.run takes a run's CPU time from the child usage of the whole process, which under a thread
    pool also holds every run that ended meanwhile. The last reading of each child stands for its
    whole run, so up to one poll of it is lost.
    """

    def __init__(self, folder, poll=CPU_POLL):
        self.folder = Path(folder).resolve()
        self.poll = poll
        self.readings = {}
        self.stopped = threading.Event()
        self.thread = threading.Thread(target=self.watch, daemon=True)

    def __enter__(self):
        self.thread.start()
        return self

    def __exit__(self, *exception):
        self.stopped.set()
        self.thread.join()

    def watch(self):
        while True:
            self.read()
            if self.stopped.wait(self.poll):
                return

    def read(self):
        parent = os.getpid()
        for entry in Path("/proc").iterdir():
            if not entry.name.isdigit():
                continue
            try:
                ppid, used = stat_times((entry / "stat").read_text())
                if ppid != parent:
                    continue
                cwd = Path(os.readlink(entry / "cwd"))
            except (OSError, waves.MeasureError):
                continue
            if cwd == self.folder or self.folder in cwd.parents:
                self.readings[int(entry.name)] = used

    @property
    def seconds(self):
        """Sum over the children seen, NaN when none was seen."""
        return float(sum(self.readings.values())) if self.readings else float("nan")


# One N

@dataclass
class WakeSetup:
    """What every wake run at one N shares: its band, the v_i preset and the pump currents."""
    n: int
    pick: BandPick
    vi_preset: float
    prop_nominal: float
    st_nominal: float
    ring_cpu_s: float = 0.0
    pump_cpu_s: float = 0.0

    @property
    def msel(self):
        return msel_of(self.n)

    @property
    def target(self):
        return self.n * F_REF

    @property
    def ring_period(self):
        return 1 / self.target


def prepare(header, cells, folder, n=N, pick=None, table=None, search=None, report=log):
    """WakeSetup at N: the band nearest N x 125 MHz at vmid (given, from a ring table measured at the
    same corner, or from ring decks here), v_i preset where it runs there, and the pump currents."""
    folder = Path(folder)
    msel = msel_of(n)
    target = n * F_REF
    ring_cpu = 0.0

    # Pick the band for the target and preset v_i where it runs there
    if pick is None and table is not None:
        pick = pick_from_table(table, target, n)
    elif pick is None:
        report(f"band pick at vmid for {target / 1e9:.3f} GHz")
        with ChildCpu(folder / "bands") as meter:
            pick = pick_band(header, cells, folder / "bands", target=target, report=report, search=search)
        ring_cpu = meter.seconds
    if not pick.k_i < 0:
        raise WakeError(f"band {pick.band} has a tuning gain of {pick.k_i / 1e6:.0f} MHz/V, not negative")
    vi_preset = float(np.clip(pick.vmid + (target - pick.f_mid) / pick.k_i, VI_LOW, VI_HIGH))
    report(f"band {pick.band} at {pick.f_mid / 1e9:.3f} GHz, K_I {pick.k_i / 1e6:.0f} MHz/V, "
           f"v_i preset {vi_preset:.4f} V ({pick.decks} ring decks, {ring_cpu:.0f} CPU s)")

    # Measure the pump currents that the turn-on is judged against
    with ChildCpu(folder / "pumps") as meter:
        prop_nominal, st_nominal = nominal_currents(header, cells, folder / "pumps", vi_preset, msel)
    report(f"pump_prop {prop_nominal * 1e6:.1f} uA, pump_st {st_nominal * 1e6:.1f} uA at msel {msel} "
           f"({meter.seconds:.0f} CPU s)")
    return WakeSetup(n=n, pick=pick, vi_preset=vi_preset, prop_nominal=prop_nominal, st_nominal=st_nominal,
                     ring_cpu_s=ring_cpu, pump_cpu_s=meter.seconds)


def wake_run(header, cells, folder, setup, ring_shift=0.0, compares=1, report=log):
    """Figures of one wake run at the setup's N, with ring_en ring_shift late, reading `compares` compares."""
    folder = Path(folder)
    vdd_logic = header_value(header, "vdd_logic")
    top = metered_top(cells)
    deck = start.deck(wake_deck(header, cells, top, band=setup.pick.band, stop=run_stop(compares), msel=setup.msel,
                                ring_shift=ring_shift),
                      presets=wake_presets(top, cells, setup.vi_preset))
    with ChildCpu(folder) as meter:
        kit.run(deck, folder)
    data = waves.read_raw(folder / "wake.raw")
    vi_start = preset_held(waves.vector(data, "time"), waves.vector(data, "v(xpll.vi)"), setup.vi_preset)
    report(f"wake run took {meter.seconds:.0f} CPU s, v_i {vi_start:.4f} V at the start of the sequence")
    figures = figures_from_run(data, vdd_logic, setup.prop_nominal, setup.st_nominal, probes(top, cells),
                               n=setup.n, compares=compares)
    ring_on_target(figures["ring_hz"], setup.target)
    pick = setup.pick
    figures |= {"n": setup.n, "ring_shift_s": ring_shift, "compares": compares, "band": pick.band,
                "band_f_mid_hz": pick.f_mid, "kvco_i_hz_per_v": pick.k_i, "vmid_v": pick.vmid,
                "vi_preset_v": setup.vi_preset, "vi_start_v": vi_start, "prop_nominal_a": setup.prop_nominal,
                "st_nominal_a": setup.st_nominal, "ring_decks": pick.decks, "ring_cpu_s": setup.ring_cpu_s,
                "pump_cpu_s": setup.pump_cpu_s, "wake_cpu_s": meter.seconds, "cpu_s": meter.seconds}
    return figures


def measure(header, cells, folder, corner, pick=None, n=N, compares=1):
    """Wake the loop from standby at one corner and N; return its figures in SI units.

    pick is the BandPick of the band for N x 125 MHz when the caller has measured it on this
    corner's ring already (band, its frequency and v_i at vmid, and K_I), else the band decks run here.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    log(f"wake at N = {n}, {corner}")
    setup = prepare(header, cells, folder, n, pick=pick)
    figures = wake_run(header, cells, folder / "run", setup, compares=compares)
    figures["cpu_s"] = cpu_seconds() - started
    return figures


# Sweep over N and the ring's phase at the release

@dataclass
class WakeSweep:
    n: int
    band: int
    phases: int
    ring_period_s: float
    first_errors_s: list
    waits_s: list
    worst_s: float
    lag_bound_s: float
    lead_bound_s: float
    good_low_run: int
    compares: int
    long_errors_s: list
    restart_s: float
    cpu_s: float
    runs: list
    linearity_spread_s: float = float("nan")
    bounds_valid: bool = False


def release_bounds(first_errors, waits, ring_period):
    """(lag bound, lead bound) of the first error over every phase of the release in one ring period.

    The first error is a fixed offset plus the wait from the release to the counted ring edge. That
    wait lies in [w_min, w_min + T) for every phase, where w_min is above zero, at most the shortest
    wait seen, above the longest less one period, and at most half a period, because an edge that
    follows the release by half a period finds the master tracking for its whole phase. A wait of
    1.5 periods or more would break that last limit, so the bounds then rest on the waits alone.
    """
    offsets = np.asarray(first_errors, dtype=float) - np.asarray(waits, dtype=float)
    waits = np.asarray(waits, dtype=float)
    shortest = float(np.min(waits))
    if float(np.max(waits)) < 1.5 * ring_period:
        shortest = min(shortest, ring_period / 2)
    lag = float(np.max(offsets)) + shortest + ring_period
    lead = float(np.min(offsets)) + max(0.0, float(np.max(waits)) - ring_period)
    return lag, lead


def summarise(n, runs, cpu_s):
    """WakeSweep of one N from its runs in phase order, the long run first.

    The bounds cover every phase of the release once the first error follows the wait one for one
    (release_bounds). Where it does not, both bounds are NaN, so that no caller takes them for bounds.
    """
    if not runs:
        raise WakeError(f"no wake runs at N = {n}")
    phases = len(runs)
    ring_period = 1 / (n * F_REF)
    errors = [float(run["first_error_s"]) for run in runs]
    waits = [float(run["release_counted_edge_s"]) for run in runs]
    _, worst = waves.worst_magnitude(errors)
    spread, valid = linearity(errors, waits, ring_period)
    if any(not 0 < wait for wait in waits):
        raise WakeError(f"a counted ring edge at N = {n} comes before the release")
    long_errors = [float(error) for error in runs[0]["compared_errors_s"]]
    if len(long_errors) != runs[0]["compares"]:
        raise WakeError(f"the long run at N = {n} read {len(long_errors)} of its {runs[0]['compares']} compares")
    lag, lead = release_bounds(errors, waits, ring_period) if valid else (float("nan"), float("nan"))
    return WakeSweep(n=n, band=int(runs[0]["band"]), phases=phases, ring_period_s=ring_period, first_errors_s=errors,
                     waits_s=waits, worst_s=float(worst), lag_bound_s=lag, lead_bound_s=lead,
                     good_low_run=max(longest_low_run(run["phase_good"]) for run in runs),
                     compares=len(long_errors), long_errors_s=long_errors, restart_s=float(runs[0]["restart_s"]),
                     cpu_s=float(cpu_s), runs=runs, linearity_spread_s=spread, bounds_valid=valid)


def gather(futures, what):
    """{key: result} of finished futures; raise naming every key whose task failed."""
    results, failures, first = {}, [], None
    for future, key in futures.items():
        error = future.exception()
        if error is None:
            results[key] = future.result()
            continue
        failures.append(f"{what(key)}: {error}")
        first = first or error
    if failures:
        raise WakeError("; ".join(failures)) from first
    return results


def sweep(header, cells, folder, corner, table=None, divides=(16, 24, 32), phases=4, compares=12, workers=4):
    """{N: WakeSweep} of the wake at each N, with ring_en's edge moved over one ring period.

    At each N the run of phase k has ring_en's edge k x T_ring / phases late, every other source
    unchanged. The run of phase 0 reads `compares` compares, the others the first. Runs go to
    folder/n<N>/p<k>/ through `workers` threads, long runs first. table is a ring table measured
    at this corner, else ring decks pick the bands.
    """
    folder = Path(folder)
    divides = [int(n) for n in divides]
    for n in divides:
        msel_of(n)
    if len(set(divides)) != len(divides) or phases < 1 or compares < 1 or workers < 1:
        raise WakeError(f"a sweep needs distinct N, and one or more phases, compares and workers: {divides}, "
                        f"{phases}, {compares}, {workers}")
    log(f"{corner}: N = {', '.join(str(n) for n in divides)}, {phases} phases, {compares} compares in the long "
        f"runs, {workers} workers")

    # Run the band search once for every N
    search, search_cpu = None, 0.0
    if table is None:
        log("band search at vmid")
        with ChildCpu(folder / "bands") as meter:
            search, _ = search_rings(header, cells, folder / "bands")
        search_cpu = meter.seconds

    # Set up each N
    def set_up(n):
        def report(text):
            log(f"N = {n}: {text}")
        return prepare(header, cells, folder / f"n{n}", n, table=table, search=search, report=report)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(set_up, n): n for n in divides}
        wait(futures)
    setups = gather(futures, lambda n: f"the setup at N = {n} failed")

    # Run every phase, long runs first
    def wake_phase(n, phase):
        setup = setups[n]
        shift = phase * setup.ring_period / phases
        count = compares if phase == 0 else 1

        def report(text):
            log(f"N = {n}, phase {phase}: {text}")
        report(f"ring_en {shift * 1e12:.1f} ps late, {count} compares")
        figures = wake_run(header, cells, folder / f"n{n}" / f"p{phase}", setup, shift, count, report=report)
        report(f"first error {figures['first_error_s'] * 1e12:.1f} ps, "
               f"wait {figures['release_counted_edge_s'] * 1e12:.1f} ps, phase_good low run {figures['good_low_run']}")
        return figures
    tasks = [(n, 0) for n in divides] + [(n, phase) for n in divides for phase in range(1, phases)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(wake_phase, n, phase): (n, phase) for n, phase in tasks}
        wait(futures)
    found = gather(futures, lambda key: f"the wake run at N = {key[0]}, phase {key[1]} failed")

    # Sum up each N, with an equal share of the search deck
    sweeps = {}
    for n in divides:
        runs = [found[(n, phase)] for phase in range(phases)]
        setup = setups[n]
        cpu = search_cpu / len(divides) + setup.ring_cpu_s + setup.pump_cpu_s + sum(run["wake_cpu_s"] for run in runs)
        sweeps[n] = summarise(n, runs, cpu)
        result = sweeps[n]
        if result.bounds_valid:
            log(f"N = {n}: first error minus wait spreads by {result.linearity_spread_s * 1e12:.2f} ps over "
                f"{phases} phases, bounds {result.lead_bound_s * 1e12:.1f} to {result.lag_bound_s * 1e12:.1f} ps")
        else:
            log(f"N = {n}: the first error does not follow the wait over the phases (first error minus wait "
                f"spreads by {result.linearity_spread_s * 1e12:.1f} ps, the waits by "
                f"{np.ptp(result.waits_s) * 1e12:.1f} ps of a {result.ring_period_s * 1e12:.1f} ps period), so a "
                "ring pulse was lost or added and the bounds do not hold")
    return sweeps
