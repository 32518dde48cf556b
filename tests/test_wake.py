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
    print("fb 0.3 ns after the 23rd ring edge from the counted one at N = 24, and a count cut short")
    from errclk.wake import divider_latency
    falls = 1 / RING * np.arange(400) + 0.1e-9
    counted = falls[5]
    latency, frequency = divider_latency(falls, falls[5 + 22] + 0.3e-9, counted)
    assert latency == pytest.approx(0.3e-9, abs=1e-15)
    assert frequency == pytest.approx(RING, rel=1e-9)
    latency, _ = divider_latency(falls, falls[6 + 22] + 0.3e-9, falls[6])
    assert latency == pytest.approx(0.3e-9, abs=1e-15)
    with pytest.raises(MeasureError, match="only 11"):
        divider_latency(falls, falls[15] + 0.1e-9, counted)


# Release path

RELEASED = 32.7e-9


def release_waves(master=60e-12, div2_start=0, clk4_late=0.0, step=1e-12, stop=48e-9, released=RELEASED):
    """Ideal waves of a release at `released`: div1 rests one swing low and toggles 30 ps after each
    falling ring edge from the first that follows the release by more than `master`, div2 rests 40 mV
    low, regenerates to a full swing low 20 ps after the release and toggles 20 ps after every second
    div1 toggle, and clk4 rises 0.25 ns after every second div2 toggle."""
    time = np.arange(30e-9, stop, step)
    ring = np.sin(2 * np.pi * RING * time)
    falls = (np.arange(1, 200) - 0.5) / RING
    counted = falls[falls > released + master]
    div1_edges = counted + 30e-12
    div2_edges = div1_edges[::2][int(div2_start):] + 20e-12
    clk4_edges = div2_edges[::2] + 0.25e-9 + clk4_late

    def toggling(edges, low, high):
        count = np.searchsorted(edges, time)
        return np.where(count % 2 == 0, low, high)
    div1 = toggling(div1_edges, -0.35, 0.35)
    div2 = np.where(time < released + 20e-12, -0.04, toggling(div2_edges, -0.35, 0.35))
    clk4 = np.zeros_like(time)
    for edge in clk4_edges:
        clk4[(time >= edge) & (time < edge + 2 / RING)] = 1.2
    return time, div1, div2, clk4, ring, released, counted


def test_first_toggle_from_a_full_swing_low():
    from errclk.wake import first_toggle
    print("a ramp from -0.35 V to +0.35 V over 100 ps, crossing zero at 2.05 ns")
    time = np.arange(0, 4e-9, 1e-12)
    wave = np.interp(time, [0, 2.0e-9, 2.1e-9, 4e-9], [-0.35, -0.35, 0.35, 0.35])
    assert first_toggle(time, wave, 1e-9) == pytest.approx(2.05e-9, abs=1e-14)
    assert first_toggle(time, -wave, 1e-9) == pytest.approx(2.05e-9, abs=1e-14)


def test_first_toggle_skips_a_regeneration_to_its_own_side():
    from errclk.wake import first_toggle
    print("a mid-swing rest 40 mV low that falls to -0.35 V at 1.5 ns, then toggles at 3.05 ns; and its mirror")
    time = np.arange(0, 4e-9, 1e-12)
    wave = np.interp(time, [0, 1.5e-9, 1.55e-9, 3.0e-9, 3.1e-9, 4e-9], [-0.04, -0.04, -0.35, -0.35, 0.35, 0.35])
    assert first_toggle(time, wave, 1e-9) == pytest.approx(3.05e-9, abs=1e-14)
    assert first_toggle(time, -wave, 1e-9) == pytest.approx(3.05e-9, abs=1e-14)


def test_first_toggle_refuses_a_stage_that_never_moves():
    from errclk.wake import first_toggle
    print("an output that stays at its rest, one at zero, a trace that ends early and one with NaN")
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(MeasureError, match="does not move"):
        first_toggle(time, np.full_like(time, -0.35), 1e-9)
    with pytest.raises(MeasureError, match="does not move"):
        first_toggle(time, np.where(time < 2e-9, -0.04, 0.08), 1e-9)
    with pytest.raises(MeasureError, match="neither side"):
        first_toggle(time, np.zeros_like(time), 1e-9)
    with pytest.raises(MeasureError, match="does not hold"):
        first_toggle(time, np.full_like(time, -0.35), 5e-9)
    with pytest.raises(MeasureError):
        first_toggle(time, np.full_like(time, np.nan), 1e-9)


