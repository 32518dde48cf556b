"""Tests of the logic bench's figures and its reset test"""

import importlib.util
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from errclk.coldstart import GOOD_RUN, LOCK_WINDOW, GRACE, Harness, Record  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

CASES = ("first", "no_fit", "last")


def result(case, passed, flagged=None):
    entry = {"case": case, "checks": [{"name": f"check{index}", "passed": ok, "detail": ""}
                                      for index, ok in enumerate(passed)], "figures": {}}
    if flagged is not None:
        entry["figures"]["no_fit_flagged"] = flagged
    return entry


# Case summary

def test_summary_counts_every_failed_check():
    results = [result("first", [True, False, False]), result("no_fit", [True, True], 1), result("last", [False])]
    failures, flagged, misses = logic.summarise(results, CASES)
    assert failures == 3
    assert flagged == 1
    assert misses == {"first": ["check1", "check2"], "last": ["check0"]}


def test_summary_all_passed():
    results = [result("last", [True]), result("no_fit", [True], 1), result("first", [True])]
    assert logic.summarise(results, CASES) == (0, 1, {})


def test_no_fit_flag_needs_its_checks():
    results = [result("first", [True]), result("no_fit", [True, False], 1), result("last", [True])]
    assert logic.summarise(results, CASES)[1] == 0
    results[1] = result("no_fit", [True], 0)
    assert logic.summarise(results, CASES)[1] == 0


@pytest.mark.parametrize("results", [
    [result("first", [True]), result("no_fit", [True], 1)],
    [result("first", [True]), result("no_fit", [True], 1), result("last", [True]), result("extra", [True])],
    [result("first", [True]), result("no_fit", [True], 1), result("last", [True]), result("last", [True])],
    [result("first", [True]), result("no_fit", [True]), result("last", [True])],
    [result("first", []), result("no_fit", [True], 1), result("last", [True])],
    [{"case": "first"}, result("no_fit", [True], 1), result("last", [True])],
    {"case": "first"},
])
def test_summary_refuses_missing_or_garbled_results(results):
    with pytest.raises(logic.BenchError):
        logic.summarise(results, CASES)


# Cells for runs by hand

def test_bench_cells_follow_the_configuration():
    print("the logic bench's cells in errclk.toml, ring_osc and cml_div2 among them")
    cells = logic.bench_cells()
    assert "ring_osc" in cells and "cml_div2" in cells and "errclk" not in cells
    assert len(cells) == len(set(cells)) == 13


def test_bench_cells_refuse_a_missing_or_empty_entry(tmp_path):
    print("no file, no logic bench, and a logic bench without cells")
    with pytest.raises(logic.BenchError):
        logic.bench_cells(tmp_path / "missing.toml")
    other = tmp_path / "other.toml"
    other.write_text('[[bench]]\nname = "flow"\ncell = ["pfd"]\n')
    with pytest.raises(logic.BenchError):
        logic.bench_cells(other)
    empty = tmp_path / "empty.toml"
    empty.write_text('[[bench]]\nname = "logic"\ncommand = "x"\n')
    with pytest.raises(logic.BenchError):
        logic.bench_cells(empty)


# Reset test output

def test_reset_figure_is_read():
    assert logic.parse_reset("reset_checks = 40\nreset_unknowns = 3\n") == (3, 40)


@pytest.mark.parametrize("log", ["", "reset_unknowns = 3\n", "reset_checks = 4\nreset_unknowns = x\n",
                                 "reset_checks = 4\nreset_unknowns = 1\nreset_unknowns = 0\n",
                                 "reset_checks = 0\nreset_unknowns = 0\n"])
def test_reset_figure_refuses_garbled_output(log):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(log)


def test_reset_test_counts_unknown_outputs(tmp_path):
    # the stand-in leaves band unreset, pfd_rst floating and one read address unknown: 5 + 1 + 8 bits
    unknowns, checks = logic.reset_test(tmp_path, [ROOT / "tests" / "cases" / "ctrl_unreset.sv"])
    assert unknowns == 14
    assert checks > 4000


