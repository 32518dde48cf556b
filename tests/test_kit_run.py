"""Simulator runs and their CPU time"""

import os
import stat
import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from errclk import kit  # noqa: E402

# A stand-in simulator that spends its CPU time in a loop and prints what ngspice prints on the way
BUSY = """#!{python}
import time
spin = float(open("deck.sp").read().split()[2])
started = time.process_time()
while time.process_time() - started < spin:
    pass
print("Total CPU time (seconds) = %.3f" % spin)
{tail}
"""


def stand_in(tmp_path, monkeypatch, tail=""):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(BUSY.format(python=sys.executable, tail=tail))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(kit, "spiceinit", lambda where: None)
    record = tmp_path / "runs.tsv"
    monkeypatch.setenv("ERRCLK_RUN_RECORD", str(record))
    return record


def recorded(record):
    return {Path(line.split("\t")[0]).name: float(line.split("\t")[3]) for line in record.read_text().splitlines()}


def test_each_run_counts_its_own_cpu_time_beside_another(tmp_path, monkeypatch):
    print("kit: runs of 0.3 and 1.5 CPU s side by side, each recorded with its own time and the interpreter's start")
    record = stand_in(tmp_path, monkeypatch)
    threads = [threading.Thread(target=kit.run, args=(f"* busy\n{spin}\n", tmp_path / name))
               for name, spin in (("short", 0.3), ("long", 1.5))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    times = recorded(record)
    assert times["short"] == pytest.approx(0.35, abs=0.15)
    assert times["long"] == pytest.approx(1.55, abs=0.2)


def test_a_failed_run_is_recorded_and_raises(tmp_path, monkeypatch):
    print("kit: a run that exits 1 raises, and its record says failed")
    record = stand_in(tmp_path, monkeypatch, tail="raise SystemExit(1)")
    with pytest.raises(kit.SimulationError, match="exit code 1"):
        kit.run("* busy\n0.05\n", tmp_path / "failing")
    assert record.read_text().split("\t")[4] == "failed"
