"""Block characterisation for the loop model"""

import math
import re
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from errclk import characterise, kit, start
from errclk.characterise import (CharacteriseError, admittance_fit, at_frequency, chain_delay, header_value,
                                 leakage_value, overlap, place, ports, pump_curves)
from errclk.measure import MeasureError
from errclk.wake import WakeSweep
from errclk.model import DIVIDES, M_VALUES

ROOT = Path(__file__).resolve().parents[1]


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


# Pumps

def pump_run(current, drift=0.0, cut=False, levels=None, m_values=M_VALUES):
    """Raw vectors of the pump staircase: the output on its grid at the end of every hold and a
    quarter hold before, and the meter currents that current(pump, m, state, v) gives there.

    drift makes the earlier sample differ by that share; cut leaves out the last staircase."""
    grid = characterise.pump_grid()
    segments = characterise.pump_segments(m_values)
    if cut:
        segments = segments[:-1]
    time, voltage, meters = [], [], {"st": [], "prop": []}
    step = characterise.PUMP_EDGE + characterise.PUMP_HOLD
    for m, state, _, first in segments:
        for k, v in enumerate(grid if levels is None else levels):
            for moment, scale in ((first + k * step - characterise.PUMP_HOLD / 4, 1 + drift), (first + k * step, 1.0)):
                time.append(moment)
                voltage.append(v)
                for pump in meters:
                    meters[pump].append(current(pump, m, state, v) * scale)
    return {"time": np.array(time) + start.READY, "v(out)": np.array(voltage),
            "i(vmeter_st)": np.array(meters["st"]), "i(vmeter_prop)": np.array(meters["prop"])}


def known_current(pump, m, state, v, up_sign=1.0):
    """pump_st sinks 30 uA plus a bowl and sources 31 uA, pump_prop 500 and 520 uA, scaled with M."""
    scale = m / 6
    if state == "up":
        return up_sign * scale * (30e-6 + 10e-6 * (v - 1.65) ** 2 if pump == "st" else 500e-6)
    if state == "dn":
        return -scale * (31e-6 if pump == "st" else 520e-6)
    return -1e-12 if pump == "st" else 2e-12


def test_pump_curves_take_magnitudes_and_the_idle_sign():
    print("a staircase of known currents at every M and state")
    st, prop, drift = pump_curves(pump_run(known_current), characterise.pump_segments())
    assert st[6].sink(1.65) == pytest.approx(30e-6)
    assert st[6].sink(2.4) == pytest.approx(30e-6 + 10e-6 * 0.75 ** 2, rel=1e-9)
    assert st[6].source(1.65) == pytest.approx(31e-6)
    assert st[6].leak(1.65) == pytest.approx(1e-12)
    assert prop[8].sink(1.65) == pytest.approx(500e-6 * 8 / 6)
    assert prop[4].source(0.9) == pytest.approx(520e-6 * 4 / 6)
    assert prop[4].leak(1.65) == pytest.approx(-2e-12)
    assert drift == pytest.approx(0.0, abs=1e-12)


def test_pump_curves_report_a_current_still_moving_in_its_hold():
    _, _, drift = pump_curves(pump_run(known_current, drift=0.02), characterise.pump_segments())
    assert drift == pytest.approx(0.02, rel=1e-6)


def test_pump_curves_refuse_a_swapped_short_or_misplaced_sweep():
    segments = characterise.pump_segments()
    with pytest.raises(MeasureError):
        pump_curves(pump_run(lambda *args: known_current(*args, up_sign=-1.0)), segments)
    with pytest.raises(MeasureError):
        pump_curves(pump_run(known_current, cut=True), segments)
    with pytest.raises(MeasureError):
        pump_curves(pump_run(known_current, levels=characterise.pump_grid() + 0.01), segments)
    data = pump_run(known_current)
    del data["i(vmeter_prop)"]
    with pytest.raises(MeasureError):
        pump_curves(data, segments)


