"""Relock of the controller RTL against the model"""

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from errclk import model, relock  # noqa: E402
from errclk.coldstart import HarnessError, Record  # noqa: E402
from errclk.relock import Relock, RelockError  # noqa: E402

PERIOD = 8e-9


def records(samples):
    """Records from (locked, pfd_rst, vint_force, sampled_good, phase_error_s) rows, one a cycle."""
    made = []
    for cycle, (locked, reset, forced, good, error) in enumerate(samples):
        outputs = {"locked": locked, "pfd_rst": reset, "vint_force": forced}
        made.append(Record(cycle, cycle * PERIOD, outputs, good, good, error, 0, 1.65, 3e9))
    return made


# Judgement

def test_low_run_counts_until_lock_drops_or_the_loop_opens():
    print("relock: low phase_good runs, cut where lock drops and where the loop opens")
    held = records([(1, 0, 0, good, 0.0) for good in (0, 0, 1, 0, 0, 0, 1, 0)])
    assert relock.longest_low_run(relock.watched(held)) == 3
    dropped = records([(1, 0, 0, 0, 0.0)] * 7 + [(0, 0, 0, 0, 0.0)] + [(0, 0, 0, 0, 0.0)] * 5)
    assert relock.longest_low_run(relock.watched(dropped)) == 8
    opened = records([(1, 0, 0, 0, 0.0)] * 3 + [(1, 1, 0, 0, 0.0)] * 20)
    assert relock.longest_low_run(relock.watched(opened)) == 3
    assert relock.longest_low_run([]) == 0


def test_judge_of_a_held_relock():
    print("relock: a wake that keeps lock and settles on its fourth pair")
    rows = [(1, 1, 0, 0, None)] * 6 + [(1, 0, 0, 1, error) for error in (0.3e-9, 0.1e-9, 60e-12, 40e-12, -20e-12, 5e-12)]
    result = Relock(16, 0.3e-9, True, 25e-6)
    times, errors = relock.judge(result, records(rows), 1, 5, PERIOD + PERIOD / 2)
    assert result.time_s == pytest.approx(9 * PERIOD - 1.5 * PERIOD)
    assert result.settled and not result.lost and not result.forced
    assert result.good_low_run == 0
    assert result.end_error_s == 5e-12 and result.compares == 6
    assert errors == [0.3e-9, 0.1e-9, 60e-12, 40e-12, -20e-12, 5e-12]
    assert times[0] == pytest.approx(6 * PERIOD - 1.5 * PERIOD)


def test_judge_of_a_lost_lock_and_recalibration():
    print("relock: eight low samples drop lock, v_i is forced, and the relock counts the recalibration")
    rows = [(1, 1, 0, 1, None)] * 3 + [(1, 0, 0, 0, 3e-9)] * 7 + [(0, 0, 0, 0, 3e-9)] + [(0, 1, 1, 1, None)] * 10
    rows += [(0, 0, 0, 1, 200e-12), (0, 0, 0, 1, 30e-12), (1, 0, 0, 1, 10e-12)]
    result = Relock(32, 3e-9, True, 25e-6)
    relock.judge(result, records(rows), 0, 2, 0.0)
    assert result.lost and result.forced
    assert result.good_low_run == 8
    assert result.time_s == pytest.approx(22 * PERIOD)
    assert result.end_error_s == 10e-12


def test_judge_of_a_relock_that_never_settles():
    print("relock: a last pair outside 50 ps, no pair at all, and a garbled error")
    rows = [(1, 1, 0, 1, None)] * 2 + [(1, 0, 0, 1, error) for error in (40e-12, 30e-12, 70e-12)]
    result = Relock(16, 0.3e-9, True, 25e-6)
    relock.judge(result, records(rows), 0, 1, 0.0)
    assert result.time_s is None and not result.settled
    rows = [(1, 1, 0, 1, None)] * 2 + [(1, 0, 0, 1, error) for error in (-70e-12, -30e-12, -40e-12)]
    relock.judge(result, records(rows), 0, 1, 0.0)
    assert result.time_s == 3 * PERIOD
    with pytest.raises(RelockError):
        relock.judge(Relock(16, 0.3e-9, True, 25e-6), records([(1, 1, 0, 1, None)] * 4), 0, 1, 0.0)
    with pytest.raises(model.ModelError):
        relock.judge(Relock(16, 0.3e-9, True, 25e-6), records(rows[:3] + [(1, 0, 0, 1, math.nan)]), 0, 1, 0.0)


