#!/usr/bin/env python3
"""TSPC divider bench"""

import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches" / "divider"))

import divider  # noqa: E402
from errclk import kit  # noqa: E402
from errclk.measure import MeasureError, edges, supply_power, vector  # noqa: E402
from errclk.start import deck as power_up  # noqa: E402

LOCK_FREQUENCY = 0.75e9

# Each code is checked at clk a quarter of the highest band that band search visits at the corner,
# plus 10 %, from a ring run at the same corner
SWEEP_START = 1.5e9
SWEEP_STEP = 0.25e9
SWEEP_COUNT = 16
REFINE_COUNT = 4
RESET_CYCLES = 6
OUTPUT_PERIODS = 5

# sg13_lv terminals may see at most vdd_logic plus 10 %
LV_MARGIN = 1.1

PEAKS = []


def deck(header, cells, vdd_logic, frequency, msel, output_periods=OUTPUT_PERIODS, start_state=None):
    period = 1 / frequency
    release = (RESET_CYCLES + 0.25) * period if start_state is None else 0.0
    stop = release + (output_periods * (4 + msel) + 2) * period
    bits = [(msel >> index) & 1 for index in range(3)]
    lines = [
        f"* tspc dividers at {frequency / 1e9:.3f} GHz, msel {msel}",
        header.rstrip(),
        cells.rstrip(),
        "",
        "* supplies, one for each block under test",
        "vsupply vdd 0 {vdd}",
        "vdivm vdd_divm 0 {vdd_logic}",
        "vdiv2 vdd_div2 0 {vdd_logic}",
        "vload vdd_load 0 {vdd_logic}",
        "",
        "* clock with 50 ps edges through about the output resistance of a x4 inverter",
        f"vclk clk_source 0 pulse(0 {{vdd_logic}} {period / 2} 50p 50p {period / 2 - 50e-12} {period})",
        "rclk clk_source clk 250",
        "",
        "* reset released in the low half of a clk cycle",
        f"vrst rst_source 0 pwl(0 0 {release - 25e-12} 0 {release + 25e-12} {{vdd_logic}})"
        if start_state is None else "vrst rst_source 0 {vdd_logic}",
        "rrst rst_source rst_n 1k",
        "",
        "* static modulus",
        *[f"vmsel{index} msel{index} 0 {'{vdd_logic}' if bit else 0}" for index, bit in enumerate(bits)],
        "",
        "xdivm clk msel0 msel1 msel2 rst_n fb vdd_divm 0 tspc_divm",
        "xdiv2 fb rst_n fb2 vdd_div2 0 tspc_div2",
        "",
        "* PFD flop clock pin, wired as a toggle so that it shows every fb edge it accepts",
        "xpfd flop_q flop_qb fb flop_qb rst_n vdd_load 0 sg13g2_dfrbp_1",
        "",
        "* counter input on fb2",
        "xcount count_in fb2 vdd_load 0 sg13g2_inv_1",
        "",
        ".options method=trap",
        f".tran {period / 100} {stop} 0 {period / 60}",
        ".control",
        "run",
        "write tspc.raw all i(vdivm) i(vdiv2)",
        ".endc",
        ".end",
    ]
    return power_up("\n".join(lines) + "\n", presets=start_presets(start_state, vdd_logic)), release, stop


# Flop outputs that hold their state by charge alone while clk rests low
STATE_NODES = ("xdivm.q1", "xdivm.q2b", "xdivm.q3b", "xdivm.q4b")


def start_presets(start_state, vdd_logic):
    """Presets of the flop outputs for a state outside the counting cycle, or none."""
    if start_state is None:
        return {}
    q1, q2, q3, q4 = start_state
    return dict(zip(STATE_NODES, (vdd_logic * q1, vdd_logic * (1 - q2), vdd_logic * (1 - q3),
                                  vdd_logic * (1 - q4))))


def started_in(data, start_state, vdd_logic):
    """Fail unless the flops hold start_state when the sequence starts."""
    time = vector(data, "time")
    for node, level in start_presets(start_state, vdd_logic).items():
        found = float(np.interp(0.0, time, vector(data, f"v({node})")))
        if abs(found - level) > 0.25 * vdd_logic:
            raise MeasureError(f"{node} starts at {found:.3f} V, not at its preset {level:.3f} V")


def simulate(setup, frequency, msel, folder, output_periods=OUTPUT_PERIODS, start_state=None):
    header, cells, vdd_logic = setup
    text, release, stop = deck(header, cells, vdd_logic, frequency, msel, output_periods, start_state)
    suffix = "" if start_state is None else "_from" + "".join(map(str, start_state))
    run_folder = folder / f"msel{msel}_{frequency / 1e6:.0f}mhz{suffix}"
    kit.run(text, run_folder)
    data = divider.read_run(run_folder / "tspc.raw")
    started_in(data, start_state, vdd_logic)
    result = analyse(data, frequency, msel, release, stop, vdd_logic)
    PEAKS.append((result["v_lv_max"], result["v_lv_max_net"], run_folder.name))
    return result


