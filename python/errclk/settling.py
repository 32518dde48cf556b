"""Settling run and ten-cycle run"""

import math
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from errclk import kit, measure
from errclk.measure import MeasureError

ROOT = Path(__file__).resolve().parents[2]
STAND_INS = ROOT / "benches" / "behavioural" / "stand_ins.spice"
TOP = ROOT / "spice" / "errclk.spice"

F_REF = 125e6
T_REF = 1 / F_REF
N = 24
F_TARGET = N * F_REF
V_WINDOW = (0.9, 2.4)
REF_EDGE = 100e-12
CONTROL_EDGE = 50e-12

# Settling run
SETTLING_STEP = 0.5e-9
ZERO_CONSTANTS = 5
STATIC_PAIRS = 10
LOCK_TOLERANCE = 25e-12
SETTLING_MAX_STEP = 200e-12
SETTLING_FIRST_REF = 1.5 * T_REF
FB_EDGE = 30e-12

# Stand-in fit: a cubic in (v_i - centre, v_p - centre) over the span that the run can reach
TERMS = ((0, 0), (1, 0), (0, 1), (2, 0), (1, 1), (0, 2), (3, 0), (2, 1), (1, 2), (0, 3))
FIT_SPAN_VI = 0.3
FIT_SPAN_VP = 0.5
FIT_GRID = 9
FIT_TOLERANCE = 1e-3

# Ten-cycle run
TEN_CYCLES = 10
TEN_CYCLE_ERROR = -0.3e-9
SIGN_ERROR_MIN = 100e-12
RELEASE = 10e-9
LOOP_MAX_STEP = 6.5e-12

# Two-point fit of the band around the model's lock point
PRESET_SPAN = 0.1

# Operating-point aids, tried in turn only after a run without them has found no operating point.
# 1e12 ohm on every node adds at most 3.5 pA, and gmin 1e-10 S at most 0.35 nA a junction.
OPERATING_POINT_AIDS = ("", "rshunt=1e12", "rshunt=1e12 gmin=1e-10")
AID_REASON = ("* {aid}: the same deck without it found no operating point "
              "(doc/design_notes/loop-operating-point-corners.rst)")

# Supply step. Newton from the zero start fails at some corners where the operating point exists,
# so the deck is solved first at another supply and its node voltages seed the corner's run. The
# nominal supply comes first, then the top of the 5 % range with margin.
SEED_SUPPLIES = (3.3, 3.6)
SEED_REASON = ("* Node voltages of this deck's operating point at vdd = {supply} V, because Newton from zero "
               "found none at the corner's vdd (doc/design_notes/loop-operating-point-corners.rst)")


# Preset nudges. At tt the settling deck's operating point is found for about half of the presets
# tried near its fitted one, with no pattern at 10 uV apart, so a failed start is tried again with
# the first preset moved by these steps before any seed or aid. Steps of whole tenths of a millivolt
# from 1.55519 V all failed there, hence the odd sizes. Half a millivolt of v_i moves the ring by
# well under a megahertz. A failed start of the ten-cycle deck costs about 50 CPU s at tt against
# 4 s for the settling deck, so that deck tries only the first three.
PRESET_NUDGES = (1.3e-4, -1.3e-4, 2.7e-4, -2.7e-4, 4.1e-4, -4.1e-4, 5.5e-4, -5.5e-4)
TEN_CYCLE_NUDGES = PRESET_NUDGES[:3]
NUDGE_REASON = ("* preset moved by {nudge:+.2f} mV: the deck with the preset as fitted found no operating point "
                "(doc/design_notes/corner-operating-points-level_up.rst)")


class SettlingError(MeasureError):
    pass


def log(text):
    print(f"loop runs: {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def header_value(header, name):
    """A .param value of a corner header, such as vdd or vdd_logic."""
    found = re.findall(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)", header, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise SettlingError(f"the corner header sets no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SettlingError(f"the corner header's {name} is not a number: {found[-1]!r}") from None


def ports(cells, cell):
    """Port names of a subcircuit in a netlist, continuation lines included."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+((?:.*\n\+.*)*.*)$", cells, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SettlingError(f"the cell netlist has no subcircuit {cell}")
    return [word for word in re.sub(r"\n\+", " ", match.group(1)).split() if "=" not in word]


def place(cells, cell, name, nodes, open_outputs=()):
    """One instance line with nodes given by port name; the named outputs may stay open."""
    names = ports(cells, cell)
    missing = [port for port in names if port not in nodes and port not in open_outputs]
    if missing:
        raise SettlingError(f"{cell} has ports that this run does not connect: {missing}")
    extra = [port for port in nodes if port not in names]
    if extra:
        raise SettlingError(f"{cell} has no ports {extra}")
    return f"x{name} " + " ".join(nodes.get(port, f"{name}_{port}") for port in names) + f" {cell}"


def supply_seed(deck, folder, minutes, supply):
    """A .nodeset line of the deck's operating point with vdd at supply, every other setting kept."""
    text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={supply}", deck)
    if not count:
        raise SettlingError("the deck sets no vdd to step from")
    text = re.sub(r"(?m)^\.save .*$", "", text)
    text = re.sub(r"(?m)^\.tran .*$", ".tran 5p 10p 0 5p", text)
    text = re.sub(r"(?ms)^\.control.*?^\.endc[^\n]*\n", ".control\nset filetype=binary\nrun\nwrite seed.raw\n.endc\n",
                  text)
    kit.run(text, folder, minutes=minutes)
    data = measure.read_raw(Path(folder) / "seed.raw")
    nodes = [(name[2:-1], float(values[0])) for name, values in data.items()
             if name.startswith("v(") and "#" not in name]
    if not nodes:
        raise SettlingError("the supply-step run wrote no node voltages")
    return ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in nodes)


