#!/usr/bin/env python3
"""vmid impedance, pulses and steps, supply tracking and pump references of bias_gen"""

import argparse
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from errclk import kit, measure, start  # noqa: E402

SPICE = ROOT / "spice"
CELLS = ("bias_gen", "pump_prop", "pump_st", "loop_filter")
MSEL = 2
LOAD = 1e-3
RIPPLE_HZ = 1e6
POLE_PROBE_HZ = 1e4

# Each pulse of the proportional pump returns up to 745 uA through R_P into vmid. Both signs are
# applied, each with 50 ps edges.
PULSE = 745e-6
PULSE_WIDTH = 0.5e-9
PULSE_EDGE = 50e-12
PULSE_TIMES = (20e-9, 120e-9)
PULSE_WINDOW = 80e-9
PULSE_STOP = 220e-9
PULSE_STEP = 10e-12

# Steps of the full load out of vmid and into it, each held for a microsecond
STEP_EDGE = 100e-12
STEP_HOLD = 1e-6
STEP_LEVELS = ((0.3e-6, LOAD, "step_out"), (1.3e-6, 0.0, "step_out_release"), (2.3e-6, -LOAD, "step_in"),
               (3.3e-6, 0.0, "step_in_release"))
STEP_STOP = 4.3e-6
STEP_CAP = 0.1e-9
BASELINE = 10e-9
SETTLE_TOLERANCE = 1e-3


def progress(text):
    print(f"vmid: {text}", file=sys.stderr, flush=True)


def cells(names=CELLS):
    return "".join(f".include {SPICE / cell}.spice\n" for cell in names)


def reference_diode(pump, node):
    """The pump's own reference diode, as the load that bias_gen drives into that pump."""
    text = (SPICE / f"{pump}.spice").read_text()
    found = [line.split() for line in text.split("\n") if line.split()[:4] == ["xmnb", "ibias", "ibias", "vss"]]
    if len(found) != 1:
        raise SystemExit(f"vmid: {pump} holds {len(found)} reference diodes, one expected")
    words = found[0]
    return " ".join([f"xload_{pump}", node, node, "0", "0"] + words[5:])


SEED = None


def header(corner, res=None):
    """The corner's kit header, with the rsil section swapped when res is given, and with the
    kit's mismatch models when a seed is set."""
    text = kit.header(corner)
    if SEED is not None:
        text = kit.header(corner, mismatch=True).replace(".option seed=1", f".option seed={SEED}")
    if res:
        text, count = re.subn(r"(cornerRES\.lib) res_\w+", rf"\1 res_{res}", text)
        if count != 1:
            raise SystemExit("vmid: no rsil section in the kit header")
    return text


def loads():
    """Each pump reference into that pump's reference diode, through a meter."""
    return "\n".join(["vmeter_iprop iprop iprop_pump 0", "vmeter_ist ist ist_pump 0",
                      reference_diode("pump_prop", "iprop_pump"), reference_diode("pump_st", "ist_pump")]) + "\n"


def blocks():
    """Both pumps enabled and idle, and the loop filter with vi forced to vmid as in band search."""
    return """xpump_prop 0 vdd 0 vdd vdd iprop vp vdd 0 pump_prop
xpump_st 0 vdd 0 vdd vdd ist cpi vdd 0 pump_st
xfilter cpi vi vp vmid 0 vdd 0 vdd 0 loop_filter
"""


