#!/usr/bin/env python3
"""vmid impedance, pump references and integral hold droop"""

import argparse
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit  # noqa: E402

SPICE = ROOT / "spice"
HOLD_TEMP = 125


def figures(log):
    # collect the name = value lines that the decks print
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


DIODES = """
* nfet diodes in place of the pumps' inputs, near 0.85 V at M = 6
vpropsense iprop ipropin 0
vstsense ist istin 0
xdiodeprop ipropin ipropin 0 0 sg13_hv_nmos w=24u l=1u ng=4
xdiodest istin istin 0 0 sg13_hv_nmos w=24u l=1u ng=4
"""

PUMPS = """
* pumps enabled and idle, outputs held at vmid
vpropsense iprop ipropin 0
vstsense ist istin 0
xpumpprop vss vdd vss vdd vdd ipropin pumpout vdd vss pump_prop
xpumpst vss vdd vss vdd vdd istin pumpout vdd vss pump_st
vpumpout pumpout 0 1.65
"""


def have_pumps():
    return (SPICE / "pump_prop.spice").exists() and (SPICE / "pump_st.spice").exists()


def pump_deck(corner):
    # step msel through codes 0 to 4 after a supply ramp, 3 us a code
    supply = kit.corners()[corner]["vdd"]
    edges = {0: [], 1: [], 2: []}
    for code in range(5):
        start = 2 + 3 * code
        for bit in range(3):
            level = supply if (code >> bit) & 1 else 0
            edges[bit] += [f"{start}u", f"{level}", f"{start + 2.8}u", f"{level}"]
    sources = "\n".join(f"vmsel{bit} msel{bit} 0 pwl(0 0 {' '.join(edges[bit])})" for bit in range(3))
    samples = "\n".join(f"meas tran pump_iprop_m{code + 4} find i(vpropsense) at={4.7 + 3 * code}u\n"
                        f"meas tran pump_ist_m{code + 4} find i(vstsense) at={4.7 + 3 * code}u"
                        for code in range(5))
    return f"""* pump references into the pumps
{kit.header(corner)}
.include {SPICE / 'bias_gen.spice'}
.include {SPICE / 'pump_prop.spice'}
.include {SPICE / 'pump_st.spice'}
vsupply vdd 0 pwl(0 0 1u {supply})
vground vss 0 0
{sources}
xbias msel0 msel1 msel2 iprop ist vmid vdd vss bias_gen
{PUMPS}

.control
set noaskquit
tran 10n 17u
{samples}
.endc
.end
"""


def bias_deck(corner):
    # bias_gen at M = 6 with loop_filter in normal operation
    # The source case starts from the unloaded point, since a direct jump from 1 mA drawn to
    # 1 mA pushed leaves the follower's operating point unsolved.
    supply = kit.corners()[corner]["vdd"]
    return f"""* vmid impedance and pump references
{kit.header(corner)}
.include {SPICE / 'bias_gen.spice'}
.include {SPICE / 'loop_filter.spice'}
vsupply vdd 0 {{vdd}}
vground vss 0 0
vmsel0 msel0 0 0
vmsel1 msel1 0 {{vdd}}
vmsel2 msel2 0 0
vlow low 0 0
xbias msel0 msel1 msel2 iprop ist vmid vdd vss bias_gen
xfilter cpi vi vp vmid low low low vdd vss loop_filter
* pump_st output stands in as a 1.65 V source, pump_prop as an open output
vcpi cpi 0 1.65
{DIODES}
iload vmid 0 dc 0 ac 1

.control
set noaskquit
op
let vmid_v = v(vmid)
let supply_ma = -i(vsupply) * 1e3
print vmid_v supply_ma
ac dec 40 1e3 1e8
meas ac zvmid_1mhz_ohm find vm(vmid) at=1e6
meas ac zvmid_10mhz_ohm find vm(vmid) at=1e7
meas ac zvmid_peak_ohm max vm(vmid)
alter iload dc = 1e-3
op
let vmid_sink_v = v(vmid)
print vmid_sink_v
ac dec 40 1e3 1e8
meas ac zvmid_1mhz_sink_ohm find vm(vmid) at=1e6
meas ac zvmid_10mhz_sink_ohm find vm(vmid) at=1e7
alter iload dc = 0
op
alter iload dc = -1e-3
op
let vmid_source_v = v(vmid)
print vmid_source_v
ac dec 40 1e3 1e8
meas ac zvmid_1mhz_source_ohm find vm(vmid) at=1e6
meas ac zvmid_10mhz_source_ohm find vm(vmid) at=1e7
alter iload dc = 0
alter vmsel1 dc = 0
op
let iprop_ua_m4 = i(vpropsense) * 1e6
let ist_ua_m4 = i(vstsense) * 1e6
print iprop_ua_m4 ist_ua_m4
alter vmsel0 dc = {supply}
op
let iprop_ua_m5 = i(vpropsense) * 1e6
let ist_ua_m5 = i(vstsense) * 1e6
print iprop_ua_m5 ist_ua_m5
alter vmsel0 dc = 0
alter vmsel1 dc = {supply}
op
let iprop_ua_m6 = i(vpropsense) * 1e6
let ist_ua_m6 = i(vstsense) * 1e6
let diode_v_m6 = v(ipropin)
print iprop_ua_m6 ist_ua_m6 diode_v_m6
alter vmsel0 dc = {supply}
op
let iprop_ua_m7 = i(vpropsense) * 1e6
let ist_ua_m7 = i(vstsense) * 1e6
print iprop_ua_m7 ist_ua_m7
alter vmsel0 dc = 0
alter vmsel1 dc = 0
alter vmsel2 dc = {supply}
op
let iprop_ua_m8 = i(vpropsense) * 1e6
let ist_ua_m8 = i(vstsense) * 1e6
let supply_m8_ma = -i(vsupply) * 1e3
print iprop_ua_m8 ist_ua_m8 supply_m8_ma
.endc
.end
"""


