#!/usr/bin/env python3
"""errclk pump bench"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(HERE))

from errclk import kit, measure, start  # noqa: E402
from errclk.figures import boost_ratio, current_minimum, mismatch_pct  # noqa: E402
from pump_figures import charge_per_cycle, static_offset, wake_time  # noqa: E402

CELLS = ["pump_st", "pump_prop", "bias_gen"]
MSEL = 2
M = MSEL + 4
OTHER_MSEL = (0, 4)
REFERENCE_RANGE = (0.5, 1.5)

# Sweeps of out in one transient after the power-up. Out ramps up and back down over a span 0.1 V
# wider than the grid, and the mean of the two ramps leaves out every current that follows the
# ramp's rate (the output's capacitance, pump_st's follower lag). pump_st's lag near its minimum
# leaves an error that falls with the square of the rate: at 12 us a ramp the tt mismatch reads
# 0.357 % against 0.345 % from DC sweeps, and i_min 30.42 against 30.41 uA. Leakage is far
# below what a ramp displaces, so it is read at held levels of out in standby instead.
SWEEP = (0.9, 2.4, 0.005)
RAMP_SPAN = (0.8, 2.5)
RAMP = 12e-6
# After a step of out the current into a disabled pump settles over about a microsecond, while
# its dump and switch nodes follow, so each level is held 1.5 us.
STAIRS = (0.9, 1.65, 2.4)
STAIR_HOLD = 1.5e-6
STAIR_EDGE = 1e-9
STAIR_READ = 50e-9
SETTLE_M = 0.5e-6
SETTLE_STATE = 0.1e-6
SWEEP_CAP = 20e-9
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
# pump_st's net charge a cycle is a few tenths of a fC and moves by up to 0.2 fC with the integration
# method (at tt 0.25 fC with gear, 0.20 fC with trap at xmu 0.4), so charge_offset_ps holds to a few ps.
TRANSIENT_CAP = 50e-12

SIGNALS = (("en", False), ("up", False), ("upb", True), ("dn", False), ("dnb", True))
METERS = ("i(vmeter_st)", "i(vmeter_prop)", "i(vmeter_ist)", "i(vmeter_iprop)")
SUPPLIES = ("i(vsupply_st)", "i(vsupply_prop)")


def log(text):
    print(f"pump: {text}", file=sys.stderr, flush=True)


def setup(arguments):
    """Run folder, header, cell netlists, corner and vdd, from sign-off or from the project's own files."""
    folder, header, cells, corner, vdd, _ = kit.bench_setup("pump", arguments.corner, arguments.out, CELLS)
    if arguments.seed is not None and not kit.from_signoff():
        header = kit.header(corner, mismatch=True).replace(".option seed=1", f".option seed={arguments.seed}")
        folder = folder.with_name(f"{folder.name}_seed{arguments.seed}")
    return Path(folder), header, cells, corner, vdd


def levels(msel):
    return [(msel >> bit) & 1 for bit in range(3)]


def points(pairs):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in pairs)


# Sweep deck

def segments(mismatch_only=False):
    """Every sweep in the order the deck runs it: name, msel, state, kind, its start and its sweep's start."""
    plan = [("up", MSEL, "up", "ramp"), ("dn", MSEL, "dn", "ramp")]
    if not mismatch_only:
        plan += [("idle", MSEL, "idle", "ramp"), ("standby", MSEL, "standby", "ramp"),
                 ("leakage", MSEL, "standby", "stairs")]
        for msel in OTHER_MSEL:
            plan += [(f"up_m{msel + 4}", msel, "up", "ramp"), (f"dn_m{msel + 4}", msel, "dn", "ramp")]
    found, moment, previous = [], 0.0, None
    for name, msel, state, kind in plan:
        settle = SETTLE_M if msel != previous else SETTLE_STATE
        length = 2 * RAMP if kind == "ramp" else len(STAIRS) * STAIR_HOLD
        found.append({"name": name, "msel": msel, "state": state, "kind": kind, "begin": moment,
                      "sweep": moment + settle, "end": moment + settle + length})
        moment += settle + length
        previous = msel
    return found


def steps(plan, values, edge=EDGE):
    """PWL points of a control that takes values[k] at the start of segment k."""
    pairs = [(0.0, values[0])]
    for segment, value, before in zip(plan[1:], values[1:], values):
        if value != before:
            pairs += [(segment["begin"], before), (segment["begin"] + edge, value)]
    return points(pairs)


