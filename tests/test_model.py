"""Sampled loop model"""

import math

import numpy as np
import pytest

from errclk import model
from errclk.model import (Blocks, Controls, Curve, Loop, LoopPoint, ModelError, RingTable, lock_point, lock_state,
                          relock_case, settle_time, step_error_pct)

F_REF = 125e6
PERIOD = 1 / F_REF
VOLTS = np.linspace(0.3, 3.0, 109)
K_I, K_P = -718e6, -366e6
BAND_0, BAND_STEP = 1.0e9, 0.214e9


def flat(up, dn=None, idle=0.0):
    return Curve(VOLTS, np.full_like(VOLTS, up), np.full_like(VOLTS, up if dn is None else dn),
                 np.full_like(VOLTS, idle))


def linear_ring(k_i=K_I, k_p=K_P):
    """A table of a ring whose frequency is BAND_0 + band * BAND_STEP + k_i x_i + k_p x_p."""
    def linear(band, vi, vp):
        return BAND_0 + band * BAND_STEP + k_i * (vi - 1.65) + k_p * (vp - 1.65)
    return RingTable.sample(linear)


def linear_blocks(i_i=5e-6, i_p=92e-6, c_i=20e-12, r_p=2e3, c_p=4e-12, z_vmid=22.0, latency=0.5e-9,
                  pulse=0.37e-9, leakage=1e-12, st=None, prop=None, ring=None, restart=30e-9, lag=0.655e-9,
                  lead=0.715e-9):
    """Blocks of a linear charge-pump PLL: constant pump currents a unit of M, a linear ring."""
    return Blocks(corner="tt", vdd=3.3, vmid=1.65,
                  pump_st=st or {m: flat(m * i_i) for m in model.M_VALUES},
                  pump_prop=prop or {m: flat(m * i_p) for m in model.M_VALUES},
                  c_i=c_i, r_p=r_p, c_p=c_p, z_vmid=([1e3, 1e9], [complex(z_vmid), complex(z_vmid)]),
                  ring=ring or linear_ring(), divider_latency_s=latency, reset_pulse_s=pulse, phase_good_lag_s=lag,
                  phase_good_lead_s=lead, leakage_a=leakage, wake_restart_s=restart)


def band_for(blocks, n):
    return min(range(32), key=lambda band: abs(blocks.ring.frequency(band, 1.65, 1.65) - n * F_REF))


# Linearised loop against closed forms

def second_order(point):
    """Crossover in Hz and margin in degrees of L = a/s (1 + w_z/s) with the latency as a delay."""
    a = point.i_p * -point.k_p * point.r_p / point.n
    w_z = point.i_i * point.k_i / (point.c_i * point.i_p * point.k_p * point.r_p)
    w_c = math.sqrt((a ** 2 + math.sqrt(a ** 4 + 4 * a ** 2 * w_z ** 2)) / 2)
    margin = math.degrees(math.atan(w_c / w_z) - w_c * point.latency_s)
    return w_c / (2 * math.pi), margin, w_z / (2 * math.pi)


@pytest.mark.parametrize("n", [16, 24, 32])
def test_continuous_loop_matches_the_second_order_closed_form(n):
    blocks = linear_blocks(c_p=1e-18, z_vmid=0.0)
    point = lock_point(blocks, n, band_for(blocks, n))
    crossover, margin, zero = second_order(point)
    print(f"N {n}: crossover {crossover / 1e6:.3f} MHz, margin {margin:.2f} deg, zero {zero / 1e6:.3f} MHz")
    assert point.crossover_hz(sampled=False) == pytest.approx(crossover, rel=1e-4)
    assert point.phase_margin_deg(sampled=False) == pytest.approx(margin, abs=0.02)
    assert point.zero_hz() == pytest.approx(zero, rel=1e-6)


