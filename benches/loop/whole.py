#!/usr/bin/env python3
"""Whole transistor loop at 3.0 GHz"""

import argparse
import csv
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, measure, settling, start, wake  # noqa: E402

CELLS = ["bias_gen", "pump_st", "pump_prop", "loop_filter", "ring_osc", "ring_bias", "cml_div2", "cml_to_cmos",
         "tspc_divm", "tspc_div2", "pfd", "level_up", "cml_outbuf"]

F_REF = 125e6
N = 24
MSEL = N // 4 - 4
F_TARGET = N * F_REF
T_REF = 1 / F_REF
PHASE_PRESET = 0.5e-9
VI_LOW, VI_HIGH = 0.9, 2.4
STOP = 0.6e-6
MAX_STEP = 6.5e-12
LOCK_TOLERANCE = 25e-12
LOCK_HOLD = 30
STATIC_LAST = 20
POWER_WINDOW = 96e-9
RIPPLE_HZ = 1e6
SUPPLY = re.compile(r"(?im)^(vsupply)\s+vdd\s+0\s+(pwl\(.*\))$")


def log(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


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


def with_ripple(text, amplitude):
    """The deck with a sine in series with the 3.3 V supply from the start of the sequence on."""
    if not SUPPLY.search(text):
        raise SystemExit("loop: the deck has no ramped vsupply to add ripple to")
    ripple = f"vripple vdd vdd_clean sin(0 {amplitude:.6g} {RIPPLE_HZ:.6g} {start.READY:.9e})"
    return SUPPLY.sub(lambda found: f"{found.group(1)} vdd_clean 0 {found.group(2)}\n{ripple}", text, count=1)


def main():
    parser = argparse.ArgumentParser(description="whole errclk loop at 3.0 GHz")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out")
    parser.add_argument("--behavioural", default="", help="cells replaced by stand-ins: all, or a comma list")
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--ripple-mv", type=float, default=0.0, help="1 MHz ripple on vdd, amplitude in mV")
    arguments = parser.parse_args()
    folder, header, cells, corner = setup(arguments)
    source = (f"behavioural {arguments.behavioural}" if arguments.behavioural and not kit.from_signoff()
              else "schematic")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = settling.header_value(header, "vdd")
    vdd_logic = settling.header_value(header, "vdd_logic")
    started = cpu_seconds()

    # Pick the band for 3.0 GHz at vmid
    pick = wake.pick_band(header, cells, folder / "rings", F_TARGET, report=log)
    log(f"band {pick.band} at {pick.f_mid / 1e9:.3f} GHz with v_i at vmid ({pick.vmid:.4f} V), "
        f"K_I {pick.k_i / 1e6:.0f} MHz/V")

    # Preset v_i where the line through two ring runs either side of the estimate meets 3.0 GHz
    guess = min(max(pick.vmid + (F_TARGET - pick.f_mid) / pick.k_i, VI_LOW), VI_HIGH)
    points, _, _, _ = settling.preset_rings(header, cells, folder / "preset_rings", pick.band, guess, pick.vmid)
    vi_preset = min(max(settling.two_point_vi(*points, F_TARGET), VI_LOW), VI_HIGH)
    log(f"v_i preset to {vi_preset:.4f} V")
    print(f"band = {pick.band}")
    print(f"band_f_mid_ghz = {pick.f_mid / 1e9:.4f}")
    print(f"vi_preset_v = {vi_preset:.4f}")
    print(f"kvco_i_mhz_per_v = {pick.k_i / 1e6:.1f}", flush=True)

    # Run the loop from the first fb edge placed 0.5 ns behind the reference
    saves = ["v(ref)", "v(xpll.fb)", "v(fb2)", "v(xpll.vi)", "v(xpll.vp)", "v(xpll.vmid)", "i(vsupply)",
             "i(vlogic)"]
    text = settling.loop_deck(header, cells, pick.band, MSEL, vi_preset, PHASE_PRESET, arguments.stop, vdd_logic,
                              F_TARGET, max_step=MAX_STEP, saves=saves, title="errclk loop at 3.0 GHz")
    before = cpu_seconds()
    text = settling.loop_power_up(text, vi_preset)
    if arguments.ripple_mv:
        log(f"{arguments.ripple_mv:g} mV of {RIPPLE_HZ / 1e6:g} MHz ripple on vdd from the start of the sequence")
        text = with_ripple(text, arguments.ripple_mv * 1e-3)
    log_text = kit.run(text, folder / "run")
    spent = cpu_seconds() - before
    data = measure.read_raw(folder / "run" / "loop.raw")
    first_ref = settling.placed(log_text)["ref_first"]
    time_axis = measure.vector(data, "time")
    vi_start = wake.preset_held(time_axis, measure.vector(data, "v(xpll.vi)"), vi_preset)
    vi_window = settling.held_at(time_axis, measure.vector(data, "v(xpll.vi)"), first_ref - T_REF / 2, vi_preset)
    log(f"loop run took {spent:.0f} CPU s, v_i {vi_start:.4f} V at the start of the sequence and {vi_window:.4f} V "
        "at the start of the measured window")

    # Judge lock from edge times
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
    vmid_excursion = settling.excursion(time_axis, measure.vector(data, "v(xpll.vmid)"), first_ref - T_REF / 2,
                                        time_axis[-1])

    # Keep the phase error and control voltages for the plot
    settling.write_trace(folder, pair_times - first_ref, errors, time_axis - first_ref, data, "xpll.")
    with open(folder / "run.csv", "w", newline="") as handle:
        csv.writer(handle).writerows([["run", f"whole loop ({source}), benches/loop/whole.py"], ["corner", corner],
                                      ["band", pick.band], ["cpu_s", f"{spent:.0f}"]])

    print(f"vi_start_v = {vi_start:.4f}")
    print(f"vi_window_v = {vi_window:.4f}")
    print(f"initial_phase_error_ps = {errors[0] * 1e12:.1f}")
    if settled:
        print(f"settle_us = {(settle - first_ref) * 1e6:.4f}")
    print(f"locked = {int(locked)}")
    print(f"static_phase_error_ps = {static * 1e12:.2f}")
    print(f"static_window_from_us = {(pair_times[-STATIC_LAST] - first_ref) * 1e6:.3f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"vmid_excursion_mv = {vmid_excursion * 1e3:.2f}")
    print(f"vi_final_v = {measure.vector(data, 'v(xpll.vi)')[-1]:.4f}")
    if arguments.ripple_mv:
        # fb's time error follows the output's for ripple far below the reference, so its spread over
        # the last ripple period is the output's peak-to-peak jitter there
        end = pair_times[-1]
        spread = measure.spread_over(pair_times, errors, end - 1 / RIPPLE_HZ, end, int(0.95 * F_REF / RIPPLE_HZ))
        print(f"ripple_mv = {arguments.ripple_mv:g}")
        print(f"ripple_window_from_us = {(end - 1 / RIPPLE_HZ - first_ref) * 1e6:.3f}")
        print(f"jitter_pp_ps = {spread * 1e12:.2f}")
    print(f"ring_cpu_s = {pick.cpu_s:.0f}")
    print(f"loop_cpu_s = {spent:.0f}")
    print(f"cpu_s = {cpu_seconds() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.SimulationError, measure.MeasureError, wake.WakeError) as error:
        log(f"failed: {error}")
        print("loop_failed = 1", flush=True)
        sys.exit(1)
