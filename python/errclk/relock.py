"""Relock of the controller RTL against the model"""

import csv
import json
import math
import os
import resource
from dataclasses import asdict, dataclass, field
from pathlib import Path

import cocotb

from errclk import model
from errclk.coldstart import COLD_START_LIMIT_S, F_REF, LOCK_WINDOW, NSEL, Harness, HarnessError, read_results, simulate

STANDBY_S = 20e-6
HOLD_WINDOWS = 2
SETTLED_S = 50e-12

# A run after the wake that holds a recalibration and its lock, about 12 us at the slow corner
RUN_S = 25e-6

# The dividers leave reset four cycles after ring_en, which follows standby through two flops
RELEASE_CYCLES = 12


class RelockError(HarnessError):
    pass


@dataclass
class Relock:
    """One relock: cold start, two lock windows, standby, wake with the first error given, run on.

    time_s runs from the wake request, the fall of standby, to the start of the cycle of the first
    compared pair after which every error stays within 50 ps to the end of the run, and is None
    when the last pair lies outside. good_low_run is the longest run of low phase_good samples
    from the release of the dividers until lock drops or the loop opens. outside counts the ring
    lookups after the wake that fell outside the ring table. error is empty unless the case
    stopped before its judgement. trace names a CSV file of the compared pairs after the wake."""
    n: int
    first_error_s: float
    self_tracking: bool
    run_s: float
    band: int | None = None
    lock_s: float | None = None
    time_s: float | None = None
    lost: bool = False
    forced: bool = False
    good_low_run: int = 0
    end_error_s: float | None = None
    compares: int = 0
    outside: int = 0
    violations: dict = field(default_factory=dict)
    error: str = ""
    trace: str = ""

    @property
    def settled(self):
        return self.time_s is not None

    @property
    def usable(self):
        """Whether the case ran to its judgement with every invariant held and the ring inside its table."""
        return not self.error and not self.violations and not self.outside


# Judgement

def longest_low_run(records):
    """Longest run of low phase_good samples in the records given."""
    longest = run = 0
    for record in records:
        run = 0 if record.sampled_good else run + 1
        longest = max(longest, run)
    return longest


def watched(records):
    """The records from the first one on until lock drops (that one included) or the loop opens."""
    span = []
    for record in records:
        if record.outputs["pfd_rst"]:
            break
        span.append(record)
        if not record.outputs["locked"]:
            break
    return span


def judge(result, records, wake, release, wake_time_s, tolerance=SETTLED_S):
    """Fill result from the records of a case, and return the times and errors of the pairs
    compared after the wake. wake is the index of the record in whose cycle standby fell, release
    that of the cycle in which div_rst_n rose, and times run from wake_time_s."""
    after = records[wake:]
    compared = [record for record in after if record.phase_error_s is not None]
    if not compared:
        raise RelockError("no pair was compared after the wake")
    times = [record.time_s - wake_time_s for record in compared]
    errors = [record.phase_error_s for record in compared]
    result.time_s = model.settle_time(times, errors, tolerance)
    result.compares = len(compared)
    result.end_error_s = errors[-1]
    result.lost = any(not record.outputs["locked"] for record in after)
    result.forced = any(record.outputs["vint_force"] for record in after)
    result.good_low_run = longest_low_run(watched(records[release + 1:]))
    return times, errors


# One case on the RTL

async def relock_one(dut, blocks, n, first_error_s, self_tracking=True, standby_s=STANDBY_S, run_s=RUN_S,
                     f_ref=F_REF):
    """Run one relock on the RTL and return its Relock.

    The self-tracking pump runs throughout, or, without self-tracking, pump_st is held at the current
    that it gives at the lock point of the band that calibration leaves, from the cold start's lock on."""
    result = Relock(n, float(first_error_s), bool(self_tracking), float(run_s))
    harness = Harness(dut, model.Loop(blocks, f_ref=f_ref), model.Controls, f_ref)
    try:
        await _relock(harness, blocks, result, standby_s, run_s)
    except (HarnessError, model.ModelError) as error:
        result.error = f"{type(error).__name__}: {error}"
    finally:
        harness.stop()
    result.violations = {name: detail for name, (count, detail) in harness.violations.items() if count}
    return result