def test_release_path_times_each_stage():
    from errclk.wake import release_path
    print("div1 30 ps after the counted ring edge, div2 20 ps after div1, clk4 250 ps after div2")
    time, div1, div2, clk4, ring, released, counted = release_waves()
    first_fb = released + 9e-9
    path = release_path(time, div1, div2, clk4, ring, released, first_fb, 1.2)
    assert path["counted_edge_s"] == pytest.approx(counted[0] - released, abs=2e-12)
    assert path["div1_s"] == pytest.approx(counted[0] + 30e-12 - released, abs=2e-12)
    assert path["div2_s"] - path["div1_s"] == pytest.approx(20e-12, abs=2e-12)
    assert path["clk4_s"] - path["div2_s"] == pytest.approx(0.25e-9, abs=2e-12)
    assert path["clk4_before_fb"] == np.sum(counted[::4] + 0.3e-9 <= first_fb) == 7


def test_release_path_follows_the_ring_phase():
    from errclk.wake import release_path
    print("a release a quarter ring period later waits a quarter period less, until the count skips an edge")
    early = release_path(*release_waves(master=20e-12)[:6], RELEASED + 9e-9, 1.2)
    later = release_path(*release_waves(master=20e-12, released=RELEASED + 0.25 / RING)[:6], RELEASED + 9e-9, 1.2)
    assert early["counted_edge_s"] - later["counted_edge_s"] == pytest.approx(0.25 / RING, abs=2e-12)
    assert later["div1_s"] - later["counted_edge_s"] == pytest.approx(30e-12, abs=2e-12)
    skipped = release_path(*release_waves(master=early["counted_edge_s"] + 10e-12)[:6], RELEASED + 9e-9, 1.2)
    assert skipped["counted_edge_s"] - early["counted_edge_s"] == pytest.approx(1 / RING, abs=2e-12)


def test_release_path_shows_lost_clk4_pulses():
    from errclk.wake import release_path
    print("clk4 starting two div2 cycles late")
    early = release_path(*release_waves()[:6], RELEASED + 9e-9, 1.2)
    late = release_path(*release_waves(div2_start=4)[:6], RELEASED + 9e-9, 1.2)
    assert late["clk4_s"] - early["clk4_s"] > 4 / RING
    assert late["clk4_before_fb"] < early["clk4_before_fb"]


def test_release_path_refuses_a_stage_that_never_moves():
    from errclk.wake import release_path
    print("a dead first stage, a second stage left mid-swing, and clk4 only after fb")
    time, div1, div2, clk4, ring, released, _ = release_waves()
    with pytest.raises(MeasureError, match="first cml_div2"):
        release_path(time, np.full_like(time, -0.35), div2, clk4, ring, released, 45e-9, 1.2)
    with pytest.raises(MeasureError, match="second cml_div2"):
        release_path(time, div1, np.full_like(time, -0.04), clk4, ring, released, 45e-9, 1.2)
    with pytest.raises(MeasureError, match="clk4"):
        release_path(time, div1, div2, clk4, ring, released, 33.0e-9, 1.2)


def test_probes_name_the_release_path_in_the_top_level():
    from errclk.wake import probes
    print("div_rst_n at the top, both cml_div2 outputs and clk4 inside the errclk instance")
    cells = cells_text()
    found = probes(metered_top(cells), cells)
    assert found == {"reset": "div_rst_n", "div1p": "xpll.div1p", "div1n": "xpll.div1n",
                     "div2p": "xpll.div2p", "div2n": "xpll.div2n", "clk4": "xpll.clk4"}


def test_probes_refuse_stages_on_another_reset():
    from errclk.wake import probes
    print("a second cml_div2 on an internal reset, and both on a reset that is no port")
    cells = cells_text()
    top = metered_top(cells)
    second = re.search(r"(?m)^xdiv2 .*$", top).group(0)
    with pytest.raises(WakeError, match="different resets"):
        probes(top.replace(second, second.replace(" div_rst_n ", " div_rst_other ")), cells)
    for instance in ("xdiv1", "xdiv2", "xdivm"):
        line = re.search(rf"(?m)^{instance} .*$", top).group(0)
        top = top.replace(line, line.replace(" div_rst_n ", " div_rst_i "))
    with pytest.raises(WakeError, match="not a port"):
        probes(top, cells)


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


# Compares after the PFD release

COMPARES = 40.5e-9 + 8e-9 * np.arange(6)
EARLY_EDGES = np.concatenate([0.5e-9 + 8e-9 * np.arange(5), COMPARES])


def test_compared_errors_pair_each_reference_edge():
    from errclk.wake import compared_errors
    print("fb 360 ps late, then 200 ps late, then 100 ps early")
    errors = [0.36e-9, 0.2e-9, -0.1e-9]
    fb = COMPARES[:3] + errors
    assert compared_errors(EARLY_EDGES, fb, PFD_RELEASE, 3) == pytest.approx(errors, abs=1e-15)
    assert compared_errors(EARLY_EDGES, fb, PFD_RELEASE, 1) == pytest.approx(errors[:1], abs=1e-15)


