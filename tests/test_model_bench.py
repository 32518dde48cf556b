"""Wake and relock rows of the model bench"""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from errclk import characterise, relock  # noqa: E402
from errclk.relock import Relock  # noqa: E402
from test_characterise import sweep_of  # noqa: E402

SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop" / "loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def printed(text):
    """The name = value rows of the bench's output."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# Wake rows

def test_wake_rows_print_each_n_and_the_largest_bound(capsys):
    print("model bench: wake rows with the largest bound a lead at N = 24, and both bounds for the relock")
    sweeps = {16: sweep_of(16, (0.4e-9, 0.9e-9), lag=1.4e-9, lead=-0.2e-9, low=3),
              24: sweep_of(24, (-1.0e-9, 0.5e-9), lag=0.9e-9, lead=-2.6e-9, low=5),
              32: sweep_of(32, (2.0e-9, 2.2e-9), lag=2.5e-9, lead=1.7e-9, low=1)}
    starts = bench.wake_rows(sweeps)
    rows = printed(capsys.readouterr().out)
    assert rows["wake_first_error_worst_n16_ps"] == pytest.approx(900)
    assert rows["wake_first_error_lag_bound_n24_ps"] == pytest.approx(900)
    assert rows["wake_first_error_lead_bound_n24_ps"] == pytest.approx(-2600)
    assert rows["wake_good_low_run_n32"] == 1
    assert rows["wake_first_error_bound_ps"] == pytest.approx(2600)
    assert rows["wake_good_low_run"] == 5
    assert starts == {16: [1.4e-9, -0.2e-9], 32: [2.5e-9, 1.7e-9]}


def test_wake_rows_take_the_largest_either_way(capsys):
    first = {16: sweep_of(16, (0.1e-9,), lag=0.5e-9, lead=-2.1e-9, low=9), 32: sweep_of(32, lag=1.0e-9, low=2)}
    second = {16: sweep_of(16, lag=1.0e-9, low=2), 32: sweep_of(32, (0.1e-9,), lag=0.5e-9, lead=-2.1e-9, low=9)}
    for sweeps in (first, second):
        starts = bench.wake_rows(sweeps)
        rows = printed(capsys.readouterr().out)
        assert rows["wake_first_error_bound_ps"] == pytest.approx(2100) and rows["wake_good_low_run"] == 9
        assert -2.1e-9 in (starts[16] + starts[32]) and [-2.1e-9, 0.5e-9] in starts.values()


def test_wake_rows_report_bounds_that_may_not_hold(capsys):
    sweeps = {16: sweep_of(16), 32: sweep_of(32)}
    sweeps[16].bounds_valid, sweeps[32].bounds_valid = True, False
    bench.wake_rows(sweeps)
    captured = capsys.readouterr()
    rows = printed(captured.out)
    assert rows["wake_bounds_valid_n16"] == 1 and rows["wake_bounds_valid_n32"] == 0
    assert "N = 32 do not follow the wait" in captured.err


def test_wake_rows_need_n_16_and_32(capsys):
    with pytest.raises(characterise.CharacteriseError):
        bench.wake_rows({16: sweep_of(16), 24: sweep_of(24)})
    assert capsys.readouterr().out == ""


def test_window_margin_takes_the_nearer_edge():
    print("window -0.7 to +0.6 ns: bounds 0.1 to 0.5 ns leave 100 ps late, -0.65 to 0 ns leave 50 ps early")
    assert bench.window_margin(0.5e-9, 0.1e-9, 0.6e-9, 0.7e-9) == pytest.approx(0.1e-9)
    assert bench.window_margin(0.0, -0.65e-9, 0.6e-9, 0.7e-9) == pytest.approx(0.05e-9)
    print("a lag bound past the window gives a negative margin")
    assert bench.window_margin(0.9e-9, 0.4e-9, 0.6e-9, 0.7e-9) == pytest.approx(-0.3e-9)
    for values in ((float("nan"), 0.1e-9, 0.6e-9, 0.7e-9), (0.5e-9, 0.1e-9, None, 0.7e-9),
                   (0.1e-9, 0.5e-9, 0.6e-9, 0.7e-9), (0.5e-9, 0.1e-9, -0.6e-9, 0.7e-9)):
        with pytest.raises(characterise.CharacteriseError):
            bench.window_margin(*values)


def test_wake_rows_print_the_smallest_window_margin_either_way(capsys):
    import types
    print("N = 16 lead-limited and N = 32 lag-limited, each the smaller in turn")
    blocks = types.SimpleNamespace(phase_good_lag_s=0.6e-9, phase_good_lead_s=0.7e-9)
    for lag32, lead16 in ((0.45e-9, -0.5e-9), (0.55e-9, -0.6e-9)):
        sweeps = {16: sweep_of(16, (0.0,), lag=0.2e-9, lead=lead16), 32: sweep_of(32, (0.3e-9,), lag=lag32, lead=0.2e-9)}
        bench.wake_rows(sweeps, blocks)
        rows = printed(capsys.readouterr().out)
        assert rows["wake_window_margin_n16_ps"] == pytest.approx((0.7e-9 + lead16) * 1e12)
        assert rows["wake_window_margin_n32_ps"] == pytest.approx((0.6e-9 - lag32) * 1e12)
        assert rows["wake_window_margin_ps"] == pytest.approx(min(0.7e-9 + lead16, 0.6e-9 - lag32) * 1e12)
    print("no window in the blocks, no margin printed")
    bench.wake_rows({16: sweep_of(16), 32: sweep_of(32)}, types.SimpleNamespace(phase_good_lag_s=None))
    assert "wake_window_margin_ps" not in printed(capsys.readouterr().out)


def test_given_errors_by_n():
    assert bench.given_errors("16:0.36,32:-1.2,32:3.3") == {16: [0.36e-9], 32: [-1.2e-9, 3.3e-9]}


@pytest.mark.parametrize("text", ["", "16", "16:fast", "18:0.5", "16:0.5:1", "16:nan", "0.36,3.3", "16:0.5,"])
def test_given_errors_refuse_garbled_pairs(text):
    print(f"model bench: --wake {text!r} refused")
    with pytest.raises(SystemExit):
        bench.given_errors(text)


# Relock rows

def fake_relock(monkeypatch, results):
    asked = []

    def run(blocks_json, folder, first_errors):
        asked.append(first_errors)
        return results, 12.5
    monkeypatch.setattr(relock, "relock", run)
    return asked


def blocks(restart=10e-9):
    import sketch
    made = sketch.blocks()
    made.wake_restart_s = restart
    return made


def case(n, first_error, time, tracking=True, **fields):
    return Relock(n, first_error, tracking, 25e-6, band=9, lock_s=12e-6, time_s=time, end_error_s=3e-12, **fields)


def test_relock_rows_of_held_and_recalibrated_relocks(monkeypatch, tmp_path, capsys):
    print("model bench: N = 16 holds lock, N = 32 loses it from its larger bound and recalibrates")
    results = [case(16, 0.4e-9, 0.3e-6), case(16, -0.2e-9, 0.2e-6),
               case(32, 3.3e-9, 11.5e-6, lost=True, forced=True, good_low_run=8), case(32, 1.0e-9, 0.5e-6),
               case(16, 0.4e-9, 0.5e-6, False), case(16, -0.2e-9, 0.3e-6, False),
               case(32, 3.3e-9, 11.6e-6, False, lost=True, forced=True, good_low_run=8), case(32, 1.0e-9, 0.6e-6, False)]
    asked = fake_relock(monkeypatch, results)
    bench.relock_rows(blocks(), tmp_path, {16: [0.4e-9, -0.2e-9], 32: [3.3e-9, 1.0e-9]})
    rows = printed(capsys.readouterr().out)
    assert asked == [{16: [0.4e-9, -0.2e-9], 32: [3.3e-9, 1.0e-9]}]
    assert rows["relock_n16_us"] == pytest.approx(0.3) and rows["relock_first_error_n16_ps"] == pytest.approx(400)
    assert rows["relock_n32_us"] == pytest.approx(11.5) and rows["relock_first_error_n32_ps"] == pytest.approx(3300)
    assert rows["relock_lost_n16"] == 0 and rows["relock_lost_n32"] == 1
    assert rows["relock_recalibrated_n16"] == 0 and rows["relock_recalibrated_n32"] == 1
    assert rows["relock_good_low_run_n32"] == 8 and rows["relock_settled_n32"] == 1
    assert rows["relock_constant_n16_us"] == pytest.approx(0.5) and rows["relock_constant_n32_us"] == pytest.approx(11.6)
    assert rows["st_speedup_pct"] == pytest.approx(min(40.0, (1 - 11.5 / 11.6) * 100), rel=1e-3)
    assert rows["relock_cpu_s"] == 12.5
    assert (tmp_path / "blocks.json").is_file()


def test_a_relock_that_never_settles_prints_the_run_length(monkeypatch, tmp_path, capsys):
    results = [case(16, 0.4e-9, 0.3e-6), case(32, 3.3e-9, None, lost=True, forced=True, good_low_run=8),
               case(16, 0.4e-9, 0.4e-6, False), case(32, 3.3e-9, None, False, lost=True, forced=True)]
    fake_relock(monkeypatch, results)
    bench.relock_rows(blocks(), tmp_path, {16: [0.4e-9], 32: [3.3e-9]}, label="_given")
    rows = printed(capsys.readouterr().out)
    assert rows["relock_n32_us_given"] == pytest.approx(25.0) and rows["relock_settled_n32_given"] == 0
    assert rows["relock_constant_n32_us_given"] == pytest.approx(25.0)
    assert rows["relock_n16_us_given"] == pytest.approx(0.3)
    assert "st_speedup_pct_given" not in rows


@pytest.mark.parametrize("flaw", [{"violations": {"loss_after_8_bad": "cycle 4000"}}, {"error": "RelockError: x"},
                                  {"outside": 2}])
def test_a_refused_relock_leaves_its_row_out(monkeypatch, tmp_path, capsys, flaw):
    print(f"model bench: a relock with {flaw} leaves relock_n32_us out")
    results = [case(16, 0.4e-9, 0.3e-6), case(32, 1e-9, 0.3e-6, **flaw), case(16, 0.4e-9, 0.4e-6, False),
               case(32, 1e-9, 0.4e-6, False)]
    fake_relock(monkeypatch, results)
    bench.relock_rows(blocks(), tmp_path, {16: [0.4e-9], 32: [1e-9]})
    rows = printed(capsys.readouterr().out)
    assert "relock_n16_us" in rows and "relock_n32_us" not in rows and "st_speedup_pct" not in rows


def test_relock_rows_need_a_restart_and_a_whole_simulation(monkeypatch, tmp_path, capsys):
    asked = fake_relock(monkeypatch, [])
    bench.relock_rows(blocks(restart=None), tmp_path, {16: [0.4e-9], 32: [1e-9]})
    assert asked == [] and capsys.readouterr().out == ""

    def broken(blocks_json, folder, first_errors):
        raise relock.RelockError("the simulation stopped")
    monkeypatch.setattr(relock, "relock", broken)
    bench.relock_rows(blocks(), tmp_path, {16: [0.4e-9], 32: [1e-9]})
    assert capsys.readouterr().out == ""
