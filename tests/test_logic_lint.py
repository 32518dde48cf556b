"""Lint and synthesis read of the controller RTL"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from errclk.coldstart import MODULES, RTL  # noqa: E402

SOURCES = [str(RTL / f"{name}.sv") for name in MODULES]


def test_every_module_has_its_own_file():
    assert sorted(path.stem for path in RTL.glob("*.sv")) == sorted(MODULES)


def test_verilator_lint_is_clean():
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "errclk_ctrl", *SOURCES],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "%Warning" not in done.stderr and "%Error" not in done.stderr, done.stderr


def test_yosys_synthesises_without_latches(tmp_path):
    script = f"read_slang {' '.join(SOURCES)} --top errclk_ctrl; synth -top errclk_ctrl; check -assert; stat"
    done = subprocess.run(["yosys", "-q", "-p", script, "-l", str(tmp_path / "yosys.log")], capture_output=True,
                          text=True, cwd=tmp_path)
    log = (tmp_path / "yosys.log").read_text()
    assert done.returncode == 0, done.stderr[-2000:]
    assert "$_DLATCH" not in log
    assert "_DFF" in log
