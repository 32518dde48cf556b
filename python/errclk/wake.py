"""Transistor wake run"""

import re
import resource
import sys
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
# The run stops a little off the step grid, because ngspice fails on a last step of 1e-23 s
# when the stop time falls on a whole number of capped steps.
AFTER_COMPARE = 3.5e-9 + 1.7e-12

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
# The ring must run within this share of 3.0 GHz after the release, which moves the first fb edge by
# at most 120 ps. The step cap alone takes 0.3 % off, and a v_i preset from a coarse gain more.
RING_TOLERANCE = 0.015
RESTART_TOLERANCE = 0.1
FINAL_WINDOW = 3e-9
FINAL_HALF_CYCLES = 6
SMALLEST_SWING = 0.02
DELIVERY_SHARE = 0.5


class WakeError(RuntimeError):
    pass


def log(text):
    print(f"wake: {text}", file=sys.stderr, flush=True)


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


def divider_latency(ring_edges, first_fb, release, count=N):
    """(first fb edge minus the count-th rising ring edge after the release, ring frequency over them)."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    after = ring_edges[(ring_edges > release) & (ring_edges <= first_fb)]
    if len(after) < count:
        raise waves.MeasureError(f"only {len(after)} ring edges between the divider release and the first fb edge")
    frequency = (count - 1) / (after[count - 1] - after[0])
    return float(first_fb - after[count - 1]), float(frequency)


def first_move(t, v, after, level, hysteresis, what="signal"):
    """First crossing of v through level, either way, after the time given."""
    found = [edge for rising in (True, False) for edge in waves.edges(t, v, level, rising=rising,
                                                                      hysteresis=hysteresis) if edge > after]
    if not found:
        raise waves.MeasureError(f"{what} does not move after {after * 1e9:.2f} ns")
    return float(min(found))


def release_path(time, reset_high, div1, div2, clk4, ring, released, first_fb, vdd, vdd_logic):
    """Times from the divider release to the first move of each stage, in s.

    reset_high is the level-shifted reset of the CML stages, div1 and div2 their differential
    outputs, which rest low in reset. Either stage can toggle on the release itself when its slave
    is transparent then, the second one always, because the first holds its clock there. ring_edge_s
    is the last falling ring crossing before the first stage's first toggle, taken from the CML
    release. clk4_before_fb counts the clk4 edges up to the first fb edge.
    """
    cml = first_move(time, reset_high, released, vdd / 2, 0.1 * vdd, what="the CML reset")
    first_div1 = first_move(time, div1, cml, 0.0, 0.1, what="the first cml_div2")
    first_div2 = first_move(time, div2, cml, 0.0, 0.1, what="the second cml_div2")
    clk4_edges = np.array([edge for edge in waves.edges(time, clk4, vdd_logic / 2, hysteresis=0.1 * vdd_logic)
                           if edge > released])
    if len(clk4_edges) == 0 or clk4_edges[0] > first_fb:
        raise waves.MeasureError("clk4 does not rise between the release and the first fb edge")
    ring_falls = waves.edges(time, ring, 0.0, rising=False)
    counted = ring_falls[ring_falls < first_div1]
    if len(counted) == 0:
        raise waves.MeasureError("no falling ring edge before the first toggle")
    return {"level_up_s": float(cml - released), "ring_edge_s": float(counted[-1] - cml),
            "div1_s": float(first_div1 - released), "div2_s": float(first_div2 - released),
            "clk4_s": float(clk4_edges[0] - released),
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
    """Top-level nodes of the release path: the CML reset, both cml_div2 outputs and clk4."""
    first = instance_nodes(top, "cml_div2", cells, "xdiv1")
    second = instance_nodes(top, "cml_div2", cells, "xdiv2")
    if first["rst"] != second["rst"]:
        raise WakeError("the two cml_div2 stages take different resets")
    counted = instance_nodes(top, "tspc_divm", cells)
    names = {"reset_high": first["rst"], "div1p": first["outp"], "div1n": first["outn"],
             "div2p": second["outp"], "div2n": second["outn"], "clk4": counted["clk"]}
    return {key: f"xpll.{node}" for key, node in names.items()}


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


def pick_band(header, cells, folder, target=F_TARGET, vp_gain=False, report=None):
    """BandPick of the band nearest target at vmid, from ring runs on the power-up start.

    Bands SEARCH_BANDS at vmid give a first estimate; the estimate and its neighbours run at vmid
    with the gain rings of the estimate, and the trio moves until it brackets the target. Gains
    are measured on the band that is chosen, with one more deck when that is not the estimate.
    """
    report = report or log
    folder = Path(folder)
    pick = BandPick(band=-1, f_mid=0.0, vmid=0.0, k_i=0.0)

    def ring_deck(name, rings, span):
        fastest, slowest = span
        results, spent = ring_runs.run(header, cells, folder / name, rings, fastest, slowest,
                                       title=f"band pick, {name}")
        pick.decks += 1
        pick.rings += len(rings)
        pick.cpu_s += spent
        return {result.ring: result for result in results}

    # Estimate the band from two runs at vmid
    low, high = SEARCH_BANDS
    found = ring_deck("search", [Ring(low), Ring(high)], SEARCH_SPAN)
    f_low, f_high = found[Ring(low)].frequency_hz, found[Ring(high)].frequency_hz
    vmid = float(np.mean([result.vi_v for result in found.values()]))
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

def pump_deck(header, cells, vi):
    """bias_gen and both pumps at msel 2 with their outputs held, sourcing, then sinking."""
    msel = ["{vdd}" if MSEL >> bit & 1 else "0" for bit in range(3)]
    switch = f"{SOURCE_END:.6e} {{level}} {SOURCE_END + CONTROL_EDGE:.6e} {{other}}"

    def source(name, node, level, other):
        return f"v{name} {node} 0 pwl(0 {level} " + switch.format(level=level, other=other) + ")"
    lines = ["* pump currents", header, cells, "vsupply vdd 0 {vdd}",
             *(f"vmsel{bit} msel{bit} 0 {level}" for bit, level in enumerate(msel)),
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


def nominal_currents(header, cells, folder, vi):
    """The smaller of each pump's source and sink currents, in A."""
    kit.run(start.deck(pump_deck(header, cells, vi)), folder)
    data = waves.read_raw(Path(folder) / "pumps.raw")
    time = start.sequence(waves.vector(data, "time"))
    found = []
    for name in ("vprop", "vst"):
        current = waves.vector(data, f"i({name})")
        found.append(min(abs(settled_current(time, current, SOURCE_END)),
                         abs(settled_current(time, current, SINK_END))))
    return tuple(found)


