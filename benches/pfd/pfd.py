#!/usr/bin/env python3
"""PFD and level shifter bench."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
from errclk import kit, measure  # noqa: E402

PERIOD = 8e-9
START = 1e-9
CYCLES = 2
ERRORS_PS = [-200, -100, -50, 0, 50, 100, 200]
WIDTHS_PS = [150, 200, 250, 300, 400]
MSEL = "0 vdd 0"

LOADS = """
* Pumps at msel code 2 as the load, outputs held at mid-rail
xbias {msel} iprop ist vmid vdd 0 bias_gen
xprop up_h upb_h dn_h dnb_h vdd iprop prop_out vdd 0 pump_prop
xst up_h upb_h dn_h dnb_h vdd ist st_out vdd 0 pump_st
vprop prop_out 0 {{vdd/2}}
vst st_out 0 {{vdd/2}}
"""

PFD_BENCH = """
* Supplies
vdd_logic vdd_logic 0 {{vdd_logic}}
vdd vdd 0 {{vdd}}
vshift vdd_shift 0 {{vdd}}

* Clocks through 100 ohm, 50 ps edges
vref ref_source 0 pulse(0 {{vdd_logic}} {ref_delay} 50p 50p 3.95n 8n)
rref ref_source ref 100
vfb fb_source 0 pulse(0 {{vdd_logic}} {fb_delay} 50p 50p 3.95n 8n)
rfb fb_source fb 100

* Reset from the logic for the first 0.5 ns
vrst rst 0 pwl(0 {{vdd_logic}} 0.5n {{vdd_logic}} 0.55n 0)

xpfd ref fb rst up dn vdd_logic 0 pfd
xshift_up up up_h upb_h vdd_logic vdd_shift 0 level_up
xshift_dn dn dn_h dnb_h vdd_logic vdd_shift 0 level_up
{loads}
.control
tran 2p {stop} 0 2p
write {raw} v(up) v(dn) v(up_h) v(upb_h) v(dn_h) v(dnb_h) v(xshift_up.inb) v(xshift_dn.inb) i(vshift) i(vdd_logic) i(vprop)
.endc
.end
"""

PULSE_BENCH = """
* Supplies
vdd_logic vdd_logic 0 {{vdd_logic}}
vdd vdd 0 {{vdd}}

