#!/usr/bin/env python3
"""level_up bench: up and dn path match, delays, narrowest pulse and power"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, measure  # noqa: E402
from errclk.start import deck as power_up, sequence  # noqa: E402

CELLS = ["pfd", "level_up", "pump_prop", "pump_st", "bias_gen"]
PERIOD = 4e-9
FIRST_EDGE = 1.3e-9
STEP = "5p"

# Pulse widths at the level_up input, one pulse each in a single transient
# The gap holds the cell's fall delay of about 1.1 ns at ss_hot after the widest pulse.
WIDTHS_PS = list(range(60, 381, 20))
PULSE_GAP = 3e-9
PULSE_STEP = "20p"

# Width transfer, from the pfd's reset pulse at ss_hot to 0.5 ns more
TRANSFER_WIDTHS_PS = [300, 800]
TRANSFER_GAP = 4e-9
TRANSFER_STEP = "5p"
MIN_WIDTH_SPAN = 100e-12

# Pumps at msel code 2 as the load, outputs held at mid-rail
LOADS = """
xbias 0 vdd 0 iprop ist vmid vdd 0 bias_gen
xprop up_h upb_h dn_h dnb_h vdd iprop prop_out vdd 0 pump_prop
xst up_h upb_h dn_h dnb_h vdd ist st_out vdd 0 pump_st
vprop prop_out 0 {vdd/2}
vst st_out 0 {vdd/2}
"""

MATCH_DECK = """* level_up bench, up and dn paths at zero phase error
{header}
{cells}
vdd_logic vdd_logic 0 {{vdd_logic}}
vdd vdd 0 {{vdd}}
vshift vdd_shift 0 {{vdd}}

* Reference and feedback through 100 ohm, 50 ps edges, no phase error
vref ref_source 0 pulse(0 {{vdd_logic}} {first} 50p 50p {high} {period})
rref ref_source ref 100
vfb fb_source 0 pulse(0 {{vdd_logic}} {first} 50p 50p {high} {period})
rfb fb_source fb 100

* Reset from the logic for the first 0.5 ns
vrst rst 0 pwl(0 {{vdd_logic}} 0.5n {{vdd_logic}} 0.55n 0)

xpfd ref fb rst up dn phase_good vdd_logic 0 pfd
xlu_up up up_h upb_h vdd_logic vdd_shift 0 level_up
xlu_dn dn dn_h dnb_h vdd_logic vdd_shift 0 level_up
* A kit flop stands for lock_detect's input
vlock_rst lock_rst 0 pwl(0 0 0.5n 0 0.55n {{vdd_logic}})
xlock lock_q ref phase_good lock_rst vdd_logic 0 sg13g2_dfrbpq_1
{loads}
.control
tran {step} {stop} 0 {step}
write match.raw v(ref) v(fb) v(up) v(dn) v(up_h) v(upb_h) v(dn_h) v(dnb_h) i(vshift)
.endc
.end
"""

PULSE_DECK = """* level_up bench, narrowest pulse
{header}
{cells}
vdd_logic vdd_logic 0 {{vdd_logic}}
vdd vdd 0 {{vdd}}

* Pulses through 100 ohm into the kit buffers that drive level_up in the pfd
vsource source 0 pwl({points})
rsource source drive 100
xpre pre drive vdd_logic 0 sg13g2_buf_1
xdrive_up up pre vdd_logic 0 sg13g2_buf_8
xdrive_dn dn pre vdd_logic 0 sg13g2_buf_8
xlu_up up up_h upb_h vdd_logic vdd 0 level_up
xlu_dn dn dn_h dnb_h vdd_logic vdd 0 level_up
{loads}
.control
tran {step} {stop} 0 {step}
write pulse.raw v(up) v(up_h) v(upb_h) v(dn_h) v(dnb_h)
.endc
.end
"""

# One block, whose operating point solves first time at every corner and crossing
STATIC_DECK = """* level_up bench, static supply current in both states
{header}
{cells}
vdd_logic vdd_logic 0 {{vdd_logic}}
vlow low 0 0
vhigh high 0 {{vdd_logic}}
vshift_low shift_low 0 {{vdd}}
vshift_high shift_high 0 {{vdd}}
xlu_low low out_low outb_low vdd_logic shift_low 0 level_up
xlu_high high out_high outb_high vdd_logic shift_high 0 level_up
.control
op
let static_low = -i(vshift_low) * {vdd}
let static_high = -i(vshift_high) * {vdd}
print static_low static_high v(out_low) v(outb_low) v(out_high) v(outb_high)
.endc
.end
"""


def log(text):
    print(f"level_up: {text}", file=sys.stderr, flush=True)


def setup(arguments):
    """Run folder, header with the kit's standard cells, cell netlists, corner and supplies."""
    folder, header, cells, corner, vdd, vdd_logic = kit.bench_setup("level_up", arguments.corner, arguments.out, CELLS)
    return folder, header + kit.stdcells(), cells, corner, vdd, vdd_logic


