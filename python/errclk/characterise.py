"""Block characterisation for the loop model"""

import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from errclk import kit, phase_good, ring_table, start
from errclk import measure as waves
from errclk.model import DIVIDES, M_VALUES, V_WINDOW, Blocks, Curve, ModelError

# Pump sweeps: the grid of the curves, and the staircase of the output through it in each state
PUMP_SWEEP = (0.2, 3.1, 0.05)
PUMP_HOLD = 80e-9
PUMP_EDGE = 2e-9
PUMP_SETTLE_M = 0.5e-6
PUMP_SETTLE_STATE = 0.1e-6
PUMP_CAP = 5e-9

# A current that settles exponentially and still moves 1 % over the last quarter of its hold is
# within about 0.3 % of its settled value
PUMP_DRIFT = 0.01

# Loop filter and vmid
AC_SWEEP = "dec 10 1e4 1e9"
C_I_AT = 1e6
C_P_BAND = (1e6, 3e7)
R_P_AT = 1e4

# Divider latency at N = 16 from a 3.0 GHz drive. The step stays near the latches'
# regeneration time, because longer steps diverge in a latch transition.
LATENCY_MSEL = 0
LATENCY_DRIVE = 3.0e9
RELEASE = 0.3e-9
LATENCY_START = 8e-9
LATENCY_STEP = 3e-12
LATENCY_POINTS = 16
RING_SWING = 0.35

# PFD reset pulse
# The pulse reaches the pumps about 1.1 ns after the clock edges at ss_hot and lasts up to about
# 1 ns, so the run lasts 4 ns past the edges
PFD_EDGE = 0.9e-9
PFD_STOP = 4.9e-9
PFD_STEP = 5e-12

# vmid: the level of the pumps' reference diodes (0.79 to 0.92 V over the corners), and the share
# of M x 10 uA that shows bias_gen alive
REFERENCE_DIODE_V = 0.85
UNIT_CURRENT = 10e-6
BIAS_ALIVE = 0.4

OPTIONAL_OUTPUTS = {"pfd": {"phase_good"}}

# Parts of the characterisation other than the ring table, each with its runs and CPU time
BLOCK_PARTS = ("pump", "filter", "vmid", "leakage", "pfd", "divider")


class CharacteriseError(RuntimeError):
    pass


