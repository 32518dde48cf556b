"""Transistor wake run"""

import re
import resource
import sys
from pathlib import Path

import numpy as np

from errclk import kit, start
from errclk import measure as waves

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

# One step cap for the band runs and the wake run, so that both integrate the ring alike. At
# 10 ps, 33 steps a cycle at 3.0 GHz, the ring runs 0.3 % slower than at 3 ps in both.
MAX_STEP = 10e-12

# Band pick at vmid: two bands to interpolate, then the candidates around the estimate
SEARCH_BANDS = (6, 18)
SEARCH_TRIES = 3
SEARCH_RUN = (4e-9, 2e-9)
TRIO_RUN = (3e-9, 1.5e-9)
VI_PROBE = 0.15
VI_LOW, VI_HIGH = 0.9, 2.4

# An operating point that fails is retried from a seed at another supply (python/errclk/settling.py),
# then from a seed of the deck's own power-up run (python/errclk/start.py), then with a 1 Gohm shunt
# on every node. The shunt draws at most 3.5 nA a node, which moves C_I by
# under 10 uV over the run. The runs that needed either are counted.
AIDS = ("", "rshunt=1e9")

# Figures
FIRST_ERROR_BOUND = 1.2e-9
RESTART_TOLERANCE = 0.1
FINAL_WINDOW = 3e-9
FINAL_HALF_CYCLES = 6
SMALLEST_SWING = 0.02
DELIVERY_SHARE = 0.5

# Standby and running levels of the controls that move, as multiples of vdd_logic
STANDBY = {"ring_en": 0, "pump_en": 0, "int_iso": 1, "prop_reset": 1, "div_rst_n": 0, "pfd_rst": 1}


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


# Runs

aided = []


def run(deck, folder, minutes=10):
    """Run a deck, retrying a failed operating point with its preset nudged, from a supply-step
    seed, then from a power-up seed, and then with the aids in turn."""
    from errclk import settling

    level, seed, nudged = 0, None, False
    while True:
        text = deck
        if seed:
            place = ".options method=trap" if ".options method=trap" in text else ".control"
            text = text.replace(place, seed + "\n" + place, 1)
        aid = AIDS[level]
        if aid:
            before = text
            text = text.replace(".options method=trap", f".options method=trap {aid}", 1)
            if text == before:
                text = text.replace(".control", f".options {aid}\n.control", 1)
        try:
            log_text = kit.run(text, folder, minutes)
            if aid or seed:
                aided.append(Path(folder).name)
            return log_text
        except kit.SimulationError as error:
            failed = "op failed" in str(error) or "operating point" in str(error)
            if not failed:
                raise
            last = error

        # Try a preset moved by a fraction of a millivolt, as the loop decks do
        if seed is None and level == 0 and not nudged:
            nudged = True
            for nudge in settling.TEN_CYCLE_NUDGES:
                moved = settling.nudged(deck, nudge)
                if moved is None:
                    break
                log(f"{Path(folder).name}: no operating point, trying the preset moved by {nudge * 1e3:+.2f} mV")
                try:
                    log_text = kit.run(moved, folder, minutes)
                    aided.append(Path(folder).name)
                    return log_text
                except kit.SimulationError as error:
                    if "op failed" not in str(error) and "operating point" not in str(error):
                        raise

        # Seed a transient deck once, from the first supply at which it solves, before any aid
        if seed is None and level == 0 and re.search(r"(?m)^\.tran ", deck):
            try:
                seed, _ = settling.seeded_start(deck, folder, minutes, Path(folder).name, log)
                continue
            except settling.SettlingError as error:
                log(str(error))
                seed = ""
            # Then from a seed of its own power-up run (python/errclk/start.py), which solved the
            # ss_hot wake deck where neither supply seed did
            try:
                log(f"{Path(folder).name}: seeding it from its own power-up run")
                log_text = start.run(deck, folder, minutes)
                aided.append(Path(folder).name)
                return log_text
            except (kit.SimulationError, start.StartError) as error:
                log(f"{Path(folder).name}: no operating point from the power-up seed either: {error}")
        if level == len(AIDS) - 1:
            raise last
        level += 1
        log(f"no operating point in {Path(folder).name}, trying again with {AIDS[level]}")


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