def run_deck(deck, folder):
    """Run a deck of more than one block from the power-up."""
    return kit.run(power_up(deck), folder)


# Measurements

def first_edge(t, v, level, rising, start):
    """Time of the first crossing of level after start, or raise."""
    times = measure.edges(t, v, level, rising=rising, start=start)
    if not len(times):
        raise measure.MeasureError(f"no {'rising' if rising else 'falling'} edge through {level:.3f} V after {start:.3e} s")
    return float(times[0])


def path_mismatch(edges):
    """Up-minus-dn delay at the switch gates for the turn-on and turn-off edges, and the worst magnitude.

    edges holds the times of ref and fb and of the four gate crossings. The up switch turns on as
    up_h rises and the dn switch as dnb_h falls.
    """
    rise = (edges["up_h_rise"] - edges["ref"]) - (edges["dnb_h_fall"] - edges["fb"])
    fall = (edges["up_h_fall"] - edges["ref"]) - (edges["dnb_h_rise"] - edges["fb"])
    return rise, fall, max(abs(rise), abs(fall))


def full_on_time(t, gates, vdd, start, stop, points=20000):
    """Time within [start, stop] when both pumps are fully steered to the output.

    gates maps up_h, upb_h, dn_h and dnb_h to their waveforms. Fully on means up_h and dn_h above
    90 % of vdd and upb_h and dnb_h below 10 %.
    """
    if not stop > start:
        raise measure.MeasureError("full_on_time needs stop after start")
    grid = np.linspace(start, stop, points)
    level = {name: np.interp(grid, t, gates[name]) for name in ("up_h", "upb_h", "dn_h", "dnb_h")}
    on = ((level["up_h"] > 0.9 * vdd) & (level["dn_h"] > 0.9 * vdd)
          & (level["upb_h"] < 0.1 * vdd) & (level["dnb_h"] < 0.1 * vdd))
    return float(np.count_nonzero(on)) * (stop - start) / (points - 1)


