"""Wake run measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from errclk.measure import MeasureError  # noqa: E402
from errclk.wake import (CELLS, WakeError, first_delivery, first_error, half_cycle_peaks, metered_top,  # noqa: E402
                         nearest_band, ports, restart_time)

RING = 3.0e9
STEP = 2e-12
ENABLED = 1e-9
STOP = 40e-9
HALF_PERIOD = 0.5 / RING
REF_EDGES = 0.5e-9 + 8e-9 * np.arange(6)
DIVIDER_RELEASE = 32.7e-9
PFD_RELEASE = 36.7e-9


def ring(envelope, phase=0.3):
    time = np.arange(0, STOP, STEP)
    wave = np.where(time > ENABLED, envelope(time - ENABLED), 0.0) * np.sin(2 * np.pi * RING * time + phase)
    return time, wave


def cells_text():
    return "".join((ROOT / "spice" / f"{name}.spice").read_text() for name in CELLS)


# Restart

def test_half_cycle_peaks_of_a_steady_sine():
    print("peaks of a 0.2 V sine at 3.0 GHz")
    time, wave = ring(lambda t: 0.2 + 0 * t)
    times, peaks = half_cycle_peaks(time, wave, ENABLED)
    assert peaks == pytest.approx(0.2, rel=1e-3)
    assert len(peaks) == pytest.approx(2 * RING * (STOP - ENABLED), abs=3)
    assert np.all(np.diff(times) == pytest.approx(HALF_PERIOD, rel=0.02))


@pytest.mark.parametrize("tau", [2e-9, 4e-9])
def test_restart_of_a_rising_envelope(tau):
    print(f"restart of an envelope rising with {tau * 1e9:.0f} ns")
    time, wave = ring(lambda t: 0.17 * (1 - np.exp(-t / tau)))
    restart, peak = restart_time(time, wave, ENABLED)
    assert peak == pytest.approx(0.17, rel=1e-3)
    assert restart == pytest.approx(tau * np.log(10), abs=HALF_PERIOD)


def test_restart_of_an_overshoot():
    print("restart of a swing that overshoots by half and decays with 5 ns")
    time, wave = ring(lambda t: 0.17 * (1 + 0.5 * np.exp(-t / 5e-9)))
    restart, _ = restart_time(time, wave, ENABLED)
    assert restart == pytest.approx(5e-9 * np.log(5), abs=HALF_PERIOD)


def test_restart_counts_from_the_enable():
    print("the same envelope enabled 3 ns later gives the same restart")
    tau = 3e-9
    time, wave = ring(lambda t: 0.17 * (1 - np.exp(-t / tau)))
    early, _ = restart_time(time, wave, ENABLED)
    late_wave = np.where(time > ENABLED + 3e-9, np.interp(time - 3e-9, time, wave), 0.0)
    late, _ = restart_time(time, late_wave, ENABLED)
    assert late - early == pytest.approx(3e-9, abs=HALF_PERIOD)


def test_restart_refuses_a_stopped_ring():
    print("a ring that never starts")
    time = np.arange(0, STOP, STEP)
    with pytest.raises(MeasureError):
        restart_time(time, np.zeros_like(time), ENABLED)
    with pytest.raises(MeasureError):
        restart_time(time, 1e-3 * np.sin(2 * np.pi * RING * time), ENABLED)


def test_restart_refuses_a_ring_that_stops_or_is_still_rising():
    print("a ring that stops before the end, and one still rising at the end")
    time, wave = ring(lambda t: 0.17 + 0 * t)
    with pytest.raises(MeasureError):
        restart_time(time, np.where(time < STOP - 2e-9, wave, 0.0), ENABLED)
    time, wave = ring(lambda t: 0.17 * t / STOP)
    with pytest.raises(MeasureError):
        restart_time(time, wave, ENABLED)


# First phase error

@pytest.mark.parametrize("error", [0.35e-9, -0.42e-9, 1.1e-9])
def test_first_error_of_either_sign(error):
    print(f"first fb edge {error * 1e12:.0f} ps from the compared edge")
    fb = np.array([REF_EDGES[5] + error, REF_EDGES[5] + error + 8e-9])
    found, compared, first = first_error(REF_EDGES, fb, DIVIDER_RELEASE, PFD_RELEASE)
    assert found == pytest.approx(error, abs=1e-15)
    assert compared == pytest.approx(REF_EDGES[5])
    assert first == pytest.approx(fb[0])


def test_first_error_ignores_edges_before_the_releases():
    print("fb edges while the dividers were held, and reference edges before the PFD release")
    fb = np.array([20e-9, REF_EDGES[5] + 0.2e-9])
    found, compared, _ = first_error(REF_EDGES, fb, DIVIDER_RELEASE, PFD_RELEASE)
    assert found == pytest.approx(0.2e-9, abs=1e-15)
    assert compared == pytest.approx(REF_EDGES[5])


def test_first_error_refuses_missing_or_misplaced_edges():
    print("no fb edge, no reference edge, fb before the PFD release, and a pair too far apart")
    with pytest.raises(MeasureError):
        first_error(REF_EDGES, np.array([20e-9]), DIVIDER_RELEASE, PFD_RELEASE)
    with pytest.raises(MeasureError):
        first_error(REF_EDGES[:5], np.array([41e-9]), DIVIDER_RELEASE, PFD_RELEASE)
    with pytest.raises(MeasureError):
        first_error(REF_EDGES, np.array([35e-9, 43e-9]), DIVIDER_RELEASE, PFD_RELEASE)
    with pytest.raises(MeasureError):
        first_error(REF_EDGES, np.array([REF_EDGES[5] + 4.5e-9]), DIVIDER_RELEASE, PFD_RELEASE)
    with pytest.raises(MeasureError):
        first_error(REF_EDGES, np.array([41e-9]), PFD_RELEASE, DIVIDER_RELEASE)


# Pump turn-on

@pytest.mark.parametrize("sign", [1, -1])
def test_first_delivery_of_a_ramp(sign):
    print(f"a pump current ramping to {sign * 500} uA in 200 ps")
    time = np.arange(0, 2e-9, 1e-12)
    current = sign * 500e-6 * np.clip((time - 1e-9) / 200e-12, 0, 1)
    assert first_delivery(time, current, 0.5e-9, 250e-6) == pytest.approx(1.1e-9, abs=1e-13)


def test_first_delivery_skips_a_glitch_before_the_start():
    print("a current spike before the compared edge is not the turn-on")
    time = np.arange(0, 2e-9, 1e-12)
    current = np.where((time > 0.2e-9) & (time < 0.25e-9), 1e-3, 0.0) + 500e-6 * np.clip((time - 1e-9) / 200e-12, 0, 1)
    assert first_delivery(time, current, 0.5e-9, 250e-6) == pytest.approx(1.1e-9, abs=1e-13)


def test_first_delivery_refuses_a_dead_pump():
    print("a pump that delivers a tenth of its current")
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasureError):
        first_delivery(time, np.full_like(time, 25e-6), 0.0, 250e-6)
    with pytest.raises(MeasureError):
        first_delivery(time, np.ones_like(time), 0.0, 0.0)
    with pytest.raises(MeasureError):
        first_delivery(time, np.ones(5), 0.0, 1e-6)


# Band choice

def test_nearest_band_in_both_orders():
    print("the band nearest 3.0 GHz among three, rising and falling with band number")
    assert nearest_band({8: 2.70e9, 9: 2.94e9, 10: 3.15e9}, 3.0e9) == (9, True)
    assert nearest_band({8: 3.15e9, 9: 2.94e9, 10: 2.70e9}, 3.0e9) == (9, True)
    assert nearest_band({8: 2.70e9, 9: 2.85e9, 10: 2.96e9}, 3.0e9) == (10, False)
    assert nearest_band({8: 2.96e9, 9: 2.85e9, 10: 2.70e9}, 3.0e9) == (8, False)
    assert nearest_band({29: 2.5e9, 30: 2.7e9, 31: 2.9e9}, 3.0e9) == (31, True)
    assert nearest_band({0: 3.2e9, 1: 3.4e9}, 3.0e9) == (0, True)


def test_nearest_band_refuses_gaps():
    print("band runs with a gap, and none at all")
    with pytest.raises(WakeError):
        nearest_band({8: 2.7e9, 10: 3.1e9}, 3.0e9)
    with pytest.raises(WakeError):
        nearest_band({}, 3.0e9)


# Netlist

def test_meters_go_on_both_pump_outputs():
    print("zero-volt meters on the pump outputs of the top level")
    cells = cells_text()
    top = metered_top(cells)
    assert "vmeter_prop vp_prop_meter vp 0" in top
    assert "vmeter_st cpi_st_meter cpi 0" in top
    assert ports(top, "errclk") == ports((ROOT / "spice" / "errclk.spice").read_text(), "errclk")
    assert top.index("vmeter_st") < top.lower().index(".ends")


def test_meters_refuse_a_top_without_its_pump():
    print("a top level that lacks pump_st")
    text = (ROOT / "spice" / "errclk.spice").read_text()
    broken = "\n".join(line for line in text.split("\n") if not line.rstrip().endswith(" pump_st"))
    with pytest.raises(WakeError):
        metered_top(cells_text(), broken)


def test_ports_join_continuation_lines():
    print("ports of a subcircuit over two lines")
    assert ports(".subckt two a b\n+ c d\n.ends\n", "two") == ["a", "b", "c", "d"]
    with pytest.raises(WakeError):
        ports(".subckt two a b\n.ends\n", "three")


def test_instance_nodes_by_port_name():
    print("the loop filter's nodes in the top level, and a cell the top does not hold")
    from errclk.wake import instance_nodes
    cells = cells_text()
    top = metered_top(cells)
    nodes = instance_nodes(top, "loop_filter", cells)
    assert nodes["cpi"] == "cpi" and nodes["vi"] == "vi" and nodes["vp"] == "vp"
    with pytest.raises(WakeError):
        instance_nodes(top, "tspc_missing", cells + ".subckt tspc_missing a b\n.ends\n")


def test_divider_latency_after_the_count():
    print("fb 0.3 ns after the 24th ring edge that follows the release, and a count cut short")
    from errclk.wake import divider_latency
    ring_edges = 1 / RING * np.arange(400)
    release = 1.05e-9
    after = ring_edges[ring_edges > release]
    latency, frequency = divider_latency(ring_edges, after[23] + 0.3e-9, release)
    assert latency == pytest.approx(0.3e-9, abs=1e-15)
    assert frequency == pytest.approx(RING, rel=1e-9)
    with pytest.raises(MeasureError):
        divider_latency(ring_edges, after[10], release)


# Operating-point retries

def fake_runs(monkeypatch, failures):
    from errclk import wake
    decks = []

    def run(deck, folder, minutes=30):
        decks.append(deck)
        if len(decks) <= len(failures):
            raise wake.kit.SimulationError(failures[len(decks) - 1])
        return "log"
    monkeypatch.setattr(wake.kit, "run", run)
    return decks


DECK = "* deck\n.options method=trap klu\n.tran 5p 1n 0 10p\n.control\nrun\n.endc\n.end\n"


def test_a_failed_operating_point_is_seeded_before_the_shunt(monkeypatch):
    from errclk import settling, wake
    print("a failed operating point, then a seeded run")
    monkeypatch.setattr(settling, "supply_seed", lambda deck, folder, minutes, supply: ".nodeset v(a)=1.0")
    wake.aided.clear()
    decks = fake_runs(monkeypatch, ["Error: Transient op failed, timestep too small"])
    assert wake.run(DECK, "folder/run") == "log"
    assert ".nodeset v(a)=1.0\n.options method=trap klu" in decks[1]
    assert "rshunt" not in decks[1]
    assert wake.aided == ["run"]


def test_a_seeded_run_that_fails_gets_the_shunt_and_then_raises(monkeypatch):
    from errclk import settling, wake
    monkeypatch.setattr(wake.start, "run", lambda deck, folder, minutes: pytest.fail("no power-up run expected"))
    monkeypatch.setattr(settling, "supply_seed", lambda deck, folder, minutes, supply: ".nodeset v(a)=1.0")
    decks = fake_runs(monkeypatch, ["Error: Transient op failed"] * 2)
    assert wake.run(DECK, "folder/run") == "log"
    assert ".nodeset v(a)=1.0" in decks[2] and "rshunt=1e9" in decks[2]
    decks = fake_runs(monkeypatch, ["Error: Transient op failed"] * 3)
    with pytest.raises(wake.kit.SimulationError, match="op failed"):
        wake.run(DECK, "folder/run")
    assert len(decks) == 3


def test_a_deck_without_a_supply_seed_takes_its_power_up_seed(monkeypatch):
    from errclk import settling, wake

    def seed(deck, folder, minutes, supply):
        raise wake.kit.SimulationError("Error: Transient op failed")
    monkeypatch.setattr(settling, "supply_seed", seed)
    monkeypatch.setattr(wake.start, "run", lambda deck, folder, minutes: "power-up log")
    wake.aided.clear()
    decks = fake_runs(monkeypatch, ["Error: Transient op failed"])
    assert wake.run(DECK, "folder/run") == "power-up log"
    assert len(decks) == 1 and wake.aided == ["run"]


def test_a_deck_without_a_seed_goes_to_the_shunt(monkeypatch):
    from errclk import settling, wake

    def seed(deck, folder, minutes, supply):
        raise wake.kit.SimulationError("Error: Transient op failed")

    def power_up(deck, folder, minutes):
        raise wake.kit.SimulationError("Error: Transient op failed")
    monkeypatch.setattr(settling, "supply_seed", seed)
    monkeypatch.setattr(wake.start, "run", power_up)
    decks = fake_runs(monkeypatch, ["Error: Transient op failed"])
    assert wake.run(DECK, "folder/run") == "log"
    assert "rshunt=1e9" in decks[1] and ".nodeset" not in decks[1]


PRESET_DECK = DECK.replace(".options", ".ic v(xpll.vi)=1.7430 v(xpll.cpi)=1.7430\n.options")


def test_a_deck_with_a_preset_is_nudged_before_any_seed(monkeypatch):
    from errclk import settling, wake
    print("a failed operating point, then the preset 0.13 mV lower")
    monkeypatch.setattr(settling, "supply_seed", lambda *args: pytest.fail("no seed expected"))
    wake.aided.clear()
    decks = fake_runs(monkeypatch, ["Error: Transient op failed"] * 2)
    assert wake.run(PRESET_DECK, "folder/run") == "log"
    assert ".ic v(xpll.vi)=1.74313 v(xpll.cpi)=1.74313" in decks[1]
    assert ".ic v(xpll.vi)=1.74287 v(xpll.cpi)=1.74287" in decks[2]
    assert wake.aided == ["run"]


def test_nudges_that_fail_lead_to_the_seeds_of_the_deck_as_fitted(monkeypatch):
    from errclk import settling, wake
    seeded = []

    def seed(deck, folder, minutes, supply):
        seeded.append(deck)
        return ".nodeset v(a)=1.0"
    monkeypatch.setattr(settling, "supply_seed", seed)
    decks = fake_runs(monkeypatch, ["Error: Transient op failed"] * (1 + len(settling.TEN_CYCLE_NUDGES)))
    assert wake.run(PRESET_DECK, "folder/run") == "log"
    assert seeded == [PRESET_DECK]
    assert ".ic v(xpll.vi)=1.7430 v(xpll.cpi)=1.7430" in decks[-1] and ".nodeset v(a)=1.0" in decks[-1]
