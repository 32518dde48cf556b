"""Tests of the msel run's parsing and judgement"""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("msel_bench", ROOT / "benches" / "logic" / "msel.py")
msel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(msel)

CODES = "".join(f"msel_code_n{n} = {n // 4 - 4}\n" for n in (16, 20, 24, 28, 32))


def test_codes_are_read():
    assert msel.parse_codes("start\n" + CODES) == {16: 0, 20: 1, 24: 2, 28: 3, 32: 4}


@pytest.mark.parametrize("log", ["", CODES.replace("msel_code_n28 = 3\n", ""), CODES + "msel_code_n16 = 0\n",
                                 CODES.replace("= 2", "= x"), CODES.replace("= 4", "= 9")])
def test_codes_refuse_missing_or_garbled_lines(log):
    with pytest.raises(msel.MselError):
        msel.parse_codes(log)


def square(time, period, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, 1.2, 0.0)


@pytest.mark.parametrize("modulus", [4, 7])
def test_divide_ratio_of_a_known_divider(modulus):
    time = np.linspace(0, 200e-9, 40001)
    clk = square(time, 1e-9)
    fb = square(time, modulus * 1e-9, delay=0.1e-9)
    counts, ratio = msel.divide_ratio(time, clk, fb, 2e-9, 1.2)
    assert set(counts) == {modulus}
    assert ratio == pytest.approx(modulus, rel=1e-3, abs=0)


def test_divide_ratio_needs_fb_edges():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(msel.MselError):
        msel.divide_ratio(time, square(time, 1e-9), np.zeros_like(time), 1e-9, 1.2)


def test_bias_currents_are_read_in_order():
    log = "iprop_1 = 5.0e-05\nist_1 = 5.1e-05\niprop_0              =  4.0e-05\nist_0 = 4.1e-05\n"
    assert msel.bias_currents(log, 2) == [(4.0e-05, 4.1e-05), (5.0e-05, 5.1e-05)]


def test_bias_currents_refuse_a_missing_measure():
    with pytest.raises(msel.MselError):
        msel.bias_currents("iprop_0 = 4e-05\n", 1)


def test_judge_passes_a_right_code():
    assert msel.judge(24, 2, [6, 6, 6], 6.0001, (60.1e-6, 59.9e-6)) == []


@pytest.mark.parametrize("code, counts, ratio, currents, words", [
    (3, [6, 6], 6.0, (60e-6, 60e-6), "msel 3"),
    (2, [6, 7], 6.5, (60e-6, 60e-6), "clk edges"),
    (2, [6, 6], 6.0, (30e-6, 60e-6), "iprop"),
    (2, [6, 6], 6.0, (60e-6, 120e-6), "ist"),
    (2, [6, 6], 6.0, (70e-6, 60e-6), "iprop"),
])
def test_judge_catches_each_fault(code, counts, ratio, currents, words):
    failed = msel.judge(24, code, counts, ratio, currents)
    assert len(failed) >= 1 and any(words in text for text in failed)


def test_bias_deck_reads_after_the_power_up():
    from errclk import start
    text = msel.bias_deck("* header", "* cells", 2)
    assert "step_limit" in text and " uic" in text
    window = re.search(r"from=(\S+) to=(\S+)", text)
    begin, end = (float(value) for value in window.groups())
    print(f"references read from {begin:.3g} to {end:.3g} s")
    assert begin >= start.READY and end - begin == pytest.approx(msel.AVERAGE)
    # msel bit 1 high from the logic supply, the others low
    assert re.search(r"(?m)^vmsel1 msel_source1 0 pwl\(.*\{vdd_logic\}\)", text)
    assert re.search(r"(?m)^vmsel0 msel_source0 0 0$", text)
