#!/usr/bin/env python3
"""errclk model and loop bench"""

import argparse
import csv
import importlib.util
import math
import os
import resource
import sys
from pathlib import Path

# Hold numpy to one thread, since the machine's cores go to the simulator runs
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import characterise, coldstart, kit, model  # noqa: E402
from errclk.measure import MeasureError  # noqa: E402

CELLS = ["bias_gen", "pump_st", "pump_prop", "loop_filter", "ring_osc", "ring_bias", "cml_div2", "cml_to_cmos",
         "tspc_divm", "tspc_div2", "pfd", "level_up", "cml_outbuf"]
DIVIDES = (16, 20, 24, 28, 32)
RELOCK_DIVIDES = (16, 32)


def log(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime


def have(module):
    return importlib.util.find_spec(f"errclk.{module}") is not None


def setup(arguments):
    """Run folder, header, cell netlist and corner, from sign-off or from the project's own files."""
    if signoff := kit.from_signoff():
        return signoff
    corner = arguments.corner
    folder = Path(arguments.out or ROOT / "build" / "work" / "model" / arguments.mode / corner)
    cells = kit.cell_netlists(CELLS)
    return folder, kit.header(corner), cells, corner


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


# Band choice

def calibrated_bands(blocks, folder):
    """{N: band} that the controller's cold start leaves, and the cold-start results."""
    if not have("coldstart"):
        raise model.ModelError("python/errclk/coldstart.py is missing, so no band can be calibrated")
    from errclk import coldstart
    blocks.to_json(folder / "blocks.json")
    results, spent = coldstart.cold_start(folder.resolve() / "blocks.json", folder.resolve() / "coldstart")
    log(f"RTL cold start at every N took {spent:.1f} CPU s")
    return {n: result.band for n, result in results.items()}, results


# Rows

def loop_rows(blocks, bands):
    points = {n: model.lock_point(blocks, n, bands[n]) for n in DIVIDES}
    crossover = {n: point.crossover_hz() for n, point in points.items()}
    bandwidth = {n: point.bandwidth_hz() for n, point in points.items()}
    for n, point in points.items():
        show(f"band_n{n}", point.band)
        show(f"vi_n{n}_v", point.vi)
        show(f"i_i_n{n}_ua", point.i_i * 1e6)
        show(f"i_p_n{n}_ua", point.i_p * 1e6)
        show(f"zero_n{n}_mhz", point.zero_hz() / 1e6)
        show(f"fc_n{n}_mhz", crossover[n] / 1e6)
        show(f"bw_n{n}_mhz", bandwidth[n] / 1e6)
        show(f"pm_n{n}_deg", point.phase_margin_deg())
    three = points[24]
    show("k_i_3ghz_mhz_per_v", three.k_i / 1e6)
    show("k_p_3ghz_mhz_per_v", three.k_p / 1e6)
    show("static_error_n24_ps", three.static_error_s * 1e12)
    show("bw_min_mhz", min(bandwidth.values()) / 1e6)
    show("bw_max_mhz", max(bandwidth.values()) / 1e6)
    show("fc_min_mhz", min(crossover.values()) / 1e6)
    show("fc_max_mhz", max(crossover.values()) / 1e6)
    return points


def window_margin(lag_bound, lead_bound, lag_window, lead_window):
    """Smallest distance, in s, by which the first-error bounds lie inside the phase-good window,
    which spans lead_window early to lag_window late. Negative when a bound falls outside."""
    values = (lag_bound, lead_bound, lag_window, lead_window)
    if any(value is None or not math.isfinite(value) for value in values):
        raise characterise.CharacteriseError(f"the window margin needs finite bounds and window edges, not {values}")
    if not (lag_window > 0 and lead_window > 0) or lead_bound > lag_bound:
        raise characterise.CharacteriseError(f"no window margin for bounds {lead_bound!r} to {lag_bound!r} in a "
                                             f"window of -{lead_window!r} to {lag_window!r}")
    return min(lag_window - lag_bound, lead_window + lead_bound)


def wake_rows(sweeps, blocks=None):
    """Print the wake sweep's first errors, their margin inside the PFD's phase-good window where
    the blocks carry it, and the low phase_good runs; return the first errors of the relock rows,
    both bounds at N = 16 and 32."""
    missing = [n for n in RELOCK_DIVIDES if n not in sweeps]
    if missing:
        raise characterise.CharacteriseError(f"the wake sweep has no first errors at N = {missing}")
    for n, sweep in sorted(sweeps.items()):
        show(f"wake_first_error_worst_n{n}_ps", sweep.worst_s * 1e12)
        show(f"wake_first_error_lag_bound_n{n}_ps", sweep.lag_bound_s * 1e12)
        show(f"wake_first_error_lead_bound_n{n}_ps", sweep.lead_bound_s * 1e12)
        show(f"wake_good_low_run_n{n}", sweep.good_low_run)

        # The bounds hold every phase of the release only where the first error follows the wait
        if hasattr(sweep, "bounds_valid"):
            show(f"wake_bounds_valid_n{n}", int(sweep.bounds_valid))
            if not sweep.bounds_valid:
                log(f"the wake sweep's first errors at N = {n} do not follow the wait, so its bounds may not hold "
                    "every phase of the release")
    bound = max(max(abs(sweep.lag_bound_s), abs(sweep.lead_bound_s)) for sweep in sweeps.values())
    show("wake_first_error_bound_ps", bound * 1e12)

    # Place the bounds in the phase-good window, which a first edge must land in to keep phase_good set
    if blocks is not None and blocks.phase_good_lag_s is not None:
        margins = {n: window_margin(sweep.lag_bound_s, sweep.lead_bound_s, blocks.phase_good_lag_s,
                                    blocks.phase_good_lead_s) for n, sweep in sweeps.items()}
        for n, margin in sorted(margins.items()):
            show(f"wake_window_margin_n{n}_ps", margin * 1e12)
        show("wake_window_margin_ps", min(margins.values()) * 1e12)
    show("wake_good_low_run", max(sweep.good_low_run for sweep in sweeps.values()))
    return {n: sorted({sweeps[n].lag_bound_s, sweeps[n].lead_bound_s}, key=abs, reverse=True)
            for n in RELOCK_DIVIDES}


def given_errors(text):
    """{N: [first error in s, ...]} from N:ERROR pairs in ns, such as 16:0.36,32:-1.2,32:3.3."""
    found = {}
    for item in text.split(","):
        try:
            n, error = item.split(":")
            n, error = int(n), float(error) * 1e-9
        except ValueError:
            raise SystemExit(f"loop: --wake takes N:ERROR pairs in ns, not {item!r}") from None
        if n not in DIVIDES or not math.isfinite(error):
            raise SystemExit(f"loop: --wake takes N of 16 to 32 in steps of 4 and a finite error, not {item!r}")
        found.setdefault(n, []).append(error)
    return found


def relock_rows(blocks, folder, first_errors, label=""):
    """Relock on the RTL after 20 us of standby from each first error, self-tracking and with a
    constant pump; the rows take the slower first error at each N."""
    from errclk import relock
    if blocks.wake_restart_s is None:
        log(f"the blocks hold no ring restart, so relock_n16_us{label}, relock_n32_us{label} and "
            f"st_speedup_pct{label} are not printed")
        return
    blocks.to_json(folder / "blocks.json")
    for n, errors in sorted(first_errors.items()):
        log(f"relock at N = {n} from first errors of {', '.join(f'{error * 1e9:.3f}' for error in errors)} ns")
    try:
        results, spent = relock.relock(folder / "blocks.json", folder / f"relock{label}", first_errors)
    except coldstart.HarnessError as error:
        log(f"the RTL relock cases failed, so relock_n16_us{label}, relock_n32_us{label} and st_speedup_pct{label} "
            f"are not printed: {error}")
        return
    log(f"RTL relock cases took {spent:.1f} CPU s")
    show(f"relock_cpu_s{label}", spent)

    # A case that stopped, broke an invariant or left the ring table leaves its rows out, which fails in sign-off
    for result in results:
        pump = "self-tracking" if result.self_tracking else "constant"
        time = "never" if result.time_s is None else f"{result.time_s * 1e6:.3f} us"
        log(f"N = {result.n}, {pump} pump, first error {result.first_error_s * 1e9:.3f} ns: relock {time}, lock "
            f"{'lost' if result.lost else 'held'}, v_i {'forced' if result.forced else 'not forced'}, "
            f"{result.good_low_run} low phase_good samples in a row")
        if result.error:
            log(f"  stopped: {result.error}")
        for name, detail in result.violations.items():
            log(f"  invariant {name} broken at {detail}")
        if result.outside:
            log(f"  {result.outside} ring lookups after the wake fell outside the ring table")
    speedups = []
    for n, row in relock.rows(results).items():
        tracking, constant = row.tracking, row.constant
        if not tracking.usable:
            log(f"the relock at N = {n} is refused, so relock_n{n}_us{label} is not printed")
            continue
        show(f"relock_first_error_n{n}_ps{label}", tracking.first_error_s * 1e12)
        show(f"relock_n{n}_us{label}", (tracking.time_s if tracking.settled else tracking.run_s) * 1e6)
        show(f"relock_settled_n{n}{label}", int(tracking.settled))
        if not tracking.settled:
            log(f"N = {n} does not relock to 50 ps within {tracking.run_s * 1e6:.0f} us of the wake, so "
                f"relock_n{n}_us{label} is the run's length")
        show(f"relock_lost_n{n}{label}", int(tracking.lost))
        show(f"relock_recalibrated_n{n}{label}", int(tracking.forced))
        show(f"relock_good_low_run_n{n}{label}", tracking.good_low_run)
        show(f"relock_end_error_n{n}_ps{label}", tracking.end_error_s * 1e12)
        if constant is None or not constant.usable:
            log(f"the constant-pump relock at N = {n} is refused, so relock_constant_n{n}_us{label} is not printed")
            continue
        show(f"relock_constant_n{n}_us{label}", (constant.time_s if constant.settled else constant.run_s) * 1e6)
        show(f"relock_constant_settled_n{n}{label}", int(constant.settled))
        if row.speedup_pct is not None:
            speedups.append(row.speedup_pct)
    if speedups and len(speedups) == len(first_errors):
        show(f"st_speedup_pct{label}", min(speedups))
    else:
        log(f"a relock did not settle with both pumps at every N, so st_speedup_pct{label} is not printed")


def jitter_row(header, cells, corner, blocks, points, folder):
    """The jitter estimate at 3.0 GHz from python/errclk/noise.py; its other figures take a prefix."""
    if not have("noise"):
        log("python/errclk/noise.py is not there yet, so jitter_rms_ps is not printed")
        return
    from errclk import noise

    # A simulation that fails still ends the bench; an estimate that its own checks refuse leaves
    # only this row out, and the missing row fails in sign-off.
    try:
        estimate = noise.estimate(header, cells, folder / "noise", corner, points[24], blocks.reset_pulse_s)
    except noise.NoiseError as error:
        log(f"the jitter estimate was refused, so jitter_rms_ps is not printed: {error}")
        return
    show("jitter_rms_ps", estimate.jitter_rms_ps)
    show("jitter_without_reference_ps", estimate.jitter_without_reference_ps)
    for name, value in estimate.jitter_ps.items():
        if name != "total":
            show(f"jitter_{name}_ps", value)
    for name, value in estimate.figures.items():
        show(f"noise_{name}", value if isinstance(value, str) else float(value))


def coldstart_rows(results):
    from errclk import coldstart
    locked, slowest = coldstart.figures(results)
    for n, result in sorted(results.items()):
        show(f"coldstart_n{n}_band", result.band)
        show(f"coldstart_n{n}_cal_fail", int(result.cal_fail))
    show("coldstart_locked", locked)
    if slowest is not None:
        show("coldstart_us", float(slowest))


def step_response(blocks, band, first_error, cycles, folder):
    """The model's phase-step response at N = 24 from lock, one error a reference cycle."""
    loop = model.Loop(blocks, strict=True)
    loop.state = model.lock_state(blocks, 24, band)
    controls = loop.state.controls
    loop.place_next_fb(first_error)
    errors = []
    for _ in range(cycles):
        cycle = loop.step(controls)
        if cycle.phase_error_s is None:
            raise model.ModelError("a cycle of the step response compared no pair")
        errors.append(cycle.phase_error_s)
    with open(folder / "step_model.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "phase_error_s"])
        writer.writerows(enumerate(errors))
    return errors


def loop_mode(blocks, header, cells, corner, folder):
    """The settling run and ten cycles on transistors, and the model against the settling run."""
    if not have("settling"):
        log("python/errclk/settling.py is not there yet, so the loop figures and step_error_pct are not printed")
        return
    from errclk import settling
    runs = settling.loop_runs(folder / "settling", header, cells, blocks)
    for name, value in runs.figures().items():
        if isinstance(value, str):
            log(f"{name}: {value}")
        else:
            show(name, float(value))

    # Compare the model with the settling run from the same band and the same first error
    transistor = list(runs.settling.errors_s)
    errors = step_response(blocks, runs.band, transistor[0], len(transistor), folder)
    show("model_initial_error_ps", errors[0] * 1e12)
    show("step_error_pct", model.step_error_pct(errors, transistor, runs.phase_step_s))


# Modes

def main():
    parser = argparse.ArgumentParser(description="errclk model bench (model) and loop bench (loop)")
    parser.add_argument("mode", choices=("model", "loop"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out")
    parser.add_argument("--blocks", help="by hand: read the blocks from this JSON instead of simulating them")
    parser.add_argument("--wake", help="by hand: first errors in ns by N, as N:ERROR pairs such as 16:0.36,32:3.3, "
                                       "for a relock study with the blocks' restart")
    parser.add_argument("--no-jitter", action="store_true", help="by hand: leave out the jitter row and its "
                                                                    "transistor runs")
    arguments = parser.parse_args()
    given = given_errors(arguments.wake) if arguments.wake else None
    if (given or arguments.no_jitter) and kit.from_signoff():
        raise SystemExit("loop: --wake and --no-jitter are for runs by hand only")
    folder, header, cells, corner = setup(arguments)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()

    # Measure the blocks at this corner
    figures = {}
    sweeps = {}
    failure = None
    if arguments.blocks:
        if kit.from_signoff():
            raise SystemExit("loop: --blocks is for runs by hand only")
        blocks = model.Blocks.from_json(arguments.blocks)
        log(f"blocks read from {arguments.blocks}, not simulated")
    else:
        try:
            # The loop runs read the ring table and the pumps at N = 24 only, and need no wake
            model_mode = arguments.mode == "model"
            blocks = characterise.measure(header, cells, folder / "blocks", corner, figures,
                                           wake_run="sweep" if model_mode else None,
                                           divides=DIVIDES if model_mode else (24,), wake_sweeps=sweeps,
                                           phase_window=model_mode)
        except characterise.WakeFailed as error:
            # Go on without the relock rows, and fail the bench at its end
            failure = str(error)
            blocks = error.blocks
    blocks.to_json(folder / "blocks.json")
    for name, value in figures.items():
        show(name, float(value))
    characterised = cpu_seconds() - started

    # Pick the bands and linearise the loop at each lock point
    if arguments.mode == "model":
        bands, results = calibrated_bands(blocks, folder)
        log("bands from the RTL cold start: " + ", ".join(f"N = {n}: {bands[n]}" for n in DIVIDES))
        points = loop_rows(blocks, bands)
        coldstart_rows(results)
        if sweeps:
            relock_rows(blocks, folder, wake_rows(sweeps, blocks))
        else:
            log("no wake sweep, so the wake figures and relock_n16_us, relock_n32_us and st_speedup_pct are not "
                "printed")
        if given:
            log("relock study with first errors given by hand, printed under names ending in _given")
            relock_rows(blocks, folder, given, label="_given")
        if arguments.no_jitter:
            log("jitter row left out by hand")
        else:
            jitter_row(header, cells, corner, blocks, points, folder)
    else:
        loop_mode(blocks, header, cells, corner, folder)

    show("blocks_cpu_s", characterised, 4)
    show("cpu_s", cpu_seconds() - started, 4)
    if failure:
        raise kit.SimulationError(failure)


if __name__ == "__main__":
    try:
        main()
    except (kit.SimulationError, MeasureError, model.ModelError, characterise.CharacteriseError) as error:
        log(f"failed: {error}")
        sys.exit(1)
