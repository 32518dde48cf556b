"""Ring table and its build from ring runs"""

import json

import numpy as np
import pytest

from errclk import measure, model, ring_runs, ring_table, start
from errclk.measure import MeasureError
from errclk.model import ModelError, RingPair, RingTable, band_search
from errclk.ring_runs import Ring, RingResult, SteppedRun

F_REF = 125e6
VMID = 1.6546


def curved(band, vi, vp, scale=1.0):
    """A ring that bends along v_i and v_p and grows as band + 4, whose tuning share falls with the
    band code as the drawn ring's does at tt (0.45 of its frequency a volt in band 0, 0.1 in band 31)."""
    x, y = vi - VMID, vp - VMID
    tuning = 3.9 / (band + 8.6)
    return scale * 4.98e9 * (band + 4) / 20 * (1 - tuning * x - 0.1 * x * x - 0.52 * tuning * y - 0.05 * y * y)


def uniform(band, vi, vp):
    """A ring that tunes by the same share in every band, far from the drawn ring's low bands."""
    x, y = vi - VMID, vp - VMID
    return 4.98e9 * (band + 4) / 20 * (1 - 0.23 * x - 0.1 * x * x - 0.12 * y - 0.05 * y * y)


class Runner:
    """Stepped ring decks answered by a known function. A ring slower than its bracket makes too few
    edges and one faster than FAST_LIMIT times it takes too few steps, and each fails as in a deck."""

    def __init__(self, function=curved, vmid=VMID, brackets=True):
        self.function = function
        self.vmid = vmid
        self.brackets = brackets
        self.decks = []
        self.misses = 0

    def __call__(self, points):
        outcome = SteppedRun(results=[], cpu_s=10.0 * len(points), power_up_points=1000,
                             sequence_points=500 * len(points))
        for index, point in enumerate(points):
            ring = point.ring
            vi = self.vmid if ring.vi is None else ring.vi
            vp = self.vmid if ring.vp is None else ring.vp
            frequency = self.function(ring.band, vi, vp)
            result = RingResult(ring, frequency, 0.16, vi, vp, 1e-4)
            if self.brackets and frequency < point.slowest_hz:
                outcome.results.append(None)
                outcome.failures[index] = ("made 3 rising edges after the settle, 5 needed", None)
                self.misses += 1
            elif self.brackets and frequency > ring_runs.FAST_LIMIT * point.fastest_hz:
                outcome.results.append(None)
                outcome.failures[index] = ("ran over its bracket", result)
                self.misses += 1
            else:
                outcome.results.append(result)
        self.decks.append([point.ring for point in points])
        return outcome


@pytest.fixture(scope="module")
def built():
    runner = Runner()
    table, summary = ring_table.build(runner, VMID)
    return table, summary, runner


# Table from runs

def test_table_gives_the_runs_and_interpolates_between_them(built):
    table, _, _ = built
    for band, vi, vp, frequency in table.runs:
        point = (band, VMID if vi is None else vi, VMID if vp is None else vp)
        assert table.frequency(*point) == pytest.approx(frequency, rel=1e-12)
        assert table.covers(*point)

    # Between the runs of a band, within 0.1 %, where the curve bends by 5 %
    band = table.search(24)
    for vi in (1.0, 1.3, 2.0, 2.3):
        assert table.frequency(band, vi, VMID) == pytest.approx(curved(band, vi, VMID), rel=1e-3)
    for vp in (1.3, 2.0):
        assert table.frequency(band, VMID, vp) == pytest.approx(curved(band, VMID, vp), rel=1e-3)


