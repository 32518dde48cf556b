"""Tests of the README results table"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

ENTRIES = {
    "jitter": {"figure": "model.jitter_rms_ps", "max": 8, "unit": "ps", "about": "integrated jitter"},
    "logic_bench": {"figure": "logic.failures", "max": 0, "corners": ["tt"], "about": "failed checks"},
}


def write(path, text):
    path.write_text(text)
    return path


def test_table_places_each_corner(tmp_path):
    found = results_table.values(write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                                       "jitter,ff_cold,7.5,ps,schematic\njitter,tt,6.25,ps,schematic\n"
                                       "logic_bench,tt,0,,schematic\n"))
    text = results_table.table(ENTRIES, found, "CI on abc")
    jitter = next(line for line in text.splitlines() if line.startswith("| jitter "))
    cells = [cell.strip() for cell in jitter.split("|")]
    assert cells[3:6] == ["6.25", "no figure", "7.5"]
    assert cells[6] == "8 ps max"
    logic = next(line for line in text.splitlines() if line.startswith("| logic_bench "))
    assert [cell.strip() for cell in logic.split("|")][3:6] == ["0", "", ""]


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\njitter,tt,fast,ps,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.values(path)


def test_missing_columns_and_empty_fail(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.values(write(tmp_path / "a.csv", "name,value\njitter,1\n"))
    with pytest.raises(results_table.TableError):
        results_table.values(write(tmp_path / "b.csv", "row,where,value,unit,netlist\n"))


def test_unknown_bench_fails():
    with pytest.raises(results_table.TableError):
        results_table.table({"x": {"figure": "nobench.x"}}, {}, "run")


def test_readme_needs_markers():
    with pytest.raises(results_table.TableError):
        results_table.replace("no markers here", "table")
    text = f"a\n{results_table.BEGIN}\nold\n{results_table.END}\nb"
    assert "new" in results_table.replace(text, "new") and "old" not in results_table.replace(text, "new")


SAMPLED = {"pump_mismatch": {"figure": "pump.mismatch_pct", "max": 5, "samples": 3, "unit": "%",
                             "about": "mismatch"},
           "margin": {"figure": "model.pm", "min": 50, "samples": 2, "unit": "deg", "about": "margin"}}


def sampled_cells(folder, rows):
    path = write(folder / "values.csv", "row,where,value,unit,netlist\n"
                 + "".join(f"{row},{where},{value},,schematic\n" for row, where, value in rows))
    text = results_table.table(SAMPLED, results_table.values(path), "run")
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")][3:6]
            for line in text.splitlines()[2:]}


def test_samples_show_the_worst_against_the_limit_in_either_order(tmp_path):
    rows = [("pump_mismatch", "tt sample 1", 0.6), ("pump_mismatch", "tt sample 2", 2.4),
            ("pump_mismatch", "tt sample 3", 1.2), ("margin", "tt sample 1", 61), ("margin", "tt sample 2", 55)]
    for ordered in (rows, rows[::-1]):
        cells = sampled_cells(tmp_path, ordered)
        assert cells["pump_mismatch"][0] == "2.4 (worst of 3 samples)"
        assert cells["margin"][0] == "55 (worst of 2 samples)"
        assert cells["pump_mismatch"][1] == "not sampled"


def test_stretch_rows_say_so():
    entries = {"tracking": {"figure": "model.st_speedup_pct", "min": 30, "stretch": True, "unit": "%"}}
    text = results_table.table(entries, {("tracking", "tt"): -63.0}, "run")
    assert "30 % min, stretch" in text