def test_pump_curves_at_one_m():
    print("the staircases of M = 6 alone, read as M = 6 and refused as M = 4 to 8")
    segments = characterise.pump_segments((6,))
    assert [(m, state) for m, state, *_ in segments] == [(6, "up"), (6, "dn"), (6, "idle")]
    assert segments[0][3] - segments[0][2] == pytest.approx(characterise.PUMP_SETTLE_M)
    st, prop, _ = pump_curves(pump_run(known_current, m_values=(6,)), segments, (6,))
    assert sorted(st) == sorted(prop) == [6]
    assert prop[6].sink(1.65) == pytest.approx(500e-6) and st[6].source(1.65) == pytest.approx(31e-6)
    with pytest.raises(MeasureError, match="M = 4"):
        pump_curves(pump_run(known_current, m_values=(6,)), segments)


def test_pump_deck_at_one_m_sets_its_select_lines():
    print("pump deck at M = 6: msel1 alone rises with vdd and stays there")
    header = kit.header("tt")
    cells = kit.cell_netlists(["bias_gen", "pump_st", "pump_prop"])
    deck, segments = characterise.pump_deck(header, cells, 3.3, (6,))
    assert len(segments) == 3 and "* pump curves at M = 6" in deck
    for bit, level in enumerate((0.0, 3.3, 0.0)):
        line = next(entry for entry in deck.split("\n") if entry.startswith(f"vmsel{bit} "))
        values = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()[1::2]]
        assert values[-1] == level and values.count(level) >= 2, line
    for wrong in ((), (3,), (6, 9)):
        with pytest.raises(CharacteriseError):
            characterise.pump_deck(header, cells, 3.3, wrong)


def loop_blocks(pump_st, pump_prop, kind=None):
    from errclk import model
    curve = model.Curve([0.5, 1.65, 3.0], [30e-6] * 3, [31e-6] * 3, [0.0] * 3)
    ring = model.RingTable.sample(lambda band, vi, vp: 1e9 + 0.2e9 * band - 0.7e9 * (vi - 1.65) - 0.35e9 * (vp - 1.65))
    return (kind or characterise.LoopBlocks)(
        corner="tt", vdd=3.3, vmid=1.65, pump_st={m: curve for m in pump_st}, pump_prop={m: curve for m in pump_prop},
        c_i=20e-12, r_p=2e3, c_p=4e-12, z_vmid=([1e3, 1e9], [22.0, 22.0]), ring=ring, divider_latency_s=0.5e-9,
        reset_pulse_s=0.4e-9, phase_good_lag_s=0.655e-9, phase_good_lead_s=0.715e-9, leakage_a=1e-12)


def test_loop_blocks_hold_one_m_and_check_the_rest_as_blocks_do():
    from errclk.model import Blocks, ModelError
    print("loop blocks at M = 6, then two M, no M, and a damaged field")
    blocks = loop_blocks((6,), (6,))
    assert sorted(blocks.pump_st) == sorted(blocks.pump_prop) == [6]
    assert isinstance(blocks, Blocks)
    with pytest.raises(KeyError):
        blocks.pump_st[5]
    for st, prop in (((5, 6), (6,)), ((6,), ()), ((9,), (9,))):
        with pytest.raises(ModelError, match="one M"):
            loop_blocks(st, prop)
    with pytest.raises(ModelError, match="c_i"):
        loop_blocks((6,), (6,)).__class__(**{**loop_blocks((6,), (6,)).__dict__, "c_i": -1.0})
    with pytest.raises(ModelError, match="M = 4 to 8"):
        loop_blocks((6,), (6,), kind=Blocks)


def charge_run(capacitance, pump="prop"):
    """The idle staircase at M = 6, each step taking the charge of capacitance on the pump's meter."""
    grid = characterise.pump_grid()
    (first,) = [first for m, state, _, first in characterise.pump_segments() if m == 6 and state == "idle"]
    step = characterise.PUMP_EDGE + characterise.PUMP_HOLD
    time, current = [first], [0.0]
    for k in range(1, len(grid)):
        begin = first + (k - 1) * step
        peak = capacitance(grid[k]) * (grid[k] - grid[k - 1]) / 1e-9
        time += [begin + 0.5e-9, begin + 1.5e-9, begin + 2.5e-9, begin + step]
        current += [0.0, peak, 0.0, 0.0]
    other = "st" if pump == "prop" else "prop"
    return {"time": np.array(time) + start.READY, f"i(vmeter_{pump})": np.array(current),
            f"i(vmeter_{other})": np.zeros(len(time))}