def test_gains_are_the_slopes_and_fall_with_both_voltages(built):
    table, _, _ = built
    band = table.search(24)
    for vi, vp in ((1.2, 1.5), (2.1, 1.9), (1.7, 1.3)):
        k_i, k_p = table.gains(band, vi, vp)
        step = 1e-5
        assert k_i == pytest.approx((table.frequency(band, vi + step, vp) - table.frequency(band, vi - step, vp))
                                    / (2 * step), rel=1e-4)
        assert k_p == pytest.approx((table.frequency(band, vi, vp + step) - table.frequency(band, vi, vp - step))
                                    / (2 * step), rel=1e-4)
        assert k_i < 0 and k_p < 0

    # Near the lock point the slope along v_i is the true one within 1 %
    vi = ring_table.lock_vi(table, band, 24)
    true = 4.98e9 * (band + 4) / 20 * (-3.9 / (band + 8.6) - 0.2 * (vi - VMID))
    assert table.gains(band, vi, VMID)[0] == pytest.approx(true, rel=0.01)


def test_pairs_hold_the_chords_at_each_margin_lock_point(built):
    table, _, _ = built
    assert table.margin_divides == (16, 32)
    for n in (16, 32):
        band = table.search(n)
        pair = table.pair(n, band)
        assert pair is not None
        assert abs(pair.vi - ring_table.lock_vi(table, band, n)) < ring_table.PAIR_CENTRING
        chord_i = (curved(band, pair.vi_high, VMID) - curved(band, pair.vi_low, VMID)) / (pair.vi_high - pair.vi_low)
        chord_p = ((curved(band, pair.vi, pair.vp_high) - curved(band, pair.vi, pair.vp_low))
                   / (pair.vp_high - pair.vp_low))
        assert pair.k_i == pytest.approx(chord_i, rel=1e-9)
        assert pair.k_p == pytest.approx(chord_p, rel=1e-9)
    for n in (20, 24, 28):
        assert table.pair(n, table.search(n)) is None


def test_build_runs_only_what_the_model_reads(built):
    table, summary, runner = built
    ran = {ring for deck in runner.decks for ring in deck}
    assert summary["ring_runs"] == len(ran) == sum(len(deck) for deck in runner.decks)
    assert summary["ring_decks"] == len(runner.decks)
    for deck in runner.decks:
        assert [ring.band for ring in deck] == sorted(ring.band for ring in deck)
    assert summary["ring_cpu_s"] == pytest.approx(10.0 * len(ran))
    centres = {ring.band for ring in ran if ring.vi is None and ring.vp is None}
    assert {0, 31, 16} <= centres
    assert len(centres) < 24
    for n in model.DIVIDES:
        band = table.search(n)
        assert summary[f"ring_band_n{n}"] == band
        # the band left runs N f_ref inside its own v_i runs, and has v_p runs
        assert table.span(band, "vi") == pytest.approx(model.V_WINDOW)
        low, high = table.span(band, "vp")
        assert low < VMID - 0.4 and high > VMID + 0.4
    print(summary)


def test_search_runs_ahead_on_clear_estimates(built):
    table, _, runner = built
    searched = [deck for deck in runner.decks if all(ring.vi is None and ring.vp is None for ring in deck)]
    assert len(searched) <= 4 < 7
    visited = set().union(*(band_search(ring_table.counts(FakeBuilder(table), n), ring_table.COUNT_SLACK).visited
                            for n in model.DIVIDES))
    ahead = {ring.band for deck in searched for ring in deck} - visited
    assert len(ahead) <= 2


class FakeBuilder:
    """The centres of a finished table, as the search reads them."""

    def __init__(self, table):
        self.table = table

    def centres(self):
        return {band: self.table.frequency(band, VMID, VMID) for band in self.table.bands_run()}


def test_pairs_run_v_i_first_then_v_p_at_the_centre_they_give(built):
    table, _, runner = built
    for n in (16, 32):
        pair = table.pair(n, table.search(n))
        decks = [index for index, deck in enumerate(runner.decks) for ring in deck
                 if ring.band == pair.band and ring.vp is None and ring.vi is not None
                 and abs(ring.vi - pair.vi) == pytest.approx(ring_table.PAIR_STEP)]
        across = [index for index, deck in enumerate(runner.decks) for ring in deck
                  if ring.band == pair.band and ring.vi is not None and ring.vp is not None]
        assert decks and across and max(decks) < min(across)
        assert all(ring.vi == pair.vi for deck in runner.decks for ring in deck
                   if ring.band == pair.band and ring.vi is not None and ring.vp is not None)


