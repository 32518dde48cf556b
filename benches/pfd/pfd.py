#!/usr/bin/env python3
"""pfd bench: reset pulse, both pumps on together, and the phase-good thresholds"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, measure  # noqa: E402
from errclk.phase_good import (EDGE, FIRST_EDGE, GOOD_DECK, PERIOD, clock_points, good_threshold,  # noqa: E402, F401
                               run_deck, sampled_states, staircase, threshold)
from errclk.start import sequence  # noqa: E402

CELLS = ["pfd", "level_up", "pump_prop", "pump_st", "bias_gen"]
STEP = "5p"

# Phase errors for the transfer, fb minus ref
TRANSFER_PS = [-300, -100, 100, 300]

# Pumps at msel code 2 as the load, outputs held at mid-rail
LOADS = """
xbias 0 vdd 0 iprop ist vmid vdd 0 bias_gen
xprop up_h upb_h dn_h dnb_h vdd iprop prop_out vdd 0 pump_prop
xst up_h upb_h dn_h dnb_h vdd ist st_out vdd 0 pump_st
vprop prop_out 0 {vdd/2}
vst st_out 0 {vdd/2}
"""

PULSE_DECK = """* pfd bench, one phase error
{header}
{cells}
vlogic_pfd vdd_logic_pfd 0 {{vdd_logic}}
vdd_logic vdd_logic 0 {{vdd_logic}}
vdd vdd 0 {{vdd}}

* Reference and feedback through 100 ohm, 50 ps edges
vref ref_source 0 pulse(0 {{vdd_logic}} {ref_delay} 50p 50p {high} {period})
rref ref_source ref 100
vfb fb_source 0 pulse(0 {{vdd_logic}} {fb_delay} 50p 50p {high} {period})
rfb fb_source fb 100

* Reset from the logic for the first 0.5 ns
vrst rst 0 pwl(0 {{vdd_logic}} 0.5n {{vdd_logic}} 0.55n 0)

xpfd ref fb rst up dn phase_good vdd_logic_pfd 0 pfd
xlu_up up up_h upb_h vdd_logic vdd 0 level_up
xlu_dn dn dn_h dnb_h vdd_logic vdd 0 level_up

* A kit flop stands for lock_detect's input
vlock_rst lock_rst 0 pwl(0 0 0.5n 0 0.55n {{vdd_logic}})
xlock lock_q ref phase_good lock_rst vdd_logic 0 sg13g2_dfrbpq_1
{loads}
.control
tran {step} {stop} 0 {step}
write pulse.raw v(ref) v(fb) v(up) v(dn) v(up_h) v(upb_h) v(dn_h) v(dnb_h) v(xlu_up.inb) v(xlu_dn.inb) i(vlogic_pfd) i(vst) i(vprop)
.endc
.end
"""


def log(text):
    print(f"pfd: {text}", file=sys.stderr, flush=True)


def setup(arguments):
    """Run folder, header with the kit's standard cells, cell netlists, corner and supplies."""
    folder, header, cells, corner, vdd, vdd_logic = kit.bench_setup("pfd", arguments.corner, arguments.out, CELLS)
    return folder, header + kit.stdcells(), cells, corner, vdd, vdd_logic


# Measurements

def single_pulses(t, v, level, start, stop):
    """Rise and fall time of the one pulse of v in [start, stop], or raise if there is not exactly one."""
    rises = measure.edges(t, v, level, rising=True, start=start, stop=stop)
    falls = measure.edges(t, v, level, rising=False, start=start, stop=stop)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise measure.MeasureError(f"{len(rises)} rising and {len(falls)} falling edges in [{start:.3e}, {stop:.3e}], "
                                   "where one pulse was expected")
    return float(rises[0]), float(falls[0])


def full_on_time(t, gates, vdd, start, stop, points=20000):
    """Time within [start, stop] when up_h and dn_h are above 90 % of vdd and upb_h and dnb_h below 10 %."""
    if not stop > start:
        raise measure.MeasureError("full_on_time needs stop after start")
    grid = np.linspace(start, stop, points)
    level = {name: np.interp(grid, t, gates[name]) for name in ("up_h", "upb_h", "dn_h", "dnb_h")}
    on = ((level["up_h"] > 0.9 * vdd) & (level["dn_h"] > 0.9 * vdd)
          & (level["upb_h"] < 0.1 * vdd) & (level["dnb_h"] < 0.1 * vdd))
    return float(np.count_nonzero(on)) * (stop - start) / (points - 1)


# Runs