def test_output_capacitance_from_the_charge_of_each_step():
    print("150 fF, then a capacitance that rises with the output")
    segments = characterise.pump_segments()
    voltage, found = characterise.output_capacitance(charge_run(lambda v: 150e-15), segments, "prop")
    assert found == pytest.approx(np.full(len(found), 150e-15), rel=1e-9)
    assert voltage[0] == pytest.approx(0.225)
    voltage, found = characterise.output_capacitance(charge_run(lambda v: 50e-15 * v, "st"), segments, "st")
    assert np.interp(1.65, voltage, found) == pytest.approx(50e-15 * 1.675, rel=1e-3)


def test_output_capacitance_refuses_a_wrong_sign_or_a_missing_staircase():
    segments = characterise.pump_segments()
    with pytest.raises(MeasureError):
        characterise.output_capacitance(charge_run(lambda v: -150e-15), segments, "prop")
    with pytest.raises(MeasureError):
        characterise.output_capacitance(charge_run(lambda v: 150e-15), segments, "prop", m=9)
    data = charge_run(lambda v: 150e-15)
    data["time"] = data["time"][:-5]
    data["i(vmeter_prop)"] = data["i(vmeter_prop)"][:-5]
    with pytest.raises(MeasureError):
        characterise.output_capacitance(data, segments, "prop")


# Loop filter and vmid

def filter_files(folder, c_i=20e-12, r_p=2e3, c_p=4e-12):
    frequency = np.logspace(4, 9, 51)
    s = 2j * np.pi * frequency
    write_raw(folder / "filter_vi.raw", ["frequency", "v(vi)"], [frequency, 1 / (s * c_i)], True)
    write_raw(folder / "filter_vp.raw", ["frequency", "v(vp)"], [frequency, r_p / (1 + s * r_p * c_p)], True)


def test_filter_values_of_known_elements(tmp_path):
    filter_files(tmp_path, c_i=21e-12, r_p=2.1e3, c_p=3.9e-12)
    c_i, r_p, c_p = characterise.filter_values(tmp_path)
    assert c_i == pytest.approx(21e-12, rel=1e-3)
    assert r_p == pytest.approx(2.1e3, rel=1e-3)
    assert c_p == pytest.approx(3.9e-12, rel=1e-3)


def test_filter_values_refuse_garbled_or_negative_input(tmp_path):
    filter_files(tmp_path, c_i=-20e-12)
    with pytest.raises(MeasureError):
        characterise.filter_values(tmp_path)
    filter_files(tmp_path)
    (tmp_path / "filter_vp.raw").write_text("Title: cut short\n")
    with pytest.raises(MeasureError):
        characterise.filter_values(tmp_path)


def vmid_log(ist=6.0e-5, iprop=6.0e-5):
    return f"v(vmid) = 1.649000e+00\ni(vload_ist) = {ist:.6e}\ni(vload_iprop) = {iprop:.6e}\n"


def test_vmid_values_read_the_level_and_the_impedance(tmp_path):
    frequency = np.logspace(4, 9, 51)
    write_raw(tmp_path / "vmid.raw", ["frequency", "v(vmid)"], [frequency, 0.8 + 2j * np.pi * frequency * 1e-6], True)
    vmid, (found, impedance) = characterise.vmid_values(tmp_path, vmid_log())
    assert vmid == pytest.approx(1.649)
    assert abs(at_frequency(found, impedance, 1e6)) == pytest.approx(abs(0.8 + 2j * np.pi))


