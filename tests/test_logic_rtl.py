"""Checks of the controller RTL against a fixed tone, in Icarus through cocotb"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from errclk import coldstart  # noqa: E402

CHECKS = 16


def test_rtl_checks_pass(tmp_path):
    names, failed = coldstart.outcomes(coldstart.simulate("rtl_checks", tmp_path, {}))
    assert len(names) == CHECKS
    assert failed == []


def test_outcomes_reads_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="s"><testcase name="a"/><testcase name="b">'
                    '<failure message="x"/></testcase><testcase name="c"><error/></testcase></testsuite>'
                    '</testsuites>')
    assert coldstart.outcomes(path) == (["a", "b", "c"], ["b", "c"])


@pytest.mark.parametrize("text", [None, "", "<testsuites><testcase/></testsuites>", "<testsuites>"])
def test_outcomes_refuses_missing_or_garbled_files(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(coldstart.HarnessError):
        coldstart.outcomes(path)
