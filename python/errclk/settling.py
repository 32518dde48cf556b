"""Settling run and ten-cycle run"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from errclk import kit, measure, ring_runs, start
from errclk.measure import MeasureError
from errclk.ring_runs import Ring
from errclk.wake import GAIN_BOUND, GAIN_STEP, PRESET_TOLERANCE, preset_held, run_span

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
# The stop of the control block is a $& substitution of six digits, so it carries this margin
STOP_MARGIN = 20e-12

# Two-point fit of the band around the model's lock point
PRESET_SPAN = 0.1

# Controls that the loop decks hold at the controller's reset levels through the power-up, so the
# ring is stopped, the pumps are off, C_I is isolated and v_p sits at vmid. vint_force is held low
# instead, because v_i and c_pi are preset.
LOOP_HELD = ("ring_en", "pump_en", "int_iso", "prop_reset")


class SettlingError(MeasureError):
    pass


def log(text):
    print(f"loop runs: {text}", file=sys.stderr, flush=True)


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

    def instance(self, vi, phase_step, first_ref, vp=None, hold=0.0):
        """The stand-in's instance line, phased so that its first fb edge after first_ref lags by phase_step.

        Until hold the stand-in runs at its frequency at (vi, vp) whatever its inputs, so a deck that
        powers up first can place first_ref after hold, on the run's own time.
        """
        vp = self.centre if vp is None else vp
        f_fb = self.frequency(vi, vp) / self.n
        if not f_fb > 0:
            raise SettlingError(f"the stand-in runs at {f_fb:.4g} Hz at v_i {vi:.3f} V")
        if hold < 0 or first_ref + phase_step - self.latency_s < hold:
            raise SettlingError("the stand-in's first compared edge must follow its hold")

        # d_osc rises at half a cycle of its own phase, and the latency follows
        start = first_ref + phase_step - self.latency_s - FB_EDGE / 2
        phase = (0.5 - f_fb * start) % 1.0
        values = {"n": self.n, "centre": f"{self.centre:.6f}", "f0": f"{self.frequency(vi, vp):.6e}",
                  "phase": f"{360 * phase:.6f}", "latency": f"{self.latency_s:.6e}", "vhigh": "{vdd_logic}",
                  "edge": f"{FB_EDGE:.3e}", "hold": f"{hold:.9e}"}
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
    vi_start_v: float = None
    vi_window_v: float = None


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
    vi_start_v: float = None
    vi_window_v: float = None
    vmid_excursion_v: float = None
    correction_cycles: int = None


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


def correction_end(ref_edges, fb_edges, first_ref, cycles=TEN_CYCLES):
    """(end, cycles) of the span over which the ten-cycle run's correction is judged: half a period
    before the first reference edge whose error has changed sign, or the window's end.

    A loop that corrects the first error moves its controls back once the error has crossed zero,
    so their change over the whole window does not show the sign of the first correction.
    """
    stop = first_ref + (cycles - 0.5) * T_REF
    ref = window_edges(ref_edges, first_ref - T_REF / 2, stop)
    fb = window_edges(fb_edges, first_ref - T_REF / 2, stop)
    if len(ref) == 0 or len(fb) == 0:
        raise MeasureError("no compared pair in the ten-cycle run")
    times, errors = measure.phase_errors(ref, fb)
    turned = np.where(np.sign(errors) != np.sign(errors[0]))[0]
    if len(turned) == 0:
        return stop, len(errors)
    return float(times[turned[0]] - T_REF / 2), int(turned[0])


def measured_window(first_ref, cycles=TEN_CYCLES):
    """(begin, stop) of the ten-cycle run's measured window, half a period either side of its edges."""
    return first_ref - T_REF / 2, first_ref + (cycles - 0.5) * T_REF


def held_at(time, vi, at, preset, tolerance=PRESET_TOLERANCE):
    """v_i at time at, which must lie within tolerance of its preset."""
    time = np.asarray(time, dtype=float)
    vi = np.asarray(vi, dtype=float)
    if len(time) < 2 or time.shape != vi.shape or not np.all(np.isfinite(vi)):
        raise MeasureError("no v_i trace to check the preset on")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"the run does not hold {at:.6g} s, where v_i is checked")
    value = float(np.interp(at, time, vi))
    if abs(value - preset) > tolerance:
        raise MeasureError(f"v_i is {value:.4f} V where the measured window starts, {(value - preset) * 1e3:+.1f} mV "
                           f"from its preset {preset:.4f} V")
    return value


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


