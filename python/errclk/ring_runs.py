"""Ring runs from the power-up start"""

import math
import re
import resource
from dataclasses import dataclass, field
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
    step = min(1 / (STEPS_PER_PERIOD * fastest_hz), MAX_STEP)

    # End on a whole number of steps: a band-pick deck at ff_cold that stopped half a step off the
    # step cap's grid reached its stop and then failed "Timestep too small" on a remainder of 1e-20 s
    stop = settle + (MEASURE_PERIODS + 1) / slowest_hz
    return step, math.ceil(round(stop / step, 6)) * step


def deck(header, cells, rings, fastest_hz, slowest_hz, title="ring runs"):
    """(deck text, held nodes) of rings with their replica bias and their loop loads.

    Every ring's tails are held off through the power-up and enabled at the start of the sequence,
    when a small kick starts it. v_i and v_p at vmid come from bias_gen through the loop filter's
    force and reset gates, other levels from bench sources."""
    if not rings:
        raise MeasureError("a ring deck needs at least one ring")
    step, stop = window(fastest_hz, slowest_hz)
    lines = [f"* {title}", header, cells, "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}", "ven en 0 {vdd}"]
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
                  f"xdiv{name} p{name} n{name} vdd_logic dp{name} dp{name} dn{name} vdd vdd_logic 0 cml_div2",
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
    _, spent = kit.run_timed(start.deck(text, held=held), folder)
    found = results(measure.read_raw(Path(folder) / "ring.raw"), rings)
    for result in found:
        if result.drift > DRIFT_LIMIT:
            raise MeasureError(f"band {result.ring.band} still drifts by {result.drift * 100:.2f} % a period "
                               f"pair in {folder}")
    return found, spent


# Stepped decks

# One ring steps through the points of a stepped deck in one transient. Between points the tails are
# off while the bench levels move and the replica loop settles, so the ring restarts each time as it
# does from the power-up. The loop takes longest after a change of band: at ss_hot band 22 ran
# 2.9e-3 slow 70 ns after a change from band 10, and exactly as a repeat of itself after 300 ns. A
# change of v_i by 0.1 V left 6e-5 after 70 ns.
STEPPED_OFF = 150e-9
BAND_OFF = 400e-9
LEVEL_EDGE = 1e-9
ENABLE_EDGE = 50e-12
OFF_STEP = 2e-9

# A 1 mA kick of 50 ps starts the ring near its full swing, within about 1 ns of the enable
STEPPED_KICK_DELAY = 0.1e-9
STEPPED_KICK = 1e-3

# cml_div2 stays in reset through the deck, as the controller holds it in standby. With its clock
# pair at rest, or crossing slowly in the slow bands, a running divider oscillates by itself near
# 20 GHz, which stalls the solver at steps over 5 ps. In reset it loads the ring as before, and at
# tt bands 0 and 9 ran within 1e-4 of their frequency with the divider running, at 5 ps steps. Every
# ring then takes a fiftieth of its period as its step.

# Measure three periods after a settle of five periods or 0.8 ns, and hold the last period to
# DRIFT_LIMIT of the first. Band 0 rings for about ten periods after its start, and its period
# pairs still differ by 0.25 % after three periods and 0.13 % after five at tt; band 9 by 0.04 %
# after four.
# After the disable keep the ring's own step while it decays, then let the step grow fourfold
# every five steps, and move the levels only once it is long. Band 0 at tt stopped in the solver
# with its band bits moving while the step grew.
STEPPED_SETTLE = 0.8e-9
STEPPED_SETTLE_PERIODS = 5
STEPPED_PERIODS = 3
DECAY = 0.2e-9
DECAY_PERIODS = 1
GROWTH = 4
GROWTH_STEPS = 5

# A point whose ring ran faster than this share over its deck's estimate took too few steps a period
FAST_LIMIT = 1.25


