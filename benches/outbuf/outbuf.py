#!/usr/bin/env python3
"""cml_outbuf bench"""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, measure  # noqa: E402

FREQUENCIES = (2.0e9, 3.0e9, 4.0e9)
POWER_FREQUENCY = 3.0e9
DUTY_FREQUENCY = 4.0e9
INPUT_SWING = 0.35
SOURCE_OHMS = 100
SOURCE_EDGE = 50e-12
CYCLES = 24
SETTLE_CYCLES = 8
STEPS_PER_CYCLE = 200
INPUT_FREQUENCY = 3.0e9

# 11.5 um square cap_cmim is 200 fF at tt
LOAD = "cap_cmim w=11.5u l=11.5u"


def log(text):
    print(f"outbuf: {text}", file=sys.stderr, flush=True)


def setup(arguments):
    """Folder, header, cell netlist, corner and supply, from sign-off or from the project's own files."""
    if signoff := kit.from_signoff():
        # the supply comes with the corner from sign-off, whose name may be one the project never named
        if not os.environ.get("SIGNOFF_VDD"):
            raise SystemExit("outbuf: sign-off set no SIGNOFF_VDD")
        return *signoff, float(os.environ["SIGNOFF_VDD"])
    corner = arguments.corner
    vdd = float(kit.corners(crossings=True)[corner]["vdd"])
    cells = (ROOT / "spice" / "cml_outbuf.spice").read_text()
    name = corner + ("" if arguments.seed is None else f"_seed{arguments.seed}")
    name += "_sine" if arguments.drive == "sine" else ""
    folder = Path(arguments.out or ROOT / "build" / "work" / "outbuf" / name)
    if arguments.seed is None:
        return folder, kit.header(corner), cells, corner, vdd

    # Swap in the mismatch sections with the chosen seed
    header = kit.header(corner, mismatch=True)
    if ".option seed=1" not in header:
        raise SystemExit("outbuf: the kit header has no seed line to replace")
    return folder, header.replace(".option seed=1", f".option seed={arguments.seed}"), cells, corner, vdd


def clock_wave(vdd, period, invert):
    """PWL points of the CML clock, starting balanced at mid-swing."""
    high, low = vdd, vdd - INPUT_SWING
    if invert:
        high, low = low, high
    points = [(0.0, (high + low) / 2), (SOURCE_EDGE / 2, high)]
    for cycle in range(CYCLES):
        start = cycle * period + SOURCE_EDGE / 2
        points += [(start + period / 2 - SOURCE_EDGE, high), (start + period / 2, low),
                   (start + period - SOURCE_EDGE, low), (start + period, high)]
    return " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points)


def sources(vdd, period, drive):
    if drive == "sine":
        middle = vdd - INPUT_SWING / 2
        return (f"vsourcep sourcep 0 sin({middle} {INPUT_SWING / 2} {1 / period})\n"
                f"vsourcen sourcen 0 sin({middle} {-INPUT_SWING / 2} {1 / period})")
    return (f"vsourcep sourcep 0 pwl({clock_wave(vdd, period, False)})\n"
            f"vsourcen sourcen 0 pwl({clock_wave(vdd, period, True)})")


def transient_deck(header, cells, vdd, frequency, drive="trapezoid"):
    period = 1 / frequency
    step = period / STEPS_PER_CYCLE
    return f"""* cml_outbuf at {frequency / 1e9:.1f} GHz into 200 fF per side
{header}
{cells}
.options method=trap

vdd vdd 0 {vdd}

* The ring's last stage is stood in for by two sources behind 100 ohm.
* They start balanced so that the pair's self-heating starts symmetric.
{sources(vdd, period, drive)}
rsourcep sourcep inp {SOURCE_OHMS}
rsourcen sourcen inn {SOURCE_OHMS}

xbuffer inp inn outp outn vdd 0 cml_outbuf

* The kit capacitor stands for the link's load
xloadp outp 0 {LOAD}
xloadn outn 0 {LOAD}

.control
tran {step} {CYCLES * period} 0 {step}
write tran.raw v(outp) v(outn) v(inp) v(inn) i(vdd)
.endc
.end
"""


def input_deck(header, cells, vdd):
    middle = vdd - INPUT_SWING / 2
    half = INPUT_SWING / 2
    omega = 2 * math.pi * INPUT_FREQUENCY
    lines = []
    for state, offset in (("balanced", 0.0), ("high", half), ("low", -half)):
        lines += [
            f"alter vinp dc = {middle + offset}",
            f"alter vinn dc = {middle - offset}",
            f"ac lin 1 {INPUT_FREQUENCY} {INPUT_FREQUENCY}",
            f"let input_p_{state} = imag(-i(vinp)) / ({omega} * 0.5)",
            f"let input_n_{state} = imag(i(vinn)) / ({omega} * 0.5)",
            f"print input_p_{state} input_n_{state}",
        ]
    control = "\n".join(lines)
    return f"""* cml_outbuf input capacitance
{header}
{cells}

vdd vdd 0 {vdd}
vinp inp 0 dc {middle} ac 0.5
vinn inn 0 dc {middle} ac 0.5 180

xbuffer inp inn outp outn vdd 0 cml_outbuf
xloadp outp 0 {LOAD}
xloadn outn 0 {LOAD}

.control
op
{control}
.endc
.end
"""


