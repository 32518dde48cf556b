#!/usr/bin/env python3
"""cml_to_cmos duty cycle bench"""

import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import divider  # noqa: E402
from errclk import kit  # noqa: E402
from errclk.measure import MeasureError, read_raw, supply_power, vector  # noqa: E402

# clk4 over the lock range (2.0 to 4.0 GHz at the ring), then a quarter of the check frequency
LOCK_FREQUENCIES = [0.5e9, 0.75e9, 1.0e9]
START = 6e-9
END = 11.5e-9
SWING = 0.35
EDGE = 25e-12


def deck(corner, cell, frequency):
    """One cml_div2 at twice the clk4 frequency, then cml_to_cmos into tspc_divm."""
    period = 1 / (2 * frequency)
    vdd, _ = divider.supplies(corner)
    low, high = vdd - SWING, vdd
    lines = [
        f"* cml_to_cmos duty at {frequency / 1e9:.3f} GHz",
        kit.header(corner).rstrip(),
        kit.stdcells().rstrip(),
        f".include {ROOT}/spice/cml_div2.spice",
        f".include {cell}",
        f".include {ROOT}/spice/tspc_divm.spice",
        "vcml vdd_cml 0 {vdd}",
        "vcmos vdd_cmos 0 {vdd_logic}",
        "vtspc vdd_tspc 0 {vdd_logic}",
        "",
        "* first divider output through about its load resistance",
        f"vsourcep source_p 0 pulse({low} {high} {period / 2} {EDGE} {EDGE} {period / 2 - EDGE} {period})",
        f"vsourcen source_n 0 pulse({high} {low} {period / 2} {EDGE} {EDGE} {period / 2 - EDGE} {period})",
        f"rsourcep source_p inp {divider.SOURCE_RESISTANCE}",
        f"rsourcen source_n inn {divider.SOURCE_RESISTANCE}",
        "",
        "* the divider released from reset, so the dynamic flops have an operating point",
        "vrstn rst_n 0 pwl(0 0 0.5n 0 0.55n {vdd_logic})",
        "xcml inp inn 0 div2p div2n vdd_cml 0 cml_div2",
        "xcmos div2p div2n clk4 vdd_cml vdd_cmos 0 cml_to_cmos",
        "xdivm clk4 0 vdd_tspc 0 rst_n fb vdd_tspc 0 tspc_divm",
        ".options method=trap",
        f".tran {divider.MAX_STEP} {END + 0.5e-9}",
        ".control", "run", "write duty.raw v(clk4) v(div2p) v(div2n) i(vcmos)", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners(crossings=True)))
    parser.add_argument("--cell", type=Path, default=ROOT / "spice" / "cml_to_cmos.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "work" / "divider" / "duty")
    options = parser.parse_args()
    _, vdd_logic = divider.supplies(options.corner)
    band, _, check = divider.top_drive(divider.models(options.corner), options.out / options.corner, kit.run)
    print(f"duty: {options.corner} band {band} plus 10 % gives {check / 4e9:.3f} GHz at clk4", flush=True)

    # Measure clk4 against the divider output that drives it
    worst = 0.0
    for frequency in LOCK_FREQUENCIES + [check / 4]:
        folder = options.out / f"{options.cell.stem}_{options.corner}_{frequency / 1e6:.0f}mhz"
        kit.run(deck(options.corner, options.cell.resolve(), frequency), folder)
        data = read_raw(folder / "duty.raw")
        difference = {"time": vector(data, "time"),
                      "v(input)": vector(data, "v(div2p)") - vector(data, "v(div2n)") + vdd_logic / 2}
        output = 100 * divider.duty(data, vdd_logic, START, END)
        source = 100 * divider.duty(difference, vdd_logic, START, END, name="input")
        power = 1e3 * supply_power(vector(data, "time"), [(vdd_logic, vector(data, "i(vcmos)"))], START, END)
        worst = max(worst, abs(output - 50))
        print(f"duty: {options.corner} clk4 {frequency / 1e9:.2f} GHz, out {output:.2f} %, "
              f"input {source:.2f} %, {power:.3f} mW", flush=True)
        print(f"duty_{'top' if frequency not in LOCK_FREQUENCIES else f'{frequency / 1e6:.0f}mhz'}_pct = {output:.2f}")
    print(f"duty_error_max_pct = {worst:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.SimulationError, MeasureError) as error:
        print(f"duty: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
