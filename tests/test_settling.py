"""Settling run and ten-cycle run: judging, stand-in fit and presets"""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from errclk.measure import MeasureError  # noqa: E402
from errclk import start  # noqa: E402
from errclk.settling import (T_REF, SettlingError, StandIn, excursion, fit_stand_in, header_value,  # noqa: E402
                             held_at, judge_settling, judge_ten_cycles, linear_law, mean_over, measured_window,
                             placed, preset_vi, settling_length, two_point_vi)

FIRST_REF = 12e-9
STEP = 0.5e-9
TAU = 0.38e-6
SETTLE_AFTER = FIRST_REF + 5 * TAU
CYCLES = 260
STOP = FIRST_REF + (CYCLES - 1) * T_REF + T_REF / 2


def settling_errors(offset, ripple=0.0):
    """Reference edges and errors that decay from STEP to offset, with a ripple of 12 cycles."""
    ref = FIRST_REF + T_REF * np.arange(-1, CYCLES)
    errors = offset + (STEP - offset) * np.exp(-(ref - FIRST_REF) / TAU)
    return ref, errors + ripple * np.sin(2 * np.pi * np.arange(-1, CYCLES) / 12)


def settling_edges(offset, ripple=0.0, drop=None, extra=None):
    ref, errors = settling_errors(offset, ripple)
    fb = list(ref + errors)
    if drop is not None:
        del fb[drop]
    if extra is not None:
        fb.append(extra)
    return ref, np.sort(fb)


# Settling run

@pytest.mark.parametrize("offset", [20e-12, -35e-12])
def test_settled_trace_gives_its_offset(offset):
    print(f"settling trace to {offset * 1e12:.0f} ps")
    ref, fb = settling_edges(offset)
    times, errors = settling_errors(offset)
    expected = np.mean(errors[times >= SETTLE_AFTER])
    assert abs(expected - offset) < 4e-12
    result = judge_settling(ref, fb, FIRST_REF, STOP, SETTLE_AFTER, STEP)
    assert result.locked and result.settled and result.counts_equal
    assert result.offset_s == pytest.approx(expected, abs=1e-15)
    assert result.static_phase_error_s == pytest.approx(abs(expected), abs=1e-15)
    assert result.initial_error_s == pytest.approx(STEP, abs=1e-15)
    assert result.ref_count == result.fb_count == CYCLES
    assert result.times_s[0] == pytest.approx(0.0, abs=1e-15)


def test_ringing_trace_is_not_settled():
    print("a ripple of 40 ps about the offset stays outside 25 ps")
    ref, fb = settling_edges(0.0, ripple=40e-12)
    result = judge_settling(ref, fb, FIRST_REF, STOP, SETTLE_AFTER, STEP)
    assert not result.settled and not result.locked


def test_offset_over_half_the_step_is_not_locked():
    ref, fb = settling_edges(0.3e-9)
    result = judge_settling(ref, fb, FIRST_REF, STOP, SETTLE_AFTER, STEP)
    assert result.settled and not result.locked


@pytest.mark.parametrize("change", [{"drop": 120}, {"extra": FIRST_REF + 100.5 * T_REF}])
def test_count_mismatch_is_not_locked(change):
    print(f"fb edges changed by {change}")
    ref, fb = settling_edges(10e-12, **change)
    result = judge_settling(ref, fb, FIRST_REF, STOP, SETTLE_AFTER, STEP)
    assert not result.counts_equal and not result.locked


def test_missing_fb_trace_fails():
    ref, _ = settling_edges(0.0)
    with pytest.raises(MeasureError):
        judge_settling(ref, [], FIRST_REF, STOP, SETTLE_AFTER, STEP)


def test_run_too_short_for_the_static_window_fails():
    ref, fb = settling_edges(0.0)
    with pytest.raises(MeasureError):
        judge_settling(ref, fb, FIRST_REF, SETTLE_AFTER + 3 * T_REF, SETTLE_AFTER, STEP)


def test_run_length_follows_the_zero():
    settle, stop = settling_length(0.42e6, first_ref=FIRST_REF, pairs=10)
    assert settle - FIRST_REF == pytest.approx(5 / (2 * math.pi * 0.42e6), rel=1e-12)
    assert (stop - FIRST_REF - T_REF / 2) / T_REF == pytest.approx(math.ceil((settle - FIRST_REF) / T_REF) + 9)
    longer, _ = settling_length(0.26e6, first_ref=FIRST_REF)
    assert longer - FIRST_REF == pytest.approx(3.06e-6, rel=1e-3)
    with pytest.raises(SettlingError):
        settling_length(0.0)


