"""Logic bench cases: the controller RTL closed around the loop model"""

import copy
import json
import os
import resource
import traceback
from dataclasses import asdict
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ValueChange
from cocotb.utils import get_sim_time

from errclk import model
from errclk.coldstart import (ACQUIRE_WINDOWS, F_REF, GRACE, LOCK_WINDOW, NSEL, RING_CYCLES, SEARCH_WINDOW,
                              STATUS, Check, Harness, msel_code)

CASES = (
    "cold_start_n16", "cold_start_n20", "cold_start_n24", "cold_start_n28", "cold_start_n32",
    "standby_relock", "standby_wake", "wake_order", "standby_write_n", "change_of_n", "loss_of_lock",
    "end_band_high", "end_band_low", "no_fit", "beyond_band31_1pct", "beyond_band31_2pct", "beyond_band31_3pct",
    "below_band0_1pct", "below_band0_2pct", "below_band0_3pct", "dead_pump", "stopped_fb2_lock",
    "stopped_fb2_search",
)

LOCK_LIMIT_S = 40e-6
HOLD_WINDOWS = 8
STANDBY_S = 20e-6
SHORT_STANDBY_S = 2e-6
AFTER_WAKE_S = 2e-6
SETTLED_S = 50e-12
KICK_V = 0.5
END_BAND_SHARE = 0.4
NO_FIT_BEYOND = 0.10
FAIL_MARGIN = 16

# close and fail bounds, in reference cycles
SEARCH_LIMIT = 64 + RING_CYCLES + 16 + 6 * (SEARCH_WINDOW + 2 * GRACE) + 64
FAIL_LIMIT = ACQUIRE_WINDOWS * LOCK_WINDOW + FAIL_MARGIN


def blocks():
    return model.Blocks.from_json(os.environ["ERRCLK_BLOCKS"])


def dead(blocks):
    """The same blocks with both pumps delivering no current."""
    dead_blocks = copy.deepcopy(blocks)
    for curves in (dead_blocks.pump_st, dead_blocks.pump_prop):
        for m, curve in curves.items():
            nothing = np.full_like(curve.v, 1e-18)
            curves[m] = model.Curve(curve.v, nothing, nothing, np.zeros_like(curve.v))
    return dead_blocks


def top_frequency(blocks):
    return blocks.ring.frequency(31, model.V_WINDOW[0], model.V_WINDOW[0])


def bottom_frequency(blocks):
    return blocks.ring.frequency(0, model.V_WINDOW[1], model.V_WINDOW[1])


class Case:
    """One case: a harness on a fresh model loop, its checks and figures."""

    def __init__(self, dut, name, blocks, f_ref=F_REF):
        self.dut = dut
        self.name = name
        self.blocks = blocks
        self.harness = Harness(dut, model.Loop(blocks, f_ref=f_ref), model.Controls, f_ref)
        self.checks = []
        self.figures = {"f_ref_mhz": self.harness.f_ref / 1e6}

    def check(self, name, passed, detail):
        self.checks.append(Check(name, bool(passed), detail))
        self.dut._log.info(f"{self.name}: {name} {'passed' if passed else 'FAILED'} ({detail})")
        return passed

    async def start(self, n):
        await self.harness.start()
        self.harness.write(NSEL, n)

    async def lock(self, n, limit_s=LOCK_LIMIT_S):
        """Step until locked; check it and the band that calibration left, and return the lock record."""
        harness = self.harness
        start = harness.records[-1].cycle
        record = await harness.run_until(lambda entry: entry.outputs["locked"] or entry.outputs["cal_fail"],
                                         harness.cycles(limit_s))
        locked = record is not None and record.outputs["locked"]
        elapsed = (harness.records[-1].cycle - start) / harness.f_ref * 1e6
        self.check(f"locks_at_n{n}", locked, f"locked after {elapsed:.2f} us" if locked else
                   f"no lock within {limit_s * 1e6:.0f} us, cal_fail {harness.records[-1].outputs['cal_fail']}")
        if locked:
            self.check(f"msel_n{n}", record.outputs["msel"] == msel_code(n), f"msel {record.outputs['msel']}")
            self.centred(n, record.outputs["band"])
        return record if locked else None

    def centred(self, n, band):
        # The chosen band's vmid frequency must be nearest n f_ref within one count of the search.
        ring, vmid = self.blocks.ring, self.blocks.vmid
        target = n * self.harness.f_ref
        distance = [abs(ring.frequency(code, vmid, vmid) - target) for code in range(32)]
        count = 2 * n * self.harness.f_ref / SEARCH_WINDOW
        best = int(np.argmin(distance))
        self.check(f"centred_band_n{n}", distance[band] <= distance[best] + count,
                   f"band {band} at {distance[band] / 1e6:.1f} MHz from the target, band {best} at "
                   f"{distance[best] / 1e6:.1f} MHz, one count {count / 1e6:.1f} MHz")

    async def hold(self, windows=HOLD_WINDOWS):
        harness = self.harness
        record = await harness.run_until(lambda entry: not entry.outputs["locked"], windows * LOCK_WINDOW)
        self.check("holds_lock", record is None,
                   f"held for {windows} lock windows" if record is None else f"dropped at {record.time_s * 1e6:.2f} us")

    async def read_status(self):
        self.dut.bus_addr.value = STATUS
        record = await self.harness.step()
        return record.outputs["bus_rdata"]

    def result(self):
        checks = self.checks + self.harness.invariant_checks()
        return {"case": self.name, "checks": [asdict(check) for check in checks], "figures": self.figures,
                "cycles": len(self.harness.records)}