def analyse(data, frequency, msel, release, stop, vdd_logic):
    modulus = 4 + msel
    time = vector(data, "time")
    level = vdd_logic / 2
    hysteresis = 0.2 * vdd_logic

    # Find the edges after reset is released
    clk = edges(time, vector(data, "v(clk)"), level, start=release)
    fb = edges(time, vector(data, "v(fb)"), level, start=release, hysteresis=hysteresis)
    fb2 = edges(time, vector(data, "v(fb2)"), level, start=release, hysteresis=hysteresis)
    flop = edges(time, vector(data, "v(flop_q)"), level, start=release, hysteresis=hysteresis)
    raw_fb = edges(time, vector(data, "v(fb)"), level, start=release)

    # Count clk edges in each fb period
    counts = [int(np.count_nonzero((clk < b) & (clk >= a))) for a, b in zip(fb[:-1], fb[1:])]
    latency = int(np.count_nonzero(clk < fb[0])) if len(fb) else 0
    ratio = float(np.mean(np.diff(fb)) * frequency) if len(fb) > 1 else float("nan")
    correct = (len(fb) >= 3 and all(count == modulus for count in counts) and latency == modulus
               and len(raw_fb) == len(fb))
    recovered = len(counts) >= 3 and all(count == modulus for count in counts[-3:])

    # Delay from the clk edge that makes each fb edge
    delays = [edge - clk[clk < edge][-1] for edge in fb if np.any(clk < edge)]

    # Check the toggling loads
    flop_ratio = float(np.mean(np.diff(flop)) * frequency) if len(flop) > 1 else float("nan")
    div2_ratio = float(np.mean(np.diff(fb2)) * frequency) if len(fb2) > 1 else float("nan")

    # Average the supply power over whole fb periods
    power_divm = power_div2 = float("nan")
    if len(fb) >= 3:
        power_divm = supply_power(time, [(vdd_logic, vector(data, "i(vdivm)"))], fb[0], fb[-1])
        power_div2 = supply_power(time, [(vdd_logic, vector(data, "i(vdiv2)"))], fb[0], fb[-1])

    # Measure the worst dip of q1 across clk edges where it stays high
    q1 = vector(data, "v(xdivm.q1)")
    dip = 0.0
    for before, after in zip(clk[:-1], clk[1:]):
        if np.interp(before - 0.2 / frequency, time, q1) > level and np.interp(after - 0.2 / frequency, time, q1) > level:
            window = (time > before) & (time < after)
            dip = max(dip, float(vdd_logic - np.min(q1[window])))
    # Find the highest voltage on any net of either cell
    cell_nets = [name for name in data if re.fullmatch(r"v\((xdivm|xdiv2)\.[^.]+\)|v\(fb2?\)", name)]
    peak = max(float(np.max(vector(data, name))) for name in cell_nets)
    peak_net = max(cell_nets, key=lambda name: float(np.max(vector(data, name))))
    return {
        "v_lv_max": peak, "v_lv_max_net": peak_net[2:-1],
        "ratio": ratio, "counts": counts, "latency": latency, "correct": correct, "recovered": recovered,
        "runts": len(raw_fb) - len(fb),
        "delay_mean": float(np.mean(delays)) if delays else float("nan"),
        "delay_spread": float(np.ptp(delays)) if delays else float("nan"),
        "flop_ratio": flop_ratio, "div2_ratio": div2_ratio,
        "power_divm": power_divm, "power_div2": power_div2, "q1_dip": dip,
    }


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners(crossings=True)))
    parser.add_argument("--check", type=float, default=None, help="clk frequency of the per-code check, Hz")
    parser.add_argument("--folder", type=Path, default=None)
    arguments = parser.parse_args()
    folder, header, cells, corner, _, vdd_logic = divider.setup("tspc", arguments.corner, arguments.folder)
    setup = (header, cells, vdd_logic)
    failures = 0

    # Take the check frequency from the highest band that band search visits
    if arguments.check is None:
        band, drive, check = divider.top_drive(header, cells, folder / "rings")
        arguments.check = math.ceil(check / 4 / 1e7) * 1e7
        print(f"band {band} runs {drive['frequency'] / 1e9:.3f} GHz, so each code is checked at "
              f"{arguments.check / 1e9:.3f} GHz", flush=True)
        print(f"f_band_ghz = {drive['frequency'] / 1e9:.3f}", flush=True)
    print(f"f_check_ghz = {arguments.check / 1e9:.3f}", flush=True)

    # Check every code at the check frequency
    print(f"corner {corner}, every code at {arguments.check / 1e9:.3f} GHz", flush=True)
    for msel in range(5):
        result = simulate(setup, arguments.check, msel, folder)
        failures += not result["correct"]
        print(f"msel {msel}: ratio {result['ratio']:.3f} (M = {4 + msel}), clk edges per period "
              f"{sorted(set(result['counts']))}, first fb edge after {result['latency']} clk edges, "
              f"flop toggle ratio {result['flop_ratio']:.2f}, fb2 ratio {result['div2_ratio']:.2f}, "
              f"{'correct' if result['correct'] else 'WRONG'}", flush=True)
        print(f"  delay clk to fb {result['delay_mean'] * 1e12:.1f} ps (spread {result['delay_spread'] * 1e12:.1f} ps), "
              f"q1 dip {result['q1_dip'] * 1e3:.0f} mV, power tspc_divm {result['power_divm'] * 1e3:.3f} mW", flush=True)

    # Measure the lock condition, 3.0 GHz with M = 6
    print(f"lock condition, msel 2 at {LOCK_FREQUENCY / 1e9:.3f} GHz", flush=True)
    lock = simulate(setup, LOCK_FREQUENCY, 2, folder, output_periods=8)
    failures += not lock["correct"]
    print(f"ratio_lock = {lock['ratio']:.3f}", flush=True)
    print(f"delay_ps = {lock['delay_mean'] * 1e12:.1f}", flush=True)
    print(f"delay_spread_ps = {lock['delay_spread'] * 1e12:.2f}", flush=True)
    print(f"reset_latency_cycles = {lock['latency']}", flush=True)
    print(f"power_divm_mw = {lock['power_divm'] * 1e3:.4f}", flush=True)
    print(f"power_div2_mw = {lock['power_div2'] * 1e3:.4f}", flush=True)
    print(f"div2_ratio = {lock['div2_ratio']:.3f}", flush=True)

    # Start even moduli from states that trap a plain twisted ring
    print(f"recovery from states outside the counting cycle at {arguments.check / 1e9:.3f} GHz", flush=True)
    for msel, state in ((2, (0, 1, 0, 0)), (4, (0, 1, 0, 0)), (4, (1, 0, 1, 0))):
        result = simulate(setup, arguments.check, msel, folder, output_periods=8, start_state=state)
        failures += not result["recovered"] or result["runts"] > 0
        print(f"  msel {msel} from q1..q4 = {''.join(map(str, state))}: clk edges per period {result['counts']}, "
              f"{'recovered' if result['recovered'] else 'STUCK'}, {result['runts']} runt pulses on fb", flush=True)

    # Step the clk frequency up at msel 2 until the count fails
    print("frequency sweep at msel 2", flush=True)
    passed, failed = None, None
    for step in range(SWEEP_COUNT):
        frequency = SWEEP_START + step * SWEEP_STEP
        result = simulate(setup, frequency, 2, folder)
        print(f"  {frequency / 1e9:.3f} GHz: ratio {result['ratio']:.3f}, "
              f"{'correct' if result['correct'] else 'wrong'}", flush=True)
        if not result["correct"]:
            failed = frequency
            break
        passed = frequency

    # Bisect between the last pass and the first failure
    if passed is not None and failed is not None:
        for _ in range(REFINE_COUNT):
            frequency = (passed + failed) / 2
            result = simulate(setup, frequency, 2, folder)
            print(f"  {frequency / 1e9:.3f} GHz: ratio {result['ratio']:.3f}, "
                  f"{'correct' if result['correct'] else 'wrong'}", flush=True)
            if result["correct"]:
                passed = frequency
            else:
                failed = frequency
    if passed is None:
        failures += 1
        print("f_max_ghz = 0 (fails at the first sweep frequency)", flush=True)
    else:
        bound = "" if failed is not None else " (sweep end, no failure seen)"
        print(f"f_max_ghz = {passed / 1e9:.3f}{bound}", flush=True)

    # Report the highest voltage seen on any net of either cell
    peak, net, run = max(PEAKS)
    failures += peak > LV_MARGIN * vdd_logic
    print(f"v_lv_max = {peak:.3f}", flush=True)
    print(f"  on {net} in run {run}, limit {LV_MARGIN * vdd_logic:.3f} V", flush=True)

    print(f"cpu_seconds = {cpu_seconds():.1f}", flush=True)
    print(f"failures = {failures}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, MeasureError) as error:
        print(f"tspc: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
