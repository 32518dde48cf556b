#!/usr/bin/env python3
"""errclk pump bench"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(HERE))

from errclk import kit, measure  # noqa: E402
from errclk.figures import boost_ratio, current_minimum, mismatch_pct  # noqa: E402
from pump_figures import charge_per_cycle, static_offset, wake_time  # noqa: E402

MSEL = 2
M = MSEL + 4
OTHER_MSEL = (0, 4)
REFERENCE_RANGE = (0.5, 1.5)

# Sweeps of out, in volts and seconds
SWEEP_START = 0.9
SWEEP_STOP = 2.4
SWEEP_STEP = 0.005
RAMP = 1e-6
RAMP_STOP = 1.5e-6
SETTLE = 0.3e-6
STATES = {"up": (1, 1, 0), "dn": (1, 0, 1), "idle": (1, 0, 0), "standby": (0, 0, 0)}

# Wake and lock transients, in seconds
EDGE = 100e-12
DRIVE_OHM = 200
STANDBY = 10e-9
HOLD = 50e-9
PERIOD = 8e-9
PULSE = 250e-12
LOCK_CYCLES = 16
SETTLED_CYCLES = 8
LOCK_OFFSETS = (-0.3, 0.0, 0.3)

SIGNALS = (("en", False), ("up", False), ("upb", True), ("dn", False), ("dnb", True))
METERS = "i(vmeter_st) i(vmeter_prop) i(vmeter_ist) i(vmeter_iprop)"
SUPPLIES = "i(vsupply_st) i(vsupply_prop)"


def log(text):
    print(f"pump: {text}", file=sys.stderr, flush=True)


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


def levels(msel):
    return [(msel >> bit) & 1 for bit in range(3)]


def pwl(steps, high, invert=False):
    """PWL points of logic steps [(time, level)] after a supply ramp.

    The first level is reached at the end of the ramp, and each later step takes EDGE, centred on
    its time, so no gate sees more than its supply while the supplies come up.
    """
    level = steps[0][1] ^ invert
    points = [(0.0, 0.0), (RAMP, level * high)]
    for time, state in steps[1:]:
        state ^= invert
        points += [(time - EDGE / 2, level * high), (time + EDGE / 2, state * high)]
        level = state
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def held(value):
    return f"0 0 {RAMP:.6g} {value:.6g}"


def deck(title, header, cells, stand_in, vdd, out, steps, msel_steps, control, options=""):
    """Both pumps on one driven output, each through its own meter, with every source rising from zero
    as the supplies ramp, so each later operating point follows the state the chip starts in."""
    if stand_in:
        references = (f"iref_st vdd ist {M * 10e-6}\niref_prop vdd iprop {M * 10e-6}\n"
                      f"vmid vmid 0 pwl({held(vdd / 2)})\n")
    else:
        references = "".join(f"vmsel{bit} msel{bit} 0 pwl({pwl(bit_steps, vdd)})\n"
                             for bit, bit_steps in enumerate(msel_steps))
        references += ("xbias msel0 msel1 msel2 iprop ist vmid vdd 0 bias_gen\n"
                       "* vmid carries only its decoupling here\ncvmid vmid 0 20p\n")
    drives = ""
    for signal, invert in SIGNALS:
        points = pwl(steps[signal.rstrip("b")], vdd, invert)
        drives += f"vdrive_{signal} drive_{signal} 0 pwl({points})\nrdrive_{signal} drive_{signal} {signal} {DRIVE_OHM}\n"
    return f"""* {title}
{header}
{cells}
vsupply vdd 0 pwl({held(vdd)})
vsupply_st vdd_st 0 pwl({held(vdd)})
vsupply_prop vdd_prop 0 pwl({held(vdd)})
{references}
vmeter_ist ist ist_st 0
vmeter_iprop iprop iprop_prop 0
vout out 0 pwl({out})
vmeter_st out out_st 0
vmeter_prop out out_prop 0
xst up upb dn dnb en ist_st out_st vdd_st 0 pump_st
xprop up upb dn dnb en iprop_prop out_prop vdd_prop 0 pump_prop
{options}
* Controls through {DRIVE_OHM} ohm with {EDGE * 1e12:.0f} ps edges
{drives}
.control
set filetype=binary
{control}.endc
.end
"""


def hold(vdd, stand_in, state, msel=MSEL):
    """Control lines that hold the supplies, the controls and msel at fixed levels."""
    lines = "".join(f"alter @{supply}[pwl] = [ 0 {vdd:.6g} ]\n" for supply in ("vsupply", "vsupply_st", "vsupply_prop"))
    for signal, invert in SIGNALS:
        level = dict(zip(("en", "up", "dn"), STATES[state]))[signal.rstrip("b")] ^ invert
        lines += f"alter @vdrive_{signal}[pwl] = [ 0 {level * vdd:.6g} ]\n"
    if not stand_in:
        lines += "".join(f"alter @vmsel{bit}[pwl] = [ 0 {level * vdd:.6g} ]\n" for bit, level in enumerate(levels(msel)))
    return lines


def segments(stand_in):
    """Name, msel code and state of each sweep of out, in the order they run."""
    found = [("up", MSEL, "up"), ("dn", MSEL, "dn"), ("idle", MSEL, "idle"), ("standby", MSEL, "standby")]
    if not stand_in:
        for msel in OTHER_MSEL:
            found += [(f"up_m{msel + 4}", msel, "up"), (f"dn_m{msel + 4}", msel, "dn")]
    return found


def settle_end(index):
    return RAMP_STOP + (index + 1) * SETTLE


def start_deck(header, cells, stand_in, vdd):
    """The supply ramp, then each sweep's controls in turn with out at the sweep's start."""
    runs = segments(stand_in)
    steps = {signal: [] for signal in ("en", "up", "dn")}
    msel_steps = [[], [], []]
    for index, (_, msel, state) in enumerate(runs):
        start = settle_end(index) - SETTLE
        for signal, level in zip(("en", "up", "dn"), STATES[state]):
            steps[signal].append((start, level))
        for bit, level in enumerate(levels(msel)):
            msel_steps[bit].append((start, level))
    control = f"tran 1n {settle_end(len(runs) - 1):.9g} 0 10n\nwrite start.raw\n"
    return deck("pump start from a supply ramp", header, cells, stand_in, vdd, held(SWEEP_START), steps,
                msel_steps, control)


def nodesets(folder, index):
    """A nodeset on every node that no source drives, from the state that starts sweep index.

    ngspice solves the first point of a DC sweep afresh, not from the point before it, and
    bias_gen with both pumps has a second solution near 7 uA a unit at tt, which a sweep solved
    from nothing can reach. Each sweep therefore starts from the state that the supply ramp and
    its own controls reach, as the chip does.
    """
    data = measure.read_raw(folder / "start" / "start.raw")
    t = measure.vector(data, "time")
    at = int(np.argmin(np.abs(t - settle_end(index))))
    if abs(t[at] - settle_end(index)) > SETTLE / 10:
        raise measure.MeasureError(f"the start run holds no point near {settle_end(index):.3g} s")
    driven = {"v(vdd)", "v(vdd_st)", "v(vdd_prop)", "v(out)", "v(msel0)", "v(msel1)", "v(msel2)"}
    names = sorted(name for name in data if name.startswith("v(") and name not in driven
                   and not name.startswith("v(drive_"))
    if not any(name.startswith(("v(xbias.", "v(xst.")) for name in names):
        raise measure.MeasureError("the start run holds no bias_gen or pump nodes")
    return ".nodeset " + " ".join(f"{name}={data[name][at]:.5f}" for name in names) + "\n"


def dc_deck(header, cells, stand_in, vdd, msel, state, seeds):
    """One sweep of out with fixed controls, started from the nodesets of its state."""
    controls = dict(zip(("en", "up", "dn"), STATES[state]))
    sources = "".join(f"v{signal} {signal} 0 {(controls[signal.rstrip('b')] ^ invert) * vdd:.6g}\n"
                      for signal, invert in SIGNALS)
    if stand_in:
        references = f"iref_st vdd ist {M * 10e-6}\niref_prop vdd iprop {M * 10e-6}\nvmid vmid 0 {vdd / 2:.6g}\n"
    else:
        references = "".join(f"vmsel{bit} msel{bit} 0 {level * vdd:.6g}\n" for bit, level in enumerate(levels(msel)))
        references += "xbias msel0 msel1 msel2 iprop ist vmid vdd 0 bias_gen\ncvmid vmid 0 20p\n"
    return f"""* pump DC sweep, {state} at M = {msel + 4}
{header}
{cells}
vsupply vdd 0 {vdd:.6g}
vsupply_st vdd_st 0 {vdd:.6g}
vsupply_prop vdd_prop 0 {vdd:.6g}
{references}
vmeter_ist ist ist_st 0
vmeter_iprop iprop iprop_prop 0
vout out 0 {SWEEP_START}
vmeter_st out out_st 0
vmeter_prop out out_prop 0
xst up upb dn dnb en ist_st out_st vdd_st 0 pump_st
xprop up upb dn dnb en iprop_prop out_prop vdd_prop 0 pump_prop
{sources}
{seeds}
.control
set filetype=binary
dc vout {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}
write sweep.raw v(out) {METERS} {SUPPLIES} v(vmid)
.endc
.end
"""


def stimuli():
    """Steps of en, up and dn in each run's own time: a wake with up, a wake with dn, and lock pulses."""
    wake = [(0, 0), (STANDBY, 1)]
    quiet = [(0, 0)]
    pulses = [(0, 0)]
    for cycle in range(LOCK_CYCLES):
        start = PERIOD / 2 + cycle * PERIOD
        pulses += [(start, 1), (start + PULSE, 0)]
    return {"wake_up": {"en": wake, "up": wake, "dn": quiet},
            "wake_dn": {"en": wake, "up": quiet, "dn": wake},
            "lock": {"en": [(0, 1)], "up": pulses, "dn": pulses}}


