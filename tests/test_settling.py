"""Settling run and ten-cycle run: judging, stand-in fit and presets"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from errclk.measure import MeasureError  # noqa: E402
from errclk.settling import (T_REF, SettlingError, StandIn, corrected, fit_stand_in, header_value,  # noqa: E402
                             judge_settling, judge_ten_cycles, mean_over, placed, preset_vi, settling_length,
                             two_point_vi)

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


def test_correction_meets_both_measured_points():
    points = ((1.5, 3.02e9), (1.7, 2.90e9))
    fixed = corrected(law, *points, 1.6)
    for vi, frequency in points:
        assert fixed(vi, 1.6) == pytest.approx(frequency, rel=1e-12)


def test_stand_in_phase_places_the_first_edge():
    model = StandIn(band=9, n=24, centre=1.65, coefficients={(0, 0): 3.0e9}, latency_s=0.25e-9)
    line = model.instance(1.6, 0.5e-9, FIRST_REF)
    values = dict(item.split("=") for item in line.split()[8:])
    phase = float(values["phase"]) / 360
    first = FIRST_REF + 0.5e-9 - 0.25e-9 - 15e-12
    assert ((phase + first * 125e6) % 1.0) == pytest.approx(0.5, abs=1e-9)
    assert values["n"] == "24"


# Small helpers

def test_mean_over_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    assert mean_over(time, 2 * time / 10e-9, 2e-9, 6e-9) == pytest.approx(0.8, rel=1e-12)
    with pytest.raises(MeasureError):
        mean_over(time, time, 5e-9, 11e-9)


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


# Operating-point aids

def fake_runs(monkeypatch, failures):
    """Replace kit.run by one that fails with the given messages in turn, then passes."""
    from errclk import kit, settling
    decks = []

    def run(deck, folder, minutes=30):
        decks.append(deck)
        if len(decks) <= len(failures):
            raise kit.SimulationError(failures[len(decks) - 1])
        return "log"
    monkeypatch.setattr(settling.kit, "run", run)
    return decks


DECK = "* deck\n.options method=trap klu\n.tran 1p 1n\n.end\n"


def test_a_deck_that_converges_gets_no_aid(monkeypatch):
    from errclk.settling import run_aided
    decks = fake_runs(monkeypatch, [])
    assert run_aided(DECK, "folder", 1, "test") == ("log", 0, False)
    assert decks == [DECK]


def fake_seed(monkeypatch, calls):
    from errclk import settling

    def seed(deck, folder, minutes, supply):
        calls.append(deck)
        return ".nodeset v(a)=1.0"
    monkeypatch.setattr(settling, "supply_seed", seed)


def test_a_failed_operating_point_is_seeded_before_any_aid(monkeypatch):
    from errclk.settling import OPERATING_POINT_AIDS, run_aided
    print("a failed operating point, then a seeded run")
    calls = []
    fake_seed(monkeypatch, calls)
    decks = fake_runs(monkeypatch, ["ngspice failed in x: Error: Transient op failed, timestep too small"])
    assert run_aided(DECK, "folder", 1, "test") == ("log", 0, True)
    assert calls == [DECK]
    assert ".nodeset v(a)=1.0\n.options method=trap klu" in decks[1]
    assert OPERATING_POINT_AIDS[1] not in decks[1]


def test_a_seeded_run_that_fails_gets_the_next_aid(monkeypatch):
    from errclk.settling import OPERATING_POINT_AIDS, run_aided
    print("three failed operating points, then a seeded run with both aids")
    calls = []
    fake_seed(monkeypatch, calls)
    decks = fake_runs(monkeypatch, ["ngspice failed in x: Error: Transient op failed, timestep too small",
                                    "ngspice failed in x: Error: The operating point could not be simulated",
                                    "ngspice failed in x: Error: Transient op failed"])
    assert run_aided(DECK, "folder", 1, "test") == ("log", 2, True)
    assert len(calls) == 1
    assert f".options {OPERATING_POINT_AIDS[1]} method=trap klu" in decks[2]
    assert f".options {OPERATING_POINT_AIDS[2]} method=trap klu" in decks[3]
    assert all(".nodeset v(a)=1.0" in deck for deck in decks[1:])


def test_a_seed_that_fails_raises(monkeypatch):
    from errclk import kit, settling
    from errclk.settling import SettlingError, run_aided

    supplies = []

    def seed(deck, folder, minutes, supply):
        supplies.append(supply)
        raise kit.SimulationError("Error: Transient op failed")
    monkeypatch.setattr(settling, "supply_seed", seed)
    fake_runs(monkeypatch, ["Error: Transient op failed"])
    with pytest.raises(SettlingError, match="none at vdd"):
        run_aided(DECK, "folder", 1, "test")
    assert supplies == list(settling.SEED_SUPPLIES)


def test_other_failures_and_the_last_aid_raise(monkeypatch):
    from errclk import kit
    from errclk.settling import OPERATING_POINT_AIDS, run_aided
    decks = fake_runs(monkeypatch, ["ngspice failed in x: Error: fb did not move"])
    with pytest.raises(kit.SimulationError, match="fb did not move"):
        run_aided(DECK, "folder", 1, "test")
    assert len(decks) == 1
    fake_seed(monkeypatch, [])
    decks = fake_runs(monkeypatch, ["Error: Transient op failed"] * (len(OPERATING_POINT_AIDS) + 1))
    with pytest.raises(kit.SimulationError, match="op failed"):
        run_aided(DECK, "folder", 1, "test")
    assert len(decks) == len(OPERATING_POINT_AIDS) + 1


PRESET_DECK = "* deck\n.ic v(vi)=1.55519\n.options method=trap klu\n.tran 1p 1n\n.end\n"


def test_a_failed_operating_point_first_moves_the_preset(monkeypatch):
    from errclk.settling import run_aided
    print("a failed operating point, then the preset 0.13 mV higher")
    decks = fake_runs(monkeypatch, ["ngspice failed in x: Error: Transient op failed, timestep too small"])
    assert run_aided(PRESET_DECK, "folder", 1, "test") == ("log", 0, False)
    assert ".ic v(vi)=1.55532\n" in decks[1]
    assert "preset moved by +0.13 mV" in decks[1]
    assert ".ic v(vi)=1.55519" not in decks[1]


def test_the_nudges_alternate_in_sign_and_grow(monkeypatch):
    from errclk.settling import PRESET_NUDGES, run_aided
    decks = fake_runs(monkeypatch, ["Error: Transient op failed"] * 3)
    run_aided(PRESET_DECK, "folder", 1, "test")
    assert [deck.count(".ic v(vi)=") for deck in decks] == [1, 1, 1, 1]
    assert ".ic v(vi)=1.55506\n" in decks[2] and ".ic v(vi)=1.55546\n" in decks[3]
    assert max(abs(nudge) for nudge in PRESET_NUDGES) <= 1e-3


def test_seeds_start_from_the_fitted_preset_after_every_nudge_fails(monkeypatch):
    from errclk.settling import PRESET_NUDGES, run_aided
    calls = []
    fake_seed(monkeypatch, calls)
    decks = fake_runs(monkeypatch, ["Error: Transient op failed"] * (1 + len(PRESET_NUDGES)))
    assert run_aided(PRESET_DECK, "folder", 1, "test") == ("log", 0, True)
    assert calls == [PRESET_DECK]
    assert ".ic v(vi)=1.55519\n" in decks[-1] and ".nodeset v(a)=1.0" in decks[-1]


def test_a_failure_that_is_no_operating_point_is_not_nudged(monkeypatch):
    from errclk import kit
    from errclk.settling import run_aided
    decks = fake_runs(monkeypatch, ["Error: Transient op failed", "ngspice failed in x: Timestep too small"])
    with pytest.raises(kit.SimulationError, match="Timestep too small"):
        run_aided(PRESET_DECK, "folder", 1, "test")
    assert len(decks) == 2


def test_the_supply_seed_reads_the_node_voltages(monkeypatch, tmp_path):
    import numpy as np
    from errclk import settling
    ran = []

    def run(deck, folder, minutes=30):
        ran.append(deck)
        return "log"
    monkeypatch.setattr(settling.kit, "run", run)
    monkeypatch.setattr(settling.measure, "read_raw", lambda path: {
        "time": np.array([0.0, 1e-11]), "v(vdd)": np.array([3.3, 3.3]), "v(xpll.vi)": np.array([1.6, 1.6]),
        "v(xpll.x.n#i1)": np.array([0.1, 0.1]), "i(vsupply)": np.array([1e-3, 1e-3])})
    deck = ("* deck\n.param vdd=3.465\n.save time v(a)\n.options method=trap klu\n.tran 5p 1n 0 6.5p\n"
            ".control\nrun\nquit 1\n.endc\n.end\n")
    line = settling.supply_seed(deck, tmp_path, 1, 3.3)
    assert line == ".nodeset v(vdd)=3.3 v(xpll.vi)=1.6"
    assert ".param vdd=3.3" in ran[0] and "3.465" not in ran[0]
    assert ".save" not in ran[0] and "quit 1" not in ran[0] and "write seed.raw" in ran[0]


# Band choice and figures

def test_controller_band_is_the_nearest_at_vmid():
    from errclk.settling import controller_band
    grid = [1.0e9 + 0.214e9 * band for band in range(32)]
    assert controller_band(lambda band: grid[band], 3.0e9) == 9
    assert controller_band(lambda band: grid[band], 3.1e9) == 10
    assert controller_band(lambda band: grid[band], 0.5e9) == 0


def test_figures_name_their_run():
    from errclk.settling import LoopRuns, Settling, TenCycles
    settling = Settling(locked=True, settled=True, counts_equal=True, ref_count=250, fb_count=250,
                        static_phase_error_s=12e-12, offset_s=-12e-12, initial_error_s=0.51e-9,
                        settle_after_s=1.9e-6, times_s=np.zeros(250), errors_s=np.zeros(250), cpu_s=300.0)
    ten = TenCycles(passed=False, counts_equal=True, correction_right=False, ref_count=10, fb_count=10,
                    first_error_s=-0.3e-9, last_error_s=-0.2e-9, vi_change_v=-1e-3, vp_offset_v=2e-3,
                    power_w=0.044, cpu_s=250.0)
    runs = LoopRuns(band=9, n=24, vi_preset=1.55, vi_settling=1.551, zero_hz=0.42e6, phase_step_s=0.5e-9,
                    ring_points=[], settling=settling, ten_cycles=ten)
    figures = runs.figures()
    assert figures["locked"] == 0
    assert figures["static_phase_error_ps"] == pytest.approx(12.0)
    assert figures["power_mw"] == pytest.approx(44.0)
    for name, value in figures.items():
        assert isinstance(value, (int, float)) and math.isfinite(value), name
        if name not in ("locked", "static_phase_error_ps", "power_mw", "band"):
            assert name.split("_")[0] in ("preset", "settling", "ten"), name


def test_a_shorter_list_of_nudges_is_kept_to(monkeypatch):
    from errclk import kit
    from errclk.settling import SettlingError, TEN_CYCLE_NUDGES, run_aided
    print("the ten-cycle deck tries its three nudges, then the seeds")
    decks = fake_runs(monkeypatch, ["Error: Transient op failed"] * 20)

    def seed(deck, folder, minutes, supply):
        raise kit.SimulationError("Error: Transient op failed")
    monkeypatch.setattr("errclk.settling.supply_seed", seed)
    with pytest.raises(SettlingError):
        run_aided(PRESET_DECK, "folder", 1, "test", TEN_CYCLE_NUDGES)
    assert len(TEN_CYCLE_NUDGES) == 3 and len(decks) == 4


def test_every_preset_of_the_first_ic_line_is_moved():
    from errclk.settling import nudged
    print("both v_i and cpi of a wake deck moved together")
    deck = "* wake\n.ic v(xpll.vi)=1.7430 v(xpll.cpi)=1.7430\n.tran 1p 1n\n"
    text = nudged(deck, 1.3e-4)
    assert ".ic v(xpll.vi)=1.74313 v(xpll.cpi)=1.74313\n" in text
    assert nudged("* no preset\n.tran 1p 1n\n", 1.3e-4) is None