def compliance_deck(corner):
    # pump references at M = 6 into fixed voltages across the diode range
    return f"""* pump reference compliance
{kit.header(corner)}
.include {SPICE / 'bias_gen.spice'}
vsupply vdd 0 {{vdd}}
vground vss 0 0
vmsel0 msel0 0 0
vmsel1 msel1 0 {{vdd}}
vmsel2 msel2 0 0
xbias msel0 msel1 msel2 iprop ist vmid vdd vss bias_gen
vprop iprop 0 0.6
vst ist 0 0.6

.control
set noaskquit
op
let iprop_ua_0v6 = i(vprop) * 1e6
let ist_ua_0v6 = i(vst) * 1e6
print iprop_ua_0v6 ist_ua_0v6
alter vprop dc = 1.0
alter vst dc = 1.0
op
let iprop_ua_1v0 = i(vprop) * 1e6
let ist_ua_1v0 = i(vst) * 1e6
print iprop_ua_1v0 ist_ua_1v0
.endc
.end
"""


def startup_deck(corner):
    # ramp the supply from zero, so the core must leave its zero-current state
    supply = kit.corners()[corner]["vdd"]
    return f"""* bias start-up
{kit.header(corner)}
.include {SPICE / 'bias_gen.spice'}
vsupply vdd 0 pwl(0 0 2u {supply})
vground vss 0 0
vmsel0 msel0 0 0
vmsel1 msel1 vdd 0
vmsel2 msel2 0 0
xbias msel0 msel1 msel2 iprop ist vmid vdd vss bias_gen
{DIODES}

.control
set noaskquit
tran 10n 10u uic
meas tran startup_iprop_ua find i(vpropsense) at=10u
meas tran startup_vmid_v find v(vmid) at=10u
meas tran startup_settle_us when i(vpropsense)=0.95*startup_iprop_ua cross=last
.endc
.end
"""