def test_plan_loop_gives_the_planned_crossover_and_zero():
    # Typical figures of the plan: I_P 6 x 92 uA, I_I 6 x 5 uA, R_P 2 kohm, C_I 20 pF
    blocks = linear_blocks(c_p=1e-18, z_vmid=0.0)
    point = lock_point(blocks, 24, band_for(blocks, 24))
    assert point.zero_hz() == pytest.approx(30e-6 * 718e6 / (2 * math.pi * 20e-12 * 552e-6 * 366e6 * 2e3), rel=1e-6)
    assert 0.40e6 < point.zero_hz() < 0.44e6
    assert 2.6e6 < point.crossover_hz(sampled=False) < 3.0e6


def test_pump_current_moves_crossover_and_zero_each_way():
    base = lock_point(linear_blocks(), 24, 9)
    double_prop = lock_point(linear_blocks(i_p=184e-6), 24, 9)
    double_int = lock_point(linear_blocks(i_i=10e-6), 24, 9)
    assert double_prop.crossover_hz() > 1.7 * base.crossover_hz()
    assert double_prop.zero_hz() == pytest.approx(base.zero_hz() / 2, rel=1e-6)
    assert double_int.zero_hz() == pytest.approx(2 * base.zero_hz(), rel=1e-6)
    assert double_int.phase_margin_deg() < base.phase_margin_deg() - 5


def test_sampled_double_integrator_matches_its_z_transform():
    # Impulses into 1/s^2 sampled at T give K T^2 / (4 sin^2(w T / 2)), with no phase added
    point = LoopPoint(n=24, band=9, vi=1.65, vp=1.65, i_i=30e-6, i_p=0.0, k_i=K_I, k_p=K_P, r_p=2e3, c_p=4e-12,
                      c_i=20e-12, z_vmid=0.0, latency_s=0.0)
    gain = 30e-6 * -K_I / (24 * 20e-12)
    for f in (0.3e6, 3e6, 30e6):
        expected = -gain * PERIOD ** 2 / (4 * math.sin(math.pi * f * PERIOD) ** 2)
        assert point.open_loop(f) == pytest.approx(expected, rel=1e-4)
        assert point.open_loop(f, sampled=False) == pytest.approx(-gain / (2 * math.pi * f) ** 2, rel=1e-9)


def test_sampling_and_the_third_pole_cost_margin():
    blocks = linear_blocks()
    point = lock_point(blocks, 24, 9)
    bare = lock_point(linear_blocks(c_p=1e-18, z_vmid=0.0), 24, 9)
    assert point.phase_margin_deg() < point.phase_margin_deg(sampled=False)
    assert point.phase_margin_deg(sampled=False) < bare.phase_margin_deg(sampled=False) - 3


def test_bandwidth_exceeds_crossover_and_the_closed_loop_is_unity_below():
    point = lock_point(linear_blocks(), 24, 9)
    assert point.crossover_hz() < point.bandwidth_hz() < 2 * point.crossover_hz()
    assert abs(point.closed_loop(1e4)) == pytest.approx(1, abs=1e-3)
    assert abs(point.from_reference(1e4)) == pytest.approx(24, rel=1e-3)
    assert abs(point.from_vco(1e4)) < 1e-3
    assert abs(point.from_vco(50e6)) == pytest.approx(1, abs=0.1)


def test_injected_currents_have_the_sign_of_the_gains():
    point = lock_point(linear_blocks(), 24, 9)
    # A current into v_p lowers the frequency, so the output phase lags: -90 degrees and below
    low = 1e3
    assert np.angle(point.from_prop_current(low) * 1j) < 0
    assert abs(point.from_int_current(low)) > 0
    assert point.from_prop_current(low).real < 0


# Lock point

@pytest.mark.parametrize("up, dn", [(66e-6, 60e-6), (60e-6, 66e-6)])
def test_static_error_balances_the_integral_charge_both_ways(up, dn):
    blocks = linear_blocks(st={m: flat(up, dn) for m in model.M_VALUES})
    point = lock_point(blocks, 24, 9)
    pulse = blocks.reset_pulse_s
    expected = pulse * (dn - up) / dn if up > dn else pulse * (dn - up) / up
    assert point.static_error_s == pytest.approx(expected, rel=1e-6)
    assert np.sign(point.static_error_s) == np.sign(dn - up)