def seeded_start(deck, folder, minutes, label, report=None):
    """(comment and .nodeset lines, supply) from the first seed supply at which the deck solves."""
    report = report or log
    for supply in SEED_SUPPLIES:
        report(f"{label}: no operating point from the zero start, seeding it from vdd = {supply} V")
        try:
            line = supply_seed(deck, Path(folder) / f"seed_{supply:g}", minutes, supply)
            return SEED_REASON.format(supply=supply) + "\n" + line, supply
        except (kit.SimulationError, MeasureError) as error:
            report(f"{label}: no operating point at vdd = {supply} V either: {error}")
    supplies = ", ".join(f"{supply} V" for supply in SEED_SUPPLIES)
    raise SettlingError(f"{label}: no operating point, and none at vdd = {supplies} to seed it from")


def nudged(deck, nudge):
    """The deck with every preset of its first .ic line moved by nudge volts, or None without one."""
    match = re.search(r"(?m)^\.ic\b.*$", deck)
    if not match or not re.search(r"v\([^)]+\)=\S+", match.group(0)):
        return None
    line = re.sub(r"(v\([^)]+\))=(\S+)", lambda found: f"{found.group(1)}={float(found.group(2)) + nudge:.5f}",
                  match.group(0))
    line = NUDGE_REASON.format(nudge=nudge * 1e3) + "\n" + line
    return deck[:match.start()] + line + deck[match.end():]


def failed_op(error):
    return re.search(r"op failed|operating point could not", str(error), re.IGNORECASE) is not None


def run_aided(deck, folder, minutes, label, nudges=PRESET_NUDGES):
    """Run a deck, and again with its preset nudged, from a supply step and with the next
    operating-point aid while its operating point fails.

    Returns the log, the index of the aid that was used (0 for none) and whether the supply step
    seeded the run. A nudge, the seed and any aid are written into the deck that ran.
    """
    try:
        return kit.run(deck, folder, minutes=minutes), 0, False
    except kit.SimulationError as error:
        if not failed_op(error):
            raise

    # Try the preset a fraction of a millivolt away
    for nudge in nudges:
        text = nudged(deck, nudge)
        if text is None:
            break
        log(f"{label}: no operating point, trying the preset moved by {nudge * 1e3:+.2f} mV")
        try:
            return kit.run(text, folder, minutes=minutes), 0, False
        except kit.SimulationError as error:
            if not failed_op(error):
                raise

    # Seed from another supply, then add the aids in turn
    seed = None
    attempts = [(index, True) for index in range(len(OPERATING_POINT_AIDS))]
    for number, (index, seeded) in enumerate(attempts):
        aid = OPERATING_POINT_AIDS[index]
        if seed is None:
            seed, _ = seeded_start(deck, folder, minutes, label)
        text = deck.replace(".options method=trap", seed + "\n.options method=trap", 1)
        if aid:
            text = text.replace(".options method=trap", AID_REASON.format(aid=aid) + f"\n.options {aid} method=trap", 1)
        try:
            return kit.run(text, folder, minutes=minutes), index, seeded
        except kit.SimulationError as error:
            if not failed_op(error) or number == len(attempts) - 1:
                raise
        log(f"{label}: no operating point with {aid or 'the seed alone'}, trying "
            f"{OPERATING_POINT_AIDS[attempts[number + 1][0]]}")


def stand_in(name):
    """One subcircuit of the behavioural stand-ins."""
    text = STAND_INS.read_text()
    match = re.search(rf"(?ms)^\.subckt {re.escape(name)}\b.*?^\.ends\b[^\n]*\n", text)
    if not match:
        raise SettlingError(f"no stand-in {name} in {STAND_INS}")
    return match.group(0)