def test_compared_errors_ignore_edges_before_the_pfd_release():
    from errclk.wake import compared_errors
    print("a reference edge with its own fb edge 4 ns before the PFD release is no compare")
    fb = np.concatenate([[32.5e-9 + 0.1e-9], COMPARES[:2] + 0.3e-9])
    assert compared_errors(EARLY_EDGES, fb, PFD_RELEASE, 2) == pytest.approx([0.3e-9, 0.3e-9], abs=1e-15)


def test_compared_errors_refuse_a_missing_or_doubled_fb_edge():
    from errclk.wake import compared_errors
    print("no fb edge at compare 1, two at compare 0, a pair 4.5 ns apart, and too few reference edges")
    with pytest.raises(MeasureError, match="compare 1"):
        compared_errors(EARLY_EDGES, np.array([COMPARES[0] + 0.3e-9, COMPARES[2]]), PFD_RELEASE, 3)
    with pytest.raises(MeasureError, match="compare 0"):
        compared_errors(EARLY_EDGES, COMPARES[0] + np.array([-0.3e-9, 0.3e-9]), PFD_RELEASE, 1)
    with pytest.raises(MeasureError, match="compare 0"):
        compared_errors(EARLY_EDGES, COMPARES[:1] + 4.5e-9, PFD_RELEASE, 1)
    with pytest.raises(MeasureError, match="compares needed"):
        compared_errors(EARLY_EDGES, COMPARES + 0.1e-9, PFD_RELEASE, 7)


# phase_good as lock_detect samples it

def phase_good_wave(bad, lead_glitch=False):
    """phase_good that the lag flop clears 1.2 ns after each compare in `bad` and sets again 1.2 ns
    after the next good one; with lead_glitch it also falls 150 ps after the edge that samples compare 0."""
    time = np.arange(20e-9, 90e-9, 5e-12)
    good = np.full_like(time, 1.2)
    for index, edge in enumerate(COMPARES[:-1]):
        if index in bad:
            good[(time >= edge + 1.2e-9) & (time < COMPARES[index + 1] + 1.2e-9)] = 0.0
    if lead_glitch:
        good[(time >= COMPARES[1] + 0.15e-9) & (time < COMPARES[1] + 1.2e-9)] = 0.0
    # a low level before the PFD release, which no compare may take
    good[(time > 24.4e-9) & (time < 25e-9)] = 0.0
    return time, good


def test_phase_good_samples_belong_to_the_compare_before():
    from errclk.wake import phase_good_samples
    print("compares 0, 2 and 3 clear phase_good, compares 1 and 4 leave it set")
    time, good = phase_good_wave({0, 2, 3})
    assert phase_good_samples(time, good, EARLY_EDGES, PFD_RELEASE, 5, 1.2) == [False, True, False, False, True]
    time, good = phase_good_wave({1, 4})
    assert phase_good_samples(time, good, EARLY_EDGES, PFD_RELEASE, 5, 1.2) == [True, False, True, True, False]


def test_phase_good_samples_take_the_level_before_the_edge():
    from errclk.wake import phase_good_samples
    print("phase_good falling 150 ps after the edge that samples compare 0 belongs to compare 1")
    time, good = phase_good_wave(set(), lead_glitch=True)
    assert phase_good_samples(time, good, EARLY_EDGES, PFD_RELEASE, 2, 1.2) == [True, True]


def test_phase_good_samples_ignore_edges_before_the_pfd_release():
    from errclk.wake import phase_good_samples
    print("a low phase_good at the reference edge 16 ns before the PFD release is not sampled")
    time, good = phase_good_wave(set())
    good[(time > 24e-9) & (time < 24.6e-9)] = 0.0
    assert phase_good_samples(time, good, EARLY_EDGES, PFD_RELEASE, 3, 1.2) == [True, True, True]


def test_phase_good_samples_refuse_a_missing_or_garbled_trace():
    from errclk.wake import phase_good_samples
    print("phase_good at 0.6 V at a sample, too few edges, a run that ends early, NaN and a short trace")
    time, good = phase_good_wave(set())
    with pytest.raises(MeasureError, match="neither low nor high"):
        phase_good_samples(time, np.where(time > 50e-9, 0.6, good), EARLY_EDGES, PFD_RELEASE, 3, 1.2)
    with pytest.raises(MeasureError, match="needed"):
        phase_good_samples(time, good, EARLY_EDGES, PFD_RELEASE, 6, 1.2)
    with pytest.raises(MeasureError, match="does not hold"):
        phase_good_samples(time[time < 60e-9], good[time < 60e-9], EARLY_EDGES, PFD_RELEASE, 4, 1.2)
    with pytest.raises(MeasureError):
        phase_good_samples(time, np.full_like(time, np.nan), EARLY_EDGES, PFD_RELEASE, 1, 1.2)
    with pytest.raises(MeasureError):
        phase_good_samples(time, good[:-1], EARLY_EDGES, PFD_RELEASE, 1, 1.2)


