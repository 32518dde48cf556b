"""Ring oscillator band bench"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import walk  # noqa: E402
from errclk import characterise, kit, measure  # noqa: E402
from errclk.figures import ring_figures  # noqa: E402
from errclk.ring_runs import Ring  # noqa: E402

CELLS = list(walk.CELLS) + ["bias_gen"]
LEVELS = {"low": 0.9, "high": 2.4}
TARGET_HZ = 3.0e9
KVCO_STEP = 0.1
GAINS = {"vi_down": (-KVCO_STEP, 0.0), "vi_up": (KVCO_STEP, 0.0), "vp_down": (0.0, -KVCO_STEP),
         "vp_up": (0.0, KVCO_STEP)}

# v_i and v_p of every window must sit this close to their bench sources, and a control meant
# to be at vmid this close to bias_gen's vmid
PLACEMENT = 10e-3
VMID_LIMIT = 10e-3

# Walks. The first holds band 31 at v_i = 0.9 V, the fastest ring of all, bracketed over every
# corner. The second holds the other ends of bands 0 and 31, and the third every band between
# them, vmid about 3.0 GHz and the gains of the band estimated nearest it. A fourth runs only when
# the bands measured at vmid choose another band.
FIRST_BRACKET = (16e9, 4e9)
SPREAD = (0,)
SPREAD_MARGINS = (1.2, 0.75)
FILL_MARGINS = (1.07, 0.9)
MID_MARGINS = (1.1, 0.85)
GAIN_MARGINS = (1.07, 0.9)

# Estimates before a band is run: frequency in proportion to band + offset at each level, and
# band 31 at 2.4 V against 0.9 V. On the drawn ring at tt these hold bands 0 and 31 within 1 %.
OFFSETS = {"low": 5.7, "mid": 4.0, "high": 2.24}
HIGH_OVER_LOW = 0.9

# A band at vmid within this share of the target on either side is run at vmid
STRADDLE = 0.12


def progress(text):
    print(text, file=sys.stderr, flush=True)


def ring_of(key, vmid):
    """The ring of a (band, level) key, with v_i at 0.9 V, vmid, 2.4 V or a gain step from vmid."""
    band, level = key
    if level in LEVELS:
        return Ring(band, LEVELS[level], vmid)
    if level == "mid":
        return Ring(band, vmid, vmid)
    vi, vp = GAINS[level]
    return Ring(band, vmid + vi, vmid + vp)


def ratio_estimate(found, band, level):
    """(frequency, bands to the nearest run band) of an end or vmid, from the bands run at that
    level, or None. The ratio of frequency to band + offset is drawn linearly between the nearest
    bands run either side and held beyond them."""
    offset = OFFSETS[level]
    run = sorted(b for b, name in found if name == level)
    if not run:
        return None
    ratios = {b: found[b, level] / (b + offset) for b in run}
    below = [b for b in run if b <= band]
    above = [b for b in run if b >= band]
    if below and above:
        low, high = below[-1], above[0]
        share = 0.0 if high == low else (band - low) / (high - low)
        ratio = ratios[low] + share * (ratios[high] - ratios[low])
        distance = min(band - low, high - band)
    else:
        nearest = below[-1] if below else above[0]
        ratio, distance = ratios[nearest], abs(band - nearest)
    return ratio * (band + offset), distance


def estimate(found, band, level, vmid):
    """Frequency of a band at a level, measured or estimated from the rings already run, or None."""
    if (band, level) in found:
        return found[band, level]
    if level in LEVELS or level == "mid":
        drawn = ratio_estimate(found, band, level)
        if drawn is not None:
            return drawn[0]
    if level == "mid":
        low, high = estimate(found, band, "low", vmid), estimate(found, band, "high", vmid)
        if low is None or high is None:
            return None
        share = (vmid - LEVELS["low"]) / (LEVELS["high"] - LEVELS["low"])
        return low + share * (high - low)
    if level == "high" and (31, "low") in found:
        low = ratio_estimate(found, band, "low")
        return HIGH_OVER_LOW * low[0] * (band + OFFSETS["high"]) / (band + OFFSETS["low"]) * \
            (31 + OFFSETS["low"]) / (31 + OFFSETS["high"])
    if level in GAINS:
        return estimate(found, band, "mid", vmid)
    return None


def straddle(found, vmid, target=TARGET_HZ):
    """Bands whose estimate at vmid lies within STRADDLE of the target."""
    near = set()
    for band in range(32):
        value = estimate(found, band, "mid", vmid)
        if value is not None and abs(value / target - 1) <= STRADDLE:
            near.add(band)
    return near


def bracket(found, target=TARGET_HZ):
    """(fastest band at or below the target, slowest above it) among the bands run at vmid."""
    mids = {band: value for (band, level), value in found.items() if level == "mid"}
    below = [band for band, value in mids.items() if value <= target]
    above = [band for band, value in mids.items() if value > target]
    return (max(below, key=mids.get) if below else None), (min(above, key=mids.get) if above else None)


def chosen_band(found, target=TARGET_HZ):
    """The band at vmid nearest the target, or None until the bands run at vmid settle it."""
    mids = {band: value for (band, level), value in found.items() if level == "mid"}
    top, bottom = bracket(found, target)
    if top is None:
        return 0 if 0 in mids else None
    if bottom is None:
        return 31 if 31 in mids else None
    if bottom != top + 1:
        return None
    return min((top, bottom), key=lambda band: (abs(mids[band] - target), band))


def pending(found, vmid, every_mid=False):
    """Keys still to run: every band at both ends, vmid in the end bands and about the target, and
    the gain steps of the band nearest the target."""
    keys = {(band, level) for band in range(32) for level in LEVELS}
    mids = {0, 31} | (set(range(32)) if every_mid else set())
    band = chosen_band(found)
    if band is None and any(level == "high" for _, level in found):
        mids |= straddle(found, vmid)
    if band is None and not any(level in GAINS for _, level in found) and any(level == "high" for _, level in found):
        # Run the gains with the bands at vmid on the bands estimated nearest the target on either
        # side, which saves a walk whenever the measured choice is one of them
        estimates = {b: estimate(found, b, "mid", vmid) for b in range(32)}
        if all(value is not None for value in estimates.values()):
            below = [b for b in estimates if estimates[b] <= TARGET_HZ]
            above = [b for b in estimates if estimates[b] > TARGET_HZ]
            picks = ({max(below, key=estimates.get)} if below else set()) | \
                ({min(above, key=estimates.get)} if above else set())
            keys |= {(pick, name) for pick in picks for name in GAINS}
    if band is not None:
        keys |= {(band, name) for name in GAINS}
    else:
        top, bottom = bracket(found)
        mids |= {band for band in ((top + 1) if top is not None else None,
                                   (bottom - 1) if bottom is not None else None) if band is not None and 0 <= band <= 31}
    keys |= {(band, "mid") for band in mids}
    return keys - set(found)


def margins_of(found, key):
    band, level = key
    if level in GAINS and (band, "mid") in found:
        return GAIN_MARGINS
    if level in GAINS or level == "mid":
        return MID_MARGINS
    run = [b for b, name in found if name == level]
    inside = any(b <= band for b in run) and any(b >= band for b in run)
    return FILL_MARGINS if inside else SPREAD_MARGINS


def next_walk(found, vmid, every_mid=False):
    """[(key, fastest, slowest)] of the next walk, fastest first, or None when every ring is run."""
    if not found:
        return [((31, "low"), *FIRST_BRACKET)]
    waiting = pending(found, vmid, every_mid)
    if not waiting:
        return None
    ends_run = sorted(band for band, level in found if level == "low")
    if ends_run == [31]:
        waiting = {key for key in waiting if key[0] in SPREAD + (31,) and key[1] in LEVELS}
    guessed = {key: estimate(found, *key, vmid) for key in waiting}
    missing = sorted(key for key, value in guessed.items() if value is None)
    if missing:
        raise measure.MeasureError(f"no estimate for the rings still to run: {missing}")
    plan = []
    for key in sorted(waiting, key=lambda key: (-guessed[key], key)):
        fast, slow = margins_of(found, key)
        plan.append((key, fast * guessed[key], slow * guessed[key]))
    return plan


def bias_vmid(header, cells, folder, vdd):
    """(vmid, CPU seconds) from bias_gen's own operating point at the corner."""
    before = walk.cpu_seconds()
    log = kit.run(characterise.vmid_deck(header, cells, vdd), folder)
    vmid, _ = characterise.vmid_values(folder, log)
    return vmid, walk.cpu_seconds() - before