def test_a_ring_far_from_the_estimates_runs_its_misses_again(built):
    table, summary, runner = built
    assert summary["ring_retries"] == runner.misses == 0
    far = Runner(uniform)
    again, found = ring_table.build(far, VMID)
    assert found["ring_retries"] == far.misses > 0
    assert found["ring_decks"] > summary["ring_decks"]
    for band, vi, vp, frequency in again.runs:
        assert frequency == pytest.approx(uniform(band, VMID if vi is None else vi, VMID if vp is None else vp))


def test_a_subset_of_n_builds_a_smaller_table():
    runner = Runner()
    table, summary = ring_table.build(runner, VMID, divides=(24,))
    assert table.margin_divides == ()
    assert summary["ring_pairs"] == 0
    assert summary["ring_runs"] < 20
    assert summary["ring_decks"] <= 4
    band = table.search(24)
    assert table.frequency(band, 1.2, 1.5) == pytest.approx(curved(band, 1.2, 1.5), rel=1e-3)

    # Bands 0 and 31 serve the cold start, which only a table of every N feeds
    assert 0 not in table.bands_run() and 31 not in table.bands_run()
    with pytest.raises(ModelError):
        ring_table.build(runner, VMID, divides=(18,))


class Failing(Runner):
    """A runner whose ring fails its checks the first times that it runs."""

    def __init__(self, ring, times, partial=False):
        super().__init__()
        self.ring, self.times, self.partial = ring, times, partial
        self.points = []

    def __call__(self, points):
        outcome = super().__call__(points)
        for index, point in enumerate(points):
            if point.ring == self.ring:
                self.points.append(point)
            if point.ring == self.ring and self.times:
                self.times -= 1
                kept = outcome.results[index] if self.partial else None
                outcome.failures[index] = ("failed on purpose", kept)
                outcome.results[index] = None
        return outcome


@pytest.mark.parametrize("partial", [False, True])
def test_a_point_that_fails_runs_once_more_with_a_wider_bracket(partial):
    runner = Failing(Ring(16), 1, partial)
    table, summary = ring_table.build(runner, VMID, divides=(24,))
    assert summary["ring_retries"] == 1
    first, second = runner.points
    true = curved(16, VMID, VMID)
    if partial:
        assert second.slowest_hz == pytest.approx(0.8 * true) and second.fastest_hz == pytest.approx(1.1 * true)
    else:
        assert second.slowest_hz == pytest.approx(first.slowest_hz / 2)
    assert table.frequency(16, VMID, VMID) == pytest.approx(curved(16, VMID, VMID))
    with pytest.raises(MeasureError, match="twice"):
        ring_table.build(Failing(Ring(16), 2, partial), VMID, divides=(24,))


def test_a_vmid_that_is_not_a_level_fails():
    for vmid in (0, -1.6, None, "1.65"):
        with pytest.raises(ModelError):
            ring_table.build(Runner(), vmid, divides=(24,))


# Search

def linear_counts(n, base=1.0e9, step=0.2e9):
    return lambda band: model.SEARCH_HALF * (base + step * band) / (n * F_REF)


@pytest.mark.parametrize("offset, expected", [(0.3, 10), (0.7, 11)])
def test_search_and_centring_pick_the_nearer_band_either_way(offset, expected):
    # Band 10 sits offset of a band step below the target, band 11 the rest of a step above it
    target = 1.0e9 + 0.2e9 * (10 + offset)
    n = 24
    f_ref = target / n
    result = band_search(lambda band: model.SEARCH_HALF * (1.0e9 + 0.2e9 * band) / (n * f_ref))
    assert result.found == {10}
    assert result.chosen == {expected}
    assert result.visited == {16, 8, 12, 10, 11}
    assert not result.unknown


