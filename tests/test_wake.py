"""Wake run measurements"""

import re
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


# Release path

def release_waves(level_up=0.45e-9, div2_start=0.0, clk4_late=0.0, step=1e-12, stop=48e-9):
    """Ideal waves of a release at 32.7 ns: the CML reset falls level_up later, div1 toggles 30 ps
    after each falling ring edge, div2 on every second toggle, clk4 after every second div2 rise."""
    time = np.arange(30e-9, stop, step)
    released = 32.7e-9
    cml = released + level_up
    reset_high = np.where(time < cml, 3.3, 0.0)
    ring = np.sin(2 * np.pi * RING * time)
    falls = (np.arange(1, 200) - 0.5) / RING
    counted = falls[falls > cml]
    div1_edges = counted + 30e-12
    div2_edges = div1_edges[::2][int(div2_start):] + 20e-12
    clk4_edges = div2_edges[::2] + 0.25e-9 + clk4_late

    def toggling(edges, low, high):
        count = np.searchsorted(edges, time)
        return np.where(count % 2 == 0, low, high)
    div1 = toggling(div1_edges, -0.35, 0.35)
    div2 = toggling(div2_edges, -0.35, 0.35)
    clk4 = np.zeros_like(time)
    for edge in clk4_edges:
        clk4[(time >= edge) & (time < edge + 2 / RING)] = 1.2
    return time, reset_high, div1, div2, clk4, ring, released, counted


def test_release_path_times_each_stage():
    from errclk.wake import release_path
    print("level_up 450 ps, div1 30 ps after a ring edge, div2 20 ps after div1, clk4 250 ps after div2")
    time, reset_high, div1, div2, clk4, ring, released, counted = release_waves()
    first_fb = released + 9e-9
    path = release_path(time, reset_high, div1, div2, clk4, ring, released, first_fb, 3.3, 1.2)
    assert path["level_up_s"] == pytest.approx(0.45e-9, abs=2e-12)
    assert path["ring_edge_s"] == pytest.approx(counted[0] - released - 0.45e-9, abs=2e-12)
    assert path["div1_s"] == pytest.approx(counted[0] + 30e-12 - released, abs=2e-12)
    assert path["div2_s"] - path["div1_s"] == pytest.approx(20e-12, abs=2e-12)
    assert path["clk4_s"] - path["div2_s"] == pytest.approx(0.25e-9, abs=2e-12)
    assert path["clk4_before_fb"] == np.sum(counted[::4] + 0.3e-9 <= first_fb) == 7


def test_release_path_shows_a_slow_level_up_and_lost_clk4_pulses():
    from errclk.wake import release_path
    print("level_up 650 ps against 300 ps, and clk4 starting two div2 cycles late")
    early = release_path(*release_waves(level_up=0.3e-9)[:7], 32.7e-9 + 9e-9, 3.3, 1.2)
    late = release_path(*release_waves(level_up=0.65e-9, div2_start=4)[:7], 32.7e-9 + 9e-9, 3.3, 1.2)
    assert late["level_up_s"] - early["level_up_s"] == pytest.approx(0.35e-9, abs=2e-12)
    assert late["clk4_s"] - early["clk4_s"] > 4 / RING
    assert late["clk4_before_fb"] < early["clk4_before_fb"]


def test_release_path_refuses_a_stage_that_never_moves():
    from errclk.wake import release_path
    print("a CML reset that stays high, a dead second stage, and clk4 only after fb")
    time, reset_high, div1, div2, clk4, ring, released, _ = release_waves()
    with pytest.raises(MeasureError, match="CML reset"):
        release_path(time, np.full_like(time, 3.3), div1, div2, clk4, ring, released, 45e-9, 3.3, 1.2)
    with pytest.raises(MeasureError, match="second cml_div2"):
        release_path(time, reset_high, div1, np.full_like(time, -0.35), clk4, ring, released, 45e-9, 3.3, 1.2)
    with pytest.raises(MeasureError, match="clk4"):
        release_path(time, reset_high, div1, div2, clk4, ring, released, 33.3e-9, 3.3, 1.2)


def test_probes_name_the_release_path_in_the_top_level():
    from errclk.wake import probes
    print("the CML reset, both cml_div2 outputs and clk4 of the errclk top level")
    cells = cells_text()
    found = probes(metered_top(cells), cells)
    assert found == {"reset_high": "xpll.div_rst_h", "div1p": "xpll.div1p", "div1n": "xpll.div1n",
                     "div2p": "xpll.div2p", "div2n": "xpll.div2n", "clk4": "xpll.clk4"}


def test_ring_on_target_within_one_and_a_half_percent():
    from errclk.wake import ring_on_target
    print("2.976 and 3.04 GHz pass, 2.95 and 3.05 GHz and no figure fail")
    assert ring_on_target(2.976e9) == pytest.approx(2.976e9)
    assert ring_on_target(3.04e9) == pytest.approx(3.04e9)
    for frequency in (2.95e9, 3.05e9, float("nan")):
        with pytest.raises(MeasureError):
            ring_on_target(frequency)


# Presets and pump currents

