"""Cold start of the controller RTL against the model"""

import json
import os
import resource
import sys
from dataclasses import asdict, dataclass
from pathlib import Path
from xml.etree import ElementTree

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
MODULES = ("fb2_counter", "band_search", "band_centre", "lock_detect", "startup_seq", "standby_ctrl", "reg_block",
           "errclk_ctrl")

F_REF = 125e6
N_VALUES = (16, 20, 24, 28, 32)
CONTROL_PORTS = ("band", "msel", "ring_en", "pump_en", "int_iso", "vint_force", "prop_reset", "div_rst_n", "pfd_rst")
OUTPUT_PORTS = ("bus_rdata", "locked", "cal_fail") + CONTROL_PORTS
FALLING_PORTS = ("pfd_rst", "pump_en", "int_iso")

# registers
CONTROL, NSEL, BAND, STATUS, COUNT_LOW, COUNT_HIGH, MSEL = range(7)

# controller constants that the checks use
SEARCH_WINDOW = 256
LOCK_WINDOW = 64
GOOD_RUN = 64
BAD_RUN = 8
GRACE = 48
ACQUIRE_WINDOWS = 16
RING_CYCLES = 4

# pfd presents phase_good about 1 ns after the reference edge
PHASE_GOOD_DELAY = 1e-9

COLD_START_LIMIT_S = 40e-6


class HarnessError(RuntimeError):
    pass


def msel_code(n):
    return n // 4 - 4


@dataclass
class Record:
    cycle: int
    time_s: float
    outputs: dict
    sampled_good: int
    phase_good: int
    phase_error_s: float | None
    fb2_rises: int
    vi: float
    f_vco: float