def steps_pwl(steps, high, invert=False):
    """PWL points of logic steps [(time, level)] with held supplies, each edge EDGE long."""
    level = steps[0][1] ^ invert
    points = [(0.0, level * high)]
    for time, state in steps[1:]:
        state ^= invert
        points += [(time - EDGE / 2, level * high), (time + EDGE / 2, state * high)]
        level = state
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def transient_deck(header, cells, stand_in, vdd, v_min):
    """After the supply ramp, both wakes with out at V_min, then lock pulses at V_min and 0.3 V either side.

    Each run starts from the last state of the run before it, and each lock run from an idle settle.
    """
    runs = stimuli()

    def controls(steps):
        return "".join(f"alter @vdrive_{signal}[pwl] = [ {steps_pwl(steps[signal.rstrip('b')], vdd, invert)} ]\n"
                       for signal, invert in SIGNALS)

    control = f"tran 1n {RAMP_STOP:.6g} 0 10n\n" + hold(vdd, stand_in, "standby")
    control += f"alter @vout[pwl] = [ 0 {v_min:.4f} ]\n"
    for name in ("wake_up", "wake_dn"):
        control += controls(runs[name])
        control += f"tran 5p {STANDBY + HOLD:.6g} 0 50p\nwrite {name}.raw v(en) {METERS}\n"
    for index, offset in enumerate(LOCK_OFFSETS):
        control += f"alter @vout[pwl] = [ 0 {v_min + offset:.4f} ]\n" + hold(vdd, stand_in, "idle")
        control += f"tran 1n {SETTLE:.6g} 0 10n\n" + controls(runs["lock"])
        control += f"tran 5p {LOCK_CYCLES * PERIOD:.6g} 0 50p\nwrite lock{index}.raw {METERS}\n"
    first = {signal: [(0, steps[0][1])] for signal, steps in runs["wake_up"].items()}
    msel_steps = [[(0, level)] for level in levels(MSEL)]
    return deck("pump wake and lock transients", header, cells, stand_in, vdd, held(v_min), first, msel_steps,
                control, "* Integrate with gear, since trapezoidal ringing shows in the current into a held node\n"
                ".option method=gear\n")