def out_points(plan):
    """out at the sweep's low end while each segment settles, then its ramp or its staircase."""
    low, high = RAMP_SPAN
    pairs = [(0.0, low)]
    for segment in plan:
        begin = segment["sweep"]
        if segment["kind"] == "ramp":
            pairs += [(begin, low), (begin + RAMP, high), (begin + 2 * RAMP, low)]
            continue
        level = low
        for index, stair in enumerate(STAIRS):
            moment = begin + index * STAIR_HOLD
            pairs += [(moment, level), (moment + STAIR_EDGE, stair)]
            level = stair
        pairs += [(segment["end"], level), (segment["end"] + STAIR_EDGE, low)]
    return points(pairs)


def references(plan, vdd, stand_in):
    if stand_in:
        currents = [10e-6 * (segment["msel"] + 4) for segment in plan]
        return (f"iref_st vdd ist pwl({steps(plan, currents)})\niref_prop vdd iprop pwl({steps(plan, currents)})\n"
                f"vmid vmid 0 {vdd / 2:.6g}\n")
    lines = "".join(f"vmsel{bit} msel{bit} 0 pwl({steps(plan, [vdd * levels(s['msel'])[bit] for s in plan])})\n"
                    for bit in range(3))
    return lines + ("xbias msel0 msel1 msel2 iprop ist vmid vdd 0 bias_gen\n"
                    "* vmid carries only its decoupling here\ncvmid vmid 0 20p\n")


def sweep_deck(header, cells, vdd, plan, stand_in=False):
    """Both pumps on one output, each through its own meter and supply, swept in every segment of plan.

    The pumps stay disabled with up and dn low through the power-up, as the controller holds them
    in reset, and take the first segment's state at the start of the sequence."""
    controls, held = "", {}
    for signal, invert in SIGNALS:
        values = [vdd * (dict(zip(("en", "up", "dn"), STATES[s["state"]]))[signal.rstrip("b")] ^ invert)
                  for s in plan]
        controls += f"v{signal} {signal} 0 pwl({steps(plan, values)})\n"
        held[signal] = f"{vdd * invert:.6g}"
    saves = " ".join(("v(out)", "v(vmid)", *METERS, *SUPPLIES))
    text = f"""* pump sweeps of out
{header}
{cells}
vsupply vdd 0 {{vdd}}
vsupply_st vdd_st 0 {{vdd}}
vsupply_prop vdd_prop 0 {{vdd}}
{references(plan, vdd, stand_in)}
vmeter_ist ist ist_st 0
vmeter_iprop iprop iprop_prop 0
vout out 0 pwl({out_points(plan)})
vmeter_st out out_st 0
vmeter_prop out out_prop 0
xst up upb dn dnb en ist_st out_st vdd_st 0 pump_st
xprop up upb dn dnb en iprop_prop out_prop vdd_prop 0 pump_prop
{controls}
* Damp trap with xmu, because plain trap rings point to point in the current into a held node and
* gear stops in bias_gen's HBTs at ss_hot as the power-up's step cap rises (2.12 us)
.options method=trap xmu=0.4
.save {saves}
.tran 1n {plan[-1]['end'] + 10e-9:.9g} 0 {SWEEP_CAP:.3g}
.control
set filetype=binary
run
write sweep.raw
.endc
.end
"""
    return start.deck(text, held=held)


# Readings

def check_references(data, name, m=M, suffix=""):
    """Fail on a reference far from M x 10 uA, the sign of bias_gen in a wrong state."""
    for vector in (f"i(vmeter_ist{suffix})", f"i(vmeter_iprop{suffix})"):
        current = np.atleast_1d(measure.vector(data, vector))
        if current.size == 0:
            raise measure.MeasureError(f"{vector} holds no points in {name}")
        low, high = float(np.min(current)), float(np.max(current))
        if low < REFERENCE_RANGE[0] * m * 10e-6 or high > REFERENCE_RANGE[1] * m * 10e-6:
            raise measure.MeasureError(f"{vector} runs {low * 1e6:.1f} to {high * 1e6:.1f} uA in {name}, "
                                       f"far from {m * 10} uA: bias_gen is in a wrong state")


def window(time, begin, end, name):
    inside = (time >= begin - 1e-12) & (time <= end + 1e-12)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"{name}: {np.count_nonzero(inside)} points between {begin:.4g} and {end:.4g} s")
    return inside


