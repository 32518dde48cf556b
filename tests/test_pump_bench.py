"""Pump bench checks and start-up nodesets"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "pump"))

import pump  # noqa: E402
from errclk.measure import MeasureError  # noqa: E402


def references(ist, iprop, points=5):
    return {"i(vmeter_ist)": np.full(points, ist), "i(vmeter_iprop)": np.full(points, iprop)}


def test_references_near_m_times_10_ua_pass():
    print("60 uA at M = 6, 40 uA at M = 4")
    pump.check_references(references(60e-6, 57e-6), "up")
    pump.check_references(references(40e-6, 40e-6), "up_m4", m=4)


def test_a_reference_in_the_low_state_or_too_high_fails_on_either_line():
    for ist, iprop in ((7.2e-6, 60e-6), (60e-6, 7.2e-6), (95e-6, 60e-6), (60e-6, 95e-6)):
        print(f"ist {ist * 1e6:.1f} uA, iprop {iprop * 1e6:.1f} uA")
        with pytest.raises(MeasureError):
            pump.check_references(references(ist, iprop), "up")
    with pytest.raises(MeasureError):
        pump.check_references(references(65e-6, 40e-6), "up_m4", m=4)


def test_a_dip_inside_a_run_fails():
    data = references(60e-6, 60e-6, points=100)
    data["i(vmeter_ist)"][50] = 1e-6
    with pytest.raises(MeasureError):
        pump.check_references(data, "wake_up")


def test_references_missing_from_a_run_fail():
    with pytest.raises(MeasureError):
        pump.check_references({"i(vmeter_ist)": np.full(3, 60e-6)}, "up")


def write_raw(path, names, rows):
    lines = ["Title: start case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def test_nodesets_take_the_state_that_starts_each_sweep(tmp_path):
    names = ["time", "v(xbias.punit)", "v(xst.vn)", "v(ist)", "v(iprop)", "v(out)", "v(vdd)", "v(drive_en)",
             "v(msel1)"]
    first, second = pump.settle_end(0), pump.settle_end(1)
    write_raw(tmp_path / "start" / "start.raw", names,
              [(0.0,) + (0.0,) * 8, (first, 2.24, 0.83, 0.808, 0.843, 0.9, 3.3, 3.3, 3.3),
               (second, 2.25, 0.77, 0.809, 0.844, 0.9, 3.3, 3.3, 3.3)])
    for index, expected in ((0, ("v(xbias.punit)=2.24000", "v(xst.vn)=0.83000", "v(ist)=0.80800")),
                            (1, ("v(xbias.punit)=2.25000", "v(xst.vn)=0.77000", "v(iprop)=0.84400"))):
        line = pump.nodesets(tmp_path, index)
        print(line.strip())
        assert line.startswith(".nodeset ")
        for part in expected:
            assert part in line
        for driven in ("v(out)", "v(vdd)", "v(drive_en)", "v(msel1)"):
            assert driven not in line


def test_nodesets_refuse_a_start_run_that_is_short_or_lacks_the_cells(tmp_path):
    write_raw(tmp_path / "start" / "start.raw", ["time", "v(xbias.punit)"], [(0.0, 0.0), (pump.settle_end(0), 2.24)])
    with pytest.raises(MeasureError):
        pump.nodesets(tmp_path, 3)
    write_raw(tmp_path / "bare" / "start" / "start.raw", ["time", "v(out)"], [(0.0, 0.0), (pump.settle_end(0), 0.9)])
    with pytest.raises(MeasureError):
        pump.nodesets(tmp_path / "bare", 0)
    with pytest.raises(MeasureError):
        pump.nodesets(tmp_path / "missing", 0)
