"""Jitter estimate"""

import json
import math
import subprocess

import numpy as np
import pytest

from errclk import kit, noise
from errclk.measure import MeasureError

BOLTZMANN = 1.380649e-23


def write_noise_raw(path, frequency, output, referred=None, names=("onoise_spectrum", "inoise_spectrum")):
    """An ngspice ASCII raw file of a .noise spectrum, densities in V/sqrt(Hz)."""
    referred = output if referred is None else referred
    lines = ["Title: test case", "Plotname: Noise Spectral Density Curves", "Flags: real", "No. Variables: 3",
             f"No. Points: {len(frequency)}", "Variables:", "\t0\tfrequency\tfrequency",
             f"\t1\t{names[0]}\tvoltage-density", f"\t2\t{names[1]}\tvoltage-density", "Values:"]
    for index, (f, o, r) in enumerate(zip(frequency, output, referred)):
        lines += [f" {index}\t{f:.15e}", f"\t{o:.15e}", f"\t{r:.15e}"]
    path.write_text("\n".join(lines) + "\n")


# Impulse sensitivity theory

def test_white_current_into_a_known_isf_gives_the_closed_form():
    charge_max = 10e-15
    grid = np.arange(noise.GRID) / noise.GRID
    isf = 0.5 * np.cos(2 * np.pi * grid) + 0.1
    current = 1e-22
    offset = np.array([1e6])
    print("Gamma = 0.5 cos x + 0.1, q_max 10 fC, 1e-22 A^2/Hz, at 1 MHz")
    rate = noise.node_rate_psd(isf / charge_max, np.full(noise.GRID, current), np.zeros((noise.GRID, 1)))
    level = noise.dbc(noise.phase_from_rate(offset, rate))[0]

    # L = Gamma_rms^2 (i_n^2 / df) / (2 q_max^2 dw^2)
    gamma_rms_squared = 0.5 ** 2 / 2 + 0.1 ** 2
    expected = 10 * math.log10(gamma_rms_squared * current / (2 * charge_max ** 2 * (2 * math.pi * 1e6) ** 2))
    assert level == pytest.approx(expected, abs=0.01)


def test_flicker_converts_through_the_isf_dc_term_only():
    grid = np.arange(noise.GRID) / noise.GRID
    excess = np.full((noise.GRID, 1), 1e-20)
    print("flicker through an ISF without and with a DC term")
    odd = noise.node_rate_psd(3e13 * np.cos(2 * np.pi * grid), np.zeros(noise.GRID), excess)
    assert odd[0] == pytest.approx(0.0, abs=1e-12)
    biased = noise.node_rate_psd(3e13 * np.cos(2 * np.pi * grid) + 4e12, np.zeros(noise.GRID), excess)
    assert biased[0] == pytest.approx(4e12 ** 2 * 1e-20, rel=1e-9)


def test_flicker_follows_its_modulation_over_the_cycle():
    grid = np.arange(noise.GRID) / noise.GRID
    isf = 2e13 * np.cos(2 * np.pi * grid)
    # the excess is on only in the half cycle where the ISF is positive
    on = (np.cos(2 * np.pi * grid) > 0).astype(float)
    rate = noise.node_rate_psd(isf, np.zeros(noise.GRID), (1e-20 * on)[:, None])
    expected = (np.mean(isf * np.sqrt(1e-20 * on))) ** 2
    assert rate[0] == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx((2e13 / math.pi) ** 2 * 1e-20, rel=0.01)


def test_a_common_current_into_both_nodes_cancels_and_separate_ones_add():
    grid = np.arange(noise.GRID) / noise.GRID
    isf_p = 3e13 * np.cos(2 * np.pi * grid)
    isf_n = -isf_p
    white = np.full(noise.GRID, 1e-22)
    zero = np.zeros((noise.GRID, 1))
    print("one current into both nodes, then two independent ones")
    common = noise.node_rate_psd(isf_p, white, zero, isf_n, white, zero, white, zero)
    separate = noise.node_rate_psd(isf_p, white, zero, isf_n, white, zero, np.zeros(noise.GRID), zero)
    assert common[0] == pytest.approx(0.0, abs=1e-6 * separate[0])
    assert separate[0] == pytest.approx(2 * np.mean(isf_p ** 2) * 1e-22, rel=1e-9)