# Ten-cycle run

def ten_cycle_edges(error, drop=None):
    ref = FIRST_REF + T_REF * np.arange(-2, 12)
    fb = list(ref + error * 0.8 ** np.arange(-2, 12))
    if drop is not None:
        del fb[drop]
    return ref, np.array(fb)


@pytest.mark.parametrize("error, vi_change, vp_offset", [(0.3e-9, -2e-3, -40e-3), (-0.3e-9, 1.5e-3, 25e-3)])
def test_correction_of_the_right_sign_passes(error, vi_change, vp_offset):
    print(f"first error {error * 1e12:.0f} ps, v_i {vi_change * 1e3:+.1f} mV, v_p {vp_offset * 1e3:+.1f} mV")
    ref, fb = ten_cycle_edges(error)
    result = judge_ten_cycles(ref, fb, FIRST_REF, vi_change, vp_offset)
    assert result.passed and result.correction_right and result.counts_equal
    assert result.ref_count == result.fb_count == 10
    assert result.first_error_s == pytest.approx(error, abs=1e-15)
    assert result.last_error_s == pytest.approx(error * 0.8 ** 9, abs=1e-15)


@pytest.mark.parametrize("error, vi_change, vp_offset", [(0.3e-9, 2e-3, -40e-3), (0.3e-9, -2e-3, 40e-3),
                                                         (-0.3e-9, -1.5e-3, -25e-3)])
def test_correction_of_the_wrong_sign_fails(error, vi_change, vp_offset):
    ref, fb = ten_cycle_edges(error)
    result = judge_ten_cycles(ref, fb, FIRST_REF, vi_change, vp_offset)
    assert not result.correction_right and not result.passed


def test_ten_cycle_count_mismatch_fails():
    ref, fb = ten_cycle_edges(0.3e-9, drop=7)
    result = judge_ten_cycles(ref, fb, FIRST_REF, -2e-3, -40e-3)
    assert not result.counts_equal and not result.passed
    assert result.fb_count == 9


@pytest.mark.parametrize("error", [0.3e-9, -0.3e-9])
def test_correction_is_judged_until_the_error_turns(error):
    from errclk.settling import correction_end
    print(f"first error {error * 1e12:.0f} ps that crosses zero after four cycles, and one that never does")
    ref = FIRST_REF + T_REF * np.arange(-2, 12)
    turning = error * (1 - np.arange(-2, 12) / 3.5)
    end, cycles = correction_end(ref, ref + turning, FIRST_REF)
    assert cycles == 4 and end == pytest.approx(FIRST_REF + 3.5 * T_REF, abs=1e-15)
    end, cycles = correction_end(ref, ref + error * 0.8 ** np.arange(-2, 12), FIRST_REF)
    assert cycles == 10 and end == pytest.approx(FIRST_REF + 9.5 * T_REF, abs=1e-15)
    with pytest.raises(MeasureError):
        correction_end(ref, [], FIRST_REF)


def test_ten_cycle_error_too_small_to_judge_fails():
    ref, fb = ten_cycle_edges(40e-12)
    with pytest.raises(MeasureError):
        judge_ten_cycles(ref, fb, FIRST_REF, -2e-3, -40e-3)


def test_ten_cycle_missing_trace_fails():
    ref, _ = ten_cycle_edges(0.3e-9)
    with pytest.raises(MeasureError):
        judge_ten_cycles(ref, [], FIRST_REF, -2e-3, -40e-3)
    with pytest.raises(MeasureError):
        judge_ten_cycles(ref[:6], ref[:6] + 0.3e-9, FIRST_REF, -2e-3, -40e-3)
    with pytest.raises(MeasureError):
        judge_ten_cycles(ref, ref + 0.3e-9, FIRST_REF, float("nan"), -40e-3)


# Stand-in fit and presets

def law(vi, vp):
    return 3.0e9 - 0.7e9 * (vi - 1.6) - 0.36e9 * (vp - 1.6) + 0.05e9 * (vi - 1.6) ** 2