async def run_case(dut, name, body, f_ref=F_REF, block_set=None):
    """Run body(case) and append its result to the results file, failing the cocotb test on a miss."""
    started = resource.getrusage(resource.RUSAGE_SELF)
    case = Case(dut, name, block_set or blocks(), f_ref)
    try:
        await body(case)
    except Exception as error:  # a crash is a failed check, and the next case still runs
        case.check("ran", False, f"{type(error).__name__}: {error}")
        dut._log.error(traceback.format_exc())
    finally:
        case.harness.stop()
    finished = resource.getrusage(resource.RUSAGE_SELF)
    result = case.result()
    result["cpu_s"] = round(finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime, 2)
    path = Path(os.environ["ERRCLK_RESULTS"])
    results = json.loads(path.read_text()) if path.exists() else []
    results.append(result)
    path.write_text(json.dumps(results, indent=1))
    missed = [check["name"] for check in result["checks"] if not check["passed"]]
    assert not missed, f"{name}: {missed}"


# Cold start at every N

async def cold_start(case, n):
    await case.start(n)
    record = await case.lock(n)
    if record is not None:
        case.figures["lock_us"] = (record.time_s - case.harness.release_time_s) * 1e6
        case.figures["band"] = record.outputs["band"]
        await case.hold()
    case.check("no_cal_fail", not any(entry.outputs["cal_fail"] for entry in case.harness.records), "cal_fail low")


@cocotb.test()
async def cold_start_n16(dut):
    await run_case(dut, "cold_start_n16", lambda case: cold_start(case, 16))


@cocotb.test()
async def cold_start_n20(dut):
    await run_case(dut, "cold_start_n20", lambda case: cold_start(case, 20))


@cocotb.test()
async def cold_start_n24(dut):
    await run_case(dut, "cold_start_n24", lambda case: cold_start(case, 24))


@cocotb.test()
async def cold_start_n28(dut):
    await run_case(dut, "cold_start_n28", lambda case: cold_start(case, 28))


@cocotb.test()
async def cold_start_n32(dut):
    await run_case(dut, "cold_start_n32", lambda case: cold_start(case, 32))


# Standby

async def park(case, seconds):
    """Standby for the given time; check the controls while parked and return the last parked record."""
    harness = case.harness
    harness.set_standby(1)
    await harness.run(harness.cycles(seconds))
    parked = harness.records[-1].outputs
    expected = {"ring_en": 0, "pump_en": 0, "int_iso": 1, "pfd_rst": 1, "div_rst_n": 0, "vint_force": 0}
    wrong = {name: parked[name] for name, level in expected.items() if parked[name] != level}
    case.check("parked_controls", not wrong, f"wrong: {wrong}" if wrong else "ring, pumps, C_I, PFD and dividers off")
    harness.set_standby(0)
    return harness.records[-1]


def recalibrated(records):
    return any(entry.outputs["vint_force"] for entry in records)