def transient_figures(data, frequency, vdd):
    period = 1 / frequency
    t = measure.vector(data, "time")
    outp = measure.vector(data, "v(outp)")
    outn = measure.vector(data, "v(outn)")
    start = SETTLE_CYCLES * period
    window = t >= start

    # Find the differential crossings
    difference = outp - outn
    rises = measure.edges(t, difference, 0.0, rising=True, start=start)
    falls = measure.edges(t, difference, 0.0, rising=False, start=start)
    cycles = len(rises) - 1
    if cycles < CYCLES - SETTLE_CYCLES - 3:
        raise measure.MeasureError(f"only {len(rises)} rising crossings at {frequency / 1e9:.1f} GHz")
    measured = cycles / (rises[-1] - rises[0])
    if abs(measured / frequency - 1) > 0.01:
        raise measure.MeasureError(f"output runs at {measured / 1e9:.3f} GHz, not {frequency / 1e9:.1f} GHz")

    # Average the high time over whole cycles
    duties = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise measure.MeasureError(f"{len(inside)} falling crossings in one cycle near {first * 1e9:.3f} ns")
        duties.append((inside[0] - first) / (second - first))

    # Take the single-ended swing of the weaker side
    swings = [np.max(side[window]) - np.min(side[window]) for side in (outp, outn)]
    high = np.max(outp[window])
    low = np.min(outp[window])

    # Locate the crossing level within the swing
    crossings = np.concatenate([rises, falls])
    levels = np.interp(crossings, t, outp)
    crossing = (np.mean(levels) - low) / (high - low)

    # Time the differential edge from 20 to 80 percent
    peak = np.max(np.abs(difference[window]))
    lower = measure.edges(t, difference, -0.6 * peak, rising=True, start=start)
    upper = measure.edges(t, difference, 0.6 * peak, rising=True, start=start)
    rise_times = [upper[upper > edge][0] - edge for edge in lower[:-1] if np.any(upper > edge)]

    figures = {
        "duty_pct": 100 * float(np.mean(duties)),
        "swing_mv": 1000 * float(min(swings)),
        "crossing_pct": 100 * float(crossing),
        "rise_ps": 1e12 * float(np.mean(rise_times)),
        "vhigh_v": float(high),
        "vlow_v": float(low),
    }

    # Average the supply over whole cycles
    stop = start + cycles * period
    power = measure.supply_power(t, [(vdd, measure.vector(data, "i(vdd)"))], start, stop)
    figures["power_mw"] = 1000 * power
    figures["supply_ma"] = 1000 * power / vdd
    return figures


def main():
    parser = argparse.ArgumentParser(description="cml_outbuf at 2.0, 3.0 and 4.0 GHz into 200 fF per side")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners(crossings=True)))
    parser.add_argument("--out", help="run folder, build/work/outbuf/<corner> unless given")
    parser.add_argument("--seed", type=int, help="use the kit's mismatch models with this seed")
    parser.add_argument("--drive", default="trapezoid", choices=("trapezoid", "sine"),
                        help="input waveform, 50 ps trapezoid edges or a sine like the ring's")
    arguments = parser.parse_args()
    folder, header, cells, corner, vdd = setup(arguments)
    log(f"corner {corner}, vdd {vdd} V, {arguments.drive} drive, runs in {folder}")

    # Run one transient a frequency
    results = {}
    for frequency in FREQUENCIES:
        name = f"{frequency / 1e9:.0f}ghz"
        run = folder / f"tran_{name}"
        log(f"transient at {frequency / 1e9:.1f} GHz in {run}")
        kit.run(transient_deck(header, cells, vdd, frequency, arguments.drive), run)
        results[frequency] = transient_figures(measure.read_raw(run / "tran.raw"), frequency, vdd)
        log(", ".join(f"{key} {value:.4g}" for key, value in results[frequency].items()))

    # Measure the input capacitance
    run = folder / "input"
    log(f"input capacitance at {INPUT_FREQUENCY / 1e9:.1f} GHz in {run}")
    text = kit.run(input_deck(header, cells, vdd), run)
    states = ("balanced", "high", "low")
    names = [f"input_{side}_{state}" for state in states for side in "pn"]
    capacitance = {name: value * 1e15 for name, value in measure.measures(text, names).items()}

    # Print the figures
    for frequency in FREQUENCIES:
        print(f"swing_mv_{frequency / 1e9:.0f}ghz = {results[frequency]['swing_mv']:.1f}")
        print(f"duty_pct_{frequency / 1e9:.0f}ghz = {results[frequency]['duty_pct']:.2f}")
    print(f"duty_pct = {results[DUTY_FREQUENCY]['duty_pct']:.2f}")
    print(f"crossing_pct = {results[DUTY_FREQUENCY]['crossing_pct']:.1f}")
    print(f"rise_ps = {results[DUTY_FREQUENCY]['rise_ps']:.1f}")
    print(f"supply_ma = {results[POWER_FREQUENCY]['supply_ma']:.3f}")
    print(f"power_mw = {results[POWER_FREQUENCY]['power_mw']:.2f}")
    print(f"input_ff_p = {capacitance['input_p_balanced']:.2f}")
    print(f"input_ff_n = {capacitance['input_n_balanced']:.2f}")
    print(f"input_ff_max = {max(capacitance.values()):.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
