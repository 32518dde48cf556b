"""Ring table from ring runs"""

import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from errclk import ring_runs
from errclk.measure import MeasureError
from errclk.model import (BANDS, DIVIDES, F_REF, SEARCH_HALF, V_WINDOW, ModelError, RingPair, RingTable,
                          band_search)
from errclk.ring_runs import Ring

# v_i levels of the axes, with vmid as the third; v_p either side of vmid by VP_SPAN. At ss_hot a
# relock from the wake run's first error of 2.5 ns took v_p 0.54 V below vmid.
VI_LEVELS = V_WINDOW
VP_SPAN = 0.8
END_BANDS = (0, BANDS - 1)

# Pairs for the margin rows. The v_i pair runs first, at the lock point of the axes, and the v_p
# pair follows at the lock point that the table gives with the v_i pair in it, within PAIR_CENTRING
# of it. The v_i pair stands while that lock point lies within CHORD_REACH of its centre, so at
# least 25 mV inside either end; re-centring moved K_I by under 1 % at tt. The model accepts a pair
# within PAIR_REACH of its lock point, which can move by a few millivolts more with v_p's offset.
MARGIN_DIVIDES = (16, 32)
PAIR_STEP = 0.05
PAIR_CENTRING = 10e-3
CHORD_REACH = 25e-3
PAIR_ROUNDS = 4

# A deck split among workers keeps at least this many points a part, since each part pays its own
# power-up (about 30 CPU s at tt, against about 13 s a point)
CHUNK_POINTS = 3

# A search count within this many counts of a decision is taken both ways, since the controller's
# window holds one fb2 edge more or less with the phase at which it opens
COUNT_SLACK = 1.25

# The first deck has no estimate, so it gets a bracket 10 % beyond band 16's range over the corners
# (2.93 GHz at ss_hot to 8.16 GHz at ff_cold on the drawn ring)
FIRST_BRACKET = (9.0e9, 2.6e9)

# Estimates of rings not yet run. A band's frequency goes about as band + 4 away from the bands run.
# A volt of v_i takes about TUNING_SCALE / (band + TUNING_OFFSET) of it off, which fits the drawn ring
# at tt from 0.22 in band 9 to 0.45 in band 0, and a volt of v_p about half as much.
BAND_OFFSET = 4
TUNING_SCALE = 3.9
TUNING_OFFSET = 8.6
TUNING_P_SHARE = 0.52

# Shares of an estimate that its bracket spans either way: between two bands run, beyond them, and
# along a voltage from the band's own runs, a neighbour's or the prior above. The prior misses most
# where a high level takes the triode pfets toward cutoff (band 0 at v_i = 2.4 V ran at 0.54 of its
# vmid frequency at tt against 0.66 from the prior), so its bracket reaches further on the slow side
# there.
BETWEEN_SPREAD = (0.01, 0.005)
BEYOND_SPREAD = (0.05, 0.02)
OWN_AXIS_SPREAD = 0.03
NEIGHBOUR_AXIS_SPREAD = 0.08
PRIOR_AXIS_SPREAD = (0.03, 0.3)
CUTOFF_SPREAD = 0.3


def log(text):
    print(f"ring table: {text}", file=sys.stderr, flush=True)


def share(band):
    """Share of a band's frequency that a volt of v_i takes off, from the prior."""
    return TUNING_SCALE / (band + TUNING_OFFSET)


