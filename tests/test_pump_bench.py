"""Pump bench sweeps and checks"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "pump"))

import pump  # noqa: E402
from errclk import start  # noqa: E402
from errclk.measure import MeasureError  # noqa: E402

GRID = np.round(np.arange(0.9, 2.4 + 0.0025, 0.005), 6)


def references(ist, iprop, points=5, suffix=""):
    return {f"i(vmeter_ist{suffix})": np.full(points, ist), f"i(vmeter_iprop{suffix})": np.full(points, iprop)}


def test_references_near_m_times_10_ua_pass():
    print("60 uA at M = 6, 40 uA at M = 4")
    pump.check_references(references(60e-6, 57e-6), "up")
    pump.check_references(references(40e-6, 40e-6), "up_m4", m=4)
    pump.check_references(references(60e-6, 60e-6, suffix="_lock0"), "lock0", suffix="_lock0")


def test_a_reference_in_the_low_state_or_too_high_fails_on_either_line():
    for ist, iprop in ((7.2e-6, 60e-6), (60e-6, 7.2e-6), (95e-6, 60e-6), (60e-6, 95e-6)):
        print(f"ist {ist * 1e6:.1f} uA, iprop {iprop * 1e6:.1f} uA")
        with pytest.raises(MeasureError):
            pump.check_references(references(ist, iprop), "up")
    with pytest.raises(MeasureError):
        pump.check_references(references(65e-6, 40e-6), "up_m4", m=4)


def test_a_dip_inside_a_run_fails():
    data = references(60e-6, 60e-6, points=100)
    data["i(vmeter_ist)"][50] = 1e-6
    with pytest.raises(MeasureError):
        pump.check_references(data, "wake_up")


def test_references_missing_from_a_run_fail():
    with pytest.raises(MeasureError):
        pump.check_references({"i(vmeter_ist)": np.full(3, 60e-6)}, "up")
    with pytest.raises(MeasureError):
        pump.check_references(references(60e-6, 60e-6), "lock0", suffix="_lock0")


def triangle(begin, ramp, points=2001):
    low, high = pump.RAMP_SPAN
    time = np.linspace(begin, begin + 2 * ramp, points)
    rising = time <= begin + ramp
    voltage = np.where(rising, low + (high - low) * (time - begin) / ramp,
                       high - (high - low) * (time - begin - ramp) / ramp)
    return time, voltage, np.where(rising, 1.0, -1.0) * (high - low) / ramp


def test_ramp_average_leaves_out_a_capacitive_current():
    print("30 uA a volt plus 2 pF on a ramp of 1.7 V in 1 us")
    time, voltage, slope = triangle(1e-6, 1e-6)
    current = 30e-6 * voltage + 2e-12 * slope
    mean, half = pump.ramp_average(time, voltage, current, 1e-6, 1e-6, GRID, "case")
    assert mean == pytest.approx(30e-6 * GRID, rel=1e-6)
    assert half == pytest.approx(np.full(GRID.shape, 2e-12 * 1.7e6), rel=1e-6)


def test_ramp_average_refuses_a_ramp_that_misses_the_grid_or_runs_outside_the_run():
    time, voltage, _ = triangle(0.0, 1e-6)
    with pytest.raises(MeasureError):
        pump.ramp_average(time, np.clip(voltage, 0.8, 2.0), voltage, 0.0, 1e-6, GRID, "short")
    with pytest.raises(MeasureError):
        pump.ramp_average(time, voltage, voltage, 5e-6, 1e-6, GRID, "late")


def test_stair_levels_read_the_end_of_each_hold():
    time = np.linspace(0, len(pump.STAIRS) * pump.STAIR_HOLD, 3001)
    # out moves just after each hold ends, as the deck's edges do
    index = np.clip(np.ceil(time / pump.STAIR_HOLD - 1e-6).astype(int) - 1, 0, len(pump.STAIRS) - 1)
    voltage = np.array(pump.STAIRS)[index]
    # a current that settles within each hold, to 1 pA a volt
    current = 1e-12 * voltage + 1e-9 * np.exp(-(time - index * pump.STAIR_HOLD) / 5e-9)
    outs, means = pump.stair_levels(time, voltage, current, 0.0, "case")
    assert list(outs) == list(pump.STAIRS)
    assert means == pytest.approx(1e-12 * np.array(pump.STAIRS), rel=1e-3)
    with pytest.raises(MeasureError):
        pump.stair_levels(time, voltage + 0.01, current, 0.0, "off level")


def test_segments_run_in_order_and_settle_longer_after_a_change_of_m():
    plan = pump.segments()
    names = [segment["name"] for segment in plan]
    assert names[:5] == ["up", "dn", "idle", "standby", "leakage"] and "dn_m8" in names
    for before, after in zip(plan, plan[1:]):
        assert after["begin"] == pytest.approx(before["end"])
        settle = after["sweep"] - after["begin"]
        assert settle == pytest.approx(pump.SETTLE_M if after["msel"] != before["msel"] else pump.SETTLE_STATE)
    assert [segment["name"] for segment in pump.segments(mismatch_only=True)] == ["up", "dn"]


def test_sweep_deck_starts_from_the_power_up_with_the_pumps_disabled():
    plan = pump.segments()
    text = pump.sweep_deck("* header", "* cells", 3.3, plan)
    assert "step_limit" in text and "uic" in text
    assert not re.search(r"(?im)^\.(nodeset|ic)\b|rshunt|gmin", text)
    enable = re.search(r"(?m)^ven en 0 pwl\((.*)\)", text).group(1).split()
    # low until the sequence starts, then enabled for the first sweep
    assert enable[1] == "0" and float(enable[-4]) >= start.READY - start.EDGE
    times = [float(value) for value in enable[0::2]]
    assert times == sorted(times)
    out = re.search(r"(?m)^vout out 0 pwl\((.*)\)", text).group(1).split()
    levels = [float(value) for value in out[1::2]]
    assert min(levels[3:]) == pytest.approx(pump.RAMP_SPAN[0]) and max(levels) == pytest.approx(pump.RAMP_SPAN[1])


def test_transient_deck_holds_five_copies_on_their_own_levels():
    text = pump.transient_deck("* header", "* cells", 3.3, 1.6)
    for name, level in (("wake_up", 1.6), ("wake_dn", 1.6), ("lock0", 1.3), ("lock1", 1.6), ("lock2", 1.9)):
        assert re.search(rf"(?m)^vout_{name} out_{name} 0 pwl\(.* {level:.4f}\)$", text), name
        assert f"xst_{name} " in text and f"xbias_{name} " in text
    assert "rdrive_up_wake_up drive_wake up_wake_up" in text
    assert "rdrive_dn_wake_up drive_low dn_wake_up" in text
    assert "rdrive_dnb_lock1 drive_pulseb dnb_lock1" in text
