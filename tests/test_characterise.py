"""Block characterisation for the loop model"""

import math
from pathlib import Path

import numpy as np
import pytest

from errclk import characterise
from errclk.characterise import (CharacteriseError, admittance_fit, at_frequency, chain_delay, fit_error_pct,
                                 fit_ring, gain_error_pct, header_value, last_periods, leakage_value, overlap,
                                 place, ports, pump_curves, ring_plan)
from errclk.measure import MeasureError
from errclk.model import M_VALUES, RingFit

ROOT = Path(__file__).resolve().parents[1]
KNOWN_RING = {"scale": 0.97, "saturation": 0.012, "quadratic": 0.008,
              "conductance": [0.19, 0.35, 0.73, 1.44, 3.08], "capacitance": [-0.02, -0.04, -0.075, -0.15, -0.27],
              "strength": 0.62, "knee": 0.75, "width": 0.18, "curvature": -0.05, "coupling": -0.037, "gate": 0.057,
              "vp_ratio": 0.52}


def write_raw(path, names, columns, complex_values=False):
    """An ngspice ASCII raw file with one plot."""
    lines = ["Title: test case", "Plotname: case", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        values = [column[point] for column in columns]
        text = [f"{complex(value).real:.15e},{complex(value).imag:.15e}" if complex_values else f"{value:.15e}"
                for value in values]
        lines.append(f" {point}\t{text[0]}")
        lines += [f"\t{value}" for value in text[1:]]
    path.write_text("\n".join(lines) + "\n")


# Ring fit

def test_fit_recovers_a_known_ring_from_the_planned_runs():
    known = RingFit(KNOWN_RING)
    fit_plan, check_plan = ring_plan(1.65)
    runs = [(band, vi, vp, known.frequency(band, vi, vp)) for band, vi, vp in fit_plan]
    print(f"fitting {len(runs)} runs")
    fit = fit_ring(runs)
    for band in range(32):
        for vi in (0.9, 1.3, 1.65, 2.0, 2.4):
            for vp in (0.9, 1.65, 2.4):
                assert fit.frequency(band, vi, vp) == pytest.approx(known.frequency(band, vi, vp), rel=1e-6)
    for band, vi, vp in ((9, 1.6, 1.65), (20, 1.2, 1.9)):
        for fitted, expected in zip(fit.gains(band, vi, vp), known.gains(band, vi, vp)):
            assert fitted == pytest.approx(expected, rel=1e-5)
    assert fit_error_pct(fit, [(*key, known.frequency(*key)) for key in check_plan])[0] < 1e-4


def test_fit_refuses_a_ring_that_tunes_the_wrong_way():
    rising = RingFit(dict(KNOWN_RING, strength=0.62, curvature=0.9))
    fit_plan, _ = ring_plan(1.65)
    with pytest.raises(MeasureError):
        fit_ring([(band, vi, vp, rising.frequency(band, vi, vp)) for band, vi, vp in fit_plan])


def test_fit_refuses_garbled_runs():
    known = RingFit(KNOWN_RING)
    fit_plan, _ = ring_plan(1.65)
    runs = [(band, vi, vp, known.frequency(band, vi, vp)) for band, vi, vp in fit_plan]
    with pytest.raises(MeasureError):
        fit_ring(runs[:10])
    with pytest.raises(MeasureError):
        fit_ring(runs[:-1] + [(3, 1.65, 1.65, float("nan"))])
    with pytest.raises(MeasureError):
        fit_ring(runs[:-1] + [(3, 1.65, 1.65, -2e9)])
    with pytest.raises(MeasureError):
        fit_ring([(band, vi, vp) for band, vi, vp, _ in runs])


def test_fit_error_takes_the_worst_run_either_order():
    known = RingFit(KNOWN_RING)
    good = (5, 1.65, 1.65, known.frequency(5, 1.65, 1.65))
    two = (9, 1.0, 1.65, known.frequency(9, 1.0, 1.65) * 1.02)
    one = (20, 2.2, 1.65, known.frequency(20, 2.2, 1.65) / 1.01)
    for runs in ([good, two, one], [one, good, two]):
        worst, run = fit_error_pct(known, runs)
        assert worst == pytest.approx(100 * (1 / 1.02 - 1) * -1, rel=1e-6)
        assert run[0] == 9
    with pytest.raises(MeasureError):
        fit_error_pct(known, [])


def test_gain_error_compares_both_slopes():
    known = RingFit(KNOWN_RING)
    runs = [(band, vi, vp, known.frequency(band, vi, vp)) for band, vi, vp in characterise.gain_plan(9, 1.65)]
    assert gain_error_pct(known, runs) < 0.1

    # Steepen the measured K_P by 10 %: the fit then reads 1/1.1 of it
    steep = list(runs)
    middle = known.frequency(9, 1.65, 1.65)
    steep[2] = (*runs[2][:3], middle + (runs[2][3] - middle) * 1.1)
    steep[3] = (*runs[3][:3], middle + (runs[3][3] - middle) * 1.1)
    assert gain_error_pct(known, steep) == pytest.approx(100 * (1 - 1 / 1.1), rel=0.02)
    with pytest.raises(MeasureError):
        gain_error_pct(known, runs[:3])
    rising = [(*runs[0][:3], runs[1][3]), (*runs[1][:3], runs[0][3]), runs[2], runs[3]]
    with pytest.raises(MeasureError):
        gain_error_pct(known, rising)


def test_last_periods_of_a_settling_sine():
    time = np.linspace(0, 3e-9, 30001)
    swing = np.sin(2 * np.pi * 3e9 * time) * (1 - np.exp(-time / 0.3e-9))
    assert last_periods(time, swing) == pytest.approx(3e9, rel=1e-4)
    with pytest.raises(MeasureError):
        last_periods(time[:5000], swing[:5000])


# Pumps

def pump_files(folder, up_sign=1.0):
    """Sweeps where pump_st sinks 30 uA and sources 31 uA, pump_prop 500 and 520 uA, at every M."""
    voltage = np.linspace(0.2, 3.1, 59)
    for m in M_VALUES:
        scale = m / 6
        states = {"up": (up_sign * 30e-6, up_sign * 500e-6), "dn": (-31e-6, -520e-6), "idle": (-1e-12, 2e-12)}
        for state, (st, prop) in states.items():
            write_raw(folder / f"pump_m{m}_{state}.raw", ["v-sweep", "v(out)", "i(vmeter_st)", "i(vmeter_prop)"],
                      [voltage, voltage, np.full_like(voltage, st * scale), np.full_like(voltage, prop * scale)])


def test_pump_curves_take_magnitudes_and_the_idle_sign(tmp_path):
    pump_files(tmp_path)
    st, prop = pump_curves(tmp_path)
    assert st[6].sink(1.65) == pytest.approx(30e-6)
    assert st[6].source(1.65) == pytest.approx(31e-6)
    assert st[6].leak(1.65) == pytest.approx(1e-12)
    assert prop[8].sink(1.65) == pytest.approx(500e-6 * 8 / 6)
    assert prop[4].leak(1.65) == pytest.approx(-2e-12)


def test_pump_curves_refuse_a_swapped_or_garbled_sweep(tmp_path):
    pump_files(tmp_path, up_sign=-1.0)
    with pytest.raises(MeasureError):
        pump_curves(tmp_path)
    pump_files(tmp_path)
    text = (tmp_path / "pump_m5_dn.raw").read_text().replace("No. Points: 59", "No. Points: 60")
    (tmp_path / "pump_m5_dn.raw").write_text(text)
    with pytest.raises(MeasureError):
        pump_curves(tmp_path)
    pump_files(tmp_path)
    (tmp_path / "pump_m7_idle.raw").unlink()
    with pytest.raises(MeasureError):
        pump_curves(tmp_path)


# Loop filter and vmid

def filter_files(folder, c_i=20e-12, r_p=2e3, c_p=4e-12, r_vmid=1.0):
    frequency = np.logspace(4, 9, 51)
    s = 2j * np.pi * frequency
    write_raw(folder / "filter_vi.raw", ["frequency", "v(vi)"], [frequency, 1 / (s * c_i)], True)
    network = r_p / (1 + s * r_p * c_p)
    write_raw(folder / "filter_vp.raw", ["frequency", "v(vp)", "v(vmid)"],
              [frequency, network + r_vmid, np.full_like(s, r_vmid)], True)
    write_raw(folder / "filter_vmid.raw", ["frequency", "v(vmid)"], [frequency, np.full_like(s, r_vmid)], True)
    return "v(vmid) = 1.650000e+00\n"


def test_filter_values_of_known_elements(tmp_path):
    log = filter_files(tmp_path, c_i=21e-12, r_p=2.1e3, c_p=3.9e-12, r_vmid=0.8)
    c_i, r_p, c_p, vmid, (frequency, impedance) = characterise.filter_values(tmp_path, log)
    assert c_i == pytest.approx(21e-12, rel=1e-3)
    assert r_p == pytest.approx(2.1e3, rel=1e-3)
    assert c_p == pytest.approx(3.9e-12, rel=1e-3)
    assert vmid == 1.65
    assert abs(at_frequency(frequency, impedance, 1e6)) == pytest.approx(0.8)


def test_filter_values_refuse_garbled_input(tmp_path):
    log = filter_files(tmp_path)
    with pytest.raises(MeasureError):
        characterise.filter_values(tmp_path, "no operating point printed\n")
    (tmp_path / "filter_vp.raw").write_text("Title: cut short\n")
    with pytest.raises(MeasureError):
        characterise.filter_values(tmp_path, log)


def test_admittance_fit_of_a_known_rc():
    frequency = np.logspace(5, 8, 31)
    admittance = 1 / 2e3 + 2j * np.pi * frequency * 4e-12
    conductance, capacitance = admittance_fit(frequency, admittance, 1e6, 3e7)
    assert conductance == pytest.approx(5e-4)
    assert capacitance == pytest.approx(4e-12)
    with pytest.raises(MeasureError):
        admittance_fit(frequency, admittance, 2e9, 3e9)


# Logs, pulses and the divider chain

def test_leakage_reads_the_printed_current():
    assert leakage_value("op done\n-i(vhold) = 5.25e-12\n") == pytest.approx(5.25e-12)
    assert leakage_value("-i(vhold) = -3.0e-11\n") == pytest.approx(-3e-11)
    for bad in ("no current here\n", "-i(vhold) = nan\n", "-i(vhold) = failed\n"):
        with pytest.raises(MeasureError):
            leakage_value(bad)


def test_overlap_of_two_pulses_either_order():
    time = np.linspace(0, 4e-9, 4001)
    first = np.where((time > 1.0e-9) & (time < 1.6e-9), 3.3, 0.0)
    second = np.where((time > 1.2e-9) & (time < 1.5e-9), 3.3, 0.0)
    assert overlap(time, first, second, 1.65) == pytest.approx(0.3e-9, abs=2e-12)
    assert overlap(time, second, first, 1.65) == pytest.approx(0.3e-9, abs=2e-12)
    apart = np.where((time > 2.0e-9) & (time < 2.5e-9), 3.3, 0.0)
    with pytest.raises(MeasureError):
        overlap(time, first, apart, 1.65)
    with pytest.raises(MeasureError):
        overlap(time, first, np.zeros_like(time), 1.65)


def chain(delays, time, drive=4e9):
    """Ring, div1, div2, clk4 and fb of a chain whose stages take the given delays."""
    ring = np.sin(2 * np.pi * drive * time)
    crossings = np.arange(1, 200) / (2 * drive)

    def divided(edges, delay):
        toggles = edges[::2] + delay
        return np.where(np.searchsorted(toggles, time) % 2, 1.0, -1.0), toggles

    first, toggles1 = divided(crossings, delays[0])
    second, toggles2 = divided(toggles1, delays[1])
    clock = np.where(np.searchsorted(toggles2 + delays[2], time) % 2, 1.2, 0.0)
    rising = (toggles2 + delays[2])[::2]
    fb = np.where(time >= rising[3] + delays[3], 1.2, 0.0)
    return ring, first, second, clock, fb


def test_chain_delay_adds_the_stage_delays():
    time = np.linspace(0, 6e-9, 60001)
    delays = (26e-12, 42e-12, 234e-12, 204e-12)
    total, stages = chain_delay(time, chain(delays, time), 1.2)
    assert stages == pytest.approx(list(reversed(delays)), abs=0.3e-12)
    assert total == pytest.approx(sum(delays), abs=1e-12)


def test_chain_delay_checks_the_count_after_the_release():
    # The synthetic fb rises after the fourth clk4 rising edge
    time = np.linspace(0, 6e-9, 60001)
    stages = chain((26e-12, 42e-12, 234e-12, 204e-12), time)
    assert chain_delay(time, stages, 1.2, release=0.0, m=4)[0] == pytest.approx(506e-12, abs=1e-12)
    with pytest.raises(MeasureError):
        chain_delay(time, stages, 1.2, release=0.0, m=5)


def test_chain_delay_refuses_a_missing_fb_or_too_few_edges():
    time = np.linspace(0, 6e-9, 60001)
    ring, first, second, clock, _ = chain((26e-12, 42e-12, 234e-12, 204e-12), time)
    with pytest.raises(MeasureError):
        chain_delay(time, (ring, first, second, clock, np.zeros_like(time)), 1.2)
    early = np.where(time >= 0.2e-9, 1.2, 0.0)
    with pytest.raises(MeasureError):
        chain_delay(time, (ring, first, second, clock, early), 1.2)


# Netlist helpers

CELLS = """* two cells
.subckt pump_st up upb dn dnb en ibias out
+ vdd vss
m1 out up vss vss nmos w=1u
.ends
.subckt pfd ref fb rst up dn phase_good vdd_logic vss
.ends
"""


def test_ports_follow_continuation_lines_and_place_by_name():
    assert ports(CELLS, "pump_st") == ["up", "upb", "dn", "dnb", "en", "ibias", "out", "vdd", "vss"]
    nodes = {port: f"n_{port}" for port in ("up", "upb", "dn", "dnb", "en", "ibias", "out", "vdd", "vss")}
    assert place(CELLS, "pump_st", "st", nodes) == ("xst n_up n_upb n_dn n_dnb n_en n_ibias n_out n_vdd n_vss "
                                                    "pump_st")
    line = place(CELLS, "pfd", "pfd", {"ref": "r", "fb": "f", "rst": "x", "up": "u", "dn": "d",
                                        "vdd_logic": "l", "vss": "0"})
    assert line == "xpfd r f x u d pfd_phase_good l 0 pfd"


def test_place_refuses_missing_or_unknown_ports():
    with pytest.raises(CharacteriseError):
        place(CELLS, "pump_st", "st", {"up": "a"})
    nodes = {port: port for port in ports(CELLS, "pump_st")} | {"spare": "b"}
    with pytest.raises(CharacteriseError):
        place(CELLS, "pump_st", "st", nodes)
    with pytest.raises(CharacteriseError):
        ports(CELLS, "ring_osc")


def test_header_values():
    header = ".lib models mos_tt\n.temp 125\n.param vdd=3.135\n.param vdd_logic=1.14\n"
    assert header_value(header, "vdd") == 3.135
    assert header_value(header, "vdd_logic") == 1.14
    assert header_value(header, "temp") == 125
    with pytest.raises(CharacteriseError):
        header_value(header, "vdd_io")
    with pytest.raises(CharacteriseError):
        header_value(".param vdd=high\n", "vdd")


def test_measure_fails_without_a_simulator_result(tmp_path):
    # A cell netlist that lacks the pumps cannot be characterised
    header = ".param vdd=3.3\n.param vdd_logic=1.2\n.temp 27\n"
    with pytest.raises((CharacteriseError, MeasureError)):
        characterise.measure(header, CELLS, tmp_path, "tt")
    assert math.isfinite(characterise.FIT_BOUND_PCT)


def test_nodeset_takes_node_voltages_and_leaves_currents():
    log = ("Note: op done\nvdd = 3.300000e+00\nxbias.pgate = 2.1e+00\nvsupply#branch = -1.0e-03\n"
           "xosc.s1p = 3.1250e+00\n")
    assert characterise.nodeset_from(log) == ".nodeset v(vdd)=3.300000e+00 v(xbias.pgate)=2.1e+00 v(xosc.s1p)=3.1250e+00"
    with pytest.raises(MeasureError):
        characterise.nodeset_from("no listing\nvsupply#branch = -1e-3\n")


def test_tuning_plot_reads_the_band_table_and_refuses_a_short_one(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("plot_tuning", ROOT / "scripts" / "plot_tuning.py")
    plot_tuning = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot_tuning)
    rows = ["band,f_vi_0p9_ghz,f_vi_vmid_ghz,f_vi_2p4_ghz"]
    rows += [f"{band},{1.4 + 0.21 * band:.4f},{1.0 + 0.21 * band:.4f},{0.55 + 0.21 * band:.4f}" for band in range(32)]
    table = tmp_path / "ring_bands.csv"
    table.write_text("\n".join(rows) + "\n")
    bands = plot_tuning.read_bands(table)
    assert bands[31] == pytest.approx([1.4 + 0.21 * 31, 1.0 + 0.21 * 31, 0.55 + 0.21 * 31])
    table.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(SystemExit):
        plot_tuning.read_bands(table)
    table.write_text("\n".join(rows[:5] + ["5,fast,1.0,0.5"] + rows[6:]) + "\n")
    with pytest.raises(SystemExit):
        plot_tuning.read_bands(table)