def excursion(time, values, start, stop):
    """Largest deviation of values from their time average over [start, stop], in their unit."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("an excursion needs two equal one-dimensional arrays")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the trace holds values that are not finite")
    centre = mean_over(time, values, start, stop)
    inside = (time > start) & (time < stop)
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.max(np.abs(samples - centre)))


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
    """pfd, level_up, both pumps, bias_gen and the loop filter on transistors around the stand-in,
    written as its sequence for the power-up start."""
    vdd_level = "{vdd}"
    lines = [f"* errclk settling run, band {model.band}, N = {model.n}", header, kit.stdcells(), cells,
             stand_in("osc_div"), "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}",
             "* static controls at 3.3 V",
             *(f"vmsel{bit} msel_h{bit} 0 {vdd_level if msel >> bit & 1 else 0}" for bit in range(3)),
             "vlow low 0 0",
             "* controls at 3.3 V that leave their reset levels when the sequence starts",
             f"vpump_en pump_en_h 0 {vdd_level}", "viso iso 0 0", "vprop_reset prop_reset 0 0",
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
                                                     "iso": "iso", "force": "low", "reset": "prop_reset",
                                                     "vdd": "vdd", "vss": "0"}),
              "* oscillator and dividers, behavioural, at a fixed frequency until the sequence starts",
              model.instance(vi, phase_step, start.READY + first_ref, hold=start.READY),
              ".options method=trap klu",
              ".save time v(ref) v(fb) v(vi) v(vp) v(vmid) v(up) v(dn)",
              f".tran 5p {stop:.9e} 0 {max_step:.4e}",
              ".control", "set filetype=binary", "run", "write settling.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Reset levels of the settling deck's 3.3 V controls through the power-up
SETTLING_HELD = {"pump_en_h": 0, "iso": "{vdd}", "prop_reset": "{vdd}"}


def settling_run(folder, header, cells, model, vi, zero_hz, phase_step=SETTLING_STEP, msel=None, corner="unnamed"):
    """Run the settling run from the power-up with v_i and c_pi preset, and judge it; model is the StandIn."""
    folder = Path(folder)
    msel = model.n // 4 - 4 if msel is None else msel
    vdd_logic = header_value(header, "vdd_logic")
    settle_after, stop = settling_length(zero_hz)
    deck = start.deck(settling_deck(header, cells, model, vi, phase_step, stop, msel), held=SETTLING_HELD,
                      presets={"vi": vi, "cpi": vi})
    _, spent = kit.run_timed(deck, folder)

    data = measure.read_raw(folder / "settling.raw")
    vi_start = preset_held(measure.vector(data, "time"), measure.vector(data, "v(vi)"), vi)
    time = start.sequence(measure.vector(data, "time"))
    vi_window = held_at(time, measure.vector(data, "v(vi)"), SETTLING_FIRST_REF - T_REF / 2, vi)
    log(f"settling run: v_i {vi_start:.4f} V at the start of the sequence and {vi_window:.4f} V at the start of "
        f"the measured window, preset {vi:.4f} V")
    ref = measure.edges(time, measure.vector(data, "v(ref)"), vdd_logic / 2)
    fb = measure.edges(time, measure.vector(data, "v(fb)"), vdd_logic / 2)
    result = judge_settling(ref, fb, SETTLING_FIRST_REF, stop, settle_after, phase_step)
    result.cpu_s = spent
    result.vi_start_v = vi_start
    result.vi_window_v = vi_window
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
    """The whole loop from preset codes and voltages, the reference placed from the first fb edge,
    written as its sequence for the power-up start (loop_power_up).

    The ring starts with the sequence and the dividers leave reset at release. The run pauses at
    the first fb edge after that, sets the reference so that the next fb edge lies error after it,
    releases the PFD half a period before that edge, and runs on for after seconds. Times in the
    control block are the run's own, so they carry start.READY.
    """
    n = 4 * (msel + 4)
    fb_period = n / f_vco
    controls = {f"band{bit}": band >> bit & 1 for bit in range(5)}
    controls |= {f"msel{bit}": msel >> bit & 1 for bit in range(3)}
    controls |= {"ring_en": 1, "pump_en": 1, "int_iso": 0, "vint_force": 0, "prop_reset": 0}
    ready = start.READY
    latest = ready + release + 3 * fb_period
    limit = release + 3 * fb_period + fb_period + abs(error) + after + 2e-9
    level = f"{vdd_logic:.4f}"
    saves = saves or ["v(ref)", "v(xpll.fb)", "v(xpll.vi)", "v(xpll.vp)", "v(xpll.vmid)", "i(vsupply)",
                      "i(vlogic)"]
    pll_nodes = {"ref": "ref", "fb2": "fb2", "phase_good": "phase_good", "outp": "outp", "outn": "outn",
                 "vdd": "vdd", "vdd_logic": "vdd_logic", "vss": "0"}
    pll_nodes |= {name: name for name in list(controls) + ["div_rst_n", "pfd_rst"]}
    lines = [f"* {title}, band {band}, N = {n}", header, kit.stdcells(), cells, TOP.read_text(),
             "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}",
             "* controller outputs in lock",
             *(f"v{name} {name} 0 {{vdd_logic * {value}}}" for name, value in controls.items()),
             "* dividers leave reset, the PFD waits for the reference that the control script places",
             f"vdiv_rst div_rst_n 0 pwl(0 0 {release:.9e} 0 {release + CONTROL_EDGE:.9e} {{vdd_logic}})",
             "vpfd_rst pfd_rst 0 pwl(0 {vdd_logic} 1 {vdd_logic})",
             "* reference through 50 ohm with 100 ps edges, held low until placed",
             f"vref ref_source 0 pulse(0 {{vdd_logic}} 1 {REF_EDGE:.3e} {REF_EDGE:.3e} "
             f"{T_REF / 2 - REF_EDGE:.9e} {T_REF:.9e})",
             "rref ref_source ref 50",
             "* link load of 200 fF a side",
             "xload_p outp 0 cap_cmim w=11.5u l=11.5u",
             "xload_n outn 0 cap_cmim w=11.5u l=11.5u",
             place(cells + TOP.read_text(), "errclk", "pll", pll_nodes),
             "* KLU cuts the factor time of this large matrix by two thirds",
             ".options method=trap klu",
             ".save time " + " ".join(saves),
             f".tran 5p {limit:.9e} 0 {max_step:.4e}",
             ".control", "set filetype=binary",
             "* pause at the divider release, at the first fall of fb after it, then at its first rise",
             f"stop when time > {ready + release:.9e}", "run", "delete all",
             f"stop when v(xpll.fb) < {vdd_logic * 0.2:.4f}", "resume", "delete all", *late_check(latest),
             f"stop when v(xpll.fb) > {vdd_logic / 2:.4f}", "resume", "delete all", *late_check(latest),
             f"meas tran fb_first when v(xpll.fb)={vdd_logic / 2:.4f} rise=1 from={ready + release:.9e}",
             "* place the reference crossing error before the next fb edge",
             f"let ref_first = fb_first + {fb_period:.9e} - ({error:.6e})",
             f"let ref_start = ref_first - {REF_EDGE / 2:.3e}",
             f"let pfd_free = ref_first - {T_REF / 2:.9e}",
             f"let run_end = ref_first + {after:.9e}",
             "print ref_first", "print pfd_free", "print run_end",
             *vector_alter("vref", "pulse", ["0", level, "ref_start", f"{REF_EDGE:.3e}", f"{REF_EDGE:.3e}",
                                             f"{T_REF / 2 - REF_EDGE:.9e}", f"{T_REF:.9e}"]),
             *vector_alter("vpfd_rst", "pwl", ["0", level, "pfd_free", level, f"pfd_free + {CONTROL_EDGE:.3e}",
                                               "0"]),
             f"let run_stop = run_end + {STOP_MARGIN:.3e}",
             "stop when time > $&run_stop", "resume",
             "write loop.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_power_up(text, vi):
    """A loop deck on the power-up start: the controls of LOOP_HELD at their reset levels, vint_force
    low, and v_i and c_pi preset to vi."""
    held = {name: "{vdd_logic}" if start.RESET[name] else 0 for name in LOOP_HELD}
    return start.deck(text, held=held, presets={"xpll.vi": vi, "xpll.cpi": vi})


def vector_alter(source, kind, values):
    """Control lines that set a source's waveform from a vector, which keeps every time at full
    precision, where a $& substitution keeps six digits (10 ps at the sequence's start)."""
    name = f"{source}_{kind}"
    lines = [f"let {name} = vector({len(values)})"]
    lines += [f"let {name}[{index}] = {value}" for index, value in enumerate(values)]
    return lines + [f"alter @{source}[{kind}] = {name}"]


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


def ten_cycle_run(folder, header, cells, band, msel, vi, f_vco=F_TARGET, error=TEN_CYCLE_ERROR, cycles=TEN_CYCLES):
    """The whole loop on transistors for ten reference cycles from lock, with a small known error."""
    folder = Path(folder)
    vdd = header_value(header, "vdd")
    vdd_logic = header_value(header, "vdd_logic")
    after = (cycles - 0.5) * T_REF
    deck = loop_deck(header, cells, band, msel, vi, error, after, vdd_logic, f_vco, title="errclk ten-cycle run")
    log_text, spent = kit.run_timed(loop_power_up(deck, vi), folder)
    first_ref = placed(log_text)["ref_first"]

    data = measure.read_raw(folder / "loop.raw")
    time = measure.vector(data, "time")
    vi_trace = measure.vector(data, "v(xpll.vi)")
    vi_start = preset_held(time, vi_trace, vi)
    begin, stop = measured_window(first_ref, cycles)
    vi_window = held_at(time, vi_trace, begin, vi)
    log(f"ten-cycle run: v_i {vi_start:.4f} V at the start of the sequence and {vi_window:.4f} V at the start of "
        f"the measured window, preset {vi:.4f} V")
    ref = measure.edges(time, measure.vector(data, "v(ref)"), vdd_logic / 2)
    fb = measure.edges(time, measure.vector(data, "v(xpll.fb)"), vdd_logic / 2)
    if stop > time[-1] + 1e-12:
        raise MeasureError(f"the ten-cycle run ends at {time[-1]:.6g} s, before {stop:.6g} s")
    stop = min(stop, time[-1])
    vmid = measure.vector(data, "v(xpll.vmid)")
    offset = measure.vector(data, "v(xpll.vp)") - vmid
    end, judged = correction_end(ref, fb, first_ref, cycles)
    vi_change = float(np.interp(end, time, vi_trace) - np.interp(begin, time, vi_trace))
    vp_offset = mean_over(time, offset, begin, end) - float(np.interp(begin, time, offset))
    result = judge_ten_cycles(ref, fb, first_ref, vi_change, vp_offset, cycles)
    result.correction_cycles = judged
    result.power_w = measure.supply_power(time, [(vdd, measure.vector(data, "i(vsupply)")),
                                                 (vdd_logic, measure.vector(data, "i(vlogic)"))], begin, stop)
    result.cpu_s = spent
    result.vi_start_v = vi_start
    result.vi_window_v = vi_window
    result.vmid_excursion_v = excursion(time, vmid, begin, stop)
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
    k_p: float = None

    @property
    def locked(self):
        return self.settling.locked and self.ten_cycles.passed

    def figures(self):
        """Figures as the loop bench prints them; every name but the rows' says its run."""
        settling, ten = self.settling, self.ten_cycles
        return {
            "locked": int(self.locked),
            "static_phase_error_ps": settling.static_phase_error_s * 1e12,
            "power_mw": ten.power_w * 1e3,
            "vmid_excursion_mv": ten.vmid_excursion_v * 1e3,
            "band": self.band,
            "preset_vi_v": self.vi_preset,
            "preset_k_p_mhz_per_v": self.k_p / 1e6,
            "preset_ring_cpu_s": self.ring_cpu_s,
            "settling_locked": int(settling.locked),
            "settling_static_phase_error_ps": settling.static_phase_error_s * 1e12,
            "settling_offset_ps": settling.offset_s * 1e12,
            "settling_initial_error_ps": settling.initial_error_s * 1e12,
            "settling_zero_mhz": self.zero_hz / 1e6,
            "settling_static_from_us": settling.settle_after_s * 1e6,
            "settling_pairs": len(settling.errors_s),
            "settling_vi_v": self.vi_settling,
            "settling_vi_start_v": settling.vi_start_v,
            "settling_vi_window_v": settling.vi_window_v,
            "settling_cpu_s": settling.cpu_s,
            "ten_cycle_passed": int(ten.passed),
            "ten_cycle_ref_edges": ten.ref_count,
            "ten_cycle_fb_edges": ten.fb_count,
            "ten_cycle_first_error_ps": ten.first_error_s * 1e12,
            "ten_cycle_last_error_ps": ten.last_error_s * 1e12,
            "ten_cycle_vi_start_v": ten.vi_start_v,
            "ten_cycle_vi_window_v": ten.vi_window_v,
            "ten_cycle_correction_cycles": ten.correction_cycles,
            "ten_cycle_vi_change_mv": ten.vi_change_v * 1e3,
            "ten_cycle_vp_offset_mv": ten.vp_offset_v * 1e3,
            "ten_cycle_power_mw": ten.power_w * 1e3,
            "ten_cycle_cpu_s": ten.cpu_s,
        }


def linear_law(first, second, vmid, k_p):
    """frequency(vi, vp) through two (v_i, f) points at v_p = vmid, with gain k_p along v_p."""
    (v1, f1), (v2, f2) = first, second
    if v1 == v2:
        raise MeasureError("a law through two points needs two values of v_i")
    k_i = (f2 - f1) / (v2 - v1)

    def law(vi, vp):
        return f1 + k_i * (vi - v1) + k_p * (vp - vmid)
    return law


def preset_rings(header, cells, folder, band, vi, vmid, target=F_TARGET):
    """Ring runs of the band PRESET_SPAN either side of vi with v_p at vmid, and GAIN_STEP either side
    of vmid in v_p at vi. Returns the two (v_i, f) points, the measured vmid, K_P and CPU seconds."""
    rings = [Ring(band, vi - PRESET_SPAN), Ring(band, vi + PRESET_SPAN),
             Ring(band, vi, vmid - GAIN_STEP), Ring(band, vi, vmid + GAIN_STEP)]
    fastest, slowest = run_span([target - PRESET_SPAN * GAIN_BOUND, target + PRESET_SPAN * GAIN_BOUND])
    results, spent = ring_runs.run(header, cells, folder, rings, fastest, slowest, title="loop preset rings")
    points = [(ring.vi, result.frequency_hz) for ring, result in zip(rings[:2], results[:2])]
    measured_vmid = float(np.mean([result.vp_v for result in results[:2]]))
    k_p = (results[3].frequency_hz - results[2].frequency_hz) / (2 * GAIN_STEP)
    for ring, result in zip(rings, results):
        log(f"band {band} at v_i {result.vi_v:.3f} V, v_p {result.vp_v:.3f} V: {result.frequency_hz / 1e9:.4f} GHz")
    return points, measured_vmid, k_p, spent


def loop_runs(folder, header, cells, blocks, n=N, phase_step=SETTLING_STEP):
    """Band, two-point preset, ten-cycle run and settling run at one corner from the model's Blocks."""
    from errclk import model

    folder = Path(folder)
    target = n * F_REF
    band = blocks.ring.search(n)
    point = model.lock_point(blocks, n, band)
    log(f"band {band}, model lock point v_i {point.vi:.3f} V, zero {point.zero_hz() / 1e6:.3f} MHz")

    # Fit the band on transistors either side of the model's v_i, and its gain along v_p
    points, vmid, k_p, ring_cpu = preset_rings(header, cells, folder / "preset_rings", band, point.vi, blocks.vmid,
                                               target)
    vi_preset = two_point_vi(*points, target)
    log(f"v_i preset {vi_preset:.4f} V, K_P {k_p / 1e6:.0f} MHz/V, vmid {vmid:.4f} V ({ring_cpu:.0f} CPU s)")

    # Ten cycles of the whole loop from lock, in a thread of their own beside the settling run, since
    # neither reads the other
    with ThreadPoolExecutor(max_workers=1) as pool:
        running = pool.submit(ten_cycle_run, folder / "ten_cycles", header, cells, band, n // 4 - 4, vi_preset,
                              target)

        # Settling run on the stand-in, whose law meets the measured points
        try:
            law = linear_law(*points, vmid, k_p)
            model_in = fit_stand_in(law, band, n, vmid, vi_preset, blocks.divider_latency_s)
            vi_settling = preset_vi(model_in.frequency, target, vmid)
            log(f"settling run from v_i {vi_settling:.4f} V, step {phase_step * 1e12:.0f} ps")
            settling = settling_run(folder / "settling", header, cells, model_in, vi_settling, point.zero_hz(),
                                    phase_step, corner=blocks.corner)
        finally:
            # A failed settling run still waits for the ten cycles, so that no run goes on unseen
            wait([running])
        ten = running.result()
    log(f"ten-cycle run: counts {ten.ref_count}/{ten.fb_count}, first error {ten.first_error_s * 1e12:.0f} ps, "
        f"v_i {ten.vi_change_v * 1e3:+.2f} mV, v_p {ten.vp_offset_v * 1e3:+.2f} mV, vmid excursion "
        f"{ten.vmid_excursion_v * 1e3:.1f} mV ({ten.cpu_s:.0f} CPU s)")
    log(f"settling run: locked {int(settling.locked)}, offset {settling.offset_s * 1e12:.1f} ps "
        f"({settling.cpu_s:.0f} CPU s)")
    return LoopRuns(band=band, n=n, vi_preset=vi_preset, vi_settling=vi_settling, zero_hz=point.zero_hz(),
                    phase_step_s=phase_step, ring_points=points, settling=settling, ten_cycles=ten,
                    ring_cpu_s=ring_cpu, stand_in=model_in, k_p=k_p)