def test_vmid_values_refuse_a_dead_bias_or_a_missing_print(tmp_path):
    frequency = np.logspace(4, 9, 51)
    write_raw(tmp_path / "vmid.raw", ["frequency", "v(vmid)"], [frequency, np.full(51, 0.8 + 0j)], True)
    print("a pump reference at 2e-11 A, under 40 % of 60 uA, on either side")
    for log in (vmid_log(ist=2e-11), vmid_log(iprop=2e-11), "v(vmid) = 1.65\n", vmid_log().replace("1.649000e+00", "x")):
        with pytest.raises(MeasureError):
            characterise.vmid_values(tmp_path, log)
    assert characterise.vmid_values(tmp_path, vmid_log(ist=0.41 * 60e-6))[0] == pytest.approx(1.649)


def test_admittance_fit_of_a_known_rc():
    frequency = np.logspace(5, 8, 31)
    admittance = 1 / 2e3 + 2j * np.pi * frequency * 4e-12
    conductance, capacitance = admittance_fit(frequency, admittance, 1e6, 3e7)
    assert conductance == pytest.approx(5e-4)
    assert capacitance == pytest.approx(4e-12)
    with pytest.raises(MeasureError):
        admittance_fit(frequency, admittance, 2e9, 3e9)


# Logs, pulses and the divider chain

def leakage_log(low, high):
    return f"Circuit: leakage\ncpi low\n-i(vhold) = {low}\ncpi high\n-i(vhold) = {high}\n"


def test_leakage_takes_the_worse_cpi_level_in_either_order():
    assert leakage_value(leakage_log("5.25e-12", "-3.0e-11")) == pytest.approx(-3e-11)
    assert leakage_value(leakage_log("-3.0e-11", "5.25e-12")) == pytest.approx(-3e-11)
    assert leakage_value(leakage_log("4.0e-13", "2.0e-13")) == pytest.approx(4e-13)
    for bad in ("no current here\n", leakage_log("nan", "1e-12"), leakage_log("1e-12", "failed"),
                "cpi low\n-i(vhold) = 1e-12\n"):
        with pytest.raises(MeasureError):
            leakage_value(bad)


def test_decks_start_from_the_power_up_without_aids():
    header = kit.header("tt")
    cells = kit.cell_netlists(["bias_gen", "pump_st", "pump_prop", "loop_filter", "pfd", "level_up", "cml_div2",
                               "cml_to_cmos", "tspc_divm", "tspc_div2"])
    decks = [characterise.pump_deck(header, cells, 3.3)[0], characterise.pfd_deck(header, cells, 3.3),
             characterise.divider_deck(header, cells, 3.3, 1.2)]
    for deck in decks:
        assert "npower_up_steps" in deck
        assert not re.search(r"(?im)^\.(nodeset|ic)\b|rshunt|gmin", deck)
    for deck in (characterise.filter_deck(header, cells), characterise.leakage_deck(header, cells),
                 characterise.vmid_deck(header, cells, 3.3)):
        assert not re.search(r"(?im)^\.(nodeset|ic)\b|rshunt|gmin", deck)


def test_reset_pulse_reads_sequence_time(tmp_path):
    time = np.linspace(0, 4e-9, 4001)
    up = np.where((time > 1.0e-9) & (time < 1.6e-9), 3.3, 0.0)
    dn = np.where((time > 1.2e-9) & (time < 1.5e-9), 3.3, 0.0)
    write_raw(tmp_path / "pfd.raw", ["time", "v(up_level)", "v(dn_level)"], [time + start.READY, up, dn])
    assert characterise.reset_pulse(tmp_path, 3.3) == pytest.approx(0.3e-9, abs=2e-12)
    write_raw(tmp_path / "pfd.raw", ["time", "v(up_level)", "v(dn_level)"], [time + start.READY, up, 0 * dn])
    with pytest.raises(MeasureError):
        characterise.reset_pulse(tmp_path, 3.3)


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


