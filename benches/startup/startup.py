#!/usr/bin/env python3
"""errclk start-up bench"""

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from errclk import kit, measure, start  # noqa: E402
from settle import SettleError, design_shares, settle_errors, value_at, worst  # noqa: E402

CELLS = ["bias_gen", "pump_st", "pump_prop", "ring_bias", "loop_filter", "ring_osc"]
MSEL = 2
BAND = 16

# The supplies ramp as in the transistor decks' own start, and the currents are read when those
# decks begin their sequence, 2 us after vdd is up.
CHECK = start.READY
STOP = start.READY + 5e-6
WINDOW = 0.5e-6

# The dead case holds bias_gen's pgate and punit at vdd through the same ramp, which is the state in
# which none of its branches carries current, lets go of both entirely and is read 2 us later.
# Starting that state by .ic with uic under a full supply stopped in its first picoseconds at five
# of seven corners, and by .ic through an operating point failed at ss_hot and ff_cold.
DEAD_NODES = ("xbias.pgate", "xbias.punit")
DEAD_RELEASE = (start.SETTLED, start.SETTLED + 100e-9)
DEAD_CHECK = DEAD_RELEASE[1] + CHECK - start.VDD_RISE[1]
DEAD_STOP = DEAD_CHECK + 5e-6

# bias_gen's own references must be below this share of design just before the release. The
# pumps, ring_bias and the vmid buffer have bias of their own and run through the hold.
HELD_DEAD = ("iprop", "ist")
HELD_LIMIT = 1.0
# Cap the step at 2 ns. With 5 to 20 ns steps the solver stops (timestep too small) at some
# corners where npn13G2 devices turn on during the ramp, and the start-up events themselves last
# tens of nanoseconds.
MAX_STEP = 2e-9

# Design values at M = 6 and band 16. The pump and ring figures are the tt values of this bench,
# since the blocks state no supply current of their own. Each current at the check time as a share
# of these is what catches a dead bias: a core stuck near zero is settled too, so its distance from
# its own settled value says nothing.
DESIGN = {
    "iprop": 60e-6,
    "ist": 60e-6,
    "pump_prop": 663e-6,
    "pump_st": 86e-6,
    "ring_tail": 3.19e-3,
    "vmid_buffer": 240e-6,
}

# Vectors summed into each current, with the sign that makes it positive
VECTORS = {
    "iprop": ["i(vmeter_iprop)"],
    "ist": ["i(vmeter_ist)"],
    "pump_prop": ["i(vmeter_prop)"],
    "pump_st": ["i(vmeter_st)"],
    "ring_tail": ["i(vmeter_tail1)", "i(vmeter_tail2)", "i(vmeter_tail3)"],
    "vmid_buffer": ["i(@q.xbias.xqfollow1.qnpn13g2[ic])", "i(@q.xbias.xqfollow2.qnpn13g2[ic])"],
}


def progress(text):
    print(f"startup: {text}", file=sys.stderr, flush=True)


def setup(arguments):
    """Folder, model text, cell text, corner, vdd and vdd_logic, from sign-off or from the project."""
    if signoff := kit.from_signoff():
        folder, header, cells, corner = signoff
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdd_logic = float(os.environ["SIGNOFF_VDD_LOGIC"])
        return folder, header, cells, corner, vdd, vdd_logic
    corner = arguments.corner
    entry = kit.corners(crossings=True)[corner]
    cells = kit.cell_netlists(CELLS)
    folder = arguments.out / corner
    return folder, kit.header(corner), cells, corner, entry["vdd"], entry["params"]["vdd_logic"]