# Readings

def check_references(data, name, m=M):
    """Fail on a reference far from M x 10 uA, the sign of bias_gen in a wrong operating point."""
    for vector in ("i(vmeter_ist)", "i(vmeter_iprop)"):
        current = np.atleast_1d(measure.vector(data, vector))
        if current.size == 0:
            raise measure.MeasureError(f"{vector} holds no points in {name}")
        low, high = float(np.min(current)), float(np.max(current))
        if low < REFERENCE_RANGE[0] * m * 10e-6 or high > REFERENCE_RANGE[1] * m * 10e-6:
            raise measure.MeasureError(f"{vector} runs {low * 1e6:.1f} to {high * 1e6:.1f} uA in {name}, "
                                       f"far from {m * 10} uA: bias_gen is in a wrong operating point")


def sweeps(folder, stand_in):
    """Each sweep of out, once its references are checked: {name: {vector: values}}."""
    found = {}
    for name, msel, _ in segments(stand_in):
        data = measure.read_raw(folder / name / "sweep.raw")
        check_references(data, name, msel + 4)
        found[name] = {vector: measure.vector(data, vector)
                       for vector in ("v(out)", *METERS.split(), *SUPPLIES.split(), "v(vmid)")}
    return found


def self_tracking(curves, suffix=""):
    """Currents into out of both pumps in both directions, and V_min, I_min and boost of pump_st."""
    up, dn = curves[f"up{suffix}"], curves[f"dn{suffix}"]
    voltage = up["v(out)"]
    up_st, up_prop, dn_st, dn_prop = (-sweep[f"i(vmeter_{pump})"] for sweep in (up, dn) for pump in ("st", "prop"))
    if np.any(up_st > 0) or np.any(dn_st < 0) or np.any(up_prop > 0) or np.any(dn_prop < 0):
        raise measure.MeasureError(f"a pump drives the wrong way somewhere in the sweep{suffix}")
    mean_st = (np.abs(up_st) + np.abs(dn_st)) / 2
    v_min, i_min = current_minimum(voltage, mean_st)
    return voltage, (up_st, dn_st, up_prop, dn_prop), v_min, i_min, boost_ratio(voltage, mean_st)