def test_longest_low_run_in_both_orders():
    from errclk.wake import longest_low_run
    print("runs of 3 and 1 low samples, either first, and no low sample")
    assert longest_low_run([True, False, False, False, True, False]) == 3
    assert longest_low_run([False, True, False, False, False, True]) == 3
    assert longest_low_run([False, False, True, False]) == 2
    assert longest_low_run([False, True, False, False]) == 2
    assert longest_low_run([True, True]) == 0
    with pytest.raises(MeasureError):
        longest_low_run([True, 0.5])


# Linearity and the bounds

PERIOD_24 = 1 / 3.0e9


def test_linearity_of_a_first_error_that_follows_the_wait():
    from errclk.wake import linearity
    print("four phases whose waits wrap after the second, first error 300 ps past the wait, 3 ps of noise")
    waits = [150e-12, 233.3e-12, 316.7e-12, 66.7e-12]
    errors = [wait + 300e-12 + noise for wait, noise in zip(waits, [0, 3e-12, -1e-12, 2e-12])]
    spread, valid = linearity(errors, waits, PERIOD_24)
    assert spread == pytest.approx(4e-12, abs=1e-15) and valid
    assert linearity(errors[::-1], waits[::-1], PERIOD_24) == (pytest.approx(4e-12, abs=1e-15), True)


def test_linearity_catches_a_lost_pulse_and_a_late_count():
    from errclk.wake import linearity
    print("a ring period added to one first error, and a count from the second ring edge in one phase")
    waits = [150e-12, 233.3e-12, 316.7e-12, 66.7e-12]
    errors = [wait + 300e-12 for wait in waits]
    for phase in (0, 3):
        lost = list(errors)
        lost[phase] += PERIOD_24
        spread, valid = linearity(lost, waits, PERIOD_24)
        assert spread == pytest.approx(PERIOD_24, abs=1e-15) and not valid
    late = list(waits)
    late[1] += PERIOD_24
    spread, valid = linearity([wait + 300e-12 for wait in late], late, PERIOD_24)
    assert spread == pytest.approx(0, abs=1e-15) and not valid


def test_linearity_refuses_missing_values():
    from errclk.wake import linearity
    with pytest.raises(MeasureError):
        linearity([1e-10, 2e-10], [1e-10], PERIOD_24)
    with pytest.raises(MeasureError):
        linearity([], [], PERIOD_24)
    with pytest.raises(MeasureError):
        linearity([1e-10, np.nan], [1e-10, 2e-10], PERIOD_24)


def fake_run(error, wait, samples=(True,), compared=None, band=9, restart=2e-9, cpu=400.0):
    from errclk.wake import longest_low_run
    return {"first_error_s": error, "release_counted_edge_s": wait, "phase_good": list(samples),
            "good_low_run": longest_low_run(samples),
            "compared_errors_s": list(compared if compared is not None else [error]),
            "compares": len(compared) if compared is not None else 1, "band": band, "restart_s": restart,
            "wake_cpu_s": cpu}


def test_summary_of_four_phases():
    from errclk.wake import summarise
    print("first errors 450, 533, 617 and 367 ps at N = 24, 300 ps past their waits: bounds 300 and 700 ps")
    waits = [150e-12, 233.33e-12, 316.67e-12, 66.67e-12]
    runs = [fake_run(wait + 300e-12, wait, compared=[wait + 300e-12, 120e-12, 40e-12]) for wait in waits[:1]]
    runs += [fake_run(wait + 300e-12, wait) for wait in waits[1:]]
    result = summarise(24, runs, 1600.0)
    assert result.first_errors_s == pytest.approx([450e-12, 533.33e-12, 616.67e-12, 366.67e-12], abs=1e-15)
    assert result.worst_s == pytest.approx(616.67e-12, abs=1e-15)
    assert result.lag_bound_s == pytest.approx(300e-12 + 66.67e-12 + PERIOD_24, abs=1e-15)
    assert result.lead_bound_s == pytest.approx(300e-12, abs=1e-15)
    assert result.bounds_valid and result.linearity_spread_s == pytest.approx(0, abs=1e-15)
    assert result.compares == 3 and result.long_errors_s == pytest.approx([450e-12, 120e-12, 40e-12])
    assert result.phases == 4 and result.ring_period_s == pytest.approx(PERIOD_24) and result.cpu_s == 1600.0