def ramp_average(time, voltage, values, begin, ramp, grid, name):
    """Values on the grid, the mean of the rising and the falling ramp from begin, and their worst half-difference."""
    halves = []
    for first, last in ((begin, begin + ramp), (begin + ramp, begin + 2 * ramp)):
        inside = window(time, first, last, name)
        v, x = voltage[inside], values[inside]
        order = np.argsort(v)
        v, x = v[order], x[order]
        if np.any(np.diff(v) <= 0) or v[0] > grid[0] + 1e-6 or v[-1] < grid[-1] - 1e-6:
            raise measure.MeasureError(f"{name}: out does not ramp steadily over {grid[0]:g} to {grid[-1]:g} V")
        halves.append(np.interp(grid, v, x))
    return (halves[0] + halves[1]) / 2, np.abs(halves[0] - halves[1]) / 2


def stair_levels(time, voltage, values, begin, name):
    """Out and the mean of values at the end of each held level of a staircase from begin."""
    outs, means = [], []
    for index, level in enumerate(STAIRS):
        end = begin + (index + 1) * STAIR_HOLD
        inside = window(time, end - STAIR_READ, end, name)
        if np.max(np.abs(voltage[inside] - level)) > 1e-3:
            raise measure.MeasureError(f"{name}: out is not held at {level} V before {end:.4g} s")
        outs.append(level)
        means.append(float(np.mean(values[inside])))
    return np.array(outs), np.array(means)


def sweeps(data, plan):
    """Each segment's curves {name: {vector: values}} once its references are checked, and the worst lag
    of a ramp as a share of its mean current."""
    time = start.sequence(measure.vector(data, "time"))
    voltage = measure.vector(data, "v(out)")
    grid = np.round(np.arange(SWEEP[0], SWEEP[1] + SWEEP[2] / 2, SWEEP[2]), 6)
    found, lag = {}, 0.0
    for segment in plan:
        name = segment["name"]
        check_references({vector: measure.vector(data, vector)[window(time, segment["sweep"], segment["end"], name)]
                          for vector in METERS[2:]}, name, segment["msel"] + 4)
        curves = {}
        for vector in (*METERS, *SUPPLIES, "v(vmid)"):
            values = measure.vector(data, vector)
            if segment["kind"] == "ramp":
                curves[vector], difference = ramp_average(time, voltage, values, segment["sweep"], RAMP, grid, name)
                if vector in METERS[:2] and segment["state"] in ("up", "dn"):
                    lag = max(lag, float(np.max(difference) / np.mean(np.abs(curves[vector]))))
                curves["v(out)"] = grid
            else:
                curves["v(out)"], curves[vector] = stair_levels(time, voltage, values, segment["sweep"], name)
        found[name] = curves
    return found, lag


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


# Wake and lock deck

def copies(v_min):
    """Name, out level and the drive of en, up and dn of each copy of bias_gen and both pumps."""
    found = [("wake_up", v_min, ("wake", "wake", "low")), ("wake_dn", v_min, ("wake", "low", "wake"))]
    found += [(f"lock{index}", v_min + offset, ("high", "pulse", "pulse")) for index, offset in enumerate(LOCK_OFFSETS)]
    return found


def drives(vdd):
    """Ideal drives and their complements: low, high, a wake from standby, and the lock pulses."""
    wake = [(0.0, 0.0), (STANDBY - EDGE / 2, 0.0), (STANDBY + EDGE / 2, vdd)]
    pulses = [(0.0, 0.0)]
    for cycle in range(LOCK_CYCLES):
        moment = PERIOD / 2 + cycle * PERIOD
        pulses += [(moment - EDGE / 2, 0.0), (moment + EDGE / 2, vdd), (moment + PULSE - EDGE / 2, vdd),
                   (moment + PULSE + EDGE / 2, 0.0)]
    found = {"low": [(0.0, 0.0)], "high": [(0.0, vdd)], "wake": wake, "pulse": pulses}
    return {name: (pairs, [(time, vdd - value) for time, value in pairs]) for name, pairs in found.items()}


