#!/usr/bin/env python3
"""Divider chain bench"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit  # noqa: E402
from errclk.measure import MeasureError, edges, read_raw, supply_power, vector  # noqa: E402

FREQUENCIES = [2.0e9 + 0.5e9 * step for step in range(17)]
POWER_FREQUENCY = 3.0e9
MSEL = 2
RATIO = 2 * 2 * (4 + MSEL) * 2
RESET_RELEASE = 1.0e-9
SETTLE_CYCLES = RATIO
WINDOW_CYCLES = 2 * RATIO
STEPS_PER_CYCLE = 50
# Hold the step near the latch regeneration time (about 3 ps) at every input frequency.
# A 10 ps step at 2.0 GHz diverged in a latch transition, left NaN on the VBIC thermal
# nodes, and every retried step then failed.
MAX_STEP = 3e-12
FAILURES_TO_STOP = 2
LV_INSTANCES = ("xcmos.", "xdivm.", "xfb2.")
LV_TOP_NETS = ("clk4", "fb", "fb2", "rst_n", "msel0", "msel1", "msel2")
HIGH_SIDE = ("xcmos.xccp.", "xcmos.xccn.")


def deck(corner, frequency):
    vdd_logic = float(kit.corners()[corner]["params"]["vdd_logic"])
    period = 1 / frequency
    step = min(period / STEPS_PER_CYCLE, MAX_STEP)
    stop = RESET_RELEASE + (SETTLE_CYCLES + WINDOW_CYCLES + 2) * period
    bits = [(MSEL >> index) & 1 for index in range(3)]
    lines = [
        f"* divider chain at {frequency / 1e9:.2f} GHz",
        kit.header(corner).rstrip(),
        kit.stdcells().rstrip(),
        *(f".include {ROOT}/spice/{cell}.spice" for cell in ("cml_div2", "cml_to_cmos", "tspc_divm", "tspc_div2")),
        "",
        "* supplies, one for each group under test",
        "vcml vdd_cml 0 {vdd}",
        "vcmos vdd_cmos 0 {vdd_logic}",
        "vtspc vdd_tspc 0 {vdd_logic}",
        "vload vdd_load 0 {vdd_logic}",
        "",
        "* ring stand-in, 0.35 V below vdd through about the output resistance of the ring",
        f"vringp ring_source_p 0 sin({{vdd - 0.175}} 0.175 {frequency} 0 0 0)",
        f"vringn ring_source_n 0 sin({{vdd - 0.175}} 0.175 {frequency} 0 0 180)",
        "rringp ring_source_p ringp 300",
        "rringn ring_source_n ringn 300",
        "",
        "* resets released together, as the level shifter and the controller drive them",
        f"vrst rst_source 0 pwl(0 {{vdd}} {RESET_RELEASE} {{vdd}} {RESET_RELEASE + 50e-12} 0)",
        "rrst rst_source div_rst 1k",
        f"vrstn rst_n_source 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 50e-12} {{vdd_logic}})",
        "rrstn rst_n_source rst_n 1k",
        "",
        "* static modulus",
        *[f"vmsel{index} msel{index} 0 {vdd_logic * bit}" for index, bit in enumerate(bits)],
        "",
        "xcml1 ringp ringn div_rst div1p div1n vdd_cml 0 cml_div2",
        "xcml2 div1p div1n div_rst div2p div2n vdd_cml 0 cml_div2",
        "xcmos div2p div2n clk4 vdd_cml vdd_cmos 0 cml_to_cmos",
        "xdivm clk4 msel0 msel1 msel2 rst_n fb vdd_tspc 0 tspc_divm",
        "xfb2 fb rst_n fb2 vdd_tspc 0 tspc_div2",
        "",
        "* next stages: the PFD flop clock on fb and the counter input on fb2",
        "xpfd flop_q flop_qb fb flop_qb rst_n vdd_load 0 sg13g2_dfrbp_1",
        "xcount count_in fb2 vdd_load 0 sg13g2_inv_1",
        "",
        ".options method=trap",
        f".tran {step} {stop} 0 {step}",
        ".control",
        "save all",
        "run",
        "write chain.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop, vdd_logic


def count_correct(data, frequency, vdd_logic, start, stop):
    time = vector(data, "time")
    level = vdd_logic / 2
    hysteresis = 0.2 * vdd_logic
    source = vector(data, "v(ringp)") - vector(data, "v(ringn)")
    cycles = edges(time, source, 0.0, start=start, stop=stop)
    source_period = float(np.mean(np.diff(cycles)))

    # Measure each stage period in source cycles
    # Counting source edges between stage edges miscounts by one whenever a stage edge lands
    # on a source crossing, so each period is judged within a quarter cycle of its ratio.
    ratios = {"clk4": 4, "fb": RATIO // 2, "fb2": RATIO}
    result = {}
    for name, ratio in ratios.items():
        stage = edges(time, vector(data, f"v({name})"), level, start=start, stop=stop, hysteresis=hysteresis)
        raw = edges(time, vector(data, f"v({name})"), level, start=start, stop=stop)
        periods = np.diff(stage) / source_period
        expected = int((stop - start) * frequency) // ratio
        result[name] = (len(stage) >= 2 and len(raw) == len(stage) and len(stage) >= expected
                        and bool(np.all(np.abs(periods - ratio) < 0.25)))
    return all(result.values()), result


def lv_maximum(data):
    names = [name for name in data if name.startswith("v(")]
    inside = [name for name in names if name[2:].startswith(LV_INSTANCES)
              and not name[2:].startswith(HIGH_SIDE) and not name.endswith((".t)", ".dt)"))]
    top = [f"v({net})" for net in LV_TOP_NETS if f"v({net})" in data]
    if not inside:
        raise MeasureError("no node of the lv instances was saved")
    return max((float(np.max(data[name])), name[2:-1]) for name in inside + top)


def duty(data, vdd_logic, start, stop):
    time = vector(data, "time")
    clock = vector(data, "v(clk4)")
    rising = edges(time, clock, vdd_logic / 2, start=start, stop=stop)
    falling = edges(time, clock, vdd_logic / 2, rising=False, start=start, stop=stop)
    highs = [falling[falling > edge][0] - edge for edge in rising[:-1] if np.any(falling > edge)]
    return float(np.mean(highs) / np.mean(np.diff(rising)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners()))
    parser.add_argument("--out", default=str(ROOT / "build" / "work" / "chain2"))
    options = parser.parse_args()
    folder = Path(options.out) / f"chain_{options.corner}"
    vdd = float(kit.corners()[options.corner]["vdd"])

    highest, failures, unfinished, lv_max = None, 0, 0, 0.0
    figures = {}
    for frequency in FREQUENCIES:
        # Run one input frequency
        print(f"chain: {options.corner} {frequency / 1e9:.1f} GHz, running", flush=True)
        text, stop, vdd_logic = deck(options.corner, frequency)
        run_folder = folder / f"f{frequency / 1e6:.0f}mhz"
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        try:
            kit.run(text, run_folder)
        except kit.SimulationError as error:
            # Count a run that ngspice could not finish as a failed step
            print(f"chain: {options.corner} {frequency / 1e9:.1f} GHz, not finished ({error})", flush=True)
            failures += 1
            unfinished += 1
            if failures >= FAILURES_TO_STOP:
                break
            continue
        data = read_raw(run_folder / "chain.raw")
        start, end = stop - (WINDOW_CYCLES + 1) / frequency, stop - 1 / frequency

        # Judge the counts and the lv voltages
        passed, stages = count_correct(data, frequency, vdd_logic, start, end)
        step_lv, step_lv_node = lv_maximum(data)
        lv_max = max(lv_max, step_lv)
        marks = " ".join(f"{name} {'ok' if good else 'wrong'}" for name, good in stages.items())
        seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        print(f"chain: {options.corner} {frequency / 1e9:.1f} GHz, {marks}, "
              f"lv peak {step_lv:.3f} V on {step_lv_node}, {seconds:.0f} s", flush=True)

        # Take the supplies at the power frequency
        if frequency == POWER_FREQUENCY:
            time = vector(data, "time")
            figures["p_cml_div2_mw"] = 1e3 * supply_power(time, [(vdd, vector(data, "i(vcml)"))], start, end)
            figures["p_cml_to_cmos_mw"] = 1e3 * supply_power(
                time, [(vdd_logic, vector(data, "i(vcmos)"))], start, end)
            figures["duty_pct"] = 100 * duty(data, vdd_logic, start, end)

        if passed and failures == 0:
            highest = frequency
        failures = failures if passed else failures + 1
        if failures >= FAILURES_TO_STOP:
            break

    # Report the figures
    print(f"f_max_counted_ghz = {highest / 1e9 if highest else 0.0:.2f}")
    print(f"v_lv_max = {lv_max:.3f}")
    print(f"steps_not_finished = {unfinished}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")


if __name__ == "__main__":
    main()