def test_stand_in_fit_gives_back_a_known_law():
    model = fit_stand_in(law, band=9, n=24, centre=1.6, vi=1.55, latency_s=0.2e-9)
    assert model.coefficients[(0, 0)] == pytest.approx(3.0e9, rel=1e-9)
    assert model.coefficients[(1, 0)] == pytest.approx(-0.7e9, rel=1e-6)
    assert model.coefficients[(0, 1)] == pytest.approx(-0.36e9, rel=1e-6)
    assert model.coefficients[(2, 0)] == pytest.approx(0.05e9, rel=1e-6)
    assert model.frequency(1.7, 1.5) == pytest.approx(law(1.7, 1.5), rel=1e-9)


def test_stand_in_fit_refuses_what_a_cubic_cannot_follow():
    with pytest.raises(MeasureError):
        fit_stand_in(lambda vi, vp: 3e9 + 0.5e9 * abs(vi - 1.55), 9, 24, 1.6, 1.55, 0.2e-9)
    with pytest.raises(MeasureError):
        fit_stand_in(lambda vi, vp: float("nan"), 9, 24, 1.6, 1.55, 0.2e-9)


def test_preset_meets_the_target():
    vi = preset_vi(law, 3.05e9, 1.6)
    assert law(vi, 1.6) == pytest.approx(3.05e9, rel=1e-9)
    assert vi < 1.6
    with pytest.raises(MeasureError):
        preset_vi(law, 5e9, 1.6)


def test_two_point_fit():
    assert two_point_vi((1.5, 3.07e9), (1.7, 2.93e9), 3.0e9) == pytest.approx(1.6, abs=1e-12)
    assert two_point_vi((1.7, 2.93e9), (1.5, 3.07e9), 3.0e9) == pytest.approx(1.6, abs=1e-12)
    with pytest.raises(MeasureError):
        two_point_vi((1.5, 2.93e9), (1.7, 3.07e9), 3.0e9)
    with pytest.raises(MeasureError):
        two_point_vi((1.5, 3.0e9), (1.5, 3.1e9), 3.0e9)


def test_linear_law_meets_both_points_and_its_gain_along_vp():
    points = ((1.5, 3.02e9), (1.7, 2.90e9))
    law = linear_law(*points, 1.62, -0.35e9)
    for vi, frequency in points:
        assert law(vi, 1.62) == pytest.approx(frequency, rel=1e-12)
    assert law(1.6, 1.72) - law(1.6, 1.62) == pytest.approx(-0.035e9, rel=1e-9)
    assert linear_law(*reversed(points), 1.62, -0.35e9)(1.55, 1.5) == pytest.approx(law(1.55, 1.5), rel=1e-12)
    with pytest.raises(MeasureError):
        linear_law((1.5, 3.0e9), (1.5, 2.9e9), 1.62, 0.0)


def test_stand_in_phase_places_the_first_edge():
    model = StandIn(band=9, n=24, centre=1.65, coefficients={(0, 0): 3.0e9}, latency_s=0.25e-9)
    line = model.instance(1.6, 0.5e-9, FIRST_REF)
    values = dict(item.split("=") for item in line.split()[8:])
    phase = float(values["phase"]) / 360
    first = FIRST_REF + 0.5e-9 - 0.25e-9 - 15e-12
    assert ((phase + first * 125e6) % 1.0) == pytest.approx(0.5, abs=1e-9)
    assert values["n"] == "24" and float(values["hold"]) == 0.0


def test_stand_in_held_through_the_power_up_is_phased_on_the_run_time():
    print("first compared edge 12 ns into the sequence, the stand-in held until it starts")
    model = StandIn(band=9, n=24, centre=1.65, coefficients={(0, 0): 3.0e9}, latency_s=0.25e-9)
    line = model.instance(1.6, 0.5e-9, start.READY + FIRST_REF, hold=start.READY)
    values = dict(item.split("=") for item in line.split()[8:])
    phase = float(values["phase"]) / 360
    first = start.READY + FIRST_REF + 0.5e-9 - 0.25e-9 - 15e-12
    assert ((phase + first * 125e6) % 1.0) == pytest.approx(0.5, abs=1e-6)
    assert float(values["hold"]) == pytest.approx(start.READY)
    with pytest.raises(SettlingError):
        model.instance(1.6, 0.5e-9, FIRST_REF, hold=start.READY)


# Small helpers

def test_mean_over_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    assert mean_over(time, 2 * time / 10e-9, 2e-9, 6e-9) == pytest.approx(0.8, rel=1e-12)
    with pytest.raises(MeasureError):
        mean_over(time, time, 5e-9, 11e-9)