def test_a_common_flicker_current_adds_coherently_through_the_dc_terms():
    grid = np.arange(noise.GRID) / noise.GRID
    isf = np.full(noise.GRID, 1e12)
    excess = np.full((noise.GRID, 1), 1e-20)
    zero = np.zeros(noise.GRID)
    common = noise.node_rate_psd(isf, zero, excess, isf, zero, excess, zero, excess)
    separate = noise.node_rate_psd(isf, zero, excess, isf, zero, excess, zero, 0 * excess)
    assert common[0] == pytest.approx(4e24 * 1e-20, rel=1e-9)
    assert separate[0] == pytest.approx(2e24 * 1e-20, rel=1e-9)


def kicked_sine(frequency, times, charges, isf, step=0.5e-12):
    """A swing whose phase jumps by isf(phase) * charge at each kick, over a 2 ps ramp."""
    stop = times[-1] + (noise.KICK_PERIODS + 1) / frequency
    time = np.arange(0, stop, step)
    phase = np.zeros_like(time)
    jumps = []
    for moment, charge in zip(times, charges):
        before = np.interp(moment, time, phase)
        where = (frequency * moment + before / (2 * math.pi)) % 1.0
        jump = isf(where) * charge
        jumps.append((where, jump / charge))
        phase += jump * np.clip((time - moment) / 2e-12, 0, 1)
    return time, np.sin(2 * math.pi * frequency * time + phase), jumps


def test_kicks_recover_a_known_isf_with_its_sign():
    frequency = 3.0e9
    period = 1 / frequency
    times, charges = noise.kick_plan(period)
    print(f"{len(times)} kicks into a sine with ISF 3e13 sin(2 pi x) + 5e12 rad/C")

    def isf(x):
        return 3e13 * np.sin(2 * np.pi * x) + 5e12

    time, swing, jumps = kicked_sine(frequency, times, charges, isf)
    found = noise.sensitivity(time, swing, times, charges, period)
    small = [(where, gain) for (where, gain), charge in zip(jumps, charges) if charge < 1.5 * charges.min()]
    assert np.allclose(found.phases, [where for where, _ in small], atol=2e-3)
    assert np.allclose(found.gain, [gain for _, gain in small], rtol=0.01, atol=3e11)
    assert found.rms() == pytest.approx(math.sqrt(3e13 ** 2 / 2 + 5e12 ** 2), rel=0.02)
    assert np.mean(found.on_grid()) == pytest.approx(5e12, rel=0.05)
    assert found.linearity() < 0.01 and found.scatter() < 0.01
    assert found.settling() < 0.01


def test_a_kick_that_delays_the_edges_has_a_negative_isf():
    frequency = 3.0e9
    times, charges = noise.kick_plan(1 / frequency)
    time, swing, _ = kicked_sine(frequency, times, charges, lambda x: -2e13 + 0 * x)
    found = noise.sensitivity(time, swing, times, charges, 1 / frequency)
    assert np.all(found.gain < 0)
    assert np.mean(found.gain) == pytest.approx(-2e13, rel=0.01)


def test_linearity_is_the_ratio_of_double_to_small_kicks_and_scatter_the_rest():
    base = dict(phases=np.linspace(0, 0.9, 10), gain=np.full(10, 1e13), period_s=1 / 3e9, residual_s=0.0)
    partners = np.array([1e13, -2e13, 1.5e13])
    print("double kicks 8 % larger than their partners, then one of them off by 3e11")
    found = noise.Sensitivity(check_gain=1.08 * partners, partner_gain=partners, **base)
    assert found.ratio() == pytest.approx(1.08)
    assert found.linearity() == pytest.approx(0.08)
    assert found.scatter() == pytest.approx(0.0, abs=1e-12)
    shrunk = noise.Sensitivity(check_gain=0.92 * partners, partner_gain=partners, **base)
    assert shrunk.linearity() == pytest.approx(0.08)
    for index in (0, 2):
        checks = partners.copy()
        checks[index] += 3e11
        noisy = noise.Sensitivity(check_gain=checks, partner_gain=partners, **base)
        residual = checks - noisy.ratio() * partners
        assert noisy.scatter() == pytest.approx(math.sqrt(np.mean(residual ** 2)) / 1e13)
        assert noisy.scatter() > 0.01


