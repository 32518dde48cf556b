"""vmid and loop filter bench figures"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, start  # noqa: E402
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


def series(times, **vectors):
    """Raw data as read_raw gives it: time in run time, which starts the sequence at READY."""
    data = {"time": np.asarray(times, dtype=float) + start.READY}
    data |= {name: np.asarray(values, dtype=float) for name, values in vectors.items()}
    return data


def test_droop_of_a_known_hold():
    print("checking the droop of a linear hold")
    filt = load("loop_filter")
    stop = filt.HOLD_START + filt.HOLD
    times = [0.0, filt.HOLD_START, stop]
    assert filt.droop_mv(series(times, **{"v(vi)": [1.65, 1.65, 1.649]})) == pytest.approx(1.0, rel=1e-9)
    assert filt.droop_mv(series(times, **{"v(vi)": [1.65, 1.65, 1.6505]})) == pytest.approx(-0.5, rel=1e-9)


def test_droop_refuses_a_short_or_empty_run():
    print("checking a hold that ends early")
    filt = load("loop_filter")
    short = [0.0, filt.HOLD_START, filt.HOLD_START + filt.HOLD / 2]
    with pytest.raises(SystemExit):
        filt.droop_mv(series(short, **{"v(vi)": [1.65, 1.65, 1.6]}))
    with pytest.raises(MeasureError):
        filt.droop_mv(series(short))


def gate_run(filt, r_force, r_iso, r_vp, r_reset, offset=0.003):
    """Gate-run waveforms of gates with known resistances, each phase flat."""
    times = np.linspace(0, len(filt.GATE_PHASES) * filt.PHASE, 5001)
    phase = np.minimum((times / filt.PHASE).astype(int), len(filt.GATE_PHASES) - 1)
    vmid = np.full_like(times, 1.65)
    vi = vmid + offset + np.where(phase == 1, r_force * filt.TEST_CURRENT, 0.0)
    cpi = vi + np.where(phase == 2, r_iso * filt.TEST_CURRENT, 0.0)
    vp = vmid + np.select([phase == 3, phase == 4], [r_vp * filt.RESET_CURRENT, r_reset * filt.RESET_CURRENT], 0.0)
    return series(times, **{"v(vi)": vi, "v(vmid)": vmid, "v(cpi)": cpi, "v(vp)": vp})


def test_gate_resistances_of_known_gates():
    print("checking the gate resistances against known gates")
    filt = load("loop_filter")
    found = filt.gate_resistances(gate_run(filt, 700.0, 650.0, 2000.0, 210.0))
    assert found == pytest.approx({"r_force_ohm": 700.0, "r_iso_ohm": 650.0, "r_vp_ohm": 2000.0,
                                   "r_vp_reset_ohm": 210.0}, rel=1e-6)
    swapped = filt.gate_resistances(gate_run(filt, 650.0, 700.0, 210.0, 2000.0))
    assert swapped["r_force_ohm"] == pytest.approx(650.0, rel=1e-6)
    assert swapped["r_vp_reset_ohm"] == pytest.approx(2000.0, rel=1e-6)


def test_gate_resistances_refuse_a_short_run():
    print("checking a gate run that ends early")
    filt = load("loop_filter")
    data = gate_run(filt, 700.0, 650.0, 2000.0, 210.0)
    keep = data["time"] < start.READY + 3.5 * filt.PHASE
    with pytest.raises(SystemExit):
        filt.gate_resistances({name: values[keep] for name, values in data.items()})


def test_phase_source_steps_at_each_phase():
    print("checking the phase sources")
    filt = load("loop_filter")
    line = filt.phase_source("itest", 0, "vi", [0, 5e-06, 0])
    points = [float(word) for word in line.split("pwl(")[1].rstrip(")\n").split()]
    assert points[:2] == [0.0, 0.0]
    assert points[2:6] == pytest.approx([filt.PHASE, 0.0, filt.PHASE + filt.EDGE, 5e-06])
    assert points[6:] == pytest.approx([2 * filt.PHASE, 5e-06, 2 * filt.PHASE + filt.EDGE, 0.0])


def test_leakage_of_a_known_current():
    print("checking the leakage figure")
    filt = load("loop_filter")
    times = np.linspace(0, filt.LEAK_STOP, 201)
    assert filt.leakage_na(series(times, **{"i(vhold)": np.full_like(times, -2.5e-12)})) == pytest.approx(-0.0025)
    with pytest.raises(SystemExit):
        filt.leakage_na(series(times[:100], **{"i(vhold)": np.full(100, 1e-12)}))


def test_excursion_of_known_pulses():
    print("checking the pulse excursion on triangles of both signs")
    vmid = load("vmid_impedance")
    time = np.linspace(0, 200e-9, 20001)
    for height in (0.012, -0.006):
        volts = 1.65 + height * np.clip(1 - np.abs(time - 30e-9) / 2e-9, 0, None)
        found = vmid.excursion(time, volts, 25e-9, 50e-9)
        assert found == pytest.approx(height, rel=1e-3)
        assert found != pytest.approx(2 * height, rel=0.1)


def test_excursion_refuses_missing_samples():
    print("checking an excursion outside the run")
    vmid = load("vmid_impedance")
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(MeasureError):
        vmid.excursion(time, np.full_like(time, 1.65), 100e-9, 20e-9)
    volts = np.full_like(time, 1.65)
    volts[300] = np.nan
    with pytest.raises(MeasureError):
        vmid.excursion(time, volts, 20e-9, 20e-9)


def test_step_response_of_a_known_decay():
    print("checking the step figures on exponential decays of both signs")
    vmid = load("vmid_impedance")
    at, hold, tau = 100e-9, 1e-6, 20e-9
    time = np.linspace(0, at + hold, 110001)
    for peak, shift in ((-0.045, -0.001), (0.055, 0.002)):
        moved = np.where(time < at, 0.0, shift + (peak - shift) * np.exp(-(time - at) / tau))
        found = vmid.step_response(time, 1.65 + moved, at, hold)
        assert found["peak"] == pytest.approx(peak, rel=1e-3)
        assert found["shift"] == pytest.approx(shift, rel=1e-3)
        assert found["settle"] == pytest.approx(tau * np.log(abs(peak - shift) / 1e-3), rel=1e-2)
        assert found["ripple"] < 1e-9
        drifting = vmid.step_response(time, 1.65 + moved + 2e-3 * time / 1e-6, at, hold)
        assert drifting["settle"] == pytest.approx(found["settle"], rel=2e-2)


def test_step_response_sees_ringing():
    print("checking that a step which keeps ringing shows its ripple and no settling")
    vmid = load("vmid_impedance")
    at, hold = 100e-9, 1e-6
    time = np.linspace(0, at + hold, 110001)
    moved = np.where(time < at, 0.0, 0.004 * np.sin(2 * np.pi * 50e6 * (time - at)))
    found = vmid.step_response(time, 1.65 + moved, at, hold)
    assert found["ripple"] == pytest.approx(0.008, rel=0.1)
    assert found["settle"] > 0.9 * hold


def test_load_pulses_carry_their_charge():
    print("checking the charge of the load pulses")
    vmid = load("vmid_impedance")
    points = [(0.0, 0.0)] + vmid.pulse_points()
    times, amps = zip(*points)
    for at, sign in zip(vmid.PULSE_TIMES, (1, -1)):
        inside = [(time, amp) for time, amp in points if at <= time <= at + vmid.PULSE_WIDTH + vmid.PULSE_EDGE]
        charge = np.trapezoid([amp for _, amp in inside], [time for time, _ in inside])
        assert charge == pytest.approx(sign * vmid.PULSE * vmid.PULSE_WIDTH, rel=1e-9)
    assert list(times) == sorted(times)
    steps = vmid.step_points()
    assert [time for time, _ in steps] == sorted(time for time, _ in steps)
    assert {amp for _, amp in steps} == {0.0, vmid.LOAD, -vmid.LOAD}


def test_reference_diode_comes_from_the_pump(tmp_path, monkeypatch):
    print("checking the pump reference diodes used as loads")
    vmid = load("vmid_impedance")
    line = vmid.reference_diode("pump_prop", "iprop_pump")
    assert line.startswith("xload_pump_prop iprop_pump iprop_pump 0 0 sg13_hv_nmos")
    source = (ROOT / "spice" / "pump_prop.spice").read_text()
    width = next(word for word in source.split("\n") if word.startswith("xmnb ")).split()[6]
    assert width in line.split()
    (tmp_path / "pump_st.spice").write_text("* no diode here\n.subckt pump_st a b\n.ends\n")
    monkeypatch.setattr(vmid, "SPICE", tmp_path)
    with pytest.raises(SystemExit):
        vmid.reference_diode("pump_st", "ist_pump")
