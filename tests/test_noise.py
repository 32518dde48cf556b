"""Jitter estimate"""

import json
import math
import re
import subprocess

import numpy as np
import pytest

from errclk import kit, noise, start
from errclk import measure as waves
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


def kicked_sine(frequency, times, charges, isf, step=0.5e-12, extra=None):
    """A swing whose phase jumps by isf(phase) * charge at each kick, over a 2 ps ramp, plus any
    extra phase against time."""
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
    if extra is not None:
        phase = phase + extra(time)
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
    apart = (found.phases - np.array([where for where, _ in small]) + 0.5) % 1.0 - 0.5
    assert np.allclose(apart, 0.0, atol=2e-3)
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
    phases = np.arange(20) / 20
    isf = lambda x: 2e13 * np.cos(2 * np.pi * x) + 3e12  # noqa: E731
    base = dict(phases=phases, gain=isf(phases), period_s=1 / 3e9, residual_s=0.0)
    checks = np.array([0.03, 0.41, 0.77])
    print("double kicks 8 % larger than the small kicks' series at their own phases, then one off by 1e12")
    found = noise.Sensitivity(check_phases=checks, check_gain=1.08 * isf(checks), **base)
    assert found.ratio() == pytest.approx(1.08)
    assert found.linearity() == pytest.approx(0.08)
    assert found.scatter() == pytest.approx(0.0, abs=1e-9)
    shrunk = noise.Sensitivity(check_phases=checks, check_gain=0.92 * isf(checks), **base)
    assert shrunk.linearity() == pytest.approx(0.08)
    for index in (0, 2):
        gains = isf(checks)
        gains[index] += 1e12
        noisy = noise.Sensitivity(check_phases=checks, check_gain=gains, **base)
        residual = gains - noisy.ratio() * isf(checks)
        assert noisy.scatter() == pytest.approx(math.sqrt(np.mean(residual ** 2)) / noisy.rms())
        assert noisy.scatter() > 0.01


def test_a_double_kick_is_compared_at_its_own_phase():
    # The partner sits 0.08 of a cycle earlier, as with a ring 1.6 % off its planned period
    phases = (np.arange(20) * 0.37) % 1.0
    isf = lambda x: 3e13 * np.sin(2 * np.pi * x) + 1e13 * np.cos(4 * np.pi * x)  # noqa: E731
    checks = np.array([0.1, 0.3, 0.5, 0.7, 0.9]) + 0.08
    found = noise.Sensitivity(phases, isf(phases), checks, isf(checks), 1 / 3e9, 0.0)
    assert found.linearity() < 1e-9
    partners = isf(checks - 0.08)
    print(f"against the partners' own values the ratio would read {np.sum(isf(checks) * partners) / np.sum(partners ** 2):.3f}")
    assert abs(np.sum(isf(checks) * partners) / np.sum(partners ** 2) - 1) > 0.05


def test_the_widest_uncovered_stretch_of_the_cycle():
    found = noise.Sensitivity(np.array([0.9, 0.1, 0.2, 0.5]), np.ones(4), np.zeros(1), np.zeros(1), 1 / 3e9, 0.0)
    assert found.largest_gap() == pytest.approx(0.4)
    found = noise.Sensitivity(np.array([0.5, 0.1, 0.2, 0.95]), np.ones(4), np.zeros(1), np.zeros(1), 1 / 3e9, 0.0)
    assert found.largest_gap() == pytest.approx(0.45)


def test_too_few_small_kicks_for_the_series_fail():
    found = noise.Sensitivity(np.arange(5) / 5, np.ones(5), np.zeros(1), np.zeros(1), 1 / 3e9, 0.0)
    with pytest.raises(noise.NoiseError):
        found.rms()