def msel_sources(code):
    return "\n".join(f"vmsel{bit} msel{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(3))


def impedance_deck(corner):
    """bias_gen alone with its pump loads: operating points and AC at M = 6 with no load, 1 mA drawn
    out of vmid and 1 mA pushed in, then the supply-to-vmid transfer, then the pump references at
    every M."""
    codes = []
    for code in range(5):
        levels = "\n".join(f"alter vmsel{bit} dc = {'{vdd}' if code >> bit & 1 else 0}" for bit in range(3))
        codes.append(f"""{levels}
op
let iprop_ua_m{code + 4} = i(vmeter_iprop) * 1e6
let ist_ua_m{code + 4} = i(vmeter_ist) * 1e6
let bias_ma_m{code + 4} = i(vmeter_bias) * 1e3
print iprop_ua_m{code + 4} ist_ua_m{code + 4} bias_ma_m{code + 4} >> figures.txt""")
    cases = []
    for name, load in (("", 0), ("_out", LOAD), ("_in", -LOAD)):
        cases.append(f"""alter iload dc = {load}
op
let vmid{name}_v = v(vmid)
let supply{name}_v = v(vdd)
let bias{name}_ma = i(vmeter_bias) * 1e3
print vmid{name}_v supply{name}_v bias{name}_ma >> figures.txt
ac dec 40 1e3 1e8
meas ac zvmid_1mhz{name}_ohm find vm(vmid) at=1e6
meas ac zvmid_10mhz{name}_ohm find vm(vmid) at=1e7
meas ac zvmid_peak{name}_ohm max vm(vmid)
print zvmid_1mhz{name}_ohm zvmid_10mhz{name}_ohm zvmid_peak{name}_ohm >> figures.txt
""")
    return f"""* vmid impedance and pump references
{header(corner)}
{cells(["bias_gen"])}
vsupply vdd 0 dc {{vdd}} ac 0
vmeter_bias vdd vdd_bias 0
{msel_sources(MSEL)}
xbias msel0 msel1 msel2 iprop ist vmid vdd_bias 0 bias_gen
{loads()}
* iload draws its dc value out of vmid
iload vmid 0 dc 0 ac 1

.control
set noaskquit
echo "* figures" > figures.txt
{''.join(cases)}
alter iload dc = 0
alter @iload[acmag] = 0
alter @vsupply[acmag] = 1
op
ac dec 10 1e3 1e7
meas ac probe_re find vr(vmid) at={POLE_PROBE_HZ}
meas ac probe_im find vi(vmid) at={POLE_PROBE_HZ}
meas ac ripple_re find vr(vmid) at={RIPPLE_HZ}
meas ac ripple_im find vi(vmid) at={RIPPLE_HZ}
print probe_re probe_im ripple_re ripple_im >> figures.txt
alter @vsupply[acmag] = 0
{chr(10).join(codes)}
.endc
.end
"""


def compliance_deck(corner):
    """Pump references at M = 6 into fixed voltages at both ends of the pumps' diode range."""
    return f"""* pump reference compliance
{header(corner)}
{cells(["bias_gen"])}
vsupply vdd 0 {{vdd}}
{msel_sources(MSEL)}
xbias msel0 msel1 msel2 iprop ist vmid vdd 0 bias_gen
vprop iprop 0 0.6
vst ist 0 0.6
rvmid vmid 0 1e6

.control
set noaskquit
op
let iprop_ua_0v6 = i(vprop) * 1e6
let ist_ua_0v6 = i(vst) * 1e6
print iprop_ua_0v6 ist_ua_0v6 > figures.txt
alter vprop dc = 1.0
alter vst dc = 1.0
op
let iprop_ua_1v0 = i(vprop) * 1e6
let ist_ua_1v0 = i(vst) * 1e6
print iprop_ua_1v0 ist_ua_1v0 >> figures.txt
.endc
.end
"""


def reference_deck(corner, res):
    """iprop at M = 6 into the pumps' reference diodes with the corner's rsil section swapped for res."""
    return f"""* pump reference with rsil at {res}
{header(corner, res)}
{cells(["bias_gen"])}
vsupply vdd 0 {{vdd}}
{msel_sources(MSEL)}
xbias msel0 msel1 msel2 iprop ist vmid vdd 0 bias_gen
{loads()}
.control
set noaskquit
op
let iprop_res_ua = i(vmeter_iprop) * 1e6
print iprop_res_ua > figures.txt
.endc
.end
"""


def load_source(points):
    """A current out of vmid through the given (time, amps) corners, as a pwl from zero."""
    return "iload vmid 0 pwl(0 0 " + " ".join(f"{time:.9e} {amps:.6g}" for time, amps in points) + ")"


def pulse_points():
    points = []
    for at, sign in zip(PULSE_TIMES, (1, -1)):
        points += [(at, 0), (at + PULSE_EDGE, sign * PULSE), (at + PULSE_WIDTH, sign * PULSE),
                   (at + PULSE_WIDTH + PULSE_EDGE, 0)]
    return points


def step_points():
    points, level = [], 0.0
    for at, target, _ in STEP_LEVELS:
        points += [(at, level), (at + STEP_EDGE, target)]
        level = target
    return points


def transient_deck(corner, title, points, stop, cap, raw):
    """bias_gen with both pumps and the loop filter as in band search, from the power-up, with a
    load current out of vmid from the start of the sequence."""
    text = f"""* {title}
{header(corner)}
{cells()}
vsupply vdd 0 {{vdd}}
{msel_sources(MSEL)}
xbias msel0 msel1 msel2 iprop ist vmid vdd 0 bias_gen
{blocks()}{load_source(points)}
.options method=trap
.save v(vmid)
.tran 5p {stop:.6e} 0 {cap:.4g}
.control
set filetype=binary
run
write {raw} v(vmid)
.endc
.end
"""
    return start.deck(text)


def window(time, volts, begin, end):
    """The samples of volts from begin to end; at least two, all finite."""
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(volts[inside])):
        raise measure.MeasureError(f"no usable samples from {begin:.4g} to {end:.4g} s")
    return time[inside], volts[inside]


