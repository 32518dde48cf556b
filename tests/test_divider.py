"""Divider chain checks"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches" / "divider"))

import divider  # noqa: E402
from errclk import kit  # noqa: E402
from errclk.measure import MeasureError, edges  # noqa: E402

FREQUENCY = 5e9
MSEL = 2
VDD_LOGIC = 1.2


def square(time, period, delay, high=1.0, low=0.0, duty=0.5):
    phase = np.mod(time - delay, period) / period
    return np.where(phase < duty, high, low)


def chain_data(dropped=None, scale=None, glitch=None, stop_cycles=120):
    """Waveforms of a chain that divides exactly, with an optional fault in one stage."""
    period = 1 / FREQUENCY
    time = np.arange(0, stop_cycles * period, period / 100)
    data = {"time": time,
            "v(ringp)": 3.2 + 0.1 * np.sin(2 * np.pi * FREQUENCY * time),
            "v(ringn)": 3.2 - 0.1 * np.sin(2 * np.pi * FREQUENCY * time)}
    for name, ratio in divider.ratios(MSEL).items():
        if name == scale:
            ratio //= 2
        wave = square(time, ratio * period, 0.3 * period)
        if name == dropped:
            # hold the stage low for one whole extra period
            late = (time > 60 * period) & (time < 60 * period + ratio * period)
            wave = np.where(late, 0.0, wave)
        if name == glitch:
            spike = (time > 70.2 * period) & (time < 70.25 * period)
            wave = np.where(spike, 1.0 - wave, wave)
        if name.startswith("div"):
            data[f"v({name}p)"] = 3.1 + 0.2 * wave
            data[f"v({name}n)"] = 3.3 - 0.2 * wave
        else:
            data[f"v({name})"] = VDD_LOGIC * wave
    return data


def judge(data):
    period = 1 / FREQUENCY
    return divider.stage_counts(data, FREQUENCY, MSEL, VDD_LOGIC, 10 * period, 110 * period)


# Stage counts

def test_exact_division_counts_in_every_stage():
    result = judge(chain_data())
    assert set(result) == {"div1", "div2", "clk4", "fb", "fb2"}
    assert all(result.values())


@pytest.mark.parametrize("stage", ["div1", "clk4", "fb", "fb2"])
def test_dropped_pulse_fails_only_its_stage(stage):
    result = judge(chain_data(dropped=stage))
    assert not result[stage]
    assert all(good for name, good in result.items() if name != stage)


@pytest.mark.parametrize("stage", ["div2", "fb"])
def test_half_ratio_fails(stage):
    assert not judge(chain_data(scale=stage))[stage]


def test_runt_edge_fails():
    assert not judge(chain_data(glitch="clk4"))["clk4"]


def test_missing_stage_vector_raises():
    data = chain_data()
    del data["v(fb2)"]
    with pytest.raises(MeasureError):
        judge(data)


def test_run_short_of_the_window_raises():
    with pytest.raises(MeasureError, match="before the window end"):
        judge(chain_data(stop_cycles=80))


def test_source_at_another_frequency_raises():
    period = 1 / FREQUENCY
    with pytest.raises(MeasureError, match="source runs"):
        divider.stage_counts(chain_data(), 1.05 * FREQUENCY, MSEL, VDD_LOGIC, 10 * period, 110 * period)


def test_judging_waits_for_a_late_clk4():
    period = 1 / FREQUENCY
    data = chain_data()
    late = data["time"] < 30 * period
    data["v(clk4)"] = np.where(late, 0.0, data["v(clk4)"])
    start, restart = divider.judging_start(data, VDD_LOGIC, 2 * period, 10 * period, FREQUENCY)
    assert restart == pytest.approx(28 * period, abs=0.05 * period)
    assert start == pytest.approx(46 * period, abs=0.05 * period)


def test_judging_keeps_the_planned_start_for_a_prompt_clk4():
    period = 1 / FREQUENCY
    start, _ = divider.judging_start(chain_data(), VDD_LOGIC, 0.1 * period, 20 * period, FREQUENCY)
    assert start == pytest.approx(20 * period)


def test_judging_without_clk4_raises():
    data = chain_data()
    data["v(clk4)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="never rose"):
        divider.judging_start(data, VDD_LOGIC, 0.0, 0.0, FREQUENCY)


# lv peak

def lv_data(order):
    values = {"v(xdivm.next_b_p2)": 1.31, "v(xfb2.x_p)": 1.25, "v(xcmos.gp)": 0.9,
              "v(xcml1.mp)": 3.3, "v(xcmos.xccp.1)": 3.3, "v(xdivm.xq.t)": 40.0, "v(fb)": 1.2}
    values |= {f"v({net})": 0.4 for net in divider.LV_CML_NETS}
    values["v(xcml2.rst)"] = 1.21
    items = list(values.items())
    if order:
        items.reverse()
    return {name: np.array([0.0, value, 0.5]) for name, value in items}


@pytest.mark.parametrize("order", [False, True])
def test_lv_peak_takes_the_highest_lv_net_in_either_order(order):
    peak, net = divider.lv_peak(lv_data(order))
    assert peak == pytest.approx(1.31)
    assert net == "xdivm.next_b_p2"


def test_lv_peak_sees_top_level_nets():
    data = lv_data(False)
    data["v(fb2)"] = np.array([0.0, 1.4])
    assert divider.lv_peak(data) == (pytest.approx(1.4), "fb2")


@pytest.mark.parametrize("order", [False, True])
def test_lv_peak_sees_the_lv_nets_of_the_cml_stages_in_either_order(order):
    print("lv peak on the reset inverter of the second cml_div2")
    data = lv_data(order)
    data["v(xcml2.rst)"] = np.array([0.0, 1.36, 0.0])
    assert divider.lv_peak(data) == (pytest.approx(1.36), "xcml2.rst")
    data["v(xcml1.mswitch)"] = np.array([0.0, 1.5, 0.0])
    assert divider.lv_peak(data) == (pytest.approx(1.5), "xcml1.mswitch")


def test_lv_peak_without_a_cml_lv_net_raises():
    print("lv peak with a tail switch drain of the first cml_div2 not saved")
    data = lv_data(False)
    del data["v(xcml1.sswitch)"]
    with pytest.raises(MeasureError, match="xcml1.sswitch"):
        divider.lv_peak(data)
    assert divider.lv_peak(data, divider.LOAD_INSTANCES + divider.LV_INSTANCES, (), ())[1] == "xdivm.next_b_p2"


def test_lv_peak_without_lv_nodes_raises():
    with pytest.raises(MeasureError):
        divider.lv_peak({"time": np.array([0.0, 1.0]), "v(xcml1.mp)": np.array([3.3, 3.3])})


# Ring drive

def ring_data(frequency=4e9, amplitude=0.1, high_centre=3.15):
    time = np.arange(0, 3e-9, 1e-13)
    wave = amplitude * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "v(ringp)": high_centre + wave, "v(ringn)": high_centre - wave}


def test_ring_drive_of_a_sine():
    drive = divider.ring_drive(ring_data(), 1e-9)
    assert drive["frequency"] == pytest.approx(4e9, rel=1e-3)
    assert drive["high"] == pytest.approx(3.25, abs=0.002)
    assert drive["low"] == pytest.approx(3.05, abs=0.002)

    # a sine spends 2 asin(0.6) / omega between 20 % and 80 % of its swing
    assert drive["edge"] == pytest.approx(2 * math.asin(0.6) / (2 * np.pi * 4e9), rel=0.01)


def test_ring_drive_of_a_stopped_ring_raises():
    with pytest.raises(MeasureError):
        divider.ring_drive(ring_data(amplitude=0.005), 1e-9)


def test_ring_drive_of_a_short_run_raises():
    with pytest.raises(MeasureError):
        divider.ring_drive(ring_data(), 5e-9)


def test_ring_drive_reads_the_named_ring():
    data = ring_data()
    data = {"time": data["time"], "v(pr1)": data["v(ringp)"], "v(nr1)": data["v(ringn)"]}
    assert divider.ring_drive(data, 1e-9, ("v(pr1)", "v(nr1)"))["frequency"] == pytest.approx(4e9, rel=1e-3)
    with pytest.raises(MeasureError):
        divider.ring_drive(data, 1e-9)


# Band and timing

@pytest.mark.parametrize("first, band", [(7.55e9, 16), (4.555e9, 31), (2.7e9, 31), (5.0e9, 16)])
def test_top_band(first, band):
    assert divider.top_band(first) == band


@pytest.mark.parametrize("first", [0.0, float("nan"), -1e9])
def test_top_band_refuses_a_bad_frequency(first):
    with pytest.raises(MeasureError):
        divider.top_band(first)


DRIVE = {"high": 3.2, "low": 3.0, "edge": 30e-12}


def test_chain_timing_ends_off_the_step_grid():
    step, release, start, end, stop = divider.chain_timing(5e9, MSEL, DRIVE)
    assert step == divider.MAX_STEP
    assert stop > end
    assert (stop / step) % 1 == pytest.approx(0.5, abs=1e-6)
    assert end - start == pytest.approx((2 * 48 + 1) / 5e9)
    assert start == pytest.approx(release + 1 / 5e9 + divider.RESTART_SETTLE)


def test_chain_timing_steps_fifty_a_cycle_at_high_frequency():
    step, *_ = divider.chain_timing(8.4e9, MSEL, DRIVE)
    assert step == pytest.approx(1 / (50 * 8.4e9))


def test_chain_timing_settles_whole_fb2_periods_when_asked():
    _, release, start, _, _ = divider.chain_timing(2e9, MSEL, DRIVE, settle_periods=2)
    assert start == pytest.approx(release + 0.5e-9 + 96 / 2e9)


@pytest.mark.parametrize("frequency", [2e9, 5.03e9, 8.41e9, 12e9])
def test_release_falls_midway_down_a_falling_ramp(frequency):
    period, ramp = 1 / frequency, divider.ramp_time(frequency, DRIVE)
    release = divider.release_time(frequency)
    start = period / 2 + ramp / 2
    phase = (release - start) % period
    assert release >= divider.RESET_RELEASE
    assert release < divider.RESET_RELEASE + period
    assert phase == pytest.approx(period / 2 - ramp / 2, rel=1e-6)


def test_ramp_is_capped_at_high_frequency():
    assert divider.ramp_time(5e9, DRIVE) == pytest.approx(50e-12)
    assert divider.ramp_time(12e9, DRIVE) == pytest.approx(0.4 / 12e9)


# Duty and swing

@pytest.mark.parametrize("fraction", [0.3, 0.7])
def test_duty_of_a_known_square(fraction):
    time = np.arange(0, 20e-9, 1e-12)
    data = {"time": time, "v(clk4)": square(time, 1e-9, 0.25e-9, high=VDD_LOGIC, duty=fraction)}
    assert divider.duty(data, VDD_LOGIC, 2e-9, 18e-9) == pytest.approx(fraction, abs=0.002)


def test_duty_of_a_stopped_clock_raises():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasureError):
        divider.duty({"time": time, "v(clk4)": np.zeros_like(time)}, VDD_LOGIC, 0, 5e-9)


def test_swing_in_window():
    data = ring_data()
    assert divider.swing(data, 1e-9, 2e-9) == pytest.approx(0.2, abs=0.002)


# Source

def pulse_wave(lines, time):
    """The waveform of a level source and a pulse in series, from the two source lines."""
    level = float(lines[0].split()[-1])
    fields = [float(value) for value in lines[1].split("pulse(")[1].rstrip(")").split()]
    _, amplitude, delay, rise, fall, width, period = fields
    phase = np.mod(time - delay, period)
    shape = np.clip(phase / rise, 0, 1) - np.clip((phase - rise - width) / fall, 0, 1)
    return level + amplitude * np.where(time < delay, 0.0, shape)


def test_ring_source_falls_through_its_middle_at_whole_periods():
    period, ramp = 200e-12, 40e-12
    lines = divider.ring_source("ring_p", "ring_source_p", 3.2, 3.0, period, ramp)
    assert lines[0].startswith("vring_p_level ring_p_level 0 ") and "ring_source_p ring_p_level pulse(0 " in lines[1]
    time = np.arange(0, 10 * period, 1e-14)
    wave = pulse_wave(lines, time)
    assert wave[0] == pytest.approx(3.2) and wave.min() == pytest.approx(3.0)
    falls = edges(time, wave, 3.1, rising=False)
    assert falls == pytest.approx(period * np.arange(1, len(falls) + 1), abs=2e-14)
    assert np.mean(wave[time > period] > 3.1) == pytest.approx(0.5, abs=0.01)


def test_ring_sources_of_a_pair_are_complementary():
    period, ramp = 200e-12, 40e-12
    time = np.arange(0, 5 * period, 1e-14)
    positive = pulse_wave(divider.ring_source("ring_p", "ring_source_p", 3.2, 3.0, period, ramp), time)
    negative = pulse_wave(divider.ring_source("ring_n", "ring_source_n", 3.0, 3.2, period, ramp), time)
    assert positive + negative == pytest.approx(np.full(time.shape, 6.2))


# Power-up start

def test_chain_deck_starts_from_the_power_up_in_reset():
    from errclk import start
    print("chain deck: one 1.2 V reset, low through the power-up, released after it")
    drive = {"high": 3.2, "low": 3.0, "edge": 30e-12}
    text = start.deck(divider.chain_deck("* models", 5e9, drive, MSEL, 5e-10, 1e-8, 3e-12))
    assert "step_limit" in text and " uic" in text and "rshunt" not in text
    lines = text.split("\n")
    resets = [line for line in lines if line.startswith("vrst")]
    assert len(resets) == 1 and resets[0].startswith("vrstn rst_n_source 0 pwl(")
    points = resets[0].split("pwl(")[1].rstrip(")").split()
    assert set(points[1:-2:2]) == {"0"} and points[-1] == "{vdd_logic}"
    assert float(points[-2]) == pytest.approx(start.READY + 5e-10 + 1 / 5e9)
    assert "rrstn rst_n_source rst_n 1k" in lines
    assert "{vdd}" not in resets[0]


def instance_nodes(text, name):
    line = next(line for line in text.split("\n") if line.split()[:1] == [name])
    return line.split()[1:-1]


def test_chain_deck_wires_the_stages_as_the_top_level():
    print("chain deck: both cml_div2 and cml_to_cmos on the top level's nets, one reset for every divider")
    drive = {"high": 3.2, "low": 3.0, "edge": 30e-12}
    text = divider.chain_deck("* models", 5e9, drive, MSEL, 5e-10, 1e-8, 3e-12)
    top = (ROOT / "spice" / "errclk.spice").read_text()
    renamed = {"div_rst_n": "rst_n", "vss": "0"}
    for instance, placed in (("xdiv1", "xcml1"), ("xdiv2", "xcml2"), ("xcmos", "xcmos")):
        signals = instance_nodes(top, instance)
        wanted = [renamed.get(node, node) for node in signals]
        found = instance_nodes(text, placed)
        supplies = {"vdd", "vdd_logic"}
        assert len(found) == len(wanted), instance
        assert [node for node, top_node in zip(found, signals) if top_node not in supplies] == \
               [node for node, top_node in zip(wanted, signals) if top_node not in supplies], instance
    assert instance_nodes(text, "xcml1")[6:8] == ["vdd_cml", "vdd_cml_logic"]
    assert instance_nodes(text, "xdivm")[4] == "rst_n" and instance_nodes(text, "xfb2")[1] == "rst_n"
    assert "div_rst" not in text


def test_cml_power_takes_both_of_its_supplies():
    print("cml_div2 power from 2 mA at 3.3 V and 50 uA at 1.2 V")
    time = np.linspace(0, 1e-9, 11)
    data = {"time": time, "i(vcml)": np.full(11, -2e-3), "i(vcml_logic)": np.full(11, -50e-6),
            "i(vcmos)": np.full(11, -0.1e-3), "i(vtspc)": np.full(11, -40e-6)}
    power = divider.powers(data, 3.3, 1.2, 0.1e-9, 0.9e-9)
    assert power["cml_div2"] == pytest.approx(6.6e-3 + 60e-6)
    assert power["cml_to_cmos"] == pytest.approx(0.12e-3)
    assert power["tspc"] == pytest.approx(48e-6)
    del data["i(vcml_logic)"]
    with pytest.raises(MeasureError):
        divider.powers(data, 3.3, 1.2, 0.1e-9, 0.9e-9)


def test_duty_deck_holds_the_second_stage_on_one_logic_reset():
    import duty
    print("duty deck: the second cml_div2 with rest on outn, one 1.2 V reset through 1 kohm")
    text = duty.deck("* header", "* cells", Path("cml_to_cmos.spice"), 3.3, 0.75e9)
    lines = text.split("\n")
    assert "xcml inp inn rst_n div2n div2p div2n vdd_cml vdd_logic 0 cml_div2" in lines
    assert "rrstn rst_n_source rst_n 1k" in lines
    resets = [line for line in lines if line.startswith("vrst")]
    assert len(resets) == 1 and "{vdd}" not in resets[0]
    assert resets[0].split("pwl(")[1].split()[1] == "0"
    assert any(line.startswith("vlogic vdd_logic 0 pwl(0 0 ") for line in lines)


# Bench

def test_check_fails_without_its_models(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "absent_header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent_cells.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3", SIGNOFF_VDD_LOGIC="1.2")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "divider" / "check.py")], cwd=ROOT,
                          env=environment, text=True, capture_output=True, timeout=300)
    assert done.returncode != 0
    assert "stages_wrong" not in done.stdout


def test_check_fails_without_vdd_logic(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3")
    environment.pop("SIGNOFF_VDD_LOGIC", None)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "divider" / "check.py")], cwd=ROOT,
                          env=environment, text=True, capture_output=True, timeout=300)
    assert done.returncode != 0
    assert "supply" in done.stderr
