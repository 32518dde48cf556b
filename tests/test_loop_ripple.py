"""Tests of the supply ripple of the whole loop run"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from errclk import start  # noqa: E402

spec = importlib.util.spec_from_file_location("whole", ROOT / "benches" / "loop" / "whole.py")
whole = importlib.util.module_from_spec(spec)
spec.loader.exec_module(whole)

DECK = "* ripple case\nvsupply vdd 0 3.3\nvlogic vdd_logic 0 1.2\nrload vdd 0 1k\n.tran 1p 10n 0 1p\n.end\n"


def test_ripple_sits_in_series_with_the_ramped_supply():
    text = whole.with_ripple(start.deck(DECK), 0.03)
    lines = text.splitlines()
    supply = next(line for line in lines if line.startswith("vsupply"))
    ripple = next(line for line in lines if line.startswith("vripple"))
    assert supply.split()[1:3] == ["vdd_clean", "0"] and "pwl(" in supply
    assert ripple.split()[1:3] == ["vdd", "vdd_clean"]
    assert "sin(0 0.03 1e+06 3.500000000e-06)" in ripple
    assert "rload vdd 0 1k" in text


def test_ripple_needs_a_ramped_supply():
    with pytest.raises(SystemExit):
        whole.with_ripple(DECK.replace("vsupply vdd", "vsupply vother"), 0.03)