@dataclass(frozen=True)
class Point:
    """A ring in a stepped deck, with the bracket of its frequency that sizes its step and window, and
    any settle that it needs beyond its own."""
    ring: Ring
    fastest_hz: float
    slowest_hz: float
    extra_settle: float = 0.0

    def __post_init__(self):
        if not 0 < self.slowest_hz <= self.fastest_hz:
            raise MeasureError(f"band {self.ring.band} needs 0 < slowest <= fastest, got {self.slowest_hz:g}, "
                               f"{self.fastest_hz:g}")
        if not 0 <= self.ring.band <= 31:
            raise MeasureError(f"band {self.ring.band} does not exist")

    @property
    def step(self):
        return 1 / (STEPS_PER_PERIOD * self.fastest_hz)

    @property
    def settle(self):
        return max(STEPPED_SETTLE, STEPPED_SETTLE_PERIODS / self.slowest_hz) + self.extra_settle

    @property
    def on_time(self):
        return self.settle + (STEPPED_PERIODS + 1) / self.slowest_hz

    @property
    def decay(self):
        return max(DECAY, DECAY_PERIODS / self.slowest_hz)

    def stages(self, off):
        """(start, end, cap) of the step caps from the disable at off until the step is long."""
        found = [(off, off + ENABLE_EDGE + self.decay, self.step)]
        cap = self.step
        while cap * GROWTH < OFF_STEP:
            cap *= GROWTH
            begin = found[-1][1]
            found.append((begin, begin + GROWTH_STEPS * cap, cap))
        return found


@dataclass
class Timing:
    """Sequence times of one point: tails on, measurement from, tails off, step long again."""
    on: float
    measure: float
    off: float
    quiet: float


@dataclass
class SteppedRun:
    """Results of a stepped deck: a RingResult or the reason it failed, for each point."""
    results: list
    failures: dict = field(default_factory=dict)
    cpu_s: float = 0.0
    power_up_points: int = 0
    sequence_points: int = 0
    decks: int = 1