# Oscillator and dividers stand-in

@dataclass
class StandIn:
    band: int
    n: int
    centre: float
    coefficients: dict
    latency_s: float

    def frequency(self, vi, vp):
        x, y = vi - self.centre, vp - self.centre
        return sum(value * x ** i * y ** j for (i, j), value in self.coefficients.items())

    def instance(self, vi, phase_step, first_ref, vp=None):
        """The stand-in's instance line, phased so that its first fb edge after first_ref lags by phase_step."""
        vp = self.centre if vp is None else vp
        f_fb = self.frequency(vi, vp) / self.n
        if not f_fb > 0:
            raise SettlingError(f"the stand-in runs at {f_fb:.4g} Hz at v_i {vi:.3f} V")

        # d_osc rises at half a cycle of its own phase, and the latency follows
        start = first_ref + phase_step - self.latency_s - FB_EDGE / 2
        phase = (0.5 - f_fb * start) % 1.0
        values = {"n": self.n, "centre": f"{self.centre:.6f}", "f0": f"{self.frequency(vi, vp):.6e}",
                  "phase": f"{360 * phase:.6f}", "latency": f"{self.latency_s:.6e}", "vhigh": "{vdd_logic}",
                  "edge": f"{FB_EDGE:.3e}"}
        values |= {f"c{i}{j}": f"{self.coefficients.get((i, j), 0.0):.9e}" for i, j in TERMS}
        return "xosc vi vp fb vdd vdd_logic 0 osc_div " + " ".join(f"{key}={value}" for key, value in values.items())


def fit_stand_in(frequency, band, n, centre, vi, latency_s, span_vi=FIT_SPAN_VI, span_vp=FIT_SPAN_VP):
    """StandIn fitted to frequency(vi, vp) in Hz around v_i = vi and v_p = centre."""
    grid_vi = np.linspace(vi - span_vi, vi + span_vi, FIT_GRID)
    grid_vp = np.linspace(centre - span_vp, centre + span_vp, FIT_GRID)
    points = [(a, b, frequency(a, b)) for a in grid_vi for b in grid_vp]
    table = np.array(points, dtype=float)
    if not np.all(np.isfinite(table)) or np.any(table[:, 2] <= 0):
        raise MeasureError("the frequency to fit is not finite and positive over the span")

    # Least squares on the cubic terms, then check the worst miss
    x, y = table[:, 0] - centre, table[:, 1] - centre
    matrix = np.stack([x ** i * y ** j for i, j in TERMS], axis=1)
    solution, *_ = np.linalg.lstsq(matrix, table[:, 2], rcond=None)
    worst = float(np.max(np.abs(matrix @ solution / table[:, 2] - 1)))
    if worst > FIT_TOLERANCE:
        raise MeasureError(f"the stand-in misses the frequency by {worst * 100:.3f} % over its span")
    return StandIn(band=band, n=n, centre=centre, coefficients=dict(zip(TERMS, map(float, solution))),
                   latency_s=latency_s)


def preset_vi(frequency, target, vp, low=V_WINDOW[0], high=V_WINDOW[1], iterations=60):
    """v_i in [low, high] where frequency(vi, vp) meets target, by bisection."""
    f_low, f_high = frequency(low, vp) - target, frequency(high, vp) - target
    if f_low * f_high > 0:
        raise MeasureError(f"{target / 1e9:.4f} GHz lies outside {frequency(high, vp) / 1e9:.4f} to "
                           f"{frequency(low, vp) / 1e9:.4f} GHz over v_i {low} to {high} V")
    for _ in range(iterations):
        middle = (low + high) / 2
        if (frequency(middle, vp) - target) * f_low > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def two_point_vi(first, second, target):
    """v_i where the line through two (v_i, frequency) points meets target."""
    (v1, f1), (v2, f2) = first, second
    if v1 == v2 or f1 == f2:
        raise MeasureError("a two-point fit needs two points of different v_i and frequency")
    if (f2 - f1) / (v2 - v1) >= 0:
        raise MeasureError(f"the band tunes the wrong way: {f1 / 1e9:.4f} GHz at {v1:.3f} V, "
                           f"{f2 / 1e9:.4f} GHz at {v2:.3f} V")
    return v1 + (target - f1) * (v2 - v1) / (f2 - f1)


def corrected(frequency, first, second, centre):
    """frequency(vi, vp) scaled along v_i so that it meets two measured (v_i, f) points at v_p = centre."""
    (v1, f1), (v2, f2) = first, second
    r1, r2 = f1 / frequency(v1, centre), f2 / frequency(v2, centre)
    slope = (r2 - r1) / (v2 - v1)

    def law(vi, vp):
        return frequency(vi, vp) * (r1 + slope * (vi - v1))
    return law


# Judging

def window_edges(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges < stop)]