def test_a_case_with_a_broken_invariant_or_an_error_is_not_usable():
    assert Relock(16, 1e-9, True, 25e-6).usable
    assert not Relock(16, 1e-9, True, 25e-6, violations={"loss_after_8_bad": "cycle 9"}).usable
    assert not Relock(16, 1e-9, True, 25e-6, error="RelockError: no lock").usable
    assert not Relock(16, 1e-9, True, 25e-6, outside=3).usable


# Rows

def result(n, error, time, tracking=True):
    return Relock(n, error, tracking, 25e-6, time_s=time)


def test_slower_takes_the_longer_relock_either_way():
    print("relock: the slower of two relocks, in both orders, a never-settled one slowest")
    fast, slow, never = result(16, 0.5e-9, 0.4e-6), result(16, -1.2e-9, 0.9e-6), result(16, 0.2e-9, None)
    assert relock.slower(fast, slow) is slow and relock.slower(slow, fast) is slow
    assert relock.slower(never, slow) is never and relock.slower(slow, never) is never
    small, large = result(16, 0.5e-9, 0.4e-6), result(16, -0.9e-9, 0.4e-6)
    assert relock.slower(small, large) is large and relock.slower(large, small) is large


def test_rows_pair_the_slower_relock_with_its_constant_pump_case():
    print("relock: rows at N = 16 and 32 from both bounds and both pumps")
    results = [result(16, 0.5e-9, 0.4e-6), result(16, -1.2e-9, 0.8e-6),
               result(32, 2.0e-9, 0.6e-6), result(32, -0.4e-9, 0.3e-6),
               result(16, 0.5e-9, 0.5e-6, False), result(16, -1.2e-9, 1.6e-6, False),
               result(32, 2.0e-9, 0.75e-6, False), result(32, -0.4e-9, 0.2e-6, False)]
    table = relock.rows(results)
    assert sorted(table) == [16, 32]
    assert table[16].tracking.first_error_s == -1.2e-9 and table[16].constant.time_s == 1.6e-6
    assert table[32].tracking.first_error_s == 2.0e-9 and table[32].constant.time_s == 0.75e-6
    assert table[16].speedup_pct == pytest.approx(50.0)
    assert table[32].speedup_pct == pytest.approx(20.0)
    assert relock.rows(results[::-1])[16].tracking.first_error_s == -1.2e-9


def test_rows_without_a_constant_case_or_a_settled_one_give_no_speedup():
    table = relock.rows([result(16, 0.5e-9, 0.4e-6), result(32, 0.5e-9, 0.4e-6), result(32, 0.5e-9, None, False)])
    assert table[16].constant is None and table[16].speedup_pct is None
    assert table[32].speedup_pct is None
    with pytest.raises(RelockError):
        relock.rows([result(16, 0.5e-9, 0.4e-6, False)])


# Case lists and results

def test_cases_list_each_error_with_each_pump():
    listed = relock.cases({32: [1e-9, -2e-9], 16: [0.5e-9]})
    assert [(case["n"], case["first_error_s"], case["self_tracking"]) for case in listed] == [
        (16, 0.5e-9, True), (16, 0.5e-9, False), (32, 1e-9, True), (32, -2e-9, True), (32, 1e-9, False),
        (32, -2e-9, False)]
    assert len(relock.cases({16: [0.5e-9]}, constant=False)) == 1


@pytest.mark.parametrize("errors", [{}, [], {18: [1e-9]}, {16: []}, {16: [math.nan]}, {16: ["1 ns"]},
                                    {16: "1e-9"}, {16: [True]}, {16: 1e-9}])
