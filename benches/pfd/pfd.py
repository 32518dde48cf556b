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
from errclk.start import deck as power_up, sequence  # noqa: E402

CELLS = ["pfd", "level_up", "pump_prop", "pump_st", "bias_gen"]
EDGE = 50e-12
PERIOD = 4e-9
FIRST_EDGE = 1.3e-9
STEP = "5p"

# Phase-good sweeps, coarse then fine around each threshold
COARSE_NS = [round(0.2 + 0.1 * index, 3) for index in range(13)]
FINE_HALF_NS = 0.06
FINE_STEP_NS = 0.01
SETTLE_CYCLES = 2
SAMPLE_BEFORE = 0.3e-9
HOLD_AFTER = 0.1e-9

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

GOOD_DECK = """* pfd bench, phase-good thresholds
{header}
{cells}
vdd_logic vdd_logic 0 {{vdd_logic}}
vdd vdd 0 {{vdd}}

* Reference and feedback through 100 ohm, 50 ps edges, one phase error a cycle
vref ref_source 0 pwl({ref_points})
rref ref_source ref 100
vfb fb_source 0 pwl({fb_points})
rfb fb_source fb 100

* Reset from the logic for the first 0.5 ns
vrst rst 0 pwl(0 {{vdd_logic}} 0.5n {{vdd_logic}} 0.55n 0)

xpfd ref fb rst up dn phase_good vdd_logic 0 pfd
xlu_up up up_h upb_h vdd_logic vdd 0 level_up
xlu_dn dn dn_h dnb_h vdd_logic vdd 0 level_up
vlock_rst lock_rst 0 pwl(0 0 0.5n 0 0.55n {{vdd_logic}})
xlock lock_q ref phase_good lock_rst vdd_logic 0 sg13g2_dfrbpq_1
.control
tran 20p {stop} 0 50p
write good.raw v(ref) v(phase_good)
.endc
.end
"""


def log(text):
    print(f"pfd: {text}", file=sys.stderr, flush=True)


def setup(arguments):
    """Run folder, header with the kit's standard cells, cell netlists, corner and supplies."""
    folder, header, cells, corner, vdd, vdd_logic = kit.bench_setup("pfd", arguments.corner, arguments.out, CELLS)
    return folder, header + kit.stdcells(), cells, corner, vdd, vdd_logic


# Stimulus

def clock_points(rises, high, level, edge=EDGE):
    """PWL points of a clock that rises at each time in rises and stays high for high seconds."""
    rises = np.asarray(rises, dtype=float)
    if len(rises) == 0 or np.any(np.diff(rises) <= high + 2 * edge):
        raise ValueError("clock_points needs rising edges further apart than a high time and two edges")
    if rises[0] <= 0:
        raise ValueError("clock_points needs its first edge after time zero")
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {level}", f"{rise + edge + high:.6e} {level}",
                   f"{rise + 2 * edge + high:.6e} 0"]
    return " ".join(points)


def staircase(errors_ns, first, period, settle=SETTLE_CYCLES):
    """Reference and feedback edge times for settle cycles at zero error, then one cycle an error.

    An error is fb minus ref, so a positive one is a lagging fb.
    """
    errors = [0.0] * settle + [error * 1e-9 for error in errors_ns]
    references = first + period * np.arange(len(errors) + 1)
    feedbacks = references[:-1] + np.array(errors)
    return references, np.append(feedbacks, references[-1])


def run_deck(deck, folder):
    """Run a deck of more than one block from the power-up."""
    return kit.run(power_up(deck), folder)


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


def sampled_states(t, v, level, edges, before=SAMPLE_BEFORE, hold=HOLD_AFTER):
    """Logic state of v just before each time in edges, checking that v does not move near it."""
    states = []
    for edge in edges:
        if edge - before < t[0] or edge + hold > t[-1]:
            raise measure.MeasureError(f"sample at {edge:.3e} lies outside the run")
        moved = measure.edges(t, v, level, rising=True, start=edge - before, stop=edge + hold)
        moved = np.concatenate([moved, measure.edges(t, v, level, rising=False, start=edge - before, stop=edge + hold)])
        if len(moved):
            raise measure.MeasureError(f"phase_good changes within {before * 1e12:.0f} ps before or "
                                       f"{hold * 1e12:.0f} ps after the edge at {edge:.3e}")
        states.append(bool(np.interp(edge - before, t, v) > level))
    return states


def threshold(errors, good):
    """Error between the last good and the first bad case of an ascending sweep, or raise.

    The first case must be good, the last bad, and no good case may follow a bad one.
    """
    if len(errors) != len(good) or len(errors) < 2:
        raise measure.MeasureError("threshold needs two or more errors, each with a state")
    if np.any(np.diff(errors) <= 0):
        raise measure.MeasureError("threshold needs ascending errors")
    if not good[0]:
        raise measure.MeasureError(f"phase_good is already clear at {errors[0]}")
    if good[-1]:
        raise measure.MeasureError(f"phase_good is still set at {errors[-1]}")
    first_bad = good.index(False)
    if any(good[first_bad:]):
        raise measure.MeasureError("phase_good sets again after it first cleared")
    return (errors[first_bad - 1] + errors[first_bad]) / 2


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


def run_good(folder, header, cells, vdd_logic, errors_ns):
    """phase_good after each error of the sweep, as the following reference edge samples it."""
    references, feedbacks = staircase(errors_ns, FIRST_EDGE, PERIOD)
    high = PERIOD / 2 - EDGE
    stop = references[-1] + 0.5e-9
    deck = GOOD_DECK.format(header=header, cells=cells, ref_points=clock_points(references, high, "{vdd_logic}"),
                            fb_points=clock_points(feedbacks, high, "{vdd_logic}"), stop=stop)
    run_deck(deck, folder)
    data = measure.read_raw(folder / "good.raw")
    t = sequence(data["time"])
    ref_edges = measure.edges(t, measure.vector(data, "v(ref)"), vdd_logic / 2, rising=True)
    if len(ref_edges) != len(references):
        raise measure.MeasureError(f"{len(ref_edges)} reference edges in the run, {len(references)} were driven")

    # Take the state each comparison leaves for the following reference edge
    states = sampled_states(t, measure.vector(data, "v(phase_good)"), vdd_logic / 2, ref_edges[SETTLE_CYCLES + 1:])
    return states


def good_threshold(folder, header, cells, vdd_logic, sign):
    """Magnitude of the error that first clears phase_good, for a lagging (+1) or leading (-1) fb."""
    coarse = run_good(folder / f"{'lag' if sign > 0 else 'lead'}_coarse", header, cells, vdd_logic,
                      [sign * error for error in COARSE_NS])
    rough = threshold(COARSE_NS, coarse)
    count = int(round(2 * FINE_HALF_NS / FINE_STEP_NS)) + 1
    fine_errors = [round(rough - FINE_HALF_NS + FINE_STEP_NS * index, 4) for index in range(count)]
    fine = run_good(folder / f"{'lag' if sign > 0 else 'lead'}_fine", header, cells, vdd_logic,
                    [sign * error for error in fine_errors])
    return threshold(fine_errors, fine)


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
