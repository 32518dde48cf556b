#!/usr/bin/env python3
"""errclk loop bench"""

import argparse
import csv
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, measure  # noqa: E402

CELLS = ["bias_gen", "pump_st", "pump_prop", "loop_filter", "ring_osc", "ring_bias", "cml_div2", "cml_to_cmos",
         "tspc_divm", "tspc_div2", "pfd", "level_up", "cml_outbuf"]
STAND_INS = ROOT / "benches" / "behavioural" / "stand_ins.spice"

F_REF = 125e6
N = 24
MSEL = N // 4 - 4
F_TARGET = N * F_REF
T_REF = 1 / F_REF
PHASE_PRESET = 0.5e-9
VI_PROBE = 0.15
VI_LOW, VI_HIGH = 0.9, 2.4
STOP = 0.6e-6
RING_STOP = 12e-9
# shunts of 1e12 ohm add picoamps, far below any bias current
OPERATING_POINT_AIDS = ("", "rshunt=1e12 gmin=1e-11", "rshunt=1e12 gmin=1e-10")
MAX_STEP = 6.5e-12
LOCK_TOLERANCE = 25e-12
LOCK_HOLD = 30
STATIC_LAST = 20
POWER_WINDOW = 96e-9


def log(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def stand_in_cells(names):
    text = STAND_INS.read_text()
    blocks = re.findall(r"(?ms)^\.subckt (\w+) .*?^\.ends\b[^\n]*\n", text)
    bodies = re.findall(r"(?ms)^(\.subckt \w+ .*?^\.ends\b[^\n]*\n)", text)
    found = dict(zip(blocks, bodies))
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"loop: no stand-in for {missing}")
    return "".join(found[name] for name in names)


def setup(arguments):
    """Header and cell netlist, from sign-off or from the project's own files."""
    if signoff := kit.from_signoff():
        return signoff
    corner = arguments.corner
    folder = Path(arguments.out or ROOT / "build" / "work" / "loop" / corner)
    behavioural = set(CELLS) if arguments.behavioural == "all" else set(filter(None, arguments.behavioural.split(",")))
    unknown = behavioural - set(CELLS)
    if unknown:
        raise SystemExit(f"loop: unknown cells {sorted(unknown)}")
    if behavioural:
        log(f"behavioural stand-ins for {', '.join(sorted(behavioural))}")
    cells = stand_in_cells(sorted(behavioural))
    cells += "".join((ROOT / "spice" / f"{name}.spice").read_text() for name in CELLS if name not in behavioural)
    return folder, kit.header(corner), cells, corner


def band_levels(band):
    return [(band >> bit) & 1 for bit in range(5)]


