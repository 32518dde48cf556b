"""Circuit fault that moves a model row"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from errclk import characterise, kit, measure, start

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "pump_st_output_mirrors.patch"


def patched_copy(folder):
    shutil.copytree(ROOT / "spice", folder / "spice")
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=folder, text=True, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT)
    assert done.returncode == 0, done.stdout
    return folder / "spice"


def sink_current(spice, folder):
    """pump_st's sink current at M = 6 with its output held at 1.65 V, in A, 100 ns after the power-up."""
    header = kit.header("tt")
    cells = "".join((spice / f"{cell}.spice").read_text() for cell in ("bias_gen", "pump_st", "pump_prop"))
    lines = ["* pump_st sink current", header, cells, "vsupply vdd 0 {vdd}"]
    lines += characterise.bias_lines(cells, 2, "{vdd}")
    lines += [line for line in characterise.pump_lines(cells, True, "out_st", "out_prop") if "vup_level" not in line
              and "vupb_level" not in line]
    lines += ["vup_level up_level 0 {vdd}", "vupb_level upb_level 0 0", "vout out 0 1.65",
              "vmeter_st out out_st 0", "vmeter_prop out out_prop 0", ".tran 1n 100n 0 10n",
              ".control", "set filetype=binary", "run", "write sink.raw i(vmeter_st)", ".endc", ".end"]
    kit.run(start.deck("\n".join(lines) + "\n"), folder)
    data = measure.read_raw(Path(folder) / "sink.raw")
    time = start.sequence(measure.vector(data, "time"))
    current = measure.vector(data, "i(vmeter_st)")
    return float(np.mean(current[time > 80e-9]))


def test_patch_says_it_is_a_deliberate_bug_and_applies(tmp_path):
    assert PATCH.read_text().splitlines()[0].lower().startswith("deliberate test bug")
    spice = patched_copy(tmp_path)
    changed = (spice / "pump_st.spice").read_text()
    assert "xmn4 sink vn vss vss sg13_hv_nmos w=320u l=8u ng=32" in changed
    assert "xmp4 source vp vdd vdd sg13_hv_pmos w=288u l=4u ng=32" in changed
    assert (ROOT / "spice" / "pump_st.spice").read_text() != changed


def test_patched_pump_sinks_four_times_the_current(tmp_path):
    clean = sink_current(ROOT / "spice", tmp_path / "clean")
    faulty = sink_current(patched_copy(tmp_path / "copy"), tmp_path / "faulty")
    print(f"sink at M = 6: {clean * 1e6:.2f} uA clean, {faulty * 1e6:.2f} uA with the fault")
    assert clean > 0
    assert faulty / clean == pytest.approx(4.0, rel=0.1)