def test_cubic_crossings_of_a_coarsely_sampled_edge():
    # 40 samples a period of a wave with a harmonic, whose zero crossings are known
    frequency = 3.1e9
    time = np.arange(0, 4e-9, 1 / (40 * 3e9))
    wave = np.sin(2 * np.pi * frequency * time) + 0.3 * np.sin(4 * np.pi * frequency * time + 0.7)
    fine = np.arange(0, 4e-9, 1e-15)
    exact = noise.crossings(fine, np.sin(2 * np.pi * frequency * fine) + 0.3 * np.sin(4 * np.pi * frequency * fine + 0.7))
    found = noise.crossings(time, wave)
    line = waves.edges(time, wave, 0.0)
    print(f"cubic off by {np.max(np.abs(found - exact[:len(found)])) * 1e15:.2f} fs, a line by "
          f"{np.max(np.abs(line - exact[:len(line)])) * 1e15:.0f} fs")
    assert len(found) == len(exact)
    assert np.max(np.abs(found - exact)) < 2e-15
    assert np.max(np.abs(line - exact)) > 10e-15
    falling = noise.crossings(time, wave, rising=False)
    assert np.all(np.abs(np.interp(falling, time, wave)) < 0.05) and len(falling) == len(found)


def test_bit_reversed_fractions():
    assert [noise.bit_reversed(index) for index in range(6)] == [0.0, 0.5, 0.25, 0.75, 0.125, 0.625]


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
    assert np.all(np.diff(times) >= (noise.KICK_PERIODS - 1) / 3e9 * (1 - 1e-9))
    assert set(np.round(charges / noise.KICK_CHARGE, 6)) == {1.0, 2.0}
    assert times[0] == pytest.approx(noise.START_TIME)


def test_the_kick_phases_cover_the_cycle_off_the_planned_period():
    period = 1 / 3e9
    times, charges = noise.kick_plan(period)
    small = charges < 1.5 * noise.KICK_CHARGE
    for offset in (-0.02, -0.01, 0.0, 0.004, 0.016, 0.02):
        phases = np.sort((times[small] / (period * (1 + offset))) % 1.0)
        gap = np.max(np.diff(np.concatenate([phases, phases[:1] + 1])))
        assert gap < 0.2, offset


def test_kit_header_gives_the_temperature():
    assert noise.header_temperature(kit.header("ss_hot")) == pytest.approx(125)


def test_the_last_kick_stops_its_window_before_the_tail_step():
    frequency = 3.0e9
    period = 1 / frequency
    times, charges = noise.kick_plan(period)
    step = times[-1] + 4.5 * period
    print("the ring 1 % faster from 4.5 periods after the last kick")
    time, swing, _ = kicked_sine(frequency, times, charges, lambda x: 1e13 + 0 * x,
                                 extra=lambda t: np.where(t > step, 2 * math.pi * 0.01 * frequency * (t - step), 0.0))
    clean = noise.sensitivity(time, swing, times, charges, period, last=step)
    spoilt = noise.sensitivity(time, swing, times, charges, period)
    assert clean.settling() < 0.02
    assert spoilt.settling() > 0.5


def test_capacitance_of_a_load_from_its_ac_run(tmp_path):
    frequency = np.logspace(9, 10, 4)
    current = 2e-4 + 2j * np.pi * frequency * 30e-15
    lines = ["Title: test case", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 3",
             f"No. Points: {len(frequency)}", "Variables:", "\t0\tfrequency\tfrequency", "\t1\ti(vhold_in)\tcurrent",
             "\t2\ti(vhold_inn)\tcurrent", "Values:"]
    for index, (f, i) in enumerate(zip(frequency, current)):
        lines += [f" {index}\t{f:.15e},0.0", f"\t{i.real:.15e},{i.imag:.15e}",
                  f"\t{-0.25 * i.real:.15e},{-0.25 * i.imag:.15e}"]
    (tmp_path / "input.raw").write_text("\n".join(lines) + "\n")
    print("30 fF behind 5 kohm, and the pair's other side taking a quarter of it back")
    assert noise.load_capacitance(tmp_path / "input.raw", "in") == pytest.approx(30e-15, rel=1e-6)
    assert noise.load_capacitance(tmp_path / "input.raw", "in", "inn") == pytest.approx(37.5e-15, rel=1e-6)
    with pytest.raises(MeasureError):
        noise.load_capacitance(tmp_path / "input.raw", "absent")
    with pytest.raises(MeasureError):
        noise.load_capacitance(tmp_path / "missing.raw", "in")


