"""Ring table from ring runs"""

import itertools
import sys
from pathlib import Path

from errclk import ring_runs
from errclk.measure import MeasureError
from errclk.model import (BANDS, DIVIDES, F_REF, SEARCH_HALF, V_WINDOW, ModelError, RingPair, RingTable,
                          band_search)
from errclk.ring_runs import Ring

# v_i levels from a bench source, with vmid through the loop filter's gates as the third; v_p
# either side of vmid by VP_SPAN, which covers the relock's proportional swing with room to spare
VI_LEVELS = V_WINDOW
VP_SPAN = 0.5
END_BANDS = (0, BANDS - 1)

# Pairs for the margin rows, run again when the lock point that their own runs give lies more than
# PAIR_CENTRING from them. The model accepts a pair within PAIR_REACH of its lock point, which can
# move by a few millivolts more with v_p's offset and the blocks' vmid.
MARGIN_DIVIDES = (16, 32)
PAIR_STEP = 0.05
PAIR_CENTRING = 10e-3
PAIR_ROUNDS = 3

# A search count within this many counts of a decision is taken both ways, since the controller's
# window holds one fb2 edge more or less with the phase at which it opens
COUNT_SLACK = 1.25

# Gate-driven vmid levels of different decks must agree this closely
VMID_SPREAD = 2e-3

# Decks: rings whose estimates lie within DECK_RATIO share one, and each deck's window takes the
# estimates with these margins. The first run has no estimate, so it gets a window about band 16's
# range over the corners (2.93 GHz at ss_hot to 8.16 GHz at ff_cold on the drawn ring).
DECK_RATIO = 1.3
DECK_RINGS = 6
FAST_MARGIN = 1.2
SLOW_MARGIN = 0.75
FIRST_WINDOW = (10e9, 2.2e9)

# Estimates of rings not yet run: frequency in proportion to band + 4, and the share of frequency
# that a volt of v_i or v_p takes off, as measured at tt
BAND_OFFSET = 4
TUNING_I = -0.23
TUNING_P = -0.12


def log(text):
    print(f"ring table: {text}", file=sys.stderr, flush=True)


class Builder:
    """Ring results gathered deck by deck, with estimates for the rings still to run."""

    def __init__(self, runner):
        self.runner = runner
        self.results = {}
        self.decks = 0
        self.cpu_s = 0.0

    def centres(self):
        return {ring.band: result.frequency_hz for ring, result in self.results.items()
                if ring.vi is None and ring.vp is None}

    def vmid(self):
        """Mean v_i and v_p that the gates gave, over every run that took them."""
        levels = {}
        for ring, result in self.results.items():
            if ring.vi is None:
                levels.setdefault("vi", []).append(result.vi_v)
            if ring.vp is None:
                levels.setdefault("vp", []).append(result.vp_v)
        for name, values in levels.items():
            if max(values) - min(values) > VMID_SPREAD:
                raise MeasureError(f"vmid at {name} moved by {(max(values) - min(values)) * 1e3:.2f} mV between "
                                   f"ring decks, over {VMID_SPREAD * 1e3:.0f} mV")
        if set(levels) != {"vi", "vp"}:
            raise MeasureError("no ring run took v_i and v_p at vmid")
        return sum(levels["vi"]) / len(levels["vi"]), sum(levels["vp"]) / len(levels["vp"])

    def estimate(self, ring):
        centres = self.centres()
        if not centres:
            return None
        known = sorted(centres)
        below = [band for band in known if band <= ring.band]
        above = [band for band in known if band >= ring.band]
        if below and above and below[-1] != above[0]:
            low, high = below[-1], above[0]
            share = (ring.band - low) / (high - low)
            centre = centres[low] + share * (centres[high] - centres[low])
        else:
            nearest = min(known, key=lambda band: abs(band - ring.band))
            centre = centres[nearest] * (ring.band + BAND_OFFSET) / (nearest + BAND_OFFSET)
        vmid_vi, vmid_vp = self.vmid()
        shift = 1.0
        if ring.vi is not None:
            shift += TUNING_I * (ring.vi - vmid_vi)
        if ring.vp is not None:
            shift += TUNING_P * (ring.vp - vmid_vp)
        return centre * shift

    def run(self, rings):
        """Run rings not yet run, in decks of similar frequency."""
        rings = [ring for ring in dict.fromkeys(rings) if ring not in self.results]
        if not rings:
            return
        estimates = sorted(((self.estimate(ring), ring) for ring in rings), key=lambda item: item[0] or 0)
        decks, current = [], []
        for estimate, ring in estimates:
            apart = estimate is not None and estimate > DECK_RATIO * current[0][0] if current else False
            if current and (len(current) == DECK_RINGS or apart):
                decks.append(current)
                current = []
            current.append((estimate, ring))
        decks.append(current)
        for deck in decks:
            members = [ring for _, ring in deck]
            if deck[0][0] is None:
                fastest, slowest = FIRST_WINDOW
            else:
                fastest, slowest = FAST_MARGIN * deck[-1][0], SLOW_MARGIN * deck[0][0]
            found, spent = self.runner(members, fastest, slowest)
            if len(found) != len(members):
                raise MeasureError(f"a ring deck of {len(members)} rings returned {len(found)} results")
            self.decks += 1
            self.cpu_s += spent
            for ring, result in zip(members, found):
                self.results[ring] = result
                log(f"band {ring.band:2d}, v_i {level(ring.vi)}, v_p {level(ring.vp)}: "
                    f"{result.frequency_hz / 1e9:.4f} GHz")

    def table(self, pairs=(), margin_divides=()):
        vmid_vi, vmid_vp = self.vmid()
        runs = [(ring.band, ring.vi, ring.vp, result.frequency_hz) for ring, result in self.results.items()
                if ring.vi is None or ring.vp is None]
        return RingTable(vmid_vi, vmid_vp, runs, list(pairs), margin_divides)


