"""Ring table and its build from ring runs"""

import json

import numpy as np
import pytest

from errclk import model, ring_table
from errclk.measure import MeasureError
from errclk.model import ModelError, RingPair, RingTable, band_search
from errclk.ring_runs import RingResult

F_REF = 125e6
VMID = 1.6546


def curved(band, vi, vp, scale=1.0):
    """A ring that bends along v_i and v_p and grows as band + 4, near the drawn ring at tt."""
    x, y = vi - VMID, vp - VMID
    return scale * 4.98e9 * (band + 4) / 20 * (1 - 0.23 * x - 0.1 * x * x - 0.12 * y - 0.05 * y * y)


class Runner:
    """Ring decks answered by a known function, checking that each deck's window holds its rings."""

    def __init__(self, function=curved, vmid=(VMID, VMID), windows=True):
        self.function = function
        self.vmid = vmid
        self.windows = windows
        self.decks = []

    def __call__(self, rings, fastest, slowest):
        found = []
        for ring in rings:
            vi = self.vmid[0] if ring.vi is None else ring.vi
            vp = self.vmid[1] if ring.vp is None else ring.vp
            frequency = self.function(ring.band, vi, vp)
            assert not self.windows or slowest <= frequency <= fastest, (ring, frequency, slowest, fastest)
            found.append(RingResult(ring, frequency, 0.16, vi, vp, 1e-4))
        self.decks.append(list(rings))
        return found, 10.0 * len(rings)


@pytest.fixture(scope="module")
def built():
    runner = Runner()
    table, summary = ring_table.build(runner)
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
    true = 4.98e9 * (band + 4) / 20 * (-0.23 - 0.2 * (vi - VMID))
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


def test_decks_group_rings_of_similar_frequency(built):
    _, _, runner = built
    for deck in runner.decks:
        frequencies = [curved(ring.band, ring.vi or VMID, ring.vp or VMID) for ring in deck]
        assert len(deck) <= ring_table.DECK_RINGS
        assert max(frequencies) / min(frequencies) < 1.6


def test_a_subset_of_n_builds_a_smaller_table():
    runner = Runner()
    table, summary = ring_table.build(runner, divides=(24,))
    assert table.margin_divides == ()
    assert summary["ring_pairs"] == 0
    assert summary["ring_runs"] < 30
    band = table.search(24)
    assert table.frequency(band, 1.2, 1.5) == pytest.approx(curved(band, 1.2, 1.5), rel=1e-3)
    with pytest.raises(ModelError):
        ring_table.build(runner, divides=(18,))


def test_vmid_that_moves_between_decks_fails():
    moving = Runner()
    calls = []

    def runner(rings, fastest, slowest):
        calls.append(1)
        moving.vmid = (VMID + 0.003 * len(calls), VMID)
        return moving(rings, fastest, slowest)
    with pytest.raises(MeasureError):
        ring_table.build(runner, divides=(24,))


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

    def short(rings, fastest, slowest):
        found, spent = runner(rings, fastest, slowest)
        return found[:-1], spent
    with pytest.raises(MeasureError, match="returned"):
        ring_table.build(short, divides=(24,))
