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


# Start states of the bench

def tspc_bench():
    import importlib.util
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    sys.path.insert(0, str(root / "python"))
    spec = importlib.util.spec_from_file_location("tspc_bench", root / "benches" / "tspc" / "tspc.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_presets_put_each_flop_output_at_its_state():
    bench = tspc_bench()
    presets = bench.start_presets((0, 1, 0, 0), 1.2)
    print(presets)
    # q1 is true, q2 to q4 are stored inverted
    assert presets == {"xdivm.q1": 0.0, "xdivm.q2b": 0.0, "xdivm.q3b": 1.2, "xdivm.q4b": 1.2}
    assert bench.start_presets(None, 1.2) == {}


def test_a_flop_that_did_not_take_its_preset_fails():
    import numpy as np
    bench = tspc_bench()
    time = np.array([-1e-9, 0.0, 1e-9])
    data = {"time": time, "v(xdivm.q1)": np.full(3, 1.2), "v(xdivm.q2b)": np.full(3, 0.0),
            "v(xdivm.q3b)": np.full(3, 1.2), "v(xdivm.q4b)": np.full(3, 1.2)}
    bench.started_in(data, (1, 1, 0, 0), 1.2)
    with pytest.raises(bench.MeasureError):
        bench.started_in(data, (0, 1, 0, 0), 1.2)
    del data["v(xdivm.q4b)"]
    with pytest.raises(bench.MeasureError):
        bench.started_in(data, (1, 1, 0, 0), 1.2)


def test_deck_starts_from_the_power_up_with_its_presets():
    bench = tspc_bench()
    text, release, stop = bench.deck("* header", "* cells", 1.2, 2e9, 2, start_state=(0, 1, 0, 0))
    assert release == 0.0 and "step_limit" in text and " uic" in text and ".ic" not in text
    assert "v(xdivm.q3b)" in text
    text, release, _ = bench.deck("* header", "* cells", 1.2, 2e9, 2)
    assert release > 0 and "bpreset" not in text