def test_summary_picks_the_worst_magnitude_in_both_orders():
    from errclk.wake import summarise
    print("first errors -100 and +67 ps, then +30 and +197 ps, each pair either way round")
    half = PERIOD_24 / 2
    for offset, worst in ((-150e-12, -100e-12), (-20e-12, 50e-12 + half - 20e-12)):
        for waits in ([50e-12, 50e-12 + half], [50e-12 + half, 50e-12]):
            result = summarise(24, [fake_run(wait + offset, wait) for wait in waits], 800.0)
            assert result.bounds_valid and result.worst_s == pytest.approx(worst, abs=1e-15)
            assert result.lag_bound_s == pytest.approx(offset + 50e-12 + PERIOD_24, abs=1e-15)
            assert result.lead_bound_s == pytest.approx(offset, abs=1e-15)


def test_release_bounds_from_one_phase_and_from_late_waits():
    from errclk.wake import release_bounds
    print("one phase: a wait of 300 ps at N = 24 bounds the error by half a period, 80 ps by itself")
    half = PERIOD_24 / 2
    lag, lead = release_bounds([500e-12], [300e-12], PERIOD_24)
    assert lag == pytest.approx(200e-12 + half + PERIOD_24, abs=1e-15) and lead == pytest.approx(200e-12, abs=1e-15)
    lag, lead = release_bounds([280e-12], [80e-12], PERIOD_24)
    assert lag == pytest.approx(200e-12 + 80e-12 + PERIOD_24, abs=1e-15) and lead == pytest.approx(200e-12, abs=1e-15)
    print("waits of 100 and 380 ps, either order: the longer lifts the lead bound by 47 ps")
    for waits in ([100e-12, 380e-12], [380e-12, 100e-12]):
        lag, lead = release_bounds([wait - 50e-12 for wait in waits], waits, PERIOD_24)
        assert lag == pytest.approx(-50e-12 + 100e-12 + PERIOD_24, abs=1e-15)
        assert lead == pytest.approx(-50e-12 + 380e-12 - PERIOD_24, abs=1e-15)
    print("a wait of 1.6 periods leaves the half-period limit out")
    lag, _ = release_bounds([0.0], [1.6 * PERIOD_24], PERIOD_24)
    assert lag == pytest.approx(-1.6 * PERIOD_24 + 1.6 * PERIOD_24 + PERIOD_24, abs=1e-15)


def test_summary_refuses_a_wait_before_the_release():
    from errclk.wake import summarise
    with pytest.raises(WakeError, match="before the release"):
        summarise(24, [fake_run(100e-12, -10e-12)], 400.0)


def test_summary_gives_no_bounds_where_the_error_leaves_the_wait():
    from errclk.wake import summarise
    print("first errors +300 and -420 ps at one wait, either first")
    for errors in ([300e-12, -420e-12], [-420e-12, 300e-12]):
        result = summarise(24, [fake_run(error, 100e-12) for error in errors], 800.0)
        assert result.worst_s == pytest.approx(-420e-12)
        assert not result.bounds_valid and result.linearity_spread_s == pytest.approx(720e-12)
        assert np.isnan(result.lag_bound_s) and np.isnan(result.lead_bound_s)


def test_summary_takes_the_longest_low_run_over_every_run():
    from errclk.wake import summarise
    print("a long run with 3 low samples in a row and a short run with one, either way round")
    long_run = fake_run(400e-12, 100e-12, samples=[False, False, False, True], compared=[400e-12, 0, 0, 0])
    short = fake_run(400e-12 + PERIOD_24 / 2, 100e-12 + PERIOD_24 / 2, samples=[False])
    assert summarise(24, [long_run, short], 800.0).good_low_run == 3
    long_run = fake_run(400e-12, 100e-12, samples=[True, False, True, True], compared=[400e-12, 0, 0, 0])
    assert summarise(24, [long_run, short], 800.0).good_low_run == 1
    short = fake_run(400e-12 + PERIOD_24 / 2, 100e-12 + PERIOD_24 / 2, samples=[True])
    assert summarise(24, [long_run, short], 800.0).good_low_run == 1


def test_summary_refuses_a_short_long_run():
    from errclk.wake import summarise
    run = fake_run(400e-12, 100e-12, compared=[400e-12, 0])
    run["compares"] = 12
    with pytest.raises(WakeError, match="read 2 of its 12"):
        summarise(24, [run], 400.0)
    with pytest.raises(WakeError):
        summarise(24, [], 0.0)


# Divide ratios and run lengths

def test_msel_follows_n():
    from errclk.wake import msel_of
    print("N = 16, 20, 24, 28 and 32 give msel 0 to 4; 18 and 36 fail")
    assert [msel_of(n) for n in (16, 20, 24, 28, 32)] == [0, 1, 2, 3, 4]
    for n in (18, 36, 12):
        with pytest.raises(WakeError):
            msel_of(n)


