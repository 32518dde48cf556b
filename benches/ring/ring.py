"""Ring oscillator band bench"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, measure, ring_runs  # noqa: E402
from errclk.figures import ring_figures  # noqa: E402
from errclk.ring_runs import Ring  # noqa: E402

CELLS = list(ring_runs.RING_CELLS + ring_runs.VMID_CELLS)
LEVELS = {"low": 0.9, "high": 2.4}
TARGET_HZ = 3.0e9
KVCO_STEP = 0.1

# v_i and v_p of every ring must sit this close to their targets: the bench source's level, or
# the vmid node itself for a control set through the loop filter's gates. vmid's own distance from
# vdd/2 is printed, since at READY it has not yet settled (18 mV high at ss_hot, 11 mV of which
# settles by 8 us).
PLACEMENT = 10e-3

# Rings a deck. Every ring pays for its own power-up, so a deck saves only by holding rings of
# one speed, which share its step and its length.
DECK_RINGS = 4

# The first deck holds the two top bands at both ends of v_i and brackets them over every corner.
# Later decks are sized from the bands already run, with these margins on their estimates.
FIRST = [(31, "low"), (31, "high"), (30, "low"), (30, "high")]
FIRST_BRACKET = (16e9, 3e9)
FAST_MARGIN = 1.1
SLOW_MARGIN = 0.8

# Adjacent bands can run out of order where a higher bit takes over (band 27 ran faster than
# band 28 at tt), so an estimate takes its slope from several bands
SLOPE_BANDS = 6


def progress(text):
    print(text, file=sys.stderr, flush=True)


def ring_of(key, vmid):
    """The ring of a (band, level) key: v_i at an end from a bench source, or at vmid through the
    loop filter's force gate with v_p through its reset gate."""
    band, level = key
    if level == "mid":
        return Ring(band)
    return Ring(band, LEVELS[level], vmid)


def estimate(found, band, level, vmid):
    """Frequency of a band at a level, measured or estimated from the bands already run, or None.

    An end of v_i is drawn from the nearest band run at that end, with the slope of up to
    SLOPE_BANDS bands run nearest it, never falling. vmid is placed between both ends of its band,
    scaled by how far the nearest band run at vmid fell from that."""
    if (band, level) in found:
        return found[band, level]
    if level in LEVELS:
        bands = sorted((b for b, name in found if name == level), key=lambda b: (abs(b - band), b))
        if len(bands) < 2:
            return None
        near = bands[:SLOPE_BANDS]
        slope = max(float(np.polyfit(near, [found[b, level] for b in near], 1)[0]), 0.0)
        value = found[near[0], level] + slope * (band - near[0])
        return max(value, 0.3 * min(found[b, level] for b in bands))
    share = (vmid - LEVELS["low"]) / (LEVELS["high"] - LEVELS["low"])

    def between(b):
        low, high = estimate(found, b, "low", vmid), estimate(found, b, "high", vmid)
        return None if low is None or high is None else low + share * (high - low)

    value = between(band)
    if value is None:
        return None
    nearest = sorted((b for b, name in found if name == "mid"), key=lambda b: (abs(b - band), b))
    if nearest and between(nearest[0]):
        value *= found[nearest[0], "mid"] / between(nearest[0])
    return value


def straddle(found, vmid, target=TARGET_HZ):
    """Bands at vmid either side of target, as far as the bands run so far tell."""
    values = [estimate(found, band, "mid", vmid) for band in range(32)]
    if any(value is None for value in values):
        return set()
    if values[0] >= target:
        return {0}
    for band in range(31):
        if values[band] <= target < values[band + 1]:
            return {band, band + 1}
    return {31}


def pending(found, vmid, every_mid=False):
    """Rings still to run: every band at both ends, vmid in the end bands and about target."""
    keys = {(band, level) for band in range(32) for level in LEVELS}
    mids = {0, 31} | straddle(found, vmid) | (set(range(32)) if every_mid else set())
    keys |= {(band, "mid") for band in mids}
    return keys - set(found)