def test_an_edge_takes_its_load_on_its_node(tmp_path):
    frequency = np.logspace(3, 10, 22)
    admittance = np.abs(1e-3 + 2j * np.pi * frequency * 40e-15)
    density = np.full_like(frequency, 1e-11)
    write_noise_raw(tmp_path / "pfd_rise.raw", frequency, density, density / admittance)
    edge_log(tmp_path / "run.log", "pfd_rise", ["i(vhold_up) = -1.0e-03"])
    bare, _ = noise.edge_noise(tmp_path, "pfd_rise", 1.2, 1, np.array([1e4]))
    loaded, _ = noise.edge_noise(tmp_path, "pfd_rise", 1.2, 1, np.array([1e4]), load=40e-15)
    assert loaded == pytest.approx(2 * bare, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.edge_noise(tmp_path, "pfd_rise", 1.2, 1, np.array([1e4]), load=-1e-15)


def test_a_pump_adds_its_reference_through_its_own_gain(tmp_path):
    frequency = np.logspace(3, 9, 19)
    own = np.full_like(frequency, 2e-12)
    gain = 9.2
    print("a pump of 2 pA/rtHz whose reference of 0.5 pA/rtHz reaches the output 9.2 times")
    write_noise_raw(tmp_path / "both.raw", frequency, own, own / gain)
    found, psd = noise.pump_noise(tmp_path, "both", (frequency, np.full_like(frequency, 0.25e-24)))
    assert np.allclose(found, frequency)
    assert psd == pytest.approx(np.full_like(frequency, 4e-24 + gain ** 2 * 0.25e-24), rel=1e-9)
    write_noise_raw(tmp_path / "idle.raw", frequency, own, 0 * own)
    with pytest.raises(noise.NoiseError):
        noise.pump_noise(tmp_path, "idle", (frequency, np.full_like(frequency, 0.25e-24)))
    with pytest.raises(MeasureError):
        noise.pump_noise(tmp_path, "absent", (frequency, np.full_like(frequency, 0.25e-24)))


def test_bias_gen_alone_must_be_alive():
    point = type("Point", (), {"n": 24})()
    alive = noise.bias_currents("i(vhold_ist) = 5.9e-05\ni(vhold_iprop) = 6.1e-05\n", point)
    assert alive == {"ist": pytest.approx(5.9e-5), "iprop": pytest.approx(6.1e-5)}
    for log in ("i(vhold_ist) = 2e-11\ni(vhold_iprop) = 6e-05\n", "i(vhold_ist) = 6e-05\ni(vhold_iprop) = 2e-11\n",
                "i(vhold_ist) = 6e-05\n"):
        with pytest.raises(MeasureError):
            noise.bias_currents(log, point)


def top_instances(deck):
    """Subcircuit names of the instances outside every .subckt of a deck."""
    found, inside = [], False
    for line in deck.lower().splitlines():
        if line.startswith(".subckt"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif not inside and line.startswith("x"):
            found.append(line.split()[-1])
    return found


def test_the_noise_decks_hold_one_block_and_take_no_aid():
    header = kit.header("tt")
    cells = kit.cell_netlists(["bias_gen", "pump_st", "pump_prop", "loop_filter", "ring_osc", "ring_bias", "pfd",
                               "level_up", "cml_div2", "cml_to_cmos", "tspc_divm", "tspc_div2", "cml_outbuf"])
    point = type("Point", (), {"n": 24, "band": 9, "vi": 1.55, "vp": 1.65, "f_ref": 125e6})()
    levels = dict.fromkeys(noise.HELD_RING, np.full(noise.PHASES, 3.1))
    rises = dict.fromkeys(noise.transistors(cells), 2.0)
    run = noise.RingRun(None, 2e15, levels, 0.9, -25e-6, (3.3, 3.0), (3.3, 2.95), 1 / 3e9, rises)
    decks = {"ring_osc_nodes": noise.held_deck(header, cells, point, run), "ring_bias": noise.tail_deck(header, cells, point, run),
             "bias_gen": noise.bias_deck(header, cells, point, 3.3),
             "pump_st": noise.pump_deck(header, cells, point, 3.3, "st", 60e-6),
             "pump_prop": noise.pump_deck(header, cells, point, 3.3, "prop", 60e-6),
             "loop_filter": noise.filter_deck(header, cells, point, 1.65),
             "level_up": noise.level_deck(header, cells, 3.3, 1.2), "pfd_nodes": noise.pfd_deck(header, cells, 1.2),
             "cml_div2_nodes": noise.divider_deck(header, cells, run),
             "cml_to_cmos_nodes": noise.converter_deck(header, cells, 1.2),
             "cml_to_cmos": noise.converter_input_deck(header, cells, run),
             "tspc_divm": noise.counter_deck(header, cells, point, 1.2), "tspc_div2": noise.halver_deck(header, cells, 1.2)}
    for cell, deck in decks.items():
        assert top_instances(deck) == [cell], cell
        assert not re.search(r"(?im)^\.(nodeset|ic)\b|rshunt|gmin", deck), cell
    deck, *_ = noise.kick_deck(header, cells, point)
    assert "npower_up_steps" in deck and f"{start.READY + noise.START_TIME:.9e}" in deck


def test_the_divider_runs_from_the_logic_supply_in_both_divider_decks():
    print("checking that the kicked ring's load divider and the divider edge deck run out of reset")
    header = kit.header("tt")
    cells = kit.cell_netlists(["ring_osc", "ring_bias", "cml_div2", "cml_outbuf"])
    point = type("Point", (), {"n": 24, "band": 9, "vi": 1.55, "vp": 1.65, "f_ref": 125e6})()
    deck, *_ = noise.kick_deck(header, cells, point)
    lines = deck.splitlines()
    assert "xdiv outp outn vdd_logic divp divp divn vdd vdd_logic 0 cml_div2" in lines
    assert any(line.startswith("vlogic vdd_logic 0 pwl(0 0 ") for line in lines)

    run = noise.RingRun(None, 2e15, {}, 0.9, -25e-6, (3.3, 3.0), (3.3, 2.95), 1 / 3e9)
    lines = noise.divider_deck(header, cells, run).splitlines()
    assert "xdiv inp inn vdd_logic outp outp outn vdd vdd_logic 0 mp mn cml_div2_nodes" in lines
    assert "vlogic vdd_logic 0 {vdd_logic}" in lines
    exposed = next(line for line in lines if line.startswith(".subckt cml_div2_nodes"))
    assert exposed.split()[2:] == ["inp", "inn", "rst_n", "rest", "outp", "outn", "vdd", "vdd_logic", "vss", "mp", "mn"]


# Thermal nodes of the held ring

RING = """* ring
.subckt ring_osc a b c vss
X1 a b c vss npn13g2 nx=1
xq2 c b a vss npn13G2 Nx=1 dtemp=0
r1 a b 1k
.ends ring_osc
"""


def test_the_held_ring_holds_each_thermal_node_at_its_own_rise():
    print("checking the thermal holds of the held ring")
    assert noise.transistors(RING) == ["x1", "xq2"]
    text = noise.thermal_holds(RING, {"x1": 3.25, "xq2": 0.5})
    assert "X1 a b c vss thermal_X1 npn13g2_5t nx=1\nvtemp_X1 thermal_X1 0 dc 3.2500" in text
    assert "xq2 c b a vss thermal_xq2 npn13g2_5t Nx=1 dtemp=0\nvtemp_xq2 thermal_xq2 0 dc 0.5000" in text
    assert "r1 a b 1k" in text and not re.search(r"(?i)npn13g2\b(?!_5t)", text)


def test_a_missing_extra_or_undefined_temperature_fails():
    print("checking that the thermal holds refuse a bad set of temperatures")
    for rises in ({"x1": 3.0}, {"x1": 3.0, "xq2": 1.0, "x9": 1.0}, {"x1": 3.0, "xq2": math.nan}):
        with pytest.raises(noise.NoiseError):
            noise.thermal_holds(RING, rises)
    with pytest.raises(noise.NoiseError):
        noise.transistors("* ring\n.subckt ring_osc a b c vss\nX1 a b c\n+ vss npn13g2 nx=1\n.ends\n")
    with pytest.raises(noise.NoiseError):
        noise.transistors(RING.replace("ring_osc", "other"))


def test_the_kicked_ring_saves_the_thermal_node_of_every_ring_hbt():
    print("checking the kicked run's saves")
    header = kit.header("tt")
    cells = kit.cell_netlists(["ring_osc", "ring_bias", "cml_div2", "cml_outbuf"])
    point = type("Point", (), {"n": 24, "band": 9, "vi": 1.55, "vp": 1.65, "f_ref": 125e6})()
    deck, *_ = noise.kick_deck(header, cells, point)
    names = noise.transistors(cells)
    assert len(names) >= 6
    write = [line for line in deck.splitlines() if line.startswith("write kicks.raw")]
    assert len(write) == 1 and all(f"v(xosc.{name}.t)" in write[0].split() for name in names)
