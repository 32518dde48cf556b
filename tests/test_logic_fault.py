"""The planted logic fault must fail the RTL's own lock check"""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from errclk import coldstart  # noqa: E402

PATCH = ROOT / "tests" / "faults" / "logic_lock_count.patch"


def test_patch_says_it_is_a_deliberate_bug():
    assert PATCH.read_text().lower().startswith("deliberate test bug")


def test_lock_count_fault_is_caught(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    sources = [tmp_path / "rtl" / f"{name}.sv" for name in coldstart.MODULES]
    results = coldstart.simulate("rtl_checks", tmp_path / "run", {}, sources=sources,
                                 testcase="lock_needs_64_good_cycles")
    names, failed = coldstart.outcomes(results)
    assert names == ["lock_needs_64_good_cycles"]
    assert failed == names