async def standby_plain(case, n, seconds):
    harness = case.harness
    await case.start(n)
    record = await case.lock(n)
    if record is None:
        return
    await harness.run(2 * LOCK_WINDOW)
    before = harness.records[-1].outputs
    first = len(harness.records)
    await park(case, seconds)
    wake = len(harness.records)
    await harness.run(harness.cycles(AFTER_WAKE_S))
    span = harness.records[first:]
    case.check("no_recalibration", not recalibrated(span) and all(
        entry.outputs["band"] == before["band"] and entry.outputs["msel"] == before["msel"] for entry in span),
        f"band {before['band']} and msel {before['msel']} held, v_i never forced")
    case.check("no_loss_of_lock", all(entry.outputs["locked"] for entry in span), "locked held through standby")

    # time to 50 ps after the wake, for the record
    settled = None
    for entry in harness.records[wake:]:
        if entry.phase_error_s is None or abs(entry.phase_error_s) >= SETTLED_S:
            settled = None
        elif settled is None:
            settled = entry
    if settled is not None:
        case.figures["relock_50ps_us"] = (settled.time_s - harness.records[wake].time_s) * 1e6
    error = harness.records[-1].phase_error_s
    case.figures["phase_error_end_ps"] = None if error is None else error * 1e12
    return settled


@cocotb.test()
async def standby_relock(dut):
    async def body(case):
        settled = await standby_plain(case, 32, STANDBY_S)
        case.check("relocks", settled is not None, f"phase error under 50 ps {case.figures.get('relock_50ps_us')} "
                   f"us after the wake" if settled else "phase error never settled under 50 ps")
    await run_case(dut, "standby_relock", body)


@cocotb.test()
async def standby_wake(dut):
    await run_case(dut, "standby_wake", lambda case: standby_plain(case, 16, STANDBY_S))


async def watch(handle, changes):
    while True:
        await ValueChange(handle)
        changes.append((get_sim_time("ps"), int(handle.value)))


