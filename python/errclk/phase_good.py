"""Phase-good thresholds of the PFD"""

import numpy as np

from errclk import kit, measure
from errclk.start import deck as power_up, sequence

EDGE = 50e-12
PERIOD = 4e-9
FIRST_EDGE = 1.3e-9

# Sweeps, coarse then fine around each threshold
COARSE_NS = [round(0.2 + 0.1 * index, 3) for index in range(13)]
FINE_HALF_NS = 0.06
FINE_STEP_NS = 0.01
SETTLE_CYCLES = 2
SAMPLE_BEFORE = 0.3e-9
HOLD_AFTER = 0.1e-9

# The header must bring the kit's standard cells, for the flop that stands for lock_detect's input
GOOD_DECK = """* pfd phase-good thresholds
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

def run_good(folder, header, cells, vdd_logic, errors_ns, run=run_deck):
    """phase_good after each error of the sweep, as the following reference edge samples it.

    run(deck, folder) runs the deck from the power-up."""
    references, feedbacks = staircase(errors_ns, FIRST_EDGE, PERIOD)
    high = PERIOD / 2 - EDGE
    stop = references[-1] + 0.5e-9
    deck = GOOD_DECK.format(header=header, cells=cells, ref_points=clock_points(references, high, "{vdd_logic}"),
                            fb_points=clock_points(feedbacks, high, "{vdd_logic}"), stop=stop)
    run(deck, folder)
    data = measure.read_raw(folder / "good.raw")
    t = sequence(data["time"])
    ref_edges = measure.edges(t, measure.vector(data, "v(ref)"), vdd_logic / 2, rising=True)
    if len(ref_edges) != len(references):
        raise measure.MeasureError(f"{len(ref_edges)} reference edges in the run, {len(references)} were driven")

    # Take the state each comparison leaves for the following reference edge
    return sampled_states(t, measure.vector(data, "v(phase_good)"), vdd_logic / 2, ref_edges[SETTLE_CYCLES + 1:])


def good_threshold(folder, header, cells, vdd_logic, sign, run=run_deck):
    """Magnitude in ns of the error that first clears phase_good, for a lagging (+1) or leading (-1) fb."""
    name = "lag" if sign > 0 else "lead"
    coarse = run_good(folder / f"{name}_coarse", header, cells, vdd_logic, [sign * error for error in COARSE_NS], run)
    rough = threshold(COARSE_NS, coarse)
    count = int(round(2 * FINE_HALF_NS / FINE_STEP_NS)) + 1
    fine_errors = [round(rough - FINE_HALF_NS + FINE_STEP_NS * index, 4) for index in range(count)]
    fine = run_good(folder / f"{name}_fine", header, cells, vdd_logic, [sign * error for error in fine_errors], run)
    return threshold(fine_errors, fine)


def window(folder, header, cells, vdd_logic, run=run_deck):
    """(lag, lead) thresholds in s: phase_good holds while -lead < fb - ref < lag."""
    lag = good_threshold(folder, header, cells, vdd_logic, +1, run)
    lead = good_threshold(folder, header, cells, vdd_logic, -1, run)
    return lag * 1e-9, lead * 1e-9