def excursion(time, volts, at, span, before=BASELINE):
    """The largest move of volts from its mean over before ahead of at, within span after at, signed."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    base = float(np.mean(window(time, volts, at - before, at)[1]))
    moved = window(time, volts, at, at + span)[1] - base
    return float(moved[np.argmax(np.abs(moved))])


def step_response(time, volts, at, hold, before=BASELINE, tolerance=SETTLE_TOLERANCE):
    """Peak move, settled shift, settling time to tolerance and remaining spread of a step at at,
    whose level holds until at + hold.

    The last fifth of the hold is taken as settled. vref still creeps by a few mV over its own
    time constant after the power-up, so the settled level is a line fitted to that fifth, and the
    settling time is taken against that line carried back to the step."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    base = float(np.mean(window(time, volts, at - before, at)[1]))
    end = at + hold
    late_t, late = window(time, volts, end - hold / 5, end)
    slope, offset = np.polyfit(late_t - end, late, 1)
    during_t, during = window(time, volts, at, end)
    moved = during - base
    outside = np.nonzero(np.abs(during - (offset + slope * (during_t - end))) > tolerance)[0]
    settle = float(during_t[outside[-1]] - at) if len(outside) else 0.0
    return {"peak": float(moved[np.argmax(np.abs(moved))]), "shift": float(offset) - base, "settle": settle,
            "ripple": float(np.ptp(late - (offset + slope * (late_t - end))))}


def pole_hz(transfer, frequency):
    """Pole of a reference that is vdd/2 at DC and follows vdd above its pole, from the supply
    transfer at one frequency: H = (1/2 + j f/fp) / (1 + j f/fp)."""
    if not 0.5 < abs(transfer) < 1 or frequency <= 0:
        raise SystemExit(f"vmid: a transfer of {transfer:.4g} at {frequency:g} Hz fits no pole")
    return frequency * abs(1 - transfer) / abs(transfer - 0.5)


def run(deck, folder):
    """Run a deck in its folder after clearing the figures of an earlier run there."""
    Path(folder, "figures.txt").unlink(missing_ok=True)
    return kit.run(deck, folder)