@cocotb.test()
async def wake_order(dut):
    async def body(case):
        harness = case.harness
        await case.start(24)
        if await case.lock(24) is None:
            return
        names = ("ring_en", "div_rst_n", "pfd_rst", "pump_en", "int_iso")
        changes = {name: [] for name in names}
        watchers = [cocotb.start_soon(watch(getattr(dut, name), changes[name])) for name in names]
        await park(case, SHORT_STANDBY_S)
        await harness.run(2 * LOCK_WINDOW)
        for watcher in watchers:
            watcher.cancel()
        period = harness.period_ps

        def first(name, level):
            times = [time for time, value in changes[name] if value == level]
            return times[0] if times else None

        # stop: pumps, C_I and PFD on a falling edge, ring and dividers on the next rising edge
        stops = [first("pump_en", 0), first("int_iso", 1), first("pfd_rst", 1), first("ring_en", 0),
                 first("div_rst_n", 0)]
        case.check("stop_order", None not in stops and len(set(stops[:3])) == 1 and len(set(stops[3:])) == 1
                   and stops[3] - stops[0] == period // 2,
                   f"pump_en, int_iso, pfd_rst, ring_en, div_rst_n at {stops} ps")

        # wake: ring first, dividers 4 cycles later on a rising edge, the rest on the next falling edge
        ring, divider = first("ring_en", 1), first("div_rst_n", 1)
        loop = [first("pfd_rst", 0), first("pump_en", 1), first("int_iso", 0)]
        rising = divider is not None and (divider - harness.records[0].time_s * 1e12) % period == 0
        case.check("ring_first", None not in (ring, divider) and divider - ring == RING_CYCLES * period and rising,
                   f"ring_en at {ring} ps, div_rst_n at {divider} ps")
        case.check("loop_on_next_falling_edge", divider is not None and None not in loop and all(
            time - divider == period // 2 for time in loop), f"pfd_rst, pump_en, int_iso at {loop} ps")
    await run_case(dut, "wake_order", body)


@cocotb.test()
async def standby_write_n(dut):
    async def body(case):
        harness = case.harness
        await case.start(24)
        if await case.lock(24) is None:
            return
        harness.set_standby(1)
        await harness.run(harness.cycles(SHORT_STANDBY_S / 2))
        harness.write(NSEL, 28)
        await harness.run(harness.cycles(SHORT_STANDBY_S / 2))
        parked = harness.records[-1].outputs
        case.check("n_held_in_standby", parked["msel"] == msel_code(24), f"msel {parked['msel']} in standby")
        harness.set_standby(0)
        record = await harness.run_until(lambda entry: entry.outputs["msel"] != msel_code(24), 16)
        case.check("n_taken_at_wake", record is not None and record.outputs["msel"] == msel_code(28)
                   and not record.outputs["div_rst_n"], f"msel {record.outputs['msel']} with the dividers in reset"
                   if record else "msel not changed after the wake")
        woken = len(harness.records)
        record = await harness.run_until(lambda entry: entry.outputs["vint_force"], 16)
        closed = any(entry.outputs["pump_en"] for entry in harness.records[woken:])
        case.check("recalibrates", record is not None and not record.outputs["locked"] and not closed,
                   "v_i forced and lock dropped, pumps kept off" if record else "no recalibration after the wake")
        await case.lock(28)
    await run_case(dut, "standby_write_n", body)


# Change of N and loss of lock

@cocotb.test()
async def change_of_n(dut):
    async def body(case):
        harness = case.harness
        await case.start(20)
        if await case.lock(20) is None:
            return
        await harness.run(2 * LOCK_WINDOW)
        harness.write(NSEL, 28)
        record = await harness.run_until(lambda entry: entry.outputs["vint_force"], 8)
        case.check("recalibrates", record is not None and not record.outputs["locked"],
                   "v_i forced and lock dropped after the write" if record else "no recalibration")
        record = await case.lock(28)
        if record is not None:
            await case.hold()
    await run_case(dut, "change_of_n", body)


@cocotb.test()
async def loss_of_lock(dut):
    async def body(case):
        harness = case.harness
        await case.start(24)
        if await case.lock(24) is None:
            return
        await harness.run(2 * LOCK_WINDOW)

        # kick v_i so that the ring runs far off
        state = harness.loop.state
        state.vi += KICK_V
        harness.loop.state = state
        kicked = harness.records[-1].cycle
        record = await harness.run_until(lambda entry: not entry.outputs["locked"], 4 * LOCK_WINDOW)
        case.check("lock_dropped", record is not None,
                   f"dropped {record.cycle - kicked} cycles after the kick" if record else "lock held")
        if record is None:
            return
        record = await harness.run_until(lambda entry: entry.outputs["vint_force"], 4)
        case.check("recalibrates", record is not None, "v_i forced after the loss" if record else "no recalibration")
        await case.lock(24)
    await run_case(dut, "loss_of_lock", body)


# End bands and references that no band fits

async def end_band(case, n, band):
    await case.start(n)
    record = await case.harness.run_until(lambda entry: not entry.outputs["vint_force"], SEARCH_LIMIT)
    if not case.check("search_ends", record is not None, "loop closed" if record else "search never ended"):
        return
    case.check(f"band_{band}", record.outputs["band"] == band, f"band {record.outputs['band']}")
    case.check("end_band_flag", (await case.read_status()) & 0x08, "status end_band")
    await case.lock(n, limit_s=FAIL_LIMIT / case.harness.f_ref)
    case.check("no_cal_fail", not any(entry.outputs["cal_fail"] for entry in case.harness.records), "cal_fail low")


def end_band_reference(blocks, band, n):
    # between the band's vmid frequency and the edge of its v_i window
    vmid, low, high = blocks.vmid, *model.V_WINDOW
    edge = blocks.ring.frequency(band, low if band == 31 else high, vmid)
    centre = blocks.ring.frequency(band, vmid, vmid)
    return (centre + END_BAND_SHARE * (edge - centre)) / n


@cocotb.test()
async def end_band_high(dut):
    block_set = blocks()
    await run_case(dut, "end_band_high", lambda case: end_band(case, 32, 31),
                   f_ref=end_band_reference(block_set, 31, 32), block_set=block_set)


@cocotb.test()
async def end_band_low(dut):
    block_set = blocks()
    await run_case(dut, "end_band_low", lambda case: end_band(case, 16, 0),
                   f_ref=end_band_reference(block_set, 0, 16), block_set=block_set)


async def never_locks(case, n):
    """Calibration must close the loop, then set cal_fail within 16 lock windows and never lock."""
    harness = case.harness
    await case.start(n)
    record = await harness.run_until(lambda entry: not entry.outputs["vint_force"], SEARCH_LIMIT)
    if not case.check("search_ends", record is not None, "loop closed" if record else "search never ended"):
        return False
    closed = record.cycle
    case.figures["band"] = record.outputs["band"]
    record = await harness.run_until(lambda entry: entry.outputs["cal_fail"], FAIL_LIMIT)
    flagged = record is not None
    case.check("cal_fail", flagged, f"cal_fail {record.cycle - closed} cycles after the loop closed" if flagged
               else f"no cal_fail within {FAIL_LIMIT} cycles of the loop closing")
    if flagged:
        await harness.run(2 * LOCK_WINDOW)
        end = harness.records[-1].outputs
        case.check("loop_opened", end["vint_force"] and not end["pump_en"] and end["cal_fail"],
                   "v_i forced, pumps off" if end["vint_force"] else f"controls {end}")
    never = not any(entry.outputs["locked"] for entry in harness.records)
    case.check("never_locked", never, "locked never asserted" if never else "locked was asserted")
    return flagged and never


@cocotb.test()
async def no_fit(dut):
    block_set = blocks()

    async def body(case):
        case.figures["no_fit_flagged"] = int(await never_locks(case, 32))
    await run_case(dut, "no_fit", body, f_ref=(1 + NO_FIT_BEYOND) * top_frequency(block_set) / 32,
                   block_set=block_set)


def beyond(share, high):
    async def test(dut):
        block_set = blocks()
        if high:
            f_ref = (1 + share) * top_frequency(block_set) / 32
        else:
            f_ref = (1 - share) * bottom_frequency(block_set) / 16
        await run_case(dut, f"{'beyond_band31' if high else 'below_band0'}_{round(share * 100)}pct",
                       lambda case: never_locks(case, 32 if high else 16), f_ref=f_ref, block_set=block_set)
    return test


beyond_band31_1pct = cocotb.test(name="beyond_band31_1pct")(beyond(0.01, True))
beyond_band31_2pct = cocotb.test(name="beyond_band31_2pct")(beyond(0.02, True))
beyond_band31_3pct = cocotb.test(name="beyond_band31_3pct")(beyond(0.03, True))
below_band0_1pct = cocotb.test(name="below_band0_1pct")(beyond(0.01, False))
below_band0_2pct = cocotb.test(name="below_band0_2pct")(beyond(0.02, False))
below_band0_3pct = cocotb.test(name="below_band0_3pct")(beyond(0.03, False))


@cocotb.test()
async def dead_pump(dut):
    await run_case(dut, "dead_pump", lambda case: never_locks(case, 24), block_set=dead(blocks()))


# Stopped fb2

@cocotb.test()
async def stopped_fb2_lock(dut):
    async def body(case):
        harness = case.harness
        await case.start(24)
        if await case.lock(24) is None:
            return
        await harness.run(2 * LOCK_WINDOW)
        harness.fb2_stopped = True
        stopped = harness.records[-1].cycle
        record = await harness.run_until(lambda entry: not entry.outputs["locked"], 3 * LOCK_WINDOW)
        bound = LOCK_WINDOW + GRACE + 4
        case.check("lock_dropped", record is not None and record.cycle - stopped <= bound,
                   f"dropped {record.cycle - stopped} cycles after fb2 stopped, bound {bound}" if record
                   else "lock held with fb2 stopped")
        record = await harness.run_until(lambda entry: entry.outputs["vint_force"], 4)
        case.check("recalibrates", record is not None, "v_i forced" if record else "no recalibration")
        record = await harness.run_until(lambda entry: not entry.outputs["vint_force"], SEARCH_LIMIT)
        case.check("search_ends", record is not None, f"band {record.outputs['band']}" if record
                   else "search never ended")
        record = await harness.run_until(lambda entry: entry.outputs["cal_fail"], FAIL_LIMIT)
        case.check("cal_fail", record is not None, "cal_fail set" if record else "no cal_fail")
        relocked = any(entry.outputs["locked"] for entry in harness.records[stopped + bound:])
        case.check("never_relocked", not relocked, "locked stayed low" if not relocked else "locked again")
    await run_case(dut, "stopped_fb2_lock", body)


@cocotb.test()
async def stopped_fb2_search(dut):
    async def body(case):
        case.harness.fb2_stopped = True
        await never_locks(case, 24)
        case.check("band_31", case.figures.get("band") == 31, f"band {case.figures.get('band')}")
    await run_case(dut, "stopped_fb2_search", body)
