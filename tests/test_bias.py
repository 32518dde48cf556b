"""vmid and loop filter bench figures"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit  # noqa: E402
from errclk.measure import MeasureError  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(f"bias_{name}", ROOT / "benches" / "bias" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def single_pole(frequency, pole):
    ratio = 1j * frequency / pole
    return (0.5 + ratio) / (1 + ratio)


def test_pole_of_a_known_reference():
    print("checking the reference pole from its supply transfer")
    vmid = load("vmid_impedance")
    for pole in (20e3, 50e3, 90e3):
        assert vmid.pole_hz(single_pole(10e3, pole), 10e3) == pytest.approx(pole, rel=1e-9, abs=0)
    assert vmid.pole_hz(single_pole(10e3, 50e3), 10e3) != pytest.approx(100e3, rel=0.1)


def test_pole_refuses_a_transfer_outside_the_model():
    print("checking transfers that fit no pole")
    vmid = load("vmid_impedance")
    for transfer in (0.5, 0.2, 1.0, 1.3):
        with pytest.raises(SystemExit):
            vmid.pole_hz(transfer, 10e3)


def test_figures_come_from_the_file_and_must_all_be_there(tmp_path):
    print("checking figure files")
    vmid = load("vmid_impedance")
    (tmp_path / "figures.txt").write_text("* figures\nvmid_v = 1.6499840675e+00\nzvmid_1mhz_ohm = 8.3e-01\n")
    found = vmid.figures("", tmp_path, ["vmid_v", "zvmid_1mhz_ohm"])
    assert found == pytest.approx({"vmid_v": 1.6499840675, "zvmid_1mhz_ohm": 0.83}, rel=1e-12, abs=0)
    with pytest.raises(SystemExit):
        vmid.figures("", tmp_path, ["vmid_v", "zvmid_10mhz_ohm"])
    with pytest.raises(SystemExit):
        vmid.figures(" meas ac zvmid_1mhz_ohm find vm(vmid) at=1e6 failed!\n", tmp_path, ["zvmid_1mhz_ohm"])
    (tmp_path / "figures.txt").write_text("vmid_v = nan\n")
    with pytest.raises(SystemExit):
        vmid.figures("", tmp_path, ["vmid_v"])
    with pytest.raises(SystemExit):
        vmid.figures("", tmp_path / "absent", ["vmid_v"])


def test_header_swaps_only_the_rsil_section():
    print("checking the rsil swap in the kit header")
    vmid = load("vmid_impedance")
    plain = kit.header("ss_hot")
    swapped = vmid.header("ss_hot", "bcs")
    assert "cornerRES.lib res_wcs" in plain
    assert "cornerRES.lib res_bcs" in swapped and "res_wcs" not in swapped
    assert swapped.replace("res_bcs", "res_wcs") == plain


def test_header_swap_needs_an_rsil_section(monkeypatch):
    print("checking a header without rsil")
    vmid = load("vmid_impedance")
    monkeypatch.setattr(vmid.kit, "header", lambda corner: ".temp 27\n")
    with pytest.raises(SystemExit):
        vmid.header("tt", "wcs")


def write_raw(path, times, volts):
    lines = ["Title: hold case", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 2",
             f"No. Points: {len(times)}", "Variables:", "\t0\ttime\ttime", "\t1\tv(vi)\tvoltage", "Values:"]
    for index, (time, volt) in enumerate(zip(times, volts)):
        lines += [f" {index}\t{time:.15e}", f"\t{volt:.15e}"]
    path.write_text("\n".join(lines) + "\n")


def test_droop_of_a_known_hold(tmp_path):
    print("checking the droop of a linear hold")
    filt = load("loop_filter")
    stop = filt.HOLD_START + filt.HOLD
    times = [0.0, filt.HOLD_START, stop]
    write_raw(tmp_path / "fall.raw", times, [1.65, 1.65, 1.649])
    assert filt.droop_mv(tmp_path / "fall.raw") == pytest.approx(1.0, rel=1e-9, abs=0)
    write_raw(tmp_path / "rise.raw", times, [1.65, 1.65, 1.6505])
    assert filt.droop_mv(tmp_path / "rise.raw") == pytest.approx(-0.5, rel=1e-9, abs=0)


def test_droop_refuses_a_short_or_empty_run(tmp_path):
    print("checking a hold that ends early")
    filt = load("loop_filter")
    write_raw(tmp_path / "short.raw", [0.0, filt.HOLD_START, filt.HOLD_START + filt.HOLD / 2], [1.65, 1.65, 1.6])
    with pytest.raises(SystemExit):
        filt.droop_mv(tmp_path / "short.raw")
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(MeasureError):
        filt.droop_mv(tmp_path / "empty.raw")


def test_loop_filter_figures_must_all_be_there(tmp_path):
    print("checking loop filter figure files")
    filt = load("loop_filter")
    (tmp_path / "figures.txt").write_text("leak_na = -5.684e-02\n")
    assert filt.figures(tmp_path, ["leak_na"]) == pytest.approx({"leak_na": -0.05684}, rel=1e-12, abs=0)
    with pytest.raises(SystemExit):
        filt.figures(tmp_path, ["leak_na", "r_force_ohm"])
    with pytest.raises(SystemExit):
        filt.figures(tmp_path / "absent", ["leak_na"])
