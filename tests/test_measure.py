"""Measurement functions"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from errclk.measure import (MeasureError, edges, failed_measures, frequency, measures, phase_errors,  # noqa: E402
                            read_raw, settled, spread, spread_over, static_phase_error, supply_power, vector, worst,
                            worst_magnitude)

CASES = Path(__file__).resolve().parent / "cases"
TAU = 1e-9
STEP_AT = 1e-9

RC_DECK = f"""rc step and low-pass
vin in 0 pwl(0 0 {STEP_AT} 0 {STEP_AT + 1e-12} 1) ac 1
r1 in out 1k
c1 out 0 1p
.tran 5p 6n 0 5p
.meas tran tcross when v(out)=0.5 rise=1
.meas tran tnever when v(out)=2 rise=1
.control
run
set filetype=ascii
write rc_ascii.raw
set filetype=binary
write rc_binary.raw
ac dec 5 1e6 1e10
write rc_ac.raw
.endc
.end
"""


# ngspice runs

@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text(RC_DECK)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    # Run ngspice for real, so a missing simulator fails the tests instead of skipping them
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, text=True, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert done.returncode == 0, done.stdout
    return folder, done.stdout


def test_ascii_and_binary_raw_agree(rc_run):
    folder, _ = rc_run
    text = read_raw(folder / "rc_ascii.raw")
    binary = read_raw(folder / "rc_binary.raw")
    assert set(text) == {"time", "v(in)", "v(out)", "i(vin)"}
    assert set(binary) == set(text)
    for name in text:
        assert np.allclose(text[name], binary[name], rtol=1e-12, atol=0)


def test_raw_step_response_matches_rc(rc_run):
    folder, _ = rc_run
    data = read_raw(folder / "rc_binary.raw")
    t, out = vector(data, "time"), vector(data, "v(out)")
    expected = 1 - math.exp(-1)
    assert np.interp(STEP_AT + TAU, t, out) == pytest.approx(expected, rel=2e-3)

    # Check the sign of a source current while it delivers
    current = vector(data, "i(vin)")
    assert np.interp(STEP_AT + TAU, t, current) == pytest.approx(-math.exp(-1) * 1e-3, rel=1e-2)


def test_raw_ac_is_complex_with_real_frequency(rc_run):
    folder, _ = rc_run
    data = read_raw(folder / "rc_ac.raw")
    hertz = vector(data, "frequency")
    assert not np.iscomplexobj(hertz)
    assert hertz[0] == pytest.approx(1e6) and hertz[-1] == pytest.approx(1e10)
    response = 1 / (1 + 2j * math.pi * hertz * TAU)
    assert np.allclose(vector(data, "v(out)"), response, rtol=1e-6, atol=0)


def test_hand_written_ascii_raw():
    data = read_raw(CASES / "ramp_ascii.raw")
    assert list(data) == ["time", "v(ramp)", "i(vdd)"]
    assert np.array_equal(data["v(ramp)"], [0, 0.25, 0.5, 0.75])
    assert np.array_equal(data["time"], [0, 1e-9, 2e-9, 3e-9])

    filtered = read_raw(CASES / "lowpass_ac_ascii.raw")
    assert filtered["frequency"][1] == pytest.approx(1 / (2 * math.pi * TAU))
    assert filtered["v(out)"][1] == 0.5 - 0.5j


def test_second_plot_of_a_raw_file(tmp_path):
    one = (CASES / "ramp_ascii.raw").read_text()
    path = tmp_path / "two.raw"
    path.write_text(one + one.replace("ramp case", "second").replace("2.500000000000000e-01", "9.0e-01"))
    assert read_raw(path, plot=1)["v(ramp)"][1] == 0.9
    assert read_raw(path)["v(ramp)"][1] == 0.25
    with pytest.raises(MeasureError, match="no plot 2"):
        read_raw(path, plot=2)


# Bad raw files

def test_missing_and_empty_raw_raise(tmp_path):
    with pytest.raises(MeasureError, match="no raw file"):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def test_cut_short_raw_raises(rc_run, tmp_path):
    folder, _ = rc_run
    binary = (folder / "rc_binary.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(binary[:-20])
    with pytest.raises(MeasureError, match="cut short"):
        read_raw(tmp_path / "short.raw")

    lines = (CASES / "ramp_ascii.raw").read_text().splitlines()
    (tmp_path / "short_ascii.raw").write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(MeasureError, match="cut short"):
        read_raw(tmp_path / "short_ascii.raw")

    header = binary[:binary.index(b"Variables:")]
    (tmp_path / "header_only.raw").write_bytes(header)
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "header_only.raw")


def test_garbled_raw_raises(tmp_path):
    text = (CASES / "ramp_ascii.raw").read_text()
    cases = {
        "value": text.replace("5.000000000000000e-01", "5.0e-0x"),
        "count": text.replace("No. Variables: 3", "No. Variables: three"),
        "variables": text.replace("\t2\tI(Vdd)\tcurrent\n", ""),
        "points": text.replace("No. Points: 4", "No. Points: 0"),
        "index": text.replace(" 2\t2.000000000000000e-09", " 7\t2.000000000000000e-09"),
        "nan": text.replace("7.500000000000000e-01", "nan"),
        "noise": "this is not a raw file\n",
    }
    for name, garbled in cases.items():
        path = tmp_path / f"{name}.raw"
        path.write_text(garbled)
        with pytest.raises(MeasureError):
            read_raw(path)


def test_absent_vector_is_named():
    data = read_raw(CASES / "ramp_ascii.raw")
    assert vector(data, "V(Ramp)") is data["v(ramp)"]
    with pytest.raises(MeasureError, match=r"v\(clk\)"):
        vector(data, "v(clk)")


# Edges and frequency

def sine(hertz, cycles, points_per_cycle, phase=0.0):
    t = np.arange(cycles * points_per_cycle + 1) / (hertz * points_per_cycle)
    return t, 0.6 + 0.4 * np.sin(2 * math.pi * hertz * t + phase)


def test_frequency_of_a_sampled_sine():
    t, v = sine(3.0e9, 40, 50, phase=0.3)
    assert frequency(t, v, 0.6) == pytest.approx(3.0e9, rel=1e-3)
    assert frequency(t, v, 0.6, start=5e-9) == pytest.approx(3.0e9, rel=1e-3)


def test_frequency_needs_three_edges():
    t, v = sine(1e9, 1.5, 50)
    with pytest.raises(MeasureError, match="three rising edges"):
        frequency(t, v, 0.6)
    with pytest.raises(MeasureError):
        frequency(t, np.zeros_like(t), 0.6)


def test_rising_and_falling_edges_of_an_asymmetric_pulse():
    # High from 1.0 ns to 1.3 ns of every 2 ns, with 40 ps linear edges
    t = np.arange(0, 6e-9, 10e-12)
    phase = t % 2e-9
    v = np.clip(np.minimum((phase - 0.98e-9) / 40e-12, (1.32e-9 - phase) / 40e-12), 0, 1)
    rising = edges(t, v, 0.5, rising=True)
    falling = edges(t, v, 0.5, rising=False)
    assert np.allclose(rising, [1.0e-9, 3.0e-9, 5.0e-9], atol=1e-15)
    assert np.allclose(falling, [1.3e-9, 3.3e-9, 5.3e-9], atol=1e-15)
    assert np.allclose(edges(t, v, 0.5, start=2e-9, stop=4e-9), [3.0e-9], atol=1e-15)


def test_edges_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.2, 1.0])
    assert edges(t, v, 0.6) == pytest.approx([1.5])
    assert len(edges(t, v, 0.6, rising=False)) == 0


def test_hysteresis_rejects_a_glitch():
    t, v = sine(1e9, 4, 200)
    glitch = (t > 1.60e-9) & (t < 1.64e-9)
    v = np.where(glitch, 0.65, v)
    plain = edges(t, v, 0.6, stop=3.5e-9)
    assert len(plain) == 4 and 1.6e-9 < plain[1] < 1.61e-9
    assert np.allclose(edges(t, v, 0.6, hysteresis=0.1), [1e-9, 2e-9, 3e-9], atol=1e-15)


def test_edges_reject_bad_input():
    with pytest.raises(MeasureError):
        edges([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        edges([0, 1, 2], [0, float("nan"), 1], 0.5)
    with pytest.raises(MeasureError):
        edges([0, 2, 1], [0, 1, 0], 0.5)


# Phase comparison

REFERENCE = np.arange(20) * 8e-9 + 1e-9


def test_lagging_feedback_gives_a_positive_error():
    times, errors = phase_errors(REFERENCE, REFERENCE + 37e-12)
    assert np.array_equal(times, REFERENCE)
    assert np.allclose(errors, 37e-12, rtol=1e-9, atol=0)

    _, errors = phase_errors(REFERENCE, REFERENCE - 37e-12)
    assert np.allclose(errors, -37e-12, rtol=1e-9, atol=0)


def test_pairing_skips_far_edges():
    feedback = np.concatenate([[REFERENCE[0] - 5e-9], REFERENCE[5:] + 100e-12])
    times, errors = phase_errors(REFERENCE, feedback)
    assert np.array_equal(times, REFERENCE[5:])
    assert np.allclose(errors, 100e-12, rtol=1e-9, atol=0)
    with pytest.raises(MeasureError, match="half a reference period"):
        phase_errors(REFERENCE, [REFERENCE[-1] + 20e-9])
    with pytest.raises(MeasureError):
        phase_errors(REFERENCE, [])


def test_settled_finds_the_final_run():
    times = np.arange(10) * 8e-9
    errors = np.array([900, -400, 200, -60, 30, 8, -5, 4, -3, 2]) * 1e-12
    locked, start = settled(errors, times, tolerance=10e-12, hold=4)
    assert locked and start == times[5]

    locked, start = settled(errors, times, tolerance=10e-12, hold=6)
    assert not locked and start is None

    errors[-1] = 50e-12
    assert settled(errors, times, tolerance=10e-12, hold=2) == (False, None)
    with pytest.raises(MeasureError):
        settled(errors, times[:-1], 10e-12, 2)


def test_settled_about_a_steady_offset():
    times = np.arange(10) * 8e-9
    errors = np.array([450, 300, 100, -60, -75, -78, -77, -79, -78, -78]) * 1e-12
    assert settled(errors, times, tolerance=5e-12, hold=5, centre=-78e-12) == (True, times[4])
    assert settled(errors, times, tolerance=5e-12, hold=5, centre=78e-12) == (False, None)
    assert settled(-errors, times, tolerance=5e-12, hold=5, centre=78e-12) == (True, times[4])
    drifting = np.linspace(0, 90, 10) * 1e-12
    assert settled(drifting, times, tolerance=5e-12, hold=3, centre=float(np.mean(drifting[-3:])))[0] is False
    with pytest.raises(MeasureError):
        settled(errors, times, 5e-12, 5, centre=float("nan"))


def test_static_phase_error_is_a_magnitude():
    errors = np.array([500, 300, -12, -10, -8]) * 1e-12
    assert static_phase_error(errors, 3) == pytest.approx(10e-12)
    assert static_phase_error(-errors, 3) == pytest.approx(10e-12)
    with pytest.raises(MeasureError):
        static_phase_error(errors, 6)


# Power

def test_supply_power_from_source_currents():
    t = np.linspace(0, 10e-9, 101)
    core = np.full_like(t, -2e-3)
    logic = -1e-3 * (t / 10e-9)
    power = supply_power(t, [(3.3, core), (1.2, logic)], 0, 10e-9)
    assert power == pytest.approx(3.3 * 2e-3 + 1.2 * 0.5e-3, rel=1e-9)
    assert supply_power(t, [(1.2, logic)], 5e-9, 10e-9) == pytest.approx(1.2 * 0.75e-3, rel=1e-9)
    assert supply_power(t, [(1.2, logic)], 2.25e-9, 7.25e-9) == pytest.approx(1.2 * 0.475e-3, rel=1e-9)

    # A source that sinks current gives negative power
    assert supply_power(t, [(3.3, -core)], 0, 10e-9) == pytest.approx(-6.6e-3)


def test_supply_power_rejects_an_empty_window():
    t = np.linspace(0, 10e-9, 101)
    current = np.full_like(t, -1e-3)
    with pytest.raises(MeasureError):
        supply_power(t, [(3.3, current)], 20e-9, 30e-9)
    with pytest.raises(MeasureError):
        supply_power(t, [(3.3, current)], 5e-9, 5e-9)
    with pytest.raises(MeasureError):
        supply_power(t, [], 0, 10e-9)
    with pytest.raises(MeasureError):
        supply_power(t, [(3.3, current[:-1])], 0, 10e-9)


# Worst cases

def test_worst_in_both_orders():
    assert worst({"tt": 1.0, "ss_hot": 3.0}) == ("ss_hot", 3.0)
    assert worst({"ss_hot": 3.0, "tt": 1.0}) == ("ss_hot", 3.0)
    assert worst({"tt": 1.0, "ff_cold": -2.0}, pick=min) == ("ff_cold", -2.0)
    assert worst({"ff_cold": -2.0, "tt": 1.0}, pick=min) == ("ff_cold", -2.0)
    assert worst([4.0, 7.0, 5.0]) == (1, 7.0)
    assert worst([7.0, 4.0, 5.0], pick=min) == (1, 4.0)


def test_worst_magnitude_keeps_the_sign():
    assert worst_magnitude({"tt": 2.0, "ss_hot": -5.0}) == ("ss_hot", -5.0)
    assert worst_magnitude({"ss_hot": -5.0, "tt": 6.0}) == ("tt", 6.0)
    assert spread({"tt": 2.0, "ss_hot": -5.0, "ff_cold": 1.0}) == 7.0


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"tt": 1.0, "ss_hot": float("nan")})
    with pytest.raises(MeasureError):
        worst_magnitude([])


# ngspice logs

def test_measures_from_a_real_log(rc_run):
    _, log = rc_run
    assert failed_measures(log) == ["tnever"]
    found = measures(log, ["tcross"])
    assert found["tcross"] == pytest.approx(STEP_AT + TAU * math.log(2), abs=2e-12)
    with pytest.raises(MeasureError, match="tnever failed"):
        measures(log, ["tcross", "tnever"])
    with pytest.raises(MeasureError, match="absent"):
        measures(log, ["tperiod"])


def test_failed_measure_in_a_control_log():
    log = ("Error: measure  tlock  when(WHEN) : out of interval\n"
           " meas tran tlock when v(vctrl)=1.2 rise=1 failed!\n"
           "tlock               =  2.500000e-07\n"
           "ivdd                =  -1.2e-03 from=  0.000000e+00 to=  1.000000e-06\n")
    assert failed_measures(log) == ["tlock"]
    assert measures(log, ["IVDD"]) == {"IVDD": -1.2e-3}
    with pytest.raises(MeasureError, match="tlock failed"):
        measures(log, ["tlock"])


def test_spread_over_a_ripple_period():
    # Phase error sampled at 125 MHz with 4 ps of 1 MHz ripple on a 20 ps offset
    times = np.arange(0, 2e-6, 8e-9)
    errors = 20e-12 + 4e-12 * np.sin(2 * np.pi * 1e6 * times) + np.where(times < 0.5e-6, 300e-12, 0)
    assert spread_over(times, errors, 1e-6, 2e-6, 120) == pytest.approx(8e-12, rel=0.01)
    assert spread_over(times, -errors, 1e-6, 2e-6, 120) == pytest.approx(8e-12, rel=0.01)
    assert spread_over(times, errors, 0, 2e-6, 120) > 300e-12


def test_spread_over_refuses_a_short_or_empty_window():
    times = np.arange(0, 1e-6, 8e-9)
    with pytest.raises(MeasureError):
        spread_over(times, np.zeros_like(times), 0.9e-6, 1e-6, 125)
    with pytest.raises(MeasureError):
        spread_over(times, np.zeros_like(times), 1e-6, 0.5e-6, 1)
    with pytest.raises(MeasureError):
        spread_over(times, np.zeros(3), 0, 1e-6, 1)
    with pytest.raises(MeasureError):
        spread_over(times, np.full_like(times, np.nan), 0, 1e-6, 1)
