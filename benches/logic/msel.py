#!/usr/bin/env python3
"""msel from the RTL checked on tspc_divm and bias_gen"""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, start  # noqa: E402
from errclk.coldstart import MODULES, N_VALUES, RTL  # noqa: E402
from errclk.measure import edges, read_raw, vector  # noqa: E402

MSEL_TEST = ROOT / "tests" / "logic" / "msel_tb.sv"
CELLS = ["tspc_divm", "tspc_div2", "bias_gen", "level_up", "pump_prop", "pump_st"]
F_REF = 125e6

# tspc_divm runs at M f_ref in lock, so fb must come out at f_ref
RESET_CYCLES = 6
OUTPUT_PERIODS = 6

# bias_gen: one power-up a code, each code held from the start, read 2.3 to 2.5 us after vdd is up
READ_END = 0.5e-6
AVERAGE = 0.2e-6
UNIT_CURRENT = 10e-6
CURRENT_TOLERANCE = 0.05


class MselError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Codes from the RTL

def parse_codes(log):
    """{N: msel} from the Icarus run; every N once, each code 0 to 7."""
    found = {}
    for n, code in re.findall(r"(?m)^msel_code_n(\d+) = (\S+)\s*$", log):
        if not code.isdigit() or int(code) > 7:
            raise MselError(f"msel for N = {n} reads {code!r}")
        if int(n) in found:
            raise MselError(f"msel for N = {n} printed twice")
        found[int(n)] = int(code)
    if sorted(found) != list(N_VALUES):
        raise MselError(f"the RTL run gave msel for N = {sorted(found)}, not {list(N_VALUES)}")
    return found


def rtl_codes(folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "msel.vvp"
    sources = [str(RTL / f"{name}.sv") for name in MODULES]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), "-s", "msel_tb",
                               str(MSEL_TEST), *sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MselError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MselError(f"vvp failed with exit code {ran.returncode}")
    return parse_codes(ran.stdout)


# Divide ratio of tspc_divm

def divider_deck(header, cells, code):
    modulus = 4 + code
    clock = modulus * F_REF
    period = 1 / clock
    release = (RESET_CYCLES + 0.25) * period
    stop = release + (OUTPUT_PERIODS * modulus + 2) * period
    bits = [(code >> index) & 1 for index in range(3)]
    lines = [
        f"* tspc_divm at msel {code}, clk {clock / 1e9:.3f} GHz",
        header.rstrip(),
        kit.stdcells().rstrip(),
        cells.rstrip(),
        "vsupply vdd 0 {vdd}",
        "vlogic vdd_logic 0 {vdd_logic}",
        "",
        "* clk with 50 ps edges through about the output resistance of a x4 inverter",
        f"vclk clk_source 0 pulse(0 {{vdd_logic}} {period / 2} 50p 50p {period / 2 - 50e-12} {period})",
        "rclk clk_source clk 250",
        "",
        "* reset released in a low half of clk, msel from the controller through 1 kohm",
        f"vrst rst_source 0 pwl(0 0 {release - 25e-12} 0 {release + 25e-12} {{vdd_logic}})",
        "rrst rst_source rst_n 1k",
        *[f"vmsel{index} msel_source{index} 0 {'{vdd_logic}' if bit else 0}\n"
          f"rmsel{index} msel_source{index} msel{index} 1k" for index, bit in enumerate(bits)],
        "",
        "xdivm clk msel0 msel1 msel2 rst_n fb vdd_logic 0 tspc_divm",
        "",
        "* loads: tspc_div2 and the PFD flop clock pin",
        "xdiv2 fb rst_n fb2 vdd_logic 0 tspc_div2",
        "xpfd flop_q flop_qb fb flop_qb rst_n vdd_logic 0 sg13g2_dfrbp_1",
        ".options method=trap",
        f".tran {period / 100} {stop} 0 {period / 60}",
        ".control",
        "run",
        "write divider.raw v(clk) v(fb)",
        ".endc",
        ".end",
    ]
    return start.deck("\n".join(lines) + "\n"), release, clock


def divide_ratio(time, clk, fb, release, vdd_logic):
    """(clk edges in every fb period, mean ratio) after the reset release."""
    level = vdd_logic / 2
    clk_edges = edges(time, clk, level, start=release)
    fb_edges = edges(time, fb, level, start=release, hysteresis=0.2 * vdd_logic)
    if len(fb_edges) < 3:
        raise MselError(f"fb has {len(fb_edges)} rising edges after reset, too few for a ratio")
    counts = [int(np.count_nonzero((clk_edges >= first) & (clk_edges < second)))
              for first, second in zip(fb_edges[:-1], fb_edges[1:])]
    return counts, float(np.mean(np.diff(fb_edges)) / np.mean(np.diff(clk_edges)))


# Pump references of bias_gen

