"""Block characterisation for the loop model"""

import math
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from errclk import kit
from errclk import measure as waves
from errclk.model import (BANDS, M_VALUES, RING_PARAMETERS, V_ORIGIN, V_WINDOW, Blocks, Curve, ModelError,
                          RingFit)

# Pump sweeps
SWEEP = (0.2, 3.1, 0.05)
GMIN_TRIES = (1e-12, 1e-11, 1e-10)

# Leakage: the second standby run's node shunt
FINE_SHUNT = 1e14

# Loop filter and vmid
AC_SWEEP = "dec 10 1e4 1e9"
C_I_AT = 1e6
C_P_BAND = (1e6, 3e7)
R_P_AT = 1e4

# Ring runs: five v_i levels on three bands, v_i at vmid on more bands for the leg weights, and
# v_p levels on one band. The check runs are two corners of the (v_i, v_p) plane on bands
# that the fit does not use, and v_i and v_p 0.1 V either side of vmid on the 3.0 GHz band.
FULL_BANDS = (0, 8, 31)
LEVEL_OFFSETS = (-0.35, 0.35)
MID_BANDS = (1, 2, 4, 16, 5, 10, 12, 18, 20, 24)
VP_BAND = 8
CHECKS = ((13, 0.9, None), (27, 2.4, 0.9))
GAIN_STEP = 0.1

# The fit starts at three triode knees, and penalises any rise of frequency with v_i or v_p on
# a grid of 31 points a band, which it refuses beyond a hundredth of a percent a step.
TRIODE_STARTS = ((0.5, 0.8, 0.2), (0.6, 0.5, 0.1), (0.8, 1.0, 0.3))
MIN_WIDTH = 0.02
GRID_POINTS = 31
RISE_WEIGHT = 10.0
RISE_LIMIT = 1e-4

# Runs within 0.4 V of vmid in both voltages count twice, because the loop locks there and its
# margin follows the gains there.
NEAR_VMID = 0.4
NEAR_WEIGHT = 2.0

# Worst frequency error of the fit against the check runs, as a share of the frequency.
# One band step is at least 3.2 % of its frequency up to 4.0 GHz at every corner (129 MHz at
# ss_hot), so an error of 1.5 % leaves the band that calibration picks within half a step of the
# chip's.
FIT_BOUND_PCT = 1.5

# Worst error of K_I or K_P against the check runs. The crossover follows K_P and the zero
# K_I/K_P, so 10 % moves the crossover and bandwidth by 10 % and the margin by about two degrees,
# less than the distance of any of those rows from its limit in the recorded runs.
GAIN_BOUND_PCT = 10.0

# The ring settles to 0.1 % in four periods from its kick, and the last two are measured
RUN_PERIODS = 5.5
STEPS_PER_PERIOD = 40
# The HBTs' self-heating nodes stall the solver at steps near 20 ps, so the step is held to 10 ps.
# At 5 ps every run of the fit passed first time at tt, ss_hot and ff_cold, where at 10 ps the band 0
# runs at ff_cold can stall after the kick and pass on a retry; but the fit at 5 ps moved the tt
# lock point to v_i 1.5585 V, from which the loop bench's settling run found no operating point
# (CI on 0b30288), so the cap stays at 10 ps (doc/design_notes/corner-operating-points-level_up.rst).
MAX_STEP = 10e-12
FINE_STEP = 2e-12

# Bracket of an unknown corner around the nominal grid, then around the measured one
NOMINAL_BASE, NOMINAL_STEP, NOMINAL_TUNING = 1.0e9, 0.214e9, 0.6e9
WIDE = (0.5, 1.8)
NARROW = (0.85, 1.2)

# Divider latency at N = 16 from a 3.0 GHz drive. The step stays near the latches'
# regeneration time, because longer steps diverge in a latch transition.
LATENCY_MSEL = 0
LATENCY_DRIVE = 3.0e9
RELEASE = 0.3e-9
LATENCY_START = 8e-9
LATENCY_STEP = 3e-12

# PFD reset pulse
# The pulse reaches the pumps about 1.1 ns after the clock edges at ss_hot and lasts up to about
# 1 ns, so the run lasts 4 ns past the edges
PFD_EDGE = 0.9e-9
PFD_STOP = 4.9e-9
PFD_STEP = 5e-12

OPTIONAL_OUTPUTS = {"pfd": {"phase_good"}}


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


def run(deck, folder, minutes=10):
    started = cpu_seconds()
    kit.run(deck, folder, minutes)
    return cpu_seconds() - started