def test_lock_point_runs_the_band_at_n_times_the_reference():
    blocks = linear_blocks()
    for n in (16, 20, 24, 28, 32):
        band = band_for(blocks, n)
        point = lock_point(blocks, n, band)
        assert blocks.ring.frequency(band, point.vi, point.vp) == pytest.approx(n * F_REF, abs=1e3)


def test_lock_point_refuses_a_band_that_cannot_reach():
    with pytest.raises(ModelError):
        lock_point(linear_blocks(), 32, 0)
    with pytest.raises(ModelError):
        lock_point(linear_blocks(), 18, 5)


def test_self_tracking_current_against_the_constant_pump():
    centre, floor = 1.65, 30e-6
    shape = floor * (1 + (VOLTS - centre) ** 2 / 0.36)
    curves = {m: Curve(VOLTS, shape * m / 6, shape * m / 6, np.zeros_like(VOLTS)) for m in model.M_VALUES}
    blocks = linear_blocks(st=curves)
    band = 8
    tracking = lock_point(blocks, 24, band)
    constant = lock_point(blocks, 24, band, self_tracking=False)
    same = lock_point(blocks, 24, band, self_tracking=False, constant_at=tracking.vi)
    offset = tracking.vi - centre
    assert abs(offset) > 0.1
    assert tracking.i_i == pytest.approx(floor * (1 + offset ** 2 / 0.36), rel=1e-3)
    assert constant.i_i == pytest.approx(floor, rel=1e-2)
    assert same.i_i == pytest.approx(tracking.i_i, rel=1e-9)


# Time-domain loop

def run_step(blocks, n, band, error, cycles):
    loop = Loop(blocks)
    loop.state = lock_state(blocks, n, band)
    controls = loop.state.controls
    loop.place_next_fb(error)
    return [loop.step(controls).phase_error_s for _ in range(cycles)]


def test_time_domain_step_follows_the_continuous_second_order_loop():
    # A slow loop, a fiftieth of the reference at crossover, so that sampling plays no part
    blocks = linear_blocks(i_p=12e-6, i_i=0.3e-6, c_p=1e-18, z_vmid=0.0, pulse=0.1e-9)
    point = lock_point(blocks, 24, 9)
    a = point.i_p * -point.k_p * point.r_p / point.n
    w_z = 2 * math.pi * point.zero_hz()
    w_n = math.sqrt(a * w_z)
    zeta = a / (2 * w_n)
    w_d = w_n * math.sqrt(1 - zeta ** 2)
    step = 0.2e-9
    errors = run_step(blocks, 24, 9, step, 800)
    times = np.arange(len(errors)) * PERIOD
    expected = step * np.exp(-zeta * w_n * times) * (np.cos(w_d * times) - zeta * w_n / w_d * np.sin(w_d * times))
    print(f"zeta {zeta:.3f}, worst difference {np.max(np.abs(np.array(errors) - expected)) / step * 100:.2f} %")
    assert 0.5 < zeta < 0.9
    assert np.max(np.abs(np.array(errors) - expected)) < 0.03 * step


def test_time_domain_holds_the_static_error():
    blocks = linear_blocks(st={m: flat(m * 5.5e-6, m * 5e-6) for m in model.M_VALUES})
    errors = run_step(blocks, 24, 9, lock_point(blocks, 24, 9).static_error_s, 400)
    assert errors[-1] == pytest.approx(lock_point(blocks, 24, 9).static_error_s, abs=0.5e-12)


def test_a_larger_step_takes_longer_to_settle():
    blocks = linear_blocks()
    small, large = (run_step(blocks, 24, 9, error, 300) for error in (0.2e-9, 0.8e-9))
    times = np.arange(300) * PERIOD
    assert settle_time(times, small, 20e-12) < settle_time(times, large, 20e-12)


@pytest.mark.parametrize("leakage", [5e-9, -5e-9])
def test_standby_droops_by_the_leakage(leakage):
    blocks = linear_blocks(leakage=leakage)
    loop = Loop(blocks)
    loop.state = lock_state(blocks, 24, 9)
    start = loop.state.vi
    standby = Controls(band=9, msel=2, **model.STANDBY_CONTROLS)
    for _ in range(2500):
        cycle = loop.step(standby)
    assert cycle.f_vco == 0 and cycle.fb_edges == [] and cycle.phase_error_s is None
    # The pumps stop on the falling edge of the first standby cycle, half a cycle in
    assert loop.state.vi - start == pytest.approx(-leakage * (2500 - 0.5) * PERIOD / 20e-12, rel=1e-6)


