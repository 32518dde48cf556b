"""Checks of the controller RTL against a fixed tone"""

import cocotb
from cocotb.triggers import ValueChange
from cocotb.utils import get_sim_time

from errclk.coldstart import (BAD_RUN, BAND, CONTROL, COUNT_HIGH, COUNT_LOW, F_REF, GOOD_RUN, GRACE, LOCK_WINDOW,
                              MSEL, NSEL, STATUS, Harness)
from tone import Controls, ToneLoop

PERIOD_PS = 8000
SEARCH_LIMIT = 2200


def grid(start, step):
    return lambda band: start + band * step


def constant(frequency):
    return lambda band: frequency


async def started(dut, band_frequency, phase_good=None, n=24):
    harness = Harness(dut, ToneLoop(F_REF, band_frequency, phase_good), Controls)
    await harness.start()
    if n != 24:
        harness.write(NSEL, n)
    return harness


async def closed(harness):
    """Step until the loop closes (vint_force falls); return that record."""
    record = await harness.run_until(lambda entry: not entry.outputs["vint_force"], SEARCH_LIMIT)
    assert record is not None, "loop never closed"
    return record


async def read(harness, address):
    harness.dut.bus_addr.value = address
    record = await harness.step()
    return record.outputs["bus_rdata"]


async def watch(handle, changes):
    while True:
        await ValueChange(handle)
        changes.append((get_sim_time("ps"), int(handle.value)))


def finish(harness):
    harness.stop()
    assert not harness.violations, harness.violations


class Script:
    """phase_good from a list of (count, level) runs that starts when the loop first closes."""

    def __init__(self, runs, after=1):
        self.runs = runs
        self.after = after
        self.start = None

    def __call__(self, cycle, controls):
        if self.start is None:
            if not controls.pump_en:
                return 0
            self.start = cycle
        offset = cycle - self.start
        for count, level in self.runs:
            if offset < count:
                return level
            offset -= count
        return self.after


# Band search and centring

@cocotb.test()
async def search_keeps_nearer_upper(dut):
    # band 10 runs 2.90 GHz and band 11 3.07 GHz, so 11 is nearer 3.0 GHz
    harness = await started(dut, grid(1.2e9, 0.17e9), lambda cycle, controls: 0)
    record = await closed(harness)
    assert record.outputs["band"] == 11, record.outputs
    assert not (await read(harness, STATUS)) & 0x08, "end_band set"
    finish(harness)


@cocotb.test()
async def search_keeps_nearer_lower(dut):
    # band 10 runs 2.95 GHz and band 11 3.12 GHz
    harness = await started(dut, grid(1.25e9, 0.17e9), lambda cycle, controls: 0)
    record = await closed(harness)
    assert record.outputs["band"] == 10, record.outputs
    finish(harness)


@cocotb.test()
async def search_first_trial_band_16(dut):
    harness = await started(dut, grid(1.2e9, 0.17e9), lambda cycle, controls: 0)
    record = await harness.run_until(lambda entry: entry.outputs["ring_en"] and entry.outputs["div_rst_n"], 200)
    record = await harness.run_until(lambda entry: entry.outputs["band"] != 16, 400)
    assert record is not None and record.outputs["band"] == 8, "band 16 was not tried first"
    trial = [entry for entry in harness.records if entry.outputs["band"] == 16 and entry.outputs["div_rst_n"]]
    assert len(trial) >= 256 + 16, len(trial)
    finish(harness)


@cocotb.test()
async def search_ends_at_band_31(dut):
    # band 31 runs 2.98 GHz, below the 3.0 GHz target
    harness = await started(dut, grid(0.5e9, 0.08e9), lambda cycle, controls: 0)
    record = await closed(harness)
    assert record.outputs["band"] == 31, record.outputs
    assert (await read(harness, STATUS)) & 0x08, "end_band not set"
    finish(harness)


@cocotb.test()
async def search_ends_at_band_0(dut):
    # band 0 runs 3.5 GHz, above the target
    harness = await started(dut, grid(3.5e9, 0.1e9), lambda cycle, controls: 0)
    record = await closed(harness)
    assert record.outputs["band"] == 0, record.outputs
    assert (await read(harness, STATUS)) & 0x08, "end_band not set"
    finish(harness)


@cocotb.test()
async def search_at_n16_and_n32(dut):
    # 2.0 GHz lies between bands 4 (1.88) and 5 (2.05), 4.0 GHz between 16 (3.92) and 17 (4.09)
    for n, expected in ((16, 5), (32, 16)):
        harness = await started(dut, grid(1.2e9, 0.17e9), lambda cycle, controls: 0, n=n)
        record = await closed(harness)
        assert record.outputs["band"] == expected, (n, record.outputs)
        assert record.outputs["msel"] == n // 4 - 4, (n, record.outputs)
        finish(harness)