def test_measure_at_one_n_takes_its_m(monkeypatch, tmp_path):
    from errclk import model
    print("characterisation at N = 24 alone: pumps at M = 6 and loop blocks")
    made = loop_blocks((6,), (6,))
    asked = {}

    def blocks_part(header, cells, folder, corner, figures, m_values, phase_window=True):
        asked["m_values"] = m_values
        figures |= {f"{part}_runs": 1 for part in characterise.BLOCK_PARTS}
        return (made.pump_st, made.pump_prop, made.c_i, made.r_p, made.c_p, made.vmid, made.z_vmid, 1e-12, 0.4e-9,
                (0.655e-9, 0.715e-9), (0.5e-9, []))

    def ring_part(header, cells, folder, figures, vmid, divides, margin_divides):
        asked["ring"] = divides
        figures |= {"ring_decks": 4, "ring_cpu_s": 60.0}
        return made.ring
    monkeypatch.setattr(characterise, "measure_blocks", blocks_part)
    monkeypatch.setattr(characterise, "measure_ring", ring_part)
    header = ".param vdd=3.3\n.param vdd_logic=1.2\n.temp 27\n"
    blocks = characterise.measure(header, CELLS, tmp_path, "tt", wake_run=False, divides=(24,))
    assert asked["m_values"] == (6,) and asked["ring"] == (24,)
    assert isinstance(blocks, characterise.LoopBlocks) and sorted(blocks.pump_st) == [6]

    # Every N gives whole Blocks
    with pytest.raises(model.ModelError, match="M = 4 to 8"):
        characterise.measure(header, CELLS, tmp_path, "tt", wake_run=False)
    assert asked["m_values"] == M_VALUES and asked["ring"] == tuple(sorted(model.DIVIDES))


# PFD phase-good window

def test_phase_good_window_counts_its_runs_in_the_pfd_part(monkeypatch, tmp_path):
    from test_phase_good import good_run
    print("phase-good window of a known PFD through power-up decks, four runs in the pfd part")
    fake = good_run(0.843e-9, 0.526e-9, shifted=True)
    decks = []

    def run(deck, folder):
        decks.append(deck)
        fake(deck, folder)
        return 2.0

    monkeypatch.setattr(characterise, "run", run)
    figures = {"pfd_runs": 1, "pfd_cpu_s": 3.0}
    lag, lead = characterise.phase_good_window("* header", "* cells", tmp_path, 1.2, figures)
    assert (lag, lead) == (pytest.approx(0.845e-9, abs=1e-15), pytest.approx(0.525e-9, abs=1e-15))
    assert figures["pfd_runs"] == 5 and figures["pfd_cpu_s"] == 11.0
    assert figures["phase_good_lag_ps"] == pytest.approx(845) and figures["phase_good_lead_ps"] == pytest.approx(525)
    assert all("npower_up_steps" in deck and kit.stdcells() in deck for deck in decks)


# Wake runs

def sweep_of(n, errors=(0.4e-9, 0.9e-9), lag=None, lead=None, low=2, restart=3e-9):
    period = 1 / (n * 125e6)
    return WakeSweep(n=n, band=n // 2, phases=len(errors), ring_period_s=period, first_errors_s=list(errors),
                 waits_s=[0.0] * len(errors), worst_s=max(errors, key=abs),
                 lag_bound_s=max(errors) + period if lag is None else lag,
                 lead_bound_s=min(errors) - period if lead is None else lead, good_low_run=low, compares=12,
                 long_errors_s=[], restart_s=restart, cpu_s=10.0, runs=[f"run{index}" for index in range(len(errors))])


def stub_wake(monkeypatch, sweeps=None, failure=None):
    """Put a stand-in wake module in place; return the list of the calls of its sweep."""
    import errclk
    calls = []

    def sweep(header, cells, folder, corner, table=None, divides=(16, 24, 32), phases=4, compares=12, workers=4):
        calls.append({"table": table, "divides": tuple(divides), "phases": phases, "compares": compares})
        if failure:
            raise failure
        return sweeps if sweeps is not None else {n: sweep_of(n, restart=2e-9 + n * 1e-11) for n in divides}

    stub = types.SimpleNamespace(sweep=sweep)
    monkeypatch.setitem(sys.modules, "errclk.wake", stub)
    monkeypatch.setattr(errclk, "wake", stub, raising=False)
    return calls