def test_search_ends_at_band_31_or_0_beyond_the_range():
    high = band_search(lambda band: 90.0 + band)
    assert high.found == {31} and high.chosen == {31}
    assert high.visited == {16, 24, 28, 30, 31}
    low = band_search(lambda band: 200.0 + band)
    assert low.found == {0} and low.chosen == {0}
    assert low.visited == {16, 8, 4, 2, 1, 0}


def test_search_takes_both_ways_near_a_decision():
    counts = {band: 120.0 + band for band in range(32)}
    counts[8] = model.SEARCH_HALF + 0.6
    single = band_search(counts.get)
    wide = band_search(counts.get, slack=1.25)
    assert single.visited < wide.visited
    assert len(wide.chosen) > len(single.chosen) == 1
    unknown = band_search({16: 140.0}.get)
    assert unknown.unknown == {8} and unknown.visited == {16}


# Outside the table

def sparse_table():
    """Bands 16 and 9 at vmid, band 9 along v_i and v_p, nothing else."""
    runs = [(16, None, None, 5.0e9), (9, None, None, 3.0e9), (9, 0.9, None, 3.5e9), (9, 2.4, None, 2.6e9),
            (9, None, 1.15, 3.2e9), (9, None, 2.15, 2.8e9)]
    return RingTable(1.65, 1.65, runs)


def test_a_rail_holds_the_nearest_run_and_is_counted():
    table = sparse_table()
    assert table.outside_count() == 0
    assert table.frequency(9, 0.3, 1.65) == pytest.approx(3.5e9)
    assert table.gains(9, 0.3, 1.65)[0] == 0.0
    assert table.frequency(9, 1.65, 2.6) == pytest.approx(2.8e9)
    assert table.outside == {"band": 0, "vi": 2, "vp": 1}
    with pytest.raises(ModelError, match="outside"):
        table.evaluate(9, 0.3, 1.65, strict=True)
    assert table.evaluate(9, 0.9, 2.15, strict=True)[0] == pytest.approx(3.5e9 - 0.2e9)


def test_a_band_not_run_holds_its_neighbour_and_is_counted():
    table = sparse_table()
    # band 12 is three codes from band 9 and four from band 16
    assert table.frequency(12, 1.65, 1.65) == pytest.approx(3.0e9)
    assert table.frequency(13, 1.65, 1.65) == pytest.approx(5.0e9)
    assert table.outside["band"] == 2
    with pytest.raises(ModelError):
        table.evaluate(12, 1.65, 1.65, strict=True)


def test_a_band_run_at_vmid_alone_borrows_its_slopes_inside_vmid_only():
    table = sparse_table()
    k_i, k_p = table.gains(16, 1.65, 1.65)
    assert k_i == pytest.approx(table.gains(9, 1.65, 1.65)[0]) and k_i < 0
    assert table.evaluate(16, 1.652, 1.648, strict=True)[0] == pytest.approx(5.0e9, rel=1e-3)
    with pytest.raises(ModelError):
        table.evaluate(16, 1.70, 1.65, strict=True)
    assert table.outside_count() == 0


# Refused tables

def test_a_table_that_rises_with_either_voltage_is_refused():
    runs = sparse_table().runs
    swapped = [(band, vi, vp, 3.5e9 if vi == 2.4 else 2.6e9 if vi == 0.9 else f) for band, vi, vp, f in runs]
    with pytest.raises(ModelError, match="rises with v_i"):
        RingTable(1.65, 1.65, swapped)
    swapped = [(band, vi, vp, 3.2e9 if vp == 2.15 else 2.8e9 if vp == 1.15 else f) for band, vi, vp, f in runs]
    with pytest.raises(ModelError, match="rises with v_p"):
        RingTable(1.65, 1.65, swapped)