def split(items, workers, least=1):
    """Contiguous runs of the items in their order, at most one a worker and each of least items or
    more, for decks that run at once; fewer items than that make one run."""
    count = max(1, min(workers, len(items) // max(least, 1)))
    size, extra = divmod(len(items), count)
    parts, begin = [], 0
    for index in range(count):
        end = begin + size + (1 if index < extra else 0)
        parts.append(items[begin:end])
        begin = end
    return parts


def schedule(points):
    """Timing of each point: the first is on at the start of the sequence, each later one after the
    off time that follows the one before it, longer where the band changes."""
    timings, moment = [], 0.0
    for index, point in enumerate(points):
        off = 0.0
        if index:
            off = BAND_OFF if point.ring.band != points[index - 1].ring.band else STEPPED_OFF
        on = moment + off
        end = on + point.on_time
        timings.append(Timing(on=on, measure=on + point.settle, off=end, quiet=point.stages(end)[-1][1]))
        moment = end + ENABLE_EDGE
    return timings


def level(ring, control, vmid):
    value = getattr(ring, control)
    return vmid if value is None else float(value)


def stepped_deck(header, cells, points, vmid, vdd, title="stepped ring points"):
    """(deck text, held nodes, timings) of one ring with its replica bias and its loop loads, stepped
    through the points. A level at vmid (None) is a bench source at vmid."""
    if not points:
        raise MeasureError("a stepped deck needs at least one point")
    timings = schedule(points)

    def pwl(pairs):
        return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in pairs) + ")"

    def stepped(values):
        """A level that takes values[k] in the off time before point k, once the step is long."""
        pairs = [(0.0, values[0])]
        for index in range(1, len(points)):
            if values[index] != values[index - 1]:
                change = timings[index - 1].quiet
                pairs += [(change, values[index - 1]), (change + LEVEL_EDGE, values[index])]
        return pwl(pairs)

    enable, kick = [(0.0, vdd)], [(0.0, 0.0)]
    for index, timing in enumerate(timings):
        if index:
            enable += [(timing.on, 0.0), (timing.on + ENABLE_EDGE, vdd)]
        enable += [(timing.off, vdd), (timing.off + ENABLE_EDGE, 0.0)]
        pulse = timing.on + STEPPED_KICK_DELAY
        kick += [(pulse, 0.0), (pulse + 20e-12, STEPPED_KICK), (pulse + 70e-12, STEPPED_KICK),
                 (pulse + 90e-12, 0.0)]
    stop = timings[-1].off + ENABLE_EDGE + points[-1].decay

    lines = [f"* {title}", header, cells, "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}",
             f"ven en 0 {pwl(enable)}",
             f"vvi vi 0 {stepped([level(point.ring, 'vi', vmid) for point in points])}",
             f"vvp vp 0 {stepped([level(point.ring, 'vp', vmid) for point in points])}"]
    for bit in range(5):
        lines.append(f"vband{bit} bandb{bit} 0 "
                     f"{stepped([0.0 if point.ring.band >> bit & 1 else vdd for point in points])}")
    bits = " ".join(f"bandb{bit}" for bit in range(5))
    lines += [f"xbias {bits} vi vp en vtail vdd 0 ring_bias",
              f"xosc {bits} vi vp vtail p n vdd 0 ring_osc",
              "xdiv p n 0 dp dp dn vdd vdd_logic 0 cml_div2",
              "xbuf p n pad_p pad_n vdd 0 cml_outbuf",
              "xpad_p pad_p 0 cap_cmim w=11.5u l=11.5u",
              "xpad_n pad_n 0 cap_cmim w=11.5u l=11.5u",
              f"ikick p 0 {pwl(kick)}"]

    # Cap the step in each point's window, then let it grow back to the off step
    lines.append("* step caps of each point, in the run's own time")
    for index, (point, timing) in enumerate(zip(points, timings)):
        stages = point.stages(timing.off)
        stages[0] = (timing.on - ENABLE_EDGE, *stages[0][1:])
        for stage, (begin, end, cap) in enumerate(stages):
            name = f"point_steps{index}_{stage}"
            lines += [f"n{name} 0 {name}",
                      f".model {name} step_limit settle={start.READY + begin:.12g} start={start.READY + end:.12g} "
                      f"ramp=1 hold={cap:.6g} run=1"]
    lines += [".options method=trap klu", ".save time v(p) v(n) v(vi) v(vp)",
              f".tran {OFF_STEP:.4g} {stop:.9g} 0 {OFF_STEP:.4g}",
              ".control", "set filetype=binary", "run", "write ring.raw", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", {"en": 0}, timings


def stepped_results(data, points, timings, vmid):
    """(RingResult or None, reason) of each point of a stepped deck."""
    time = start.sequence(measure.vector(data, "time"))
    positive, negative = measure.vector(data, "v(p)"), measure.vector(data, "v(n)")
    vi_node, vp_node = measure.vector(data, "v(vi)"), measure.vector(data, "v(vp)")
    found = []
    for point, timing in zip(points, timings):
        rising = measure.edges(time, positive - negative, 0.0, start=timing.measure, stop=timing.off)
        if len(rising) < STEPPED_PERIODS + 1:
            found.append((None, f"{len(rising)} rising edges after the settle, {STEPPED_PERIODS + 1} needed"))
            continue
        last = rising[:STEPPED_PERIODS + 1]
        frequency = STEPPED_PERIODS / (last[-1] - last[0])
        drift = abs((last[-1] - last[-2]) / (last[1] - last[0]) - 1)
        inside = (time >= last[0]) & (time <= last[-1])
        swing = 0.5 * (np.ptp(positive[inside]) + np.ptp(negative[inside]))
        result = RingResult(ring=point.ring, frequency_hz=float(frequency), swing_v=float(swing),
                            vi_v=float(np.mean(vi_node[inside])), vp_v=float(np.mean(vp_node[inside])),
                            drift=float(drift), vmid_v=vmid)
        if drift > DRIFT_LIMIT:
            found.append((result, f"drifts by {drift * 100:.2f} % a period pair"))
        elif frequency > FAST_LIMIT * point.fastest_hz:
            found.append((result, f"ran at {frequency / 1e9:.4f} GHz, over {FAST_LIMIT:g} times its bracket's "
                                  f"{point.fastest_hz / 1e9:.4f} GHz"))
        else:
            found.append((result, None))
    return found


def timepoints(log):
    found = re.search(r"Accepted timepoints\s*=\s*(\d+)", log)
    return int(found.group(1)) if found else None


def run_stepped(header, cells, folder, points, vmid, vdd, title="stepped ring points"):
    """SteppedRun of one stepped deck. A point that failed its checks carries its reason in failures,
    so the caller can run it again with a wider bracket; a deck that fails in ngspice raises."""
    text, held, timings = stepped_deck(header, cells, points, vmid, vdd, title)
    log, spent = kit.run_timed(start.deck(text, held=held), folder)
    data = measure.read_raw(Path(folder) / "ring.raw")
    outcome = SteppedRun(results=[], cpu_s=spent)
    for index, (result, reason) in enumerate(stepped_results(data, points, timings, vmid)):
        outcome.results.append(result if reason is None else None)
        if reason is not None:
            outcome.failures[index] = (reason, result)

    # Count the time points before and after the sequence starts
    total = timepoints(log)
    sequence = len(measure.vector(data, "time"))
    if total is not None:
        outcome.power_up_points = max(total - sequence, 0)
    outcome.sequence_points = sequence
    return outcome