def wakes(folder, vdd, targets):
    """Wake time of each pump, the slower of its up and dn cases."""
    found = {"st": [], "prop": []}
    for name in ("wake_up", "wake_dn"):
        data = measure.read_raw(folder / "transient" / f"{name}.raw")
        check_references(data, name)
        t = data["time"]
        rises = measure.edges(t, measure.vector(data, "v(en)"), vdd / 2, rising=True)
        if len(rises) != 1:
            raise measure.MeasureError(f"en rose {len(rises)} times in {name}, expected once")
        for pump in found:
            current = -measure.vector(data, f"i(vmeter_{pump})")
            found[pump].append(wake_time(t, current, rises[0], t[-1], targets[name][pump]))
            log(f"pump_{pump} delivers within 5 % {found[pump][-1] * 1e9:.2f} ns after en in {name}")
    return {pump: max(times) for pump, times in found.items()}


def lock_charges(folder):
    """Net charge a cycle into out of each pump, at each lock offset."""
    charges = {"st": [], "prop": []}
    for index in range(len(LOCK_OFFSETS)):
        data = measure.read_raw(folder / "transient" / f"lock{index}.raw")
        check_references(data, f"lock{index}")
        for pump in charges:
            current = -measure.vector(data, f"i(vmeter_{pump})")
            start = (LOCK_CYCLES - SETTLED_CYCLES) * PERIOD
            charges[pump].append(charge_per_cycle(data["time"], current, start, PERIOD, SETTLED_CYCLES))
    return charges