@dataclass
class Settling:
    locked: bool
    settled: bool
    counts_equal: bool
    ref_count: int
    fb_count: int
    static_phase_error_s: float
    offset_s: float
    initial_error_s: float
    settle_after_s: float
    times_s: np.ndarray
    errors_s: np.ndarray
    cpu_s: float = 0.0
    aid: int = 0
    seeded: bool = False


def judge_settling(ref_edges, fb_edges, first_ref, stop, settle_after, phase_step, pairs=STATIC_PAIRS,
                   tolerance=LOCK_TOLERANCE):
    """Lock and static phase error of a settling run from its edge times.

    The pairs from first_ref on are compared, and those at settle_after or later give the offset.
    Lock needs every one of them within tolerance of that offset, an offset under half the step,
    and as many fb edges as reference edges.
    """
    ref = window_edges(ref_edges, first_ref - T_REF / 2, stop - T_REF / 4)
    if len(ref) < 2:
        raise MeasureError(f"{len(ref)} reference edges in the settling run")
    fb = window_edges(fb_edges, first_ref - T_REF / 2, ref[-1] + T_REF / 2)
    if len(fb) == 0:
        raise MeasureError("no fb edge in the settling run")
    times, errors = measure.phase_errors(ref, fb)
    late = times >= settle_after
    if late.sum() < pairs:
        raise MeasureError(f"{late.sum()} pairs after {settle_after * 1e6:.3f} us, {pairs} needed")
    if abs(times[0] - ref[0]) > 1e-15:
        raise MeasureError("the first compared reference edge has no fb edge")
    offset = float(np.mean(errors[late]))
    settled = bool(np.all(np.abs(errors[late] - offset) <= tolerance))
    counts_equal = len(fb) == len(ref) == len(times)
    locked = settled and counts_equal and abs(offset) < abs(phase_step) / 2
    return Settling(locked=locked, settled=settled, counts_equal=counts_equal, ref_count=len(ref),
                    fb_count=len(fb), static_phase_error_s=abs(offset), offset_s=offset,
                    initial_error_s=float(errors[0]), settle_after_s=settle_after - first_ref,
                    times_s=times - first_ref, errors_s=errors)


@dataclass
class TenCycles:
    passed: bool
    counts_equal: bool
    correction_right: bool
    ref_count: int
    fb_count: int
    first_error_s: float
    last_error_s: float
    vi_change_v: float
    vp_offset_v: float
    power_w: float = None
    cpu_s: float = 0.0
    aid: int = 0
    seeded: bool = False


def judge_ten_cycles(ref_edges, fb_edges, first_ref, vi_change, vp_offset, cycles=TEN_CYCLES,
                     least=SIGN_ERROR_MIN):
    """Count and correction sign of a run started in lock.

    A lagging fb (positive error) must pull both v_i and v_p down, a leading one both up. The first
    error must be at least least, so that the sign is not one of the static offset.
    """
    stop = first_ref + (cycles - 0.5) * T_REF
    ref = window_edges(ref_edges, first_ref - T_REF / 2, stop)
    if len(ref) != cycles:
        raise MeasureError(f"{len(ref)} reference edges in the window of {cycles} cycles")
    fb = window_edges(fb_edges, first_ref - T_REF / 2, stop)
    if len(fb) == 0:
        raise MeasureError("no fb edge in the ten-cycle run")
    times, errors = measure.phase_errors(ref, fb)
    if abs(times[0] - ref[0]) > 1e-15:
        raise MeasureError("the first reference edge of the ten-cycle run has no fb edge")
    first = float(errors[0])
    if abs(first) < least:
        raise MeasureError(f"the first error of {first * 1e12:.1f} ps is too small to show a sign")
    if not (math.isfinite(vi_change) and math.isfinite(vp_offset)):
        raise MeasureError("the control voltage changes are not finite")
    wanted = -math.copysign(1.0, first)
    correction = vi_change * wanted > 0 and vp_offset * wanted > 0
    counts_equal = len(fb) == len(ref) == len(times)
    return TenCycles(passed=counts_equal and correction, counts_equal=counts_equal, correction_right=correction,
                     ref_count=len(ref), fb_count=len(fb), first_error_s=first, last_error_s=float(errors[-1]),
                     vi_change_v=vi_change, vp_offset_v=vp_offset)