def bias_deck(header, cells, code):
    stop = READ_END + 10e-9

    # Average the reading over 0.2 us, because trap can ring point to point in the sensed currents.
    window = f"from={start.READY + READ_END - AVERAGE:.4e} to={start.READY + READ_END:.4e}"
    reads = f"meas tran iprop_0 avg i(vpropsense) {window}\nmeas tran ist_0 avg i(vstsense) {window}"
    sources = "\n".join(f"vmsel{bit} msel_source{bit} 0 {'{vdd_logic}' if code >> bit & 1 else 0}\n"
                        f"rmsel{bit} msel_source{bit} msel{bit} 250\n"
                        f"xshift{bit} msel{bit} msel_high{bit} mselb_high{bit} vdd_logic vdd vss level_up"
                        for bit in range(3))
    return start.deck(f"""* bias_gen pump references at msel {code}
{header.rstrip()}
{cells.rstrip()}
vsupply vdd 0 {{vdd}}
vlogic vdd_logic 0 {{vdd_logic}}
vground vss 0 0

* msel from the controller, rising with its supply, through 250 ohm and level_up as on chip
{sources}
xbias msel_high0 msel_high1 msel_high2 iprop ist vmid vdd vss bias_gen

* both pumps enabled and idle, outputs held at mid-rail, references sensed
vpropsense iprop ipropin 0
vstsense ist istin 0
xpumpprop vss vdd vss vdd vdd ipropin pumpout vdd vss pump_prop
xpumpst vss vdd vss vdd vdd istin pumpout vdd vss pump_st
vpumpout pumpout 0 {{vdd/2}}

.control
set noaskquit
tran 10n {stop:.4e} 0 10n
{reads}
.endc
.end
""")


def bias_currents(log, count):
    """(iprop, ist) in A for each code from the measures in the log."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(iprop_\d+|ist_\d+)\s*=\s*(\S+)", log):
        found[name] = float(value)
    currents = []
    for index in range(count):
        if f"iprop_{index}" not in found or f"ist_{index}" not in found:
            raise MselError(f"the bias run measured no currents for code {index}")
        currents.append((found[f"iprop_{index}"], found[f"ist_{index}"]))
    return currents


def judge(n, code, counts, ratio, currents):
    """Failed checks of one N: divide ratio N/4 and both references (N/4) x 10 uA."""
    m = n // 4
    failed = []
    if code != m - 4:
        failed.append(f"msel {code}, not {m - 4}")
    if not counts or any(count != m for count in counts):
        failed.append(f"clk edges per fb period {sorted(set(counts))}, not {m}")
    if abs(ratio - m) > 0.01:
        failed.append(f"ratio {ratio:.3f}, not {m}")
    for name, current in zip(("iprop", "ist"), currents):
        if abs(current / (m * UNIT_CURRENT) - 1) > CURRENT_TOLERANCE:
            failed.append(f"{name} {current * 1e6:.2f} uA, not {m * 10} uA")
    return failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners(crossings=True)))
    parser.add_argument("--folder", type=Path, default=None)
    arguments = parser.parse_args()
    folder, header, cells, corner, _, vdd_logic = kit.bench_setup(
        "logic", arguments.corner, arguments.folder or ROOT / "build" / "work" / "logic" / f"msel_{arguments.corner}",
        CELLS)
    folder = Path(folder).resolve()

    # Take the codes from the RTL
    print("msel: codes from the RTL in Icarus", flush=True)
    codes = rtl_codes(folder / "rtl")
    for n in N_VALUES:
        print(f"msel_code_n{n} = {codes[n]}", flush=True)

    # Divide by each code on transistors
    failures = 0
    ratios = {}
    for n in N_VALUES:
        code = codes[n]
        text, release, clock = divider_deck(header, cells, code)
        run_folder = folder / f"divider_msel{code}"
        print(f"msel: tspc_divm at msel {code}, clk {clock / 1e9:.3f} GHz", flush=True)
        kit.run(text, run_folder)
        data = read_raw(run_folder / "divider.raw")
        ratios[n] = divide_ratio(start.sequence(vector(data, "time")), vector(data, "v(clk)"), vector(data, "v(fb)"),
                                 release, vdd_logic)

    # Pump references, one power-up for each code
    currents = {}
    for n in N_VALUES:
        print(f"msel: bias_gen references at msel {codes[n]} through level_up", flush=True)
        log = kit.run(bias_deck(header, cells, codes[n]), folder / f"bias_msel{codes[n]}")
        currents[n] = bias_currents(log, 1)[0]

    for n in N_VALUES:
        counts, ratio = ratios[n]
        iprop, ist = currents[n]
        failed = judge(n, codes[n], counts, ratio, (iprop, ist))
        failures += len(failed)
        print(f"ratio_n{n} = {ratio:.4f}")
        print(f"iprop_ua_n{n} = {iprop * 1e6:.3f}")
        print(f"ist_ua_n{n} = {ist * 1e6:.3f}")
        verdict = "; ".join(failed) if failed else f"divides by {n // 4}, references {n // 4 * 10} uA"
        print(f"  N = {n}: {verdict}", flush=True)
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    print(f"msel_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # a run that cannot complete fails
        print(f"msel: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(2)
