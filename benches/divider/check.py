#!/usr/bin/env python3
"""Divider chain check at the top band"""

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import divider  # noqa: E402
from errclk import kit  # noqa: E402
from errclk.measure import MeasureError  # noqa: E402
from errclk.start import deck as power_up  # noqa: E402

MSEL = 2


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", help="run folder, build/work/divider/<corner> unless given")
    options = parser.parse_args()
    folder, header, cells, corner, vdd, vdd_logic = divider.setup("divider", options.corner, options.out)

    # Find the highest band that band search can visit
    print(f"divider: {corner}, ring at band {divider.FIRST_BAND} and the top band", file=sys.stderr, flush=True)
    band, drive, check = divider.top_drive(header, cells, folder / "rings")
    print(f"divider: band {band} runs {drive['frequency'] / 1e9:.3f} GHz", file=sys.stderr, flush=True)

    # Run the chain 10 % above that band
    print(f"divider: chain at {check / 1e9:.3f} GHz", file=sys.stderr, flush=True)
    step, release, start, end, stop = divider.chain_timing(check, MSEL, drive)
    kit.run(power_up(divider.chain_deck(header + cells, check, drive, MSEL, release, stop, step)), folder / "chain")
    data = divider.read_run(folder / "chain" / "chain.raw")
    start, restart = divider.judging_start(data, vdd_logic, release, start, check)

    # Judge every stage and the lv nets
    stages = divider.stage_counts(data, check, MSEL, vdd_logic, start, end)
    peak, net = divider.lv_peak(data)
    load_peak, load_net = divider.lv_peak(data, divider.LOAD_INSTANCES, (), ())
    for name, good in stages.items():
        print(f"divider: {name} {'counts' if good else 'MISCOUNTS'}", file=sys.stderr, flush=True)
    print(f"divider: lv peak {peak:.3f} V on {net}, limit {divider.LV_LIMIT * vdd_logic:.3f} V",
          file=sys.stderr, flush=True)
    print(f"divider: kit cells of the next stages reach {load_peak:.3f} V on {load_net}", file=sys.stderr, flush=True)

    # Report
    power = divider.powers(data, vdd, vdd_logic, start, end)
    figures = {
        "band": band,
        "f_band_ghz": drive["frequency"] / 1e9,
        "f_check_ghz": check / 1e9,
        "stages_wrong": sum(not good for good in stages.values()),
        "v_lv_max": peak,
        "lv_over_pct": 100 * (peak / vdd_logic - 1),
        "ring_swing_v": drive["high"] - drive["low"],
        "drive_swing_v": divider.swing(data, start, end),
        "duty_pct": 100 * divider.duty(data, vdd_logic, start, end),
        "p_cml_div2_mw": 1e3 * power["cml_div2"],
        "clk4_restart_ns": 1e9 * restart,
        "cpu_seconds": cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, MeasureError) as error:
        print(f"divider: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
