#!/usr/bin/env python3
"""errclk model and loop bench"""

import argparse
import copy
import csv
import importlib.util
import os
import resource
import sys
from pathlib import Path

# Hold numpy to one thread, since the machine's cores go to the simulator runs
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import characterise, kit, model  # noqa: E402
from errclk.measure import MeasureError  # noqa: E402

CELLS = ["bias_gen", "pump_st", "pump_prop", "loop_filter", "ring_osc", "ring_bias", "cml_div2", "cml_to_cmos",
         "tspc_divm", "tspc_div2", "pfd", "level_up", "cml_outbuf"]
DIVIDES = (16, 20, 24, 28, 32)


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


def relock_rows(blocks, bands, folder, restart_s=None, first_error_s=None, label=""):
    """Relock after 20 us of standby at N = 16 and 32, self-tracking and with a constant pump."""
    restart = blocks.wake_restart_s if restart_s is None else restart_s
    first = blocks.wake_first_error_s if first_error_s is None else first_error_s
    if restart is None or first is None:
        log("the wake run gave no restart and first error, so relock_n16_us, relock_n32_us and st_speedup_pct "
            "are not printed")
        return
    blocks = copy.deepcopy(blocks)
    blocks.wake_restart_s = restart
    speedups = []
    for n in (16, 32):
        results = {}

        # A relock that the model refuses, such as one whose ring state leaves the table, leaves its
        # row out, which fails in sign-off, and the bench goes on to the jitter row
        try:
            cases = {tracking: model.relock_case(blocks, n, bands[n], first, self_tracking=tracking)
                     for tracking in (True, False)}
        except model.ModelError as error:
            log(f"the relock at N = {n} stopped, so relock_n{n}_us{label} is not printed: {error}")
            continue
        for tracking, (time, times, errors) in cases.items():
            results[tracking] = time
            name = "relock" if tracking else "relock_constant"
            with open(folder / f"{name}_n{n}{label}.csv", "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["time_s", "phase_error_s"])
                writer.writerows(zip(times, errors))
        if results[True] is None:
            log(f"N = {n} does not relock to 50 ps within the run")
            show(f"relock_n{n}_us{label}", model.RELOCK_RUN_S * 1e6)
            continue
        show(f"relock_n{n}_us{label}", results[True] * 1e6)
        if results[False] is not None:
            show(f"relock_constant_n{n}_us{label}", results[False] * 1e6)
            speedups.append((1 - results[True] / results[False]) * 100)
    if len(speedups) == 2:
        show(f"st_speedup_pct{label}", min(speedups))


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
    parser.add_argument("--wake", help="by hand: restart and first error in ns, as RESTART,ERROR, for a relock "
                                       "study while the wake run is missing")
    arguments = parser.parse_args()
    folder, header, cells, corner = setup(arguments)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()

    # Measure the blocks at this corner
    figures = {}
    failure = None
    if arguments.blocks:
        if kit.from_signoff():
            raise SystemExit("loop: --blocks is for runs by hand only")
        blocks = model.Blocks.from_json(arguments.blocks)
        log(f"blocks read from {arguments.blocks}, not simulated")
    else:
        try:
            # The loop runs read the ring table and the pumps at N = 24 only
            divides = DIVIDES if arguments.mode == "model" else (24,)
            blocks = characterise.measure(header, cells, folder / "blocks", corner, figures,
                                           wake_run=arguments.mode == "model", divides=divides)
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
        relock_rows(blocks, bands, folder)
        if arguments.wake:
            if kit.from_signoff():
                raise SystemExit("loop: --wake is for runs by hand only")
            restart, first = (float(value) * 1e-9 for value in arguments.wake.split(","))
            log(f"relock study with a restart of {restart * 1e9:.1f} ns and a first error of {first * 1e9:.2f} ns "
                "given by hand, printed under names ending in _given")
            relock_rows(blocks, bands, folder, restart, first, label="_given")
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