@pytest.mark.parametrize("amplitude", [8e-3, -16e-3])
def test_excursion_of_a_ringing_vmid(amplitude):
    print(f"vmid at 1.62 V with a decaying ring of {abs(amplitude) * 1e3:.0f} mV after each of two pulses")
    time = np.linspace(0, 40e-9, 40001)
    since = np.mod(time - 3e-9, 20e-9)
    ring = amplitude * np.exp(-since / 1e-9) * np.cos(2 * np.pi * 55e6 * since) * (time > 3e-9)
    vmid = 1.62 + ring
    centre = mean_over(time, vmid, 0.0, 40e-9)
    found = excursion(time, vmid, 0.0, 40e-9)
    assert found == pytest.approx(abs(amplitude) + np.sign(amplitude) * (1.62 - centre), rel=1e-3)
    assert excursion(time, vmid, 10e-9, 20e-9) < 1e-3 * abs(amplitude) / 8e-3


@pytest.mark.parametrize("height", [30e-3, -30e-3])
def test_excursion_of_one_pulse_inside_the_window(height):
    print(f"vmid at 1.65 V with one {height * 1e3:+.0f} mV pulse of 4 ns in a 40 ns window, and a 100 mV spike before it")
    time = np.linspace(0, 50e-9, 50001)
    vmid = np.full_like(time, 1.65)
    vmid[(time >= 20e-9) & (time <= 24e-9)] += height
    vmid[time <= 1e-9] += 0.1
    found = excursion(time, vmid, 5e-9, 45e-9)
    assert found == pytest.approx(abs(height) * 0.9, rel=2e-3)
    assert excursion(time, vmid, 0.0, 45e-9) > 0.09


def test_ten_cycle_window_spans_its_ten_edges():
    begin, stop = measured_window(27e-9)
    assert begin == pytest.approx(23e-9) and stop == pytest.approx(103e-9)
    assert measured_window(27e-9, cycles=5) == pytest.approx((23e-9, 63e-9))


@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_v_i_where_the_window_starts_is_held(offset):
    time = np.linspace(0, 100e-9, 101)
    vi = 1.55 + offset * time / 50e-9
    assert held_at(time, vi, 50e-9, 1.55) == pytest.approx(1.55 + offset)
    with pytest.raises(MeasureError):
        held_at(time, vi, 75e-9, 1.55)


def test_v_i_where_the_window_starts_refuses_a_missing_trace():
    time = np.linspace(0, 100e-9, 101)
    for trace, at in ((np.full(101, np.nan), 50e-9), (np.full(50, 1.55), 50e-9), (np.full(101, 1.55), 120e-9)):
        with pytest.raises(MeasureError):
            held_at(time, trace, at, 1.55)


