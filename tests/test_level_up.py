"""level_up bench measurements"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from errclk.measure import MeasureError  # noqa: E402

SPEC = importlib.util.spec_from_file_location("level_up_bench", ROOT / "benches" / "level_up" / "level_up.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 3.3


def ramp(t, start, stop, low, high):
    """A straight edge from low at start to high at stop."""
    return low + (high - low) * np.clip((t - start) / (stop - start), 0, 1)


def gates(t, on, off, edge=50e-12):
    """Switch gate waveforms of one pulse: up_h and dn_h high and upb_h and dnb_h low from on to off."""
    rise = ramp(t, on, on + edge, 0, VDD) - ramp(t, off, off + edge, 0, VDD)
    return {"up_h": rise, "dn_h": rise.copy(), "upb_h": VDD - rise, "dnb_h": VDD - rise}


# Path mismatch

def test_path_mismatch_takes_up_minus_dn_on_both_edges():
    print("level_up: path mismatch with known edges")
    edges = {"ref": 1e-9, "fb": 1e-9, "up_h_rise": 1.40e-9, "dnb_h_fall": 1.43e-9,
             "up_h_fall": 1.90e-9, "dnb_h_rise": 1.88e-9}
    rise, fall, worst = bench.path_mismatch(edges)
    assert rise == pytest.approx(-30e-12)
    assert fall == pytest.approx(20e-12)
    assert worst == pytest.approx(30e-12)


def test_path_mismatch_counts_each_path_from_its_own_input():
    print("level_up: a late fb edge delays only the dn path")
    edges = {"ref": 1e-9, "fb": 1.1e-9, "up_h_rise": 1.4e-9, "dnb_h_fall": 1.5e-9,
             "up_h_fall": 2.0e-9, "dnb_h_rise": 2.1e-9}
    rise, fall, worst = bench.path_mismatch(edges)
    assert rise == pytest.approx(0.0, abs=1e-15)
    assert fall == pytest.approx(0.0, abs=1e-15)
    assert worst == pytest.approx(0.0, abs=1e-15)


def test_path_mismatch_worst_is_the_larger_magnitude_in_either_order():
    print("level_up: the worst edge wins whichever edge it is")
    base = {"ref": 0.0, "fb": 0.0, "up_h_rise": 10e-12, "dnb_h_fall": 0.0, "up_h_fall": 0.0, "dnb_h_rise": 0.0}
    assert bench.path_mismatch(dict(base, dnb_h_rise=25e-12))[2] == pytest.approx(25e-12)
    assert bench.path_mismatch(dict(base, up_h_rise=40e-12, dnb_h_rise=25e-12))[2] == pytest.approx(40e-12)


def test_path_mismatch_refuses_a_missing_edge():
    print("level_up: a missing edge fails")
    with pytest.raises(KeyError):
        bench.path_mismatch({"ref": 0.0, "fb": 0.0, "up_h_rise": 1e-9})


# Full on time

def test_full_on_time_of_a_known_pulse():
    print("level_up: full-on time of a 300 ps pulse with 50 ps edges")
    t = np.linspace(0, 2e-9, 2001)
    found = bench.full_on_time(t, gates(t, 0.5e-9, 0.8e-9), VDD, 0, 2e-9)
    # above 90 % from 45 ps after the rise to 5 ps after the fall starts
    assert found == pytest.approx(260e-12, abs=2e-12)


def test_full_on_time_is_zero_when_one_switch_lags():
    print("level_up: no full-on time when dnb_h never falls below 10 %")
    t = np.linspace(0, 2e-9, 2001)
    wave = gates(t, 0.5e-9, 0.8e-9)
    wave["dnb_h"] = np.maximum(wave["dnb_h"], 0.2 * VDD)
    assert bench.full_on_time(t, wave, VDD, 0, 2e-9) == 0.0


def test_full_on_time_refuses_an_empty_window():
    print("level_up: an empty window fails")
    t = np.linspace(0, 2e-9, 11)
    with pytest.raises(MeasureError):
        bench.full_on_time(t, gates(t, 0.5e-9, 0.8e-9), VDD, 1e-9, 1e-9)


# Pulse pass and narrowest pulse

def test_pulse_passed_needs_full_swing_and_rest():
    print("level_up: pass needs full swing on all four gates and a return to rest")
    t = np.linspace(0, 2e-9, 2001)
    assert bench.pulse_passed(t, gates(t, 0.5e-9, 0.8e-9), VDD, 0, 2e-9)
    weak = gates(t, 0.5e-9, 0.8e-9)
    weak["up_h"] = 0.8 * weak["up_h"]
    assert not bench.pulse_passed(t, weak, VDD, 0, 2e-9)
    stuck = gates(t, 0.5e-9, 5e-9)
    assert not bench.pulse_passed(t, stuck, VDD, 0, 2e-9)


def test_pulse_passed_refuses_a_window_without_samples():
    print("level_up: a window outside the run fails")
    t = np.linspace(0, 2e-9, 101)
    with pytest.raises(MeasureError):
        bench.pulse_passed(t, gates(t, 0.5e-9, 0.8e-9), VDD, 5e-9, 6e-9)


def test_narrowest_passing_in_any_order():
    print("level_up: narrowest passing width, sorted and reversed")
    results = [(100, False), (120, False), (140, True), (160, True), (180, True)]
    assert bench.narrowest_passing(results) == 140
    assert bench.narrowest_passing(list(reversed(results))) == 140


def test_narrowest_passing_takes_the_width_above_the_last_failure():
    print("level_up: a lone pass below a failure does not count")
    assert bench.narrowest_passing([(100, False), (120, True), (140, False), (160, True), (180, True)]) == 160


def test_narrowest_passing_refuses_an_unbracketed_sweep():
    print("level_up: a sweep that passes at its narrowest or fails at its widest gives no figure")
    with pytest.raises(MeasureError):
        bench.narrowest_passing([(100, True), (120, True)])
    with pytest.raises(MeasureError):
        bench.narrowest_passing([(100, False), (120, False)])
    with pytest.raises(MeasureError):
        bench.narrowest_passing([(100, True)])


def test_pulse_points_give_the_asked_widths():
    print("level_up: pulse source widths at mid-rail")
    text, stop = bench.pulse_points([100, 300], 1.2, 1e-9, 2e-9)
    values = [float(item) for item in text.split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    assert stop == pytest.approx(5e-9)
    t = np.linspace(0, stop, 50001)
    wave = np.interp(t, times, levels)
    rises = bench.measure.edges(t, wave, 0.6, rising=True)
    falls = bench.measure.edges(t, wave, 0.6, rising=False)
    assert (falls - rises) * 1e12 == pytest.approx([100, 300], abs=0.5)


def test_first_edge_refuses_a_missing_edge():
    print("level_up: no edge after the start fails")
    t = np.linspace(0, 1e-9, 101)
    v = ramp(t, 0.2e-9, 0.3e-9, 0, 1)
    assert bench.first_edge(t, v, 0.5, True, 0) == pytest.approx(0.25e-9, abs=1e-13)
    with pytest.raises(MeasureError):
        bench.first_edge(t, v, 0.5, True, 0.5e-9)
    with pytest.raises(MeasureError):
        bench.first_edge(t, v, 0.5, False, 0)


# Width transfer

def test_pulse_width_of_known_pulses():
    print("level_up: width of a high and a low pulse")
    t = np.linspace(0, 2e-9, 2001)
    wave = gates(t, 0.5e-9, 0.8e-9)
    assert bench.pulse_width(t, wave["up_h"], VDD / 2, 0, 2e-9) == pytest.approx(300e-12, abs=1e-13)
    assert bench.pulse_width(t, wave["dnb_h"], VDD / 2, 0, 2e-9, high=False) == pytest.approx(300e-12, abs=1e-13)


def test_pulse_width_refuses_a_missing_or_unfinished_pulse():
    print("level_up: no pulse, or a pulse that does not end in the window, fails")
    t = np.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasureError):
        bench.pulse_width(t, np.zeros_like(t), VDD / 2, 0, 2e-9)
    with pytest.raises(MeasureError):
        bench.pulse_width(t, gates(t, 0.5e-9, 5e-9)["up_h"], VDD / 2, 0, 2e-9)


def test_width_gain_of_known_pairs_in_either_order():
    print("level_up: width gain of 1.1 from 300 and 800 ps, sorted and reversed")
    pairs = [(300e-12, 550e-12), (800e-12, 1100e-12)]
    assert bench.width_gain(pairs) == pytest.approx(1.1)
    assert bench.width_gain(list(reversed(pairs))) == pytest.approx(1.1)


def test_width_gain_takes_the_narrowest_and_widest_input():
    print("level_up: a middle pulse does not enter the gain")
    pairs = [(500e-12, 900e-12), (300e-12, 500e-12), (700e-12, 900e-12)]
    assert bench.width_gain(pairs) == pytest.approx(1.0)


def test_width_gain_refuses_missing_or_garbled_widths():
    print("level_up: one pulse, a lost pulse, a bad pair or inputs too close fail")
    with pytest.raises(MeasureError):
        bench.width_gain([(300e-12, 500e-12)])
    with pytest.raises(MeasureError):
        bench.width_gain([(300e-12, float("nan")), (800e-12, 1000e-12)])
    with pytest.raises(MeasureError):
        bench.width_gain([(300e-12, 0.0), (800e-12, 1000e-12)])
    with pytest.raises(MeasureError):
        bench.width_gain([(300e-12,), (800e-12, 1000e-12)])
    with pytest.raises(MeasureError):
        bench.width_gain([(300e-12, 500e-12), (350e-12, 560e-12)])


def test_worst_gain_is_the_farthest_from_one_in_either_order():
    print("level_up: the gain farthest from one wins, above or below one")
    assert bench.worst_gain({"up": 1.02, "dn": 0.95}) == ("dn", 0.95)
    assert bench.worst_gain({"dn": 0.95, "up": 1.02}) == ("dn", 0.95)
    assert bench.worst_gain({"up": 1.08, "dn": 0.95}) == ("up", 1.08)
    assert bench.worst_gain({"dn": 0.95, "up": 1.08}) == ("up", 1.08)


def test_worst_gain_refuses_no_gain_or_a_garbled_one():
    print("level_up: no gains or a gain that is not finite fails")
    with pytest.raises(MeasureError):
        bench.worst_gain({})
    with pytest.raises(MeasureError):
        bench.worst_gain({"up": 1.0, "dn": float("nan")})


# Power-up start

class FakeRun:
    """Stands in for kit.run, failing with the given messages in turn."""

    def __init__(self, failures):
        self.failures = list(failures)
        self.decks = []

    def __call__(self, deck, folder):
        self.decks.append(deck)
        if self.failures:
            raise bench.kit.SimulationError(self.failures.pop(0))
        return "done"


def match_deck():
    return bench.MATCH_DECK.format(header="* header", cells="* cells", first=bench.FIRST_EDGE, high=1.95e-9,
                                   period=bench.PERIOD, loads=bench.LOADS, step=bench.STEP, stop=7.8e-9)


def test_run_deck_starts_from_the_power_up_without_aids(monkeypatch):
    print("level_up: the match deck runs once, from the power-up")
    fake = FakeRun([])
    monkeypatch.setattr(bench.kit, "run", fake)
    assert bench.run_deck(match_deck(), "folder") == "done"
    assert len(fake.decks) == 1
    deck = fake.decks[0]
    assert "step_limit" in deck and " uic" in deck
    assert "gmin" not in deck and "rshunt" not in deck
    # the PFD stays in reset through the power-up
    rst = next(line for line in deck.split("\n") if line.startswith("vrst "))
    assert "{vdd_logic}" in rst.split("pwl(")[1].split()[3]


def test_run_deck_does_not_retry(monkeypatch):
    print("level_up: an ngspice failure fails at once")
    fake = FakeRun(["ngspice failed in x: Error: Transient op failed, timestep too small"])
    monkeypatch.setattr(bench.kit, "run", fake)
    with pytest.raises(bench.kit.SimulationError):
        bench.run_deck(match_deck(), "folder")
    assert len(fake.decks) == 1