def test_a_larger_kick_without_a_small_partner_is_refused():
    frequency = 3.0e9
    times, charges = noise.kick_plan(1 / frequency)
    time, swing, _ = kicked_sine(frequency, times, charges, lambda x: 1e13 + 0 * x)
    leading = charges.copy()
    leading[0] = 2 * noise.KICK_CHARGE
    with pytest.raises(noise.NoiseError):
        noise.sensitivity(time, swing, times, leading, 1 / frequency)


def test_too_few_edges_between_kicks_fail():
    frequency = 3.0e9
    times, charges = noise.kick_plan(1 / frequency)
    time, swing, _ = kicked_sine(frequency, times, charges, lambda x: 1e13 + 0 * x)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(time, swing, times, 1 / frequency, settle=noise.KICK_PERIODS - 0.2)


# Loop

class KnownLoop:
    """A loop with known transfer functions: the ring high-passed, the reference low-passed."""
    n = 24
    f_ref = 125e6
    corner = 1e6

    def from_vco(self, f):
        return 1j * f / (1j * f + self.corner)

    def from_reference(self, f):
        return self.n * self.corner / (1j * f + self.corner)

    def from_int_current(self, f):
        return 1e3 * np.ones_like(f)

    def from_prop_current(self, f):
        return 2e3 * np.ones_like(f)


def test_each_source_takes_its_own_path_through_the_loop():
    loop = KnownLoop()
    f = np.logspace(4, 7.7, 60)
    white = np.full_like(f, 1e-12)
    zero = np.zeros_like(f)
    print("one source at a time through a loop with a 1 MHz corner")
    for name in noise.SOURCES:
        sources = {other: (white if other == name else zero) for other in noise.SOURCES}
        result = noise.combine(loop, f, sources, 3e9, "tt", {})
        output = 2 * 10 ** (result.psd_dbc[name] / 10)
        if name in ("ring", "ring_bias"):
            expected = 1e-12 * f ** 2 / (f ** 2 + 1e12)
        elif name in ("reference", "dividers_pfd"):
            expected = 1e-12 * 24 ** 2 * 1e12 / (f ** 2 + 1e12)
        elif name == "pump_st":
            expected = 1e-12 * 1e6 * np.ones_like(f)
        else:
            expected = 1e-12 * 4e6 * np.ones_like(f)
        assert np.allclose(output, expected, rtol=1e-3)
        assert result.jitter_ps[name] == pytest.approx(result.jitter_ps["total"], rel=1e-9)


def test_the_jitter_without_the_reference_leaves_only_the_reference_out():
    loop = KnownLoop()
    f = np.logspace(4, 7.7, 60)
    sources = {name: np.full_like(f, 1e-14) for name in noise.SOURCES}
    result = noise.combine(loop, f, sources, 3e9, "tt", {})
    squares = sum(result.jitter_ps[name] ** 2 for name in noise.SOURCES)
    assert result.jitter_rms_ps == pytest.approx(math.sqrt(squares), rel=1e-6)
    assert result.jitter_without_reference_ps == pytest.approx(
        math.sqrt(squares - result.jitter_ps["reference"] ** 2), rel=1e-6)


def test_a_pump_keeps_its_duty_of_white_noise_and_its_square_of_slow_noise():
    assert noise.gated(1e-22, 0.0, 0.05) == pytest.approx(5e-24)
    assert noise.gated(0.0, 1e-20, 0.05) == pytest.approx(2.5e-23)
    for duty in (0.0, 1.5):
        with pytest.raises(noise.NoiseError):
            noise.gated(1e-22, 0.0, duty)


# Integration

def test_integration_is_exact_for_power_laws():
    f = np.logspace(4, math.log10(62.5e6), 12)
    assert noise.integrate(f, np.full_like(f, 3e-12)) == pytest.approx(3e-12 * (f[-1] - f[0]), rel=1e-12)
    assert noise.integrate(f, 1e2 / f ** 2) == pytest.approx(1e2 * (1 / f[0] - 1 / f[-1]), rel=1e-12)
    assert noise.integrate(f, 5e-6 / f) == pytest.approx(5e-6 * math.log(f[-1] / f[0]), rel=1e-12)
    assert noise.integrate(f, 1e8 / f ** 3) == pytest.approx(1e8 / 2 * (f[0] ** -2 - f[-1] ** -2), rel=1e-12)