def transient_deck(header, cells, vdd, v_min):
    """Five copies of bias_gen with both pumps in one transient after the power-up: a wake with up and
    a wake with dn, both at V_min, and lock pulses at V_min and 0.3 V either side, each pump copy
    through its own 200 ohm drives. The lock copies are enabled and idle through the power-up."""
    lines = ["* pump wake and lock", header, cells, "vsupply vdd 0 {vdd}"]
    lines += [f"vmsel{bit} msel{bit} 0 {vdd * level:.6g}" for bit, level in enumerate(levels(MSEL))]
    lines.append(f"* drives with {EDGE * 1e12:.0f} ps edges")
    for name, (pairs, complement) in drives(vdd).items():
        lines += [f"vdrive_{name} drive_{name} 0 pwl({points(pairs)})",
                  f"vdrive_{name}b drive_{name}b 0 pwl({points(complement)})"]
    saves = []
    for name, level, (en, up, dn) in copies(v_min):
        lines += [f"* {name}",
                  f"xbias_{name} msel0 msel1 msel2 iprop_{name} ist_{name} vmid_{name} vdd 0 bias_gen",
                  f"cvmid_{name} vmid_{name} 0 20p",
                  f"vmeter_ist_{name} ist_{name} ist_st_{name} 0",
                  f"vmeter_iprop_{name} iprop_{name} iprop_prop_{name} 0",
                  f"vout_{name} out_{name} 0 {level:.4f}",
                  f"vmeter_st_{name} out_{name} out_st_{name} 0",
                  f"vmeter_prop_{name} out_{name} out_prop_{name} 0"]
        for signal, drive in (("en", en), ("up", up), ("upb", f"{up}b"), ("dn", dn), ("dnb", f"{dn}b")):
            lines.append(f"rdrive_{signal}_{name} drive_{drive} {signal}_{name} {DRIVE_OHM}")
        pins = " ".join(f"{signal}_{name}" for signal in ("up", "upb", "dn", "dnb", "en"))
        lines += [f"xst_{name} {pins} ist_st_{name} out_st_{name} vdd 0 pump_st",
                  f"xprop_{name} {pins} iprop_prop_{name} out_prop_{name} vdd 0 pump_prop"]
        saves += [f"v(en_{name})"] + [f"{meter[:-1]}_{name})" for meter in METERS]
    lines += ["* trap damped by xmu, see the sweep deck",
              ".options method=trap xmu=0.4",
              f".save {' '.join(saves)}",
              f".tran 5p {LOCK_CYCLES * PERIOD + 1e-9:.9g} 0 {TRANSIENT_CAP:.3g}",
              ".control", "set filetype=binary", "run", "write transient.raw", ".endc", ".end"]
    return start.deck("\n".join(lines) + "\n")


def wakes(data, vdd, targets):
    """Wake time of each pump, the slower of its up and dn cases."""
    time = start.sequence(measure.vector(data, "time"))
    found = {"st": [], "prop": []}
    for name in ("wake_up", "wake_dn"):
        check_references(data, name, suffix=f"_{name}")
        rises = measure.edges(time, measure.vector(data, f"v(en_{name})"), vdd / 2, rising=True, start=0.0)
        if len(rises) != 1:
            raise measure.MeasureError(f"en rose {len(rises)} times in {name}, expected once")
        for pump in found:
            current = -measure.vector(data, f"i(vmeter_{pump}_{name})")
            found[pump].append(wake_time(time, current, rises[0], time[-1], targets[name][pump]))
            log(f"pump_{pump} delivers within 5 % {found[pump][-1] * 1e9:.2f} ns after en in {name}")
    return {pump: max(times) for pump, times in found.items()}