class Builder:
    """Ring results gathered deck by deck at a given vmid, with estimates for the rings still to run."""

    def __init__(self, runner, vmid):
        self.runner = runner
        self.level = _positive(vmid, "vmid")
        self.results = {}
        self.decks = 0
        self.retries = 0
        self.cpu_s = 0.0
        self.power_up_points = 0
        self.sequence_points = 0

    def centres(self):
        return {ring.band: result.frequency_hz for ring, result in self.results.items()
                if ring.vi is None and ring.vp is None}

    def vmid(self):
        return self.level, self.level

    def centre(self, band):
        """(estimated frequency at vmid, share of spread), or None before any band has run."""
        centres = self.centres()
        if band in centres:
            return centres[band], 0.0
        if not centres:
            return None
        known = sorted(centres)
        below = [other for other in known if other < band]
        above = [other for other in known if other > band]
        if below and above:
            low, high = below[-1], above[0]
            fraction = (band - low) / (high - low)
            spread = BETWEEN_SPREAD[0] + BETWEEN_SPREAD[1] * (high - low)
            return centres[low] + fraction * (centres[high] - centres[low]), spread
        nearest = min(known, key=lambda other: abs(other - band))
        spread = BEYOND_SPREAD[0] + BEYOND_SPREAD[1] * abs(band - nearest)
        return centres[nearest] * (band + BAND_OFFSET) / (nearest + BAND_OFFSET), spread

    def ratio(self, band, control, value):
        """(frequency over the band's vmid frequency at this level of one control, share of spread
        toward faster, share toward slower)."""
        offset = value - self.level
        if abs(offset) < 1e-9:
            return 1.0, 0.0, 0.0
        along = {}
        for ring, result in self.results.items():
            other = ring.vi if control == "vi" else ring.vp
            rest = ring.vp if control == "vi" else ring.vi
            if other is not None and rest is None and ring.band in self.centres():
                along.setdefault(ring.band, []).append((other, result.frequency_hz / self.centres()[ring.band]))
        if band in along:
            knots = sorted(along[band] + [(self.level, 1.0)])
            voltages = [v for v, _ in knots]
            ratios = [r for _, r in knots]
            if voltages[0] <= value <= voltages[-1]:
                return float(np.interp(value, voltages, ratios)), OWN_AXIS_SPREAD, OWN_AXIS_SPREAD
            ends = knots[:2] if value < voltages[0] else knots[-2:]
            (v0, r0), (v1, r1) = ends
            return r0 + (r1 - r0) * (value - v0) / (v1 - v0), 2 * OWN_AXIS_SPREAD, 2 * OWN_AXIS_SPREAD
        scale = 1.0 if control == "vi" else TUNING_P_SHARE
        if along:
            nearest = min(along, key=lambda other: abs(other - band))
            knots = sorted(along[nearest] + [(self.level, 1.0)])
            voltages = [v for v, _ in knots]
            if voltages[0] - 0.05 <= value <= voltages[-1] + 0.05:
                change = float(np.interp(value, voltages, [r for _, r in knots])) - 1
                return 1 + change * share(band) / share(nearest), NEIGHBOUR_AXIS_SPREAD, NEIGHBOUR_AXIS_SPREAD
        change = -share(band) * scale * offset
        spread = PRIOR_AXIS_SPREAD[0] + PRIOR_AXIS_SPREAD[1] * abs(change)
        return 1 + change, spread, spread + (CUTOFF_SPREAD * abs(change) if offset > 0 else 0.0)

    def bracket(self, ring):
        """(fastest, slowest) in Hz that size the ring's step and window."""
        centre = self.centre(ring.band)
        if centre is None:
            return FIRST_BRACKET
        frequency, spread = centre
        faster = slower = spread
        for control in ("vi", "vp"):
            value = getattr(ring, control)
            if value is not None:
                ratio, up, down = self.ratio(ring.band, control, value)
                frequency *= ratio
                faster += up
                slower += down
        return frequency * (1 + max(faster, 0.02)), frequency * max(1 - max(slower, 0.02), 0.3)

    def run(self, rings):
        """Run the rings not yet run in one stepped deck, and those that fail its checks once more
        with a wider bracket."""
        rings = [ring for ring in dict.fromkeys(rings) if ring not in self.results]
        if not rings:
            return

        # Order the points by band, so that the replica loop settles after as few band changes as can be
        rings.sort(key=lambda ring: (ring.band, self.level if ring.vi is None else ring.vi,
                                     self.level if ring.vp is None else ring.vp))
        points = [ring_runs.Point(ring, *self.bracket(ring)) for ring in rings]
        for attempt in range(2):
            outcome = self.runner(points)
            if len(outcome.results) != len(points):
                raise MeasureError(f"a ring deck of {len(points)} points returned {len(outcome.results)} results")
            self.decks += outcome.decks
            self.cpu_s += outcome.cpu_s
            self.power_up_points += outcome.power_up_points
            self.sequence_points += outcome.sequence_points
            for point, result in zip(points, outcome.results):
                if result is not None:
                    self.results[point.ring] = result
                    log(f"band {point.ring.band:2d}, v_i {level(point.ring.vi)}, v_p {level(point.ring.vp)}: "
                        f"{result.frequency_hz / 1e9:.4f} GHz")
            if not outcome.failures:
                return
            again = []
            for index, (reason, partial) in sorted(outcome.failures.items()):
                point = points[index]
                log(f"band {point.ring.band}, v_i {level(point.ring.vi)}, v_p {level(point.ring.vp)} {reason}")
                if attempt:
                    raise MeasureError(f"band {point.ring.band} at v_i {level(point.ring.vi)}, v_p "
                                       f"{level(point.ring.vp)} {reason}, twice")
                if partial is not None:
                    # Settle twice as long after a drift, and take the bracket from the run
                    extra = point.settle if reason.startswith("drifts") else 0.0
                    again.append(ring_runs.Point(point.ring, partial.frequency_hz * 1.1, partial.frequency_hz * 0.8,
                                                 extra))
                else:
                    again.append(ring_runs.Point(point.ring, point.fastest_hz, point.slowest_hz * 0.5))
            self.retries += len(again)
            points = again

    def table(self, pairs=(), margin_divides=()):
        vmid_vi, vmid_vp = self.vmid()
        runs = [(ring.band, ring.vi, ring.vp, result.frequency_hz) for ring, result in self.results.items()
                if ring.vi is None or ring.vp is None]
        return RingTable(vmid_vi, vmid_vp, runs, list(pairs), margin_divides)


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ModelError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def level(value):
    return "vmid" if value is None else f"{value:.3f} V"