def stub_blocks(monkeypatch):
    made = loop_blocks(M_VALUES, M_VALUES, kind=characterise.Blocks)
    ran = []

    def blocks_part(header, cells, folder, corner, figures, m_values, phase_window=True):
        ran.append("blocks")
        figures |= {f"{part}_runs": 1 for part in characterise.BLOCK_PARTS}
        return (made.pump_st, made.pump_prop, made.c_i, made.r_p, made.c_p, made.vmid, made.z_vmid, 1e-12, 0.4e-9,
                (0.655e-9, 0.715e-9), (0.5e-9, []))

    def ring_part(header, cells, folder, figures, vmid, divides, margin_divides):
        figures |= {"ring_decks": 4, "ring_cpu_s": 60.0}
        return made.ring
    monkeypatch.setattr(characterise, "measure_blocks", blocks_part)
    monkeypatch.setattr(characterise, "measure_ring", ring_part)
    return made, ran


HEADER = ".param vdd=3.3\n.param vdd_logic=1.2\n.temp 27\n"


def test_model_bench_sweeps_n_16_24_and_32_with_its_ring_table(monkeypatch, tmp_path):
    print("wake sweep: N = 16, 24 and 32 on the measured table, the restart from N = 24")
    made, _ = stub_blocks(monkeypatch)
    calls = stub_wake(monkeypatch)
    sweeps, figures = {}, {}
    blocks = characterise.measure(HEADER, CELLS, tmp_path, "tt", figures, wake_run="sweep", wake_sweeps=sweeps)
    assert calls == [{"table": made.ring, "divides": (16, 24, 32), "phases": 1, "compares": 2}]
    assert sorted(sweeps) == [16, 24, 32]
    assert blocks.wake_restart_s == pytest.approx(2.24e-9)
    assert figures["wake_restart_ns"] == pytest.approx(2.24)
    assert (blocks.phase_good_lag_s, blocks.phase_good_lead_s) == (0.655e-9, 0.715e-9)


def test_logic_bench_takes_one_short_wake_for_the_restart(monkeypatch, tmp_path):
    print("wake restart: one phase and one compare at N = 24")
    made, _ = stub_blocks(monkeypatch)
    calls = stub_wake(monkeypatch)
    sweeps = {}
    blocks = characterise.measure(HEADER, CELLS, tmp_path, "tt", wake_run="restart", wake_sweeps=sweeps)
    assert calls == [{"table": made.ring, "divides": (24,), "phases": 1, "compares": 1}]
    assert blocks.wake_restart_s == pytest.approx(2.24e-9) and sweeps == {}


@pytest.mark.parametrize("choice", [None, False])
def test_noise_bench_runs_no_wake(monkeypatch, tmp_path, choice):
    stub_blocks(monkeypatch)
    calls = stub_wake(monkeypatch)
    blocks = characterise.measure(HEADER, CELLS, tmp_path, "tt", wake_run=choice)
    assert calls == [] and blocks.wake_restart_s is None


@pytest.mark.parametrize("choice, divides", [(True, DIVIDES), ("full", DIVIDES),
                                             ("sweep", (16, 24)), ("restart", (16, 32))])
def test_a_wake_choice_that_cannot_run_fails_before_any_run(monkeypatch, tmp_path, choice, divides):
    _, ran = stub_blocks(monkeypatch)
    calls = stub_wake(monkeypatch)
    with pytest.raises(CharacteriseError):
        characterise.measure(HEADER, CELLS, tmp_path, "tt", wake_run=choice, divides=divides)
    assert ran == [] and calls == []


def garbled_sweeps():
    good = {n: sweep_of(n) for n in (16, 24, 32)}
    cases = {"missing_n": {16: good[16], 24: good[24]}, "not_a_dict": [good[16], good[24], good[32]],
             "wrong_n": {**good, 32: sweep_of(28)}, "lead_inside": {**good, 16: sweep_of(16, lead=0.5e-9)},
             "lag_inside": {**good, 32: sweep_of(32, lag=0.5e-9)}, "nan_bound": {**good, 24: sweep_of(24, lag=math.nan)},
             "no_errors": {**good, 16: sweep_of(16, errors=(0.4e-9,))}, "no_restart": {**good, 24: sweep_of(24, restart=0.0)},
             "long_run": {**good, 32: sweep_of(32, low=13)}}
    cases["no_errors"][16].first_errors_s = []
    cases["text_error"] = {**good, 16: sweep_of(16)}
    cases["text_error"][16].first_errors_s = ["0.4 ns"]
    return cases


