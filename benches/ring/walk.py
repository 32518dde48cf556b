"""Ring walk through bands and controls"""

import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from errclk import kit, measure, start
from errclk.measure import MeasureError
from errclk.ring_runs import Ring, RingResult

CELLS = ("ring_osc", "ring_bias", "cml_div2", "cml_outbuf")

# Steps in a period of the ring, with the estimate's margins on its frequency. The ring settles
# at half as many, held to SETTLE_STEP_MAX, and takes the full count for FINE_LEAD periods before
# the periods that are measured.
STEPS_PER_PERIOD = 50
SETTLE_STEPS_PER_PERIOD = 25
SETTLE_STEP_MAX = 50e-12
FINE_LEAD = 1.5

# A window gives its ring START_TIME and SETTLE_PERIODS to start from its kick, and at least
# SETTLE_TIME or FAST_PERIODS, whichever is shorter, then measures its last MEASURE_PERIODS. Every
# band between 2.2 and 4.2 GHz at ss_hot ran 0.3 to 0.9 % slow 1.5 ns after the enable and came
# within 0.05 % by about 2.8 ns. Rings above 5 GHz at tt and ff_cold came within 0.03 % by
# 2.0 ns, and within 11 periods after the first 0.5 ns.
START_TIME = 0.5e-9
SETTLE_PERIODS = 3
SETTLE_TIME = 2.5e-9
FAST_PERIODS = 12
MEASURE_PERIODS = 3
SPARE_PERIODS = 0.5

# Rings below SLOW_BELOW settle for at least SLOW_SETTLE and SLOW_PERIODS. After the enable their
# frequency rises by up to 0.44 % and falls back within about 10 ns (0.33 % at 0.93 GHz at tt,
# 0.44 % at 0.82 GHz at ss_hot), while bands above 2 GHz at tt moved by under 0.05 %. The slowest
# bands at ss_hot swing about their frequency for six periods or more (band 1 at v_i = 2.4 V from
# +0.42 % at 9 ns to -0.09 % at 19 ns).
SLOW_BELOW = 2e9
SLOW_SETTLE = 10e-9
SLOW_PERIODS = 7

# cml_div2 stays in reset through the whole walk, as the controller holds it in standby. Out of
# reset with its clock at rest it runs free near 20 GHz, and the solver stalled in cml_outbuf's
# tail as soon as the step grew, also while a slow ring's clock crossed and, at ff_cold, shortly
# after windows in which the divider had run. Held in reset it loads the ring as a running one
# does, so a window's step follows its ring's period alone.

# After each disable the window's own step is held while the ring decays, for DECAY or one
# period, then the cap grows GROWTH times every GROWTH_STEPS steps up to GAP_STEP. The band bits
# and controls move only once the step is long, and the replica settles for REPLICA_SETTLE after
# their edge, since it comes to 0.1 mV about 40 ns after a step of v_i from 0.9 to 2.4 V.
DECAY = 0.25e-9
GROWTH = 4
GROWTH_STEPS = 5
GAP_STEP = 2e-9
CHANGE_EDGE = 1e-9
REPLICA_SETTLE = 43e-9
ENABLE_EDGE = 50e-12

# A kick on one output starts the ring at each enable
KICK_DELAY = 0.3e-9
KICK_EDGE = 20e-12
KICK_WIDTH = 50e-12
KICK_CURRENT = 200e-6

# The last measured period may differ from the first by this share at most
DRIFT_LIMIT = 2e-3

BITS = 5


@dataclass(frozen=True)
class Window:
    """One window of a walk: the ring's band and controls, and its frequency's bounds in Hz."""
    ring: Ring
    fastest_hz: float
    slowest_hz: float

    def step(self):
        return 1 / (STEPS_PER_PERIOD * self.fastest_hz)

    def length(self):
        settle = max(START_TIME + SETTLE_PERIODS / self.slowest_hz,
                     min(SETTLE_TIME, START_TIME + FAST_PERIODS / self.slowest_hz))
        if self.slowest_hz < SLOW_BELOW:
            settle = max(settle, SLOW_SETTLE, SLOW_PERIODS / self.slowest_hz)
        return settle + (MEASURE_PERIODS + SPARE_PERIODS) / self.slowest_hz

    def settle_step(self):
        return max(self.step(), min(1 / (SETTLE_STEPS_PER_PERIOD * self.fastest_hz), SETTLE_STEP_MAX))

    def caps(self, on, off):
        """(start, end, cap) of every step cap from the enable at on until the step is long again."""
        fine = max(on, off - (MEASURE_PERIODS + SPARE_PERIODS + FINE_LEAD) / self.slowest_hz)
        stages = self.stages(off)
        stages[0] = (fine, *stages[0][1:])
        if fine > on:
            stages.insert(0, (on, fine, self.settle_step()))
        return stages

    def stages(self, off):
        """(start, end, cap) of the step caps from the disable at off until the step is long."""
        cap = self.step()
        found = [(off, off + ENABLE_EDGE + max(DECAY, 1 / self.slowest_hz), cap)]
        while cap * GROWTH < GAP_STEP:
            cap *= GROWTH
            begin = found[-1][1]
            found.append((begin, begin + GROWTH_STEPS * cap, cap))
        return found

    def quiet(self, off):
        """Sequence time after the disable at off when the step is long again."""
        return self.stages(off)[-1][1]