def figures(log, folder, names):
    """The named figures that a deck printed into figures.txt, each present, finite and not from a
    failed measure.

    The decks print into a file of their own, because ngspice's notes on stderr can land inside a
    line of its buffered stdout.
    """
    try:
        text = (Path(folder) / "figures.txt").read_text()
    except OSError as error:
        raise SystemExit(f"vmid: no figures from {folder}: {error}") from None
    failed = set(measure.failed_measures(log)) & {name.lower() for name in names}
    if failed:
        raise SystemExit(f"vmid: measure {', '.join(sorted(failed))} failed in {folder}")
    try:
        return measure.measures(text, names)
    except measure.MeasureError as error:
        raise SystemExit(f"vmid: {error} in {folder}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "work" / "bias")
    parser.add_argument("--seed", type=int, help="load the kit's mismatch models with this seed")
    options = parser.parse_args()
    folder = options.out / "vmid_impedance" / options.corner
    if options.seed is not None:
        global SEED
        SEED = options.seed
        folder = folder.with_name(f"{options.corner}_seed{options.seed}")
    supply = kit.corners(crossings=True)[options.corner]["vdd"]

    # Load vmid both ways at M = 6, then track the supply, then step M, on bias_gen alone
    progress(f"impedance, supply tracking and references at {options.corner} in {folder}")
    log = run(impedance_deck(options.corner), folder / "impedance")
    names = ["vmid_v", "supply_v", "bias_ma"]
    for name in ("", "_out", "_in"):
        names += [f"zvmid_1mhz{name}_ohm", f"zvmid_10mhz{name}_ohm", f"zvmid_peak{name}_ohm", f"vmid{name}_v"]
    names += ["probe_re", "probe_im", "ripple_re", "ripple_im"]
    names += [f"{kind}_ua_m{m}" for m in range(4, 9) for kind in ("iprop", "ist")] + ["bias_ma_m8"]
    found = figures(log, folder / "impedance", names)

    probe = complex(found["probe_re"], found["probe_im"])
    ripple = abs(complex(found["ripple_re"], found["ripple_im"]))

    for name in ("", "_out", "_in"):
        for kind in ("1mhz", "10mhz", "peak"):
            print(f"zvmid_{kind}{name}_ohm = {found[f'zvmid_{kind}{name}_ohm']:.2f}")
    print(f"vmid_v = {found['vmid_v']:.5f}")
    print(f"vmid_offset_mv = {(found['vmid_v'] - found['supply_v'] / 2) * 1e3:.3f}")
    print(f"vmid_out_v = {found['vmid_out_v']:.5f}")
    print(f"vmid_in_v = {found['vmid_in_v']:.5f}")
    print(f"vmid_ripple_ratio = {ripple:.4f}")
    print(f"vref_pole_khz = {pole_hz(probe, POLE_PROBE_HZ) / 1e3:.1f}")
    for m in range(4, 9):
        print(f"iprop_ua_m{m} = {found[f'iprop_ua_m{m}']:.3f}")
        print(f"ist_ua_m{m} = {found[f'ist_ua_m{m}']:.3f}")
    print(f"bias_power_mw = {found['bias_ma'] * supply:.3f}")
    print(f"bias_power_m8_mw = {found['bias_ma_m8'] * supply:.3f}")

    # Pulses and steps of the load in time, from the power-up with every load on vmid
    progress("pump pulses into vmid")
    kit.run(transient_deck(options.corner, "vmid pulses", pulse_points(), PULSE_STOP, PULSE_STEP, "pulse.raw"),
            folder / "pulses")
    data = measure.read_raw(folder / "pulses" / "pulse.raw")
    time, vmid = start.sequence(measure.vector(data, "time")), measure.vector(data, "v(vmid)")
    moves = [excursion(time, vmid, at, PULSE_WINDOW) for at in PULSE_TIMES]
    print(f"pulse_out_mv = {moves[0] * 1e3:.3f}")
    print(f"pulse_in_mv = {moves[1] * 1e3:.3f}")
    print(f"pulse_max_mv = {max(abs(move) for move in moves) * 1e3:.3f}")

    progress("steps of 1 mA out of vmid and into it")
    kit.run(transient_deck(options.corner, "vmid steps", step_points(), STEP_STOP, STEP_CAP, "step.raw"),
            folder / "steps")
    data = measure.read_raw(folder / "steps" / "step.raw")
    time, vmid = start.sequence(measure.vector(data, "time")), measure.vector(data, "v(vmid)")
    for at, _, name in STEP_LEVELS:
        response = step_response(time, vmid, at, STEP_HOLD)
        print(f"{name}_peak_mv = {response['peak'] * 1e3:.3f}")
        print(f"{name}_settle_ns = {response['settle'] * 1e9:.1f}")
        print(f"{name}_late_ptp_mv = {response['ripple'] * 1e3:.4f}")

    # Swap the rsil section to both of its corners, which a reference free of 1/R must not follow
    spread = {}
    for res in ("wcs", "bcs"):
        progress(f"iprop with rsil at {res}")
        log = run(reference_deck(options.corner, res), folder / f"res_{res}")
        spread[res] = figures(log, folder / f"res_{res}", ["iprop_res_ua"])["iprop_res_ua"]
        print(f"iprop_ua_res_{res} = {spread[res]:.3f}")
    print(f"iprop_res_spread_pct = {(spread['bcs'] - spread['wcs']) / found['iprop_ua_m6'] * 100:.2f}")

    # Hold the references at both ends of the diode voltage range
    progress("reference compliance")
    log = run(compliance_deck(options.corner), folder / "compliance")
    names = ["iprop_ua_0v6", "iprop_ua_1v0", "ist_ua_0v6", "ist_ua_1v0"]
    for name, value in figures(log, folder / "compliance", names).items():
        print(f"{name} = {value:.3f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