def droop_deck(corner, temp, held):
    # C_I isolated at 1.65 V with the pump_st output parked at one rail-side voltage
    header = kit.header(corner)
    if temp is not None:
        header = re.sub(r"^\.temp .*$", f".temp {temp}", header, flags=re.M)
    return f"""* integral hold droop
{header}
.include {SPICE / 'loop_filter.spice'}
vsupply vdd 0 {{vdd}}
vground vss 0 0
* vmid from an ideal source, since the follower holds it within a few millivolts
vmid vmid 0 1.65
viso iso 0 {{vdd}}
vlow low 0 0
vcpi cpi 0 {held}
xfilter cpi vi vp vmid iso low low vdd vss loop_filter
.ic v(vi)=1.65
.options reltol=1e-5 abstol=1e-15 vntol=1e-8

.control
set noaskquit
tran 50n 20u
let droop_mv = (v(vi)[0] - v(vi)[length(v(vi)) - 1]) * 1e3
print droop_mv
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "work" / "bias")
    options = parser.parse_args()
    folder = options.out / "vmid_impedance" / options.corner

    # run bias_gen with the loop filter at M = 6, then the M sweep into diodes
    print(f"running vmid impedance and pump references at {options.corner}", flush=True)
    result = figures(kit.run(bias_deck(options.corner), folder / "bias"))
    for name in ("zvmid_1mhz_ohm", "zvmid_10mhz_ohm", "zvmid_peak_ohm", "zvmid_1mhz_sink_ohm",
                 "zvmid_10mhz_sink_ohm", "zvmid_1mhz_source_ohm", "zvmid_10mhz_source_ohm"):
        print(f"{name} = {result[name]:.2f}")
    references = {m: (result[f"iprop_ua_m{m}"], result[f"ist_ua_m{m}"]) for m in range(4, 9)}
    load_kind = "diodes"

    # repeat the M sweep into the real pumps by a transient, whose start needs no operating point
    if have_pumps():
        print(f"running pump references into pump_prop and pump_st at {options.corner}", flush=True)
        # Keep the diode figures when the transient stalls, since the pumps are still changing.
        try:
            pumps = figures(kit.run(pump_deck(options.corner), folder / "pumps"))
            references = {m: (pumps[f"pump_iprop_m{m}"] * 1e6, pumps[f"pump_ist_m{m}"] * 1e6)
                          for m in range(4, 9)}
            load_kind = "pumps"
        except kit.SimulationError as error:
            print(f"pump transient failed, keeping the diode figures: {error}", flush=True)
    print(f"pump_load = {load_kind}")
    for m in range(4, 9):
        print(f"iprop_ua_m{m} = {references[m][0]:.3f}")
        print(f"ist_ua_m{m} = {references[m][1]:.3f}")
    print(f"diode_v_m6 = {result['diode_v_m6']:.3f}")
    print(f"vmid_v = {result['vmid_v']:.4f}")
    print(f"vmid_sink_v = {result['vmid_sink_v']:.4f}")
    print(f"vmid_source_v = {result['vmid_source_v']:.4f}")
    print(f"bias_power_m6_mw = {result['supply_ma'] * kit.corners()[options.corner]['vdd']:.3f}")
    print(f"bias_power_m8_mw = {result['supply_m8_ma'] * kit.corners()[options.corner]['vdd']:.3f}")

    # power up from zero with the supply ramp
    print(f"running bias start-up at {options.corner}", flush=True)
    result = figures(kit.run(startup_deck(options.corner), folder / "startup"))
    print(f"startup_iprop_ua = {result['startup_iprop_ua'] * 1e6:.3f}")
    print(f"startup_vmid_v = {result['startup_vmid_v']:.4f}")
    print(f"startup_settle_us = {result['startup_settle_us'] * 1e6:.2f}")

    # check the references at both ends of the diode voltage range
    print(f"running pump reference compliance at {options.corner}", flush=True)
    result = figures(kit.run(compliance_deck(options.corner), folder / "compliance"))
    for name in ("iprop_ua_0v6", "iprop_ua_1v0", "ist_ua_0v6", "ist_ua_1v0"):
        print(f"{name} = {result[name]:.3f}")

    # hold C_I at the corner's temperature and at 125 C, worst of both parked voltages
    for label, temp in (("", None), ("_hot", HOLD_TEMP)):
        worst = 0.0
        for held in (0.9, 2.4):
            where = folder / f"droop{label}_{str(held).replace('.', 'v')}"
            print(f"running hold droop at {options.corner}{' and %d C' % temp if temp else ''}"
                  f" with cpi at {held} V", flush=True)
            droop = figures(kit.run(droop_deck(options.corner, temp, held), where))["droop_mv"]
            print(f"droop_mv_20us_cpi_{str(held).replace('.', 'v')}{label} = {droop:.3g}")
            worst = max(worst, abs(droop))
        print(f"droop_mv_20us{label} = {worst:.3g}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