def level(value):
    return "vmid" if value is None else f"{value:.3f} V"


def counts(builder, n, f_ref=F_REF):
    """Expected search count of every band run at vmid so far, None for the others."""
    centres = builder.centres()

    def count(band):
        return None if band not in centres else SEARCH_HALF * centres[band] / (n * f_ref)
    return count


def lock_vi(table, band, n, f_ref=F_REF):
    """v_i at which the band runs at N f_ref with v_p at vmid, or None when the table's runs cannot reach it."""
    span = table.span(band, "vi")
    if span is None:
        return None
    target = n * f_ref
    low, high = span
    vp = table.vmid_vp

    def frequency(vi):
        return table.evaluate(band, vi, vp, strict=True)[0]

    if not frequency(high) <= target <= frequency(low):
        return None
    for _ in range(60):
        middle = (low + high) / 2
        if frequency(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def build(runner, divides=DIVIDES, margin_divides=MARGIN_DIVIDES):
    """(RingTable, summary) from a runner(rings, fastest_hz, slowest_hz) -> ([RingResult], CPU s).

    The bands that band search visits at vmid come first, for every N in divides, then the v_i runs of
    the bands that it finds and their upper neighbours and of bands 0 and 31, the v_p runs of the
    bands that centring leaves, and last the pairs at the lock points of the N in margin_divides."""
    divides = tuple(sorted(set(divides)))
    if not divides or any(n not in DIVIDES for n in divides):
        raise ModelError(f"a ring table is built for N among {DIVIDES}, not {divides}")
    margins = tuple(n for n in sorted(set(margin_divides)) if n in divides)
    builder = Builder(runner)

    # Follow band search at every N until every band that it may visit has run
    for _ in range(BANDS):
        unknown = set()
        for n in divides:
            unknown |= band_search(counts(builder, n), COUNT_SLACK).unknown
        if not unknown:
            break
        builder.run([Ring(band) for band in sorted(unknown)])
    searches = {n: band_search(counts(builder, n), COUNT_SLACK) for n in divides}
    for n, search in searches.items():
        log(f"N = {n}: search visits {sorted(search.visited)}, finds {sorted(search.found)}, "
            f"leaves {sorted(search.chosen)}")

    # Run the found bands and their upper neighbours along v_i, and the bands left along v_p
    found = set().union(*(search.found for search in searches.values()))
    chosen = set().union(*(search.chosen for search in searches.values()))
    along_vi = found | {band + 1 for band in found if band < BANDS - 1} | set(END_BANDS)
    _, vmid_vp = builder.vmid()
    rings = [Ring(band) for band in sorted(along_vi)]
    rings += [Ring(band, vi) for band in sorted(along_vi) for vi in VI_LEVELS]
    rings += [Ring(band, None, vmid_vp + offset) for band in sorted(chosen) for offset in (-VP_SPAN, VP_SPAN)]
    builder.run(rings)

    # Measure K_I and K_P either side of each lock point that a margin row may use
    pairs = {}
    for _ in range(PAIR_ROUNDS):
        table = builder.table(pairs.values())
        wanted = []
        for n in margins:
            for band in sorted(searches[n].chosen):
                vi = lock_vi(table, band, n)
                if vi is None:
                    log(f"band {band} cannot reach {n * F_REF / 1e9:.3f} GHz along v_i, so N = {n} gets no pair "
                        "there")
                    continue
                pair = pairs.get((n, band))
                if pair is None or abs(pair.vi - vi) > PAIR_CENTRING:
                    wanted.append((n, band, vi))
        if not wanted:
            break
        _, vmid_vp = builder.vmid()
        rings = []
        for n, band, vi in wanted:
            rings += [Ring(band, vi - PAIR_STEP), Ring(band, vi + PAIR_STEP),
                      Ring(band, vi, vmid_vp - PAIR_STEP), Ring(band, vi, vmid_vp + PAIR_STEP)]
        builder.run(rings)
        results = builder.results
        for n, band, vi in wanted:
            low, high = results[Ring(band, vi - PAIR_STEP)], results[Ring(band, vi + PAIR_STEP)]
            slow, fast = results[Ring(band, vi, vmid_vp - PAIR_STEP)], results[Ring(band, vi, vmid_vp + PAIR_STEP)]
            pairs[(n, band)] = RingPair(n=n, band=band, vi=vi, vp=vmid_vp, vi_low=low.vi_v, vi_high=high.vi_v,
                                        f_vi_low=low.frequency_hz, f_vi_high=high.frequency_hz, vp_low=slow.vp_v,
                                        vp_high=fast.vp_v, f_vp_low=slow.frequency_hz, f_vp_high=fast.frequency_hz)
            log(f"N = {n}, band {band}: pair at v_i {vi:.4f} V gives K_I {pairs[(n, band)].k_i / 1e6:.1f} and K_P "
                f"{pairs[(n, band)].k_p / 1e6:.1f} MHz/V")

    table = builder.table(pairs.values(), margins)
    for (n, band), pair in pairs.items():
        vi = lock_vi(table, band, n)
        if vi is not None and abs(pair.vi - vi) > PAIR_CENTRING:
            log(f"N = {n}, band {band}: the pair at v_i {pair.vi:.4f} V still lies {abs(pair.vi - vi) * 1e3:.1f} mV "
                f"from the lock point after {PAIR_ROUNDS} rounds")
    summary = {"ring_runs": len(builder.results), "ring_decks": builder.decks, "ring_cpu_s": builder.cpu_s,
               "ring_bands": len(table.bands_run()), "ring_pairs": len(pairs)}
    for n in divides:
        summary[f"ring_band_n{n}"] = table.search(n)
    return table, summary


def spice_runner(header, cells, folder):
    """A runner of ring decks through ring_runs, one folder a deck."""
    numbers = itertools.count()

    def run(rings, fastest_hz, slowest_hz):
        number = next(numbers)
        return ring_runs.run(header, cells, Path(folder) / f"deck{number:02d}", rings, fastest_hz, slowest_hz,
                             title=f"ring table deck {number}")
    return run


def measure(header, cells, folder, divides=DIVIDES, margin_divides=MARGIN_DIVIDES):
    """RingTable and summary figures of the ring at the corner of header."""
    table, summary = build(spice_runner(header, cells, folder), divides, margin_divides)
    log(f"{summary['ring_runs']} runs in {summary['ring_decks']} decks, {summary['ring_cpu_s']:.0f} CPU s")
    return table, summary
