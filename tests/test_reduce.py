"""Extracted netlist for simulation"""

import pytest

from errclk.reduce import FLOATING_TO, ReduceError, number, reduce

NETLIST = """* extracted
.subckt cell a b vdd vss
X0 a g b vdd sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X1 a net_1 vss rsil l=17.765u w=0.5u
Cw1 net_1 vss 3.25e-15
Cw2 net_2 a 1.5e-15
Cw3 a b 0.4e-15
Cw4 b a 2.0e-15
Cw5 net_3 b 0.2e-15
Cw6 net_3 vdd 3.0e-15
Rfloat0 net_2 0 1e15
Rfloat1 net_3 0 1e15
Rload b vss 1e3
.ends cell
"""


def capacitors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            found[tuple(sorted(words[1:3]))] = float(words[3]) * 1e15
    return found


def test_numbers_read_with_their_scale():
    print("numbers with and without a scale")
    assert number("1e15") == 1e15
    assert number("0.95p") == pytest.approx(0.95e-12)
    assert number("2meg") == 2e6
    assert number("5.38u") == pytest.approx(5.38e-6)
    with pytest.raises(ReduceError):
        number("1e15ohm?")


def test_devices_are_kept_and_the_floating_tie_is_lowered():
    print("devices as they were, the floating net tied at 1e12 ohm")
    text, summary = reduce(NETLIST)
    assert f"Rfloat0 net_2 0 {FLOATING_TO:g}" in text
    assert "Rload b vss 1e3" in text
    assert "X0 a g b vdd sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0" in text
    assert "X1 a net_1 vss rsil l=17.765u w=0.5u" in text
    assert "1 floating nets dropped" in summary


def test_small_couplings_go_to_ground_at_both_ends():
    print("0.4 and 0.2 fF couplings grounded at both ends, a 2 fF one kept between a and b")
    found = capacitors(reduce(NETLIST)[0])
    assert found[("a", "b")] == pytest.approx(2.0)
    assert found[("a", "vss")] == pytest.approx(0.4)
    assert found[("b", "vss")] == pytest.approx(0.6)
    assert found[("a", "net_2")] == pytest.approx(1.5)
    assert found[("net_1", "vss")] == pytest.approx(3.25)
    assert len(found) == 5


def test_a_floating_net_that_only_the_supplies_reach_is_dropped():
    print("net_3 keeps only its 3 fF to vdd once its 0.2 fF coupling is grounded")
    text, _ = reduce(NETLIST)
    assert "net_3" not in text
    assert capacitors(text)[("b", "vss")] == pytest.approx(0.6)


def test_a_resistor_below_the_threshold_stays():
    print("a 1e12 ohm resistor to ground is no floating-net tie")
    with pytest.raises(ReduceError, match="no floating-net"):
        reduce(NETLIST.replace("Rfloat0 net_2 0 1e15", "Rfloat0 net_2 0 1e12").replace(
            "Rfloat1 net_3 0 1e15", "Rfloat1 net_3 0 1e9"))


def test_garbled_netlists_fail():
    print("no subcircuit, two subcircuits, a garbled value")
    with pytest.raises(ReduceError):
        reduce("* nothing\nR1 a 0 1e15\n")
    with pytest.raises(ReduceError):
        reduce(NETLIST + NETLIST)
    with pytest.raises(ReduceError):
        reduce(NETLIST.replace("Rfloat0 net_2 0 1e15", "Rfloat0 net_2 0 big"))
