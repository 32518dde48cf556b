#!/usr/bin/env python3
"""Reference spur at 3.0 GHz"""

import argparse
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, measure, settling, start, wake  # noqa: E402
from errclk.measure import MeasureError  # noqa: E402

CELLS = ["pfd", "level_up", "pump_prop", "pump_st", "bias_gen", "loop_filter", "ring_osc", "ring_bias"]
RING_LOADS = ["cml_div2", "cml_outbuf"]
F_REF = 125e6
T_REF = 1 / F_REF
N = 24
MSEL = N // 4 - 4
F_TARGET = N * F_REF

# Lock runs
FIRST_EDGE = 1.5e-9
CYCLES = 5
EDGE = 50e-12
PROBE_OFFSET = 20e-12
# The offset search stops when its next secant step would be under 1 ps
OFFSET_TOLERANCE = 1e-12
LOCK_RUNS = 6
# ngspice runs at once in the band pick, whose decks split their rings among them
WORKERS = 3
STEP = "5p"
MAX_STEP = "20p"
# v_i is forced to vmid through the power-up and must still sit this close to vmid in the window
VI_TOLERANCE = 10e-3

# Controls at 3.3 V that hold their reset levels through the power-up: v_i and c_pi forced to vmid,
# v_p reset to vmid and the pumps off
HELD = {"force": "{vdd}", "prop_reset": "{vdd}", "en": 0}


class SpurError(MeasureError):
    pass