def test_cases_refuse_missing_or_garbled_errors(errors):
    print(f"relock: first errors {errors!r} refused")
    with pytest.raises(RelockError):
        relock.cases(errors)


def test_parse_matches_each_result_to_its_case():
    listed = relock.cases({16: [0.5e-9]})
    entries = [vars(Relock(16, 0.5e-9, True, 25e-6, time_s=0.3e-6)), vars(Relock(16, 0.5e-9, False, 25e-6))]
    parsed = relock.parse(copy.deepcopy(entries), listed)
    assert parsed[0].time_s == 0.3e-6 and not parsed[1].self_tracking
    with pytest.raises(RelockError):
        relock.parse(copy.deepcopy(entries[::-1]), listed)
    with pytest.raises(RelockError):
        relock.parse([{"n": 16}] * 2, listed)


def test_relock_needs_a_blocks_file_and_whole_results(tmp_path):
    with pytest.raises(RelockError):
        relock.relock(tmp_path / "missing.json", tmp_path, {16: [0.5e-9]})
    path = tmp_path / "relock.json"
    path.write_text(json.dumps([vars(Relock(16, 0.5e-9, True, 25e-6))]))
    with pytest.raises(HarnessError):
        relock.read_results(path, 2)


# On the RTL

def test_relock_on_sketch_blocks_holds_lock_or_recalibrates(tmp_path):
    print("relock: RTL against the sketch blocks, 0.36 ns at N = 16 keeps lock, 3.3 ns at N = 32 loses it")
    import sketch

    path = tmp_path / "blocks.json"
    sketch.blocks().to_json(path)
    (held, lost), cpu = relock.relock(path, tmp_path / "run", {16: [0.36e-9], 32: [3.3e-9]}, constant=False)
    print(f"held {held.time_s}, lost {lost.time_s}, {cpu:.1f} CPU s")
    assert held.usable and lost.usable
    assert held.n == 16 and held.band == 5 and lost.n == 32 and lost.band == 14
    assert 10e-6 < held.lock_s < 15e-6

    # The wake request is about 7.5 cycles before the first compared pair
    assert not held.lost and not held.forced and held.good_low_run == 0
    assert 8 * PERIOD < held.time_s < 1.5e-6
    assert abs(held.end_error_s) < 5e-12
    assert held.compares == pytest.approx(25e-6 / PERIOD - 7, abs=2)

    # Eight low samples drop lock, and the recalibration takes about as long as a cold start
    assert lost.lost and lost.forced and lost.good_low_run == 8
    assert 9e-6 < lost.time_s < 15e-6
    assert Path(lost.trace).is_file()
    assert cpu > 0


def test_constant_pump_takes_over_at_lock(tmp_path):
    print("relock: a steep pump_st makes the constant-pump recalibration differ, a flat one not")
    import sketch

    steep = sketch.blocks()
    for m, curve in steep.pump_st.items():
        current = curve.up * np.clip(1 + 4 * (curve.v - 1.65), 0.05, None)
        steep.pump_st[m] = model.Curve(curve.v, current, current, curve.idle)
    flat = sketch.blocks()
    for m, curve in flat.pump_st.items():
        current = np.full_like(curve.v, m * 5e-6)
        flat.pump_st[m] = model.Curve(curve.v, current, current, curve.idle)
    found = {}
    for name, blocks in (("steep", steep), ("flat", flat)):
        blocks.to_json(tmp_path / f"{name}.json")
        found[name], _ = relock.relock(tmp_path / f"{name}.json", tmp_path / name, {32: [3.3e-9]})
    steep_tracking, steep_constant = found["steep"]
    flat_tracking, flat_constant = found["flat"]
    print(f"steep {steep_tracking.time_s} against {steep_constant.time_s}, flat {flat_tracking.time_s} "
          f"against {flat_constant.time_s}")
    assert all(result.usable and result.lost for result in (*found["steep"], *found["flat"]))
    assert flat_constant.time_s == flat_tracking.time_s
    assert abs(steep_constant.time_s - steep_tracking.time_s) > 2 * PERIOD