def run_with_aids(deck, folder, label):
    """Run a deck with bias_gen and the pumps, raising gmin when the operating point fails.

    Returns the CPU seconds of every attempt.
    """
    started = cpu_seconds()
    for attempt, gmin in enumerate(GMIN_TRIES, 1):
        try:
            run(deck.replace("GMIN", f"{gmin:g}"), folder)
            return cpu_seconds() - started
        except kit.SimulationError as error:
            if attempt == len(GMIN_TRIES):
                raise
            log(f"{label}: attempt {attempt} with gmin {gmin:g} failed ({error}), retrying")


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

PUMP_STATES = {"up": ("{vdd}", 0, 0, "{vdd}"), "dn": (0, "{vdd}", "{vdd}", 0), "idle": (0, "{vdd}", 0, "{vdd}")}


def pump_deck(header, cells, vdd, nodeset=None):
    """Both pumps on one swept output, one sweep for every M and switch state.

    Without a nodeset the deck only solves and prints the operating point at M = 4 idle, which
    then seeds the start of every sweep.
    """
    start, stop, step = SWEEP
    lines = ["* pump curves at M = 4 to 8", header, cells, "vsupply vdd 0 {vdd}"]
    lines += bias_lines(cells, 0, vdd)
    lines += pump_lines(cells, True, "out_st", "out_prop")
    lines += ["vout out 0 1.65", "vmeter_st out out_st 0", "vmeter_prop out out_prop 0",
              "* a node shunt and gmin let bias_gen with both pumps find its operating point",
              ".option rshunt=1e12 gmin=GMIN"]
    if nodeset is None:
        return "\n".join(lines + [".control", "op", "print all", ".endc", ".end"]) + "\n"
    lines += [nodeset, ".control", "set filetype=binary"]
    for m in M_VALUES:
        code = m - 4
        lines += [f"alter vmsel{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(3)]
        for state, levels in PUMP_STATES.items():
            for name, level in zip(("up", "upb", "dn", "dnb"), levels):
                lines.append(f"alter v{name}_level dc={vdd if level else 0}")
            lines += [f"dc vout {start} {stop} {step}",
                      f"write pump_m{m}_{state}.raw v(out) i(vmeter_st) i(vmeter_prop)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_curves(folder):
    """Curves of both pumps from the sweeps; a meter current is positive into the pump."""
    curves = {"st": {}, "prop": {}}
    for m in M_VALUES:
        sweeps = {}
        for state in PUMP_STATES:
            data = waves.read_raw(Path(folder) / f"pump_m{m}_{state}.raw")
            sweeps[state] = [waves.vector(data, name) for name in ("v(out)", "i(vmeter_st)", "i(vmeter_prop)")]
        voltage = sweeps["up"][0]
        for index, pump in ((1, "st"), (2, "prop")):
            try:
                curves[pump][m] = Curve(voltage, sweeps["up"][index], -sweeps["dn"][index], -sweeps["idle"][index])
            except ModelError as error:
                raise waves.MeasureError(f"pump_{pump} at M = {m}: {error}") from None
    return curves["st"], curves["prop"]


# Loop filter and vmid

def filter_deck(header, cells, vdd):
    lines = ["* loop filter and vmid impedance at M = 6", header, cells, "vsupply vdd 0 {vdd}"]
    lines += bias_lines(cells, 2, vdd)
    lines += pump_lines(cells, True, "cpi", "vp")
    lines += ["vcontrol_low control_low 0 0",
              place(cells, "loop_filter", "filter", {"cpi": "cpi", "vi": "vi", "vp": "vp", "vmid": "vmid",
                                                     "iso": "control_low", "force": "control_low",
                                                     "reset": "control_low", "vdd": "vdd", "vss": "0"}),
              "* 1 Gohm holds the idle pump_st output at mid-rail, far above C_I's 8 kohm at 1 MHz",
              "vhold_source hold 0 {vdd/2}", "rhold hold cpi 1e9",
              "iac_vi 0 cpi dc 0 ac 0", "iac_vp 0 vp dc 0 ac 0", "iac_vmid 0 vmid dc 0 ac 0",
              "* 1e12 ohm on every node, against C_I's 8 kohm at 1 MHz, lets bias_gen find its point",
              ".option rshunt=1e12 gmin=GMIN", ".control", "set filetype=binary", "op", "print v(vmid)",
              "alter @iac_vi[acmag]=1", f"ac {AC_SWEEP}", "write filter_vi.raw v(vi)",
              "alter @iac_vi[acmag]=0", "alter @iac_vp[acmag]=1", f"ac {AC_SWEEP}",
              "write filter_vp.raw v(vp) v(vmid)",
              "alter @iac_vp[acmag]=0", "alter @iac_vmid[acmag]=1", f"ac {AC_SWEEP}",
              "write filter_vmid.raw v(vmid)", ".endc", ".end"]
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


def filter_values(folder, log_text):
    """C_I, R_P, C_P, vmid and vmid's impedance from the AC runs with 1 A injected."""
    folder = Path(folder)
    data = waves.read_raw(folder / "filter_vi.raw")
    frequency = waves.vector(data, "frequency")
    admittance = 1 / at_frequency(frequency, waves.vector(data, "v(vi)"), C_I_AT)
    c_i = admittance.imag / (2 * math.pi * C_I_AT)

    data = waves.read_raw(folder / "filter_vp.raw")
    frequency = waves.vector(data, "frequency")
    network = waves.vector(data, "v(vp)") - waves.vector(data, "v(vmid)")
    r_p = 1 / at_frequency(frequency, 1 / network, R_P_AT).real
    _, c_p = admittance_fit(frequency, 1 / network, *C_P_BAND)

    data = waves.read_raw(folder / "filter_vmid.raw")
    frequency = waves.vector(data, "frequency")
    impedance = waves.vector(data, "v(vmid)")

    found = re.findall(r"^\s*v\(vmid\)\s*=\s*(\S+)", log_text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise waves.MeasureError("the filter run printed no v(vmid)")
    vmid = float(found[0])
    for name, value in (("C_I", c_i), ("R_P", r_p), ("C_P", c_p)):
        if not value > 0:
            raise waves.MeasureError(f"{name} measures {value:.4g}, not positive")
    return c_i, r_p, c_p, vmid, (frequency, impedance)


# C_I leakage in standby

def leakage_deck(header, cells, vdd, nodeset=""):
    """Standby with v_i held at vdd/2: with the node shunt to find the point, or from its nodeset."""
    lines = ["* C_I leakage in standby", header, cells, "vsupply vdd 0 {vdd}"]
    lines += bias_lines(cells, 2, vdd)
    lines += pump_lines(cells, False, "cpi", "vp")
    lines += ["vcontrol_low control_low 0 0", "vcontrol_high control_high 0 {vdd}",
              place(cells, "loop_filter", "filter", {"cpi": "cpi", "vi": "vi", "vp": "vp", "vmid": "vmid",
                                                     "iso": "control_high", "force": "control_low",
                                                     "reset": "control_low", "vdd": "vdd", "vss": "0"}),
              "vhold vi 0 {vdd/2}"]
    if nodeset:
        lines += [nodeset, f".option rshunt={FINE_SHUNT:g}", ".control", "op", "print -i(vhold)", ".endc", ".end"]
    else:
        lines += [".option rshunt=1e12 gmin=GMIN", ".control", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_runs(header, cells, vdd, folder):
    """Find the standby point with the 1e12 ohm node shunt, then solve it again from there.

    bias_gen has a node with no DC path, so the second run keeps a shunt, but of 1e14 ohm. It
    draws 17 fA from v_i and from each C_I tile's inner node, under 0.1 pA in all, against the
    5 nA that the droop budget allows.
    """
    spent = run_with_aids(leakage_deck(header, cells, vdd), folder / "shunted", "leakage")
    nodeset = nodeset_from((folder / "shunted" / "run.log").read_text())
    return spent + run(leakage_deck(header, cells, vdd, nodeset), folder)


def nodeset_from(log_text):
    """A .nodeset line of every node voltage that a print all listed."""
    found = re.findall(r"^\s*([\w.#\[\]]+)\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.MULTILINE)
    nodes = [(name, value) for name, value in found if "#" not in name and not name.startswith("@")]
    if not nodes:
        raise waves.MeasureError("the shunted standby run printed no node voltages")
    return ".nodeset " + " ".join(f"v({name})={value}" for name, value in nodes)


def leakage_value(log_text):
    """Current out of C_I, positive when it lowers v_i: the current that the hold source supplies."""
    found = re.findall(r"^\s*-i\(vhold\)\s*=\s*(\S+)", log_text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise waves.MeasureError("the leakage run printed no -i(vhold)")
    try:
        value = float(found[-1])
    except ValueError:
        raise waves.MeasureError(f"the leakage run printed {found[-1]!r}") from None
    if not math.isfinite(value):
        raise waves.MeasureError("the leakage is not finite")
    return value


# PFD reset pulse

def pfd_deck(header, cells, vdd):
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
                      "* a node shunt and gmin let bias_gen with both pumps find its operating point",
                      ".option rshunt=1e12 gmin=GMIN", ".control", "set filetype=binary",
                      f"tran {PFD_STEP:.3g} {PFD_STOP:.4g} 0 {PFD_STEP:.3g}", "write pfd.raw v(up_level) v(dn_level)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    time = waves.vector(data, "time")
    return overlap(time, waves.vector(data, "v(up_level)"), waves.vector(data, "v(dn_level)"), vdd / 2,
                   start=PFD_EDGE - 0.2e-9)


# Ring

def nominal(band, vi):
    return NOMINAL_BASE + NOMINAL_STEP * band - NOMINAL_TUNING * (vi - V_ORIGIN)


def ring_deck(header, cells, band, vi, vp, bracket, seed=True, cap=MAX_STEP, nodeset="", solve=False):
    """One ring with its replica bias, loaded by cml_div2 and cml_outbuf into 200 fF a side.

    With solve set, the deck only prints its operating point, for the nodeset of later runs.
    """
    fastest, slowest = bracket
    stop = RUN_PERIODS / slowest
    step = min(1 / (STEPS_PER_PERIOD * fastest), cap)
    bits = {f"bandb{bit}": f"bandb{bit}" for bit in range(5)}
    lines = [f"* ring at band {band}, vi {vi:.4f} V, vp {vp:.4f} V", header, cells, "vsupply vdd 0 {vdd}"]
    lines += [f"vbandb{bit} bandb{bit} 0 {0 if band >> bit & 1 else '{vdd}'}" for bit in range(5)]
    lines += [f"vvi vi 0 {vi:.5f}", f"vvp vp 0 {vp:.5f}",
              place(cells, "ring_bias", "bias", bits | {"vi": "vi", "vp": "vp", "en": "vdd", "vtail": "vtail",
                                                        "vdd": "vdd", "vss": "0"}),
              place(cells, "ring_osc", "osc", bits | {"vi": "vi", "vp": "vp", "vtail": "vtail", "outp": "outp",
                                                      "outn": "outn", "vdd": "vdd", "vss": "0"}),
              place(cells, "cml_div2", "div", {"inp": "outp", "inn": "outn", "rst": "0", "outp": "divp",
                                               "outn": "divn", "vdd": "vdd", "vss": "0"}),
              place(cells, "cml_outbuf", "buf", {"inp": "outp", "inn": "outn", "outp": "padp", "outn": "padn",
                                                 "vdd": "vdd", "vss": "0"}),
              "xpadp padp 0 cap_cmim w=11.5u l=11.5u", "xpadn padn 0 cap_cmim w=11.5u l=11.5u",
              "* kick one output so the ring leaves its balanced operating point at once",
              "ikick outp 0 pulse(0 200u 10p 20p 20p 50p 1)",
              ".nodeset v(vtail)=1.1 v(xbias.aout)=2.3 v(xbias.rep)={vdd-0.35}"]
    if nodeset:
        lines = [line for line in lines if not line.startswith(".nodeset")] + [nodeset]
    elif seed:
        nodes = ["xosc.s1p", "xosc.s1n", "xosc.s2p", "xosc.s2n", "outp", "outn"]
        lines.append(".nodeset " + " ".join(f"v({node})={{vdd-0.175}}" for node in nodes))
    lines += ["* 1 Gohm on every node, at most 3.5 nA each, lets the fast corner converge",
              ".options method=trap rshunt=1e9", ".control", "set filetype=binary"]
    if solve:
        lines += ["op", "print all", ".endc", ".end"]
    else:
        lines += [f"tran {step:.4g} {stop:.4g}", "write ring.raw v(outp) v(outn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def last_periods(time, swing, periods=2, least=6):
    """Frequency over the last periods of a differential swing, after at least least rising edges."""
    rising = waves.edges(time, swing, 0.0)
    if len(rising) < least:
        raise waves.MeasureError(f"{len(rising)} rising edges, {least} needed to settle and measure")
    return periods / (rising[-1] - rising[-1 - periods])


def ring_frequency(folder):
    data = waves.read_raw(Path(folder) / "ring.raw")
    swing = waves.vector(data, "v(outp)") - waves.vector(data, "v(outn)")
    return last_periods(waves.vector(data, "time"), swing)


def ring_run(header, cells, folder, band, vi, vp, bracket, nodeset=""):
    """Frequency of one ring, retried with the partial seeds alone, without them, with a 2 ps step
    and twice as long."""
    attempts = [dict(nodeset=nodeset), dict(), dict(seed=False), dict(cap=FINE_STEP), dict(stretch=2.0)]
    if not nodeset:
        attempts = attempts[1:]
    spent = 0.0
    for number, attempt in enumerate(attempts, 1):
        fastest, slowest = bracket
        stretch = attempt.pop("stretch", 1.0)
        deck = ring_deck(header, cells, band, vi, vp, (fastest, slowest / stretch), **attempt)
        try:
            spent += run(deck, folder)
            return ring_frequency(folder), spent
        except (kit.SimulationError, waves.MeasureError) as error:
            if number == len(attempts):
                raise kit.SimulationError(f"ring at band {band}, vi {vi:.3f} V, vp {vp:.3f} V: {error}") from error
            log(f"ring at band {band}, vi {vi:.3f} V: {error}; trying again")


# Ring fit

def ring_parameters(vector):
    values, index = {}, 0
    for name, size in RING_PARAMETERS.items():
        values[name] = [float(x) for x in vector[index:index + size]] if size > 1 else float(vector[index])
        index += size
    return values


def ring_model(parameters, bands, vi, vp):
    return RingFit(ring_parameters(parameters)).frequency(np.asarray(bands), np.asarray(vi, dtype=float),
                                                          np.asarray(vp, dtype=float))


def fit_ring(runs):
    """RingFit from runs of (band, vi, vp, frequency in Hz), fitted on relative error.

    The frequency of every band must fall with v_i and with v_p over the whole window, so rises on
    a grid are penalised during the fit and refused after it.
    """
    runs = list(runs)
    if len(runs) < sum(RING_PARAMETERS.values()):
        raise waves.MeasureError(f"{len(runs)} ring runs cannot fit {sum(RING_PARAMETERS.values())} parameters")
    try:
        table = np.array(runs, dtype=float)
    except (TypeError, ValueError):
        raise waves.MeasureError("ring runs must be (band, vi, vp, frequency) rows of numbers") from None
    if table.ndim != 2 or table.shape[1] != 4 or not np.all(np.isfinite(table)) or np.any(table[:, 3] <= 0):
        raise waves.MeasureError("ring runs must be finite (band, vi, vp, frequency) rows with f > 0")
    bands, vi, vp, frequency = table.T
    names = [name for name, size in RING_PARAMETERS.items() for _ in range(size)]
    free = np.ones(len(names), dtype=bool)
    if len(set(vp)) < 2:
        free[names.index("vp_ratio")] = False
    lower = np.full(len(names), -np.inf)
    lower[names.index("width")] = MIN_WIDTH
    lower[names.index("strength")] = 0.0
    grid = monotonic_grid()

    near = (np.abs(vi - np.median(vi)) < NEAR_VMID) & (np.abs(vp - np.median(vp)) < NEAR_VMID)
    weight = np.where(near, NEAR_WEIGHT, 1.0)

    def residual(values, vector):
        trial = vector.copy()
        trial[free] = values
        error = weight * (ring_model(trial, bands, vi, vp) / frequency - 1)
        rise = np.diff(ring_model(trial, *grid).reshape(-1, GRID_POINTS), axis=1)
        return np.concatenate([error, RISE_WEIGHT * np.maximum(rise / 1e9, 0.0).ravel()])

    # Start from the nominal grid at a few triode knees and keep the best
    best = None
    for strength, knee, width in TRIODE_STARTS:
        start = {"scale": 1.0, "saturation": 0.0, "quadratic": 0.0,
                 "conductance": [0.2 * 2 ** bit for bit in range(5)], "capacitance": [0.0] * 5,
                 "strength": strength, "knee": knee, "width": width, "curvature": 0.0, "coupling": 0.0,
                 "gate": 0.0, "vp_ratio": 0.5}
        vector = np.concatenate([np.atleast_1d(start[name]) for name in RING_PARAMETERS]).astype(float)
        result = least_squares(residual, vector[free], args=(vector,), bounds=(lower[free], np.inf),
                               x_scale="jac", max_nfev=20000, ftol=1e-14, xtol=1e-14, gtol=1e-14)
        if best is None or result.cost < best[0]:
            vector[free] = result.x
            best = (result.cost, vector)
    fit = RingFit(ring_parameters(best[1]))

    # Refuse a fit that rises anywhere in the window
    rise = np.diff(fit.frequency(*grid).reshape(-1, GRID_POINTS), axis=1) / fit.frequency(*grid).reshape(
        -1, GRID_POINTS)[:, 1:]
    if np.max(rise) > RISE_LIMIT:
        raise waves.MeasureError(f"the fitted ring rises by {np.max(rise) * 100:.3f} % in one grid step")
    return fit


def monotonic_grid():
    """Every band against v_i, then against v_p, the other at 1.65 V."""
    sweep = np.linspace(*V_WINDOW, GRID_POINTS)
    bands, vi, vp = [], [], []
    for band in range(BANDS):
        for moving in ("vi", "vp"):
            bands += [band] * GRID_POINTS
            vi += list(sweep) if moving == "vi" else [V_ORIGIN] * GRID_POINTS
            vp += list(sweep) if moving == "vp" else [V_ORIGIN] * GRID_POINTS
    return np.array(bands), np.array(vi), np.array(vp)


def fit_error_pct(fit, runs):
    """Worst |f_fit / f_run - 1| in % over runs of (band, vi, vp, frequency), and the run it was at."""
    errors = [(abs(fit.frequency(int(band), vi, vp) / frequency - 1) * 100, (band, vi, vp, frequency))
              for band, vi, vp, frequency in runs]
    if not errors:
        raise waves.MeasureError("no check runs to judge the ring fit")
    return max(errors, key=lambda item: item[0])


def ring_plan(vmid):
    """Fit runs as (band, vi, vp), then the check runs that do not depend on the fit."""
    levels = (V_WINDOW[0], vmid + LEVEL_OFFSETS[0], vmid, vmid + LEVEL_OFFSETS[1], V_WINDOW[1])
    fit = [(band, vi, vmid) for band in FULL_BANDS for vi in levels]
    fit += [(band, vmid, vmid) for band in MID_BANDS]
    fit += [(VP_BAND, vmid, vp) for vp in levels if vp != vmid]
    checks = [(band, vi, vmid if vp is None else vp) for band, vi, vp in CHECKS]
    return fit, checks


def gain_plan(band, vmid):
    return [(band, vmid - GAIN_STEP, vmid), (band, vmid + GAIN_STEP, vmid),
            (band, vmid, vmid - GAIN_STEP), (band, vmid, vmid + GAIN_STEP)]


def gain_error_pct(fit, runs):
    """Worst error of the fit's K_I and K_P, each as the slope between a pair of runs, in %."""
    table = {(band, round(vi, 6), round(vp, 6)): frequency for band, vi, vp, frequency in runs}
    if len(table) != 4 or len({band for band, _, _ in table}) != 1:
        raise waves.MeasureError("gain check needs four runs on one band")
    (band,) = {band for band, _, _ in table}
    worst = 0.0
    for low, high in ((0, 1), (2, 3)):
        a, b = runs[low], runs[high]
        measured = (b[3] - a[3]) / ((b[1] - a[1]) + (b[2] - a[2]))
        fitted = (fit.frequency(band, b[1], b[2]) - fit.frequency(band, a[1], a[2])) / ((b[1] - a[1]) + (b[2] - a[2]))
        if measured >= 0:
            raise waves.MeasureError(f"band {band} tunes the wrong way between {a[:3]} and {b[:3]}")
        worst = max(worst, abs(fitted / measured - 1) * 100)
    return worst


def measure_ring(header, cells, folder, vmid, target, figures):
    """RingFit and the check runs; target is the frequency whose band gets the gain check."""
    fit_plan, check_plan = ring_plan(vmid)
    results = {}

    # Solve one operating point of the corner, which seeds every run after it
    spent = run(ring_deck(header, cells, FULL_BANDS[1], vmid, vmid, (1.0, 1.0), solve=True), folder / "point")
    nodeset = nodeset_from((folder / "point" / "run.log").read_text())

    def run_one(band, vi, vp, bracket):
        nonlocal spent
        frequency, used = ring_run(header, cells, folder / f"band{band:02d}_vi{vi:.3f}_vp{vp:.3f}", band, vi, vp,
                                   bracket, nodeset)
        spent += used
        results[(band, vi, vp)] = frequency
        log(f"ring band {band:2d}, vi {vi:.3f} V, vp {vp:.3f} V: {frequency / 1e9:.4f} GHz")
        return frequency

    # Find the corner's scale of the band grid from one wide run
    band = FULL_BANDS[1]
    guess = nominal(band, vmid)
    scale = run_one(band, vmid, vmid, (WIDE[1] * guess, WIDE[0] * guess)) / guess

    def bracket(band, vi, vp):
        middle = scale * (nominal(band, vi) - 0.5 * NOMINAL_TUNING * (vp - vmid))
        return NARROW[1] * middle, NARROW[0] * middle

    # Run the rest of the fit runs and the fixed checks with a narrow bracket
    for key in fit_plan + check_plan:
        if key not in results:
            run_one(*key, bracket(*key))
    fit = fit_ring([(*key, results[key]) for key in fit_plan])

    # Check both gains on the band nearest the target
    chosen = min(range(BANDS), key=lambda code: abs(fit.frequency(code, vmid, vmid) - target))
    gain_runs = []
    for key in gain_plan(chosen, vmid):
        gain_runs.append((*key, run_one(*key, bracket(*key))))

    figures["ring_runs"] = len(results)
    figures["ring_cpu_s"] = spent
    figures["ring_fit_residual_pct"] = fit_error_pct(fit, [(*key, results[key]) for key in fit_plan])[0]
    figures["ring_gain_error_pct"] = gain_error_pct(fit, gain_runs)
    figures["ring_gain_band"] = chosen
    return fit, [(*key, results[key]) for key in check_plan] + gain_runs


# Divider latency

def divider_deck(header, cells, vdd_logic):
    """The divider chain from reset at N = 16, driven as the ring drives it, to its first fb edge.

    cml_to_cmos needs up to about 3 ns after the release before clk4 runs, so the run stops
    on the first rise of fb2, which follows the first fb edge, and otherwise at a bound.
    """
    period = 1 / LATENCY_DRIVE
    stop = RELEASE + (4 * (LATENCY_MSEL + 4) + 1) * period + LATENCY_START
    level = "{vdd_logic}"
    lines = ["* divider latency", header, kit.stdcells(), cells, "vsupply vdd 0 {vdd}",
             "vlogic vdd_logic 0 {vdd_logic}",
             "* ring swing, 0.35 V below vdd, through about the ring's output resistance",
             f"vringp ring_source_p 0 sin({{vdd - 0.175}} 0.175 {LATENCY_DRIVE:.4g} 0 0 0)",
             f"vringn ring_source_n 0 sin({{vdd - 0.175}} 0.175 {LATENCY_DRIVE:.4g} 0 0 180)",
             "rringp ring_source_p ringp 300", "rringn ring_source_n ringn 300",
             "* resets from the controller through 1 kohm",
             f"vrst rst_source 0 pwl(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + 50e-12:.4e} 0)",
             "rrst rst_source div_rst 1k",
             f"vrstn rst_n_source 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 50e-12:.4e} {level})",
             "rrstn rst_n_source div_rst_n 1k"]
    lines += [f"vmsel{bit} msel{bit} 0 {level if LATENCY_MSEL >> bit & 1 else 0}" for bit in range(3)]
    lines += [place(cells, "cml_div2", "div1", {"inp": "ringp", "inn": "ringn", "rst": "div_rst", "outp": "div1p",
                                                "outn": "div1n", "vdd": "vdd", "vss": "0"}),
              place(cells, "cml_div2", "div2", {"inp": "div1p", "inn": "div1n", "rst": "div_rst", "outp": "div2p",
                                                "outn": "div2n", "vdd": "vdd", "vss": "0"}),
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
              f"stop when v(fb2) > {0.8 * vdd_logic:.3f}",
              f"tran {LATENCY_STEP:.3g} {stop:.4e} 0 {LATENCY_STEP:.3g}",
              "write divider.raw v(ringp) v(ringn) v(div1p) v(div1n) v(div2p) v(div2n) v(clk4) v(fb) v(div_rst_n)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


# Wake run

def wake_figures(header, cells, folder, corner):
    """(restart, first error) from the transistor wake run, or None while it is not there."""
    try:
        from errclk import wake
    except ImportError:
        return None
    figures = wake.measure(header, cells, folder, corner)
    return float(figures["restart_s"]), float(figures["first_error_s"])


class WakeFailed(CharacteriseError):
    """The wake run failed; the Blocks are whole but for the wake figures."""

    def __init__(self, message, blocks):
        super().__init__(message)
        self.blocks = blocks


# Whole characterisation

def measure(header, cells, folder, corner, figures=None, wake_run=True):
    """Blocks at one corner from the header and cell netlist given; figures collects the checks."""
    figures = {} if figures is None else figures
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = header_value(header, "vdd")
    vdd_logic = header_value(header, "vdd_logic")
    started = cpu_seconds()

    # Sweep both pumps at every M
    log(f"pump curves at M = 4 to 8, {corner}")
    spent = run_with_aids(pump_deck(header, cells, vdd), folder / "pumps" / "point", "pump point")
    nodeset = nodeset_from((folder / "pumps" / "point" / "run.log").read_text())
    figures["pump_cpu_s"] = spent + run_with_aids(pump_deck(header, cells, vdd, nodeset), folder / "pumps", "pumps")
    pump_st, pump_prop = pump_curves(folder / "pumps")

    # Measure the loop filter and vmid
    log("loop filter and vmid impedance")
    figures["filter_cpu_s"] = run_with_aids(filter_deck(header, cells, vdd), folder / "filter", "filter")
    c_i, r_p, c_p, vmid, z_vmid = filter_values(folder / "filter", (folder / "filter" / "run.log").read_text())

    # Measure C_I's standby leakage
    log("C_I leakage in standby")
    figures["leakage_cpu_s"] = leakage_runs(header, cells, vdd, folder / "leakage")
    leakage = leakage_value((folder / "leakage" / "run.log").read_text())

    # Measure the reset pulse
    log("PFD reset pulse")
    figures["pfd_cpu_s"] = run_with_aids(pfd_deck(header, cells, vdd), folder / "pfd", "pfd")
    pulse = reset_pulse(folder / "pfd", vdd)

    # Fit the ring and check it on runs it was not fitted on
    ring, check_runs = measure_ring(header, cells, folder / "ring", vmid, 3.0e9, figures)

    # Measure the divider chain's latency
    log("divider latency")
    figures["divider_cpu_s"] = run(divider_deck(header, cells, vdd_logic), folder / "divider")
    latency, stages = divider_latency(folder / "divider", vdd_logic)
    worst, (band, vi, vp, _) = fit_error_pct(ring, check_runs)
    figures["ring_fit_error_pct"] = worst
    figures["ring_checks"] = len(check_runs)
    log(f"ring fit: worst error {worst:.3f} % against {len(check_runs)} check runs, at band {int(band)}, "
        f"vi {vi:.3f} V, vp {vp:.3f} V")

    # Judge the fit before the wake run, which a failed fit would leave unused
    if worst > FIT_BOUND_PCT:
        raise CharacteriseError(f"the ring fit misses a check run by {worst:.2f} %, over {FIT_BOUND_PCT} %")
    if figures["ring_gain_error_pct"] > GAIN_BOUND_PCT:
        raise CharacteriseError(f"the ring fit's gain misses by {figures['ring_gain_error_pct']:.2f} %, "
                                f"over {GAIN_BOUND_PCT} %")

    # Take the wake run's restart and first error, whose CPU time is counted apart
    figures["characterise_cpu_s"] = cpu_seconds() - started
    before = cpu_seconds()
    wake_error = None
    wake = None
    if not wake_run:
        log("wake run left out, since this bench has no relock case")
    else:
        try:
            wake = wake_figures(header, cells, folder / "wake", corner)
        except (kit.SimulationError, waves.MeasureError, RuntimeError) as error:
            wake, wake_error = None, error
            log(f"the wake run failed, so the wake restart and first error are not measured: {error}")
    if wake_run and wake is None and wake_error is None:
        log("python/errclk/wake.py is not there yet, so the wake restart and first error are not measured")
    elif wake is not None:
        figures.update({"wake_restart_ns": wake[0] * 1e9, "wake_first_error_ps": wake[1] * 1e12,
                        "wake_cpu_s": cpu_seconds() - before})

    figures.update({"vmid_v": vmid, "c_i_pf": c_i * 1e12, "r_p_kohm": r_p / 1e3, "c_p_pf": c_p * 1e12,
                    "z_vmid_1mhz_ohm": abs(at_frequency(*z_vmid, 1e6)), "leakage_pa": leakage * 1e12,
                    "reset_pulse_ps": pulse * 1e12, "divider_latency_ps": latency * 1e12})
    blocks = Blocks(corner=corner, vdd=vdd, vmid=vmid, pump_st=pump_st, pump_prop=pump_prop, c_i=c_i, r_p=r_p,
                    c_p=c_p, z_vmid=z_vmid, ring=ring, divider_latency_s=latency, reset_pulse_s=pulse,
                    leakage_a=leakage, wake_restart_s=wake[0] if wake else None,
                    wake_first_error_s=wake[1] if wake else None)
    if wake_error is not None:
        raise WakeFailed(f"the wake run failed: {wake_error}", blocks)
    return blocks