def instance_nodes(top, cell, cells):
    """{port: node} of the one instance of cell in the top level."""
    lines = re.sub(r"\n\+", " ", top).split("\n")
    hits = [line.split() for line in lines if line.split()[-1:] == [cell]]
    if len(hits) != 1:
        raise WakeError(f"the top level holds {len(hits)} instances of {cell}")
    names = ports(cells, cell)
    if len(hits[0]) != len(names) + 2:
        raise WakeError(f"the {cell} instance has {len(hits[0]) - 2} nodes for {len(names)} ports")
    return dict(zip(names, hits[0][1:-1]))


def band_levels(band):
    return [(band >> bit) & 1 for bit in range(5)]


# Band pick

def ring_deck(header, cells, rings, stop):
    """Rings with their replica bias and their loop loads, v_i and v_p held, one line each."""
    lines = ["* wake band runs", header, cells, "vsupply vdd 0 {vdd}"]
    for name, band, vi in rings:
        for bit, level in enumerate(band_levels(band)):
            lines.append(f"vb{name}_{bit} b{name}_{bit} 0 {'0' if level else '{vdd}'}")
        bits = " ".join(f"b{name}_{bit}" for bit in range(5))
        lines += [f"vvi{name} vi{name} 0 {vi}", f"vvp{name} vp{name} 0 {{vdd/2}}",
                  f"xbias{name} {bits} vi{name} vp{name} vdd vtail{name} vdd 0 ring_bias",
                  f"xosc{name} {bits} vi{name} vp{name} vtail{name} p{name} n{name} vdd 0 ring_osc",
                  f"xdiv{name} p{name} n{name} 0 dp{name} dn{name} vdd 0 cml_div2",
                  f"xbuf{name} p{name} n{name} pad_p{name} pad_n{name} vdd 0 cml_outbuf",
                  f"xpad_p{name} pad_p{name} 0 cap_cmim w=11.5u l=11.5u",
                  f"xpad_n{name} pad_n{name} 0 cap_cmim w=11.5u l=11.5u",
                  f"ikick{name} p{name} 0 pulse(0 200u 10p 20p 20p 50p 1)",
                  # the partial seeds of the characterised ring runs (python/errclk/characterise.py), with
                  # which the band runs find their point from zero at ff_cold as well
                  f".nodeset v(vtail{name})=1.1 v(xbias{name}.aout)=2.3 v(xbias{name}.rep)={{vdd-0.35}}",
                  ".nodeset " + " ".join(f"v({node})={{vdd-0.175}}" for node in
                                         (f"xosc{name}.s1p", f"xosc{name}.s1n", f"xosc{name}.s2p",
                                          f"xosc{name}.s2n", f"p{name}", f"n{name}"))]
    saves = " ".join(f"v(p{name}) v(n{name})" for name, *_ in rings)
    lines += [".options method=trap", f".save {saves}", f".tran 5p {stop:.4e} 0 {MAX_STEP:.4e}",
              ".control", "set filetype=binary", "run", "write ring.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequencies(header, cells, folder, rings, timing):
    stop, start = timing
    run(ring_deck(header, cells, rings, stop), folder)
    data = waves.read_raw(Path(folder) / "ring.raw")
    time = waves.vector(data, "time")
    return {name: waves.frequency(time, waves.vector(data, f"v(p{name})") - waves.vector(data, f"v(n{name})"), 0.0,
                                  start=start) for name, *_ in rings}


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


def pick_band(header, cells, folder, vmid):
    """The band nearest 3.0 GHz at vmid, its frequency there and its K_I, from a few ring runs."""
    low, high = SEARCH_BANDS
    found = ring_frequencies(header, cells, folder / "search", [("a", low, vmid), ("b", high, vmid)],
                               SEARCH_RUN)
    slope = (found["b"] - found["a"]) / (high - low)
    if not slope > 0:
        raise WakeError(f"band {high} does not run faster than band {low}")
    guess = int(np.clip(round(low + (F_TARGET - found["a"]) / slope), 0, 31))
    log(f"bands {low} and {high} at {found['a'] / 1e9:.3f} and {found['b'] / 1e9:.3f} GHz, trying band {guess}")

    # Run the guess and its neighbours, moving the trio until it brackets 3.0 GHz
    for attempt in range(SEARCH_TRIES):
        trio = [band for band in (guess - 1, guess, guess + 1) if 0 <= band <= 31]
        rings = [(f"m{band}", band, vmid) for band in trio] + [("gain", guess, vmid + VI_PROBE)]
        result = ring_frequencies(header, cells, folder / f"trio{attempt}", rings, TRIO_RUN)
        mid = {band: result[f"m{band}"] for band in trio}
        log("  " + "  ".join(f"band {band} {mid[band] / 1e9:.3f}" for band in trio) + " GHz")
        chosen, settled = nearest_band(mid, F_TARGET)
        if settled:
            # Take K_I from the middle band, whose neighbours tune within a few percent of it
            gain = (result["gain"] - mid[guess]) / VI_PROBE
            return chosen, mid[chosen], gain
        guess = chosen
    raise WakeError(f"no band brackets 3.0 GHz after {SEARCH_TRIES} runs")


# Pump currents

def nominal_deck(header, cells, vdd, vi):
    """bias_gen and both pumps at msel 2 with their outputs held, sinking, then sourcing."""
    msel = ["{vdd}" if MSEL >> bit & 1 else "0" for bit in range(3)]
    lines = ["* pump currents", header, cells, "vsupply vdd 0 {vdd}",
             *(f"vmsel{bit} msel{bit} 0 {level}" for bit, level in enumerate(msel)),
             "ven en 0 {vdd}", "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
             "xbias msel0 msel1 msel2 iprop ist vmid vdd 0 bias_gen",
             "xprop up upb dn dnb en iprop prop_out vdd 0 pump_prop",
             "xst up upb dn dnb en ist st_out vdd 0 pump_st",
             "vprop prop_out 0 {vdd/2}", f"vst st_out 0 {vi:.4f}",
             ".control", "op", "print i(vprop) i(vst)",
             "alter vup = 0", f"alter vupb = {vdd:.4f}", f"alter vdn = {vdd:.4f}", "alter vdnb = 0",
             "op", "print i(vprop) i(vst)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nominal_currents(header, cells, folder, vdd, vi):
    """The smaller of each pump's sink and source currents, in A."""
    text = run(nominal_deck(header, cells, vdd, vi), folder)
    prop = [abs(float(value)) for value in re.findall(r"^i\(vprop\)\s*=\s*(\S+)", text, re.MULTILINE)]
    st = [abs(float(value)) for value in re.findall(r"^i\(vst\)\s*=\s*(\S+)", text, re.MULTILINE)]
    if len(prop) != 2 or len(st) != 2:
        raise WakeError("the pump current run did not print both operating points")
    return min(prop), min(st)


# Wake run

def wake_deck(header, cells, top, band, vi_preset, stop):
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
    static |= {f"msel{bit}": MSEL >> bit & 1 for bit in range(3)} | {"vint_force": 0}
    lines += [f"v{name} {name} 0 {logic if level else 0}" for name, level in static.items()]
    lines.append("* controls from the controller, each a clock-to-output delay after its edge")
    for name, edge in moves.items():
        start = edge + CONTROLLER_DELAY - CONTROL_EDGE / 2
        before, after = (logic, 0) if STANDBY[name] else (0, logic)
        lines += [f"v{name} {name}_source 0 pwl(0 {before} {start:.6e} {before} {start + CONTROL_EDGE:.6e} {after})",
                  f"r{name} {name}_source {name} {CONTROL_RESISTANCE:g}"]
    names = ports(top, "errclk")
    nodes = {name: name for name in names} | {"vss": "0"}
    held = instance_nodes(top, "loop_filter", cells)
    counted = instance_nodes(top, "tspc_divm", cells)
    lines += ["* link load of 200 fF a side, and one logic input on each output to the controller",
              "xload_p outp 0 cap_cmim w=11.5u l=11.5u", "xload_n outn 0 cap_cmim w=11.5u l=11.5u",
              "xlogic_fb2 fb2_in fb2 vdd_logic 0 sg13g2_inv_1",
              "xlogic_good good_in phase_good vdd_logic 0 sg13g2_inv_1",
              "xpll " + " ".join(nodes[name] for name in names) + " errclk",
              "* C_I holds the lock point while int_iso isolates it. The pump side of the isolation gate",
              "* has no DC path in standby, so it starts where it was left when the gate opened.",
              f".ic v(xpll.{held['vi']})={vi_preset:.4f} v(xpll.{held['cpi']})={vi_preset:.4f}",
              ".options method=trap klu",
              ".save v(ref) v(xpll.fb) v(xpll.ringp) v(xpll.ringn) v(ring_en) v(div_rst_n) v(pfd_rst) "
              "v(xpll.up) v(xpll.dn) v(xpll.vi) v(xpll.vp) i(v.xpll.vmeter_prop) i(v.xpll.vmeter_st) "
              f"v(xpll.{counted['clk']})",
              f".tran 5p {stop:.6e} 0 {MAX_STEP:.4e}",
              ".control", "set filetype=binary", "run", "write wake.raw", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures_from_run(data, vdd_logic, prop_nominal, st_nominal):
    """Restart, first error and pump turn-on from the wake run's waveforms."""
    time = waves.vector(data, "time")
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
    begins = min(compared, first_fb)
    prop_on = first_delivery(time, waves.vector(data, "i(v.xpll.vmeter_prop)"), begins, DELIVERY_SHARE * prop_nominal)
    st_on = first_delivery(time, waves.vector(data, "i(v.xpll.vmeter_st)"), begins, DELIVERY_SHARE * st_nominal)
    return {"restart_s": restart, "ring_peak_v": peak, "first_error_s": error, "compared_ref_s": compared,
            "first_fb_s": first_fb, "divider_release_s": released, "pfd_release_s": pfd_free,
            "ring_en_s": enabled, "prop_on_s": prop_on - begins, "st_on_s": st_on - begins,
            "divider_latency_s": latency, "ring_hz": ring_hz}


def measure(header, cells, folder, corner):
    """Wake the loop from standby at one corner; return its figures in SI units."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    aided.clear()
    vdd = header_value(header, "vdd")
    vdd_logic = header_value(header, "vdd_logic")
    vmid = vdd / 2

    # Pick the band for 3.0 GHz and preset v_i where it runs there
    log(f"band search at vmid, {corner}")
    band, f_mid, gain = pick_band(header, cells, folder, vmid)
    if not gain < 0:
        raise WakeError(f"band {band} has a tuning gain of {gain / 1e6:.0f} MHz/V, not negative")
    vi_preset = float(np.clip(vmid + (F_TARGET - f_mid) / gain, VI_LOW, VI_HIGH))
    log(f"band {band} at {f_mid / 1e9:.3f} GHz, K_I {gain / 1e6:.0f} MHz/V, v_i preset {vi_preset:.3f} V")

    # Measure the pump currents that the turn-on is judged against
    prop_nominal, st_nominal = nominal_currents(header, cells, folder / "pumps", vdd, vi_preset)
    log(f"pump_prop {prop_nominal * 1e6:.1f} uA, pump_st {st_nominal * 1e6:.1f} uA")

    # Wake from standby
    top = metered_top(cells)
    stop = FIRST_EDGE + (WAKE_CYCLES + 1) * T_REF + AFTER_COMPARE
    before = cpu_seconds()
    run(wake_deck(header, cells, top, band, vi_preset, stop), folder / "run", minutes=20)
    wake_cpu = cpu_seconds() - before
    log(f"wake run took {wake_cpu:.0f} CPU s")
    figures = figures_from_run(waves.read_raw(folder / "run" / "wake.raw"), vdd_logic, prop_nominal, st_nominal)
    figures |= {"band": band, "band_f_mid_hz": f_mid, "kvco_i_hz_per_v": gain, "vi_preset_v": vi_preset,
                "prop_nominal_a": prop_nominal, "st_nominal_a": st_nominal, "wake_cpu_s": wake_cpu,
                "aided_runs": list(aided),
                "cpu_s": cpu_seconds() - started}
    return figures
