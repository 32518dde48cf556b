#!/usr/bin/env python3
"""errclk jitter estimate bench"""

import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import characterise, coldstart, kit, model, noise  # noqa: E402
from errclk.measure import MeasureError  # noqa: E402

CELLS = ["bias_gen", "pump_st", "pump_prop", "loop_filter", "ring_osc", "ring_bias", "cml_div2", "cml_to_cmos",
         "tspc_divm", "tspc_div2", "pfd", "level_up", "cml_outbuf"]
N = 24


def log(text):
    print(f"noise bench: {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime


def show(name, value):
    print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def band_at_lock(blocks, folder):
    """The band that the controller's cold start leaves at N = 24."""
    blocks.to_json(folder / "blocks.json")
    results, spent = coldstart.cold_start(folder.resolve() / "blocks.json", folder.resolve() / "coldstart")
    log(f"RTL cold start took {spent:.1f} CPU s")
    if results[N].cal_fail:
        raise model.ModelError(f"calibration fails at N = {N}, so there is no lock point")
    return results[N].band


def main():
    parser = argparse.ArgumentParser(description="jitter estimate at 3.0 GHz from .noise and impulse sensitivity")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder, by default build/work/noise/<corner>")
    parser.add_argument("--blocks", help="read the blocks from this JSON instead of simulating them")
    arguments = parser.parse_args()
    corner = arguments.corner
    folder = Path(arguments.out or ROOT / "build" / "work" / "noise" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    header = kit.header(corner)
    cells = kit.cell_netlists(CELLS)
    started = cpu_seconds()

    # Measure the blocks, or read them. The estimate takes nothing from the transistor wake run,
    # which costs about 4 CPU minutes, so the characterisation here leaves it out.
    if arguments.blocks:
        blocks = model.Blocks.from_json(arguments.blocks)
        log(f"blocks read from {arguments.blocks}, not simulated")
    else:
        figures = {}
        blocks = characterise.measure(header, cells, folder / "blocks", corner, figures, wake_run=False,
                                          phase_window=False)
        for name, value in figures.items():
            show(name, value)
    characterised = cpu_seconds() - started

    # Lock at 3.0 GHz on the band that calibration picks
    band = band_at_lock(blocks, folder)
    point = model.lock_point(blocks, N, band)
    show("band_n24", band)
    show("vi_n24_v", point.vi)
    show("vp_n24_v", point.vp)
    show("bw_n24_mhz", point.bandwidth_hz() / 1e6)

    # Estimate
    run = f"python3 benches/noise/noise.py --corner {corner}"
    if arguments.blocks:
        run += f" --blocks {arguments.blocks}"
    result = noise.estimate(header, cells, folder / "noise", corner, point, reset_pulse_s=blocks.reset_pulse_s,
                            run=run)
    for line in result.lines():
        print(line, flush=True)
    show("estimate", "model_from_schematic_blocks")
    show("reference_assumed_dbc_10khz", noise.REFERENCE[1][1])
    show("reference_assumed_floor_dbc", noise.REFERENCE[-1][1])
    show("characterise_cpu_s", characterised)
    show("bench_cpu_s", cpu_seconds() - started)


if __name__ == "__main__":
    try:
        main()
    except (kit.SimulationError, MeasureError, model.ModelError, characterise.CharacteriseError,
            coldstart.HarnessError) as error:
        log(f"failed: {error}")
        sys.exit(1)