def test_feedback_divides_by_n_and_fb2_by_two():
    # A 10 % pump mismatch holds the fb edge 37 ps late, clear of the cycle boundary
    blocks = linear_blocks(st={m: flat(m * 5e-6, m * 5.5e-6) for m in model.M_VALUES})
    loop = Loop(blocks)
    loop.state = lock_state(blocks, 32, band_for(blocks, 32))
    controls = loop.state.controls
    cycles = [loop.step(controls) for _ in range(100)]
    assert all(len(cycle.fb_edges) == 1 for cycle in cycles)
    assert all(cycle.phase_error_s == pytest.approx(37e-12, abs=1e-12) for cycle in cycles)
    assert sum(len(cycle.fb2_edges) for cycle in cycles) == 50
    levels = [level for cycle in cycles for _, level in cycle.fb2_levels]
    assert levels == [1, 0] * 50 or levels == [0, 1] * 50
    assert all(cycle.f_vco == pytest.approx(32 * F_REF, rel=1e-3) for cycle in cycles)


@pytest.mark.parametrize("error, good", [(0.45e-9, 1), (0.55e-9, 0), (-0.75e-9, 1), (-0.85e-9, 0), (0.0, 1)])
def test_phase_good_follows_the_pfd_window(error, good):
    # a window of 0.5 ns for a late fb and 0.8 ns for an early one, so a swap fails both ends
    print(f"model: phase_good of a pair {error * 1e9:+.2f} ns apart, window -0.8 to 0.5 ns")
    blocks = linear_blocks(lag=0.5e-9, lead=0.8e-9)
    loop = Loop(blocks)
    loop.state = lock_state(blocks, 24, 9)
    loop.place_next_fb(error)
    cycle = loop.step(loop.state.controls)
    assert cycle.phase_error_s == pytest.approx(error, abs=20e-12)
    assert cycle.phase_good == good


def test_phase_good_is_set_while_the_pfd_is_in_reset():
    # The PFD's reset clears its lag and lead flops, while a running PFD that compares no pair
    # leaves its lag flop set
    print("model: phase_good over a reference edge in reset, and over a cycle with no fb edge")
    blocks = linear_blocks()
    loop = Loop(blocks)
    loop.state = lock_state(blocks, 24, 9)
    running = loop.state.controls
    held = Controls(**{**vars(running), "pfd_rst": 1})
    assert loop.step(held).phase_good == 1
    cycle = loop.step(held)
    assert cycle.phase_good == 1 and cycle.phase_error_s is None
    stopped = Controls(**{**vars(running), "ring_en": 0, "div_rst_n": 0})
    loop.step(stopped)
    cycle = loop.step(stopped)
    assert cycle.phase_good == 0 and cycle.phase_error_s is None


def test_blocks_without_a_phase_good_window_give_no_phase_good():
    print("model: Blocks with no window compare pairs but leave phase_good unknown; half a window is refused")
    blocks = linear_blocks(lag=None, lead=None)
    loop = Loop(blocks)
    loop.state = lock_state(blocks, 24, 9)
    loop.place_next_fb(0.1e-9)
    cycle = loop.step(loop.state.controls)
    assert cycle.phase_error_s == pytest.approx(0.1e-9, abs=20e-12) and cycle.phase_good is None
    for lag, lead in ((0.5e-9, None), (None, 0.5e-9)):
        with pytest.raises(ModelError, match="both"):
            linear_blocks(lag=lag, lead=lead)
    with pytest.raises(ModelError):
        linear_blocks(lag=-0.5e-9, lead=0.5e-9)


