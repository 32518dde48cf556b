"""Tap table of tspc_divm"""

import itertools

import pytest

# Enable of each tap by M: 1 on, 0 off, "low" only while q1 is low
TAPS = {4: (1, 0, 0), 5: (1, 1, 0), 6: ("low", 1, 0), 7: ("low", 1, 1), 8: ("low", "low", 1)}
RESET = (1, 0, 0, 0)


def step(state, modulus, taps=TAPS):
    q1, q2, q3, q4 = state
    enables = [(not q1) if enable == "low" else bool(enable) for enable in taps[modulus]]
    next_q1 = int(not any(tap and enable for tap, enable in zip((q2, q3, q4), enables)))
    return (next_q1, q1, q2, q3)


def run(state, modulus, count, taps=TAPS):
    states = []
    for _ in range(count):
        state = step(state, modulus, taps)
        states.append(state)
    return states


def cycle(modulus, taps=TAPS):
    return set(run(run(RESET, modulus, 40, taps)[-1], modulus, 20, taps))


def rises(states):
    return [index + 1 for index in range(1, len(states)) if states[index][0] and not states[index - 1][0]]


@pytest.mark.parametrize("modulus", sorted(TAPS))
def test_first_rise_and_period_from_reset(modulus):
    print(f"M = {modulus}: from reset")
    edges = rises([RESET] + run(RESET, modulus, 40))
    assert edges[0] - 1 == modulus
    assert {b - a for a, b in zip(edges, edges[1:])} == {modulus}


@pytest.mark.parametrize("modulus", sorted(TAPS))
def test_every_state_returns_to_the_counting_cycle(modulus):
    print(f"M = {modulus}: from all 16 states")
    counting = cycle(modulus)
    for state in itertools.product((0, 1), repeat=4):
        assert run(state, modulus, 40)[-1] in counting, state


def test_ungated_even_ring_keeps_a_parasitic_cycle():
    # a plain twisted ring of three flops for M = 6 never leaves 010 and 101
    plain = {**TAPS, 6: (0, 1, 0)}
    assert run((0, 1, 0, 0), 6, 40, plain)[-1] not in cycle(6, plain)


def test_swapped_gating_fails():
    swapped = {**TAPS, 8: ("low", 1, "low")}
    with pytest.raises(AssertionError):
        edges = rises([RESET] + run(RESET, 8, 40, swapped))
        assert edges[0] - 1 == 8 and {b - a for a, b in zip(edges, edges[1:])} == {8}