def sweep(header, cells, out, vdd, vmid, every_mid=False):
    """{key: RingResult} of every ring the figures need, walk by walk."""
    results, found, cpu, index = {}, {}, 0.0, 0
    while (plan := next_walk(found, vmid, every_mid)) is not None:
        windows = [walk.Window(ring_of(key, vmid), fastest, slowest) for key, fastest, slowest in plan]
        progress(f"walk {index}: {len(windows)} windows, "
                 f"{min(slow for _, _, slow in plan) / 1e9:.3f} to {max(fast for _, fast, _ in plan) / 1e9:.3f} GHz")
        got, spent = walk.run(header, cells, out / f"walk{index}", windows, vdd, title=f"ring bench walk {index}")
        cpu += spent
        for (key, _, _), result in zip(plan, got):
            results[key] = result
            found[key] = result.frequency_hz
            progress(f"  band {key[0]} {key[1]}: {result.frequency_hz / 1e9:.4f} GHz, swing "
                     f"{result.swing_v:.4f} V, v_i {result.vi_v:.4f} V, v_p {result.vp_v:.4f} V")
        progress(f"walk {index} done in {spent:.1f} CPU s")
        index += 1
    return results, cpu, index


def gains(results, band):
    """K_I and K_P in Hz/V of one band about vmid, from steps of KVCO_STEP either side of it."""
    f = {name: results[band, name].frequency_hz for name in GAINS}
    return ((f["vi_up"] - f["vi_down"]) / (2 * KVCO_STEP), (f["vp_up"] - f["vp_down"]) / (2 * KVCO_STEP))