def test_runs_stop_just_after_the_sampling_edge_off_the_step_grid():
    from errclk import start, wake
    print("one compare stops just after 48.5 ns, twelve just after 136.5 ns, both off the 10 ps grid")
    for compares, edge in ((1, 48.5e-9), (12, 136.5e-9)):
        stop = wake.run_stop(compares)
        assert 0 < stop - edge < 0.5e-9
        steps = (start.READY + stop) / wake.MAX_STEP
        assert abs(steps - round(steps)) > 0.1
    with pytest.raises(WakeError):
        wake.run_stop(0)


def test_divider_latency_counts_n_edges():
    from errclk.wake import divider_latency
    print("fb 0.2 ns after the 16th ring edge of the count at 2.0 GHz")
    falls = 0.5e-9 * np.arange(400)
    latency, frequency = divider_latency(falls, falls[3 + 15] + 0.2e-9, falls[3], count=16)
    assert latency == pytest.approx(0.2e-9, abs=1e-15) and frequency == pytest.approx(2.0e9)


def test_ring_on_target_at_four_gigahertz():
    from errclk.wake import ring_on_target
    print("3.95 GHz is on a 4.0 GHz target, 3.93 GHz is not")
    assert ring_on_target(3.95e9, 4.0e9) == pytest.approx(3.95e9)
    with pytest.raises(MeasureError):
        ring_on_target(3.93e9, 4.0e9)


def control_line(deck, name):
    return next(line for line in deck.split("\n") if line.startswith(f"v{name} "))


def pwl_times(line):
    words = line[line.index("(") + 1:line.rindex(")")].split()
    return [float(word) for word in words[0::2]]


def test_wake_deck_moves_only_ring_en():
    from errclk import wake
    print("ring_en 83 ps later at phase 1 of 4 at N = 32, every other source the same; msel 4 on msel2")
    cells = cells_text()
    top = metered_top(cells)
    header = ".param vdd=3.3\n.param vdd_logic=1.2\n"
    early = wake.wake_deck(header, cells, top, 20, 50e-9, msel=4)
    late = wake.wake_deck(header, cells, top, 20, 50e-9, msel=4, ring_shift=0.25 / 4.0e9)
    shifts = np.subtract(pwl_times(control_line(late, "ring_en")), pwl_times(control_line(early, "ring_en")))
    assert shifts[0] == 0 and shifts[1:] == pytest.approx(0.25 / 4.0e9, abs=1e-15)
    others = [line for line in early.split("\n") if not line.startswith("vring_en ")]
    assert others == [line for line in late.split("\n") if not line.startswith("vring_en ")]
    assert [control_line(early, f"msel{bit}").split()[-1] for bit in range(3)] == ["0", "0", "{vdd_logic}"]
    saved = next(line for line in early.split("\n") if line.startswith(".save")).split()
    assert "v(phase_good)" in saved and saved.count("v(div_rst_n)") == 1 and "v(xpll.div1p)" in saved


def test_pump_deck_at_each_msel():
    from errclk import wake
    print("the pump deck at msel 0 and 4")
    for msel, levels in ((0, ["0", "0", "0"]), (4, ["0", "0", "{vdd}"])):
        deck = wake.pump_deck(".param vdd=3.3\n", cells_text(), 1.55, msel)
        assert [control_line(deck, f"msel{bit}").split()[-1] for bit in range(3)] == levels


# CPU time of runs in parallel

def test_stat_times_of_a_process_line():
    from errclk.wake import CLOCK_TICKS, stat_times
    print("a stat line with 250 user and 50 system ticks, one whose name holds ') (', and a garbled one")
    tail = "R 4321 1 1 0 -1 4194304 100 0 0 0 250 50 0 0 20 0 1 0"
    assert stat_times(f"1234 (ngspice) {tail}") == (4321, pytest.approx(300 / CLOCK_TICKS))
    assert stat_times(f"1234 (a) (b) {tail}") == (4321, pytest.approx(300 / CLOCK_TICKS))
    for text in ("1234 (ngspice) R 4321", "not a status line", "1 (x) R x 1 1 0 -1 4 1 0 0 0 a b"):
        with pytest.raises(MeasureError):
            stat_times(text)


def test_child_cpu_reads_only_the_children_in_its_folder(tmp_path):
    import subprocess
    from errclk.wake import ChildCpu
    print("a child spending 0.6 CPU s in the folder watched and one spending 0.6 s elsewhere")
    busy = "import time\nwhile time.process_time() < 0.6:\n    pass\n"
    (tmp_path / "watched" / "run").mkdir(parents=True)
    (tmp_path / "other").mkdir()
    with ChildCpu(tmp_path / "watched", poll=0.05) as meter:
        children = [subprocess.Popen([sys.executable, "-c", busy], cwd=tmp_path / folder)
                    for folder in ("watched/run", "other")]
        for child in children:
            child.wait()
    assert 0.4 < meter.seconds < 0.8
    with ChildCpu(tmp_path / "other", poll=0.05) as idle:
        pass
    assert np.isnan(idle.seconds)