def counts(builder, n, f_ref=F_REF, speculate=False):
    """Expected search count of every band run at vmid so far, None for the others. With speculate, a
    band not run yet takes its estimate where that lies clear of the trial's decision."""
    centres = builder.centres()

    def count(band):
        if band in centres:
            return SEARCH_HALF * centres[band] / (n * f_ref)
        estimate = builder.centre(band) if speculate else None
        if estimate is None:
            return None
        frequency, spread = estimate
        value = SEARCH_HALF * frequency / (n * f_ref)
        if abs(value - (SEARCH_HALF + 0.5)) > COUNT_SLACK + spread * value:
            return value
        return None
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


def build(runner, vmid, divides=DIVIDES, margin_divides=MARGIN_DIVIDES):
    """(RingTable, summary) from a runner(points) -> SteppedRun, with vmid the level of the controls
    that the chip's search forces.

    The bands that band search visits at vmid come first, for every N in divides, then the v_i runs of
    the bands that it finds and their upper neighbours, the v_p runs of the bands that centring leaves,
    and last the pairs at the lock points of the N in margin_divides. Bands 0 and 31 join the v_i runs
    when the table serves every N, as the cold start needs them for a reference that no band fits."""
    divides = tuple(sorted(set(divides)))
    if not divides or any(n not in DIVIDES for n in divides):
        raise ModelError(f"a ring table is built for N among {DIVIDES}, not {divides}")
    margins = tuple(n for n in sorted(set(margin_divides)) if n in divides)
    builder = Builder(runner, vmid)

    # Follow band search at every N until every band that it may visit has run, taking ahead the
    # bands that clear estimates say it will visit
    for _ in range(BANDS):
        wanted = set()
        for n in divides:
            search = band_search(counts(builder, n, speculate=True), COUNT_SLACK)
            wanted |= (search.visited | search.unknown) - set(builder.centres())
        if not wanted:
            break
        builder.run([Ring(band) for band in sorted(wanted)])
    searches = {n: band_search(counts(builder, n), COUNT_SLACK) for n in divides}
    for n, search in searches.items():
        if search.unknown:
            raise MeasureError(f"band search at N = {n} still needs bands {sorted(search.unknown)}")
        log(f"N = {n}: search visits {sorted(search.visited)}, finds {sorted(search.found)}, "
            f"leaves {sorted(search.chosen)}")

    # Run the found bands and their upper neighbours along v_i, and the bands left along v_p
    found = set().union(*(search.found for search in searches.values()))
    chosen = set().union(*(search.chosen for search in searches.values()))
    ends = set(END_BANDS) if set(divides) == set(DIVIDES) else set()
    along_vi = sorted(found | {band + 1 for band in found if band < BANDS - 1} | ends)
    rings = [Ring(band) for band in along_vi]
    rings += [Ring(band, vi) for band in along_vi for vi in VI_LEVELS]
    rings += [Ring(band, None, vmid + offset) for band in sorted(chosen) for offset in (-VP_SPAN, VP_SPAN)]
    builder.run(rings)

    # Measure K_I over a v_i pair about each lock point that a margin row may use, then K_P over a
    # v_p pair at the lock point that the table gives with the v_i pair in it
    pairs, chords = {}, {}
    for _ in range(PAIR_ROUNDS):
        table = builder.table(pairs.values())
        along, across = [], []
        for n in margins:
            for band in sorted(searches[n].chosen):
                vi = lock_vi(table, band, n)
                if vi is None:
                    log(f"band {band} cannot reach {n * F_REF / 1e9:.3f} GHz along v_i, so N = {n} gets no pair "
                        "there")
                    continue
                chord = chords.get((n, band))
                pair = pairs.get((n, band))
                if chord is None:
                    along.append((n, band, vi))
                elif abs(chord - vi) > CHORD_REACH:
                    along.append((n, band, vi))
                    across.append((n, band, vi))
                elif pair is None or abs(pair.vi - vi) > PAIR_CENTRING:
                    across.append((n, band, vi))
        if not along and not across:
            break
        rings = [Ring(band, vi + offset) for _, band, vi in along for offset in (-PAIR_STEP, PAIR_STEP)]
        rings += [Ring(band, vi, vmid + offset) for _, band, vi in across for offset in (-PAIR_STEP, PAIR_STEP)]
        builder.run(rings)
        results = builder.results
        for n, band, vi in along:
            chords[(n, band)] = vi
            pairs.pop((n, band), None)
        for n, band, vi in across:
            chord = chords[(n, band)]
            low, high = results[Ring(band, chord - PAIR_STEP)], results[Ring(band, chord + PAIR_STEP)]
            slow, fast = results[Ring(band, vi, vmid - PAIR_STEP)], results[Ring(band, vi, vmid + PAIR_STEP)]
            pairs[(n, band)] = RingPair(n=n, band=band, vi=vi, vp=vmid, vi_low=low.vi_v, vi_high=high.vi_v,
                                        f_vi_low=low.frequency_hz, f_vi_high=high.frequency_hz, vp_low=slow.vp_v,
                                        vp_high=fast.vp_v, f_vp_low=slow.frequency_hz, f_vp_high=fast.frequency_hz)
            log(f"N = {n}, band {band}: K_I {pairs[(n, band)].k_i / 1e6:.1f} MHz/V over v_i {chord:.4f} V "
                f"+-{PAIR_STEP * 1e3:.0f} mV, K_P {pairs[(n, band)].k_p / 1e6:.1f} MHz/V at v_i {vi:.4f} V")

    table = builder.table(pairs.values(), margins)
    for n in margins:
        for band in sorted(searches[n].chosen):
            vi = lock_vi(table, band, n)
            pair = pairs.get((n, band))
            if vi is not None and pair is None:
                log(f"N = {n}, band {band}: no pair after {PAIR_ROUNDS} rounds")
            elif pair is not None and vi is not None and abs(pair.vi - vi) > PAIR_CENTRING:
                log(f"N = {n}, band {band}: the pair at v_i {pair.vi:.4f} V lies {abs(pair.vi - vi) * 1e3:.1f} mV "
                    "from the lock point")
    summary = {"ring_runs": len(builder.results), "ring_decks": builder.decks, "ring_retries": builder.retries,
               "ring_cpu_s": builder.cpu_s, "ring_power_up_steps": builder.power_up_points,
               "ring_sequence_steps": builder.sequence_points, "ring_bands": len(table.bands_run()),
               "ring_pairs": len(pairs)}
    for n in divides:
        summary[f"ring_band_n{n}"] = table.search(n)
    return table, summary