def mean_over(time, values, start, stop):
    """Time average of values over [start, stop]."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.trapezoid(samples, grid) / (stop - start))


# Settling run

def settling_length(zero_hz, first_ref=SETTLING_FIRST_REF, pairs=STATIC_PAIRS):
    """(settle_after, stop): five time constants of the zero after the step, then pairs more cycles."""
    if not zero_hz > 0:
        raise SettlingError(f"the zero must be positive, got {zero_hz!r}")
    settle = ZERO_CONSTANTS / (2 * math.pi * zero_hz)
    first_static = math.ceil(settle / T_REF - 1e-9)
    return first_ref + settle, first_ref + (first_static + pairs - 1) * T_REF + T_REF / 2


def settling_deck(header, cells, model, vi, phase_step, stop, msel, first_ref=SETTLING_FIRST_REF,
                  max_step=SETTLING_MAX_STEP):
    """pfd, level_up, both pumps, bias_gen and the loop filter on transistors around the stand-in."""
    vdd_level = "{vdd}"
    lines = [f"* errclk settling run, band {model.band}, N = {model.n}", header, kit.stdcells(), cells,
             stand_in("osc_div"), "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}",
             "* static controls at 3.3 V",
             *(f"vmsel{bit} msel_h{bit} 0 {vdd_level if msel >> bit & 1 else 0}" for bit in range(3)),
             f"vpump_en pump_en_h 0 {vdd_level}", "vlow low 0 0",
             "* reference through 50 ohm with 100 ps edges",
             f"vref ref_source 0 pulse(0 {{vdd_logic}} {first_ref - T_REF - REF_EDGE / 2:.9e} {REF_EDGE:.3e} "
             f"{REF_EDGE:.3e} {T_REF / 2 - REF_EDGE:.9e} {T_REF:.9e})",
             "rref ref_source ref 50",
             "* PFD released half a reference period before the step",
             f"vpfd_rst pfd_rst 0 pwl(0 {{vdd_logic}} {first_ref - T_REF / 2:.9e} {{vdd_logic}} "
             f"{first_ref - T_REF / 2 + CONTROL_EDGE:.9e} 0)",
             place(cells, "pfd", "pfd", {"ref": "ref", "fb": "fb", "rst": "pfd_rst", "up": "up", "dn": "dn",
                                         "phase_good": "phase_good", "vdd_logic": "vdd_logic", "vss": "0"}),
             place(cells, "level_up", "lu_up", {"in": "up", "out": "up_h", "outb": "upb_h",
                                                "vdd_logic": "vdd_logic", "vdd": "vdd", "vss": "0"}),
             place(cells, "level_up", "lu_dn", {"in": "dn", "out": "dn_h", "outb": "dnb_h",
                                                "vdd_logic": "vdd_logic", "vdd": "vdd", "vss": "0"})]
    switches = {"up": "up_h", "upb": "upb_h", "dn": "dn_h", "dnb": "dnb_h", "en": "pump_en_h", "vdd": "vdd",
                "vss": "0"}
    lines += [place(cells, "pump_prop", "pump_prop", switches | {"ibias": "iprop", "out": "vp"}),
              place(cells, "pump_st", "pump_st", switches | {"ibias": "ist", "out": "cpi"}),
              place(cells, "bias_gen", "bias", {"msel0": "msel_h0", "msel1": "msel_h1", "msel2": "msel_h2",
                                                "iprop": "iprop", "ist": "ist", "vmid": "vmid", "vdd": "vdd",
                                                "vss": "0"}),
              place(cells, "loop_filter", "filter", {"cpi": "cpi", "vi": "vi", "vp": "vp", "vmid": "vmid",
                                                     "iso": "low", "force": "low", "reset": "low", "vdd": "vdd",
                                                     "vss": "0"}),
              "* oscillator and dividers, behavioural",
              model.instance(vi, phase_step, first_ref),
              "* preset of the integral voltage, released at the start",
              f".ic v(vi)={vi:.5f}",
              ".options method=trap klu",
              ".save time v(ref) v(fb) v(vi) v(vp) v(vmid) v(up) v(dn)",
              f".tran 5p {stop:.9e} 0 {max_step:.4e}",
              ".control", "set filetype=binary", "run", "write settling.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_run(folder, header, cells, model, vi, zero_hz, phase_step=SETTLING_STEP, msel=None, corner="unnamed",
                 minutes=30):
    """Run the settling run and judge it; model is the StandIn."""
    folder = Path(folder)
    msel = model.n // 4 - 4 if msel is None else msel
    vdd_logic = header_value(header, "vdd_logic")
    settle_after, stop = settling_length(zero_hz)
    started = cpu_seconds()
    _, aid, seeded = run_aided(settling_deck(header, cells, model, vi, phase_step, stop, msel), folder, minutes,
                               "settling run")
    spent = cpu_seconds() - started

    data = measure.read_raw(folder / "settling.raw")
    time = measure.vector(data, "time")
    ref = measure.edges(time, measure.vector(data, "v(ref)"), vdd_logic / 2)
    fb = measure.edges(time, measure.vector(data, "v(fb)"), vdd_logic / 2)
    result = judge_settling(ref, fb, SETTLING_FIRST_REF, stop, settle_after, phase_step)
    result.cpu_s = spent
    result.aid = aid
    result.seeded = seeded
    write_trace(folder, result.times_s, result.errors_s, time - SETTLING_FIRST_REF, data, "")
    write_names(folder, "settling run (transistor detector, pumps and filter, behavioural oscillator and "
                        "dividers), python/errclk/settling.py", corner, model.band)
    return result


def write_names(folder, run, corner, band):
    """run.csv, which names the run for scripts/plot_lock.py."""
    rows = [f"run,{run.replace(',', ';')}", f"corner,{corner}", f"band,{band}"]
    (Path(folder) / "run.csv").write_text("\n".join(rows) + "\n")


def write_trace(folder, times, errors, time, data, prefix):
    """lock.csv and controls.csv for scripts/plot_lock.py, both on the time axis given."""
    rows = ["time_s,phase_error_s"] + [f"{t:.6e},{e:.6e}" for t, e in zip(times, errors)]
    (Path(folder) / "lock.csv").write_text("\n".join(rows) + "\n")
    step = max(1, len(time) // 4000)
    columns = [measure.vector(data, f"v({prefix}{name})")[::step] for name in ("vi", "vp", "vmid")]
    rows = ["time_s,vi_v,vp_v,vmid_v"] + [f"{t:.6e},{a:.5f},{b:.5f},{c:.5f}"
                                           for t, a, b, c in zip(time[::step], *columns)]
    (Path(folder) / "controls.csv").write_text("\n".join(rows) + "\n")


# Whole loop on transistors

def loop_deck(header, cells, band, msel, vi, error, after, vdd_logic, f_vco, release=RELEASE,
              max_step=LOOP_MAX_STEP, saves=None, title="errclk loop"):
    """The whole loop from preset codes and voltages, the reference placed from the first fb edge.

    The run pauses at the first fb edge after the dividers leave reset, sets the reference so that
    the next fb edge lies error after it, releases the PFD half a period before that edge, and
    runs on for after seconds.
    """
    n = 4 * (msel + 4)
    fb_period = n / f_vco
    controls = {f"band{bit}": band >> bit & 1 for bit in range(5)}
    controls |= {f"msel{bit}": msel >> bit & 1 for bit in range(3)}
    controls |= {"ring_en": 1, "pump_en": 1, "int_iso": 0, "vint_force": 0, "prop_reset": 0}
    latest = release + 3 * fb_period
    limit = latest + fb_period + abs(error) + after + 2e-9
    level = f"{vdd_logic:.4f}"
    saves = saves or ["v(ref)", "v(xpll.fb)", "v(xpll.vi)", "v(xpll.vp)", "v(xpll.vmid)", "i(vsupply)",
                      "i(vlogic)"]
    pll_nodes = {"ref": "ref", "fb2": "fb2", "phase_good": "phase_good", "outp": "outp", "outn": "outn",
                 "vdd": "vdd", "vdd_logic": "vdd_logic", "vss": "0"}
    pll_nodes |= {name: name for name in list(controls) + ["div_rst_n", "pfd_rst"]}
    lines = [f"* {title}, band {band}, N = {n}", header, kit.stdcells(), cells, TOP.read_text(),
             "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}",
             "* controller outputs, held",
             *(f"v{name} {name} 0 {{vdd_logic * {value}}}" for name, value in controls.items()),
             "* dividers leave reset, the PFD waits for the reference that the control script places",
             f"vdiv_rst div_rst_n 0 pwl(0 0 {release:.9e} 0 {release + CONTROL_EDGE:.9e} {{vdd_logic}})",
             f"vpfd_rst pfd_rst 0 pulse({{vdd_logic}} 0 1 {CONTROL_EDGE:.3e} {CONTROL_EDGE:.3e} 1 2)",
             "* reference through 50 ohm with 100 ps edges, held low until placed",
             f"vref ref_source 0 pulse(0 {{vdd_logic}} 1 {REF_EDGE:.3e} {REF_EDGE:.3e} "
             f"{T_REF / 2 - REF_EDGE:.9e} {T_REF:.9e})",
             "rref ref_source ref 50",
             "* link load of 200 fF a side",
             "xload_p outp 0 cap_cmim w=11.5u l=11.5u",
             "xload_n outn 0 cap_cmim w=11.5u l=11.5u",
             place(cells + TOP.read_text(), "errclk", "pll", pll_nodes),
             "* preset of the integral voltage, released at the start",
             f".ic v(xpll.vi)={vi:.5f}",
             "* KLU cuts the factor time of this large matrix by two thirds",
             ".options method=trap klu",
             ".save time " + " ".join(saves),
             f".tran 5p {limit:.9e} 0 {max_step:.4e}",
             ".control", "set filetype=binary",
             "* pause at the first fall of fb after the release, then at its first rise",
             f"stop when v(xpll.fb) < {vdd_logic * 0.2:.4f}", "run", "delete all", *late_check(latest),
             f"stop when v(xpll.fb) > {vdd_logic / 2:.4f}", "resume", "delete all", *late_check(latest),
             f"meas tran fb_first when v(xpll.fb)={vdd_logic / 2:.4f} rise=1 from={release:.9e}",
             "* place the reference crossing error before the next fb edge",
             f"let ref_first = fb_first + {fb_period:.9e} - ({error:.6e})",
             f"let ref_start = ref_first - {REF_EDGE / 2:.3e}",
             f"let pfd_free = ref_first - {T_REF / 2:.9e}",
             f"let run_end = ref_first + {after:.9e}",
             "print ref_first", "print pfd_free", "print run_end",
             f"alter @vref[pulse] = [ 0 {level} $&ref_start {REF_EDGE:.3e} {REF_EDGE:.3e} "
             f"{T_REF / 2 - REF_EDGE:.9e} {T_REF:.9e} ]",
             f"alter @vpfd_rst[pulse] = [ {level} 0 $&pfd_free {CONTROL_EDGE:.3e} {CONTROL_EDGE:.3e} 1 2 ]",
             "stop when time > $&run_end", "resume",
             "write loop.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def late_check(latest):
    """Control lines that end the run when a pause came too late or not at all."""
    return ["let now = vecmax(time)", f"if now > {latest:.9e}",
            "  echo Error: fb did not move within three fb periods of the divider release", "  quit 1", "end"]


def placed(log_text):
    """Reference placement printed by the control script of loop_deck."""
    values = {}
    for name in ("ref_first", "pfd_free", "run_end"):
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log_text, re.MULTILINE)
        if not found:
            raise MeasureError(f"the loop run printed no {name}")
        values[name] = float(found[-1])
    return values


def ten_cycle_run(folder, header, cells, band, msel, vi, f_vco=F_TARGET, error=TEN_CYCLE_ERROR, cycles=TEN_CYCLES,
                  minutes=20):
    """The whole loop on transistors for ten reference cycles from lock, with a small known error."""
    folder = Path(folder)
    vdd = header_value(header, "vdd")
    vdd_logic = header_value(header, "vdd_logic")
    after = (cycles - 0.5) * T_REF
    started = cpu_seconds()
    log_text, aid, seeded = run_aided(loop_deck(header, cells, band, msel, vi, error, after, vdd_logic, f_vco,
                                                title="errclk ten-cycle run"), folder, minutes,
                                      "ten-cycle run", TEN_CYCLE_NUDGES)
    spent = cpu_seconds() - started
    first_ref = placed(log_text)["ref_first"]

    data = measure.read_raw(folder / "loop.raw")
    time = measure.vector(data, "time")
    ref = measure.edges(time, measure.vector(data, "v(ref)"), vdd_logic / 2)
    fb = measure.edges(time, measure.vector(data, "v(xpll.fb)"), vdd_logic / 2)
    start, stop = first_ref - T_REF / 2, first_ref + after
    if stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the ten-cycle run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    stop = min(stop, time[-1])
    vi_trace = measure.vector(data, "v(xpll.vi)")
    offset = measure.vector(data, "v(xpll.vp)") - measure.vector(data, "v(xpll.vmid)")
    vi_change = float(np.interp(stop, time, vi_trace) - np.interp(start, time, vi_trace))
    vp_offset = mean_over(time, offset, start, stop) - float(np.interp(start, time, offset))
    result = judge_ten_cycles(ref, fb, first_ref, vi_change, vp_offset, cycles)
    result.power_w = measure.supply_power(time, [(vdd, measure.vector(data, "i(vsupply)")),
                                                 (vdd_logic, measure.vector(data, "i(vlogic)"))], start, stop)
    result.cpu_s = spent
    result.aid = aid
    result.seeded = seeded
    return result


# Both runs from the model's Blocks

@dataclass
class LoopRuns:
    band: int
    n: int
    vi_preset: float
    vi_settling: float
    zero_hz: float
    phase_step_s: float
    ring_points: list
    settling: Settling
    ten_cycles: TenCycles
    ring_cpu_s: float = 0.0
    stand_in: StandIn = None

    @property
    def locked(self):
        return self.settling.locked and self.ten_cycles.passed

    def figures(self):
        """Figures as the loop bench prints them; every name but the three rows' says its run."""
        settling, ten = self.settling, self.ten_cycles
        return {
            "locked": int(self.locked),
            "static_phase_error_ps": settling.static_phase_error_s * 1e12,
            "power_mw": ten.power_w * 1e3,
            "band": self.band,
            "preset_vi_v": self.vi_preset,
            "preset_ring_cpu_s": self.ring_cpu_s,
            "settling_locked": int(settling.locked),
            "settling_static_phase_error_ps": settling.static_phase_error_s * 1e12,
            "settling_offset_ps": settling.offset_s * 1e12,
            "settling_initial_error_ps": settling.initial_error_s * 1e12,
            "settling_zero_mhz": self.zero_hz / 1e6,
            "settling_static_from_us": settling.settle_after_s * 1e6,
            "settling_pairs": len(settling.errors_s),
            "settling_vi_v": self.vi_settling,
            "settling_cpu_s": settling.cpu_s,
            "settling_op_aid": settling.aid,
            "settling_op_seeded": int(settling.seeded),
            "ten_cycle_passed": int(ten.passed),
            "ten_cycle_ref_edges": ten.ref_count,
            "ten_cycle_fb_edges": ten.fb_count,
            "ten_cycle_first_error_ps": ten.first_error_s * 1e12,
            "ten_cycle_last_error_ps": ten.last_error_s * 1e12,
            "ten_cycle_vi_change_mv": ten.vi_change_v * 1e3,
            "ten_cycle_vp_offset_mv": ten.vp_offset_v * 1e3,
            "ten_cycle_power_mw": ten.power_w * 1e3,
            "ten_cycle_cpu_s": ten.cpu_s,
            "ten_cycle_op_aid": ten.aid,
            "ten_cycle_op_seeded": int(ten.seeded),
        }


