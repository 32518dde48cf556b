#!/usr/bin/env python3
"""errclk wake bench"""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, measure, wake  # noqa: E402


def divides(text):
    try:
        return [int(word) for word in text.split(",") if word.strip()]
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"not a list of divide ratios: {text}") from error


def bound_text(result, value):
    return f"{value * 1e12:.1f}" if result.bounds_valid else "invalid"


def print_n(result):
    """Figures of one N in the bench's units."""
    n = result.n
    first = result.runs[0]
    print(f"band_n{n} = {result.band}")
    print(f"band_f_mid_n{n}_ghz = {first['band_f_mid_hz'] / 1e9:.4f}")
    print(f"kvco_i_n{n}_mhz_per_v = {first['kvco_i_hz_per_v'] / 1e6:.1f}")
    print(f"vi_preset_n{n}_v = {first['vi_preset_v']:.4f}")
    print(f"vi_start_n{n}_v = {first['vi_start_v']:.4f}")
    print(f"prop_nominal_n{n}_ua = {first['prop_nominal_a'] * 1e6:.1f}")
    print(f"st_nominal_n{n}_ua = {first['st_nominal_a'] * 1e6:.1f}")

    # Phase 0 run, as the single wake run gave them
    print(f"restart_n{n}_ns = {result.restart_s * 1e9:.3f}")
    print(f"ring_peak_n{n}_mv = {first['ring_peak_v'] * 1e3:.1f}")
    print(f"ring_after_release_n{n}_ghz = {first['ring_hz'] / 1e9:.4f}")
    print(f"divider_latency_n{n}_ps = {first['divider_latency_s'] * 1e12:.1f}")
    print(f"div1_first_n{n}_ps = {first['release_div1_s'] * 1e12:.1f}")
    print(f"div2_first_n{n}_ps = {first['release_div2_s'] * 1e12:.1f}")
    print(f"clk4_first_n{n}_ps = {first['release_clk4_s'] * 1e12:.1f}")
    print(f"clk4_edges_to_fb_n{n} = {first['release_clk4_before_fb']}")
    print(f"prop_on_n{n}_ps = {first['prop_on_s'] * 1e12:.1f}")
    print(f"st_on_n{n}_ps = {first['st_on_s'] * 1e12:.1f}")

    # Phases of the release in the ring period
    for phase, (error, wait_s, run) in enumerate(zip(result.first_errors_s, result.waits_s, result.runs)):
        print(f"wake_first_error_n{n}_p{phase}_ps = {error * 1e12:.1f}")
        print(f"wake_wait_n{n}_p{phase}_ps = {wait_s * 1e12:.1f}")
        print(f"wake_run_cpu_n{n}_p{phase}_s = {run['wake_cpu_s']:.0f}")
    print(f"wake_first_error_worst_n{n}_ps = {result.worst_s * 1e12:.1f}")
    print(f"wake_first_error_linearity_spread_n{n}_ps = {result.linearity_spread_s * 1e12:.2f}")
    print(f"wake_first_error_bounds_valid_n{n} = {int(result.bounds_valid)}")
    print(f"wake_first_error_lag_bound_n{n}_ps = {bound_text(result, result.lag_bound_s)}")
    print(f"wake_first_error_lead_bound_n{n}_ps = {bound_text(result, result.lead_bound_s)}")
    within = result.bounds_valid and max(abs(result.lag_bound_s), abs(result.lead_bound_s)) < wake.FIRST_ERROR_BOUND
    print(f"first_error_within_bound_n{n} = {int(within)}")

    # Compares of the long run
    for compare, error in enumerate(result.long_errors_s):
        print(f"wake_compare_error_n{n}_c{compare}_ps = {error * 1e12:.1f}")
    print(f"wake_phase_good_n{n} = {''.join('1' if sample else '0' for sample in first['phase_good'])}")
    print(f"wake_compares_n{n} = {result.compares}")
    print(f"wake_good_low_run_n{n} = {result.good_low_run}")
    print(f"wake_cpu_n{n}_s = {result.cpu_s:.0f}")


def main():
    parser = argparse.ArgumentParser(description="transistor wake runs from standby over N and the ring's phase")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners(crossings=True)))
    parser.add_argument("--divides", type=divides, default=[16, 24, 32], help="divide ratios N, 16,24,32 by default")
    parser.add_argument("--phases", type=int, default=4, help="places of the release in the ring period")
    parser.add_argument("--compares", type=int, default=12, help="compares read in the long run of each N")
    parser.add_argument("--workers", type=int, default=4, help="ngspice runs at a time")
    parser.add_argument("--out", help="run folder, build/work/wake/CORNER by default")
    arguments = parser.parse_args()
    folder = Path(arguments.out or ROOT / "build" / "work" / "wake" / arguments.corner)
    cells = kit.cell_netlists(wake.CELLS)

    # Run and measure
    began = time.monotonic()
    before = wake.cpu_seconds()
    sweeps = wake.sweep(kit.header(arguments.corner), cells, folder, arguments.corner, divides=arguments.divides,
                        phases=arguments.phases, compares=arguments.compares, workers=arguments.workers)
    spent = wake.cpu_seconds() - before
    wall = time.monotonic() - began

    # Report in the bench's units
    for n in sorted(sweeps):
        print_n(sweeps[n])
    results = list(sweeps.values())
    valid = all(result.bounds_valid for result in results)
    bound = max(max(abs(result.lag_bound_s), abs(result.lead_bound_s)) for result in results)
    _, worst = measure.worst_magnitude([result.worst_s for result in results])
    print(f"wake_first_error_worst_ps = {worst * 1e12:.1f}")
    print(f"wake_first_error_linearity_spread_ps = {max(result.linearity_spread_s for result in results) * 1e12:.2f}")
    print(f"wake_first_error_bounds_valid = {int(valid)}")
    print(f"wake_first_error_bound_ps = {bound * 1e12:.1f}" if valid else "wake_first_error_bound_ps = invalid")
    print(f"first_error_within_bound = {int(valid and bound < wake.FIRST_ERROR_BOUND)}")
    print(f"wake_good_low_run = {max(result.good_low_run for result in results)}")
    print(f"wake_runs = {sum(len(result.runs) for result in results)}")
    print(f"wake_cpu_s = {sum(result.cpu_s for result in results):.0f}")
    print(f"cpu_seconds = {spent:.0f}")
    print(f"wall_seconds = {wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.SimulationError, measure.MeasureError, wake.WakeError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