@pytest.mark.parametrize("damage", ["missing", "extra", "band", "frequency", "nan", "both_off", "duplicate",
                                    "no_centre", "no_vp_axis", "pair_sign", "pair_field", "runs_text"])
def test_a_garbled_table_is_refused(damage):
    data = sparse_table().to_dict()
    data["pairs"] = [RingPair(n=24, band=9, vi=1.6, vp=1.65, vi_low=1.55, vi_high=1.65, f_vi_low=3.05e9,
                              f_vi_high=3.0e9, vp_low=1.6, vp_high=1.7, f_vp_low=3.02e9,
                              f_vp_high=2.98e9).to_dict()]
    RingTable.from_dict(json.loads(json.dumps(data)))
    if damage == "missing":
        del data["vmid_vp"]
    elif damage == "extra":
        data["fit"] = 1
    elif damage == "band":
        data["runs"][0][0] = 32
    elif damage == "frequency":
        data["runs"][0][3] = -5e9
    elif damage == "nan":
        data["runs"][1][3] = float("nan")
    elif damage == "both_off":
        data["runs"].append([9, 1.2, 1.2, 3.1e9])
    elif damage == "duplicate":
        data["runs"].append(list(data["runs"][2]))
    elif damage == "no_centre":
        data["runs"].append([20, 0.9, None, 6e9])
    elif damage == "no_vp_axis":
        data["runs"] = [run for run in data["runs"] if run[2] is None]
    elif damage == "pair_sign":
        data["pairs"][0]["f_vp_high"] = 3.1e9
    elif damage == "pair_field":
        del data["pairs"][0]["vp_low"]
    elif damage == "runs_text":
        data["runs"] = "runs"
    with pytest.raises(ModelError):
        RingTable.from_dict(data)


def test_a_table_round_trips_through_its_dictionary(built):
    table, _, _ = built
    again = RingTable.from_dict(json.loads(json.dumps(table.to_dict())))
    for band, vi, vp in ((4, 1.2, 1.7), (12, 2.3, 1.4), (31, 1.0, 1.65), (20, 1.65, 1.65)):
        assert again.frequency(band, vi, vp) == table.frequency(band, vi, vp)
    assert again.pair(16, table.search(16)).k_i == table.pair(16, table.search(16)).k_i
    assert np.array_equal(again.frequency(np.array([4, 5]), np.array([1.2, 1.3]), np.array([1.65, 1.65])),
                          table.frequency(np.array([4, 5]), np.array([1.2, 1.3]), np.array([1.65, 1.65])))


def test_a_deck_that_returns_too_few_rings_fails():
    runner = Runner()

    def short(points):
        outcome = runner(points)
        outcome.results = outcome.results[:-1]
        return outcome
    with pytest.raises(MeasureError, match="returned"):
        ring_table.build(short, VMID, divides=(24,))


# Stepped decks

def three_points():
    return [ring_runs.Point(Ring(9), 3.4e9, 2.9e9), ring_runs.Point(Ring(9, 0.9), 3.9e9, 3.3e9),
            ring_runs.Point(Ring(0, None, 2.1), 1.2e9, 0.8e9)]