def next_deck(found, vmid, every_mid=False, size=DECK_RINGS):
    """(keys, fastest, slowest) of the next deck: the fastest rings still to run, or None when done."""
    waiting = pending(found, vmid, every_mid)
    if not waiting:
        return None
    if not found:
        return list(FIRST), *FIRST_BRACKET
    guessed = {key: estimate(found, *key, vmid) for key in waiting}
    ready = sorted((key for key, value in guessed.items() if value is not None),
                   key=lambda key: (-guessed[key], key))
    if not ready:
        raise measure.MeasureError(f"no estimate for the rings still to run: {sorted(waiting)}")
    keys = ready[:size]
    values = [guessed[key] for key in keys]
    return keys, FAST_MARGIN * max(values), SLOW_MARGIN * min(values)


def placement_errors(result):
    """(v_i, v_p) distances from their targets, in volts."""
    ring = result.ring
    if (ring.vi is None or ring.vp is None) and result.vmid_v is None:
        raise measure.MeasureError(f"band {ring.band} at vmid has no vmid to compare with")
    vi_target = result.vmid_v if ring.vi is None else ring.vi
    vp_target = result.vmid_v if ring.vp is None else ring.vp
    return abs(result.vi_v - vi_target), abs(result.vp_v - vp_target)


def sweep(header, cells, out, vmid, every_mid=False):
    """{(band, level): RingResult} of every ring the figures need, deck by deck."""
    results, found, cpu, index = {}, {}, 0.0, 0
    while (deck := next_deck(found, vmid, every_mid)) is not None:
        keys, fastest, slowest = deck
        rings = [ring_of(key, vmid) for key in keys]
        names = ", ".join(f"{band} {level}" for band, level in keys)
        progress(f"deck {index}: {names}, {slowest / 1e9:.3f} to {fastest / 1e9:.3f} GHz")
        got, spent = ring_runs.run(header, cells, out / f"deck{index:02d}", rings, fastest, slowest,
                                   title=f"ring bench deck {index}")
        cpu += spent
        for key, result in zip(keys, got):
            results[key] = result
            found[key] = result.frequency_hz
            node = "" if result.vmid_v is None else f", vmid {result.vmid_v:.4f} V"
            progress(f"  band {key[0]} {key[1]}: {result.frequency_hz / 1e9:.4f} GHz, swing "
                     f"{result.swing_v:.4f} V, v_i {result.vi_v:.4f} V, v_p {result.vp_v:.4f} V{node}")
        index += 1
    return results, cpu, index


def gains(header, cells, out, band, frequency, vmid):
    """K_I and K_P in Hz/V of one band about vmid, from bench sources either side of it."""
    low, high = vmid - KVCO_STEP, vmid + KVCO_STEP
    rings = [Ring(band, low, vmid), Ring(band, high, vmid), Ring(band, vmid, low), Ring(band, vmid, high)]
    progress(f"tuning gains on band {band}")
    got, spent = ring_runs.run(header, cells, out / "gains", rings, 1.15 * frequency, 0.85 * frequency,
                               title="ring bench tuning gains")
    f = [result.frequency_hz for result in got]
    return (f[1] - f[0]) / (high - low), (f[3] - f[2]) / (high - low), got, spent


def band_table(results):
    """{band: {level: frequency}} for ring_figures."""
    bands = {}
    for (band, level), result in results.items():
        bands.setdefault(band, {})[level] = result.frequency_hz
    return bands


def write_table(path, results):
    columns = (("low", "0p9"), ("mid", "vmid"), ("high", "2p4"))
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["band"] + [f"f_vi_{name}_ghz" for _, name in columns]
                       + [f"swing_vi_{name}_v" for _, name in columns] + ["vi_vmid_v"])
        for band in range(32):
            row = [results.get((band, level)) for level, _ in columns]
            mid = results.get((band, "mid"))
            table.writerow([band] + [f"{r.frequency_hz / 1e9:.4f}" if r else "" for r in row]
                           + [f"{r.swing_v:.4f}" if r else "" for r in row] + [f"{mid.vi_v:.4f}" if mid else ""])