def run_pulse(folder, header, cells, vdd, vdd_logic, error=0.0):
    """One phase error, with the pumps as the load. Figures of the second cycle."""
    ref_delay = FIRST_EDGE
    stop = FIRST_EDGE + PERIOD + 2.5e-9
    deck = PULSE_DECK.format(header=header, cells=cells, ref_delay=ref_delay, fb_delay=ref_delay + error,
                             high=PERIOD / 2 - EDGE, period=PERIOD, loads=LOADS, step=STEP, stop=stop)
    run_deck(deck, folder)
    data = measure.read_raw(folder / "pulse.raw")
    t = sequence(data["time"])
    wave = {name: measure.vector(data, f"v({name})") for name in
            ("ref", "fb", "up", "dn", "up_h", "upb_h", "dn_h", "dnb_h", "xlu_up.inb", "xlu_dn.inb")}
    start = FIRST_EDGE + PERIOD - 0.3e-9 - max(0.0, -error)
    found = {"up": single_pulses(t, wave["up"], vdd_logic / 2, start, stop),
             "dn": single_pulses(t, wave["dn"], vdd_logic / 2, start, stop),
             "up_h": single_pulses(t, wave["up_h"], vdd / 2, start, stop)}
    falls, rises = single_pulses(t, vdd - wave["dnb_h"], vdd / 2, start, stop)
    found["dnb_h"] = (falls, rises)
    found["full_on"] = full_on_time(t, wave, vdd, start, stop)
    found["lv_peak"] = max(float(np.max(wave[name][t >= start])) for name in ("up", "dn", "xlu_up.inb", "xlu_dn.inb"))
    found["energy_pfd"] = measure.supply_power(t, [(vdd_logic, measure.vector(data, "i(vlogic_pfd)"))], start, stop) * (stop - start)
    inside = (t >= start) & (t <= stop)
    found["charge_st"] = float(np.trapezoid(measure.vector(data, "i(vst)")[inside], t[inside]))
    found["charge_prop"] = float(np.trapezoid(measure.vector(data, "i(vprop)")[inside], t[inside]))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners(crossings=True)))
    parser.add_argument("--out", help="run folder, build/work/pfd/<corner> unless given")
    parser.add_argument("--transfer", action="store_true", help="also run phase errors of -300 to 300 ps")
    arguments = parser.parse_args()
    folder, header, cells, corner, vdd, vdd_logic = setup(arguments)
    log(f"corner {corner}, vdd {vdd} V, vdd_logic {vdd_logic} V, runs in {folder}")

    # Run zero phase error with the pumps as the load
    log("zero phase error")
    zero = run_pulse(folder / "error_0", header, cells, vdd, vdd_logic)
    up_on, up_off = zero["up_h"]
    dn_on, dn_off = zero["dnb_h"]

    # Find the phase-good thresholds for each sign
    log("phase-good threshold, fb lagging")
    lag = good_threshold(folder, header, cells, vdd_logic, +1)
    log("phase-good threshold, fb leading")
    lead = good_threshold(folder, header, cells, vdd_logic, -1)

    # Print the figures
    print(f"reset_pulse_ps = {(zero['up'][1] - zero['up'][0]) * 1e12:.1f}")
    print(f"reset_pulse_dn_ps = {(zero['dn'][1] - zero['dn'][0]) * 1e12:.1f}")
    print(f"pump_overlap_ps = {(min(up_off, dn_off) - max(up_on, dn_on)) * 1e12:.1f}")
    print(f"full_on_ps = {zero['full_on'] * 1e12:.1f}")
    print(f"phase_good_lag_ns = {lag:.3f}")
    print(f"phase_good_lead_ns = {lead:.3f}")
    print(f"charge_st_fc = {zero['charge_st'] * 1e15:.2f}")
    print(f"charge_prop_fc = {zero['charge_prop'] * 1e15:.2f}")
    print(f"lv_peak_v = {zero['lv_peak']:.3f}")
    print(f"power_pfd_mw = {zero['energy_pfd'] * 125e6 * 1e3:.4f}")

    # Run the transfer when asked
    if arguments.transfer:
        for error_ps in TRANSFER_PS:
            log(f"phase error {error_ps} ps")
            case = run_pulse(folder / f"error_{error_ps}", header, cells, vdd, vdd_logic, error_ps * 1e-12)
            net = (case["up_h"][1] - case["up_h"][0]) - (case["dnb_h"][1] - case["dnb_h"][0])
            label = f"m{-error_ps}" if error_ps < 0 else f"{error_ps}"
            print(f"transfer_{label}_ps = {net * 1e12:.1f}")
            print(f"charge_st_{label}_fc = {(case['charge_st'] - zero['charge_st']) * 1e15:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
