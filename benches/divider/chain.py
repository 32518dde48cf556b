#!/usr/bin/env python3
"""Divider chain bench"""

import argparse
import math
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

FREQUENCIES = [2.0e9 + 0.5e9 * step for step in range(17)]
POWER_FREQUENCY = 3.0e9
MSEL = 2
FAILURES_TO_STOP = 2


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_chain(model_text, frequency, drive, vdd, vdd_logic, folder):
    """One chain run from the power-up; its stage verdicts, lv peak and the figures taken from it."""
    step, release, start, end, stop = divider.chain_timing(frequency, MSEL, drive)
    kit.run(power_up(divider.chain_deck(model_text, frequency, drive, MSEL, release, stop, step)), folder)
    data = divider.read_run(Path(folder) / "chain.raw")
    start, restart = divider.judging_start(data, vdd_logic, release, start, frequency)
    stages = divider.stage_counts(data, frequency, MSEL, vdd_logic, start, end)
    peak = divider.lv_peak(data)
    figures = {"load_peak": divider.lv_peak(data, divider.LOAD_INSTANCES, (), ()),
               "duty": divider.duty(data, vdd_logic, start, end), "swing": divider.swing(data, start, end)}
    figures |= divider.powers(data, vdd, vdd_logic, start, end)
    figures["restart"] = restart
    return stages, peak, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners(crossings=True)))
    parser.add_argument("--out", default=str(ROOT / "build" / "work" / "divider"))
    options = parser.parse_args()
    folder, header, cells, corner, vdd, vdd_logic = divider.setup("divider", options.corner,
                                                                  Path(options.out) / f"chain_{options.corner}")
    model_text = header + cells

    # Take the drive and the check frequency from the ring at the top band
    band, drive, check = divider.top_drive(header, cells, folder / "rings")
    check = math.ceil(check / 1e7) * 1e7
    print(f"chain: ring at band {band} runs {drive['frequency'] / 1e9:.3f} GHz, swings "
          f"{drive['low']:.3f} to {drive['high']:.3f} V, edge {drive['edge'] * 1e12:.1f} ps", flush=True)

    # Sweep the input frequency up from 2.0 GHz, through the check frequency
    highest, failures, unfinished, lv_max, lv_net = None, 0, 0, 0.0, ""
    figures, check_counted = {}, 0
    for frequency in sorted(set(FREQUENCIES) | {check}):
        before = cpu_seconds()
        print(f"chain: {corner} {frequency / 1e9:.2f} GHz, running", flush=True)
        try:
            stages, (peak, net), taken = run_chain(model_text, frequency, drive, vdd, vdd_logic,
                                                   folder / f"f{frequency / 1e6:.0f}mhz")
        except (kit.SimulationError, MeasureError) as error:
            # Count a run that did not finish or could not be judged as a failed step
            print(f"chain: {corner} {frequency / 1e9:.2f} GHz, not finished ({error})", flush=True)
            failures += 1
            unfinished += 1
            if frequency == check or failures >= FAILURES_TO_STOP:
                break
            continue
        passed = all(stages.values())
        if peak > lv_max:
            lv_max, lv_net = peak, net
        marks = " ".join(f"{name} {'ok' if good else 'wrong'}" for name, good in stages.items())
        print(f"chain: {corner} {frequency / 1e9:.2f} GHz, {marks}, lv peak {peak:.3f} V on {net}, "
              f"clk4 duty {100 * taken['duty']:.1f} %, first clk4 {1e9 * taken['restart']:.2f} ns after reset, "
              f"input swing {taken['swing']:.3f} V, "
              f"kit load cells {taken['load_peak'][0]:.3f} V on {taken['load_peak'][1]}, "
              f"{cpu_seconds() - before:.0f} s", flush=True)

        # Keep the supplies and the first clk4 edge at 3.0 GHz and the duty cycle at the check frequency
        if frequency == POWER_FREQUENCY:
            figures["p_cml_div2_mw"] = 1e3 * taken["cml_div2"]
            figures["p_cml_to_cmos_mw"] = 1e3 * taken["cml_to_cmos"]
            figures["p_tspc_mw"] = 1e3 * taken["tspc"]
            figures["duty_pct"] = 100 * taken["duty"]
            figures["clk4_restart_ns"] = 1e9 * taken["restart"]
        if frequency == check:
            check_counted = int(passed)
            figures["duty_check_pct"] = 100 * taken["duty"]
            figures["drive_swing_v"] = taken["swing"]

        if passed and failures == 0:
            highest = frequency
        failures = failures if passed else failures + 1
        if failures >= FAILURES_TO_STOP:
            break

    # Report the figures
    if failures == 0:
        print(f"chain: no failure up to the end of the sweep at {max(FREQUENCIES) / 1e9:.1f} GHz", flush=True)
    print(f"chain: lv peak of the sweep on {lv_net}", flush=True)
    print(f"band = {band}")
    print(f"f_band_ghz = {drive['frequency'] / 1e9:.3f}")
    print(f"f_check_ghz = {check / 1e9:.2f}")
    print(f"check_counted = {check_counted}")
    print(f"f_max_counted_ghz = {highest / 1e9 if highest else 0.0:.2f}")
    print(f"v_lv_max = {lv_max:.3f}")
    print(f"lv_limit_v = {divider.LV_LIMIT * vdd_logic:.3f}")
    print(f"steps_not_finished = {unfinished}")
    print(f"ring_swing_v = {drive['high'] - drive['low']:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, MeasureError) as error:
        print(f"chain: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
