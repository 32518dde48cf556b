"""ring_bias loop-gain figures"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("stability", ROOT / "benches" / "ring" / "stability.py")
stability = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stability)
MeasureError = stability.measure.MeasureError

FREQUENCY = np.logspace(3, 10, 1401)


def two_poles(dc, first, second):
    s = 1j * FREQUENCY
    return dc / ((1 + s / first) * (1 + s / second))


def test_margins_of_a_two_pole_loop():
    print("two poles at 10 kHz and 100 MHz, 60 dB of DC gain")
    crossing, margin, gain_margin = stability.margins(FREQUENCY, two_poles(1000, 1e4, 1e8))
    # |T| = 1 near 10 MHz x sqrt of the root of the quadratic, solved here numerically
    expect = FREQUENCY[np.argmin(np.abs(np.abs(two_poles(1000, 1e4, 1e8)) - 1))]
    assert crossing == pytest.approx(expect, rel=0.01)
    phase = -np.degrees(np.arctan(crossing / 1e4) + np.arctan(crossing / 1e8))
    assert margin == pytest.approx(180 + phase, abs=0.2)
    assert gain_margin == float("inf")


def test_margin_drops_with_a_lower_second_pole():
    print("the second pole moved from 100 MHz down to the 10 MHz gain-bandwidth")
    _, high, _ = stability.margins(FREQUENCY, two_poles(1000, 1e4, 1e8))
    _, low, _ = stability.margins(FREQUENCY, two_poles(1000, 1e4, 1e7))
    assert high > 80
    # fc = 0.786 of the pole for a second pole at the gain-bandwidth, so the margin is 52 degrees
    assert low == pytest.approx(90 - np.degrees(np.arctan(0.786)), abs=0.5)


def test_gain_margin_of_three_poles():
    print("three poles, with the phase through -180 degrees at sqrt(3) times the equal pole")
    s = 1j * FREQUENCY
    gain = 4 / (1 + s / 1e6) ** 3
    _, _, gain_margin = stability.margins(FREQUENCY, gain)
    # At the -180 degree point |T| = 4 / 8
    assert gain_margin == pytest.approx(20 * np.log10(2), abs=0.05)


def test_double_injection_recovers_the_loaded_loop_gain():
    print("voltage and current ratios of a loop with a loading gate, recombined")
    s = 1j * FREQUENCY
    forward = two_poles(1000, 1e4, 1e8)
    driver = 5e3 / (1 + s * 5e3 * 150e-15)
    load = 1 / (s * 45e-15)
    voltage_ratio = forward + driver / load
    current_ratio = (1 + forward) * load / driver
    expected = forward * load / (load + driver)
    assert stability.loop_gain(voltage_ratio, current_ratio) == pytest.approx(expected, rel=1e-9)


def test_margins_refuse_bad_loops():
    print("a loop below unity, one that never falls through it, and a garbled axis")
    with pytest.raises(MeasureError):
        stability.margins(FREQUENCY, two_poles(0.5, 1e4, 1e8))
    with pytest.raises(MeasureError):
        stability.margins(FREQUENCY, np.full(FREQUENCY.shape, 10 + 0j))
    with pytest.raises(MeasureError):
        stability.margins(FREQUENCY[::-1], two_poles(1000, 1e4, 1e8))
    with pytest.raises(MeasureError):
        stability.margins(FREQUENCY[:10], two_poles(1000, 1e4, 1e8))


def test_probe_goes_on_the_replica_gate():
    print("the probe in the project's ring_bias, and a copy without the amplifier line")
    text = (ROOT / "spice" / "ring_bias.spice").read_text()
    probed = stability.probed_bias(text)
    assert "xmab aout rep_probe atail" in probed and "vprobe rep_probe rep dc 0 ac 1" in probed
    with pytest.raises(MeasureError):
        stability.probed_bias(text.replace(stability.PROBED, "xmab aout vref atail"))
