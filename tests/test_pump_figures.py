"""Pump transient figures"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "pump"))

from errclk.measure import MeasureError  # noqa: E402
from pump_figures import charge_per_cycle, static_offset, wake_time  # noqa: E402


def rising(t, start, tau, final):
    return np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))


def test_wake_of_a_first_order_rise_takes_three_time_constants():
    t = np.linspace(0, 60e-9, 60001)
    for tau, final in ((1e-9, 30e-6), (2e-9, -550e-6)):
        print(f"tau {tau * 1e9:.0f} ns, final {final * 1e6:.0f} uA")
        found = wake_time(t, rising(t, 10e-9, tau, final), 10e-9, 60e-9, final)
        assert found == pytest.approx(tau * np.log(20), rel=1e-3)


def test_wake_counts_from_the_last_departure_from_the_band():
    t = np.linspace(0, 60e-9, 60001)
    current = rising(t, 10e-9, 1e-9, 30e-6)
    current[(t > 30e-9) & (t < 31e-9)] = 20e-6
    assert wake_time(t, current, 10e-9, 60e-9, 30e-6) == pytest.approx(21e-9, abs=2e-12)


def test_wake_is_zero_when_the_current_never_leaves_the_band():
    t = np.linspace(0, 10e-9, 101)
    assert wake_time(t, np.full_like(t, 29e-6), 1e-9, 10e-9, 30e-6) == 0.0


def test_wake_refuses_a_current_that_ends_outside_or_bad_input():
    t = np.linspace(0, 60e-9, 601)
    current = rising(t, 10e-9, 1e-9, 30e-6)
    with pytest.raises(MeasureError):
        wake_time(t, current, 10e-9, 60e-9, 40e-6)
    with pytest.raises(MeasureError):
        wake_time(t, current, 10e-9, 60e-9, 0.0)
    with pytest.raises(MeasureError):
        wake_time(t, current, 10e-9, 70e-9, 30e-6)
    broken = current.copy()
    broken[300] = np.nan
    with pytest.raises(MeasureError):
        wake_time(t, broken, 10e-9, 60e-9, 30e-6)
    with pytest.raises(MeasureError):
        wake_time(t[:-1], current, 10e-9, 50e-9, 30e-6)


def pulse_train(t, period, width, amplitude, start=1e-9):
    phase = np.mod(t - start, period)
    return np.where((t >= start) & (phase < width), amplitude, 0.0)


def test_charge_of_a_known_pulse_train():
    t = np.linspace(0, 80e-9, 800001)
    for amplitude in (1e-3, -0.5e-3):
        current = pulse_train(t, 8e-9, 100e-12, amplitude)
        charge = charge_per_cycle(t, current, 16e-9 - 4e-9, 8e-9, 6)
        print(f"{amplitude * 1e3:+.1f} mA for 100 ps gives {charge * 1e15:.2f} fC")
        assert charge == pytest.approx(amplitude * 100e-12, rel=1e-3)


def test_charge_refuses_a_window_past_the_run_or_no_cycles():
    t = np.linspace(0, 80e-9, 8001)
    current = pulse_train(t, 8e-9, 100e-12, 1e-3)
    with pytest.raises(MeasureError):
        charge_per_cycle(t, current, 40e-9, 8e-9, 6)
    with pytest.raises(MeasureError):
        charge_per_cycle(t, current, 0.0, 8e-9, 0)
    with pytest.raises(MeasureError):
        charge_per_cycle(t[::-1], current, 0.0, 8e-9, 2)


def test_static_offset_takes_the_worst_magnitude_in_either_order():
    charges, currents = [1e-15, -2e-15], [30e-6, 40e-6]
    assert static_offset(charges, currents) == pytest.approx(-50e-12)
    assert static_offset(charges[::-1], currents[::-1]) == pytest.approx(-50e-12)
    assert static_offset([3e-15, -1e-15], [30e-6, 40e-6]) == pytest.approx(100e-12)


def test_static_offset_refuses_missing_or_dead_currents():
    with pytest.raises(MeasureError):
        static_offset([1e-15, 2e-15], [30e-6])
    with pytest.raises(MeasureError):
        static_offset([1e-15], [0.0])
    with pytest.raises(MeasureError):
        static_offset([float("nan")], [30e-6])
    with pytest.raises(MeasureError):
        static_offset([], [])
