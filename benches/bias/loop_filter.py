#!/usr/bin/env python3
"""Loop filter gates and the hold of C_I in standby"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, measure, start  # noqa: E402

SPICE = ROOT / "spice"
CELLS = ("bias_gen", "pump_prop", "pump_st", "loop_filter")
MSEL = 2
C_I = 20e-12
TEST_CURRENT = 10e-6
RESET_CURRENT = 100e-6
ISOLATE = 0.5e-6
RELEASE = 1e-6
HOLD_START = 2e-6
HOLD = 20e-6
PARKED = (0.9, 2.4)

# Gate run: each test current or control change opens a phase, and its last part is averaged
PHASE = 1e-6
AVERAGE = 0.2e-6
EDGE = 1e-9
GATE_STEP = 10e-9
LEAK_STOP = 2e-6


def progress(text):
    print(f"loop_filter: {text}", file=sys.stderr, flush=True)


def cells():
    return "".join(f".include {SPICE / cell}.spice\n" for cell in CELLS)


def blocks(pump_en):
    """bias_gen at M = 6 and both pumps idle.

    The ring's triode gates also sit on vi and vp, but the kit's PSP models give them no gate
    current (igs, igd and igb read 0), so the ring is left out.
    """
    msel = " ".join("vdd" if MSEL >> bit & 1 else "0" for bit in range(3))
    return f"""xbias {msel} iprop ist vmid vdd 0 bias_gen
xpump_prop 0 vdd 0 vdd {pump_en} iprop vp vdd 0 pump_prop
xpump_st 0 vdd 0 vdd {pump_en} ist cpi vdd 0 pump_st
"""


def control(name, level):
    """A 3.3 V control through 1 kohm, as from a level shifter."""
    return f"v{name} {name}_drive 0 {level}\nr{name} {name}_drive {name} 1k\n"


def phase_source(name, plus, minus, levels):
    """A source that takes levels[k] in phase k, each change over EDGE."""
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = index * PHASE
            points += [f"{at:.6e} {levels[index - 1]}", f"{at + EDGE:.6e} {levels[index]}"]
    return f"{name} {plus} {minus} pwl({' '.join(points)})\n"


# Phases of the gate run: force gate against a current into vi, isolation gate against a current
# into cpi, then R_P and the closed reset gate against a current into vp
GATE_PHASES = ("rest", "force", "iso", "rp", "reset")


def gates_deck(corner):
    """On-resistance of each gate, from the power-up with one test current in each phase."""
    vi = [0, TEST_CURRENT, 0, 0, 0]
    cpi = [0, 0, TEST_CURRENT, 0, 0]
    vp = [0, 0, 0, RESET_CURRENT, RESET_CURRENT]
    reset = [0, 0, 0, 0, "{vdd}"]
    return f"""* loop filter gates
{kit.header(corner)}
{cells()}
vsupply vdd 0 {{vdd}}
{blocks("vdd")}
{control("iso", 0)}{control("force", "{vdd}")}vreset reset_drive 0 pwl(0 0 {4 * PHASE:.6e} 0 {4 * PHASE + EDGE:.6e} {{vdd}})
rreset reset_drive reset 1k
xfilter cpi vi vp vmid iso force reset vdd 0 loop_filter
{phase_source("itest_vi", 0, "vi", vi)}{phase_source("itest_cpi", 0, "cpi", cpi)}{phase_source("itest_vp", 0, "vp", vp)}.options method=trap
.save v(vi) v(vmid) v(cpi) v(vp)
.tran 1n {len(GATE_PHASES) * PHASE:.6e} 0 {GATE_STEP:.4g}
.control
set filetype=binary
run
write gates.raw v(vi) v(vmid) v(cpi) v(vp)
.endc
.end
"""


def level(time, values, phase):
    """Mean of values over the last AVERAGE of a phase of the gate run, clear of the next edge."""
    end = (GATE_PHASES.index(phase) + 1) * PHASE - EDGE
    inside = (time >= end - AVERAGE) & (time <= end)
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(values[inside])):
        raise SystemExit(f"loop_filter: no usable samples at the end of the {phase} phase")
    return float(np.mean(values[inside]))


def gate_resistances(data):
    """Each gate's resistance from the change of the voltage across it between two phases."""
    time = start.sequence(measure.vector(data, "time").real)
    vi, vmid, cpi, vp = (measure.vector(data, f"v({name})").real for name in ("vi", "vmid", "cpi", "vp"))
    across = lambda high, low, phase: level(time, high, phase) - level(time, low, phase)
    return {"r_force_ohm": (across(vi, vmid, "force") - across(vi, vmid, "rest")) / TEST_CURRENT,
            "r_iso_ohm": (across(cpi, vi, "iso") - across(cpi, vi, "rest")) / TEST_CURRENT,
            "r_vp_ohm": (across(vp, vmid, "rp") - across(vp, vmid, "rest")) / RESET_CURRENT,
            "r_vp_reset_ohm": (across(vp, vmid, "reset") - across(vp, vmid, "rest")) / RESET_CURRENT}