async def _relock(harness, blocks, result, standby_s, run_s):
    n = result.n
    await harness.start()
    harness.write(NSEL, n)

    # Cold start to lock
    record = await harness.run_until(lambda entry: entry.outputs["locked"] or entry.outputs["cal_fail"],
                                     harness.cycles(COLD_START_LIMIT_S))
    if record is None or not record.outputs["locked"]:
        raise RelockError(f"N = {n} did not lock from the cold start")
    result.band = record.outputs["band"]
    result.lock_s = record.time_s - harness.release_time_s

    # Hold pump_st at its lock-point current for the constant-pump case
    if not result.self_tracking:
        point = model.lock_point(blocks, n, result.band, True, harness.f_ref)
        constant = model.Loop(blocks, harness.f_ref, self_tracking=False, constant_at=point.vi)
        constant.state = harness.loop.state
        harness.loop = constant

    # Hold two lock windows, then park
    record = await harness.run_until(lambda entry: not entry.outputs["locked"], HOLD_WINDOWS * LOCK_WINDOW)
    if record is not None:
        raise RelockError(f"N = {n} dropped lock at {record.time_s * 1e6:.2f} us, before the standby")
    harness.set_standby(1)
    await harness.run(harness.cycles(standby_s))

    # Wake: standby falls in the middle of the next cycle
    if harness.pending:
        raise RelockError("bus writes are still queued at the wake")
    harness.set_standby(0)
    wake = len(harness.records)
    outside = blocks.ring.outside_count()

    # Place the first compared pair once the dividers leave reset
    release = None
    for _ in range(RELEASE_CYCLES):
        record = await harness.step()
        if record.outputs["div_rst_n"] and not harness.records[-2].outputs["div_rst_n"]:
            release = record.cycle
            break
    if release is None:
        raise RelockError(f"the dividers did not leave reset within {RELEASE_CYCLES} cycles of the wake")
    harness.loop.place_next_fb(result.first_error_s)
    wake_time_s = harness.records[wake].time_s + harness.period_ps / 2e12

    # Run on to the bound and judge
    await harness.run(wake + harness.cycles(run_s) - len(harness.records))
    result.outside = blocks.ring.outside_count() - outside
    times, errors = judge(result, harness.records, wake, release, wake_time_s)

    # Keep the compared pairs after the wake
    if traces := os.environ.get("ERRCLK_TRACES"):
        pump = "tracking" if result.self_tracking else "constant"
        path = Path(traces) / f"relock_n{n}_{pump}_{result.first_error_s * 1e12:.0f}ps.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["time_s", "phase_error_s"])
            writer.writerows(zip(times, errors))
        result.trace = str(path)


@cocotb.test()
async def relock_cases(dut):
    """Every case of ERRCLK_RELOCK, a list of {n, first_error_s, self_tracking}, in the order given."""
    blocks = model.Blocks.from_json(os.environ["ERRCLK_BLOCKS"])
    cases = json.loads(os.environ["ERRCLK_RELOCK"])
    standby_s = float(os.environ.get("ERRCLK_STANDBY_S", STANDBY_S))
    run_s = float(os.environ.get("ERRCLK_RUN_S", RUN_S))
    results = []
    for case in cases:
        result = await relock_one(dut, blocks, case["n"], case["first_error_s"], case["self_tracking"], standby_s,
                                  run_s)
        time = "never" if result.time_s is None else f"{result.time_s * 1e6:.3f} us"
        dut._log.info(f"N = {result.n}, first error {result.first_error_s * 1e9:.3f} ns, "
                      f"{'self-tracking' if result.self_tracking else 'constant'} pump: relock {time}, "
                      f"lost {result.lost}, forced {result.forced}, low run {result.good_low_run}"
                      f"{', ' + result.error if result.error else ''}")
        results.append(asdict(result))
        Path(os.environ["ERRCLK_RESULTS"]).write_text(json.dumps(results, indent=1))