def deck(header, cells, band, stop, release, phase_start, pfd_free=10e-6, vi_preset=None):
    """The whole loop from preset codes: v_i forced to vmid or preset, dividers released, then the PFD."""
    controls = dict(zip([f"band{bit}" for bit in range(5)], band_levels(band)))
    controls |= {f"msel{bit}": (MSEL >> bit) & 1 for bit in range(3)}
    controls |= {"ring_en": 1, "pump_en": 1, "int_iso": 0}
    sources = "\n".join(f"v{name} {name} 0 {{vdd_logic * {level}}}" for name, level in controls.items())
    edge = 50e-12
    lines = [
        "* errclk loop at 3.0 GHz",
        header,
        kit.stdcells(),
        cells,
        (ROOT / "spice" / "errclk.spice").read_text(),
        "vsupply vdd 0 {vdd}",
        "vlogic vdd_logic 0 {vdd_logic}",
        sources,
        "* reference through 50 ohm with 100 ps edges",
        f"vref ref_source 0 pulse(0 {{vdd_logic}} {phase_start:.9e} 100p 100p {T_REF / 2 - 100e-12:.9e} {T_REF:.9e})",
        "rref ref_source ref 50",
        "* controller outputs: force and reset held for band search, dividers and PFD released late",
        f"vforce vint_force 0 {{vdd_logic * {int(vi_preset is None)}}}",
        f"vreset prop_reset 0 {{vdd_logic * {int(vi_preset is None)}}}",
        f"vdivrst div_rst_n 0 pwl(0 0 {release:.9e} 0 {release + edge:.9e} {{vdd_logic}})",
        f"vpfdrst pfd_rst 0 pwl(0 {{vdd_logic}} {pfd_free:.9e} {{vdd_logic}} {pfd_free + edge:.9e} 0)",
        "* link load of 200 fF a side",
        "xload_p outp 0 cap_cmim w=11.5u l=11.5u",
        "xload_n outn 0 cap_cmim w=11.5u l=11.5u",
        "xpll ref fb2 outp outn band0 band1 band2 band3 band4 msel0 msel1 msel2 ring_en pump_en int_iso "
        "vint_force prop_reset div_rst_n pfd_rst vdd vdd_logic 0 errclk",
        "* KLU cuts the factor time of this large matrix by two thirds",
        ".options method=trap klu",
    ]
    if vi_preset is not None:
        lines.append(f".ic v(xpll.vi)={vi_preset:.4f}")
    saves = ".save time v(ref) v(xpll.fb) v(fb2) v(xpll.vi) v(xpll.vp) v(xpll.vmid) v(xpll.ringp) v(xpll.ringn) v(outp) v(outn) i(vsupply) i(vlogic)"
    lines += [saves, f".tran 5p {stop:.9e} 0 {MAX_STEP:.9e}",
              ".control", "set filetype=binary", "run", "write loop.raw", "rusage totcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_deck(header, cells, band, stop, vi_preset=None):
    """The ring in its loop surroundings, with v_i forced to vmid or preset, for band search."""
    bandb = ["0" if level else "{vdd}" for level in band_levels(band)]
    msel = ["{vdd}" if (MSEL >> bit) & 1 else "0" for bit in range(3)]
    force = "{vdd}" if vi_preset is None else "0"
    lines = [
        "* errclk ring for band search",
        header,
        cells,
        "vsupply vdd 0 {vdd}",
        *(f"vbandb{bit} bandb{bit} 0 {level}" for bit, level in enumerate(bandb)),
        *(f"vmsel{bit} msel_h{bit} 0 {level}" for bit, level in enumerate(msel)),
        f"vforce force 0 {force}",
        f"vreset reset 0 {force}",
        "vstatic_low low 0 0",
        "ven en 0 {vdd}",
        "xbias msel_h0 msel_h1 msel_h2 iprop ist vmid vdd 0 bias_gen",
        "* pump inputs stand for the pumps' nfet diodes here",
        "xdiode_prop iprop iprop 0 0 sg13_hv_nmos w=10u l=1u",
        "xdiode_st ist ist 0 0 sg13_hv_nmos w=10u l=1u",
        "xfilter vi vi vp vmid low force reset vdd 0 loop_filter",
        "xring_bias bandb0 bandb1 bandb2 bandb3 bandb4 vi vp en vtail vdd 0 ring_bias",
        "xring bandb0 bandb1 bandb2 bandb3 bandb4 vi vp vtail ringp ringn vdd 0 ring_osc",
        "xoutbuf ringp ringn outp outn vdd 0 cml_outbuf",
        "xload_p outp 0 cap_cmim w=11.5u l=11.5u",
        "xload_n outn 0 cap_cmim w=11.5u l=11.5u",
        "xdiv1 ringp ringn low div1p div1n vdd 0 cml_div2",
        "xdiv2 div1p div1n low div2p div2n vdd 0 cml_div2",
        ".options method=trap",
    ]
    if vi_preset is not None:
        lines.append(f".ic v(vi)={vi_preset:.4f}")
    lines += [".save time v(ringp) v(ringn) v(vi) v(vmid)", f".tran 5p {stop:.9e} 0 {MAX_STEP:.9e}",
              ".control", "set filetype=binary", "run", "write loop.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text, minutes):
    """Run a deck, retrying an operating point that fails with a node shunt and a raised gmin."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for attempt, extra in enumerate(OPERATING_POINT_AIDS, 1):
        try:
            kit.run(text.replace(".options method=trap", f".options method=trap {extra}".rstrip(), 1), folder, minutes=minutes)
            break
        except kit.SimulationError as error:
            if "op failed" not in str(error) or attempt == len(OPERATING_POINT_AIDS):
                raise
            log(f"operating point failed in {folder.name}, retrying with {OPERATING_POINT_AIDS[attempt]}")
    spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    return measure.read_raw(folder / "loop.raw"), spent


def ring_frequency(data, start, prefix=""):
    time_axis = measure.vector(data, "time")
    difference = measure.vector(data, f"v({prefix}ringp)") - measure.vector(data, f"v({prefix}ringn)")
    return measure.frequency(time_axis, difference, 0.0, start=start)


def pick_band(folder, header, cells):
    """Binary search from the top bit with v_i at vmid, then the centring step, as the controller does."""
    frequencies, levels = {}, []

    def trial(band):
        if band not in frequencies:
            data, spent = simulate(folder / f"band{band:02d}", ring_deck(header, cells, band, RING_STOP), 20)
            frequencies[band] = ring_frequency(data, RING_STOP / 2)
            levels.append(float(np.mean(measure.vector(data, "v(vmid)"))))
            log(f"band {band:2d}: {frequencies[band] / 1e9:.3f} GHz ({spent:.0f} s)")
        return frequencies[band]

    band = 0
    for bit in reversed(range(5)):
        if trial(band | 1 << bit) <= F_TARGET:
            band |= 1 << bit
    if band < 31 and abs(trial(band + 1) - F_TARGET) < abs(trial(band) - F_TARGET):
        band += 1
    return band, frequencies, float(np.mean(levels))


def main():
    parser = argparse.ArgumentParser(description="whole errclk loop at 3.0 GHz")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out")
    parser.add_argument("--behavioural", default="", help="cells replaced by stand-ins: all, or a comma list")
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--minutes", type=float, default=70)
    arguments = parser.parse_args()
    folder, header, cells, corner = setup(arguments)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    # pick the band for 3.0 GHz
    band, frequencies, vmid = pick_band(folder, header, cells)
    log(f"band {band} at {frequencies[band] / 1e9:.3f} GHz with v_i at vmid ({vmid:.3f} V)")

    # preset v_i where the band gives 3.0 GHz, from the ring's gain near vmid
    probe = vmid + VI_PROBE
    data, _ = simulate(folder / "gain", ring_deck(header, cells, band, RING_STOP, vi_preset=probe), 20)
    gain = (ring_frequency(data, RING_STOP / 2) - frequencies[band]) / VI_PROBE
    vi_preset = min(max(vmid + (F_TARGET - frequencies[band]) / gain, VI_LOW), VI_HIGH)
    log(f"K_I {gain / 1e6:.0f} MHz/V, v_i preset to {vi_preset:.3f} V")

    # measure divider latency from release to the first fb edge
    release = 20e-9
    data, _ = simulate(folder / "latency", deck(header, cells, band, release + 14e-9, release, 1e-6, vi_preset=vi_preset), 20)
    first = measure.edges(measure.vector(data, "time"), measure.vector(data, "v(xpll.fb)"), 0.6, start=release)
    if len(first) == 0:
        raise SystemExit("loop: no fb edge after the dividers were released")
    latency = first[0] - release
    log(f"divider latency {latency * 1e9:.3f} ns")

    # place the first compared reference edge 0.5 ns ahead of the first fb edge
    first_ref = release + latency - PHASE_PRESET
    phase_start = first_ref - T_REF * int(first_ref / T_REF)
    text = deck(header, cells, band, arguments.stop, release, phase_start, first_ref - T_REF / 2, vi_preset)
    data, spent = simulate(folder / "run", text, arguments.minutes)
    log(f"loop run took {spent:.0f} CPU s")

    # judge lock from edge times
    time_axis = measure.vector(data, "time")
    ref_edges = measure.edges(time_axis, measure.vector(data, "v(ref)"), 0.6, start=release)
    fb_edges = measure.edges(time_axis, measure.vector(data, "v(xpll.fb)"), 0.6, start=release)
    pair_times, errors = measure.phase_errors(ref_edges, fb_edges)
    # settled about its own static offset, after removing at least half the preset error
    centre = float(np.mean(errors[-STATIC_LAST:]))
    settled, settle = measure.settled(errors, pair_times, LOCK_TOLERANCE, LOCK_HOLD, centre)
    static = measure.static_phase_error(errors, STATIC_LAST)
    count_ok = abs(len(fb_edges) - len(ref_edges)) <= 1
    locked = settled and count_ok and abs(centre) < PHASE_PRESET / 2
    power = measure.supply_power(time_axis, [(kit.corners()[corner]["vdd"], measure.vector(data, "i(vsupply)")),
                                             (kit.corners()[corner]["params"]["vdd_logic"], measure.vector(data, "i(vlogic)"))],
                                 time_axis[-1] - POWER_WINDOW, time_axis[-1])

    # keep the phase error and control voltages for the plot
    with open(folder / "lock.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "phase_error_s"])
        writer.writerows(zip(pair_times, errors))
    step = max(1, len(time_axis) // 4000)
    with open(folder / "controls.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "vi_v", "vp_v", "vmid_v"])
        writer.writerows(zip(time_axis[::step], measure.vector(data, "v(xpll.vi)")[::step],
                             measure.vector(data, "v(xpll.vp)")[::step], measure.vector(data, "v(xpll.vmid)")[::step]))

    print(f"band = {band}")
    print(f"band_f_mid_ghz = {frequencies[band] / 1e9:.4f}")
    print(f"initial_phase_error_ps = {errors[0] * 1e12:.1f}")
    if settled:
        print(f"settle_us = {settle * 1e6:.4f}")
    print(f"locked = {int(locked)}")
    print(f"static_phase_error_ps = {static * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"vi_preset_v = {vi_preset:.4f}")
    print(f"kvco_i_mhz_per_v = {gain / 1e6:.1f}")
    print(f"vi_final_v = {measure.vector(data, 'v(xpll.vi)')[-1]:.4f}")
    print(f"loop_cpu_s = {spent:.0f}")
    print(f"bench_wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    main()