# Lock detection

@cocotb.test()
async def lock_needs_64_good_cycles(dut):
    script = Script([(GOOD_RUN - 1, 1), (1, 0), (GOOD_RUN + 40, 1)])
    harness = await started(dut, constant(3.0e9), script)
    await closed(harness)
    record = await harness.run_until(lambda entry: entry.outputs["locked"], 400)
    assert record is not None, "never locked"
    bad = max(entry.cycle for entry in harness.records if not entry.sampled_good)
    assert record.cycle - bad == GOOD_RUN, f"locked {record.cycle - bad} cycles after the failed one"
    finish(harness)


@cocotb.test()
async def loss_on_8_failed_cycles(dut):
    script = Script([(GOOD_RUN + 20, 1), (BAD_RUN - 1, 0), (1, 1), (BAD_RUN, 0)], after=0)
    harness = await started(dut, constant(3.0e9), script)
    await closed(harness)
    locked = await harness.run_until(lambda entry: entry.outputs["locked"], 200)
    assert locked is not None, "never locked"
    record = await harness.run_until(lambda entry: not entry.outputs["locked"], 100)
    assert record is not None, "lock never dropped"
    samples = [entry.sampled_good for entry in harness.records[-(BAD_RUN + 1):]]
    assert samples == [1] + [0] * BAD_RUN, samples
    record = await harness.run_until(lambda entry: entry.outputs["vint_force"], 4)
    assert record is not None, "no recalibration after loss of lock"
    finish(harness)


@cocotb.test()
async def slip_of_2_drops_lock(dut):
    harness = await started(dut, constant(3.0e9))
    await closed(harness)
    locked = await harness.run_until(lambda entry: entry.outputs["locked"], 200)
    assert locked is not None, "never locked"

    # hold lock for 20 windows on frequency
    record = await harness.run_until(lambda entry: not entry.outputs["locked"], 20 * LOCK_WINDOW)
    assert record is None, f"lost lock on frequency at cycle {record.cycle}"

    # run 1 % slow, 0.32 counts a window
    harness.loop.scale = 0.99
    start = harness.records[-1].cycle
    record = await harness.run_until(lambda entry: not entry.outputs["locked"], 12 * LOCK_WINDOW)
    assert record is not None, "a 1 % slow fb2 never dropped lock"
    windows = (record.cycle - start) / LOCK_WINDOW
    assert 4 <= windows <= 9, f"lock dropped after {windows:.1f} windows"
    finish(harness)


# Stopped fb2

@cocotb.test()
async def stopped_fb2_in_search(dut):
    harness = await started(dut, constant(3.0e9), lambda cycle, controls: 0)
    harness.fb2_stopped = True
    record = await closed(harness)
    assert record.outputs["band"] == 31, record.outputs
    assert (await read(harness, COUNT_LOW)) == 0
    assert (await read(harness, STATUS)) & 0x40, "time-out bit not set"
    fail = await harness.run_until(lambda entry: entry.outputs["cal_fail"], 16 * LOCK_WINDOW + 16)
    assert fail is not None, "cal_fail not set"
    assert not any(entry.outputs["locked"] for entry in harness.records)
    finish(harness)


@cocotb.test()
async def stopped_fb2_in_lock(dut):
    harness = await started(dut, constant(3.0e9))
    await closed(harness)
    locked = await harness.run_until(lambda entry: entry.outputs["locked"], 200)
    assert locked is not None, "never locked"
    await harness.run(3 * LOCK_WINDOW)
    harness.fb2_stopped = True
    start = harness.records[-1].cycle
    record = await harness.run_until(lambda entry: not entry.outputs["locked"], 3 * LOCK_WINDOW)
    assert record is not None, "stopped fb2 never dropped lock"
    assert record.cycle - start <= LOCK_WINDOW + GRACE + 4, record.cycle - start
    finish(harness)


# Registers

@cocotb.test()
async def registers_read_back(dut):
    harness = await started(dut, constant(3.0e9), lambda cycle, controls: 0)
    assert await read(harness, NSEL) == 24
    assert await read(harness, MSEL) == 2
    assert await read(harness, CONTROL) == 0
    for value in (18, 36, 12, 0, 0x98):
        harness.write(NSEL, value)
        await harness.run(3)
        assert await read(harness, NSEL) == 24, f"N = {value} accepted"
    for n in (16, 20, 28, 32, 24):
        harness.write(NSEL, n)
        await harness.run(3)
        assert await read(harness, NSEL) == n

    # override the band
    harness.write(BAND, 7)
    harness.write(CONTROL, 0x03)
    await harness.run(6)
    assert await read(harness, CONTROL) == 0x02
    record = await closed(harness)
    assert record.outputs["band"] == 7
    assert await read(harness, BAND) == 7
    count = (await read(harness, COUNT_HIGH)) << 8 | await read(harness, COUNT_LOW)
    assert count == 0
    assert await read(harness, 7) == 0
    finish(harness)


