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


# v_i at vmid and the lock deck

def test_vi_near_vmid_within_ten_millivolts():
    print("spur: v_i 8 mV either side of vmid passes, 12 mV fails")
    for offset in (8e-3, -8e-3):
        assert bench.vi_near_vmid(1.62 + offset, 1.62) == pytest.approx(1.62 + offset)
    for offset in (12e-3, -12e-3):
        with pytest.raises(MeasureError, match="from vmid"):
            bench.vi_near_vmid(1.62 + offset, 1.62)
    with pytest.raises(MeasureError):
        bench.vi_near_vmid(float("nan"), 1.62)


def test_lock_deck_forces_v_i_to_vmid_through_the_power_up():
    from errclk import start
    print("spur: force and prop_reset high and the pumps off until the sequence, nothing else on v_i")
    cells = "".join((ROOT / "spice" / f"{name}.spice").read_text() for name in bench.CELLS)
    text = bench.lock_deck(".param vdd=3.3\n.param vdd_logic=1.2\n", cells, 9, 0.0)
    assert ".ic" not in text and "rshunt" not in text and "\nop\n" not in text
    deck = start.deck(text, held=bench.HELD)
    for name, held, running in (("vforce", "{vdd}", "0"), ("vprop_reset", "{vdd}", "0"), ("ven", "0", "{vdd}")):
        line = next(entry for entry in deck.split("\n") if entry.startswith(name + " "))
        assert line.endswith(f"{start.READY - start.EDGE:.9e} {held} {start.READY:.9e} {running})"), name
    assert "bpreset" not in deck
    assert "xfilter cpi vi vp vmid low force prop_reset vdd 0 loop_filter" in deck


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
