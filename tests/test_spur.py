"""Spur bench measurements"""

import cmath
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from errclk.measure import MeasureError  # noqa: E402

SPEC = importlib.util.spec_from_file_location("spur_bench", ROOT / "benches" / "spur" / "spur.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

T = 8e-9
START = 30e-9


def uneven_axis(stop=50e-9, seed=3):
    """A strictly rising time axis with uneven steps, as a transient run writes."""
    steps = np.random.default_rng(seed).uniform(2e-12, 30e-12, 6000)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


# First harmonic

def test_fundamental_gives_amplitude_and_phase_on_a_ramp():
    print("spur: 300 uV at 40 degrees on 1.6 V and a 50 uV-a-cycle ramp")
    t = uneven_axis()
    wave = 1.6 - 50e-6 * t / T + 300e-6 * np.cos(2 * np.pi * (t - START) / T + math.radians(40))
    phasor = bench.fundamental(t, wave, START, T)
    assert abs(phasor) == pytest.approx(300e-6, rel=2e-3)
    assert math.degrees(cmath.phase(phasor)) == pytest.approx(40, abs=0.3)


def test_fundamental_keeps_the_sign_of_the_sine():
    print("spur: a sine and its negative differ by 180 degrees")
    t = uneven_axis()
    wave = 1e-3 * np.sin(2 * np.pi * (t - START) / T)
    phasor = bench.fundamental(t, wave, START, T)
    assert phasor == pytest.approx(-1j * 1e-3, abs=2e-6)
    assert bench.fundamental(t, -wave, START, T) == pytest.approx(1j * 1e-3, abs=2e-6)


def test_fundamental_ignores_the_second_harmonic():
    print("spur: the second harmonic stays out of the first")
    t = uneven_axis()
    wave = 2e-4 * np.cos(2 * np.pi * (t - START) / T) + 5e-4 * np.cos(4 * np.pi * (t - START) / T + 1.0)
    assert bench.fundamental(t, wave, START, T) == pytest.approx(2e-4, abs=1e-6)


def test_fundamental_refuses_bad_input():
    print("spur: missing, garbled and short inputs fail")
    t = uneven_axis()
    wave = np.cos(2 * np.pi * t / T)
    with pytest.raises(MeasureError):
        bench.fundamental(t, wave[:-1], START, T)
    with pytest.raises(MeasureError):
        bench.fundamental([], [], START, T)
    garbled = wave.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        bench.fundamental(t, garbled, START, T)
    with pytest.raises(MeasureError):
        bench.fundamental(t, wave, 45e-9, T)
    with pytest.raises(MeasureError):
        bench.fundamental(t, wave, START, 0.0)
    with pytest.raises(MeasureError):
        bench.fundamental(t[::-1], wave, START, T)
    with pytest.raises(MeasureError):
        bench.fundamental(np.array([0.0, START, START + T]), np.array([0.0, 1.0, 0.0]), START, T)


# Drift and lock offset

def test_drift_is_the_change_over_one_period():
    print("spur: drift of a 20 uV-a-cycle ramp with a sine on it")
    t = uneven_axis()
    wave = 1.5 - 20e-6 * t / T + 1e-4 * np.sin(2 * np.pi * t / T)
    assert bench.drift(t, wave, START, T) == pytest.approx(-20e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        bench.drift(t, wave, 45e-9, T)
    with pytest.raises(MeasureError):
        bench.drift(t, wave[:-1], START, T)


def test_zero_offset_from_two_points_in_either_order():
    print("spur: zero of the drift from two points, both orders")
    first, second = (0.0, -18e-6), (-20e-12, -8e-6)
    assert bench.zero_offset(first, second) == pytest.approx(-36e-12)
    assert bench.zero_offset(second, first) == pytest.approx(-36e-12)


def test_zero_offset_refuses_a_wrong_slope_and_bad_points():
    print("spur: a pump that does not correct, equal offsets and nan fail")
    with pytest.raises(MeasureError):
        bench.zero_offset((0.0, -18e-6), (20e-12, -8e-6))
    with pytest.raises(MeasureError):
        bench.zero_offset((0.0, -18e-6), (0.0, -8e-6))
    with pytest.raises(MeasureError):
        bench.zero_offset((0.0, float("nan")), (20e-12, -8e-6))


def test_slope_in_hertz_per_volt():
    print("spur: gain from two ring runs")
    assert bench.slope((1.45, 3.066e9), (1.65, 2.934e9)) == pytest.approx(-660e6)
    assert bench.slope((1.65, 2.934e9), (1.45, 3.066e9)) == pytest.approx(-660e6)
    with pytest.raises(MeasureError):
        bench.slope((1.65, 3e9), (1.65, 2.9e9))


# Band pick

def test_nearest_band_in_either_order():
    print("spur: the band nearest 3.0 GHz, with the dict in both orders")
    below_nearer = {9: 2.95e9, 10: 3.15e9}
    assert bench.nearest_band(below_nearer, 3.0e9) == 9
    assert bench.nearest_band(dict(reversed(list(below_nearer.items()))), 3.0e9) == 9
    above_nearer = {9: 2.80e9, 10: 3.05e9}
    assert bench.nearest_band(above_nearer, 3.0e9) == 10
    assert bench.nearest_band(dict(reversed(list(above_nearer.items()))), 3.0e9) == 10


def test_nearest_band_needs_a_bracket():
    print("spur: unbracketed, gapped, empty and garbled bands fail")
    with pytest.raises(MeasureError):
        bench.nearest_band({9: 2.9e9}, 3.0e9)
    with pytest.raises(MeasureError):
        bench.nearest_band({8: 2.9e9, 10: 3.1e9}, 3.0e9)
    with pytest.raises(MeasureError):
        bench.nearest_band({}, 3.0e9)
    with pytest.raises(MeasureError):
        bench.nearest_band({9: float("nan"), 10: 3.1e9}, 3.0e9)
    assert bench.nearest_band({0: 3.2e9, 1: 3.4e9}, 3.0e9) == 0


# Spur

def test_spur_of_one_path():
    print("spur: 1 mV on v_p at -400 MHz/V")
    # beta = 400 kHz / 125 MHz, so the sideband is beta / 2
    assert bench.spur_dbc(-400e6, 1e-3, -700e6, 0.0) == pytest.approx(20 * math.log10(400e3 / 250e6))


def test_spur_adds_both_paths_as_phasors():
    print("spur: phasors in phase add, in antiphase cancel")
    together = bench.spur_dbc(-400e6, 1e-3, -400e6, 1e-3)
    alone = bench.spur_dbc(-400e6, 1e-3, -400e6, 0.0)
    assert together - alone == pytest.approx(20 * math.log10(2))
    quadrature = bench.spur_dbc(-400e6, 1e-3, -400e6, 1j * 1e-3)
    assert quadrature - alone == pytest.approx(10 * math.log10(2))
    partial = bench.spur_dbc(-400e6, 1e-3, -400e6, -0.5e-3)
    assert partial - alone == pytest.approx(20 * math.log10(0.5))
    with pytest.raises(MeasureError):
        bench.spur_dbc(-400e6, 1e-3, -400e6, -1e-3)


def test_spur_refuses_bad_input():
    print("spur: nan, zero reference and no ripple fail")
    with pytest.raises(MeasureError):
        bench.spur_dbc(float("nan"), 1e-3, -700e6, 0.0)
    with pytest.raises(MeasureError):
        bench.spur_dbc(-400e6, 1e-3, -700e6, 0.0, f_ref=0.0)
    with pytest.raises(MeasureError):
        bench.spur_dbc(-400e6, 0.0, -700e6, 0.0)