def band_table(results):
    """{band: {level: frequency}} for ring_figures."""
    bands = {}
    for (band, level), result in results.items():
        if level in LEVELS or level == "mid":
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
        "vmid_v": vmid, "f_low_mid_ghz": found["f_low_mid_ghz"], "f_low_mid_vi_v": results[0, "mid"].vi_v,
        "f_high_mid_ghz": found["f_high_mid_ghz"], "f_high_mid_vi_v": results[31, "mid"].vi_v,
        "overlap_min_pct": found["overlap_min_pct"],
    }
    mids = [key for key in results if key[1] == "mid"]
    chosen = min(mids, key=lambda key: (abs(results[key].frequency_hz - TARGET_HZ), key))
    swings = {key: result.swing_v for key, result in results.items() if key[1] in LEVELS or key[1] == "mid"}
    low, high = min(swings, key=swings.get), max(swings, key=swings.get)
    progress(f"smallest swing in band {low[0]} {low[1]}, largest in band {high[0]} {high[1]}")
    errors = [placement_errors(result) for result in results.values()]
    printed |= {
        "band_3ghz": chosen[0], "f_band_3ghz_ghz": results[chosen].frequency_hz / 1e9,
        "band_3ghz_vi_v": results[chosen].vi_v, "swing_3ghz_v": results[chosen].swing_v,
        "swing_min_v": swings[low], "swing_max_v": swings[high],
        "vi_error_max_mv": 1e3 * max(vi for vi, _ in errors),
        "vp_error_max_mv": 1e3 * max(vp for _, vp in errors),
    }
    return printed


def vmid_errors(results, vmid):
    """(key, control, volts) of every control meant to sit at vmid that lies over VMID_LIMIT from it."""
    meant = {"low": ("vp",), "high": ("vp",), "mid": ("vi", "vp"), "vi_down": ("vp",), "vi_up": ("vp",),
             "vp_down": ("vi",), "vp_up": ("vi",)}
    found = []
    for key, result in sorted(results.items()):
        for control in meant[key[1]]:
            value = getattr(result, f"{control}_v")
            if abs(value - vmid) > VMID_LIMIT:
                found.append((key, control, value))
    return found


def placement_errors(result):
    """(v_i, v_p) distances from their bench sources, in volts."""
    ring = result.ring
    return abs(result.vi_v - ring.vi), abs(result.vp_v - ring.vp)


def misplaced(results):
    """Rings whose v_i or v_p sits farther than PLACEMENT from its source."""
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

    # Take vmid from bias_gen's own operating point
    progress(f"ring bench at {corner}, vdd {vdd} V, in {out}")
    vmid, cpu = bias_vmid(header, cells, out / "vmid", vdd)
    progress(f"vmid {vmid:.4f} V from bias_gen, {1e3 * (vmid - vdd / 2):+.1f} mV from vdd/2; v_i at "
             f"{LEVELS['low']} V, vmid and {LEVELS['high']} V, v_p at vmid")

    # Walk every band at both ends of v_i and the vmid bands, then the gains about 3.0 GHz
    results, walk_cpu, walks = sweep(header, cells, out, vdd, vmid, options.every_mid)
    cpu += walk_cpu
    write_table(out / "ring_bands.csv", results)
    printed = figures(results, vmid)
    band = chosen_band({key: result.frequency_hz for key, result in results.items()})
    if band is None or band != printed["band_3ghz"]:
        raise measure.MeasureError("the gains were not run on the band nearest 3.0 GHz")
    kvco_i, kvco_p = gains(results, band)
    centre = np.mean([results[band, name].vi_v for name in GAINS])
    printed |= {"kvco_i_mhz_per_v": kvco_i / 1e6, "kvco_p_mhz_per_v": kvco_p / 1e6, "kvco_vi_v": centre,
                "walks": walks, "windows": len(results), "cpu_seconds": cpu}
    for name, value in printed.items():
        show(name, value)

    # Void the figures of a ring whose controls are off their sources or off vmid
    wrong = misplaced(list(results.values()))
    for result in wrong:
        progress(f"band {result.ring.band}: v_i {result.vi_v:.4f} V and v_p {result.vp_v:.4f} V, "
                 f"more than {PLACEMENT * 1e3:.0f} mV from their sources")
    away = vmid_errors(results, vmid)
    for (band, level), control, value in away:
        progress(f"band {band} {level}: {control} at {value:.4f} V, more than {VMID_LIMIT * 1e3:.0f} mV from "
                 f"vmid at {vmid:.4f} V")
    return 1 if wrong or away else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, measure.MeasureError) as error:
        progress(f"ring bench failed: {error}")
        sys.exit(1)
