"""Ring oscillator band bench."""

import argparse
import csv
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, measure  # noqa: E402
from errclk.figures import ring_figures  # noqa: E402

CELLS = ["ring_osc", "ring_bias", "cml_div2", "cml_outbuf"]
VMID = 1.65
LEVELS = {"low": 0.9, "mid": VMID, "high": 2.4}
TARGET_HZ = 3.0e9
KVCO_STEP = 0.1

# Run length in periods of the slowest ring, and steps in a period of the fastest. A run of 1.5 and
# 3 periods reads bands 0 and 16 within 0.1 % of one of 2 and 4 periods, for a quarter less CPU.
SETTLE_PERIODS = 1.5
MEASURE_PERIODS = 3
STEPS_PER_PERIOD = 55

# The HBT self-heating node stalls the solver at steps near 20 ps, so cap the step
MAX_STEP = 10e-12
FINE_STEP = 2e-12
SHUNT = "rshunt=1e12"

# decks that needed the shunt, and the last swing of each ring name
shunted = 0
swings = {}


def progress(text):
    print(text, file=sys.stderr, flush=True)


def models(corner):
    if os.environ.get("SIGNOFF_HEADER"):
        return (f".include {os.environ['SIGNOFF_HEADER']}\n"
                f".include {os.environ['SIGNOFF_NETLIST']}\n")
    cells = "".join(f".include {kit.cell_path(cell)}\n" for cell in CELLS)
    return kit.header(corner) + cells


def ring(name, band, vi, vp):
    """One oscillator with its replica bias and both loads it drives in the loop."""
    bits = " ".join(f"b{name}_{k}" for k in range(5))
    lines = [f"* ring {name}: band {band}, vi {vi} V, vp {vp} V"]

    # Drive the band bits as static levels, a leg is on while its bit is low
    for k in range(5):
        level = "0" if band >> k & 1 else "{vdd}"
        lines.append(f"vb{name}_{k} b{name}_{k} 0 {level}")
    lines.append(f"vvi{name} vi{name} 0 {vi}")
    lines.append(f"vvp{name} vp{name} 0 {vp}")

    # Place the oscillator and its replica bias
    lines.append(f"xbias{name} {bits} vi{name} vp{name} vdd vtail{name} vdd 0 ring_bias")
    lines.append(f"xosc{name} {bits} vi{name} vp{name} vtail{name} outp{name} outn{name} vdd 0 ring_osc")

    # Load it with the first divider and the output buffer into its 200 fF pads
    lines.append(f"xdiv{name} outp{name} outn{name} 0 divp{name} divn{name} vdd 0 cml_div2")
    lines.append(f"xbuf{name} outp{name} outn{name} padp{name} padn{name} vdd 0 cml_outbuf")
    lines.append(f"xpadp{name} padp{name} 0 cap_cmim w=11.5u l=11.5u")
    lines.append(f"xpadn{name} padn{name} 0 cap_cmim w=11.5u l=11.5u")

    # Kick one output so the ring leaves its balanced operating point at once
    lines.append(f"ikick{name} outp{name} 0 pulse(0 200u 10p 20p 20p 50p 1)")
    return "\n".join(lines) + "\n"


def simulate(corner, folder, rings, fastest, slowest):
    """Run one deck of rings; return each ring's frequency in Hz and single-ended swing in V."""
    settle = SETTLE_PERIODS / slowest
    stop = settle + MEASURE_PERIODS / slowest
    step = min(1.0 / (STEPS_PER_PERIOD * fastest), MAX_STEP)
    saves = " ".join(f"v(outp{name}) v(outn{name})" for name, *_ in rings)

    # Retry a transient that stalls once with a 2 ps step, which gets the self-heating HBTs past it.
    # Retry an operating point that fails once with a 1e12 ohm shunt on every node (at most 3.5 pA
    # each), and count the decks that took it (ring-operating-point.rst).
    global shunted
    options, max_step = "", step
    for attempt in range(3):
        deck = f"* ring bench deck\n{models(corner)}\nvdd vdd 0 {{vdd}}\n"
        deck += "".join(ring(*entry) for entry in rings)
        deck += (f".options method=trap {options}\n.control\nset filetype=binary\n"
                 f"tran {max_step:.4g} {stop:.4g}\nwrite ring.raw {saves}\n.endc\n.end\n")
        try:
            kit.run(deck, folder)
            break
        except kit.SimulationError as error:
            text = str(error).lower()
            no_point = "op failed" in text or "operating point" in text
            if attempt < 2 and not options and no_point:
                options = SHUNT
                progress(f"  {Path(folder).name} found no operating point, trying again with {SHUNT}")
            elif attempt < 2 and max_step > FINE_STEP and "timestep too small" in text and not no_point:
                max_step = FINE_STEP
                progress(f"  {Path(folder).name} stalled, trying again with a {FINE_STEP * 1e12:.0f} ps step")
            else:
                raise
    shunted += bool(options)

    # Measure each ring from its differential output
    data = measure.read_raw(Path(folder) / "ring.raw")
    time = measure.vector(data, "time")
    result = {}
    for name, *_ in rings:
        outp = measure.vector(data, f"v(outp{name})")
        swing = outp - measure.vector(data, f"v(outn{name})")
        result[name] = measure.frequency(time, swing, 0.0, start=settle)
        swings[name] = float(np.ptp(outp[time >= settle]))
    return result