def source(deck, name):
    """(times, values) of a pwl source of the deck."""
    line = next(line for line in deck.split("\n") if line.split()[:1] == [name])
    fields = [float(value) for value in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return np.array(fields[0::2]), np.array(fields[1::2])


def level_at(deck, name, time):
    times, values = source(deck, name)
    return float(np.interp(time, times, values))


def test_schedule_spaces_the_points_by_the_off_time():
    points = three_points()
    timings = ring_runs.schedule(points)
    assert timings[0].on == 0.0
    for point, timing in zip(points, timings):
        assert timing.measure - timing.on == pytest.approx(point.settle)
        assert timing.off - timing.on == pytest.approx(point.on_time)
        assert timing.off < timing.quiet < timing.off + 20e-9
    # Points 0 and 1 share band 9, and point 2 is band 0
    assert timings[1].on - timings[0].off == pytest.approx(ring_runs.STEPPED_OFF + ring_runs.ENABLE_EDGE)
    assert timings[2].on - timings[1].off == pytest.approx(ring_runs.BAND_OFF + ring_runs.ENABLE_EDGE)

    # A slow ring settles over periods, a fast one over the fixed time
    assert points[2].settle == pytest.approx(ring_runs.STEPPED_SETTLE_PERIODS / 0.8e9)
    fast = ring_runs.Point(Ring(31), 10e9, 8e9)
    assert fast.settle == pytest.approx(ring_runs.STEPPED_SETTLE)
    assert ring_runs.Point(Ring(31), 10e9, 8e9, 1e-9).settle == pytest.approx(fast.settle + 1e-9)


def test_stepped_deck_runs_the_ring_only_in_each_window_with_the_divider_in_reset():
    points = three_points()
    deck, held, timings = ring_runs.stepped_deck("* corner", "* cells", points, 1.65, 3.3)
    assert held == {"en": 0}
    for timing in timings:
        inside, outside = (timing.on + timing.off) / 2, timing.off + 5e-9
        assert level_at(deck, "ven", inside) == 3.3 and level_at(deck, "ven", outside) == 0.0
    assert "vlogic vdd_logic 0 {vdd_logic}" in deck.split("\n")
    assert "xdiv p n 0 dp dp dn vdd vdd_logic 0 cml_div2" in deck
    assert "divider_reset" not in deck
    assert "xbuf p n pad_p pad_n vdd 0 cml_outbuf" in deck


def test_ring_deck_runs_each_load_divider_from_the_logic_supply():
    print("two rings, each loaded by a running cml_div2 with rest on its own outp")
    deck, held = ring_runs.deck("* corner", "* cells", [Ring(9, 1.5, 1.6), Ring(31, 1.5, 1.6)], 9e9, 2e9)
    assert held == {"en": 0}
    assert "vlogic vdd_logic 0 {vdd_logic}" in deck.split("\n")
    dividers = [line for line in deck.split("\n") if line.startswith("xdiv")]
    assert dividers == [f"xdivr{index} pr{index} nr{index} vdd_logic dpr{index} dpr{index} dnr{index} vdd vdd_logic 0 "
                        "cml_div2" for index in range(2)]


def test_stepped_deck_moves_the_levels_only_once_the_step_is_long():
    points = three_points()
    deck, _, timings = ring_runs.stepped_deck("* corner", "* cells", points, 1.65, 3.3)
    expected = {"vvi": [1.65, 0.9, 1.65], "vvp": [1.65, 1.65, 2.1]}
    for name, levels in expected.items():
        for level, timing in zip(levels, timings):
            assert level_at(deck, name, timing.on) == pytest.approx(level)
            assert level_at(deck, name, timing.off) == pytest.approx(level)
        times, _ = source(deck, name)
        for moment in times[1:]:
            assert any(timing.quiet - 1e-15 <= moment <= timing.quiet + ring_runs.LEVEL_EDGE + 1e-15
                       for timing in timings)

    # Band 9 has bits 0 and 3 set, which the pfets take low; band 0 takes every bit high
    for bit in range(5):
        assert level_at(deck, f"vband{bit}", timings[0].on) == (0.0 if 9 >> bit & 1 else 3.3)
        assert level_at(deck, f"vband{bit}", timings[2].on) == 3.3


def test_step_caps_hold_each_window_to_its_ring_and_grow_after():
    points = three_points()
    deck, _, timings = ring_runs.stepped_deck("* corner", "* cells", points, 1.65, 3.3)
    caps = {}
    for line in deck.split("\n"):
        if line.startswith(".model point_steps"):
            fields = dict(word.split("=") for word in line.split()[3:])
            index = int(line.split()[1][len("point_steps"):].split("_")[0])
            caps.setdefault(index, []).append((float(fields["settle"]) - start.READY,
                                               float(fields["start"]) - start.READY, float(fields["hold"])))
    for index, (point, timing) in enumerate(zip(points, timings)):
        first, *rest = caps[index]
        assert first[0] < timing.on and first[1] > timing.off and first[2] == pytest.approx(point.step)
        assert point.step == pytest.approx(1 / (50 * point.fastest_hz))
        held = [cap for _, _, cap in caps[index]]
        assert held == sorted(held) and held[-1] < ring_runs.OFF_STEP
        assert rest[-1][1] == pytest.approx(timing.quiet)


def synthetic(points, timings, frequencies, chirp=0.0, stop_early=None):
    """Raw vectors of a stepped deck whose rings run at the frequencies given."""
    end = timings[-1].off + 1e-9
    sequence = np.arange(0.0, end, 2e-12)
    positive = np.full(sequence.shape, 3.3)
    vi = np.full(sequence.shape, 1.65)
    vp = np.full(sequence.shape, 1.65)
    for point, timing, frequency in zip(points, timings, frequencies):
        stop = timing.off if stop_early is None else timing.on + stop_early
        inside = (sequence >= timing.on) & (sequence < stop)
        elapsed = sequence[inside] - timing.on
        phase = 2 * np.pi * frequency * (elapsed + chirp * elapsed ** 2 * 1e9)
        positive[inside] = 3.125 + 0.175 * np.sin(phase + 0.3)
        vi[(sequence >= timing.on) & (sequence <= timing.off)] = 1.65 if point.ring.vi is None else point.ring.vi
        vp[(sequence >= timing.on) & (sequence <= timing.off)] = 1.65 if point.ring.vp is None else point.ring.vp
    negative = 6.25 - positive
    negative[positive == 3.3] = 3.3
    return {"time": sequence + start.READY, "v(p)": positive, "v(n)": negative, "v(vi)": vi, "v(vp)": vp}


def test_stepped_results_give_each_point_its_own_frequency():
    points = three_points()
    timings = ring_runs.schedule(points)
    frequencies = [3.1e9, 3.6e9, 0.95e9]
    found = ring_runs.stepped_results(synthetic(points, timings, frequencies), points, timings, 1.65)
    for (result, reason), point, frequency in zip(found, points, frequencies):
        assert reason is None
        assert result.ring == point.ring
        assert result.frequency_hz == pytest.approx(frequency, rel=1e-6)
        assert result.swing_v == pytest.approx(0.175 * 2, rel=1e-3)
        assert result.drift < 1e-6
    assert found[1][0].vi_v == pytest.approx(0.9) and found[2][0].vp_v == pytest.approx(2.1)

    # Swapped frequencies come back swapped
    swapped = ring_runs.stepped_results(synthetic(points, timings, [3.6e9, 3.1e9, 0.95e9]), points, timings, 1.65)
    assert swapped[0][0].frequency_hz == pytest.approx(3.6e9, rel=1e-6)


def test_a_point_that_stops_drifts_or_outruns_its_bracket_fails_with_its_reason():
    points = three_points()
    timings = ring_runs.schedule(points)
    stopped = ring_runs.stepped_results(synthetic(points, timings, [3.1e9] * 3, stop_early=2e-9), points, timings,
                                        1.65)
    assert stopped[0][0] is None and "rising edges" in stopped[0][1]
    drifting = ring_runs.stepped_results(synthetic(points, timings, [3.1e9, 3.6e9, 0.95e9], chirp=0.05), points,
                                         timings, 1.65)
    assert "drifts" in drifting[0][1] and drifting[0][0] is not None
    fast = ring_runs.stepped_results(synthetic(points, timings, [4.5e9, 3.6e9, 0.95e9]), points, timings, 1.65)
    assert "over" in fast[0][1] and fast[1][1] is None


def test_a_missing_or_garbled_stepped_run_fails(tmp_path):
    points = three_points()
    timings = ring_runs.schedule(points)
    with pytest.raises(MeasureError):
        ring_runs.stepped_results({"time": np.arange(10.0)}, points, timings, 1.65)
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "ring.raw")
    with pytest.raises(MeasureError):
        ring_runs.Point(Ring(9), 2e9, 3e9)
    with pytest.raises(MeasureError):
        ring_runs.stepped_deck("* corner", "* cells", [], 1.65, 3.3)


