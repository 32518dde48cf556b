"""Ring runs from the power-up start"""

import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from errclk import kit, measure, start
from errclk.measure import MeasureError

# Cells of a ring deck; the vmid cells join when a ring takes v_i or v_p at vmid
RING_CELLS = ("ring_osc", "ring_bias", "cml_div2", "cml_outbuf")
VMID_CELLS = ("bias_gen", "pump_st", "pump_prop", "loop_filter")

# bias_gen's pump references at M = 6, as at 3.0 GHz
MSEL = 2

# Steps in a period of the fastest ring, and the run after the tails are enabled. The ring restarts
# within 1.5 to 3.5 ns of its enable at every corner, then the last periods are measured.
STEPS_PER_PERIOD = 50
SETTLE_TIME = 2.5e-9
SETTLE_PERIODS = 4
MEASURE_PERIODS = 4

# The step is held to 5 ps however slow the rings, because the HBTs' self-heating nodes stall the
# solver at longer steps: decks of bands 0 and 1 stopped in cml_outbuf's tail at 18 ps at tt and at
# 10 ps at ff_cold, where the same ff_cold deck ran through at 5 ps.
MAX_STEP = 5e-12

# The last two measured periods may differ from the two before them by this share at most
DRIFT_LIMIT = 2e-3

KICK = "pulse(0 200u 0.3n 20p 20p 50p 1)"


@dataclass(frozen=True)
class Ring:
    """One ring: its band, and v_i and v_p in volts, or None for vmid through the loop filter."""
    band: int
    vi: float = None
    vp: float = None


@dataclass
class RingResult:
    ring: Ring
    frequency_hz: float
    swing_v: float
    vi_v: float
    vp_v: float
    drift: float
    vmid_v: float = None


def window(fastest_hz, slowest_hz):
    """(step cap, stop) of a deck whose rings run between slowest_hz and fastest_hz."""
    if not 0 < slowest_hz <= fastest_hz:
        raise MeasureError(f"a ring deck needs 0 < slowest <= fastest, got {slowest_hz:g}, {fastest_hz:g}")
    settle = max(SETTLE_TIME, SETTLE_PERIODS / slowest_hz)
    return min(1 / (STEPS_PER_PERIOD * fastest_hz), MAX_STEP), settle + (MEASURE_PERIODS + 1) / slowest_hz