def test_dividers_wait_n_ring_cycles_after_release():
    blocks = linear_blocks(restart=0.0)
    loop = Loop(blocks)
    band = band_for(blocks, 16)
    controls = Controls(band=band, msel=0, ring_en=1, pump_en=0, int_iso=1, div_rst_n=0, pfd_rst=1)
    loop.step(controls)
    assert loop.step(controls).fb_edges == []
    released = Controls(band=band, msel=0, ring_en=1, pump_en=0, int_iso=1, div_rst_n=1, pfd_rst=1)
    edges = []
    for cycle in range(4):
        edges += [cycle * PERIOD + time for time in loop.step(released).fb_edges]
    period = 1 / blocks.ring.frequency(band, 1.65, 1.65)
    assert edges[0] < 16 * period + blocks.divider_latency_s + 1e-15
    assert edges[0] > 15 * period + blocks.divider_latency_s
    assert np.diff(edges) == pytest.approx(16 * period, rel=1e-9)


def test_ring_restarts_after_the_restart_time():
    blocks = linear_blocks(restart=12e-9)
    loop = Loop(blocks)
    controls = Controls(band=9, msel=2, ring_en=1, div_rst_n=0)
    assert loop.step(controls).f_vco == 0
    assert loop.step(controls).f_vco > 2e9


# Relock case

def test_relock_starts_from_the_given_error():
    centre, floor = 1.65, 30e-6
    shape = floor * (1 + (VOLTS - centre) ** 2 / 0.36)
    curves = {m: Curve(VOLTS, shape * m / 6, shape * m / 6, np.zeros_like(VOLTS)) for m in model.M_VALUES}
    blocks = linear_blocks(st=curves, leakage=2e-9)
    time, times, errors = relock_case(blocks, 24, 8, 1.0e-9)
    assert errors[0] == pytest.approx(1.0e-9, abs=30e-12)
    assert times[0] == pytest.approx(5 * PERIOD, rel=1e-9)
    assert time is not None and 0.1e-6 < time < 1.5e-6


def test_relock_against_flat_pumps_matches_the_self_tracking_loop():
    # With pump_st flat the constant pump at the lock-point current is the same loop
    blocks = linear_blocks(leakage=2e-9)
    tracking = relock_case(blocks, 24, 9, 1.0e-9)
    constant = relock_case(blocks, 24, 9, 1.0e-9, self_tracking=False)
    assert constant[0] == pytest.approx(tracking[0], abs=1e-12)
    assert constant[2] == pytest.approx(tracking[2], abs=1e-15)


# Judgements

def test_settle_time_takes_the_last_entry_into_the_band():
    times = np.arange(8.0)
    errors = [9, -6, 4, 1, -3, 0.5, 0.2, -0.1]
    assert settle_time(times, errors, 1.0) == 5.0
    assert settle_time(times, errors, 3.0) == 3.0
    assert settle_time(times, errors[:-1] + [2.0], 1.0) is None
    with pytest.raises(ModelError):
        settle_time(times, errors[:-1], 1.0)
    with pytest.raises(ModelError):
        settle_time(times, errors[:-1] + [float("nan")], 1.0)


def test_step_error_is_the_largest_difference_either_way():
    first = np.linspace(500e-12, 0, 20)
    second = first.copy()
    second[7] += 60e-12
    second[3] -= 20e-12
    assert step_error_pct(first, second, 500e-12) == pytest.approx(12.0)
    assert step_error_pct(second, first, 500e-12) == pytest.approx(12.0)
    assert step_error_pct(first, second[:15], -500e-12) == pytest.approx(12.0)
    with pytest.raises(ModelError):
        step_error_pct(first[:5], second, 500e-12)
    with pytest.raises(ModelError):
        step_error_pct(first, [None] * 20, 500e-12)


# Inputs

def linear(band, vi, vp):
    return BAND_0 + band * BAND_STEP + K_I * (vi - 1.65) + K_P * (vp - 1.65)