def ring_tails(cells):
    """The tail devices of ring_osc with their emitter resistors, loading vtail as in the ring.

    The tails are the npn13G2 devices whose base is vtail, in the schematic or in the extracted
    netlist, where each emitter resistor is a chain of rsil pieces. Each collector returns to vdd
    through one npn13G2 diode of the pair's size, which puts it near the pair's emitter voltage,
    and through a meter.
    """
    body = re.search(r"^\.subckt ring_osc\b.*?^\.ends", cells, re.M | re.S | re.I)
    if not body:
        raise SystemExit("startup: no ring_osc subcircuit among the cells")
    text = re.sub(r"\n\+", " ", body.group(0))
    tails = re.findall(r"^x\S*\s+(\S+)\s+vtail\s+(\S+)\s+vss\s+(npn13g2\b.*)$", text, re.M | re.I)
    resistors = re.findall(r"^x\S*\s+(\S+)\s+(\S+)\s+vss\s+(rsil\b.*)$", text, re.M | re.I)
    collectors = sorted({collector for collector, _, _ in tails})
    if len(collectors) != 3:
        raise SystemExit(f"startup: ring_osc has tails on {len(collectors)} collectors, not 3")

    # Follow each emitter through its rsil pieces down to vss
    emitters = {emitter for _, emitter, _ in tails}
    reached, chain, grounded = set(emitters), [], False
    while True:
        found = [entry for entry in resistors if entry not in chain and (entry[0] in reached or entry[1] in reached)]
        if not found:
            break
        chain += found
        ends = {node for a, b, _ in found for node in (a, b)}
        grounded |= any(node.lower() == "vss" for node in ends)
        reached |= {node for node in ends if node.lower() != "vss"}
    if not grounded:
        raise SystemExit("startup: the ring_osc tails have no emitter resistors to vss")

    def node(name):
        return "0" if name.lower() == "vss" else name if name in collectors or name == "vtail" else f"tailnet_{name}"

    lines = []
    for stage, collector in enumerate(collectors, 1):
        lines += [f"vmeter_tail{stage} vdd tailtop{stage} 0",
                  f"xtaildiode{stage} tailtop{stage} tailtop{stage} {collector} 0 npn13G2 Nx=4"]
    lines += [f"xtail{index} {collector} vtail {node(emitter)} 0 {model}"
              for index, (collector, emitter, model) in enumerate(tails)]
    lines += [f"xtailresistor{index} {node(a)} {node(b)} 0 {model}" for index, (a, b, model) in enumerate(chain)]
    return "\n".join(lines)


def ramp(level, rise):
    begin, end = rise
    return f"pwl(0 0 {begin:.6g} 0 {end:.6g} {level})"


def hold_lines():
    """Bench sources that pull pgate and punit to vdd and fade to nothing over DEAD_RELEASE."""
    return start.pull_lines("dead", {node: "v(vdd)" for node in DEAD_NODES}, start.PRESET_CONDUCTANCE, DEAD_RELEASE)


def deck(header, cells, vdd, vdd_logic, dead=False):
    """The bias chain, both pumps, the loop filter and ring_bias from a supply ramp, with bias_gen
    held in its zero-current state until DEAD_RELEASE when dead is set."""
    msel = " ".join("vdd" if MSEL >> bit & 1 else "0" for bit in range(3))
    bands = " ".join("0" if BAND >> bit & 1 else "vdd" for bit in range(5))
    # ngspice saves a device current as @name[ic] and writes it as i(@name[ic])
    saved = " ".join(sorted({re.sub(r"^i\((@.*)\)$", r"\1", name.lstrip("-"))
                             for names in VECTORS.values() for name in names}))
    title = "start-up from the zero-current state" if dead else "start-up from a supply ramp"
    holds = ""
    if dead:
        holds = "\n".join(["* bias_gen held dead, then let go entirely"] + hold_lines()) + "\n"
    stop = DEAD_STOP if dead else STOP
    return f"""* {title}
{header}
{cells}
vsupply vdd 0 {ramp(vdd, start.VDD_RISE)}
* nothing in this bench draws from vdd_logic, but it rises first as on the chip
vlogic vdd_logic 0 {ramp(vdd_logic, start.LOGIC_RISE)}

* bias chain, each supply through its own meter
vmeter_bias vdd vdd_bias 0
xbias {msel} iprop ist vmid vdd_bias 0 bias_gen
vmeter_iprop iprop iprop_pump 0
vmeter_ist ist ist_pump 0

* pumps enabled and idle
vmeter_prop vdd vdd_prop 0
vmeter_st vdd vdd_st 0
xpump_prop 0 vdd 0 vdd vdd iprop_pump vp vdd_prop 0 pump_prop
xpump_st 0 vdd 0 vdd vdd ist_pump cpi vdd_st 0 pump_st

* loop filter as in band search, with vi forced to vmid
xfilter cpi vi vp vmid 0 vdd 0 vdd 0 loop_filter

* replica bias enabled at band {BAND}, loaded by the ring's tails
xring_bias {bands} vi vp vdd vtail vdd 0 ring_bias
{ring_tails(cells)}
{holds}
.control
set filetype=binary
save v(vdd) v(vmid) v(vi) v(vp) v(vtail) i(vmeter_bias) {saved}
tran 1n {stop:.6g} 0 {MAX_STEP}
write startup.raw
.endc
.end
"""