def figures(results, vmid):
    """The printed figures, each range figure followed by the v_i it was run at."""
    found = ring_figures(band_table(results))
    ends = [key for key in results if key[1] in LEVELS]
    slowest = min((key for key in ends if key[0] == 0), key=lambda key: results[key].frequency_hz)
    fastest = max((key for key in ends if key[0] == 31), key=lambda key: results[key].frequency_hz)
    printed = {
        "f_low_ghz": found["f_low_ghz"], "f_low_vi_v": results[slowest].vi_v,
        "f_high_ghz": found["f_high_ghz"], "f_high_vi_v": results[fastest].vi_v,
        "f_low_mid_ghz": found["f_low_mid_ghz"], "f_low_mid_vi_v": results[0, "mid"].vi_v,
        "f_high_mid_ghz": found["f_high_mid_ghz"], "f_high_mid_vi_v": results[31, "mid"].vi_v,
        "overlap_min_pct": found["overlap_min_pct"],
    }
    chosen = min((key for key in results if key[1] == "mid"),
                 key=lambda key: (abs(results[key].frequency_hz - TARGET_HZ), key))
    swings = {key: result.swing_v for key, result in results.items()}
    low, high = min(swings, key=swings.get), max(swings, key=swings.get)
    progress(f"smallest swing in band {low[0]} {low[1]}, largest in band {high[0]} {high[1]}")
    errors = [placement_errors(result) for result in results.values()]
    offsets = [abs(result.vmid_v - vmid) for result in results.values() if result.vmid_v is not None]
    printed |= {
        "band_3ghz": chosen[0], "f_band_3ghz_ghz": results[chosen].frequency_hz / 1e9,
        "band_3ghz_vi_v": results[chosen].vi_v, "swing_3ghz_v": results[chosen].swing_v,
        "swing_min_v": swings[low], "swing_max_v": swings[high],
        "vi_error_max_mv": 1e3 * max(vi for vi, _ in errors),
        "vp_error_max_mv": 1e3 * max(vp for _, vp in errors),
        "vmid_offset_max_mv": 1e3 * max(offsets),
    }
    return printed


def misplaced(results):
    """Rings whose v_i or v_p sits farther than PLACEMENT from its target."""
    return [result for result in results if max(placement_errors(result)) > PLACEMENT]


def show(name, value):
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--every-mid", action="store_true", help="every band at vmid too, for the tuning curves")
    parser.add_argument("--out", help="run folder, build/work/ring/<corner> by default")
    options = parser.parse_args()
    out, header, cells, corner, vdd, _ = kit.bench_setup("ring", options.corner, options.out, CELLS)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    vmid = vdd / 2
    progress(f"ring bench at {corner}, vdd {vdd} V, v_i at {LEVELS['low']} V, vmid and {LEVELS['high']} V, "
             f"v_p at {vmid:.4f} V, in {out}")

    # Run every band at both ends of v_i and the vmid bands, fastest rings first
    results, cpu, decks = sweep(header, cells, out, vmid, options.every_mid)
    write_table(out / "ring_bands.csv", results)
    printed = figures(results, vmid)

    # Measure both gains on the band nearest 3.0 GHz at vmid
    band = printed["band_3ghz"]
    kvco_i, kvco_p, extra, spent = gains(header, cells, out, band, results[band, "mid"].frequency_hz, vmid)
    printed |= {"kvco_i_mhz_per_v": kvco_i / 1e6, "kvco_p_mhz_per_v": kvco_p / 1e6,
                "decks": decks + 1, "cpu_seconds": cpu + spent}
    for name, value in printed.items():
        show(name, value)

    # A ring whose controls are off their targets voids the figures
    wrong = misplaced(list(results.values()) + extra)
    for result in wrong:
        progress(f"band {result.ring.band}: v_i {result.vi_v:.4f} V and v_p {result.vp_v:.4f} V, "
                 f"more than {PLACEMENT * 1e3:.0f} mV from their targets")
    return 1 if wrong else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, measure.MeasureError) as error:
        progress(f"ring bench failed: {error}")
        sys.exit(1)