def pulse_passed(t, gates, vdd, start, stop):
    """True when both level_up instances reach full swing in the window and return to rest by its end."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"no samples in [{start:.3e}, {stop:.3e}]")
    window = {name: wave[inside] for name, wave in gates.items()}
    reached = (window["up_h"].max() > 0.9 * vdd and window["upb_h"].min() < 0.1 * vdd
               and window["dn_h"].max() > 0.9 * vdd and window["dnb_h"].min() < 0.1 * vdd)
    rested = (window["up_h"][-1] < 0.1 * vdd and window["upb_h"][-1] > 0.9 * vdd
              and window["dn_h"][-1] < 0.1 * vdd and window["dnb_h"][-1] > 0.9 * vdd)
    return bool(reached and rested)


def narrowest_passing(results):
    """Narrowest width from which every wider pulse passes, from (width, passed) pairs.

    The narrowest tested pulse must fail and the widest must pass, otherwise the sweep did not bracket
    the answer and no figure is given.
    """
    ordered = sorted(results)
    if len(ordered) < 2:
        raise measure.MeasureError("narrowest_passing needs two or more widths")
    if ordered[0][1]:
        raise measure.MeasureError(f"the narrowest pulse tried ({ordered[0][0]}) already passes")
    if not ordered[-1][1]:
        raise measure.MeasureError(f"the widest pulse tried ({ordered[-1][0]}) fails")
    index = len(ordered) - 1
    while index > 0 and ordered[index - 1][1]:
        index -= 1
    return ordered[index][0]


def pulse_width(t, v, level, start, stop, high=True):
    """Width of the first high pulse (or low pulse) through level within [start, stop], or raise."""
    leading = measure.edges(t, v, level, rising=high, start=start, stop=stop)
    if not len(leading):
        raise measure.MeasureError(f"no {'high' if high else 'low'} pulse through {level:.3f} V in [{start:.3e}, {stop:.3e}]")
    trailing = measure.edges(t, v, level, rising=not high, start=leading[0], stop=stop)
    if not len(trailing):
        raise measure.MeasureError(f"the pulse starting at {leading[0]:.3e} s does not end by {stop:.3e} s")
    return float(trailing[0] - leading[0])


def width_gain(pairs):
    """Output width difference over input width difference, from (input, output) width pairs.

    The narrowest and the widest input are taken. The inputs must lie at least MIN_WIDTH_SPAN apart.
    """
    if len(pairs) < 2:
        raise measure.MeasureError("width_gain needs two or more pulses")
    try:
        values = np.array(pairs, dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"width_gain needs (input, output) width pairs, got {pairs!r}") from error
    if values.ndim != 2 or values.shape[1] != 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError(f"width_gain needs positive finite (input, output) widths, got {pairs!r}")
    narrow, wide = values[np.argmin(values[:, 0])], values[np.argmax(values[:, 0])]
    if wide[0] - narrow[0] < MIN_WIDTH_SPAN:
        raise measure.MeasureError("width_gain needs input widths at least 100 ps apart")
    return float((wide[1] - narrow[1]) / (wide[0] - narrow[0]))


def worst_gain(gains):
    """The gain of a mapping of path to gain that lies farthest from one, with its path."""
    if not gains:
        raise measure.MeasureError("worst_gain needs one or more gains")
    if not all(np.isfinite(value) for value in gains.values()):
        raise measure.MeasureError(f"worst_gain got a gain that is not finite: {gains!r}")
    return max(gains.items(), key=lambda item: abs(item[1] - 1))


def pulse_points(widths_ps, vdd_logic, start, gap):
    """PWL points of one pulse a width, each width_ps wide at mid-rail with 50 ps edges."""
    points, time = ["0 0"], start
    for width in widths_ps:
        top = width * 1e-12 - 50e-12
        points += [f"{time:.6e} 0", f"{time + 50e-12:.6e} {vdd_logic}", f"{time + 50e-12 + top:.6e} {vdd_logic}",
                   f"{time + 100e-12 + top:.6e} 0"]
        time += gap
    return " ".join(points), time


# Runs

def run_match(folder, header, cells, vdd, vdd_logic):
    stop = FIRST_EDGE + PERIOD + 2.5e-9
    deck = MATCH_DECK.format(header=header, cells=cells, first=FIRST_EDGE, high=PERIOD / 2 - 50e-12, period=PERIOD,
                             loads=LOADS, step=STEP, stop=stop)
    run_deck(deck, folder)
    data = measure.read_raw(folder / "match.raw")
    t = sequence(data["time"])
    wave = {name: measure.vector(data, f"v({name})") for name in ("ref", "fb", "up", "dn", "up_h", "upb_h", "dn_h", "dnb_h")}

    # Take the second cycle, after the reset and the first comparison
    start = FIRST_EDGE + PERIOD - 0.3e-9
    found = {"ref": first_edge(t, wave["ref"], vdd_logic / 2, True, start),
             "fb": first_edge(t, wave["fb"], vdd_logic / 2, True, start)}
    for name in ("up", "dn"):
        found[f"{name}_rise"] = first_edge(t, wave[name], vdd_logic / 2, True, start)
        found[f"{name}_fall"] = first_edge(t, wave[name], vdd_logic / 2, False, start)
    for name in ("up_h", "upb_h", "dn_h", "dnb_h"):
        found[f"{name}_rise"] = first_edge(t, wave[name], vdd / 2, True, start)
        found[f"{name}_fall"] = first_edge(t, wave[name], vdd / 2, False, start)
    found["full_on"] = full_on_time(t, wave, vdd, start, stop)

    # Charge drawn from the level_up supply over one cycle, both instances
    found["energy"] = measure.supply_power(t, [(vdd, measure.vector(data, "i(vshift)"))], start, stop) * (stop - start)
    return found


def run_pulses(folder, header, cells, vdd, vdd_logic):
    points, stop = pulse_points(WIDTHS_PS, vdd_logic, 1e-9, PULSE_GAP)
    deck = PULSE_DECK.format(header=header, cells=cells, points=points, loads=LOADS, step=PULSE_STEP, stop=stop)
    run_deck(deck, folder)
    data = measure.read_raw(folder / "pulse.raw")
    t = sequence(data["time"])
    gates = {name: measure.vector(data, f"v({name})") for name in ("up_h", "upb_h", "dn_h", "dnb_h")}
    drive = measure.vector(data, "v(up)")
    results = []
    for index, width in enumerate(WIDTHS_PS):
        start = 1e-9 + index * PULSE_GAP - 0.2e-9
        stop_window = start + PULSE_GAP
        rises = measure.edges(t, drive, vdd_logic / 2, rising=True, start=start, stop=stop_window)
        falls = measure.edges(t, drive, vdd_logic / 2, rising=False, start=start, stop=stop_window)
        measured = (falls[0] - rises[0]) * 1e12 if len(rises) and len(falls) else 0.0
        results.append((width, measured, pulse_passed(t, gates, vdd, start, stop_window)))
    return results


def run_transfer(folder, header, cells, vdd, vdd_logic):
    """Width of the up path (up_h high) and the dn path (dnb_h low) for each transfer width."""
    points, stop = pulse_points(TRANSFER_WIDTHS_PS, vdd_logic, 1e-9, TRANSFER_GAP)
    deck = PULSE_DECK.format(header=header, cells=cells, points=points, loads=LOADS, step=TRANSFER_STEP, stop=stop)
    run_deck(deck, folder)
    data = measure.read_raw(folder / "pulse.raw")
    t = sequence(data["time"])
    drive, up_h, dnb_h = (measure.vector(data, f"v({name})") for name in ("up", "up_h", "dnb_h"))
    pairs = {"up": [], "dn": []}
    for index in range(len(TRANSFER_WIDTHS_PS)):
        start = 1e-9 + index * TRANSFER_GAP - 0.2e-9
        stop_window = start + TRANSFER_GAP
        measured = pulse_width(t, drive, vdd_logic / 2, start, stop_window)
        pairs["up"].append((measured, pulse_width(t, up_h, vdd / 2, start, stop_window)))
        pairs["dn"].append((measured, pulse_width(t, dnb_h, vdd / 2, start, stop_window, high=False)))
    return pairs


def run_static(folder, header, cells, vdd):
    text = kit.run(STATIC_DECK.format(header=header, cells=cells, vdd=vdd), folder)
    found = measure.measures(text, ["static_low", "static_high", "v(out_low)", "v(outb_low)", "v(out_high)", "v(outb_high)"])
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners(crossings=True)))
    parser.add_argument("--out", help="run folder, build/work/level_up/<corner> unless given")
    arguments = parser.parse_args()
    folder, header, cells, corner, vdd, vdd_logic = setup(arguments)
    log(f"corner {corner}, vdd {vdd} V, vdd_logic {vdd_logic} V, runs in {folder}")

    # Time both paths from the pfd inputs to the switch gates
    log("pfd and level_up at zero phase error")
    edges = run_match(folder / "match", header, cells, vdd, vdd_logic)
    rise, fall, worst = path_mismatch(edges)

    # Sweep the pulse width
    log(f"pulses of {WIDTHS_PS[0]} to {WIDTHS_PS[-1]} ps")
    pulses = run_pulses(folder / "pulses", header, cells, vdd, vdd_logic)
    narrowest = narrowest_passing([(measured, passed) for _, measured, passed in pulses])

    # Pass a width difference
    log(f"width transfer from {TRANSFER_WIDTHS_PS[0]} to {TRANSFER_WIDTHS_PS[-1]} ps")
    transfer = run_transfer(folder / "transfer", header, cells, vdd, vdd_logic)
    gains = {path: width_gain(pairs) for path, pairs in transfer.items()}
    _, worst_value = worst_gain(gains)

    # Check both static states
    log("static current in both states")
    static = run_static(folder / "static", header, cells, vdd)
    for state, out, outb in (("low", 0.0, vdd), ("high", vdd, 0.0)):
        if abs(static[f"v(out_{state})"] - out) > 0.05 * vdd or abs(static[f"v(outb_{state})"] - outb) > 0.05 * vdd:
            raise SystemExit(f"level_up: the {state} input does not give full output levels")

    # Print the figures
    print(f"delay_mismatch_ps = {worst * 1e12:.1f}")
    print(f"delay_mismatch_rise_ps = {rise * 1e12:.1f}")
    print(f"delay_mismatch_fall_ps = {fall * 1e12:.1f}")
    print(f"rise_ps = {(edges['up_h_rise'] - edges['up_rise']) * 1e12:.1f}")
    print(f"fall_ps = {(edges['up_h_fall'] - edges['up_fall']) * 1e12:.1f}")
    print(f"outb_fall_ps = {(edges['dnb_h_fall'] - edges['dn_rise']) * 1e12:.1f}")
    print(f"outb_rise_ps = {(edges['dnb_h_rise'] - edges['dn_fall']) * 1e12:.1f}")
    print(f"up_on_ps = {(edges['up_h_rise'] - edges['ref']) * 1e12:.1f}")
    print(f"dn_on_ps = {(edges['dnb_h_fall'] - edges['fb']) * 1e12:.1f}")
    print(f"pump_overlap_ps = {(min(edges['up_h_fall'], edges['dnb_h_rise']) - max(edges['up_h_rise'], edges['dnb_h_fall'])) * 1e12:.1f}")
    print(f"full_on_ps = {edges['full_on'] * 1e12:.1f}")
    for width, measured, passed in pulses:
        print(f"pulse_{width}_passed = {int(passed)}")
    print(f"narrowest_pulse_ps = {narrowest:.0f}")
    print(f"width_gain_up = {gains['up']:.3f}")
    print(f"width_gain_dn = {gains['dn']:.3f}")
    print(f"width_gain_worst = {worst_value:.3f}")
    print(f"power_up_dn_mw = {edges['energy'] * 125e6 * 1e3:.3f}")
    print(f"static_nw = {max(static['static_low'], static['static_high']) * 1e9:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