# Decks split among workers

def test_chunks_keep_the_order_and_at_least_three_points_a_part():
    print("40 points among four workers: four runs of ten in order; five points stay one deck")
    points = list(range(40))
    parts = ring_table.chunks(points, 4)
    assert [len(part) for part in parts] == [10, 10, 10, 10]
    assert sum(parts, []) == points
    assert [len(part) for part in ring_table.chunks(list(range(7)), 4)] == [4, 3]
    assert ring_table.chunks(list(range(5)), 4) == [list(range(5))]
    assert ring_table.chunks(list(range(40)), 1) == [points]
    assert ring_table.chunks([], 4) == [[]]


def test_merged_parts_put_each_failure_at_its_place_in_the_whole():
    print("three parts merged: results in order, a failure in the second part at its whole index")
    first = SteppedRun(results=["a", "b", "c"], cpu_s=10.0, power_up_points=100, sequence_points=30)
    second = SteppedRun(results=["d", None, "f"], failures={1: ("ran over its bracket", None)}, cpu_s=20.0,
                        power_up_points=200, sequence_points=40)
    third = SteppedRun(results=[None, "h", "i"], failures={0: ("drifts", None)}, cpu_s=5.0, power_up_points=50,
                       sequence_points=20)
    whole = ring_table.merged([first, second, third])
    assert whole.results == ["a", "b", "c", "d", None, "f", None, "h", "i"]
    assert sorted(whole.failures) == [4, 6] and whole.failures[4][0] == "ran over its bracket"
    assert (whole.cpu_s, whole.power_up_points, whole.sequence_points, whole.decks) == (35.0, 350, 90, 3)


