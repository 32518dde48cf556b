#!/usr/bin/env python3
"""Whole transistor loop at 3.0 GHz"""

import argparse
import csv
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, measure, settling  # noqa: E402

CELLS = ["bias_gen", "pump_st", "pump_prop", "loop_filter", "ring_osc", "ring_bias", "cml_div2", "cml_to_cmos",
         "tspc_divm", "tspc_div2", "pfd", "level_up", "cml_outbuf"]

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
MAX_STEP = 6.5e-12
LOCK_TOLERANCE = 25e-12
LOCK_HOLD = 30
STATIC_LAST = 20
POWER_WINDOW = 96e-9


def log(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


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
    cells = "".join(settling.stand_in(name) for name in sorted(behavioural))
    cells += kit.cell_netlists([name for name in CELLS if name not in behavioural])
    return folder, kit.header(corner), cells, corner


def band_levels(band):
    return [(band >> bit) & 1 for bit in range(5)]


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


def simulate(folder, text, minutes, raw="loop.raw"):
    """Run a deck, with the loop runs' operating-point aids only where it finds no operating point."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log_text, aid, seeded = settling.run_aided(text, folder, minutes, folder.name)
    if seeded:
        print(f"loop: {folder.name} started from a seed solved at another supply", file=sys.stderr, flush=True)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    return measure.read_raw(folder / raw), spent, log_text, aid


def ring_frequency(data, start, prefix=""):
    time_axis = measure.vector(data, "time")
    difference = measure.vector(data, f"v({prefix}ringp)") - measure.vector(data, f"v({prefix}ringn)")
    return measure.frequency(time_axis, difference, 0.0, start=start)


def pick_band(folder, header, cells):
    """Binary search from the top bit with v_i at vmid, then the centring step, as the controller does."""
    frequencies, levels = {}, []

    def trial(band):
        if band not in frequencies:
            data, spent, _, _ = simulate(folder / f"band{band:02d}", ring_deck(header, cells, band, RING_STOP), 20)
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
    source = (f"behavioural {arguments.behavioural}" if arguments.behavioural and not kit.from_signoff()
              else "schematic")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = settling.header_value(header, "vdd")
    vdd_logic = settling.header_value(header, "vdd_logic")
    started = time.time()

    # Pick the band for 3.0 GHz
    band, frequencies, vmid = pick_band(folder, header, cells)
    log(f"band {band} at {frequencies[band] / 1e9:.3f} GHz with v_i at vmid ({vmid:.3f} V)")

    # Preset v_i where the line through vmid and one more point meets 3.0 GHz
    probe = vmid + VI_PROBE
    data, _, _, _ = simulate(folder / "gain", ring_deck(header, cells, band, RING_STOP, vi_preset=probe), 20)
    f_probe = ring_frequency(data, RING_STOP / 2)
    gain = (f_probe - frequencies[band]) / VI_PROBE
    vi_preset = min(max(settling.two_point_vi((vmid, frequencies[band]), (probe, f_probe), F_TARGET), VI_LOW), VI_HIGH)
    log(f"K_I {gain / 1e6:.0f} MHz/V, v_i preset to {vi_preset:.3f} V")
    print(f"band = {band}")
    print(f"band_f_mid_ghz = {frequencies[band] / 1e9:.4f}")
    print(f"vi_preset_v = {vi_preset:.4f}")
    print(f"kvco_i_mhz_per_v = {gain / 1e6:.1f}", flush=True)

    # Run the loop from the first fb edge placed 0.5 ns behind the reference
    saves = ["v(ref)", "v(xpll.fb)", "v(fb2)", "v(xpll.vi)", "v(xpll.vp)", "v(xpll.vmid)", "i(vsupply)",
             "i(vlogic)"]
    text = settling.loop_deck(header, cells, band, MSEL, vi_preset, PHASE_PRESET, arguments.stop, vdd_logic,
                              F_TARGET, max_step=MAX_STEP, saves=saves, title="errclk loop at 3.0 GHz")
    data, spent, log_text, aid = simulate(folder / "run", text, arguments.minutes)
    first_ref = settling.placed(log_text)["ref_first"]
    log(f"loop run took {spent:.0f} CPU s")

    # Judge lock from edge times
    time_axis = measure.vector(data, "time")
    ref_edges = measure.edges(time_axis, measure.vector(data, "v(ref)"), vdd_logic / 2, start=first_ref - T_REF / 2)
    fb_edges = measure.edges(time_axis, measure.vector(data, "v(xpll.fb)"), vdd_logic / 2,
                             start=first_ref - T_REF / 2)
    pair_times, errors = measure.phase_errors(ref_edges, fb_edges)

    # Settled about its own static offset, after removing at least half the preset error
    centre = float(np.mean(errors[-STATIC_LAST:]))
    settled, settle = measure.settled(errors, pair_times, LOCK_TOLERANCE, LOCK_HOLD, centre)
    static = measure.static_phase_error(errors, STATIC_LAST)
    count_ok = abs(len(fb_edges) - len(ref_edges)) <= 1
    locked = settled and count_ok and abs(centre) < PHASE_PRESET / 2
    power = measure.supply_power(time_axis, [(vdd, measure.vector(data, "i(vsupply)")),
                                             (vdd_logic, measure.vector(data, "i(vlogic)"))],
                                 time_axis[-1] - POWER_WINDOW, time_axis[-1])

    # Keep the phase error and control voltages for the plot
    settling.write_trace(folder, pair_times - first_ref, errors, time_axis - first_ref, data, "xpll.")
    with open(folder / "run.csv", "w", newline="") as handle:
        csv.writer(handle).writerows([["run", f"whole loop ({source}), benches/loop/whole.py"], ["corner", corner],
                                      ["band", band], ["cpu_s", f"{spent:.0f}"]])

    print(f"initial_phase_error_ps = {errors[0] * 1e12:.1f}")
    if settled:
        print(f"settle_us = {(settle - first_ref) * 1e6:.4f}")
    print(f"locked = {int(locked)}")
    print(f"static_phase_error_ps = {static * 1e12:.2f}")
    print(f"static_window_from_us = {(pair_times[-STATIC_LAST] - first_ref) * 1e6:.3f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"vi_final_v = {measure.vector(data, 'v(xpll.vi)')[-1]:.4f}")
    print(f"loop_op_aid = {aid}")
    print(f"loop_cpu_s = {spent:.0f}")
    print(f"bench_wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.SimulationError, measure.MeasureError) as error:
        log(f"failed: {error}")
        print("loop_failed = 1", flush=True)
        sys.exit(1)