# Wake run

def wake_deck(header, cells, top, band, stop):
    """The whole loop in standby, woken by the controller's sequence from the first reference edge."""
    logic = "{vdd_logic}"
    t0 = FIRST_EDGE + WAKE_CYCLES * T_REF
    moves = {"ring_en": FIRST_EDGE, "div_rst_n": t0, "pfd_rst": t0 + T_REF / 2, "pump_en": t0 + T_REF / 2,
             "int_iso": t0 + T_REF / 2, "prop_reset": t0 + T_REF / 2}
    lines = ["* errclk wake from standby", header, kit.stdcells(), cells, top,
             "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}",
             "* reference through 50 ohm with 100 ps edges",
             f"vref ref_source 0 pulse(0 {logic} {FIRST_EDGE - REF_EDGE / 2:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
             f"{T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})",
             f"rref ref_source ref {REF_RESISTANCE}",
             "* static controls"]
    static = {f"band{bit}": level for bit, level in enumerate(band_levels(band))}
    static |= {f"msel{bit}": MSEL >> bit & 1 for bit in range(3)} | {"vint_force": start.STANDBY["vint_force"]}
    lines += [f"v{name} {name} 0 {logic if level else 0}" for name, level in static.items()]
    lines.append("* controls from the controller, each a clock-to-output delay after its edge")
    for name, edge in moves.items():
        begin = edge + CONTROLLER_DELAY - CONTROL_EDGE / 2
        before, after = (logic, 0) if start.STANDBY[name] else (0, logic)
        lines += [f"v{name} {name}_source 0 pwl(0 {before} {begin:.6e} {before} {begin + CONTROL_EDGE:.6e} {after})",
                  f"r{name} {name}_source {name} {CONTROL_RESISTANCE:g}"]
    names = ports(top, "errclk")
    nodes = {name: name for name in names} | {"vss": "0"}
    probed = " ".join(f"v({node})" for node in probes(top, cells).values())
    lines += ["* link load of 200 fF a side, and one logic input on each output to the controller",
              "xload_p outp 0 cap_cmim w=11.5u l=11.5u", "xload_n outn 0 cap_cmim w=11.5u l=11.5u",
              "xlogic_fb2 fb2_in fb2 vdd_logic 0 sg13g2_inv_1",
              "xlogic_good good_in phase_good vdd_logic 0 sg13g2_inv_1",
              "xpll " + " ".join(nodes[name] for name in names) + " errclk",
              ".options method=trap klu",
              ".save v(ref) v(xpll.fb) v(xpll.ringp) v(xpll.ringn) v(ring_en) v(div_rst_n) v(pfd_rst) "
              f"v(xpll.up) v(xpll.dn) v(xpll.vi) v(xpll.vp) i(v.xpll.vmeter_prop) i(v.xpll.vmeter_st) {probed}",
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


def figures_from_run(data, vdd, vdd_logic, prop_nominal, st_nominal, nodes):
    """Restart, first error, the release path and pump turn-on from the wake run's waveforms, on the
    sequence's time. nodes are the release path's probes."""
    time = start.sequence(waves.vector(data, "time"))
    half = vdd_logic / 2
    enabled = single_crossing(time, waves.vector(data, "v(ring_en)"), half, True)
    released = single_crossing(time, waves.vector(data, "v(div_rst_n)"), half, True)
    pfd_free = single_crossing(time, waves.vector(data, "v(pfd_rst)"), half, False)
    ring = waves.vector(data, "v(xpll.ringp)") - waves.vector(data, "v(xpll.ringn)")
    restart, peak = restart_time(time, ring, enabled)
    ref = waves.edges(time, waves.vector(data, "v(ref)"), half, hysteresis=0.1 * vdd_logic)
    fb = waves.edges(time, waves.vector(data, "v(xpll.fb)"), half, hysteresis=0.1 * vdd_logic)
    error, compared, first_fb = first_error(ref, fb, released, pfd_free)
    latency, ring_hz = divider_latency(waves.edges(time, ring, 0.0), first_fb, released)

    # Time the release path stage by stage
    def swing(name):
        return waves.vector(data, f"v({nodes[name + 'p']})") - waves.vector(data, f"v({nodes[name + 'n']})")
    path = release_path(time, waves.vector(data, f"v({nodes['reset_high']})"), swing("div1"), swing("div2"),
                        waves.vector(data, f"v({nodes['clk4']})"), ring, released, first_fb, vdd, vdd_logic)

    begins = min(compared, first_fb)
    prop_on = first_delivery(time, waves.vector(data, "i(v.xpll.vmeter_prop)"), begins, DELIVERY_SHARE * prop_nominal)
    st_on = first_delivery(time, waves.vector(data, "i(v.xpll.vmeter_st)"), begins, DELIVERY_SHARE * st_nominal)
    return {"restart_s": restart, "ring_peak_v": peak, "first_error_s": error, "compared_ref_s": compared,
            "first_fb_s": first_fb, "divider_release_s": released, "pfd_release_s": pfd_free,
            "ring_en_s": enabled, "prop_on_s": prop_on - begins, "st_on_s": st_on - begins,
            "divider_latency_s": latency, "ring_hz": ring_hz,
            **{f"release_{key}": value for key, value in path.items()}}


def measure(header, cells, folder, corner, pick=None):
    """Wake the loop from standby at one corner; return its figures in SI units.

    pick is the BandPick of the band for 3.0 GHz when the caller has measured it on this corner's
    ring already (band, its frequency and v_i at vmid, and K_I), else the band decks run here.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    vdd = header_value(header, "vdd")
    vdd_logic = header_value(header, "vdd_logic")

    # Pick the band for 3.0 GHz and preset v_i where it runs there
    if pick is None:
        log(f"band pick at vmid, {corner}")
        pick = pick_band(header, cells, folder)
    if not pick.k_i < 0:
        raise WakeError(f"band {pick.band} has a tuning gain of {pick.k_i / 1e6:.0f} MHz/V, not negative")
    vi_preset = float(np.clip(pick.vmid + (F_TARGET - pick.f_mid) / pick.k_i, VI_LOW, VI_HIGH))
    log(f"band {pick.band} at {pick.f_mid / 1e9:.3f} GHz, K_I {pick.k_i / 1e6:.0f} MHz/V, "
        f"v_i preset {vi_preset:.4f} V ({pick.decks} ring decks, {pick.cpu_s:.0f} CPU s)")

    # Measure the pump currents that the turn-on is judged against
    before = cpu_seconds()
    prop_nominal, st_nominal = nominal_currents(header, cells, folder / "pumps", vi_preset)
    pump_cpu = cpu_seconds() - before
    log(f"pump_prop {prop_nominal * 1e6:.1f} uA, pump_st {st_nominal * 1e6:.1f} uA ({pump_cpu:.0f} CPU s)")

    # Wake from standby
    top = metered_top(cells)
    stop = FIRST_EDGE + (WAKE_CYCLES + 1) * T_REF + AFTER_COMPARE
    before = cpu_seconds()
    deck = start.deck(wake_deck(header, cells, top, band=pick.band, stop=stop),
                      presets=wake_presets(top, cells, vi_preset))
    kit.run(deck, folder / "run")
    wake_cpu = cpu_seconds() - before
    data = waves.read_raw(folder / "run" / "wake.raw")
    vi_start = preset_held(waves.vector(data, "time"), waves.vector(data, "v(xpll.vi)"), vi_preset)
    log(f"wake run took {wake_cpu:.0f} CPU s, v_i {vi_start:.4f} V at the start of the sequence")
    figures = figures_from_run(data, vdd, vdd_logic, prop_nominal, st_nominal, probes(top, cells))
    ring_on_target(figures["ring_hz"])
    figures |= {"band": pick.band, "band_f_mid_hz": pick.f_mid, "kvco_i_hz_per_v": pick.k_i, "vmid_v": pick.vmid,
                "vi_preset_v": vi_preset, "vi_start_v": vi_start, "prop_nominal_a": prop_nominal,
                "st_nominal_a": st_nominal, "ring_decks": pick.decks, "ring_cpu_s": pick.cpu_s,
                "pump_cpu_s": pump_cpu, "wake_cpu_s": wake_cpu, "cpu_s": cpu_seconds() - started}
    return figures
