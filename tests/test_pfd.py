"""pfd bench measurements"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from errclk.measure import MeasureError, edges  # noqa: E402

SPEC = importlib.util.spec_from_file_location("pfd_bench", ROOT / "benches" / "pfd" / "pfd.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def pwl(text, t):
    values = [float(item) for item in text.split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    return np.interp(t, times, levels)


def square(t, rises, high):
    """Logic 0/1 wave that is high from each rise for high seconds, with 10 ps edges."""
    wave = np.zeros_like(t)
    for rise in rises:
        wave += np.clip((t - rise) / 10e-12, 0, 1) - np.clip((t - rise - high) / 10e-12, 0, 1)
    return wave


# Stimulus

def test_clock_points_rise_where_asked():
    print("pfd: PWL clock edges at mid-rail")
    t = np.linspace(0, 10e-9, 100001)
    wave = pwl(bench.clock_points([1e-9, 5e-9], 1.95e-9, 1.2), t)
    assert edges(t, wave, 0.6, rising=True) == pytest.approx([1.025e-9, 5.025e-9], abs=1e-13)
    assert edges(t, wave, 0.6, rising=False) == pytest.approx([3.025e-9, 7.025e-9], abs=1e-13)


def test_clock_points_refuse_overlapping_cycles():
    print("pfd: edges closer than a high time fail")
    with pytest.raises(ValueError):
        bench.clock_points([1e-9, 2e-9], 1.95e-9, 1.2)
    with pytest.raises(ValueError):
        bench.clock_points([], 1e-9, 1.2)


def test_staircase_gives_fb_minus_ref_and_a_last_reference():
    print("pfd: staircase of errors after two settle cycles, lag positive")
    references, feedbacks = bench.staircase([0.5, -0.7], 1e-9, 4e-9)
    assert len(references) == len(feedbacks) == 5
    assert (feedbacks - references)[:4] == pytest.approx([0, 0, 0.5e-9, -0.7e-9])
    assert np.all(np.diff(references) == pytest.approx(4e-9))


# Pulses and full-on time

def test_single_pulses_finds_one_pulse():
    print("pfd: rise and fall of a single pulse")
    t = np.linspace(0, 4e-9, 4001)
    wave = square(t, [1e-9], 0.3e-9)
    rise, fall = bench.single_pulses(t, wave, 0.5, 0, 4e-9)
    assert fall - rise == pytest.approx(0.3e-9, abs=1e-12)


def test_single_pulses_refuses_a_glitch_or_none():
    print("pfd: two pulses or none in the window fail")
    t = np.linspace(0, 4e-9, 4001)
    with pytest.raises(MeasureError):
        bench.single_pulses(t, square(t, [1e-9, 2e-9], 0.3e-9), 0.5, 0, 4e-9)
    with pytest.raises(MeasureError):
        bench.single_pulses(t, np.zeros_like(t), 0.5, 0, 4e-9)


def test_full_on_time_matches_the_level_up_bench():
    print("pfd: full-on time of a known pulse")
    t = np.linspace(0, 2e-9, 2001)
    rise = np.clip((t - 0.5e-9) / 50e-12, 0, 1) * 3.3 - np.clip((t - 0.8e-9) / 50e-12, 0, 1) * 3.3
    gates = {"up_h": rise, "dn_h": rise, "upb_h": 3.3 - rise, "dnb_h": 3.3 - rise}
    assert bench.full_on_time(t, gates, 3.3, 0, 2e-9) == pytest.approx(260e-12, abs=2e-12)


# Phase-good sampling and thresholds

def test_sampled_states_read_just_before_each_edge():
    print("pfd: phase_good read 300 ps before each reference edge")
    t = np.linspace(0, 12e-9, 12001)
    good = square(t, [0.5e-9, 8.5e-9], 3e-9)
    states = bench.sampled_states(t, good, 0.5, [2e-9, 6e-9, 10e-9])
    assert states == [True, False, True]


def test_sampled_states_refuse_a_change_near_the_edge():
    print("pfd: phase_good moving within the sampling window fails")
    t = np.linspace(0, 12e-9, 12001)
    good = square(t, [0.5e-9], 5.45e-9)
    with pytest.raises(MeasureError):
        bench.sampled_states(t, good, 0.5, [6e-9])
    with pytest.raises(MeasureError):
        bench.sampled_states(t, good, 0.5, [20e-9])


def test_threshold_is_between_last_good_and_first_bad():
    print("pfd: threshold of an ascending sweep")
    errors = [0.4, 0.5, 0.6, 0.7, 0.8]
    assert bench.threshold(errors, [True, True, True, False, False]) == pytest.approx(0.65)
    assert bench.threshold(errors, [True, False, False, False, False]) == pytest.approx(0.45)


def test_threshold_refuses_unbracketed_or_unordered_sweeps():
    print("pfd: undecided or non-monotonic sweeps fail")
    with pytest.raises(MeasureError):
        bench.threshold([0.4, 0.5], [True, True])
    with pytest.raises(MeasureError):
        bench.threshold([0.4, 0.5], [False, False])
    with pytest.raises(MeasureError):
        bench.threshold([0.4, 0.5, 0.6], [True, False, True])
    with pytest.raises(MeasureError):
        bench.threshold([0.5, 0.4], [True, False])
    with pytest.raises(MeasureError):
        bench.threshold([0.4, 0.5], [True])


# Power-up start

def test_run_deck_starts_once_from_the_power_up(monkeypatch):
    print("pfd: one run from the power-up, no retry")
    decks = []

    def fail(deck, folder):
        decks.append(deck)
        raise bench.kit.SimulationError("ngspice failed in x: Error: Transient op failed, timestep too small")

    monkeypatch.setattr(bench.kit, "run", fail)
    references, feedbacks = bench.staircase([0.3], bench.FIRST_EDGE, bench.PERIOD)
    deck = bench.GOOD_DECK.format(header="* header", cells="* cells", stop=references[-1] + 0.5e-9,
                                  ref_points=bench.clock_points(references, 1.9e-9, "{vdd_logic}"),
                                  fb_points=bench.clock_points(feedbacks, 1.9e-9, "{vdd_logic}"))
    with pytest.raises(bench.kit.SimulationError):
        bench.run_deck(deck, "folder")
    assert len(decks) == 1
    assert "step_limit" in decks[0] and " uic" in decks[0] and "gmin" not in decks[0]