# The relock cases in one simulation

def cases(first_errors, constant=True):
    """The case list for first_errors, {N: [first error in s, ...]}: each error with the self-tracking
    pump, then, with constant, with the constant pump."""
    if not isinstance(first_errors, dict) or not first_errors:
        raise RelockError("the relock needs first errors by N")
    listed = []
    for n, errors in sorted(first_errors.items()):
        if n not in model.DIVIDES:
            raise RelockError(f"no relock at N = {n!r}")
        if isinstance(errors, (str, bytes)) or not hasattr(errors, "__iter__"):
            raise RelockError(f"the first errors at N = {n} are not a list")
        errors = list(errors)
        if not errors:
            raise RelockError(f"no first error at N = {n}")
        for error in errors:
            if isinstance(error, bool) or not isinstance(error, (int, float)) or not math.isfinite(error):
                raise RelockError(f"a first error at N = {n} is {error!r}, not a finite number")
        for tracking in (True, False) if constant else (True,):
            listed += [{"n": n, "first_error_s": float(error), "self_tracking": tracking} for error in errors]
    return listed


def relock(blocks_json, folder, first_errors, constant=True, standby_s=STANDBY_S, run_s=RUN_S):
    """Run the relock cases of first_errors on the RTL in one simulation.

    Returns the list of Relock in the order of cases(), and the CPU seconds of the simulation."""
    folder = Path(folder).resolve()
    blocks_json = Path(blocks_json).resolve()
    if not blocks_json.is_file():
        raise RelockError(f"no Blocks file {blocks_json}")
    listed = cases(first_errors, constant)
    results_path = folder / "relock.json"
    if results_path.exists():
        results_path.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulate("errclk.relock", folder, {"ERRCLK_BLOCKS": str(blocks_json), "ERRCLK_RESULTS": str(results_path),
                                       "ERRCLK_RELOCK": json.dumps(listed), "ERRCLK_STANDBY_S": repr(standby_s),
                                       "ERRCLK_RUN_S": repr(run_s), "ERRCLK_TRACES": str(folder / "traces")},
             testcase="relock_cases")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return parse(read_results(results_path, len(listed)), listed), cpu


def parse(entries, listed):
    """Relock results from their JSON entries, each matched to the case asked in the same place."""
    results = []
    for entry, case in zip(entries, listed):
        try:
            result = Relock(**entry)
        except TypeError as error:
            raise RelockError(f"garbled relock result: {error}") from None
        if (result.n, result.first_error_s, result.self_tracking) != (case["n"], case["first_error_s"],
                                                                       case["self_tracking"]):
            raise RelockError(f"relock result {entry!r} does not answer the case {case!r}")
        results.append(result)
    return results


# Rows

@dataclass
class Row:
    n: int
    tracking: Relock
    constant: Relock | None

    @property
    def speedup_pct(self):
        """Relock time saved by the self-tracking pump against the constant one, or None."""
        if self.constant is None or not self.tracking.settled or not self.constant.settled:
            return None
        if self.constant.time_s <= 0:
            return None
        return (1 - self.tracking.time_s / self.constant.time_s) * 100


def slower(first, second):
    """The slower of two relocks, one that never settles slowest; on a tie the larger first error."""
    def key(result):
        return (math.inf if result.time_s is None else result.time_s, abs(result.first_error_s))
    return first if key(first) >= key(second) else second


def rows(results):
    """{N: Row} from the relock results: at each N the slowest self-tracking relock, with the
    constant-pump relock from the same first error when it ran."""
    found = {}
    for result in results:
        if result.self_tracking:
            found[result.n] = result if result.n not in found else slower(found[result.n], result)
    if not found:
        raise RelockError("no self-tracking relock among the results")
    table = {}
    for n, tracking in sorted(found.items()):
        constant = [result for result in results if not result.self_tracking and result.n == n
                    and result.first_error_s == tracking.first_error_s]
        table[n] = Row(n, tracking, constant[0] if constant else None)
    return table