# Setups and sweeps without runs

def test_prepare_from_a_ring_table_at_n16(monkeypatch, tmp_path):
    from errclk import wake
    print("the band for 2.0 GHz from a table of 214 MHz a band, and the pumps at msel 0")
    pumps = []

    def currents(header, cells, folder, vi, msel):
        pumps.append((vi, msel))
        return 500e-6, 30e-6
    monkeypatch.setattr(wake, "nominal_currents", currents)
    monkeypatch.setattr(wake.ring_runs, "run", lambda *args, **kwargs: pytest.fail("no band deck expected"))
    setup = wake.prepare("", "", tmp_path, 16, table=table_of(range(2, 9), [5]), report=print)
    assert setup.pick.band == 5 and setup.msel == 0 and setup.target == pytest.approx(2.0e9)
    assert pumps == [(pytest.approx(1.62 + (2.0e9 - grid(5, 1.62, 1.62)) / -0.7e9, rel=1e-6), 0)]
    assert setup.ring_cpu_s == 0.0


def test_band_pick_with_a_shared_search(monkeypatch):
    from errclk.ring_runs import Ring, RingResult
    from errclk.wake import pick_band
    print("the search bands given: no search deck, and the band for 4.0 GHz")
    decks = fake_rings(monkeypatch, grid)
    found = {}
    for band in (6, 18):
        found[Ring(band)] = RingResult(ring=Ring(band), frequency_hz=grid(band, 1.62, 1.62), swing_v=0.3, vi_v=1.62,
                                       vp_v=1.62, drift=0.0)
    pick = pick_band("", "", "folder", target=4.0e9, report=print, search=found)
    assert pick.band == 14 and pick.decks == len(decks) == 1
    assert all(name != "search" for name, _, _, _ in decks)
    with pytest.raises(WakeError, match="search results"):
        pick_band("", "", "folder", report=print, search={Ring(6): found[Ring(6)]})