def chunks(points, workers):
    """Contiguous runs of the points, one a worker, each of CHUNK_POINTS or more, in their order."""
    return ring_runs.split(points, workers, CHUNK_POINTS)


def merged(outcomes):
    """One SteppedRun of the outcomes of contiguous chunks, in the chunks' order."""
    whole = ring_runs.SteppedRun(results=[], decks=0)
    for outcome in outcomes:
        whole.failures.update({len(whole.results) + index: failure for index, failure in outcome.failures.items()})
        whole.results += outcome.results
        whole.cpu_s += outcome.cpu_s
        whole.power_up_points += outcome.power_up_points
        whole.sequence_points += outcome.sequence_points
        whole.decks += outcome.decks
    return whole


def spice_runner(header, cells, folder, vmid, vdd, workers=1):
    """A runner of stepped ring decks through ring_runs, one folder a deck. With workers above one,
    a long list of points is split into contiguous chunks that run as that many decks at once."""
    numbers = itertools.count()

    def run(points):
        number = next(numbers)
        parts = chunks(points, workers)
        if len(parts) == 1:
            return ring_runs.run_stepped(header, cells, Path(folder) / f"deck{number:02d}", points, vmid, vdd,
                                         title=f"ring table deck {number}")
        with ThreadPoolExecutor(max_workers=len(parts)) as pool:
            futures = [pool.submit(ring_runs.run_stepped, header, cells, Path(folder) / f"deck{number:02d}_{index}",
                                   part, vmid, vdd, title=f"ring table deck {number}, part {index}")
                       for index, part in enumerate(parts)]
            return merged([future.result() for future in futures])
    return run


def measure(header, cells, folder, vmid, vdd, divides=DIVIDES, margin_divides=MARGIN_DIVIDES, workers=1):
    """RingTable and summary figures of the ring at the corner of header, with the controls at vmid
    where the chip's search forces them. workers > 1 splits each long deck into that many at once."""
    table, summary = build(spice_runner(header, cells, folder, vmid, vdd, workers), vmid, divides, margin_divides)
    log(f"{summary['ring_runs']} points in {summary['ring_decks']} decks, {summary['ring_cpu_s']:.0f} CPU s, "
        f"{summary['ring_power_up_steps']} time points in the power-ups and {summary['ring_sequence_steps']} after")
    return table, summary
