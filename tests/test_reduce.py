"""Extracted netlist for simulation"""

import pytest

from errclk.reduce import FLOATING_TO, ReduceError, number, reduce

NETLIST = """* extracted
.subckt cell a b vdd vss
X0 a g b vdd sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X1 a net_1 vss rsil l=17.765u w=0.5u
Cw1 net_1 vss 3.25e-15
Cw2 net_2 a 1.5e-15
Rfloat0 net_2 0 1e15
Rload b vss 1e3
.ends cell
"""


def test_numbers_read_with_their_scale():
    print("numbers with and without a scale")
    assert number("1e15") == 1e15
    assert number("0.95p") == pytest.approx(0.95e-12)
    assert number("2meg") == 2e6
    assert number("5.38u") == pytest.approx(5.38e-6)
    with pytest.raises(ReduceError):
        number("1e15ohm?")


def test_only_the_floating_net_resistor_is_lowered():
    print("one floating-net resistor lowered, the rest kept")
    text, summary = reduce(NETLIST)
    assert f"Rfloat0 net_2 0 {FLOATING_TO:g}" in text
    assert "Rload b vss 1e3" in text
    assert "Cw1 net_1 vss 3.25e-15" in text and "Cw2 net_2 a 1.5e-15" in text
    assert "X0 a g b vdd sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0" in text
    assert summary.startswith("1 floating-net")
    assert text.count("\n") == NETLIST.count("\n") - 1


def test_a_resistor_below_the_threshold_stays():
    print("a 1e12 ohm resistor to ground is no floating-net tie")
    with pytest.raises(ReduceError, match="no floating-net"):
        reduce(NETLIST.replace("Rfloat0 net_2 0 1e15", "Rfloat0 net_2 0 1e12"))


def test_garbled_netlists_fail():
    print("no subcircuit, two subcircuits, a garbled value")
    with pytest.raises(ReduceError):
        reduce("* nothing\nR1 a 0 1e15\n")
    with pytest.raises(ReduceError):
        reduce(NETLIST + NETLIST)
    with pytest.raises(ReduceError):
        reduce(NETLIST.replace("Rfloat0 net_2 0 1e15", "Rfloat0 net_2 0 big"))