def test_excursion_refuses_bad_traces():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        excursion(time, np.full(101, np.nan), 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        excursion(time, np.ones(50), 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        excursion(time, np.ones(101), 1e-9, 12e-9)


def test_header_and_log_values():
    header = ".temp 27\n.param vdd=3.3\n.param vdd_logic=1.2\n"
    assert header_value(header, "vdd_logic") == 1.2
    with pytest.raises(SettlingError):
        header_value(header, "vbias")
    with pytest.raises(SettlingError):
        header_value(".param vdd=high\n", "vdd")
    log = " ref_first = 2.7e-08\n pfd_free = 2.3e-08\n run_end = 1.03e-07\n"
    assert placed(log) == {"ref_first": 2.7e-08, "pfd_free": 2.3e-08, "run_end": 1.03e-07}
    with pytest.raises(MeasureError):
        placed(" ref_first = 2.7e-08\n")


# Decks on the power-up start

def pwl_points(deck, name):
    line = next(entry for entry in deck.split("\n") if entry.startswith(name + " "))
    return re.findall(r"\{[^}]*\}|[^\s{}]+", line.split("pwl(")[1].rstrip(")"))


def test_ten_cycle_deck_holds_the_reset_levels_and_presets_v_i():
    from errclk import kit, settling
    print("ten-cycle deck with the ring stopped, the pumps off and C_I isolated until the sequence starts")
    cells = "".join(settling.stand_in(name) for name in ("bias_gen", "pump_st", "pump_prop", "loop_filter",
                                                         "ring_osc", "ring_bias", "cml_div2", "cml_to_cmos",
                                                         "tspc_divm", "tspc_div2", "pfd", "level_up",
                                                         "cml_outbuf"))
    text = settling.loop_deck(kit.header("tt"), cells, 10, 2, 1.55, -0.3e-9, 76e-9, 1.2, 3.0e9)
    assert ".ic" not in text and "uic" not in text
    deck = settling.loop_power_up(text, 1.55)
    for name, level in (("vring_en", "0"), ("vpump_en", "0"), ("vint_iso", "{vdd_logic}"),
                        ("vprop_reset", "{vdd_logic}")):
        points = pwl_points(deck, name)
        assert points[-3] == level and float(points[-2]) == pytest.approx(start.READY), name
    assert set(pwl_points(deck, "vvint_force")[1::2]) <= {"0", "{vdd_logic * 0}"}
    presets = [line for line in deck.split("\n") if line.startswith("bpreset")]
    assert len(presets) == 2 and all("1.550000" in line for line in presets)
    assert {line.split()[2] for line in presets} == {"xpll.vi", "xpll.cpi"}

    # the control block's times are the run's own
    release = re.search(r"stop when time > (\S+)", deck).group(1)
    assert float(release) == pytest.approx(start.READY + settling.RELEASE)
    assert float(re.search(r"from=(\S+)", deck).group(1)) == pytest.approx(start.READY + settling.RELEASE)
    assert "alter @vpfd_rst[pwl] = vpfd_rst_pwl" in deck and "alter @vref[pulse] = vref_pulse" in deck
    assert "let vref_pulse[2] = ref_start" in deck


def test_settling_deck_holds_the_pumps_off_and_the_stand_in_until_the_sequence():
    from errclk import kit, settling
    model = StandIn(band=9, n=24, centre=1.65, coefficients={(0, 0): 3.0e9, (1, 0): -0.7e9}, latency_s=0.25e-9)
    cells = "".join(settling.stand_in(name) for name in ("bias_gen", "pump_st", "pump_prop", "loop_filter", "pfd",
                                                         "level_up"))
    text = settling.settling_deck(kit.header("tt"), cells, model, 1.6, 0.5e-9, 2e-6, 2)
    deck = start.deck(text, held=settling.SETTLING_HELD, presets={"vi": 1.6, "cpi": 1.6})
    assert pwl_points(deck, "vpump_en")[-3] == "0" and pwl_points(deck, "vpump_en")[-1] == "{vdd}"
    assert pwl_points(deck, "viso")[-3] == "{vdd}" and pwl_points(deck, "viso")[-1] == "0"
    assert re.search(rf"hold={start.READY:.9e}", deck)
    assert ".ic" not in text


# Band choice and figures

def test_figures_name_their_run():
    from errclk.settling import LoopRuns, Settling, TenCycles
    settling = Settling(locked=True, settled=True, counts_equal=True, ref_count=250, fb_count=250,
                        static_phase_error_s=12e-12, offset_s=-12e-12, initial_error_s=0.51e-9,
                        settle_after_s=1.9e-6, times_s=np.zeros(250), errors_s=np.zeros(250), cpu_s=300.0,
                        vi_start_v=1.551, vi_window_v=1.5512)
    ten = TenCycles(passed=False, counts_equal=True, correction_right=False, ref_count=10, fb_count=10,
                    first_error_s=-0.3e-9, last_error_s=-0.2e-9, vi_change_v=-1e-3, vp_offset_v=2e-3,
                    power_w=0.044, cpu_s=250.0, vi_start_v=1.5502, vi_window_v=1.5497, vmid_excursion_v=9e-3,
                    correction_cycles=4)
    runs = LoopRuns(band=9, n=24, vi_preset=1.55, vi_settling=1.551, zero_hz=0.42e6, phase_step_s=0.5e-9,
                    ring_points=[], settling=settling, ten_cycles=ten, k_p=-0.36e9)
    figures = runs.figures()
    assert figures["locked"] == 0
    assert figures["static_phase_error_ps"] == pytest.approx(12.0)
    assert figures["power_mw"] == pytest.approx(44.0)
    assert figures["vmid_excursion_mv"] == pytest.approx(9.0)
    assert figures["ten_cycle_vi_start_v"] == pytest.approx(1.5502)
    assert figures["ten_cycle_vi_window_v"] == pytest.approx(1.5497)
    assert figures["settling_vi_window_v"] == pytest.approx(1.5512)
    for name, value in figures.items():
        assert isinstance(value, (int, float)) and math.isfinite(value), name
        if name not in ("locked", "static_phase_error_ps", "power_mw", "vmid_excursion_mv", "band"):
            assert name.split("_")[0] in ("preset", "settling", "ten"), name


def test_preset_rings_give_the_two_points_vmid_and_k_p(monkeypatch):
    from errclk import settling
    from errclk.ring_runs import RingResult
    print("four rings of band 9 on a law with K_I -700 MHz/V and K_P -350 MHz/V, vmid at 1.62 V")

    def law(vi, vp):
        return 3.0e9 - 0.7e9 * (vi - 1.55) - 0.35e9 * (vp - 1.62)
    decks = []

    def run(header, cells, folder, rings, fastest, slowest, title=""):
        decks.append(rings)
        found = []
        for ring in rings:
            vp = 1.62 if ring.vp is None else ring.vp
            found.append(RingResult(ring=ring, frequency_hz=law(ring.vi, vp), swing_v=0.3, vi_v=ring.vi, vp_v=vp,
                                    drift=0.0))
        return found, 30.0
    monkeypatch.setattr(settling.ring_runs, "run", run)
    points, vmid, k_p, spent = settling.preset_rings("", "", "folder", 9, 1.55, 1.60)
    assert [vi for vi, _ in points] == pytest.approx([1.45, 1.65])
    assert vmid == pytest.approx(1.62) and k_p == pytest.approx(-0.35e9, rel=1e-9) and spent == 30.0
    assert settling.two_point_vi(*points, 3.0e9) == pytest.approx(1.55, abs=1e-9)
    assert len(decks) == 1 and [ring.vp for ring in decks[0]] == [None, None, pytest.approx(1.5),
                                                                  pytest.approx(1.7)]


def test_loop_runs_run_the_ten_cycles_beside_the_settling_run(monkeypatch, tmp_path):
    print("the ten-cycle run starts before the settling run ends, and a failed settling run still waits for it")
    import threading
    import types

    from errclk import model, settling
    started = threading.Event()
    finished = []

    def ten_cycles(folder, header, cells, band, msel, vi, target):
        started.set()
        finished.append("ten")
        return types.SimpleNamespace(ref_count=10, fb_count=10, first_error_s=-2.7e-10, vi_change_v=1e-3,
                                     vp_offset_v=2e-2, vmid_excursion_v=3e-3, cpu_s=5.0)

    def settling_run(folder, header, cells, model_in, vi, zero_hz, phase_step, corner=""):
        # The ten cycles must have begun while this run is still going
        assert started.wait(10)
        return types.SimpleNamespace(locked=True, offset_s=-2e-11, cpu_s=7.0)

    blocks = types.SimpleNamespace(ring=types.SimpleNamespace(search=lambda n: 16), vmid=1.65, corner="tt",
                                   divider_latency_s=5e-10)
    point = types.SimpleNamespace(vi=1.45, zero_hz=lambda: 0.4e6)
    monkeypatch.setattr(model, "lock_point", lambda blocks, n, band: point)
    monkeypatch.setattr(settling, "preset_rings", lambda *args: ([(1.4, 3.05e9), (1.5, 2.95e9)], 1.65, -3e8, 1.0))
    monkeypatch.setattr(settling, "two_point_vi", lambda first, second, target: 1.44)
    monkeypatch.setattr(settling, "linear_law", lambda *args: None)
    monkeypatch.setattr(settling, "fit_stand_in", lambda *args: types.SimpleNamespace(frequency=None))
    monkeypatch.setattr(settling, "preset_vi", lambda *args: 1.443)
    monkeypatch.setattr(settling, "ten_cycle_run", ten_cycles)
    monkeypatch.setattr(settling, "settling_run", settling_run)
    runs = settling.loop_runs(tmp_path, "* header", "* cells", blocks)
    assert runs.ten_cycles.fb_count == 10 and runs.settling.offset_s == -2e-11 and runs.vi_preset == 1.44

    def failing(*args, **keywords):
        assert started.wait(10)
        raise SettlingError("the settling run never locked")
    started.clear()
    finished.clear()
    monkeypatch.setattr(settling, "settling_run", failing)
    with pytest.raises(SettlingError, match="never locked"):
        settling.loop_runs(tmp_path, "* header", "* cells", blocks)
    assert finished == ["ten"]