def test_jitter_of_a_flat_phase_noise_over_the_band():
    f = noise.offset_grid()
    level = -110.0
    phase_psd = 2 * 10 ** (level / 10) * np.ones_like(f)
    assert noise.dbc(phase_psd)[0] == pytest.approx(level)
    expected = math.sqrt(2 * 10 ** (level / 10) * (62.5e6 - 1e4)) / (2 * math.pi * 3e9)
    print(f"-110 dBc/Hz over the band: {expected * 1e12:.4f} ps")
    assert noise.jitter_s(f, phase_psd, 3e9) == pytest.approx(expected, rel=2e-4)
    assert f[0] == pytest.approx(1e4) and f[-1] < 62.5e6 and f[-1] > 62.49e6


def test_integration_refuses_a_bad_grid_or_a_negative_psd():
    with pytest.raises(noise.NoiseError):
        noise.integrate(np.array([1e4, 1e4, 1e5]), np.ones(3))
    with pytest.raises(noise.NoiseError):
        noise.integrate(np.array([1e4, 1e5]), np.array([1.0, -1.0]))
    with pytest.raises(noise.NoiseError):
        noise.integrate(np.array([1e4, 1e5]), np.array([1.0, np.nan]))


def test_the_reference_assumption_is_flat_on_its_floor():
    assert noise.dbc(noise.reference_psd(np.array([1e4, 1e7])))[0] == pytest.approx(-140.0)
    assert noise.dbc(noise.reference_psd(np.array([1e4, 1e7])))[1] == pytest.approx(-155.0)


# Edges

def test_edge_timing_of_a_known_node():
    variance, slow = noise.edge_timing(1e-22, np.array([1e-18]), 50e-15, 1e-3, 1.2)
    window = 50e-15 * 1.2 / 2e-3
    assert variance == pytest.approx(0.5e-22 * window / 1e-6)
    assert slow[0] == pytest.approx(1e-18 * (window / 1e-3) ** 2)
    doubled, _ = noise.edge_timing(1e-22, np.array([0.0]), 50e-15, 1e-3, 1.2, stages=2)
    assert doubled == pytest.approx(2 * variance)
    for bad in (dict(capacitance=0.0), dict(current=-1e-3), dict(swing=math.nan)):
        arguments = dict(white=1e-22, flicker=np.array([0.0]), capacitance=50e-15, current=1e-3, swing=1.2) | bad
        with pytest.raises(noise.NoiseError):
            noise.edge_timing(**arguments)


def test_sampled_edge_jitter_holds_its_variance_up_to_half_the_rate():
    rate = 125e6
    f = np.linspace(1.0, rate / 2, 50)
    psd = noise.sampled_phase_psd(f, (1e-12) ** 2, np.zeros_like(f), rate)
    assert noise.integrate(f, psd) == pytest.approx((2 * math.pi * rate * 1e-12) ** 2, rel=1e-6)