def log(text):
    print(f"characterise: {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# Netlist helpers

def header_value(header, name):
    """A .param or .temp value of the corner header."""
    pattern = r"^\s*\.temp\s+(\S+)" if name == "temp" else rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)"
    found = re.findall(pattern, header, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise CharacteriseError(f"the corner header sets no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise CharacteriseError(f"the corner header's {name} is not a number: {found[-1]!r}") from None


def ports(cells, cell):
    """Port names of a subcircuit in the cell netlist, continuation lines included."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+((?:.*\n\+.*)*.*)$", cells, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharacteriseError(f"the cell netlist has no subcircuit {cell}")
    text = re.sub(r"\n\+", " ", match.group(1))
    return [word for word in text.split() if "=" not in word]


def place(cells, cell, name, nodes):
    """One instance line, with nodes given by port name; an optional output may stay open."""
    names = ports(cells, cell)
    unknown = [port for port in names if port not in nodes and port not in OPTIONAL_OUTPUTS.get(cell, ())]
    if unknown:
        raise CharacteriseError(f"{cell} has ports that the characterisation does not drive: {unknown}")
    extra = [port for port in nodes if port not in names]
    if extra:
        raise CharacteriseError(f"{cell} has no ports {extra}")
    return f"x{name} " + " ".join(nodes.get(port, f"{name}_{port}") for port in names) + f" {cell}"


def run(deck, folder):
    """CPU seconds of one ngspice run, its own alone, so that runs in threads do not count each other."""
    return kit.run_timed(deck, folder)[1]


def bias_lines(cells, msel, vdd):
    levels = {f"msel{bit}": f"msel{bit}" for bit in range(3)}
    lines = [f"vmsel{bit} msel{bit} 0 {vdd if msel >> bit & 1 else 0}" for bit in range(3)]
    lines.append(place(cells, "bias_gen", "bias", levels | {"iprop": "iprop", "ist": "ist", "vmid": "vmid",
                                                             "vdd": "vdd", "vss": "0"}))
    return lines


def pump_lines(cells, enable, st_out, prop_out, sources=True):
    """Both pumps idle on their references, with switch levels from sources or from level_up."""
    levels = {"up": False, "upb": True, "dn": False, "dnb": True}
    lines = []
    if sources:
        lines = [f"v{name}_level {name}_level 0 {'{vdd}' if on else 0}" for name, on in levels.items()]
    lines.append(f"ven_level en_level 0 {'{vdd}' if enable else 0}")
    common = {name: f"{name}_level" for name in levels} | {"en": "en_level", "vdd": "vdd", "vss": "0"}
    lines.append(place(cells, "pump_st", "st", common | {"ibias": "ist", "out": st_out}))
    lines.append(place(cells, "pump_prop", "prop", common | {"ibias": "iprop", "out": prop_out}))
    return lines


# Pumps

# Switch levels (up, upb, dn, dnb) of each state, as fractions of vdd
PUMP_STATES = {"up": (1, 0, 0, 1), "dn": (0, 1, 1, 0), "idle": (0, 1, 0, 1)}


def pump_grid():
    low, high, step = PUMP_SWEEP
    return np.round(np.arange(low, high + step / 2, step), 6)


def pump_segments(m_values=M_VALUES):
    """(M, state, start, first sample) of every staircase in the order the deck runs them, in
    sequence time."""
    segments, moment = [], 0.0
    points = len(pump_grid())
    for m in m_values:
        for index, state in enumerate(PUMP_STATES):
            settle = PUMP_SETTLE_M if index == 0 else PUMP_SETTLE_STATE
            segments.append((m, state, moment, moment + settle))
            moment += settle + (points - 1) * (PUMP_EDGE + PUMP_HOLD)
    return segments


def pwl_text(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def pump_deck(header, cells, vdd, m_values=M_VALUES):
    """Both pumps on one output, which steps up through the grid in every switch state at each M given.

    The pumps are enabled at the start of the sequence. Each staircase starts after a settling time
    at its new state, the longer one after a change of M, since bias_gen's pump references move then.
    """
    if not m_values or any(m not in M_VALUES for m in m_values):
        raise CharacteriseError(f"pump curves are measured at M among {M_VALUES}, not {tuple(m_values)}")
    grid = pump_grid()
    segments = pump_segments(m_values)
    stop = segments[-1][3] + (len(grid) - 1) * (PUMP_EDGE + PUMP_HOLD)

    def steps(levels):
        """PWL points of a control that takes levels[k] at the start of segment k."""
        points = [(0.0, levels[0])]
        for (_, _, moment, _), level, previous in zip(segments[1:], levels[1:], levels):
            if level != previous:
                points += [(moment, previous), (moment + PUMP_EDGE, level)]
        return pwl_text(points)

    # The output returns to the bottom of the grid with each new state, then climbs
    staircase = [(0.0, grid[0])]
    for index, (_, _, moment, first) in enumerate(segments):
        if index:
            staircase += [(moment, grid[-1]), (moment + PUMP_EDGE, grid[0])]
        for k in range(1, len(grid)):
            sample = first + (k - 1) * (PUMP_EDGE + PUMP_HOLD)
            staircase += [(sample, grid[k - 1]), (sample + PUMP_EDGE, grid[k])]

    lines = [f"* pump curves at M = {', '.join(str(m) for m in m_values)}", header, cells, "vsupply vdd 0 {vdd}"]
    for bit in range(3):
        lines.append(f"vmsel{bit} msel{bit} 0 pwl({steps([vdd * ((m - 4) >> bit & 1) for m, *_ in segments])})")
    lines.append(place(cells, "bias_gen", "bias", {"msel0": "msel0", "msel1": "msel1", "msel2": "msel2",
                                                   "iprop": "iprop", "ist": "ist", "vmid": "vmid", "vdd": "vdd",
                                                   "vss": "0"}))
    for position, name in enumerate(("up", "upb", "dn", "dnb")):
        levels = [vdd * PUMP_STATES[state][position] for _, state, *_ in segments]
        lines.append(f"v{name}_level {name}_level 0 pwl({steps(levels)})")
    common = {name: f"{name}_level" for name in ("up", "upb", "dn", "dnb")} | {"en": "en_level", "vdd": "vdd",
                                                                             "vss": "0"}
    lines += [f"ven_level en_level 0 {vdd:.6g}",
              place(cells, "pump_st", "st", common | {"ibias": "ist", "out": "out_st"}),
              place(cells, "pump_prop", "prop", common | {"ibias": "iprop", "out": "out_prop"}),
              f"vout out 0 pwl({pwl_text(staircase)})", "vmeter_st out out_st 0", "vmeter_prop out out_prop 0",
              "* Gear's method, since the trapezoidal rule leaves the current of the output's capacitance",
              "* alternating after each step, tens of nA against an idle current of picoamperes",
              ".options method=gear", ".save v(out) i(vmeter_st) i(vmeter_prop)",
              f".tran {PUMP_CAP:.4g} {stop:.9g} 0 {PUMP_CAP:.4g}",
              ".control", "set filetype=binary", "run", "write pump.raw", ".endc", ".end"]
    return start.deck("\n".join(lines) + "\n", held={"en_level": 0}), segments


def staircase_samples(time, current, first, points):
    """Current at the end of every hold of one staircase, and at three quarters of each hold."""
    ends = first + np.arange(points) * (PUMP_EDGE + PUMP_HOLD)
    if len(time) < 2 or ends[-1] > time[-1] + 1e-12 or ends[0] - PUMP_HOLD / 4 < time[0] - 1e-12:
        raise waves.MeasureError(f"the pump run does not cover the staircase at {first:.4g} s")
    return np.interp(ends, time, current), np.interp(ends - PUMP_HOLD / 4, time, current)


def output_capacitance(data, segments, pump, m=6):
    """Output capacitance of an idle pump against the output voltage, from the charge of each step.

    Returns (midpoint voltages, capacitance in F)."""
    grid = pump_grid()
    time = start.sequence(waves.vector(data, "time"))
    current = waves.vector(data, f"i(vmeter_{pump})")
    chosen = [first for level, state, _, first in segments if level == m and state == "idle"]
    if len(chosen) != 1:
        raise waves.MeasureError(f"the pump run has no idle staircase at M = {m}")
    ends = chosen[0] + np.arange(len(grid)) * (PUMP_EDGE + PUMP_HOLD)
    if ends[-1] > time[-1] + 1e-12 or ends[0] < time[0]:
        raise waves.MeasureError("the pump run does not cover its idle staircase")
    charge = []
    for begin, end in zip(ends[:-1], ends[1:]):
        inside = (time > begin) & (time < end)
        moments = np.concatenate([[begin], time[inside], [end]])
        values = np.interp(moments, time, current)
        charge.append(np.sum(np.diff(moments) * (values[1:] + values[:-1]) / 2))
    capacitance = np.array(charge) / np.diff(grid)
    if np.any(capacitance <= 0):
        raise waves.MeasureError(f"pump_{pump}'s output takes no charge on some step of its idle staircase")
    return (grid[1:] + grid[:-1]) / 2, capacitance


def pump_curves(data, segments, m_values=M_VALUES):
    """Curves of both pumps at each M given, and the largest move of an up or dn current over the last
    quarter of its hold, as a share of its value in the window. A meter current is positive into the
    pump."""
    grid = pump_grid()
    time = start.sequence(waves.vector(data, "time"))
    voltage = waves.vector(data, "v(out)")
    meters = {"st": waves.vector(data, "i(vmeter_st)"), "prop": waves.vector(data, "i(vmeter_prop)")}
    window = (grid >= V_WINDOW[0]) & (grid <= V_WINDOW[1])
    found, drift = {}, 0.0
    for m, state, _, first in segments:
        levels, _ = staircase_samples(time, voltage, first, len(grid))
        if np.max(np.abs(levels - grid)) > 1e-3:
            raise waves.MeasureError(f"the pump output misses its grid by {np.max(np.abs(levels - grid)):.3g} V "
                                     f"at M = {m}, {state}")
        for pump, current in meters.items():
            end, earlier = staircase_samples(time, current, first, len(grid))
            found[pump, m, state] = end
            if state != "idle":
                drift = max(drift, float(np.max(np.abs(end - earlier)[window] / np.abs(end[window]))))
    curves = {"st": {}, "prop": {}}
    for pump in curves:
        for m in m_values:
            if any((pump, m, state) not in found for state in PUMP_STATES):
                raise waves.MeasureError(f"the pump sweeps lack pump_{pump} at M = {m}")
            try:
                curves[pump][m] = Curve(grid, found[pump, m, "up"], -found[pump, m, "dn"], -found[pump, m, "idle"])
            except ModelError as error:
                raise waves.MeasureError(f"pump_{pump} at M = {m}: {error}") from None
    return curves["st"], curves["prop"], drift


# Loop filter

def filter_deck(header, cells):
    """The loop filter alone, with C_I on its pump side and vmid from a source, for C_I, R_P and C_P.

    bias_gen's own impedance at vmid is measured apart and enters the model in series with R_P,
    so here vmid is an AC ground.
    """
    lines = ["* loop filter: C_I, R_P and C_P", header, cells, "vsupply vdd 0 {vdd}",
             "vcontrol_low control_low 0 0", "vmid_level vmid 0 {vdd/2}",
             place(cells, "loop_filter", "filter", {"cpi": "cpi", "vi": "vi", "vp": "vp", "vmid": "vmid",
                                                    "iso": "control_low", "force": "control_low",
                                                    "reset": "control_low", "vdd": "vdd", "vss": "0"}),
             "* 1 Gohm holds cpi and v_i at mid-rail, where an idle pump_st leaves them; C_I is 8 kohm at 1 MHz",
             "vhold_source hold 0 {vdd/2}", "rhold hold cpi 1e9",
             "iac_vi 0 cpi dc 0 ac 0", "iac_vp 0 vp dc 0 ac 0",
             ".control", "set filetype=binary", "op", "print v(vi) v(vp)",
             "alter @iac_vi[acmag]=1", f"ac {AC_SWEEP}", "write filter_vi.raw v(vi)",
             "alter @iac_vi[acmag]=0", "alter @iac_vp[acmag]=1", f"ac {AC_SWEEP}", "write filter_vp.raw v(vp)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def admittance_fit(frequency, admittance, low, high):
    """Conductance and capacitance of G + j w C fitted over [low, high] Hz."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 2:
        raise waves.MeasureError(f"fewer than two AC points between {low:g} and {high:g} Hz")
    omega = 2 * np.pi * frequency[inside]
    return float(np.mean(admittance[inside].real)), float(np.sum(admittance[inside].imag * omega) / np.sum(omega ** 2))


def at_frequency(frequency, values, where):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= where <= frequency[-1]:
        raise waves.MeasureError(f"the AC sweep does not reach {where:g} Hz")
    grid = np.log(frequency)
    values = np.asarray(values, dtype=complex)
    return complex(np.interp(math.log(where), grid, values.real), np.interp(math.log(where), grid, values.imag))


def filter_values(folder):
    """C_I, R_P and C_P from the AC runs with 1 A injected into cpi and into vp."""
    folder = Path(folder)
    data = waves.read_raw(folder / "filter_vi.raw")
    frequency = waves.vector(data, "frequency")
    admittance = 1 / at_frequency(frequency, waves.vector(data, "v(vi)"), C_I_AT)
    c_i = admittance.imag / (2 * math.pi * C_I_AT)

    data = waves.read_raw(folder / "filter_vp.raw")
    frequency = waves.vector(data, "frequency")
    network = waves.vector(data, "v(vp)")
    r_p = 1 / at_frequency(frequency, 1 / network, R_P_AT).real
    _, c_p = admittance_fit(frequency, 1 / network, *C_P_BAND)
    for name, value in (("C_I", c_i), ("R_P", r_p), ("C_P", c_p)):
        if not value > 0:
            raise waves.MeasureError(f"{name} measures {value:.4g}, not positive")
    return c_i, r_p, c_p


# vmid

def vmid_deck(header, cells, vdd, msel=2):
    """bias_gen alone at M = 6 for vmid and its impedance, the pump references into their diodes' level."""
    lines = ["* vmid and its impedance", header, cells, "vsupply vdd 0 {vdd}"]
    lines += bias_lines(cells, msel, vdd)
    lines += [f"* each pump's reference diode sits about {REFERENCE_DIODE_V} V above vss",
              f"vload_ist ist 0 {REFERENCE_DIODE_V}", f"vload_iprop iprop 0 {REFERENCE_DIODE_V}",
              "iac_vmid 0 vmid dc 0 ac 0",
              ".control", "set filetype=binary", "op", "print v(vmid) i(vload_ist) i(vload_iprop)",
              "alter @iac_vmid[acmag]=1", f"ac {AC_SWEEP}", "write vmid.raw v(vmid)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(log_text, name):
    """The last value that a print of name gave in the log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log_text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise waves.MeasureError(f"the run printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise waves.MeasureError(f"the run printed {name} = {found[-1]!r}") from None
    if not math.isfinite(value):
        raise waves.MeasureError(f"the run printed {name} = {value}")
    return value


def vmid_values(folder, log_text, m=6):
    """vmid and its impedance against frequency. bias_gen alone has a zero-current state, so an
    operating point whose pump references carry under BIAS_ALIVE of M x 10 uA is refused."""
    for name in ("i(vload_ist)", "i(vload_iprop)"):
        share = printed(log_text, name) / (m * UNIT_CURRENT)
        if share < BIAS_ALIVE:
            raise waves.MeasureError(f"bias_gen's {name[8:-1]} carries {share * 100:.1f} % of M x 10 uA at its "
                                     f"operating point, so it solved in its zero-current state")
    vmid = printed(log_text, "v(vmid)")
    data = waves.read_raw(Path(folder) / "vmid.raw")
    return vmid, (waves.vector(data, "frequency"), waves.vector(data, "v(vmid)"))


# C_I leakage in standby

def leakage_deck(header, cells):
    """The loop filter in standby with v_i held at mid-rail and cpi at each rail in turn.

    In standby cpi lies between the iso gate and the pump's own off output gates, so its voltage
    is set by leakage alone. The iso gate then has no more across it than with cpi at a rail, and
    the worse rail bounds the current that leaves C_I.
    """
    lines = ["* C_I leakage in standby", header, cells, "vsupply vdd 0 {vdd}",
             "vcontrol_low control_low 0 0", "vcontrol_high control_high 0 {vdd}", "vmid_level vmid 0 {vdd/2}",
             place(cells, "loop_filter", "filter", {"cpi": "cpi", "vi": "vi", "vp": "vp", "vmid": "vmid",
                                                    "iso": "control_high", "force": "control_low",
                                                    "reset": "control_low", "vdd": "vdd", "vss": "0"}),
             "vhold vi 0 {vdd/2}", "vcpi cpi 0 0", ".control", "op", "echo cpi low", "print -i(vhold)",
             "alter vcpi dc={vdd}", "op", "echo cpi high", "print -i(vhold)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_value(log_text):
    """Current out of C_I, positive when it lowers v_i, at the worse of the two cpi levels."""
    found = []
    for level in ("low", "high"):
        section = re.search(rf"^cpi {level}\s*$(.*?)(?=^cpi |\Z)", log_text, re.MULTILINE | re.DOTALL)
        if not section:
            raise waves.MeasureError(f"the leakage run has no cpi {level} operating point")
        found.append(printed(section.group(1), "-i(vhold)"))
    return max(found, key=abs)


# PFD reset pulse

def pfd_deck(header, cells, vdd):
    """The PFD at zero phase error into both level shifters, which drive the switches of both pumps."""
    level = "{vdd_logic}"
    lines = ["* pfd reset pulse at zero phase error", header, kit.stdcells(), cells,
             "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}",
             "* both clocks through 100 ohm with 50 ps edges, at the same instant",
             f"vref ref_source 0 pulse(0 {level} {PFD_EDGE} 50p 50p 3.95n 8n)", "rref ref_source ref 100",
             f"vfb fb_source 0 pulse(0 {level} {PFD_EDGE} 50p 50p 3.95n 8n)", "rfb fb_source fb 100",
             f"vrst rst 0 pwl(0 {level} 0.5n {level} 0.55n 0)",
             place(cells, "pfd", "pfd", {"ref": "ref", "fb": "fb", "rst": "rst", "up": "up", "dn": "dn",
                                         "vdd_logic": "vdd_logic", "vss": "0"}),
             place(cells, "level_up", "shift_up", {"in": "up", "out": "up_level", "outb": "upb_level",
                                                   "vdd_logic": "vdd_logic", "vdd": "vdd", "vss": "0"}),
             place(cells, "level_up", "shift_dn", {"in": "dn", "out": "dn_level", "outb": "dnb_level",
                                                   "vdd_logic": "vdd_logic", "vdd": "vdd", "vss": "0"})]
    lines += bias_lines(cells, 2, vdd)
    lines += pump_lines(cells, True, "st_out", "prop_out", sources=False)
    lines += ["vst_out st_out 0 {vdd/2}", "vprop_out prop_out 0 {vdd/2}",
              ".options method=trap", ".control", "set filetype=binary",
              f"tran {PFD_STEP:.3g} {PFD_STOP:.4g} 0 {PFD_STEP:.3g}", "write pfd.raw v(up_level) v(dn_level)",
              ".endc", ".end"]
    return start.deck("\n".join(lines) + "\n", held={"en_level": 0})


def overlap(time, first, second, level, start=0.0):
    """How long both signals stay above level: the later rise to the earlier fall after start."""
    rises, falls = [], []
    for signal in (first, second):
        up = waves.edges(time, signal, level, rising=True, start=start)
        if len(up) == 0:
            raise waves.MeasureError("a pump control never rises")
        down = waves.edges(time, signal, level, rising=False, start=up[0])
        if len(down) == 0:
            raise waves.MeasureError("a pump control never falls")
        rises.append(up[0])
        falls.append(down[0])
    width = min(falls) - max(rises)
    if width <= 0:
        raise waves.MeasureError(f"up and dn never overlap ({width:.3g} s)")
    return width


def reset_pulse(folder, vdd):
    data = waves.read_raw(Path(folder) / "pfd.raw")
    time = start.sequence(waves.vector(data, "time"))
    return overlap(time, waves.vector(data, "v(up_level)"), waves.vector(data, "v(dn_level)"), vdd / 2,
                   start=PFD_EDGE - 0.2e-9)


def phase_good_window(header, cells, folder, vdd_logic, figures):
    """(lag, lead) in s of phase_good, from the pfd bench's threshold sweeps, counted in the pfd part."""
    def counted(deck, where):
        timed(figures, "pfd", [(start.deck(deck), where)])

    lag, lead = phase_good.window(Path(folder), f"{header}\n{kit.stdcells()}", cells, vdd_logic, counted)
    figures |= {"phase_good_lag_ps": lag * 1e12, "phase_good_lead_ps": lead * 1e12}
    return lag, lead


# Ring

def measure_ring(header, cells, folder, figures, vmid, divides=DIVIDES, margin_divides=ring_table.MARGIN_DIVIDES,
                 workers=1):
    """The ring table for the N given at vmid, with its points, decks and CPU time in figures."""
    log(f"ring table for N = {', '.join(str(n) for n in divides)}")
    table, summary = ring_table.measure(header, cells, folder, vmid, header_value(header, "vdd"), divides,
                                        margin_divides, workers)
    figures.update(summary)
    return table


# Divider latency

def divider_deck(header, cells, vdd, vdd_logic):
    """The divider chain from reset at N = 16, driven as the ring drives it, to its first fb edge.

    cml_to_cmos needs up to about 3 ns after the release before clk4 runs, so the run stops
    on the first rise of fb2, which follows the first fb edge, and otherwise at a bound.
    """
    period = 1 / LATENCY_DRIVE
    stop = RELEASE + (4 * (LATENCY_MSEL + 4) + 1) * period + LATENCY_START
    level = "{vdd_logic}"
    moments = np.arange(0, stop + period, period / LATENCY_POINTS)
    swing = RING_SWING / 2 * np.sin(2 * np.pi * LATENCY_DRIVE * moments)
    centre = vdd - RING_SWING / 2

    def sine(sign):
        return pwl_text(zip(moments, centre + sign * swing))

    lines = ["* divider latency", header, kit.stdcells(), cells, "vsupply vdd 0 {vdd}",
             "vlogic vdd_logic 0 {vdd_logic}",
             f"* ring swing, {RING_SWING} V below vdd, through about the ring's output resistance",
             f"vringp ring_source_p 0 pwl({sine(1)})", f"vringn ring_source_n 0 pwl({sine(-1)})",
             "rringp ring_source_p ringp 300", "rringn ring_source_n ringn 300",
             "* reset from the controller through 1 kohm",
             f"vrstn rst_n_source 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 50e-12:.4e} {level})",
             "rrstn rst_n_source div_rst_n 1k"]
    lines += [f"vmsel{bit} msel{bit} 0 {level if LATENCY_MSEL >> bit & 1 else 0}" for bit in range(3)]
    # Wire the dividers as the top level does: the first rests with div1p low, the second mid-swing
    # and clocked from div1n
    lines += [place(cells, "cml_div2", "div1", {"inp": "ringp", "inn": "ringn", "rst_n": "div_rst_n", "rest": "div1p",
                                                "outp": "div1p", "outn": "div1n", "vdd": "vdd",
                                                "vdd_logic": "vdd_logic", "vss": "0"}),
              place(cells, "cml_div2", "div2", {"inp": "div1n", "inn": "div1p", "rst_n": "div_rst_n", "rest": "div2n",
                                                "outp": "div2p", "outn": "div2n", "vdd": "vdd",
                                                "vdd_logic": "vdd_logic", "vss": "0"}),
              place(cells, "cml_to_cmos", "cmos", {"inp": "div2p", "inn": "div2n", "out": "clk4", "vdd": "vdd",
                                                   "vdd_logic": "vdd_logic", "vss": "0"}),
              place(cells, "tspc_divm", "divm", {"clk": "clk4", "msel0": "msel0", "msel1": "msel1",
                                                 "msel2": "msel2", "rst_n": "div_rst_n", "out": "fb",
                                                 "vdd_logic": "vdd_logic", "vss": "0"}),
              place(cells, "tspc_div2", "fb2", {"clk": "fb", "rst_n": "div_rst_n", "out": "fb2",
                                                "vdd_logic": "vdd_logic", "vss": "0"}),
              "* fb drives the clock pin of the PFD's kit flop, which this flop stands for",
              "xload load_q fb vdd_logic vdd_logic vdd_logic 0 sg13g2_dfrbpq_1",
              ".options method=trap", ".control", "set filetype=binary",
              f"stop when time > {start.READY:.9e} when v(fb2) > {0.8 * vdd_logic:.3f}",
              f"tran {LATENCY_STEP:.3g} {stop:.4e} 0 {LATENCY_STEP:.3g}",
              "write divider.raw v(ringp) v(ringn) v(div1p) v(div1n) v(div2p) v(div2n) v(clk4) v(fb) v(div_rst_n)",
              ".endc", ".end"]
    return start.deck("\n".join(lines) + "\n")


def chain_delay(time, stages, vdd_logic, release=None, m=None):
    """Delay from the ring crossing that starts the first fb edge to that edge, stage by stage.

    stages holds the differential ring, div1 and div2 swings, then clk4 and fb. From the first fb
    edge back, each stage's edge is matched to the latest crossing of its input, which holds while
    every stage is faster than the spacing of its input's crossings. With release and m given,
    the clk4 edge matched must also be the m-th after the release, as tspc_divm counts.
    """
    ring, first, second, clock, fb = stages
    level = vdd_logic / 2
    rising = waves.edges(time, fb, level, hysteresis=0.1 * vdd_logic, start=release)
    if len(rising) == 0:
        raise waves.MeasureError("fb never rises")
    edge = rising[0]
    delays = []
    inputs = [(clock, level, True), (second, 0.0, False), (first, 0.0, False), (ring, 0.0, False)]
    for number, (signal, threshold, only_rising) in enumerate(inputs):
        crossings = waves.edges(time, signal, threshold, stop=edge)
        if not only_rising:
            crossings = np.sort(np.concatenate([crossings, waves.edges(time, signal, threshold, rising=False,
                                                                       stop=edge)]))
        if len(crossings) < 3:
            raise waves.MeasureError("a divider stage has too few edges before the first fb edge")
        if number == 0 and release is not None and m is not None:
            counted = int(np.sum(crossings > release))
            if counted != m:
                raise waves.MeasureError(f"the first fb edge follows clk4 edge {counted} after the release, not {m}")
        spacing = float(np.median(np.diff(crossings[-3:])))
        delay = edge - crossings[-1]
        if not 0 < delay < spacing:
            raise waves.MeasureError(f"a divider stage takes {delay * 1e12:.0f} ps, beyond its input's "
                                     f"{spacing * 1e12:.0f} ps between crossings")
        delays.append(delay)
        edge = crossings[-1]
    return sum(delays), delays


def divider_latency(folder, vdd_logic):
    data = waves.read_raw(Path(folder) / "divider.raw")
    time = waves.vector(data, "time")
    released = waves.edges(time, waves.vector(data, "v(div_rst_n)"), vdd_logic / 2)
    if len(released) != 1:
        raise waves.MeasureError(f"div_rst_n rises {len(released)} times, expected once")

    def swing(name):
        return waves.vector(data, f"v({name}p)") - waves.vector(data, f"v({name}n)")

    return chain_delay(time, (swing("ring"), swing("div1"), swing("div2"), waves.vector(data, "v(clk4)"),
                              waves.vector(data, "v(fb)")), vdd_logic, released[0], LATENCY_MSEL + 4)


# Wake runs

WAKE_RUNS = ("sweep", "restart")
SWEEP_DIVIDES = (16, 24, 32)
RESTART_N = 24

# The characterisation wakes once at each N, to two compares, and bounds the first error over the
# ring period from that one phase (wake.release_bounds). A wake costs 4 to 6 CPU minutes, so the full
# sweep of four phases and twelve compares at each N, about 100 CPU minutes a corner, is make wake.
SWEEP_PHASES = 1
SWEEP_COMPARES = 2
SWEEP_WORKERS = 3


def _finite(value, name, n):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacteriseError(f"the wake sweep at N = {n} gives {name} {value!r}, not a finite number")
    return float(value)


def checked_sweep(found, divides):
    """The wake sweep's {N: WakeSweep}, refused unless it holds exactly the N asked, each with a
    positive restart, at least one compare and its first errors inside its lag and lead bounds."""
    if not isinstance(found, dict) or sorted(found) != sorted(divides):
        keys = sorted(found) if isinstance(found, dict) else type(found).__name__
        raise CharacteriseError(f"the wake sweep gives N = {keys}, not {sorted(divides)}")
    for n, sweep in found.items():
        if getattr(sweep, "n", None) != n:
            raise CharacteriseError(f"the wake sweep's entry for N = {n} is not the sweep at that N")
        if _finite(sweep.restart_s, "restart_s", n) <= 0:
            raise CharacteriseError(f"the wake sweep at N = {n} gives a restart of {sweep.restart_s!r} s")
        lag = _finite(sweep.lag_bound_s, "lag_bound_s", n)
        lead = _finite(sweep.lead_bound_s, "lead_bound_s", n)
        _finite(sweep.worst_s, "worst_s", n)
        errors = sweep.first_errors_s
        if isinstance(errors, (str, bytes)) or not hasattr(errors, "__len__") or not len(errors):
            raise CharacteriseError(f"the wake sweep at N = {n} gives no first errors")
        errors = [_finite(error, "a first error", n) for error in errors]
        if not lead <= min(errors) <= max(errors) <= lag:
            raise CharacteriseError(f"the wake sweep at N = {n} bounds its first errors of {min(errors) * 1e9:.3f} "
                                    f"to {max(errors) * 1e9:.3f} ns by {lead * 1e9:.3f} to {lag * 1e9:.3f} ns")
        for name in ("good_low_run", "compares"):
            value = getattr(sweep, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise CharacteriseError(f"the wake sweep at N = {n} gives {name} {value!r}")
        if sweep.compares < 1 or sweep.good_low_run > sweep.compares:
            raise CharacteriseError(f"the wake sweep at N = {n} gives a run of {sweep.good_low_run} low phase_good "
                                    f"samples in {sweep.compares} compares")
    return found


def wake_sweep(header, cells, folder, corner, table, divides=SWEEP_DIVIDES, **options):
    """{N: WakeSweep} of the transistor wake sweep at the N given, with bands from the ring table."""
    from errclk import wake
    if not hasattr(wake, "sweep"):
        raise CharacteriseError("python/errclk/wake.py has no wake sweep")
    return checked_sweep(wake.sweep(header, cells, folder, corner, table=table, divides=divides, **options), divides)


def wake_restart(header, cells, folder, corner, table):
    """The ring's restart after ring_en, from one short wake at N = 24 with one phase and one compare."""
    found = wake_sweep(header, cells, folder, corner, table, (RESTART_N,), phases=1, compares=1)
    return found[RESTART_N].restart_s


class WakeFailed(CharacteriseError):
    """The wake run failed; the Blocks are whole but for the wake figures."""

    def __init__(self, message, blocks):
        super().__init__(message)
        self.blocks = blocks


# Blocks at the loop's own M

class LoopBlocks(Blocks):
    """Blocks whose pump curves hold the one M of a loop run at a single N. A model figure that
    needs another M fails on the missing curve."""

    def __post_init__(self):
        curves = {name: getattr(self, name) for name in ("pump_st", "pump_prop")}
        for name, found in curves.items():
            if not isinstance(found, dict) or len(found) != 1 or not set(found) <= set(M_VALUES):
                raise ModelError(f"{name} of loop blocks needs curves at one M among {M_VALUES}")

        # Check everything else as Blocks does, with the one curve standing in for the M not measured
        for name, found in curves.items():
            setattr(self, name, dict.fromkeys(M_VALUES, next(iter(found.values()))))
        try:
            super().__post_init__()
        finally:
            for name, found in curves.items():
                setattr(self, name, found)


# Blocks other than the ring

def timed(figures, part, runs):
    """Run (deck, folder) pairs in turn, adding their count and CPU time to the part's figures."""
    spent = 0.0
    for deck, folder in runs:
        spent += run(deck, folder)
    figures[f"{part}_runs"] = figures.get(f"{part}_runs", 0) + len(runs)
    figures[f"{part}_cpu_s"] = figures.get(f"{part}_cpu_s", 0.0) + spent
    log(f"{part}: {figures[f'{part}_runs']} runs, {figures[f'{part}_cpu_s']:.1f} CPU s")


def measure_blocks(header, cells, folder, corner, figures, m_values=M_VALUES, phase_window=True, on_vmid=None):
    """Pump curves at each M given, C_I, R_P, C_P, vmid and its impedance, C_I's standby leakage, the
    reset pulse and the divider latency, each part's runs and CPU time in figures. on_vmid, if
    given, is called with vmid as soon as it is measured, so that the ring table can start on it."""
    folder = Path(folder)
    vdd = header_value(header, "vdd")
    vdd_logic = header_value(header, "vdd_logic")

    # Measure the loop filter, then vmid on bias_gen alone. The model's C_P lies across R_P, and
    # pump_prop's output capacitance to vss, with vmid an AC ground, acts in parallel with it.
    log("loop filter and vmid impedance")
    timed(figures, "filter", [(filter_deck(header, cells), folder / "filter")])
    c_i, r_p, c_p = filter_values(folder / "filter")
    timed(figures, "vmid", [(vmid_deck(header, cells, vdd), folder / "vmid")])
    vmid, z_vmid = vmid_values(folder / "vmid", (folder / "vmid" / "run.log").read_text())
    if on_vmid is not None:
        on_vmid(vmid)

    # Step both pumps through the grid at each M
    log(f"pump curves at M = {', '.join(str(m) for m in m_values)}, {corner}")
    deck, segments = pump_deck(header, cells, vdd, m_values)
    timed(figures, "pump", [(deck, folder / "pumps")])
    pump_st, pump_prop, drift = pump_curves(waves.read_raw(folder / "pumps" / "pump.raw"), segments, m_values)
    figures["pump_hold_drift_pct"] = drift * 100
    if drift > PUMP_DRIFT:
        raise CharacteriseError(f"a pump current still moves {drift * 100:.2f} % over the last quarter of its "
                                f"hold, over {PUMP_DRIFT * 100:g} %")

    # Add each idle pump's output capacitance at vmid to the node that it loads
    data = waves.read_raw(folder / "pumps" / "pump.raw")
    loads = {pump: float(np.interp(vmid, *output_capacitance(data, segments, pump))) for pump in ("st", "prop")}
    figures |= {"pump_st_output_ff": loads["st"] * 1e15, "pump_prop_output_ff": loads["prop"] * 1e15}
    c_i += loads["st"]
    c_p += loads["prop"]

    # Measure C_I's standby leakage
    log("C_I leakage in standby")
    timed(figures, "leakage", [(leakage_deck(header, cells), folder / "leakage")])
    leakage = leakage_value((folder / "leakage" / "run.log").read_text())

    # Measure the reset pulse at the pumps, then the phase-good window
    log("PFD reset pulse")
    timed(figures, "pfd", [(pfd_deck(header, cells, vdd), folder / "pfd")])
    pulse = reset_pulse(folder / "pfd", vdd)
    window = (None, None)
    if phase_window:
        log("PFD phase-good window")
        window = phase_good_window(header, cells, folder / "phase_good", vdd_logic, figures)

    # Measure the divider chain's latency
    log("divider latency")
    timed(figures, "divider", [(divider_deck(header, cells, vdd, vdd_logic), folder / "divider")])
    latency = divider_latency(folder / "divider", vdd_logic)
    return pump_st, pump_prop, c_i, r_p, c_p, vmid, z_vmid, leakage, pulse, window, latency


# Whole characterisation

def blocks_beside_ring(header, cells, folder, corner, figures, m_values, phase_window, divides, margin_divides,
                       workers):
    """(measure_blocks' results, ring table), the table's decks running in a thread from the moment
    vmid is known, split among the workers, while the other blocks are measured."""
    ring_figures = {}
    with ThreadPoolExecutor(max_workers=1) as pool:
        started = []

        def on_vmid(vmid):
            started.append(pool.submit(measure_ring, header, cells, folder / "ring", ring_figures, vmid, divides,
                                       margin_divides, workers))
        try:
            parts = measure_blocks(header, cells, folder, corner, figures, m_values, phase_window, on_vmid=on_vmid)
        finally:
            # A failed block still waits for the table's decks, so that none runs on unseen
            wait(started)
    if not started:
        raise CharacteriseError("the blocks gave no vmid, so the ring table never started")
    ring = started[0].result()
    figures.update(ring_figures)
    return parts, ring


def measure(header, cells, folder, corner, figures=None, wake_run=None, divides=DIVIDES,
            margin_divides=ring_table.MARGIN_DIVIDES, wake_sweeps=None, phase_window=True, workers=1):
    """Blocks at one corner from the header and cell netlist given; figures collects the checks.

    The ring table holds what the model reads at the N in divides, with the margin rows' pairs at
    the N in margin_divides. With a single N, the pumps are measured at its M alone and the Blocks
    are LoopBlocks. wake_run picks the transistor wake runs after the table: "sweep" runs the wake
    sweep at N = 16, 24 and 32 and leaves it in wake_sweeps, "restart" runs one short wake at N = 24
    for the ring's restart alone, and None or False runs none. phase_window measures the PFD's
    phase-good window, which only lock detection against the model reads. workers > 1 runs the ring
    table beside the other blocks and splits its long decks into that many at once."""
    if wake_run and wake_run not in WAKE_RUNS:
        raise CharacteriseError(f"wake_run must be one of {WAKE_RUNS} or None, not {wake_run!r}")
    wanted = {"sweep": SWEEP_DIVIDES, "restart": (RESTART_N,)}.get(wake_run, ())
    if not set(wanted) <= set(divides):
        raise CharacteriseError(f"the wake {wake_run} at N = {list(wanted)} needs a ring table for them, not for "
                                f"N = {sorted(divides)}")
    figures = {} if figures is None else figures
    wake_sweeps = {} if wake_sweeps is None else wake_sweeps
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = header_value(header, "vdd")
    started = cpu_seconds()
    divides = tuple(sorted(set(divides)))
    single = len(divides) == 1
    m_values = (divides[0] // 4,) if single else M_VALUES

    if workers > 1:
        # The ring table starts on bias_gen's vmid in a thread of its own while the blocks go on here
        (pump_st, pump_prop, c_i, r_p, c_p, vmid, z_vmid, leakage, pulse, (lag, lead), (latency, stages)), ring = \
            blocks_beside_ring(header, cells, folder, corner, figures, m_values, phase_window, divides,
                               margin_divides, workers)
    else:
        (pump_st, pump_prop, c_i, r_p, c_p, vmid, z_vmid, leakage, pulse, (lag, lead),
         (latency, stages)) = measure_blocks(header, cells, folder, corner, figures, m_values, phase_window)

        # Measure the ring table at bias_gen's vmid, before the wake runs, which a failed table would leave unused
        ring = measure_ring(header, cells, folder / "ring", figures, vmid, divides, margin_divides)
    figures["characterise_runs"] = figures["ring_decks"] + sum(figures[f"{part}_runs"] for part in BLOCK_PARTS)
    figures["characterise_cpu_s"] = cpu_seconds() - started
    log(f"{figures['characterise_runs']} ngspice runs, {figures['characterise_cpu_s']:.1f} CPU s, of which the "
        f"ring table's {figures['ring_decks']} took {figures['ring_cpu_s']:.1f} s")

    # Run the wake sweep or the short wake, whose CPU time is counted apart
    before = cpu_seconds()
    restart = wake_error = None
    try:
        if wake_run == "sweep":
            log(f"wake sweep at N = {', '.join(str(n) for n in SWEEP_DIVIDES)}")
            wake_sweeps.update(wake_sweep(header, cells, folder / "wake", corner, ring, phases=SWEEP_PHASES,
                                          compares=SWEEP_COMPARES, workers=SWEEP_WORKERS))
            restart = wake_sweeps[RESTART_N].restart_s
        elif wake_run == "restart":
            log(f"short wake at N = {RESTART_N} for the ring's restart")
            restart = wake_restart(header, cells, folder / "wake", corner, ring)
        else:
            log("no wake run, since this bench has no relock case")
    except (kit.SimulationError, waves.MeasureError, RuntimeError) as error:
        wake_error = error
        log(f"the wake {wake_run} failed, so the wake figures are not measured: {error}")
    if restart is not None:
        figures.update({"wake_restart_ns": restart * 1e9, "wake_cpu_s": cpu_seconds() - before})

    figures.update({"vmid_v": vmid, "c_i_pf": c_i * 1e12, "r_p_kohm": r_p / 1e3, "c_p_pf": c_p * 1e12,
                    "z_vmid_1mhz_ohm": abs(at_frequency(*z_vmid, 1e6)), "leakage_pa": leakage * 1e12,
                    "reset_pulse_ps": pulse * 1e12, "divider_latency_ps": latency * 1e12})
    kind = LoopBlocks if single else Blocks
    blocks = kind(corner=corner, vdd=vdd, vmid=vmid, pump_st=pump_st, pump_prop=pump_prop, c_i=c_i, r_p=r_p,
                  c_p=c_p, z_vmid=z_vmid, ring=ring, divider_latency_s=latency, reset_pulse_s=pulse,
                  phase_good_lag_s=lag, phase_good_lead_s=lead, leakage_a=leakage, wake_restart_s=restart)
    if wake_error is not None:
        raise WakeFailed(f"the wake {wake_run} failed: {wake_error}", blocks)
    return blocks
