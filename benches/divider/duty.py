#!/usr/bin/env python3
"""cml_to_cmos duty cycle bench"""

import argparse
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import divider  # noqa: E402
from errclk import kit  # noqa: E402
from errclk.measure import MeasureError, supply_power, vector  # noqa: E402
from errclk.start import deck as power_up  # noqa: E402

# clk4 over the lock range (2.0 to 4.0 GHz at the ring), then a quarter of the check frequency
LOCK_FREQUENCIES = [0.5e9, 0.75e9, 1.0e9]
START = 6e-9
END = 11.5e-9
WINDOW_PERIODS = 4
SWING = 0.35
EDGE = 25e-12


def window_end(frequency):
    """End of the measured window, which holds at least WINDOW_PERIODS periods of clk4."""
    return max(END, START + WINDOW_PERIODS / frequency)


def without(cells, name):
    """The cell netlists less one subcircuit, which the deck takes from its own file."""
    return re.sub(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", "", cells)


def deck(header, cells, cell, vdd, frequency):
    """The second cml_div2 at twice the clk4 frequency, then cml_to_cmos into tspc_divm, from the power-up."""
    period = 1 / (2 * frequency)
    low, high = vdd - SWING, vdd
    pulse = f"{period / 2} {EDGE} {EDGE} {period / 2 - EDGE} {period}"
    lines = [
        f"* cml_to_cmos duty at {frequency / 1e9:.3f} GHz",
        header.rstrip(),
        without(cells, "cml_to_cmos").rstrip(),
        f".include {cell}",
        "vsupply vdd 0 {vdd}",
        "vlogic vdd_logic 0 {vdd_logic}",
        "vcml vdd_cml 0 {vdd}",
        "vcmos vdd_cmos 0 {vdd_logic}",
        "vtspc vdd_tspc 0 {vdd_logic}",
        "",
        "* first divider output through about its load resistance, inp on div1n, which rests high",
        f"vlevelp level_p 0 {high}",
        f"vsourcep source_p level_p pulse(0 {low - high} {pulse})",
        f"vleveln level_n 0 {low}",
        f"vsourcen source_n level_n pulse(0 {high - low} {pulse})",
        f"rsourcep source_p inp {divider.SOURCE_RESISTANCE}",
        f"rsourcen source_n inn {divider.SOURCE_RESISTANCE}",
        "",
        "* one reset through 1 kohm holds both dividers through the power-up, as the controller does",
        "vrstn rst_n_source 0 pwl(0 0 0.5n 0 0.55n {vdd_logic})",
        "rrstn rst_n_source rst_n 1k",
        "* wired as the second stage, resting mid-swing",
        "xcml inp inn rst_n div2n div2p div2n vdd_cml vdd_logic 0 cml_div2",
        "xcmos div2p div2n clk4 vdd_cml vdd_cmos 0 cml_to_cmos",
        "xdivm clk4 0 vdd_tspc 0 rst_n fb vdd_tspc 0 tspc_divm",
        ".options method=trap",
        f".tran {divider.MAX_STEP} {window_end(frequency) + 0.5e-9} 0 {divider.MAX_STEP}",
        ".control", "run", "write duty.raw v(clk4) v(div2p) v(div2n) i(vcmos)", ".endc", ".end",
    ]
    return power_up("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners(crossings=True)))
    parser.add_argument("--cell", type=Path, default=ROOT / "spice" / "cml_to_cmos.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "work" / "divider" / "duty")
    options = parser.parse_args()
    folder, header, cells, corner, vdd, vdd_logic = divider.setup("divider", options.corner, options.out / options.corner)
    band, _, check = divider.top_drive(header, cells, folder / "rings")
    print(f"duty: {corner} band {band} plus 10 % gives {check / 4e9:.3f} GHz at clk4", flush=True)

    # Measure clk4 against the divider output that drives it
    worst = 0.0
    for frequency in LOCK_FREQUENCIES + [check / 4]:
        run_folder = options.out / f"{options.cell.stem}_{corner}_{frequency / 1e6:.0f}mhz"
        kit.run(deck(header, cells, options.cell.resolve(), vdd, frequency), run_folder)
        data = divider.read_run(run_folder / "duty.raw")
        difference = {"time": vector(data, "time"),
                      "v(input)": vector(data, "v(div2p)") - vector(data, "v(div2n)") + vdd_logic / 2}
        end = window_end(frequency)
        output = 100 * divider.duty(data, vdd_logic, START, end)
        source = 100 * divider.duty(difference, vdd_logic, START, end, name="input")
        power = 1e3 * supply_power(vector(data, "time"), [(vdd_logic, vector(data, "i(vcmos)"))], START, end)
        worst = max(worst, abs(output - 50))
        print(f"duty: {corner} clk4 {frequency / 1e9:.2f} GHz, out {output:.2f} %, "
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