def sweep_level(corner, folder, band, level, guess):
    """Measure one band at one integral voltage, retrying once with a longer run."""
    fastest, slowest = guess
    for attempt in range(2):
        try:
            return simulate(corner, folder, [(level, band, LEVELS[level], VMID)], fastest, slowest)[level]
        except measure.MeasureError as error:
            if attempt:
                raise kit.SimulationError(f"band {band} at vi {LEVELS[level]} V did not oscillate: {error}") from error
            progress(f"  band {band} at vi {LEVELS[level]} V: too few edges, running twice as long")
            slowest /= 2


def guess(bands, band, level):
    """Bracket a band's frequency from the two bands above it."""
    if band == 31:
        return 14e9, 3e9
    above = bands[band + 1][level]
    ratio = above / bands[band + 2][level] if band < 30 else 1.0
    return 1.05 * above, 0.9 * above * min(ratio, 1.0)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def quick(corner, out):
    """Bands 0 and 31 and the band nearest 3.0 GHz, at vmid only, for the corner crossings."""
    found, swing = {}, {}

    def trial(band, fastest, slowest):
        if band not in found:
            progress(f"band {band} at vmid, {corner}")
            found[band] = sweep_level(corner, out / f"band{band:02d}_mid", band, "mid", (fastest, slowest))
            swing[band] = swings["mid"]
            progress(f"  {found[band] / 1e9:.3f} GHz")
        return found[band]

    low = trial(0, 4e9, 0.3e9)
    high = trial(31, 16e9, 2e9)

    # Walk from the interpolated band towards 3.0 GHz, as far as the next band passes it
    band = min(max(round(31 * (TARGET_HZ - low) / (high - low)), 0), 31)
    for _ in range(4):
        here = trial(band, 1.5 * TARGET_HZ, 0.5 * TARGET_HZ)
        step = 1 if here < TARGET_HZ else -1
        if not 0 <= band + step <= 31:
            break
        there = trial(band + step, 1.5 * TARGET_HZ, 0.5 * TARGET_HZ)
        if (there - TARGET_HZ) * (here - TARGET_HZ) <= 0:
            break
        band += step
    chosen = min(found, key=lambda key: abs(found[key] - TARGET_HZ))
    return {"f_low_mid_ghz": low / 1e9, "f_high_mid_ghz": high / 1e9, "band_3ghz": chosen,
            "f_band_3ghz_ghz": found[chosen] / 1e9, "swing_3ghz_v": swing[chosen]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--quick", action="store_true", help="bands 0, 31 and the one nearest 3.0 GHz at vmid")
    parser.add_argument("--every-mid", action="store_true", help="every band at vmid too, for the tuning curves")
    parser.add_argument("--out", help="run folder, build/work/ring by default")
    options = parser.parse_args()
    out = Path(os.environ.get("SIGNOFF_DIR") or options.out or ROOT / "build" / "work" / "ring")
    out.mkdir(parents=True, exist_ok=True)

    if options.quick:
        figures = quick(options.corner, out)
        figures |= {"shunted_decks": shunted, "cpu_seconds": cpu_seconds()}
        for name, value in figures.items():
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
        return

    # Sweep from band 31 down at both ends of v_i, each run sized from the bands above
    bands, swing = {}, {}
    for band in range(31, -1, -1):
        progress(f"band {band} at {options.corner}")
        bands[band] = {}
        for level in ("low", "high"):
            bands[band][level] = sweep_level(options.corner, out / f"band{band:02d}_{level}", band, level,
                                             guess(bands, band, level))

        # Take vmid where a row or the gains need it: bands 0 and 31, and every band whose span holds
        # 3.0 GHz, which saves a third of the runs
        if options.every_mid or band in (0, 31) or bands[band]["high"] <= TARGET_HZ <= bands[band]["low"]:
            bracket = (1.05 * bands[band]["low"], 0.9 * bands[band]["high"])
            bands[band]["mid"] = sweep_level(options.corner, out / f"band{band:02d}_mid", band, "mid", bracket)
            swing[band] = swings["mid"]
        progress("  " + "  ".join(f"{name} {bands[band][name] / 1e9:.3f}" for name in LEVELS if name in bands[band])
                 + " GHz")

    # Write the band table, with vmid left empty where it was not run
    with open(out / "ring_bands.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["band", "f_vi_0p9_ghz", "f_vi_vmid_ghz", "f_vi_2p4_ghz"])
        for band in range(32):
            table.writerow([band] + [f"{bands[band][name] / 1e9:.4f}" if name in bands[band] else ""
                                     for name in LEVELS])

    # Measure both gains on the band the controller would pick for 3.0 GHz
    chosen = min((band for band in bands if "mid" in bands[band]), key=lambda band: abs(bands[band]["mid"] - TARGET_HZ))
    progress(f"tuning gains on band {chosen}")
    low, high = VMID - KVCO_STEP, VMID + KVCO_STEP
    rings = [("il", chosen, low, VMID), ("ih", chosen, high, VMID),
             ("pl", chosen, VMID, low), ("ph", chosen, VMID, high)]
    reference = bands[chosen]["mid"]
    gains = simulate(options.corner, out / "kvco", rings, 1.2 * reference, 0.8 * reference)
    kvco_i = (gains["ih"] - gains["il"]) / (high - low) / 1e6
    kvco_p = (gains["ph"] - gains["pl"]) / (high - low) / 1e6

    # Report
    figures = ring_figures(bands)
    figures |= {
        "kvco_i_mhz_per_v": kvco_i,
        "kvco_p_mhz_per_v": kvco_p,
        "band_3ghz": chosen,
        "swing_min_v": min(swing.values()),
        "swing_max_v": max(swing.values()),
        "swing_3ghz_v": swing[chosen],
        "shunted_decks": shunted,
        "cpu_seconds": cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (kit.SimulationError, measure.MeasureError) as error:
        progress(f"ring bench failed: {error}")
        sys.exit(1)