def deck(header, cells, rings, fastest_hz, slowest_hz, title="ring runs"):
    """(deck text, held nodes) of rings with their replica bias and their loop loads.

    Every ring's tails are held off through the power-up and enabled at the start of the sequence,
    when a small kick starts it. v_i and v_p at vmid come from bias_gen through the loop filter's
    force and reset gates, other levels from bench sources."""
    if not rings:
        raise MeasureError("a ring deck needs at least one ring")
    step, stop = window(fastest_hz, slowest_hz)
    lines = [f"* {title}", header, cells, "vsupply vdd 0 {vdd}", "ven en 0 {vdd}"]
    at_vmid = any(ring.vi is None or ring.vp is None for ring in rings)
    if at_vmid:
        lines += vmid_lines(cells)
    saves = ["v(vmid)"] if at_vmid else []
    for index, ring in enumerate(rings):
        if not 0 <= ring.band <= 31:
            raise MeasureError(f"band {ring.band} does not exist")
        name = f"r{index}"
        bits = " ".join(f"b{name}_{bit}" for bit in range(5))
        lines.append(f"* ring {name}: band {ring.band}")
        lines += [f"vb{name}_{bit} b{name}_{bit} 0 {0 if ring.band >> bit & 1 else '{vdd}'}" for bit in range(5)]
        vi, vp = control_nodes(name, ring, lines)
        lines += [f"xbias{name} {bits} {vi} {vp} en vtail{name} vdd 0 ring_bias",
                  f"xosc{name} {bits} {vi} {vp} vtail{name} p{name} n{name} vdd 0 ring_osc",
                  f"xdiv{name} p{name} n{name} 0 dp{name} dn{name} vdd 0 cml_div2",
                  f"xbuf{name} p{name} n{name} pad_p{name} pad_n{name} vdd 0 cml_outbuf",
                  f"xpad_p{name} pad_p{name} 0 cap_cmim w=11.5u l=11.5u",
                  f"xpad_n{name} pad_n{name} 0 cap_cmim w=11.5u l=11.5u",
                  f"ikick{name} p{name} 0 {KICK}"]
        saves += [f"v(p{name})", f"v(n{name})", f"v({vi})", f"v({vp})"]
    lines += [".options method=trap klu", ".save time " + " ".join(dict.fromkeys(saves)),
              f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              ".control", "set filetype=binary", "run", "write ring.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", {"en": 0}


def vmid_lines(cells):
    """bias_gen with both pumps idle and disabled, and the loop filter forcing vi_mid and vp_mid to vmid."""
    lines = ["* vmid from bias_gen through the loop filter's force and reset gates"]
    lines += [f"vmsel{bit} msel{bit} 0 {'{vdd}' if MSEL >> bit & 1 else 0}" for bit in range(3)]
    lines += ["vidle_high idle_high 0 {vdd}",
              "xbias_gen msel0 msel1 msel2 iprop ist vmid vdd 0 bias_gen",
              "xpump_prop 0 idle_high 0 idle_high 0 iprop vp_mid vdd 0 pump_prop",
              "xpump_st 0 idle_high 0 idle_high 0 ist cpi_mid vdd 0 pump_st",
              "xfilter cpi_mid vi_mid vp_mid vmid 0 idle_high idle_high vdd 0 loop_filter"]
    for cell in ("bias_gen", "pump_prop", "pump_st", "loop_filter"):
        if f".subckt {cell} " not in cells.lower():
            raise MeasureError(f"a ring at vmid needs {cell} in the cell netlist")
    return lines


def control_nodes(name, ring, lines):
    """v_i and v_p nodes of a ring, adding a bench source for each level that is not vmid."""
    nodes = []
    for control, level in (("vi", ring.vi), ("vp", ring.vp)):
        if level is None:
            nodes.append(f"{control}_mid")
            continue
        lines.append(f"v{control}{name} {control}{name} 0 {float(level):.5f}")
        nodes.append(f"{control}{name}")
    return nodes


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def results(data, rings):
    """RingResult of every ring from a ring deck's raw data."""
    time = start.sequence(measure.vector(data, "time"))
    found = []
    for index, ring in enumerate(rings):
        name = f"r{index}"
        positive, negative = measure.vector(data, f"v(p{name})"), measure.vector(data, f"v(n{name})")
        rising = measure.edges(time, positive - negative, 0.0)
        if len(rising) < MEASURE_PERIODS + 3:
            raise MeasureError(f"ring {name} in band {ring.band} made {len(rising)} rising edges, "
                               f"{MEASURE_PERIODS + 3} needed")
        last = rising[-1 - MEASURE_PERIODS:]
        frequency = MEASURE_PERIODS / (last[-1] - last[0])
        late, early = last[-1] - last[-3], last[-3] - last[-5]
        drift = abs(late / early - 1)
        inside = (time >= last[0]) & (time <= last[-1])
        swing = 0.5 * (np.ptp(positive[inside]) + np.ptp(negative[inside]))
        vi = measure.vector(data, f"v({'vi_mid' if ring.vi is None else 'vi' + name})")
        vp = measure.vector(data, f"v({'vp_mid' if ring.vp is None else 'vp' + name})")
        vmid = float(np.mean(measure.vector(data, "v(vmid)")[inside])) if "v(vmid)" in data else None
        found.append(RingResult(ring=ring, frequency_hz=float(frequency), swing_v=float(swing),
                                vi_v=float(np.mean(vi[inside])), vp_v=float(np.mean(vp[inside])),
                                drift=float(drift), vmid_v=vmid))
    return found


def run(header, cells, folder, rings, fastest_hz, slowest_hz, title="ring runs"):
    """([RingResult], CPU seconds) of one deck of rings; a ring still drifting past DRIFT_LIMIT fails."""
    text, held = deck(header, cells, rings, fastest_hz, slowest_hz, title)
    before = cpu_seconds()
    kit.run(start.deck(text, held=held), folder)
    spent = cpu_seconds() - before
    found = results(measure.read_raw(Path(folder) / "ring.raw"), rings)
    for result in found:
        if result.drift > DRIFT_LIMIT:
            raise MeasureError(f"band {result.ring.band} still drifts by {result.drift * 100:.2f} % a period "
                               f"pair in {folder}")
    return found, spent