def hold_deck(corner):
    """Standby from the power-up: pumps disabled, cpi isolated and vi forced to vmid, then released."""
    return f"""* C_I hold in standby
{kit.header(corner)}
{cells()}
vsupply vdd 0 {{vdd}}
{blocks(0)}
{control("reset", 0)}
* isolate first and then release the force gate, as the controller enters standby
viso iso_drive 0 pwl(0 0 {ISOLATE} 0 {ISOLATE + 1e-9} {{vdd}})
riso iso_drive iso 1k
vforce force_drive 0 pwl(0 {{vdd}} {RELEASE} {{vdd}} {RELEASE + 1e-9} 0)
rforce force_drive force 1k
xfilter cpi vi vp vmid iso force reset vdd 0 loop_filter
.options method=trap
.save v(vi) v(vmid) v(cpi)
.tran 10n {HOLD_START + HOLD} 0 100n
.control
set filetype=binary
run
write hold.raw v(vi) v(vmid) v(cpi)
.endc
.end
"""


def leakage_deck(corner, parked):
    """Standby leakage into vi held at one voltage by a meter, with cpi parked at vmid by the loop
    filter itself, from the power-up."""
    return f"""* C_I leakage in standby
{kit.header(corner)}
{cells()}
vsupply vdd 0 {{vdd}}
{blocks(0)}
{control("iso", "{vdd}")}{control("force", 0)}{control("reset", 0)}
xfilter cpi vi vp vmid iso force reset vdd 0 loop_filter
vlevel vi_level 0 {parked}
vhold vi_level vi 0
.options method=trap
.save i(vhold)
.tran 10n {LEAK_STOP:.6e} 0 20n
.control
set filetype=binary
run
write leak.raw i(vhold)
.endc
.end
"""


def leakage_na(data):
    """Current out of vi's meter over the last AVERAGE of the leakage run, in nA."""
    time = start.sequence(measure.vector(data, "time").real)
    current = measure.vector(data, "i(vhold)").real
    inside = time >= LEAK_STOP - AVERAGE
    if np.count_nonzero(inside) < 2 or time[-1] < LEAK_STOP * (1 - 1e-6):
        raise SystemExit("loop_filter: the leakage run does not reach its stop")
    return float(np.mean(current[inside])) * 1e9


def run(deck, folder, raw):
    """A deck from the power-up in its folder, and its raw data."""
    kit.run(start.deck(deck), folder)
    return measure.read_raw(Path(folder) / raw)


def droop_mv(data):
    """Fall of vi over the hold, from the full-precision vector, in sequence time."""
    time = start.sequence(measure.vector(data, "time").real)
    vi = measure.vector(data, "v(vi)").real
    if time[-1] < HOLD_START + HOLD * (1 - 1e-6):
        raise SystemExit(f"loop_filter: the hold run ends at {time[-1]:g} s of its sequence")
    begin, end = (float(np.interp(when, time, vi)) for when in (HOLD_START, HOLD_START + HOLD))
    return (begin - end) * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "work" / "bias")
    options = parser.parse_args()
    folder = options.out / "loop_filter" / options.corner
    temp = kit.corners(crossings=True)[options.corner]["temp"]

    # Close each gate against a test current
    progress(f"gate resistances at {options.corner} in {folder}")
    for name, value in gate_resistances(run(gates_deck(options.corner), folder / "gates", "gates.raw")).items():
        print(f"{name} = {value:.1f}")

    # Hold C_I in standby after the force gate opens
    progress(f"standby hold at {temp} C")
    droop = droop_mv(run(hold_deck(options.corner), folder / "hold", "hold.raw"))
    print(f"droop_mv_20us = {droop:.4g}")
    print(f"droop_leak_na = {droop * 1e-3 * C_I / HOLD * 1e9:.4g}")

    # Meter the leakage out of vi held at both ends of the window, with cpi parked at vmid
    worst = 0.0
    for parked in PARKED:
        label = str(parked).replace(".", "v")
        progress(f"standby leakage with vi at {parked} V")
        leak = leakage_na(run(leakage_deck(options.corner, parked), folder / f"leak_{label}", "leak.raw"))
        print(f"leak_na_vi_{label} = {leak:.4g}")
        worst = max(worst, abs(leak))
    print(f"leak_na = {worst:.4g}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