def log(text):
    print(f"spur: {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# Measurements

def fundamental(t, v, start, period, points=4096):
    """Phasor of the first harmonic of v over [start, start + period], after removing the line
    through the window's end values; v = |X| cos(2 pi (t - start) / period + arg X) for a sine."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise SpurError("fundamental needs two equal one-dimensional arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SpurError("fundamental got values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise SpurError("fundamental needs a strictly rising time axis")
    if not (math.isfinite(start) and math.isfinite(period) and period > 0):
        raise SpurError("fundamental needs a finite start and a positive period")
    stop = start + period
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise SpurError(f"the window [{start:.4e}, {stop:.4e}] lies outside the run [{t[0]:.4e}, {t[-1]:.4e}]")
    if np.count_nonzero((t > start) & (t < stop)) < 8:
        raise SpurError("fewer than eight samples in the window")

    # Resample the window and take out the drift over it
    grid = start + period * np.arange(points) / points
    samples = np.interp(grid, t, v)
    first, last = np.interp(start, t, v), np.interp(stop, t, v)
    samples -= first + (last - first) * (grid - start) / period

    # Project onto the first harmonic
    angle = 2 * np.pi * np.arange(points) / points
    return complex(2 / points * np.sum(samples * np.exp(-1j * angle)))


def drift(t, v, start, period):
    """Change of v over one period from start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not np.all(np.isfinite(v)):
        raise SpurError("drift needs two equal one-dimensional arrays of finite values")
    if start < t[0] or start + period > t[-1] * (1 + 1e-12) or not period > 0:
        raise SpurError("the drift window lies outside the run")
    return float(np.interp(start + period, t, v) - np.interp(start, t, v))


def zero_offset(first, second):
    """Offset where the drift of v_i per cycle is zero, from two (offset, drift) points.

    A later fb widens up, which sinks current from v_i, so the drift must fall as the offset grows.
    """
    (o1, d1), (o2, d2) = first, second
    if not all(math.isfinite(x) for x in (o1, d1, o2, d2)) or o1 == o2:
        raise SpurError("zero_offset needs two finite points at different offsets")
    slope = (d2 - d1) / (o2 - o1)
    if slope >= 0:
        raise SpurError(f"v_i drifts {d1 * 1e6:.2f} uV at {o1 * 1e12:.1f} ps and {d2 * 1e6:.2f} uV at "
                        f"{o2 * 1e12:.1f} ps, so the integral pump does not correct a late fb")
    return o1 - d1 / slope


def spur_dbc(k_p, a_p, k_i, a_i, f_ref=F_REF):
    """First reference spur of narrowband FM from both control phasors (V) and gains (Hz/V)."""
    values = (k_p, a_p, k_i, a_i, f_ref)
    if not all(np.isfinite(complex(value)) for value in values) or not f_ref > 0:
        raise SpurError("spur_dbc needs finite gains, phasors and a positive reference")
    deviation = abs(k_p * a_p + k_i * a_i)
    if deviation == 0:
        raise SpurError("the control voltages carry no ripple at the reference")
    return 20 * math.log10(deviation / (2 * f_ref))


# Set-up

def setup(arguments):
    """Run folder, header, cell netlists, corner and supplies."""
    return kit.bench_setup("spur", arguments.corner, arguments.out, CELLS)


# Lock deck

def vi_near_vmid(vi, vmid, tolerance=VI_TOLERANCE):
    """v_i, which must lie within tolerance of vmid for the figures that depend on it."""
    if not (math.isfinite(vi) and math.isfinite(vmid)):
        raise SpurError("v_i or vmid of the lock run is not finite")
    if abs(vi - vmid) > tolerance:
        raise SpurError(f"v_i sits at {vi:.4f} V, {(vi - vmid) * 1e3:+.1f} mV from vmid {vmid:.4f} V")
    return vi


def lock_deck(header, cells, band, offset, cycles=CYCLES):
    """PFD, level_up, both pumps, bias_gen and loop_filter in lock at v_i = vmid, with the stopped
    ring's tuning gates on v_i and v_p; fb follows ref by offset. Written as its sequence for the
    power-up start, through which the force gate holds v_i and c_pi at vmid."""
    place = settling.place
    logic = "{vdd_logic}"
    high = T_REF / 2 - EDGE
    stop = FIRST_EDGE + (cycles - 0.5) * T_REF
    bandb = {f"bandb{bit}": f"bandb{bit}" for bit in range(5)}
    lines = ["* spur bench in lock", header, kit.stdcells(), cells,
             "vsupply vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd_logic}",
             "* controller levels in lock",
             *(f"vmsel{bit} msel_h{bit} 0 {'{vdd}' if MSEL >> bit & 1 else 0}" for bit in range(3)),
             *(f"vbandb{bit} bandb{bit} 0 {0 if band >> bit & 1 else '{vdd}'}" for bit in range(5)),
             "ven en 0 {vdd}", "vlow low 0 0", "vforce force 0 0", "vprop_reset prop_reset 0 0",
             "* reference and feedback through 100 ohm with 50 ps edges",
             f"vref ref_source 0 pulse(0 {logic} {FIRST_EDGE:.6e} {EDGE:.1e} {EDGE:.1e} {high:.6e} {T_REF:.6e})",
             "rref ref_source ref 100",
             f"vfb fb_source 0 pulse(0 {logic} {FIRST_EDGE + offset:.6e} {EDGE:.1e} {EDGE:.1e} {high:.6e} "
             f"{T_REF:.6e})",
             "rfb fb_source fb 100",
             "* PFD reset for the first 0.5 ns",
             f"vrst rst 0 pwl(0 {logic} 0.5n {logic} 0.55n 0)",
             place(cells, "pfd", "pfd", {"ref": "ref", "fb": "fb", "rst": "rst", "up": "up", "dn": "dn",
                                         "phase_good": "phase_good", "vdd_logic": "vdd_logic", "vss": "0"}),
             "* a kit flop stands for lock_detect's input",
             f"vlock_rst lock_rst 0 pwl(0 0 0.5n 0 0.55n {logic})",
             "xlock lock_q ref phase_good lock_rst vdd_logic 0 sg13g2_dfrbpq_1",
             place(cells, "level_up", "shift_up", {"in": "up", "out": "up_h", "outb": "upb_h",
                                                   "vdd_logic": "vdd_logic", "vdd": "vdd", "vss": "0"}),
             place(cells, "level_up", "shift_dn", {"in": "dn", "out": "dn_h", "outb": "dnb_h",
                                                   "vdd_logic": "vdd_logic", "vdd": "vdd", "vss": "0"}),
             place(cells, "bias_gen", "bias", {"msel0": "msel_h0", "msel1": "msel_h1", "msel2": "msel_h2",
                                               "iprop": "iprop", "ist": "ist", "vmid": "vmid", "vdd": "vdd",
                                               "vss": "0"})]
    switches = {"up": "up_h", "upb": "upb_h", "dn": "dn_h", "dnb": "dnb_h", "en": "en", "vdd": "vdd", "vss": "0"}
    lines += [place(cells, "pump_prop", "prop", switches | {"ibias": "iprop", "out": "vp"}),
              place(cells, "pump_st", "st", switches | {"ibias": "ist", "out": "cpi"}),
              place(cells, "loop_filter", "filter", {"cpi": "cpi", "vi": "vi", "vp": "vp", "vmid": "vmid",
                                                     "iso": "low", "force": "force", "reset": "prop_reset",
                                                     "vdd": "vdd", "vss": "0"}),
              "* the ring is stopped, so v_i and v_p carry its tuning gates and those of its replica",
              place(cells, "ring_bias", "ring_bias", bandb | {"vi": "vi", "vp": "vp", "en": "low",
                                                              "vtail": "vtail", "vdd": "vdd", "vss": "0"}),
              place(cells, "ring_osc", "ring", bandb | {"vi": "vi", "vp": "vp", "vtail": "vtail", "outp": "ringp",
                                                        "outn": "ringn", "vdd": "vdd", "vss": "0"}),
              ".options method=trap klu", ".control", "set filetype=binary",
              f"tran {STEP} {stop:.6e} 0 {MAX_STEP}", "write lock.raw v(ref) v(fb) v(vi) v(vp) v(vmid)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lock_run(folder, header, cells, band, offset):
    """Ripple phasors of v_p and v_i over the last cycle, v_i's drift over it, and v_i and vmid at its start."""
    _, spent = kit.run_timed(start.deck(lock_deck(header, cells, band, offset), held=HELD), folder)
    data = measure.read_raw(folder / "lock.raw")
    t = start.sequence(measure.vector(data, "time"))
    begin = FIRST_EDGE + (CYCLES - 1.5) * T_REF
    vi_wave, vp_wave = measure.vector(data, "v(vi)"), measure.vector(data, "v(vp)")
    vmid_wave = measure.vector(data, "v(vmid)")
    found = {"a_p": fundamental(t, vp_wave, begin, T_REF), "a_i": fundamental(t, vi_wave, begin, T_REF),
             "drift": drift(t, vi_wave, begin, T_REF), "vi": float(np.interp(begin, t, vi_wave)),
             "vmid": float(np.interp(begin, t, vmid_wave)),
             "vp_offset": float(np.interp(begin, t, vp_wave - vmid_wave)), "cpu_s": spent}
    log(f"offset {offset * 1e12:6.2f} ps: v_i {found['vi']:.4f} V, drifts {found['drift'] * 1e6:8.2f} uV a cycle, "
        f"|A_p| {abs(found['a_p']) * 1e6:.1f} uV, |A_i| {abs(found['a_i']) * 1e6:.2f} uV ({found['cpu_s']:.0f} CPU s)")
    vi_near_vmid(found["vi"], found["vmid"])
    return found


# Ring runs

def with_ring_loads(cells):
    """The cell netlist with cml_div2 and cml_outbuf, which load the ring's outputs, taken from
    spice/ when the netlist lacks them."""
    for cell in RING_LOADS:
        if not re.search(rf"^\.subckt\s+{cell}\s", cells, re.MULTILINE | re.IGNORECASE):
            log(f"the cell netlist has no {cell}, so its schematic in spice/ loads the ring")
            cells += kit.cell_path(cell).read_text()
    return cells


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners(crossings=True)))
    parser.add_argument("--out", help="run folder, build/work/spur/<corner> unless given")
    arguments = parser.parse_args()
    folder, header, cells, corner, vdd, vdd_logic = setup(arguments)
    folder.mkdir(parents=True, exist_ok=True)
    log(f"corner {corner}, vdd {vdd} V, vdd_logic {vdd_logic} V, runs in {folder}")

    # Measure the band, both gains at vmid and vmid itself on the ring
    ring = wake.pick_band(header, with_ring_loads(cells), folder / "rings", F_TARGET, vp_gain=True, report=log,
                          workers=WORKERS)
    log(f"band {ring.band} at {ring.f_mid / 1e9:.4f} GHz, v_i at vmid {ring.vmid:.4f} V, "
        f"K_I {ring.k_i / 1e6:.0f} MHz/V, K_P {ring.k_p / 1e6:.0f} MHz/V ({ring.decks} decks, {ring.cpu_s:.0f} CPU s)")
    if not (ring.k_i < 0 and ring.k_p < 0):
        raise SpurError(f"band {ring.band} tunes the wrong way: K_I {ring.k_i / 1e6:.0f}, "
                        f"K_P {ring.k_p / 1e6:.0f} MHz/V")

    # Find the offset at which pump_st's charge a cycle is zero, by secant steps. The first step's
    # probe goes against the drift at zero offset; both probes run beside that run, and the one
    # that the drift does not pick is spare
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {offset: pool.submit(lock_run, folder / name, header, cells, ring.band, offset)
                   for name, offset in (("lock_0", 0.0), ("lock_1_minus", -PROBE_OFFSET), ("lock_1_plus", PROBE_OFFSET))}
        wait(list(futures.values()))
        first = {offset: future.result() for offset, future in futures.items()}
    runs = [(0.0, first[0.0])]
    probe = -PROBE_OFFSET if runs[0][1]["drift"] < 0 else PROBE_OFFSET
    runs.append((probe, first[probe]))
    spare = first[-probe]
    while True:
        offset = zero_offset(*[(value, run["drift"]) for value, run in runs[-2:]])
        if len(runs) > 2 and abs(offset - runs[-1][0]) < OFFSET_TOLERANCE:
            break
        if len(runs) == LOCK_RUNS:
            raise SpurError(f"the offset search has not settled within {OFFSET_TOLERANCE * 1e12:.0f} ps "
                            f"after {LOCK_RUNS} runs")
        runs.append((offset, lock_run(folder / f"lock_{len(runs)}", header, cells, ring.band, offset)))
    offset, locked = runs[-1]

    # Combine both paths; every figure from here on depends on v_i
    spur = spur_dbc(ring.k_p, locked["a_p"], ring.k_i, locked["a_i"])
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"vi_v = {locked['vi']:.4f}")
    print(f"vi_from_vmid_mv = {(locked['vi'] - locked['vmid']) * 1e3:.2f}")
    print(f"vmid_v = {locked['vmid']:.4f}")
    print(f"a_p_uv = {abs(locked['a_p']) * 1e6:.2f}")
    print(f"a_p_deg = {math.degrees(np.angle(locked['a_p'])):.1f}")
    print(f"a_i_uv = {abs(locked['a_i']) * 1e6:.3f}")
    print(f"a_i_deg = {math.degrees(np.angle(locked['a_i'])):.1f}")
    print(f"k_p_mhz_per_v = {ring.k_p / 1e6:.1f}")
    print(f"k_i_mhz_per_v = {ring.k_i / 1e6:.1f}")
    print(f"ring_vi_v = {ring.vmid:.4f}")
    print(f"band = {ring.band}")
    print(f"band_f_mid_ghz = {ring.f_mid / 1e9:.4f}")
    print(f"vp_offset_mv = {locked['vp_offset'] * 1e3:.3f}")
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    print(f"residual_drift_uv = {locked['drift'] * 1e6:.3f}")
    print(f"lock_runs = {len(runs)}")
    print("lock_spare_runs = 1")
    print(f"ring_runs = {ring.rings}")
    print(f"ring_decks = {ring.decks}")
    print(f"ring_cpu_s = {ring.cpu_s:.1f}")
    print(f"lock_cpu_s = {sum(run['cpu_s'] for _, run in runs) + spare['cpu_s']:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.SimulationError, MeasureError, wake.WakeError) as error:
        log(f"failed: {error}")
        sys.exit(1)