def lock_charges(data):
    """Net charge a cycle into out of each pump, at each lock offset."""
    time = start.sequence(measure.vector(data, "time"))
    charges = {"st": [], "prop": []}
    for index in range(len(LOCK_OFFSETS)):
        name = f"lock{index}"
        check_references(data, name, suffix=f"_{name}")
        for pump in charges:
            current = -measure.vector(data, f"i(vmeter_{pump}_{name})")
            begin = (LOCK_CYCLES - SETTLED_CYCLES) * PERIOD
            charges[pump].append(charge_per_cycle(time, current, begin, PERIOD, SETTLED_CYCLES))
    return charges


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def report(figures):
    spent = cpu_seconds()
    log(f"bench done in {spent:.1f} s of CPU")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {spent:.2f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Sweeps of out, wake and lock transients of pump_st and pump_prop")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners(crossings=True)))
    parser.add_argument("--out", help="run folder, build/work/pump/<corner> unless given")
    parser.add_argument("--seed", type=int, help="load the kit's mismatch models with this seed")
    parser.add_argument("--stand-in", action="store_true", help="plain current sources in place of bias_gen")
    parser.add_argument("--transients", action="store_true",
                        help="run the wake and lock transients too, which no sign-off row reads (make pump)")
    arguments = parser.parse_args()
    folder, header, cells, corner, vdd = setup(arguments)
    folder.mkdir(parents=True, exist_ok=True)
    mismatch = "_mismatch" in header

    # Sweep out in each state after the power-up
    plan = segments(mismatch_only=mismatch and not arguments.transients)
    log(f"corner {corner}, vdd {vdd} V, sweeps of out from {SWEEP[0]} to {SWEEP[1]} V in "
        f"{', '.join(segment['name'] for segment in plan)}, runs in {folder}")
    kit.run(sweep_deck(header, cells, vdd, plan, arguments.stand_in), folder / "sweep")
    curves, lag = sweeps(measure.read_raw(folder / "sweep" / "sweep.raw"), plan)
    log(f"the two ramps of a sweep differ by at most {lag * 100:.3f} % of the mean current")
    voltage, currents, v_min, i_min, ratio = self_tracking(curves)
    up_st, dn_st, up_prop, dn_prop = currents
    log(f"pump_st minimum {i_min * 1e6:.2f} uA at {v_min:.3f} V, boost {ratio:.3f} at M = {M}")
    others = {}
    for msel in OTHER_MSEL:
        if f"up_m{msel + 4}" in curves:
            others[msel + 4] = self_tracking(curves, f"_m{msel + 4}")[2:]
            v, i, boost = others[msel + 4]
            log(f"pump_st minimum {i * 1e6:.2f} uA at {v:.3f} V, boost {boost:.3f} at M = {msel + 4}")

    # Compare up and down of each pump around the minimum
    mismatch_st = mismatch_pct(voltage, up_st, dn_st, v_min)
    mismatch_prop = mismatch_pct(voltage, up_prop, dn_prop, v_min)
    i_prop = float(np.interp(v_min, voltage, (np.abs(up_prop) + np.abs(dn_prop)) / 2))
    figures = {"mismatch_pct": f"{max(mismatch_st, mismatch_prop):.3f}", "i_min_v": f"{v_min:.4f}",
               "boost_ratio": f"{ratio:.3f}", "i_st_min_ua": f"{i_min * 1e6:.3f}",
               "mismatch_st_pct": f"{mismatch_st:.3f}", "mismatch_prop_pct": f"{mismatch_prop:.3f}",
               "i_prop_ua": f"{i_prop * 1e6:.2f}", "sweep_lag_pct": f"{lag * 100:.3f}"}
    for m, (v, i, boost) in others.items():
        figures |= {f"i_min_v_m{m}": f"{v:.4f}", f"i_st_min_ua_m{m}": f"{i * 1e6:.3f}",
                    f"boost_ratio_m{m}": f"{boost:.3f}"}

    # Read supply and standby currents
    if "idle" in curves:
        idle, off = curves["idle"], curves["standby"]
        leakage_st, leakage_prop = (float(np.max(np.abs(curves["leakage"][f"i(vmeter_{pump})"])))
                                    for pump in ("st", "prop"))
        power = [-float(np.interp(v_min, sweep["v(out)"], sweep[f"i(vsupply_{pump})"])) * vdd
                 for sweep in (idle, off) for pump in ("st", "prop")]
        vmid_at_min = float(np.interp(v_min, idle["v(out)"], idle["v(vmid)"]))
        figures |= {"vmin_offset_v": f"{v_min - vmid_at_min:.4f}",
                    "power_st_mw": f"{power[0] * 1e3:.3f}", "power_prop_mw": f"{power[1] * 1e3:.3f}",
                    "standby_st_mw": f"{power[2] * 1e3:.3f}", "standby_prop_mw": f"{power[3] * 1e3:.3f}",
                    "off_leakage_st_pa": f"{leakage_st * 1e12:.2f}",
                    "off_leakage_prop_pa": f"{leakage_prop * 1e12:.2f}",
                    "off_leakage_pa": f"{max(leakage_st, leakage_prop) * 1e12:.2f}"}
    log(f"sweeps done in {cpu_seconds():.1f} s of CPU")

    # Leave the transients to make pump, since the rows read the sweeps alone
    if not arguments.transients:
        log("wake and lock transients left out; make pump runs them")
        return report(figures)

    # Wake each pump with up and with dn, and pulse both as in lock
    log(f"wake and lock transients around {v_min:.3f} V")
    kit.run(transient_deck(header, cells, vdd, v_min), folder / "transient")
    data = measure.read_raw(folder / "transient" / "transient.raw")
    at_min = {name: {pump: float(np.interp(v_min, voltage, current)) for pump, current in pair}
              for name, pair in (("wake_up", (("st", up_st), ("prop", up_prop))),
                                 ("wake_dn", (("st", dn_st), ("prop", dn_prop))))}
    wake = wakes(data, vdd, at_min)
    charges = lock_charges(data)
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
    return report(figures)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, measure.MeasureError, start.StartError) as error:
        print(f"pump: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