def schedule(windows):
    """(on, off) sequence times of every window."""
    times, on = [], 0.0
    for window in windows:
        if not 0 < window.slowest_hz <= window.fastest_hz:
            raise MeasureError(f"band {window.ring.band} needs 0 < slowest <= fastest, got "
                               f"{window.slowest_hz:g}, {window.fastest_hz:g}")
        if not 0 <= window.ring.band < 2 ** BITS or window.ring.vi is None or window.ring.vp is None:
            raise MeasureError(f"a walk window needs a band and both controls: {window.ring}")
        off = on + window.length()
        times.append((on, off))
        on = window.quiet(off) + CHANGE_EDGE + REPLICA_SETTLE
    return times


def staircase(levels, windows, times):
    """PWL points of a level that moves to each window's own once the step after the last one is long."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            change = windows[index - 1].quiet(times[index - 1][1])
            points += [(change, levels[index - 1]), (change + CHANGE_EDGE, levels[index])]
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def enable(times, low, high):
    """PWL points of a level that sits at high inside each window and at low between them."""
    points = []
    for on, off in times:
        points += [(on, low), (on + ENABLE_EDGE, high), (off, high), (off + ENABLE_EDGE, low)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def kicks(times):
    points = [(0.0, 0.0)]
    for on, _ in times:
        rise = on + KICK_DELAY
        points += [(rise, 0.0), (rise + KICK_EDGE, KICK_CURRENT), (rise + KICK_EDGE + KICK_WIDTH, KICK_CURRENT),
                   (rise + 2 * KICK_EDGE + KICK_WIDTH, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def deck(header, cells, windows, vdd, title="ring walk"):
    """Deck text of one ring that walks through the windows, with its replica bias and its loads."""
    if not windows:
        raise MeasureError("a ring walk needs at least one window")
    times = schedule(windows)
    lines = [f"* {title}", header, cells, "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}"]

    # Band bits and controls
    for bit in range(BITS):
        levels = [0.0 if window.ring.band >> bit & 1 else vdd for window in windows]
        lines.append(f"vband{bit} band{bit} 0 {staircase(levels, windows, times)}")
    lines.append(f"vvi vi 0 {staircase([window.ring.vi for window in windows], windows, times)}")
    lines.append(f"vvp vp 0 {staircase([window.ring.vp for window in windows], windows, times)}")
    lines.append(f"ven en 0 {enable(times, 0.0, vdd)}")

    # Ring, replica and loads
    bits = " ".join(f"band{bit}" for bit in range(BITS))
    lines += [f"xbias {bits} vi vp en vtail vdd 0 ring_bias",
              f"xosc {bits} vi vp vtail p n vdd 0 ring_osc",
              "xdiv p n 0 dp dp dn vdd vdd_logic 0 cml_div2",
              "xbuf p n pad_p pad_n vdd 0 cml_outbuf",
              "xpad_p pad_p 0 cap_cmim w=11.5u l=11.5u",
              "xpad_n pad_n 0 cap_cmim w=11.5u l=11.5u",
              f"ikick p 0 {kicks(times)}"]

    # Cap the step in each window, then let it grow back after the disable
    for index, (window, (on, off)) in enumerate(zip(windows, times)):
        for stage, (begin, end, cap) in enumerate(window.caps(on, off)):
            name = f"window{index}_steps{stage}"
            lines += [f"n{name} 0 {name}",
                      f".model {name} step_limit settle={start.READY + begin:.9e} "
                      f"start={start.READY + end:.9e} ramp=1 hold={cap:.6g} run=1"]

    stop = times[-1][1] + ENABLE_EDGE
    lines += [".options method=trap klu", ".save time v(p) v(n) v(vi) v(vp)",
              f".tran {GAP_STEP / 10:.4g} {stop:.9e} 0 {GAP_STEP:.4g}",
              ".control", "set filetype=binary", "run", "write walk.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", times


def measured(time, positive, negative, vi, vp, window, on, off):
    """RingResult of one window from the walk's waveforms."""
    inside = (time >= on) & (time <= off)
    rising = measure.edges(time[inside], (positive - negative)[inside], 0.0)
    band = window.ring.band
    if len(rising) < MEASURE_PERIODS + 3:
        raise MeasureError(f"band {band} at v_i {window.ring.vi:.3f} V made {len(rising)} rising edges "
                           f"in its window, {MEASURE_PERIODS + 3} needed")
    last = rising[-1 - MEASURE_PERIODS:]
    frequency = MEASURE_PERIODS / (last[-1] - last[0])
    late, early = last[-1] - last[-2], last[1] - last[0]
    kept = (time >= last[0]) & (time <= last[-1])
    swing = 0.5 * (np.ptp(positive[kept]) + np.ptp(negative[kept]))
    return RingResult(ring=window.ring, frequency_hz=float(frequency), swing_v=float(swing),
                      vi_v=float(np.mean(vi[kept])), vp_v=float(np.mean(vp[kept])),
                      drift=float(abs(late / early - 1)))


def results(data, windows, times):
    time = start.sequence(measure.vector(data, "time"))
    waves = [measure.vector(data, name) for name in ("v(p)", "v(n)", "v(vi)", "v(vp)")]
    return [measured(time, *waves, window, on, off) for window, (on, off) in zip(windows, times)]


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run(header, cells, folder, windows, vdd, title="ring walk"):
    """([RingResult], CPU seconds) of one walk; a window still drifting past DRIFT_LIMIT fails."""
    text, times = deck(header, cells, windows, vdd, title)
    before = cpu_seconds()
    kit.run(start.deck(text, held={"en": 0}), folder)
    spent = cpu_seconds() - before
    found = results(measure.read_raw(Path(folder) / "walk.raw"), windows, times)
    for result in found:
        if result.drift > DRIFT_LIMIT:
            raise MeasureError(f"band {result.ring.band} at v_i {result.ring.vi:.3f} V still drifts by "
                               f"{result.drift * 100:.2f} % a period pair in {folder}")
    return found, spent