def fake_sweep(monkeypatch, fail=None, fail_setup=None, lost=None):
    """sweep with prepare and wake_run replaced: every run's first error is 300 ps past its wait, and
    the wait moves with ring_en."""
    from errclk import wake
    calls = []

    def prepare(header, cells, folder, n, table=None, search=None, report=None):
        if n == fail_setup:
            raise wake.WakeError("no band fits")
        return wake.WakeSetup(n=n, pick=wake.BandPick(band=n // 2, f_mid=n * 125e6, vmid=1.62, k_i=-0.7e9),
                              vi_preset=1.62, prop_nominal=500e-6, st_nominal=30e-6)

    def wake_run(header, cells, folder, setup, ring_shift=0.0, compares=1, report=None):
        phase = int(Path(folder).name[1:])
        calls.append((setup.n, phase, Path(folder), ring_shift, compares))
        if (setup.n, phase) == fail:
            raise wake.kit.SimulationError("Timestep too small")
        wait = (100e-12 + ring_shift) % setup.ring_period
        late = setup.ring_period if (setup.n, phase) == lost else 0.0
        return fake_run(wait + 300e-12 + late, wait, samples=[True] * compares, compared=[wait + 300e-12] * compares,
                        band=setup.pick.band)
    monkeypatch.setattr(wake, "prepare", prepare)
    monkeypatch.setattr(wake, "wake_run", wake_run)
    monkeypatch.setattr(wake, "search_rings", lambda *args: pytest.fail("no search deck with a table"))
    return calls


def test_sweep_runs_long_runs_first_into_their_folders(monkeypatch, tmp_path):
    from errclk import wake
    print("N = 16 and 32, three phases, one worker: both long runs, then the short ones")
    calls = fake_sweep(monkeypatch)
    sweeps = wake.sweep("", "", tmp_path, "tt", table=object(), divides=(16, 32), phases=3, compares=5, workers=1)
    assert [(n, phase) for n, phase, _, _, _ in calls] == [(16, 0), (32, 0), (16, 1), (16, 2), (32, 1), (32, 2)]
    for n, phase, folder, shift, compares in calls:
        assert folder == tmp_path / f"n{n}" / f"p{phase}"
        assert shift == pytest.approx(phase / (n * 125e6) / 3, abs=1e-18)
        assert compares == (5 if phase == 0 else 1)
    assert sorted(sweeps) == [16, 32]
    result = sweeps[32]
    assert result.compares == 5 and result.phases == 3 and result.bounds_valid and result.good_low_run == 0
    assert result.first_errors_s == pytest.approx([400e-12, 483.333e-12, 316.667e-12], abs=1e-15)


def test_sweep_says_so_when_a_pulse_is_lost(monkeypatch, tmp_path, capsys):
    from errclk import wake
    print("fb one ring period late at phase 2 of N = 24")
    fake_sweep(monkeypatch, lost=(24, 2))
    sweeps = wake.sweep("", "", tmp_path, "tt", table=object(), divides=(16, 24), phases=4, compares=2, workers=2)
    assert sweeps[16].bounds_valid and not sweeps[24].bounds_valid
    assert np.isnan(sweeps[24].lag_bound_s) and np.isnan(sweeps[24].lead_bound_s)
    assert "N = 24: the first error does not follow the wait" in capsys.readouterr().err


def test_sweep_names_a_failed_run_after_the_others_end(monkeypatch, tmp_path):
    from errclk import wake
    print("phase 1 at N = 24 fails, every other run still goes")
    calls = fake_sweep(monkeypatch, fail=(24, 1))
    with pytest.raises(wake.WakeError, match=r"N = 24, phase 1 failed: Timestep too small"):
        wake.sweep("", "", tmp_path, "tt", table=object(), divides=(16, 24), phases=2, compares=2, workers=2)
    assert len(calls) == 4


def test_sweep_names_a_failed_setup(monkeypatch, tmp_path):
    from errclk import wake
    print("the setup at N = 32 fails, so no run goes")
    calls = fake_sweep(monkeypatch, fail_setup=32)
    with pytest.raises(wake.WakeError, match=r"N = 32 failed: no band fits"):
        wake.sweep("", "", tmp_path, "tt", table=object(), divides=(24, 32), phases=2, compares=2, workers=2)
    assert calls == []


def test_sweep_refuses_bad_arguments(tmp_path):
    from errclk import wake
    for arguments in ({"divides": (24, 26)}, {"divides": (24, 24)}, {"phases": 0}, {"compares": 0}, {"workers": 0}):
        with pytest.raises(wake.WakeError):
            wake.sweep("", "", tmp_path, "tt", table=object(), **arguments)


def test_isothermal_sets_selft_on_the_named_cells_hbts_once():
    from errclk import wake

    cells = ("* npn13G2 in a comment\n.subckt cml_div2 c b e vss\nxq1 c b e vss npn13G2 Nx=1\n"
             "xq2 c b e vss npn13g2\n+ nx=2\nxq3 c b e vss npn13G2 Nx=1 selft=0\nxr1 c e vss rsil w=1u l=2u\n"
             "xm1 d g s b sg13_lv_nmos w=1u l=0.13u\n.ends cml_div2\n"
             ".subckt ring_osc c b e vss\nxq4 c b e vss npn13G2 Nx=1\n.ends ring_osc\n")
    lines = wake.isothermal(cells).split("\n")
    assert lines[0] == "* npn13G2 in a comment"
    assert lines[2] == "xq1 c b e vss npn13G2 Nx=1 selft=0"
    assert lines[3] == "xq2 c b e vss npn13g2 nx=2 selft=0"
    assert lines[4] == "xq3 c b e vss npn13G2 Nx=1 selft=0"
    assert lines[5] == "xr1 c e vss rsil w=1u l=2u"
    assert lines[6] == "xm1 d g s b sg13_lv_nmos w=1u l=0.13u"
    assert lines[9] == "xq4 c b e vss npn13G2 Nx=1"
    assert sum("selft" in line for line in lines) == 3


def test_band_pick_splits_its_rings_among_workers():
    print("seven rings among three workers: parts of 3, 2 and 2 in order; two rings among three: one each")
    from errclk import ring_runs
    rings = list(range(7))
    assert ring_runs.split(rings, 3) == [[0, 1, 2], [3, 4], [5, 6]]
    assert ring_runs.split([0, 1], 3) == [[0], [1]]
    assert ring_runs.split(rings, 1) == [rings]
    assert ring_runs.split(rings, 3, least=4) == [rings]


def test_band_pick_with_three_workers_picks_as_with_one(monkeypatch):
    from errclk.wake import pick_band
    print("the same grid with three workers: the same band and gains, each deck split into named parts")
    decks = fake_rings(monkeypatch, grid)
    one = pick_band("", "", "folder", vp_gain=True, report=print)
    whole = len(decks)
    three = pick_band("", "", "folder", vp_gain=True, report=print, workers=3)
    split = decks[whole:]
    assert (three.band, three.f_mid, three.k_i, three.k_p, three.vmid) == (one.band, one.f_mid, one.k_i, one.k_p,
                                                                            one.vmid)
    assert three.rings == one.rings and three.decks == len(split) > one.decks
    assert {name for name, _, _, _ in split} >= {"search_0", "search_1", "trio0_0", "trio0_2"}