def report(figures, started):
    spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    log(f"bench done in {spent:.1f} s of CPU")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {spent:.2f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="DC sweeps, wake and lock transients of pump_st and pump_prop")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners(crossings=True)))
    parser.add_argument("--seed", type=int, help="load the kit's mismatch models with this seed")
    parser.add_argument("--stand-in", action="store_true", help="plain current sources in place of bias_gen")
    parser.add_argument("--transients", action="store_true", help="run the transients in a mismatch sample too")
    arguments = parser.parse_args()
    folder, header, cells, corner = setup(arguments)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD") or kit.corners(crossings=True)[corner]["vdd"])
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # Start from a supply ramp, then sweep the output in each state
    log(f"corner {corner}, supply ramp and sweeps of out from {SWEEP_START} to {SWEEP_STOP} V in {folder}")
    kit.run(start_deck(header, cells, arguments.stand_in, vdd), folder / "start", minutes=10)
    for index, (name, msel, state) in enumerate(segments(arguments.stand_in)):
        kit.run(dc_deck(header, cells, arguments.stand_in, vdd, msel, state, nodesets(folder, index)),
                folder / name, minutes=10)
    curves = sweeps(folder, arguments.stand_in)
    voltage, currents, v_min, i_min, ratio = self_tracking(curves)
    up_st, dn_st, up_prop, dn_prop = currents
    log(f"pump_st minimum {i_min * 1e6:.2f} uA at {v_min:.3f} V, boost {ratio:.3f} at M = {M}")
    others = {}
    if not arguments.stand_in:
        for msel in OTHER_MSEL:
            others[msel + 4] = self_tracking(curves, f"_m{msel + 4}")[2:]
            v, i, boost = others[msel + 4]
            log(f"pump_st minimum {i * 1e6:.2f} uA at {v:.3f} V, boost {boost:.3f} at M = {msel + 4}")

    # Compare up and down of each pump around the minimum
    mismatch_st = mismatch_pct(voltage, up_st, dn_st, v_min)
    mismatch_prop = mismatch_pct(voltage, up_prop, dn_prop, v_min)
    i_prop = float(np.interp(v_min, voltage, (np.abs(up_prop) + np.abs(dn_prop)) / 2))

    # Read supply and standby currents
    idle, off = curves["idle"], curves["standby"]
    leakage_st, leakage_prop = (float(np.max(np.abs(off[f"i(vmeter_{pump})"]))) for pump in ("st", "prop"))
    power = [-float(np.interp(v_min, voltage, sweep[f"i(vsupply_{pump})"])) * vdd
             for sweep in (idle, off) for pump in ("st", "prop")]
    vmid_at_min = float(np.interp(v_min, voltage, idle["v(vmid)"]))
    log(f"sweeps done in {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.1f} s of CPU")
    figures = {"mismatch_pct": f"{max(mismatch_st, mismatch_prop):.3f}", "i_min_v": f"{v_min:.4f}",
               "boost_ratio": f"{ratio:.3f}", "i_min_ua": f"{i_min * 1e6:.3f}"}
    for m, (v, i, boost) in others.items():
        figures |= {f"i_min_v_m{m}": f"{v:.4f}", f"i_min_ua_m{m}": f"{i * 1e6:.3f}", f"boost_ratio_m{m}": f"{boost:.3f}"}
    figures |= {"vmin_offset_v": f"{v_min - vmid_at_min:.4f}", "i_prop_ua": f"{i_prop * 1e6:.2f}",
                "mismatch_st_pct": f"{mismatch_st:.3f}", "mismatch_prop_pct": f"{mismatch_prop:.3f}",
                "power_st_mw": f"{power[0] * 1e3:.3f}", "power_prop_mw": f"{power[1] * 1e3:.3f}",
                "standby_st_mw": f"{power[2] * 1e3:.3f}", "standby_prop_mw": f"{power[3] * 1e3:.3f}",
                "off_leakage_st_pa": f"{leakage_st * 1e12:.2f}", "off_leakage_prop_pa": f"{leakage_prop * 1e12:.2f}",
                "off_leakage_pa": f"{max(leakage_st, leakage_prop) * 1e12:.2f}"}

    # Leave the transients out of a mismatch sample, whose rows read the sweeps alone
    if "_mismatch" in header and not arguments.transients:
        log("mismatch sample: wake and lock transients left out")
        return report(figures, started)

    # Wake each pump with up, then with dn, then pulse both as in lock
    log(f"wake and lock transients around {v_min:.3f} V")
    kit.run(transient_deck(header, cells, arguments.stand_in, vdd, v_min), folder / "transient", minutes=10)
    at_min = {name: {pump: float(np.interp(v_min, voltage, current)) for pump, current in pair}
              for name, pair in (("wake_up", (("st", up_st), ("prop", up_prop))),
                                 ("wake_dn", (("st", dn_st), ("prop", dn_prop))))}
    wake = wakes(folder, vdd, at_min)
    charges = lock_charges(folder)
    lock_points = [v_min + offset for offset in LOCK_OFFSETS]
    i_st = [float(np.interp(point, voltage, (np.abs(up_st) + np.abs(dn_st)) / 2)) for point in lock_points]
    offset_ps = static_offset(charges["st"], i_st) * 1e12
    middle = LOCK_OFFSETS.index(0.0)
    log(f"pump_st charge {', '.join(f'{q * 1e15:.2f}' for q in charges['st'])} fC a cycle at "
        f"{', '.join(f'{point:.2f}' for point in lock_points)} V")
    figures |= {"wake_st_ns": f"{wake['st'] * 1e9:.3f}", "wake_prop_ns": f"{wake['prop'] * 1e9:.3f}",
                "charge_st_fc": f"{charges['st'][middle] * 1e15:.3f}",
                "charge_st_low_fc": f"{charges['st'][0] * 1e15:.3f}",
                "charge_st_high_fc": f"{charges['st'][-1] * 1e15:.3f}",
                "charge_prop_fc": f"{charges['prop'][middle] * 1e15:.3f}",
                "charge_offset_ps": f"{offset_ps:.2f}"}
    return report(figures, started)


if __name__ == "__main__":
    sys.exit(main())
