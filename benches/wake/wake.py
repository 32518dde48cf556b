#!/usr/bin/env python3
"""errclk wake bench"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, measure, wake  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="transistor wake run from standby at 3.0 GHz")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners(crossings=True)))
    parser.add_argument("--out", help="run folder, build/work/wake/CORNER by default")
    arguments = parser.parse_args()
    folder = Path(arguments.out or ROOT / "build" / "work" / "wake" / arguments.corner)
    cells = kit.cell_netlists(wake.CELLS)

    # Run and measure
    figures = wake.measure(kit.header(arguments.corner), cells, folder, arguments.corner)

    # Report in the bench's units
    print(f"band = {figures['band']}")
    print(f"band_f_mid_ghz = {figures['band_f_mid_hz'] / 1e9:.4f}")
    print(f"kvco_i_mhz_per_v = {figures['kvco_i_hz_per_v'] / 1e6:.1f}")
    print(f"vi_preset_v = {figures['vi_preset_v']:.4f}")
    print(f"restart_ns = {figures['restart_s'] * 1e9:.3f}")
    print(f"ring_peak_mv = {figures['ring_peak_v'] * 1e3:.1f}")
    print(f"first_error_ps = {figures['first_error_s'] * 1e12:.1f}")
    print(f"ring_after_release_ghz = {figures['ring_hz'] / 1e9:.4f}")
    print(f"divider_latency_ps = {figures['divider_latency_s'] * 1e12:.1f}")
    print(f"level_up_release_ps = {figures['release_level_up_s'] * 1e12:.1f}")
    print(f"ring_edge_after_cml_release_ps = {figures['release_ring_edge_s'] * 1e12:.1f}")
    print(f"div1_first_ps = {figures['release_div1_s'] * 1e12:.1f}")
    print(f"div2_first_ps = {figures['release_div2_s'] * 1e12:.1f}")
    print(f"clk4_first_ps = {figures['release_clk4_s'] * 1e12:.1f}")
    print(f"clk4_edges_to_fb = {figures['release_clk4_before_fb']}")
    print(f"first_error_within_bound = {int(abs(figures['first_error_s']) < wake.FIRST_ERROR_BOUND)}")
    print(f"prop_on_ps = {figures['prop_on_s'] * 1e12:.1f}")
    print(f"st_on_ps = {figures['st_on_s'] * 1e12:.1f}")
    print(f"prop_nominal_ua = {figures['prop_nominal_a'] * 1e6:.1f}")
    print(f"st_nominal_ua = {figures['st_nominal_a'] * 1e6:.1f}")
    print(f"vi_start_v = {figures['vi_start_v']:.4f}")
    print(f"wake_cpu_s = {figures['wake_cpu_s']:.0f}")
    print(f"cpu_seconds = {figures['cpu_s']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.SimulationError, measure.MeasureError, wake.WakeError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