def paired_ring(n, band, k_i=1.1 * K_I, k_p=0.9 * K_P, offset=0.0, vp_levels=model.V_WINDOW):
    """A linear table whose margin rows at N take a pair with gains of their own, centred offset from lock."""
    table = RingTable.sample(linear, vp_levels=vp_levels)
    vi = 1.65 + (n * F_REF - linear(band, 1.65, 1.65)) / K_I + offset
    f = linear(band, vi, 1.65)
    pair = model.RingPair(n=n, band=band, vi=vi, vp=1.65, vi_low=vi - 0.05, vi_high=vi + 0.05,
                          f_vi_low=f - 0.05 * k_i, f_vi_high=f + 0.05 * k_i, vp_low=1.6, vp_high=1.7,
                          f_vp_low=f - 0.05 * k_p, f_vp_high=f + 0.05 * k_p)
    return RingTable(1.65, 1.65, table.runs, [pair], [n])


def test_margin_rows_take_their_gains_from_the_pair():
    blocks = linear_blocks()
    band = band_for(blocks, 32)
    plain = lock_point(blocks, 32, band)
    assert plain.gain_source == "table"
    assert plain.k_i == pytest.approx(K_I, rel=1e-9) and plain.k_p == pytest.approx(K_P, rel=1e-9)
    paired = lock_point(linear_blocks(ring=paired_ring(32, band)), 32, band)
    assert paired.gain_source == "pair"
    assert paired.k_i == pytest.approx(1.1 * K_I, rel=1e-9) and paired.k_p == pytest.approx(0.9 * K_P, rel=1e-9)
    assert paired.vi == pytest.approx(plain.vi, abs=1e-6)
    assert paired.crossover_hz() < plain.crossover_hz()

    # Other N read the table's slopes, even with the pair there
    other = lock_point(linear_blocks(ring=paired_ring(32, band)), 24, band_for(blocks, 24))
    assert other.gain_source == "table"


@pytest.mark.parametrize("offset", [0.04, -0.04])
def test_a_margin_row_refuses_a_pair_away_from_its_lock_point(offset):
    blocks = linear_blocks()
    band = band_for(blocks, 16)
    with pytest.raises(ModelError, match="from the lock point"):
        lock_point(linear_blocks(ring=paired_ring(16, band, offset=offset)), 16, band)
    lock_point(linear_blocks(ring=paired_ring(16, band, offset=offset / 4)), 16, band)


def test_a_margin_row_without_its_pair_fails():
    blocks = linear_blocks()
    band = band_for(blocks, 16)
    with pytest.raises(ModelError, match="no pair"):
        lock_point(linear_blocks(ring=paired_ring(16, band + 1)), 16, band)


def test_a_lock_point_outside_the_table_fails():
    # Band 9 run at vmid alone, band 10 along both voltages
    runs = [(9, None, None, linear(9, 1.65, 1.65)), (10, None, None, linear(10, 1.65, 1.65))]
    runs += [(10, vi, None, linear(10, vi, 1.65)) for vi in model.V_WINDOW]
    runs += [(10, None, vp, linear(10, 1.65, vp)) for vp in model.V_WINDOW]
    blocks = linear_blocks(ring=RingTable(1.65, 1.65, runs))
    with pytest.raises(ModelError, match="outside the ring table"):
        lock_point(blocks, 24, 9)
    with pytest.raises(ModelError, match="outside the ring table"):
        lock_point(blocks, 24, 11)
    point = lock_point(blocks, 24, 10)
    assert blocks.ring.frequency(10, point.vi, point.vp) == pytest.approx(24 * F_REF, abs=1e3)


def test_relock_fails_where_v_p_leaves_the_table():
    # A 1 ns first error swings v_p by about 0.1 V, beyond runs 30 mV either side of vmid
    wide = linear_blocks(leakage=2e-9)
    narrow = linear_blocks(leakage=2e-9, ring=RingTable.sample(linear, vp_levels=(1.62, 1.68)))
    time, _, _ = relock_case(wide, 24, 9, 1.0e-9)
    assert time is not None
    with pytest.raises(ModelError, match="vp"):
        relock_case(narrow, 24, 9, 1.0e-9)

    # The same swing in a loop that reports nothing is held and counted
    loop = Loop(narrow)
    loop.state = lock_state(narrow, 24, 9)
    loop.place_next_fb(1.0e-9)
    for _ in range(20):
        loop.step(loop.state.controls)
    assert narrow.ring.outside["vp"] > 0