class Harness:
    """Runs the RTL one reference cycle at a time with the model's fb2 and phase_good."""

    def __init__(self, dut, loop, make_controls, f_ref=F_REF):
        self.dut = dut
        self.loop = loop
        self.make_controls = make_controls
        # an even period in ps, so that both clock phases are whole picoseconds
        self.period_ps = 2 * int(round(0.5e12 / f_ref))
        self.f_ref = 1e12 / self.period_ps
        self.records = []
        self.fb2_level = 0
        self.fb2_stopped = False
        self.pending = []
        self.last_good = 0
        self.clock = None
        self.violations = {}
        self.slip_start = None
        self.slip_rises = 0
        self.slip_seen = None
        self.handles = {name: getattr(dut, name) for name in OUTPUT_PORTS}
        stage = dut.standby_control
        self.falling_handles = {name: getattr(stage, f"{name}_rise") for name in FALLING_PORTS}
        self.predicted = None

    # Start and reset

    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fb2.value = 0
        dut.phase_good.value = 0
        dut.standby.value = 0
        dut.bus_addr.value = 0
        dut.bus_wdata.value = 0
        dut.bus_write.value = 0
        self.clock = Clock(dut.clk_ref, self.period_ps, unit="ps")
        self.clock.start(start_high=False)
        for _ in range(reset_cycles):
            await RisingEdge(dut.clk_ref)
        await Timer(self.period_ps // 2, unit="ps")
        dut.rst_n.value = 1
        self.release_time_s = get_sim_time("ps") * 1e-12

        # the controller leaves reset on its third rising edge, so the bus is ready after that
        await self.run(3)

    def stop(self):
        if self.clock is not None:
            self.clock.stop()
            self.clock = None

    # Inputs applied at the falling edge of a coming cycle

    def write(self, address, data):
        self.pending.append({"bus_addr": address, "bus_wdata": data, "bus_write": 1})
        self.pending.append({"bus_write": 0})

    def set_standby(self, level):
        self.pending.append({"standby": level})

    # One reference cycle

    async def step(self):
        dut = self.dut
        await RisingEdge(dut.clk_ref)
        now_s = get_sim_time("ps") * 1e-12
        await ReadOnly()
        outputs = {}
        for name, handle in self.handles.items():
            value = handle.value
            if not value.is_resolvable:
                raise HarnessError(f"{name} is {value} at {now_s * 1e6:.3f} us")
            outputs[name] = int(value)

        # The model takes pfd_rst, pump_en and int_iso at the falling edge, so take the values that the
        # falling-edge flops will load from the rising-edge stage, and check them a cycle later.
        falling = {name: int(handle.value) for name, handle in self.falling_handles.items()}
        if self.predicted is not None and any(outputs[name] != value for name, value in self.predicted.items()):
            self._violate("falling_edge_controls", len(self.records), now_s, f"expected {self.predicted}")
        self.predicted = falling
        controls = self.make_controls(**{name: falling.get(name, outputs[name]) for name in CONTROL_PORTS})
        cycle = self.loop.step(controls)
        if cycle.phase_good is None:
            raise HarnessError("the model's Blocks carry no phase-good window, so lock detection cannot run")

        # collect this cycle's input changes
        events = []
        rises = 0
        if not self.fb2_stopped:
            level = self.fb2_level
            for time, new in cycle.fb2_levels:
                new = int(new)
                if new != level:
                    rises += new
                    level = new
                    events.append((self._clamp(time), "fb2", new))
        events.append((self._clamp(PHASE_GOOD_DELAY), "phase_good", int(cycle.phase_good)))
        if self.pending:
            for name, value in self.pending.pop(0).items():
                events.append((self.period_ps // 2, name, value))

        record = Record(len(self.records), now_s, outputs, self.last_good, int(cycle.phase_good),
                        cycle.phase_error_s, rises, float(cycle.vi), float(cycle.f_vco))
        self.records.append(record)
        self._monitor(record)
        self.last_good = int(cycle.phase_good)

        # drive them in time order
        elapsed = 0
        for at, name, value in sorted(events, key=lambda event: event[0]):
            if at > elapsed:
                await Timer(at - elapsed, unit="ps")
                elapsed = at
            getattr(dut, name).value = value
            if name == "fb2":
                self.fb2_level = value
        return record

    def _clamp(self, time):
        return min(max(int(round(time * 1e12)), 1), self.period_ps - 1)

    async def run(self, cycles):
        for _ in range(cycles):
            record = await self.step()
        return record

    async def run_until(self, predicate, cycles):
        """Step until predicate(record) holds; return that record, or None after the given cycles."""
        for _ in range(cycles):
            record = await self.step()
            if predicate(record):
                return record
        return None

    def cycles(self, seconds):
        return int(round(seconds * self.f_ref))

    # Invariants checked every cycle

    def _violate(self, name, cycle, time_s, detail):
        entry = self.violations.setdefault(name, [0, ""])
        if entry[0] == 0:
            entry[1] = f"cycle {cycle} ({time_s * 1e6:.3f} us): {detail}"
        entry[0] += 1

    def _monitor(self, record):
        records = self.records
        locked = record.outputs["locked"]
        before = records[-2].outputs["locked"] if len(records) > 1 else 0
        if locked and record.outputs["cal_fail"]:
            self._violate("locked_and_cal_fail", record.cycle, record.time_s, "locked and cal_fail both high")

        # lock only after 64 phase-good cycles in a row
        if locked and not before:
            run = [entry.sampled_good for entry in records[-GOOD_RUN:]]
            if len(run) < GOOD_RUN or not all(run):
                self._violate("lock_after_64_good", record.cycle, record.time_s,
                              f"locked rose after {self._good_run(records)} good cycles")

        # drop lock on the 8th failed cycle in a row, outside standby and wake
        if before and len(records) > BAD_RUN:
            window = records[-BAD_RUN:]
            quiet = all(entry.outputs["ring_en"] and not entry.outputs["pfd_rst"] for entry in records[-BAD_RUN - 2:])
            if quiet and not any(entry.sampled_good for entry in window) and locked:
                self._violate("loss_after_8_bad", record.cycle, record.time_s,
                              "still locked after 8 failed phase cycles")

        # a slip of 3 fb2 counts must drop lock within a window and the handshake
        if locked and record.outputs["ring_en"] and not record.outputs["pfd_rst"]:
            if self.slip_start is None:
                self.slip_start, self.slip_rises, self.slip_seen = record.cycle, 0, None
            else:
                self.slip_rises += record.fb2_rises
                slip = self.slip_rises - (record.cycle - self.slip_start) / 2
                if abs(slip) >= 3 and self.slip_seen is None:
                    self.slip_seen = record.cycle
                if self.slip_seen is not None and record.cycle - self.slip_seen > LOCK_WINDOW + GRACE + 8:
                    self._violate("slip_drops_lock", record.cycle, record.time_s,
                                  f"still locked {record.cycle - self.slip_seen} cycles after the fb2 count slipped 3")
                    self.slip_seen = record.cycle
        else:
            self.slip_start = None

    @staticmethod
    def _good_run(records):
        count = 0
        for entry in reversed(records):
            if not entry.sampled_good:
                break
            count += 1
        return count

    def invariant_checks(self):
        names = ("falling_edge_controls", "locked_and_cal_fail", "lock_after_64_good", "loss_after_8_bad",
                 "slip_drops_lock")
        checks = []
        for name in names:
            count, detail = self.violations.get(name, [0, ""])
            checks.append(Check(name, count == 0, detail if count else "held every cycle",
                                f"{count} violations" if count else ""))
        return checks


@dataclass
class Check:
    name: str
    passed: bool
    detail: str
    note: str = ""


# Cold start

@dataclass
class ColdStart:
    n: int
    locked: bool
    time_us: float | None
    band: int
    cal_fail: bool
    outside: int = 0
    vi_low: float | None = None


async def cold_start_one(dut, blocks, n, model, f_ref=F_REF, limit_s=COLD_START_LIMIT_S):
    """Reset the RTL, write N and step until lock or cal_fail; return the ColdStart.

    outside counts the ring lookups that fell outside the ring table, which held their nearest
    measured value."""
    loop = model.Loop(blocks, f_ref=f_ref)
    before = blocks.ring.outside_count()
    harness = Harness(dut, loop, model.Controls, f_ref)
    await harness.start()
    harness.write(NSEL, n)
    record = await harness.run_until(lambda entry: entry.outputs["locked"] or entry.outputs["cal_fail"],
                                     harness.cycles(limit_s))
    harness.stop()
    if record is None:
        record = harness.records[-1]
    locked = bool(record.outputs["locked"])
    time_us = (record.time_s - harness.release_time_s) * 1e6 if locked else None
    time_us = None if time_us is None else round(time_us, 4)
    outside = blocks.ring.outside_count() - before
    vi_low = min(entry.vi for entry in harness.records)
    return ColdStart(n, locked, time_us, record.outputs["band"], bool(record.outputs["cal_fail"]), outside,
                     vi_low), harness


@cocotb.test()
async def cold_start_every_n(dut):
    from errclk import model

    blocks = model.Blocks.from_json(os.environ["ERRCLK_BLOCKS"])
    results = []
    for n in N_VALUES:
        result, _ = await cold_start_one(dut, blocks, n, model)
        dut._log.info(f"N = {n}: locked {result.locked}, {result.time_us} us, band {result.band}, "
                      f"cal_fail {result.cal_fail}, {result.outside} ring lookups outside the table")
        results.append(asdict(result))
        Path(os.environ["ERRCLK_RESULTS"]).write_text(json.dumps(results, indent=1))


# Icarus through the cocotb runner

def simulate(test_module, folder, extra_env, toplevel="errclk_ctrl", sources=None, testcase=None):
    """Build the RTL and run one cocotb test module in folder; return the results xml path."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources or [RTL / f"{name}.sv" for name in MODULES], hdl_toplevel=toplevel,
                 build_dir=folder / "sim_build", timescale=("1ns", "1ps"), build_args=["-Wall", "-Wno-timescale"],
                 always=True, log_file=folder / "build.log")

    # the runner hands this process's sys.path to the simulator's Python
    added = [str(path) for path in (ROOT / "python", ROOT / "tests" / "logic") if str(path) not in sys.path]
    sys.path[:0] = added
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    try:
        runner.test(test_module=test_module, hdl_toplevel=toplevel, build_dir=folder / "sim_build", test_dir=folder,
                    extra_env=dict(extra_env), testcase=testcase, seed=1, log_file=folder / "sim.log",
                    results_xml=str(results))
    except SystemExit as error:
        # Under pytest the runner exits when a test fails; the results file tells the rest.
        if not results.is_file():
            raise HarnessError(f"the simulation stopped with {error.code} and left no results; see "
                               f"{folder / 'sim.log'}") from None
    finally:
        for path in added:
            sys.path.remove(path)
    return results


def outcomes(results_xml):
    """Names of the cocotb tests in a results file, and the names of those that failed."""
    path = Path(results_xml)
    if not path.is_file():
        raise HarnessError(f"no cocotb results file {path}")
    try:
        cases = ElementTree.parse(path).getroot().iter("testcase")
        names, failed = [], []
        for case in cases:
            names.append(case.attrib["name"])
            if case.find("failure") is not None or case.find("error") is not None:
                failed.append(case.attrib["name"])
    except (ElementTree.ParseError, KeyError) as error:
        raise HarnessError(f"garbled cocotb results file {path}: {error}") from None
    return names, failed


def read_results(path, expected):
    """Read a results list from path and fail unless it has exactly the expected count."""
    path = Path(path)
    if not path.is_file():
        raise HarnessError(f"no results in {path}")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise HarnessError(f"garbled results in {path}: {error}") from error
    if not isinstance(results, list) or len(results) != expected:
        raise HarnessError(f"{path} holds {len(results) if isinstance(results, list) else 'no list of'} results, "
                           f"not {expected}")
    return results


def cold_start(blocks_json, folder):
    """Cold start at every N on the RTL; return {N: ColdStart} and the CPU seconds of the simulation."""
    folder = Path(folder).resolve()
    blocks_json = Path(blocks_json).resolve()
    if not blocks_json.is_file():
        raise HarnessError(f"no Blocks file {blocks_json}")
    results_path = folder / "coldstart.json"
    if results_path.exists():
        results_path.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulate("errclk.coldstart", folder, {"ERRCLK_BLOCKS": str(blocks_json), "ERRCLK_RESULTS": str(results_path)},
             testcase="cold_start_every_n")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    results = read_results(results_path, len(N_VALUES))
    found = {}
    for entry in results:
        try:
            result = ColdStart(**entry)
        except TypeError as error:
            raise HarnessError(f"garbled cold start result in {results_path}: {error}") from None
        if result.n not in N_VALUES or result.n in found:
            raise HarnessError(f"unexpected N {result.n} in {results_path}")
        found[result.n] = result
        if result.outside:
            print(f"coldstart: N = {result.n} read the ring table outside its runs {result.outside} times, "
                  "holding the nearest measured value", file=sys.stderr, flush=True)
    return found, cpu


def figures(results):
    """coldstart_locked and coldstart_us (the slowest, None if any N failed to lock) from cold_start()."""
    if sorted(results) != list(N_VALUES):
        raise HarnessError(f"cold start results cover N = {sorted(results)}, not {list(N_VALUES)}")
    locked = all(result.locked for result in results.values())
    slowest = max(result.time_us for result in results.values()) if locked else None
    return int(locked), slowest