def test_capacitance_from_the_admittance_leaves_the_conductance_out():
    frequency = np.logspace(3, 10, 22)
    admittance = np.abs(1e-3 + 2j * np.pi * frequency * 40e-15)
    output = np.full_like(frequency, 1e-11)
    assert noise.edge_capacitance(frequency, output, output / admittance) == pytest.approx(40e-15, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.edge_capacitance(frequency, output, output)


def edge_log(path, name, lines):
    path.write_text("\n".join(["Circuit: test", "edge other", "i(vhold_x) = 5.0e-03", f"edge {name}"] + lines) + "\n")


def test_edge_noise_reads_its_own_section_and_fails_without_it(tmp_path):
    frequency = np.logspace(3, 10, 22)
    admittance = np.abs(1e-3 + 2j * np.pi * frequency * 40e-15)
    density = np.full_like(frequency, 1e-11)
    write_noise_raw(tmp_path / "pfd_rise.raw", frequency, density, density / admittance)
    edge_log(tmp_path / "run.log", "pfd_rise", ["i(vhold_up) = -1.0e-03", "edge next", "i(vhold_up) = 9.0e-03"])
    variance, _ = noise.edge_noise(tmp_path, "pfd_rise", 1.2, 1, np.array([1e4]))
    assert variance == pytest.approx(0.5e-22 * (40e-15 * 1.2 / 2e-3) / 1e-6, rel=1e-3)

    with pytest.raises(noise.NoiseError):
        noise.edge_noise(tmp_path, "pfd_fall", 1.2, 1, np.array([1e4]))
    edge_log(tmp_path / "run.log", "pfd_rise", ["i(vhold_up) = garbled"])
    with pytest.raises(noise.NoiseError):
        noise.edge_noise(tmp_path, "pfd_rise", 1.2, 1, np.array([1e4]))


def test_a_differential_edge_takes_the_difference_of_both_currents(tmp_path):
    frequency = np.logspace(3, 10, 22)
    admittance = np.abs(1e-3 + 2j * np.pi * frequency * 40e-15)
    density = np.full_like(frequency, 1e-11)
    write_noise_raw(tmp_path / "div1.raw", frequency, density, density / admittance)
    edge_log(tmp_path / "run.log", "div1", ["i(vhold_div1p) = 2.0e-04", "i(vhold_div1n) = -2.0e-04"])
    both, _ = noise.edge_noise(tmp_path, "div1", 0.6, 1, np.array([1e4]), differential=True)
    assert both == pytest.approx(0.5e-22 * (40e-15 * 0.6 / 8e-4) / 16e-8, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.edge_noise(tmp_path, "div1", 0.6, 1, np.array([1e4]))


# Spectra on disk

def test_a_spectrum_is_squared_from_its_density(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5])
    write_noise_raw(tmp_path / "n.raw", frequency, np.array([2e-9, 1e-9, 1e-9]))
    found, output, _ = noise.noise_spectrum(tmp_path / "n.raw")
    assert np.allclose(found, frequency)
    assert np.allclose(output, [4e-18, 1e-18, 1e-18])


def test_a_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.noise_spectrum(tmp_path / "absent.raw")
    write_noise_raw(tmp_path / "wrong.raw", [1e3, 1e4], [1e-9, 1e-9], names=("onoise_total", "inoise_total"))
    with pytest.raises(MeasureError):
        noise.noise_spectrum(tmp_path / "wrong.raw")
    write_noise_raw(tmp_path / "cut.raw", [1e3, 1e4, 1e5], [1e-9, 1e-9, 1e-9])
    text = (tmp_path / "cut.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[:len(text) * 3 // 4])
    with pytest.raises(MeasureError):
        noise.noise_spectrum(tmp_path / "cut.raw")
    write_noise_raw(tmp_path / "falling.raw", [1e4, 1e3, 1e5], [1e-9, 1e-9, 1e-9])
    with pytest.raises(MeasureError):
        noise.noise_spectrum(tmp_path / "falling.raw")


def test_ngspice_writes_a_resistor_as_4ktr(tmp_path):
    deck = ["* resistor noise", noise.hold("node", 0.0), "r1 node 0 10k", *noise.sense("node"), ".temp 27",
            ".control", "set filetype=ascii", *noise.noise_commands("sense_node", "node", "dec 1 1e3 1e4", "r.raw"),
            ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    print("running ngspice on a 10 kohm resistor")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    _, output, referred = noise.noise_spectrum(tmp_path / "r.raw")
    assert output == pytest.approx(np.full(2, 4 * BOLTZMANN * 300.15 / 1e4), rel=1e-4)
    assert referred == pytest.approx(output / 1e-8, rel=1e-4)


class RingCase:
    """The fields of a ring run that ring_noise reads."""

    def __init__(self):
        grid = np.arange(20) / 20
        self.sensitivity = noise.Sensitivity(grid, 2e13 * np.cos(2 * np.pi * grid), np.zeros(1), np.zeros(1),
                                             1 / 3e9, 0.0)


def write_ring_spectra(folder, difference=math.sqrt(2), skip=None):
    frequency = np.logspace(3, 10, 22)
    for kind, scale in (("p", 1.0), ("d", difference)):
        for phase in range(noise.PHASES):
            if (kind, phase) != skip:
                write_noise_raw(folder / f"ring_{kind}{phase}.raw", frequency, np.full_like(frequency, scale * 1e-11))


def test_ring_noise_of_uncorrelated_nodes_matches_the_closed_form(tmp_path):
    write_ring_spectra(tmp_path)
    case = RingCase()
    print("1e-22 A^2/Hz into s1p and s1n alone, 2e-22 into their difference")
    phase, _ = noise.ring_noise(tmp_path, case, np.array([1e6]), 3e9)

    # three stages of two uncorrelated nodes, the ISF of s1n half a cycle on
    expected = 3 * 2 * np.mean(case.sensitivity.on_grid() ** 2) * 1e-22 / (2 * math.pi * 1e6) ** 2
    assert phase[0] == pytest.approx(expected, rel=1e-6)


def test_ring_noise_of_one_current_into_both_nodes_cancels(tmp_path):
    write_ring_spectra(tmp_path, difference=0.0)
    phase, _ = noise.ring_noise(tmp_path, RingCase(), np.array([1e6]), 3e9)
    assert phase[0] == pytest.approx(0.0, abs=1e-15)


def test_ring_noise_fails_on_a_missing_spectrum(tmp_path):
    write_ring_spectra(tmp_path, skip=("d", 3))
    with pytest.raises(MeasureError):
        noise.ring_noise(tmp_path, RingCase(), np.array([1e6]), 3e9)


# Netlists and records

CELL = """* cell
.subckt thing a b
+ c vdd
xq a inner c vdd npn13G2 Nx=1
r1 inner b 1k
.ends
"""


def test_expose_adds_internal_nodes_as_ports():
    text = noise.expose(CELL, "thing", ("inner",), "thing_nodes")
    assert text.splitlines()[0] == ".subckt thing_nodes a b c vdd inner"
    assert "r1 inner b 1k" in text and text.rstrip().endswith(".ends")
    with pytest.raises(noise.NoiseError):
        noise.expose(CELL, "thing", ("absent",), "thing_nodes")
    with pytest.raises(noise.NoiseError):
        noise.expose(CELL, "other", ("inner",), "other_nodes")


def test_an_estimate_reads_back_and_a_garbled_one_fails(tmp_path):
    f = np.logspace(4, 7, 5)
    result = noise.Estimate("ss_hot", 3e9, f, {"ring": np.full(5, -100.0), "total": np.full(5, -99.0)},
                            {"ring": 1.0, "total": 1.2}, 1.2, 1.1, run="a test case")
    result.write(tmp_path)
    data, frequencies, psd = noise.read_estimate(tmp_path)
    assert data["corner"] == "ss_hot" and data["run"] == "a test case" and data["jitter_rms_ps"] == pytest.approx(1.2)
    assert np.allclose(frequencies, f) and np.allclose(psd["total"], -99.0)
    (tmp_path / "phase_noise.csv").write_text("frequency_hz,ring_dbc\n1e4,x\n")
    with pytest.raises(noise.NoiseError):
        noise.read_estimate(tmp_path)
    (tmp_path / "estimate.json").write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(noise.NoiseError):
        noise.read_estimate(tmp_path)


def test_inputs_without_the_reset_pulse_fail(tmp_path):
    (tmp_path / "inputs.json").write_text(json.dumps({"corner": "tt", "vdd": 3.3, "vdd_logic": 1.2, "temp": 27,
                                                      "cpu_s": {}}))
    with pytest.raises(noise.NoiseError):
        noise.read_inputs(tmp_path)
    with pytest.raises(noise.NoiseError):
        noise.read_inputs(tmp_path / "absent")


def test_the_kick_plan_stays_within_twenty_to_fifty_kicks():
    times, charges = noise.kick_plan(1 / 3e9)
    assert 20 <= len(times) <= 50
    assert np.all(np.diff(times) >= noise.KICK_PERIODS / 3e9 * (1 - 1e-9))
    assert set(np.round(charges / noise.KICK_CHARGE, 6)) == {1.0, 2.0}


def test_kit_header_gives_the_temperature():
    assert noise.header_temperature(kit.header("ss_hot")) == pytest.approx(125)