def test_reset_test_passes_the_controller(tmp_path):
    assert logic.reset_test(tmp_path)[0] == 0


def test_reset_test_fails_on_a_broken_source(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module errclk_ctrl (input logic clk_ref; endmodule\n")
    with pytest.raises(logic.BenchError):
        logic.reset_test(tmp_path / "run", [broken])


# Invariants of the harness

def harness():
    names = ("bus_rdata", "locked", "cal_fail", "band", "msel", "ring_en", "pump_en", "int_iso", "vint_force",
             "prop_reset", "div_rst_n", "pfd_rst")
    dut = SimpleNamespace(**{name: None for name in names},
                          standby_control=SimpleNamespace(pfd_rst_rise=None, pump_en_rise=None, int_iso_rise=None))
    return Harness(dut, loop=None, make_controls=None)


def feed(harness, samples, rises=None):
    """Feed (locked, sampled phase_good) pairs as records; return the violation names."""
    for index, (locked, good) in enumerate(samples):
        outputs = {"locked": locked, "cal_fail": 0, "ring_en": 1, "pfd_rst": 0}
        record = Record(index, index * 8e-9, outputs, good, good, None, rises[index] if rises else index % 2, 0, 0)
        harness.records.append(record)
        harness._monitor(record)
    return set(harness.violations)


def test_lock_on_the_64th_good_cycle_passes():
    samples = [(0, 0)] + [(0, 1)] * (GOOD_RUN - 1) + [(1, 1)] * 20
    assert feed(harness(), samples) == set()


def test_lock_on_the_63rd_good_cycle_is_caught():
    samples = [(0, 0)] + [(0, 1)] * (GOOD_RUN - 2) + [(1, 1)] * 20
    assert feed(harness(), samples) == {"lock_after_64_good"}


def test_loss_on_the_8th_failed_cycle_passes():
    samples = [(0, 0)] + [(0, 1)] * (GOOD_RUN - 1) + [(1, 1)] * 20 + [(1, 0)] * 7 + [(0, 0)] * 5
    assert feed(harness(), samples) == set()


def test_lock_held_past_8_failed_cycles_is_caught():
    samples = [(0, 0)] + [(0, 1)] * (GOOD_RUN - 1) + [(1, 1)] * 20 + [(1, 0)] * 8 + [(0, 0)] * 5
    assert feed(harness(), samples) == {"loss_after_8_bad"}


def test_lock_held_through_a_slip_is_caught():
    # fb2 stops after lock, so the count slips half a count a cycle
    lead = [(0, 0)] + [(0, 1)] * (GOOD_RUN - 1)
    samples = lead + [(1, 1)] * (LOCK_WINDOW + GRACE + 40)
    rises = [index % 2 for index in range(len(lead) + 10)] + [0] * (len(samples) - len(lead) - 10)
    assert feed(harness(), samples, rises) == {"slip_drops_lock"}
    samples = lead + [(1, 1)] * 40 + [(0, 1)] * (LOCK_WINDOW + GRACE)
    assert feed(harness(), samples, rises) == set()


def test_locked_and_cal_fail_together_is_caught():
    h = harness()
    record = Record(0, 0.0, {"locked": 1, "cal_fail": 1, "ring_en": 1, "pfd_rst": 0}, 1, 1, None, 0, 0, 0)
    h.records.append(record)
    h._monitor(record)
    assert set(h.violations) == {"locked_and_cal_fail", "lock_after_64_good"}


def test_case_list_matches_the_cocotb_tests():
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import cocotb._decorators
    import logic_cases

    tests = [value for value in vars(logic_cases).values() if isinstance(value, cocotb._decorators.TestGenerator)]
    names = sorted(test.name or test.func.__name__ for test in tests)
    assert names == sorted(logic_cases.CASES)
    assert len(set(logic_cases.CASES)) == len(logic_cases.CASES)
