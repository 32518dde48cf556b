#!/usr/bin/env python3
"""errclk pump bench"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, measure  # noqa: E402
from errclk.figures import boost_ratio, current_minimum, mismatch_pct  # noqa: E402

MSEL = 2
M = MSEL + 4
SWEEP_START = 0.9
SWEEP_STOP = 2.4
SWEEP_STEP = 0.005
REFERENCE = M * 10e-6
GMIN_TRIES = (1e-11, 1e-10, 1e-12)


def log(text):
    print(f"pump: {text}", file=sys.stderr, flush=True)


# Measurements on swept curves

# Decks

def setup(arguments):
    """Header, cell netlist, folder and corner, from sign-off or from the project's own files."""
    if signoff := kit.from_signoff():
        return signoff
    corner = arguments.corner
    folder = ROOT / "build" / "work" / "pump" / corner
    cells = "".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.spice")))
    header = kit.header(corner, mismatch=arguments.seed is not None)
    if arguments.seed is not None:
        header = header.replace(".option seed=1", f".option seed={arguments.seed}")
        folder = folder.with_name(f"{corner}_seed{arguments.seed}")
    return folder, header, cells, corner


def reference(stand_in):
    """The pump references, from bias_gen or from plain current sources."""
    if stand_in:
        return (f"iref_st vdd ist {REFERENCE}\n"
                f"iref_prop vdd iprop {REFERENCE}\n")
    levels = " ".join("vdd" if (MSEL >> bit) & 1 else "0" for bit in range(3))
    return (f"xbias {levels} iprop ist vmid vdd 0 bias_gen\n"
            "* vmid carries only its decoupling here\n"
            "cvmid vmid 0 20p\n")


def deck(header, cells, stand_in, gmin):
    """Both pumps on one swept output: up alone, dn alone, both idle, then disabled."""
    return f"""* pump DC sweep
{header}
{cells}
vsupply vdd 0 {{vdd}}
vsupply_st vdd_st 0 {{vdd}}
vsupply_prop vdd_prop 0 {{vdd}}
{reference(stand_in)}
ven en 0 {{vdd}}
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vout out 0 1.65
vmeter_st out out_st 0
vmeter_prop out out_prop 0
xst up upb dn dnb en ist out_st vdd_st 0 pump_st
xprop up upb dn dnb en iprop out_prop vdd_prop 0 pump_prop

* Raise gmin and add a shunt on every node, because bias_gen with both pumps often finds no
* operating point at ss_hot and ff_cold without them. Leakage then reads tens of pA high.
.option rshunt=1e12 gmin={gmin}

.control
set filetype=binary
dc vout {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}
write up.raw v(out) i(vmeter_st) i(vmeter_prop)
alter vup dc=0
alter vupb dc={{vdd}}
alter vdn dc={{vdd}}
alter vdnb dc=0
dc vout {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}
write dn.raw v(out) i(vmeter_st) i(vmeter_prop)
alter vdn dc=0
alter vdnb dc={{vdd}}
dc vout {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}
write idle.raw v(out) i(vmeter_st) i(vmeter_prop) i(vsupply_st) i(vsupply_prop)
alter ven dc=0
dc vout {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}
write off.raw v(out) i(vmeter_st) i(vmeter_prop) i(vsupply_st) i(vsupply_prop)
.endc
.end
"""


def sweep(folder, name, names=("v(out)", "i(vmeter_st)", "i(vmeter_prop)")):
    data = measure.read_raw(folder / f"{name}.raw")
    return [measure.vector(data, vector) for vector in names]


def main():
    parser = argparse.ArgumentParser(description="DC sweep of pump_st and pump_prop")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, help="load the kit's mismatch models with this seed")
    parser.add_argument("--stand-in", action="store_true", help="plain current sources in place of bias_gen")
    arguments = parser.parse_args()
    folder, header, cells, corner = setup(arguments)
    folder.mkdir(parents=True, exist_ok=True)

    # Run the four sweeps in one deck
    # A failed operating point is retried with another gmin, since convergence with bias_gen
    # depends on the start more than on the circuit.
    log(f"corner {corner}, sweeping out from {SWEEP_START} to {SWEEP_STOP} V in {folder}")
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for attempt, gmin in enumerate(GMIN_TRIES, 1):
        try:
            kit.run(deck(header, cells, arguments.stand_in, gmin), folder, minutes=10)
            break
        except kit.SimulationError as error:
            log(f"attempt {attempt} with gmin {gmin:g}: {error}")
    else:
        return 1
    spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    log(f"sweeps done in {spent:.1f} s of CPU")

    # Read the currents into out, positive when the pump sources
    supplies = ("v(out)", "i(vmeter_st)", "i(vmeter_prop)", "i(vsupply_st)", "i(vsupply_prop)")
    voltage, up_st, up_prop = sweep(folder, "up")
    _, dn_st, dn_prop = sweep(folder, "dn")
    _, _, _, idle_st, idle_prop = sweep(folder, "idle", supplies)
    _, off_st, off_prop, _, _ = sweep(folder, "off", supplies)
    up_st, up_prop, dn_st, dn_prop = (-current for current in (up_st, up_prop, dn_st, dn_prop))
    if np.any(up_st > 0) or np.any(dn_st < 0) or np.any(up_prop > 0) or np.any(dn_prop < 0):
        log("a pump drives the wrong way somewhere in the sweep")

    # Find the self-tracking minimum on the mean of both directions
    mean_st = (np.abs(up_st) + np.abs(dn_st)) / 2
    v_min, i_min = current_minimum(voltage, mean_st)
    log(f"pump_st minimum {i_min * 1e6:.2f} uA at {v_min:.3f} V")
    ratio = boost_ratio(voltage, mean_st)

    # Compare up and down of each pump around the minimum
    mismatch_st = mismatch_pct(voltage, up_st, dn_st, v_min)
    mismatch_prop = mismatch_pct(voltage, up_prop, dn_prop, v_min)
    i_prop = float(np.interp(v_min, voltage, (np.abs(up_prop) + np.abs(dn_prop)) / 2))
    # Skip the first disabled point, whose operating point on the floating inner nodes can read up
    # to 1 uA while the next point, 5 mV on, reads tens of pA.
    leakage = float(max(np.max(np.abs(off_st[1:])), np.max(np.abs(off_prop[1:]))))
    vdd = float(os.environ.get("SIGNOFF_VDD") or kit.corners()[corner]["vdd"])
    power_st, power_prop = (-float(np.interp(v_min, voltage, supply)) * vdd for supply in (idle_st, idle_prop))

    print(f"mismatch_pct = {max(mismatch_st, mismatch_prop):.3f}")
    print(f"i_min_v = {v_min:.4f}")
    print(f"boost_ratio = {ratio:.3f}")
    print(f"i_min_ua = {i_min * 1e6:.3f}")
    print(f"i_prop_ua = {i_prop * 1e6:.2f}")
    print(f"mismatch_st_pct = {mismatch_st:.3f}")
    print(f"mismatch_prop_pct = {mismatch_prop:.3f}")
    print(f"off_leakage_na = {leakage * 1e9:.4f}")
    print(f"power_st_mw = {power_st * 1e3:.3f}")
    print(f"power_prop_mw = {power_prop * 1e3:.3f}")
    print(f"cpu_s = {spent:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