def test_a_table_built_from_split_decks_equals_the_one_from_whole_decks(monkeypatch, tmp_path):
    print("the same known ring through the SPICE runner, whole and split four ways: equal tables, more decks")

    def answer(header, cells, folder, points, vmid, vdd, title=""):
        folder.mkdir(parents=True, exist_ok=True)
        return Runner()(points)
    monkeypatch.setattr(ring_table.ring_runs, "run_stepped", answer)
    whole, whole_summary = ring_table.build(ring_table.spice_runner("", "", tmp_path / "whole", VMID, 3.3), VMID)
    split, split_summary = ring_table.build(ring_table.spice_runner("", "", tmp_path / "split", VMID, 3.3, 4),
                                            VMID)
    assert split.to_dict() == whole.to_dict()
    assert split_summary["ring_runs"] == whole_summary["ring_runs"]
    assert split_summary["ring_decks"] > whole_summary["ring_decks"]
    assert any(path.name.endswith("_3") for path in (tmp_path / "split").iterdir())
    assert not any("_" in path.name for path in (tmp_path / "whole").iterdir())


def test_a_ring_deck_stops_on_a_whole_number_of_steps():
    print("the stop of a ring deck is the next whole number of its step cap, never below the wanted length")
    for fastest, slowest in ((4.5e9, 1.8e9), (2.3e9, 1.1e9), (9.9e9, 2.6e9)):
        step, stop = ring_runs.window(fastest, slowest)
        wanted = max(ring_runs.SETTLE_TIME, ring_runs.SETTLE_PERIODS / slowest) + (ring_runs.MEASURE_PERIODS + 1) / slowest
        steps = stop / step
        assert abs(steps - round(steps)) < 1e-6
        assert wanted <= stop < wanted + step
    with pytest.raises(MeasureError):
        ring_runs.window(1e9, 2e9)