def currents(data):
    """Sum the meter vectors of each current, each turned positive."""
    time = measure.vector(data, "time")
    found = {}
    for name, parts in VECTORS.items():
        total = 0.0
        for part in parts:
            sign = -1.0 if part.startswith("-") else 1.0
            total = total + sign * measure.vector(data, part.lstrip("-")).real
        found[name] = (time, total)
    return found


def figures(data, check=CHECK, window=WINDOW, design=DESIGN, case="power-up"):
    """(figures, shares) of a run: each current settled and its distance from its value at the
    check time, the farthest, and each current's share of its design value at the check time."""
    errors = settle_errors(currents(data), check, window)
    shares = design_shares({name: now for name, (now, _, _) in errors.items()}, design)
    found = {}
    for name, (now, final, distance) in errors.items():
        progress(f"{case}: {name} {now * 1e6:.2f} uA at {check * 1e6:g} us, settled {final * 1e6:.2f} uA, "
                 f"{distance:.3f} % apart, {shares[name]:.1f} % of design")
        found[f"{name}_settled_ua"] = final * 1e6
        found[f"{name}_error_pct"] = distance
    name, found["bias_error_pct"] = worst({name: distance for name, (_, _, distance) in errors.items()}, max)
    progress(f"{case}: farthest from settled: {name}")
    return found, shares


def held_share(data, when=DEAD_RELEASE[0], names=HELD_DEAD, design=DESIGN):
    """Largest share of design among bias_gen's own references while it is held dead."""
    traces = currents(data)
    return max(value_at(*traces[name], when, name) / design[name] * 100 for name in names)


def lowest_share(cases):
    """(case, current, share) of the lowest share of design over {case: {current: share}}."""
    shares = {(case, name): value for case, found in cases.items() for name, value in found.items()}
    (case, name), value = worst(shares, min)
    return case, name, value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "work" / "startup")
    arguments = parser.parse_args()
    folder, header, cells, corner, vdd, vdd_logic = setup(arguments)
    folder = Path(folder)

    # Ramp the supplies, then ramp them again with bias_gen held dead
    progress(f"corner {corner}, vdd {vdd} V and vdd_logic {vdd_logic} V, checked at {CHECK * 1e6:g} us, "
             f"and at {DEAD_CHECK * 1e6:g} us when held dead until {DEAD_RELEASE[1] * 1e6:g} us, in {folder}")
    try:
        kit.run(deck(header, cells, vdd, vdd_logic), folder / "power_up")
        ramped = measure.read_raw(folder / "power_up" / "startup.raw")
        found, shares = figures(ramped)
        kit.run(deck(header, cells, vdd, vdd_logic, dead=True), folder / "dead")
        dead = measure.read_raw(folder / "dead" / "startup.raw")
        dead_found, dead_shares = figures(dead, check=DEAD_CHECK, case="dead start")
        held = held_share(dead)
        case, name, share_min = lowest_share({"power-up": shares, "dead start": dead_shares})
    except (kit.SimulationError, SettleError, measure.MeasureError) as error:
        progress(str(error))
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"lowest share of design: {name} in the {case} case")
    progress(f"held dead: bias_gen's references at {held:.4f} % of design before the release")

    # Print the ramped case in full, then the lowest share over both cases
    printed = found | {
        "bias_share_min_pct": share_min,
        "bias_share_max_pct": max(max(shares.values()), max(dead_shares.values())),
        "dead_bias_error_pct": dead_found["bias_error_pct"],
        "held_share_max_pct": held,
    }
    for key, value in printed.items():
        if math.isfinite(value):
            print(f"{key} = {value:.4f}")
    print(f"check_us = {CHECK * 1e6:g}")
    print(f"dead_check_us = {DEAD_CHECK * 1e6:g}")
    print(f"vmid_v = {float(measure.vector(ramped, 'v(vmid)')[-1].real):.4f}")
    print(f"dead_vmid_v = {float(measure.vector(dead, 'v(vmid)')[-1].real):.4f}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")

    # Refuse a current that settles at zero, whose distance has no number, and a hold that left
    # bias_gen running, which would prove nothing about the dead state
    if not (math.isfinite(found["bias_error_pct"]) and math.isfinite(dead_found["bias_error_pct"])):
        progress("a current settles at zero")
        return 1
    if held > HELD_LIMIT:
        progress(f"the hold left bias_gen at {held:.3f} % of design, over {HELD_LIMIT} %")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