def test_curve_refuses_garbled_input():
    with pytest.raises(ModelError):
        Curve([1.0, 0.9, 1.2], [1e-6] * 3, [1e-6] * 3, [0.0] * 3)
    with pytest.raises(ModelError):
        Curve(VOLTS, -np.full_like(VOLTS, 1e-6), np.full_like(VOLTS, 1e-6), np.zeros_like(VOLTS))
    with pytest.raises(ModelError):
        Curve(VOLTS, np.full_like(VOLTS, 1e-6), np.full_like(VOLTS, 1e-6), np.zeros(3))
    with pytest.raises(ModelError):
        Curve(VOLTS, ["a"] * len(VOLTS), np.full_like(VOLTS, 1e-6), np.zeros_like(VOLTS))


def test_curve_minimum_and_currents():
    shape = 30e-6 * (1 + (VOLTS - 1.7) ** 2 / 0.36)
    curve = Curve(VOLTS, shape, 1.02 * shape, np.full_like(VOLTS, 1e-12))
    v_min, i_min = curve.minimum()
    assert v_min == pytest.approx(1.7, abs=0.02)
    assert i_min == pytest.approx(30.3e-6, rel=2e-3)
    assert curve.into_output(1.7, True, False) == pytest.approx(-30e-6, rel=1e-3)
    assert curve.into_output(1.7, False, True) == pytest.approx(30.6e-6, rel=1e-3)
    assert curve.into_output(1.7, True, True) == pytest.approx(0.6e-6, rel=1e-2)
    assert curve.into_output(1.7, False, False) == 1e-12


def test_blocks_round_trip_through_json(tmp_path):
    blocks = linear_blocks()
    path = tmp_path / "blocks.json"
    blocks.to_json(path)
    again = Blocks.from_json(path)
    assert again.c_i == blocks.c_i and again.corner == "tt"
    assert (again.phase_good_lag_s, again.phase_good_lead_s) == (0.655e-9, 0.715e-9)
    assert again.ring.frequency(7, 1.3, 1.9) == blocks.ring.frequency(7, 1.3, 1.9)
    assert again.pump_st[6].sink(1.65) == blocks.pump_st[6].sink(1.65)
    assert again.vmid_impedance(1e6) == blocks.vmid_impedance(1e6)


@pytest.mark.parametrize("damage", ["missing", "garbled", "extra", "short_curve", "bad_m", "not_json", "ring_fit",
                                    "ring_run", "ring_missing", "no_lead", "negative_lag", "first_error"])
def test_blocks_json_refuses_damage(tmp_path, damage):
    import json
    path = tmp_path / "blocks.json"
    linear_blocks().to_json(path)
    data = json.loads(path.read_text())
    if damage == "missing":
        del data["leakage_a"]
    elif damage == "garbled":
        data["c_i"] = "twenty picofarad"
    elif damage == "extra":
        data["c_x"] = 1.0
    elif damage == "short_curve":
        data["pump_st"]["6"]["up"] = data["pump_st"]["6"]["up"][:-1]
    elif damage == "bad_m":
        data["pump_prop"]["9"] = data["pump_prop"].pop("8")
    elif damage == "ring_fit":
        data["ring"] = {"scale": 1.0, "knee": 0.8}
    elif damage == "ring_run":
        data["ring"]["runs"][3] = [3, 1.2, None, "fast"]
    elif damage == "ring_missing":
        del data["ring"]
    elif damage == "no_lead":
        del data["phase_good_lead_s"]
    elif damage == "negative_lag":
        data["phase_good_lag_s"] = -0.6e-9
    elif damage == "first_error":
        data["wake_first_error_s"] = 1e-9
    path.write_text("{" if damage == "not_json" else json.dumps(data))
    with pytest.raises(ModelError):
        Blocks.from_json(path)
    with pytest.raises(ModelError):
        Blocks.from_json(tmp_path / "absent.json")


def test_controls_refuse_values_out_of_range():
    assert Controls(band=31, msel=4).n == 32
    for bad in ({"band": 32}, {"msel": 5}, {"ring_en": 2}, {"pfd_rst": -1}, {"band": 3.0}, {"pump_en": True}):
        with pytest.raises(ModelError):
            Controls(**bad)