def test_preset_held_within_five_millivolts():
    from errclk import start
    from errclk.wake import preset_held
    print("v_i 3 mV above and below its preset passes, 6 mV fails")
    time = start.READY + np.linspace(0, 5e-9, 51)
    for offset in (3e-3, -3e-3):
        assert preset_held(time, np.full(51, 1.5 + offset), 1.5) == pytest.approx(1.5 + offset)
    for offset in (6e-3, -6e-3):
        with pytest.raises(MeasureError, match="from its preset"):
            preset_held(time, np.full(51, 1.5 + offset), 1.5)


def test_preset_held_refuses_a_missing_or_late_trace():
    from errclk import start
    from errclk.wake import preset_held
    time = start.READY + np.linspace(0, 5e-9, 51)
    with pytest.raises(MeasureError):
        preset_held(time, np.full(50, 1.5), 1.5)
    with pytest.raises(MeasureError):
        preset_held(time, np.full(51, np.nan), 1.5)
    with pytest.raises(MeasureError, match="start of the sequence"):
        preset_held(time + 1e-9, np.full(51, 1.5), 1.5)
    with pytest.raises(MeasureError):
        preset_held([], [], 1.5)


def test_settled_current_averages_the_last_window():
    from errclk.wake import settled_current
    print("a current that settles to 600 uA sourcing, then -580 uA sinking")
    time = np.linspace(0, 40e-9, 4001)
    current = np.where(time < 20e-9, 600e-6 * (1 - np.exp(-time / 1e-9)), -580e-6)
    assert settled_current(time, current, 20e-9 - 1e-12) == pytest.approx(600e-6, rel=1e-6)
    assert settled_current(time, current, 40e-9) == pytest.approx(-580e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        settled_current(time, current, 60e-9 + 10e-9)
    with pytest.raises(MeasureError):
        settled_current(time, np.full_like(time, np.nan), 40e-9)


# Band pick on ring runs

def fake_rings(monkeypatch, law):
    """ring_runs.run replaced by one whose rings follow law(band, vi, vp), vmid at 1.62 V."""
    from errclk import wake
    from errclk.ring_runs import RingResult
    decks = []

    def run(header, cells, folder, rings, fastest, slowest, title=""):
        decks.append((Path(folder).name, list(rings), fastest, slowest))
        found = []
        for ring in rings:
            vi = 1.62 if ring.vi is None else ring.vi
            vp = 1.62 if ring.vp is None else ring.vp
            found.append(RingResult(ring=ring, frequency_hz=law(ring.band, vi, vp), swing_v=0.3, vi_v=vi, vp_v=vp,
                                    drift=0.0))
        return found, 10.0
    monkeypatch.setattr(wake.ring_runs, "run", run)
    return decks


def grid(band, vi, vp):
    return 1.0e9 + 0.214e9 * band - 0.7e9 * (vi - 1.62) - 0.35e9 * (vp - 1.62)


def test_band_pick_finds_the_nearest_band_and_its_gains(monkeypatch):
    from errclk.wake import pick_band
    print("a grid of 214 MHz a band, K_I -700 MHz/V and K_P -350 MHz/V")
    decks = fake_rings(monkeypatch, grid)
    pick = pick_band("", "", "folder", vp_gain=True, report=print)
    assert pick.band == 9 and pick.f_mid == pytest.approx(grid(9, 1.62, 1.62))
    assert pick.k_i == pytest.approx(-0.7e9, rel=1e-9) and pick.k_p == pytest.approx(-0.35e9, rel=1e-9)
    assert pick.vmid == pytest.approx(1.62) and pick.decks == len(decks) == 2
    for _, rings, fastest, slowest in decks:
        frequencies = [grid(ring.band, ring.vi or 1.62, ring.vp or 1.62) for ring in rings]
        assert slowest < min(frequencies) and fastest > max(frequencies)


def test_band_pick_measures_the_gains_on_the_band_it_chooses(monkeypatch):
    from errclk.wake import pick_band
    print("bands that slow down above band 8, so the first estimate lies one band too high")

    def bent(band, vi, vp):
        return grid(band, vi, vp) - (0.08e9 * (band - 8) if band > 8 else 0.0) + (0.1e9 if band > 16 else 0.0)
    decks = fake_rings(monkeypatch, bent)
    pick = pick_band("", "", "folder", report=print)
    chosen = min(range(32), key=lambda band: abs(bent(band, 1.62, 1.62) - 3.0e9))
    assert pick.band == chosen
    assert pick.k_i == pytest.approx(-0.7e9, rel=1e-9) and pick.k_p is None
    gains = [ring for _, rings, _, _ in decks for ring in rings if ring.vi is not None]
    assert {ring.band for ring in gains[-2:]} == {chosen}


def test_band_pick_refuses_a_grid_that_does_not_rise(monkeypatch):
    from errclk.wake import pick_band
    fake_rings(monkeypatch, lambda band, vi, vp: grid(31 - band, vi, vp))
    with pytest.raises(WakeError):
        pick_band("", "", "folder", report=print)


def table_of(bands, vi_bands, law=grid, vmid=1.62):
    from errclk.model import RingTable
    runs = [(band, None, None, law(band, vmid, vmid)) for band in bands]
    runs += [(band, vmid + step, None, law(band, vmid + step, vmid)) for band in vi_bands for step in (-0.3, 0.3)]
    runs += [(band, None, vmid + step, law(band, vmid, vmid + step)) for band in vi_bands for step in (-0.3, 0.3)]
    return RingTable(vmid, vmid, runs)


def test_pick_from_a_ring_table():
    from errclk.wake import pick_from_table
    print("bands 7 to 11 of 214 MHz a band at vmid, band 9 run along v_i with -700 MHz/V")
    pick = pick_from_table(table_of(range(7, 12), [9]))
    assert pick.band == 9 and pick.f_mid == pytest.approx(grid(9, 1.62, 1.62))
    assert pick.k_i == pytest.approx(-0.7e9, rel=1e-6) and pick.vmid == pytest.approx(1.62)
    assert pick.decks == 0 and sorted(pick.frequencies) == [8, 9, 10]


def test_pick_from_a_table_in_both_band_orders():
    from errclk.wake import pick_from_table
    print("a target a third of a band above band 9, then a third below band 10")
    table = table_of(range(7, 12), [9, 10])
    assert pick_from_table(table, grid(9, 1.62, 1.62) + 0.07e9).band == 9
    assert pick_from_table(table, grid(10, 1.62, 1.62) - 0.07e9).band == 10


def test_pick_from_a_table_refuses_a_band_it_cannot_settle():
    from errclk.wake import pick_from_table
    print("the nearest band with no upper neighbour, and one with no runs along v_i")
    with pytest.raises(WakeError, match="neighbours"):
        pick_from_table(table_of(range(5, 10), [9]))
    with pytest.raises(WakeError, match="along v_i"):
        pick_from_table(table_of(range(7, 12), [8]))


def test_pick_from_a_table_falls_back_on_its_search():
    from errclk.wake import pick_from_table
    print("bands 200 MHz faster: band 8 is nearest, band 7 never ran, and the search leaves band 8")

    def faster(band, vi, vp):
        return grid(band, vi, vp) + 0.2e9
    pick = pick_from_table(table_of([8, 9, 10, 12, 16], [8], law=faster))
    assert pick.band == 8 and pick.f_mid == pytest.approx(faster(8, 1.62, 1.62))
    assert pick.k_i == pytest.approx(-0.7e9, rel=1e-6) and sorted(pick.frequencies) == [8, 9]
    with pytest.raises(WakeError, match=r"never ran"):
        pick_from_table(table_of([8, 9], [8], law=faster))


# Decks on the power-up start

def test_wake_deck_starts_in_standby_with_v_i_preset():
    from errclk import start, wake
    print("wake deck: every control at its standby level until its move, C_I and c_pi preset")
    cells = cells_text()
    top = metered_top(cells)
    text = wake.wake_deck(".param vdd=3.3\n.param vdd_logic=1.2\n", cells, top, 9, 44e-9).replace(
        wake.kit.stdcells(), "")
    assert ".ic" not in text
    deck = start.deck(text, presets=wake.wake_presets(top, cells, 1.55))
    for name, level in start.STANDBY.items():
        line = next(entry for entry in deck.split("\n") if entry.startswith(f"v{name} "))
        if level:
            assert f"{start.READY - start.EDGE:.9e} {{vdd_logic}}" in line, name
        else:
            assert line.endswith(" 0") or f"{start.READY - start.EDGE:.9e} 0" in line, name
    presets = [line for line in deck.split("\n") if line.startswith("bpreset")]
    assert {line.split()[2] for line in presets} == {"xpll.vi", "xpll.cpi"}


def test_pump_deck_sources_then_sinks():
    from errclk import start, wake
    deck = start.deck(wake.pump_deck(".param vdd=3.3\n", cells_text(), 1.55))
    assert not re.search(r"(?m)^op\b", deck) and re.search(r"(?m)^\.tran .* uic$", deck)
    up = next(line for line in deck.split("\n") if line.startswith("vup "))
    assert up.rstrip(")").endswith(f"{start.READY + wake.SOURCE_END + wake.CONTROL_EDGE:.9e} 0")


def test_a_given_band_pick_runs_no_band_decks(monkeypatch, tmp_path):
    from errclk import wake
    print("the wake run with the band, vmid and K_I given by its caller")
    monkeypatch.setattr(wake.ring_runs, "run", lambda *args, **kwargs: pytest.fail("no band deck expected"))
    ran = []

    def stop(*args, **kwargs):
        ran.append(args)
        raise wake.kit.SimulationError("stopped here")
    monkeypatch.setattr(wake, "nominal_currents", stop)
    pick = wake.BandPick(band=9, f_mid=3.08e9, vmid=1.655, k_i=-0.8e9)
    with pytest.raises(wake.kit.SimulationError, match="stopped here"):
        wake.measure(".param vdd=3.3\n.param vdd_logic=1.2\n", cells_text(), tmp_path, "tt", pick=pick)
    assert ran and ran[0][3] == pytest.approx(1.655 + 0.08e9 / 0.8e9)
