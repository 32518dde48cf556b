"""Lock plot script"""

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "plot_lock.py"


def run_folder(folder, names=True):
    (folder / "lock.csv").write_text("time_s,phase_error_s\n0,5e-10\n8e-9,4e-10\n1.6e-8,3e-10\n")
    (folder / "controls.csv").write_text("time_s,vi_v,vp_v,vmid_v\n0,1.5,1.65,1.65\n1e-8,1.49,1.6,1.65\n")
    if names:
        (folder / "run.csv").write_text("run,settling run\ncorner,tt\nband,9\n")


def plot(folder, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(output)], text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)


def test_plot_is_written(tmp_path):
    print("plot of a three-pair run")
    run_folder(tmp_path)
    done = plot(tmp_path, tmp_path / "lock.png")
    assert done.returncode == 0, done.stdout
    assert (tmp_path / "lock.png").stat().st_size > 1000


def test_plot_without_the_run_name_fails(tmp_path):
    run_folder(tmp_path, names=False)
    done = plot(tmp_path, tmp_path / "lock.png")
    assert done.returncode != 0 and "run.csv" in done.stdout
    assert not (tmp_path / "lock.png").exists()


def test_plot_of_a_garbled_trace_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "lock.csv").write_text("time_s,phase_error_s\n0,early\n")
    done = plot(tmp_path, tmp_path / "lock.png")
    assert done.returncode != 0 and "not a number" in done.stdout