* Pulse through the same kit buffer that drives level_up in the pfd
vsource source 0 pulse(0 {{vdd_logic}} 0.5n 50p 50p {top} 2n)
rsource source drive 100
xdrive_up up drive vdd_logic 0 sg13g2_buf_8
xdrive_dn dn drive vdd_logic 0 sg13g2_buf_8
xshift_up up up_h upb_h vdd_logic vdd 0 level_up
xshift_dn dn dn_h dnb_h vdd_logic vdd 0 level_up
{loads}
.control
tran 1p 4.5n 0 1p
write {raw} v(up) v(up_h) v(upb_h) v(dn_h) v(dnb_h) v(xshift_up.inb)
.endc
.end
"""


def netlists():
    cells = ["pfd", "level_up", "pump_prop", "pump_st", "bias_gen"]
    return "".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in cells)


def crossing(t, a, b, start):
    """Return the voltage where a and b cross first after start."""
    difference = a - b
    for index in np.nonzero(t >= start)[0]:
        if index and np.sign(difference[index]) != np.sign(difference[index - 1]):
            fraction = difference[index - 1] / (difference[index - 1] - difference[index])
            return float(a[index - 1] + fraction * (a[index] - a[index - 1]))
    raise measure.MeasureError(f"no crossing after {start}")


def last_edge(t, v, level, rising, start):
    times = measure.edges(t, v, level, rising=rising, start=start)
    if not len(times):
        raise measure.MeasureError(f"no {'rising' if rising else 'falling'} edge through {level:.2f} V")
    return float(times[0])


def run_pfd(corner, levels, error_ps, folder):
    """Run one phase error and return the edge times, overlap and charges of the last cycle."""
    vdd, vdd_logic = levels
    ref_delay = START + 0.3e-9
    stop = START + CYCLES * PERIOD
    window = START + (CYCLES - 1) * PERIOD
    deck = "* pfd bench\n" + kit.header(corner) + kit.stdcells() + netlists()
    deck += PFD_BENCH.format(ref_delay=ref_delay, fb_delay=ref_delay + error_ps * 1e-12, stop=stop,
                             raw="pfd.raw", loads=LOADS.format(msel=MSEL))
    kit.run(deck, folder)
    data = measure.read_raw(Path(folder) / "pfd.raw")
    t = data["time"]
    v = {name: measure.vector(data, f"v({name})") for name in ["up", "dn", "up_h", "upb_h", "dn_h", "dnb_h"]}

    # Take edges of the last cycle
    found = {}
    for name in ["up_h", "dn_h", "upb_h", "dnb_h"]:
        found[f"{name}_rise"] = last_edge(t, v[name], vdd / 2, True, window)
        found[f"{name}_fall"] = last_edge(t, v[name], vdd / 2, False, window)
    for name in ["up", "dn"]:
        found[f"{name}_rise"] = last_edge(t, v[name], vdd_logic / 2, True, window)
        found[f"{name}_fall"] = last_edge(t, v[name], vdd_logic / 2, False, window)

    # Time both pump switches are fully on
    inside = t >= window
    full = (v["up_h"] > 0.9 * vdd) & (v["dnb_h"] < 0.1 * vdd) & inside
    found["full_on"] = float(np.sum(np.diff(t)[full[:-1]]))

    # Net pump charge and supply power over the last cycle
    last = inside
    found["charge"] = float(np.trapezoid(measure.vector(data, "i(vprop)")[last], t[last]))
    found["power"] = measure.supply_power(t, [(vdd, measure.vector(data, "i(vshift)")),
                                              (vdd_logic, measure.vector(data, "i(vdd_logic)"))], window, stop)
    found["inb_peak"] = float(max(np.max(measure.vector(data, f"v(xshift_{side}.inb)")[last]) for side in ["up", "dn"]))
    found["in_peak"] = float(max(np.max(v["up"][last]), np.max(v["dn"][last])))
    found["crossing_rise"] = crossing(t, v["up_h"], v["upb_h"], found["up_rise"])
    found["crossing_fall"] = crossing(t, v["up_h"], v["upb_h"], found["up_fall"])
    return found


def run_pulse(corner, levels, width_ps, folder):
    """Drive level_up with one pulse and return the input and output widths, or None if it was lost."""
    vdd, vdd_logic = levels

    # Set the source's flat top so the pulse is width_ps wide at mid-rail
    top = width_ps * 1e-12 - 50e-12
    deck = "* level_up pulse bench\n" + kit.header(corner) + kit.stdcells() + netlists()
    deck += PULSE_BENCH.format(top=top, raw="pulse.raw", loads=LOADS.format(msel=MSEL))
    kit.run(deck, folder)
    data = measure.read_raw(Path(folder) / "pulse.raw")
    t = data["time"]
    start = 2.4e-9
    up, up_h, dnb_h = (measure.vector(data, f"v({name})") for name in ["up", "up_h", "dnb_h"])
    width_in = last_edge(t, up, vdd_logic / 2, False, start) - last_edge(t, up, vdd_logic / 2, True, start)

    # Count the pulse as passed only when both pump switches reach full gate drive
    late = t >= start
    if np.max(up_h[late]) < 0.9 * vdd or np.min(dnb_h[late]) > 0.1 * vdd:
        return width_in, None
    width_out = last_edge(t, up_h, vdd / 2, False, start) - last_edge(t, up_h, vdd / 2, True, start)
    return width_in, width_out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--quick", action="store_true", help="zero phase error only")
    args = parser.parse_args()
    corner = kit.corners()[args.corner]
    levels = corner["vdd"], corner["params"]["vdd_logic"]
    vdd = levels[0]
    base = ROOT / "build" / "work" / "pfd2" / args.corner
    started = os.times()

    # Sweep the phase error
    results = {}
    for error_ps in [0] if args.quick else ERRORS_PS:
        print(f"pfd: phase error {error_ps} ps at {args.corner}", flush=True)
        results[error_ps] = run_pfd(args.corner, levels, error_ps, base / f"error_{error_ps}")

    # Report the reset pulse and level_up at zero error
    zero = results[0]
    overlap = min(zero["up_h_fall"], zero["dn_h_fall"]) - max(zero["up_h_rise"], zero["dn_h_rise"])
    print(f"reset_pulse_ps = {overlap * 1e12:.1f}")
    print(f"reset_full_on_ps = {zero['full_on'] * 1e12:.1f}")
    print(f"level_up_rise_ps = {(zero['up_h_rise'] - zero['up_rise']) * 1e12:.1f}")
    print(f"level_up_fall_ps = {(zero['up_h_fall'] - zero['up_fall']) * 1e12:.1f}")
    print(f"level_up_outb_fall_ps = {(zero['upb_h_fall'] - zero['up_rise']) * 1e12:.1f}")
    print(f"level_up_outb_rise_ps = {(zero['upb_h_rise'] - zero['up_fall']) * 1e12:.1f}")
    print(f"crossing_rise_offset_v = {zero['crossing_rise'] - vdd / 2:.3f}")
    print(f"crossing_fall_offset_v = {zero['crossing_fall'] - vdd / 2:.3f}")
    print(f"lv_peak_v = {max(zero['inb_peak'], zero['in_peak']):.3f}")
    print(f"power_pfd_level_up_mw = {zero['power'] * 1e3:.3f}")

    # Report the phase-to-width transfer
    if not args.quick:
        for error_ps in ERRORS_PS:
            case = results[error_ps]
            net = (case["up_h_fall"] - case["up_h_rise"]) - (case["dn_h_fall"] - case["dn_h_rise"])
            label = f"m{-error_ps}" if error_ps < 0 else f"{error_ps}"
            print(f"transfer_{label}_ps = {net * 1e12:.1f}")
            print(f"charge_{label}_fc = {(case['charge'] - zero['charge']) * 1e15:.1f}")
        slope = (results[200]["charge"] - results[-200]["charge"]) / (results[50]["charge"] - results[-50]["charge"]) / 4
        print(f"charge_transfer_ratio_200_to_50 = {slope:.3f}")

    # Find the narrowest pulse that level_up passes
    if not args.quick:
        narrowest = None
        for width_ps in WIDTHS_PS:
            print(f"pfd: level_up pulse {width_ps} ps at {args.corner}", flush=True)
            width_in, width_out = run_pulse(args.corner, levels, width_ps, base / f"pulse_{width_ps}")
            shown = "lost" if width_out is None else f"{width_out * 1e12:.1f}"
            print(f"pulse_{width_ps}_in_ps = {width_in * 1e12:.1f}")
            print(f"pulse_{width_ps}_out_ps = {shown}")
            if width_out is not None and narrowest is None:
                narrowest = width_ps
        print(f"narrowest_pulse_ps = {narrowest if narrowest is not None else 'none'}")

    finished = os.times()
    print(f"cpu_s = {finished.children_user + finished.children_system - started.children_user - started.children_system:.1f}")


if __name__ == "__main__":
    main()