def controller_band(frequency, target, bands=32):
    """The band that the search and centring leave: the one whose frequency at vmid is nearest target."""
    return min(range(bands), key=lambda band: abs(frequency(band) - target))


def loop_runs(folder, header, cells, blocks, n=N, phase_step=SETTLING_STEP):
    """Band, two-point preset, ten-cycle run and settling run at one corner from the model's Blocks."""
    from errclk import characterise, model

    folder = Path(folder)
    target = n * F_REF
    vmid = blocks.vmid
    band = controller_band(lambda code: blocks.ring.frequency(code, vmid, vmid), target)
    point = model.lock_point(blocks, n, band)
    log(f"band {band}, model lock point v_i {point.vi:.3f} V, zero {point.zero_hz() / 1e6:.3f} MHz")

    # Fit the band on transistors either side of the model's v_i
    points, ring_cpu = [], 0.0
    for vi in (point.vi - PRESET_SPAN, point.vi + PRESET_SPAN):
        guess = blocks.ring.frequency(band, vi, vmid)
        frequency, spent = characterise.ring_run(header, cells, folder / f"ring_vi{vi:.3f}", band, vi, vmid,
                                                 (1.25 * guess, 0.8 * guess))
        points.append((vi, frequency))
        ring_cpu += spent
        log(f"band {band} at v_i {vi:.3f} V: {frequency / 1e9:.4f} GHz ({spent:.0f} CPU s)")
    vi_preset = two_point_vi(*points, target)

    # Ten cycles of the whole loop from lock, first, since at some corners its operating point fails
    # within minutes where the settling run would take a quarter of an hour before it
    log(f"ten-cycle run from v_i {vi_preset:.4f} V")
    ten = ten_cycle_run(folder / "ten_cycles", header, cells, band, n // 4 - 4, vi_preset, target)
    log(f"ten-cycle run: counts {ten.ref_count}/{ten.fb_count}, first error {ten.first_error_s * 1e12:.0f} ps, "
        f"v_i {ten.vi_change_v * 1e3:+.2f} mV, v_p {ten.vp_offset_v * 1e3:+.2f} mV ({ten.cpu_s:.0f} CPU s)")

    # Settling run on the stand-in, its law matched to the two points
    law = corrected(lambda vi, vp: blocks.ring.frequency(band, vi, vp), *points, vmid)
    model_in = fit_stand_in(law, band, n, vmid, vi_preset, blocks.divider_latency_s)
    vi_settling = preset_vi(model_in.frequency, target, vmid)
    log(f"settling run from v_i {vi_settling:.4f} V, step {phase_step * 1e12:.0f} ps")
    settling = settling_run(folder / "settling", header, cells, model_in, vi_settling, point.zero_hz(), phase_step,
                            corner=blocks.corner)
    log(f"settling run: locked {int(settling.locked)}, offset {settling.offset_s * 1e12:.1f} ps "
        f"({settling.cpu_s:.0f} CPU s)")
    return LoopRuns(band=band, n=n, vi_preset=vi_preset, vi_settling=vi_settling, zero_hz=point.zero_hz(),
                    phase_step_s=phase_step, ring_points=points, settling=settling, ten_cycles=ten,
                    ring_cpu_s=ring_cpu, stand_in=model_in)