@cocotb.test()
async def msel_follows_n(dut):
    harness = await started(dut, constant(3.0e9), lambda cycle, controls: 0)
    await harness.run(100)
    for n in (16, 20, 24, 28, 32):
        harness.write(NSEL, n)
        record = await harness.run(8)
        assert record.outputs["msel"] == n // 4 - 4, (n, record.outputs["msel"])
        assert await read(harness, MSEL) == n // 4 - 4
    finish(harness)


# Standby

@cocotb.test()
async def wake_order(dut):
    harness = await started(dut, constant(3.0e9))
    await closed(harness)
    locked = await harness.run_until(lambda entry: entry.outputs["locked"], 200)
    assert locked is not None, "never locked"
    before = locked.outputs

    names = ("ring_en", "div_rst_n", "pfd_rst", "pump_en", "int_iso", "vint_force", "prop_reset", "band", "msel",
             "locked")
    changes = {name: [] for name in names}
    watchers = [cocotb.start_soon(watch(getattr(dut, name), changes[name])) for name in names]
    harness.set_standby(1)
    await harness.run(40)
    parked = harness.records[-1].outputs
    assert parked["ring_en"] == 0 and parked["div_rst_n"] == 0 and parked["pfd_rst"] == 1
    assert parked["pump_en"] == 0 and parked["int_iso"] == 1 and parked["vint_force"] == 0
    assert parked["band"] == before["band"] and parked["msel"] == before["msel"] and parked["locked"] == 1
    harness.set_standby(0)
    await harness.run(400)
    for watcher in watchers:
        watcher.cancel()

    # pumps off half a cycle before the ring stops
    (stop_pump, _), = [change for change in changes["pump_en"] if change[1] == 0][:1]
    (stop_ring, _), = [change for change in changes["ring_en"] if change[1] == 0][:1]
    assert stop_ring - stop_pump == PERIOD_PS // 2, (stop_pump, stop_ring)

    # ring first, dividers 4 cycles later on a rising edge, the rest on the next falling edge
    ring = [time for time, level in changes["ring_en"] if level == 1][0]
    divider = [time for time, level in changes["div_rst_n"] if level == 1][0]
    assert divider - ring == 4 * PERIOD_PS, (ring, divider)
    for name, level in (("pfd_rst", 0), ("pump_en", 1), ("int_iso", 0)):
        times = [time for time, value in changes[name] if value == level]
        assert times and times[0] - divider == PERIOD_PS // 2, (name, times, divider)
    assert not changes["vint_force"] and not changes["prop_reset"], "C_I forced or v_p reset across standby"
    assert not changes["band"] and not changes["msel"] and not changes["locked"], changes
    assert harness.records[-1].outputs["locked"] == 1
    finish(harness)


@cocotb.test()
async def write_of_n_waits_for_wake(dut):
    harness = await started(dut, constant(3.0e9))
    await closed(harness)
    assert await harness.run_until(lambda entry: entry.outputs["locked"], 200) is not None
    harness.loop.band_frequency = constant(3.5e9)
    harness.set_standby(1)
    await harness.run(10)
    harness.write(NSEL, 28)
    await harness.run(100)
    assert harness.records[-1].outputs["msel"] == 2, "msel changed in standby"
    assert (await read(harness, STATUS)) & 0x20, "n_pending not set"
    harness.set_standby(0)
    record = await harness.run_until(lambda entry: entry.outputs["msel"] == 3, 10)
    assert record is not None, "msel not changed at wake"
    assert not any(entry.outputs["pump_en"] for entry in harness.records[-10:]), "loop closed before recalibration"
    record = await harness.run_until(lambda entry: entry.outputs["locked"], 2 * SEARCH_LIMIT)
    assert record is not None, "no lock after the wake"
    finish(harness)


@cocotb.test()
async def standby_in_search_restarts_it(dut):
    harness = await started(dut, grid(1.2e9, 0.17e9), lambda cycle, controls: int(controls.pump_en))
    await harness.run(600)
    harness.set_standby(1)
    await harness.run(50)
    harness.set_standby(0)
    record = await harness.run_until(lambda entry: entry.outputs["band"] == 16, 40)
    assert record is not None, "search did not restart at band 16"
    record = await closed(harness)
    assert record.outputs["band"] == 11
    finish(harness)