@pytest.mark.parametrize("name", sorted(garbled_sweeps()))
def test_a_garbled_wake_sweep_fails_with_whole_blocks(monkeypatch, tmp_path, name):
    print(f"wake sweep: {name} refused")
    stub_blocks(monkeypatch)
    stub_wake(monkeypatch, garbled_sweeps()[name])
    sweeps = {}
    with pytest.raises(characterise.WakeFailed) as failed:
        characterise.measure(HEADER, CELLS, tmp_path, "tt", wake_run="sweep", wake_sweeps=sweeps)
    assert failed.value.blocks.wake_restart_s is None and failed.value.blocks.c_i == 20e-12
    assert sweeps == {}


def test_a_failed_wake_run_fails_with_whole_blocks(monkeypatch, tmp_path):
    stub_blocks(monkeypatch)
    stub_wake(monkeypatch, failure=MeasureError("the ring stopped"))
    with pytest.raises(characterise.WakeFailed, match="the ring stopped"):
        characterise.measure(HEADER, CELLS, tmp_path, "tt", wake_run="restart")


def test_checked_sweep_passes_a_whole_one():
    good = {n: sweep_of(n) for n in (16, 24, 32)}
    assert characterise.checked_sweep(good, (16, 24, 32)) is good
    assert characterise.checked_sweep({24: good[24]}, (24,))[24].restart_s == 3e-9


def test_workers_start_the_ring_table_on_vmid_beside_the_blocks(monkeypatch, tmp_path):
    print("workers = 4: the ring table starts on the blocks' vmid before the blocks end, with the workers")
    made = loop_blocks(M_VALUES, M_VALUES, kind=characterise.Blocks)
    events = []

    def blocks_part(header, cells, folder, corner, figures, m_values, phase_window=True, on_vmid=None):
        events.append("vmid")
        on_vmid(1.6546)
        events.append("blocks go on")
        figures |= {f"{part}_runs": 1 for part in characterise.BLOCK_PARTS}
        return (made.pump_st, made.pump_prop, made.c_i, made.r_p, made.c_p, made.vmid, made.z_vmid, 1e-12, 0.4e-9,
                (0.655e-9, 0.715e-9), (0.5e-9, []))

    def ring_part(header, cells, folder, figures, vmid, divides, margin_divides, workers=1):
        events.append(("ring", vmid, workers))
        figures |= {"ring_decks": 9, "ring_cpu_s": 60.0}
        return made.ring
    monkeypatch.setattr(characterise, "measure_blocks", blocks_part)
    monkeypatch.setattr(characterise, "measure_ring", ring_part)
    figures = {}
    blocks = characterise.measure(HEADER, CELLS, tmp_path, "tt", figures, wake_run=False, workers=4)
    assert events[0] == "vmid" and ("ring", 1.6546, 4) in events
    assert blocks.ring is made.ring and figures["ring_decks"] == 9
    assert figures["characterise_runs"] == 9 + len(characterise.BLOCK_PARTS)

    # A block that fails after vmid still lets the table's decks end, and its own error stands
    def failing(header, cells, folder, corner, figures, m_values, phase_window=True, on_vmid=None):
        on_vmid(1.6546)
        raise CharacteriseError("a pump current still moves")
    monkeypatch.setattr(characterise, "measure_blocks", failing)
    with pytest.raises(CharacteriseError, match="pump current"):
        characterise.measure(HEADER, CELLS, tmp_path, "tt", {}, wake_run=False, workers=4)

    # Blocks that never reach vmid leave no table
    def early(header, cells, folder, corner, figures, m_values, phase_window=True, on_vmid=None):
        return (made.pump_st,)
    monkeypatch.setattr(characterise, "measure_blocks", early)
    with pytest.raises(CharacteriseError, match="never started"):
        characterise.measure(HEADER, CELLS, tmp_path, "tt", {}, wake_run=False, workers=4)
