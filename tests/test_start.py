"""Power-up start of a deck's operating point"""

import pytest

from errclk import start
from errclk.start import StartError

DECK = """* test deck
.subckt cell a b vdd vss
vinner a b 0
.ends
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vband band 0 {vdd}
vref ref 0 pulse(0 {vdd_logic} 1n 50p 50p 4n 8n)
vrst rst 0 pwl(0 {vdd_logic} 1n {vdd_logic} 1.05n 0)
ikick out 0 pulse(0 200u 10p 20p 20p 50p 1)
xcell a b vdd 0 cell
.ic v(vi)=1.5 v(xpll.cpi)=1.5
.options method=trap klu
.save v(ref)
.tran 5p 40n 0 10p
.control
run
write loop.raw
.endc
.end
"""


def test_value_at_zero():
    assert start.value_at_zero("{vdd}") == "{vdd}"
    assert start.value_at_zero("dc 1.65") == "1.65"
    assert start.value_at_zero("pulse(0 {vdd_logic} 1n 50p 50p 4n 8n)") == "0"
    assert start.value_at_zero("pulse(1.2 0 1n 50p 50p 4n 8n)") == "1.2"
    assert start.value_at_zero("pwl(0 {vdd_logic} 1n 0)") == "{vdd_logic}"


@pytest.mark.parametrize("spec", ["pwl(1n 0 2n 1)", "sin(0 1 1e9)", ""])
def test_value_at_zero_refuses(spec):
    with pytest.raises(StartError):
        start.value_at_zero(spec)


def test_ramp_deck_orders_the_supplies():
    text = start.ramp_deck(DECK)
    first, ramp = f"{start.FIRST:.4g}", f"{start.FIRST + start.RAMP:.4g}"
    # vdd and everything tied to it rise after the logic supply, which rises first
    assert f"vsupply vdd 0 pwl(0 0 {first} 0 {ramp} {{vdd}})" in text
    assert f"vband band 0 pwl(0 0 {first} 0 {ramp} {{vdd}})" in text
    assert f"vlogic vdd_logic 0 pwl(0 0 {first} {{vdd_logic}})" in text
    # each source ends at its value at t = 0, not at its later value
    assert f"vref ref 0 pwl(0 0 {first} 0)" in text
    assert f"vrst rst 0 pwl(0 0 {first} {{vdd_logic}})" in text
    assert f"ikick out 0 pwl(0 0 {first} 0)" in text
    # a source inside a subcircuit is the cell's own
    assert "vinner a b 0\n" in text


def test_ramp_deck_runs_from_zero():
    text = start.ramp_deck(DECK)
    assert ".ic " not in text and ".save" not in text
    assert f".tran {start.PRINT_STEP:.4g} {start.STOP:.4g} 0 {start.STEP:.4g} uic" in text
    assert ".tran 5p" not in text
    assert "write ramp.raw" in text and "loop.raw" not in text


def test_ramp_deck_refuses():
    with pytest.raises(StartError, match="vdd"):
        start.ramp_deck(DECK.replace("vsupply vdd 0 {vdd}\n", ""))
    with pytest.raises(StartError, match="control"):
        start.ramp_deck(DECK.replace(".control", "*").replace(".endc", "*"))


def test_nodeset_leaves_out_internal_and_held_nodes():
    values = {"vi": 1.5, "vdd": 3.3, "xpll.vmid": 1.65, "n.xm1.nsg13_hv_nmos#si": 0.1}
    text = start.nodeset(values, skip={"vi"})
    assert text == ".nodeset v(vdd)=3.3 v(xpll.vmid)=1.65"
    many = start.nodeset({f"n{index}": float(index) for index in range(20)})
    assert len(many.split("\n")) == 2
    with pytest.raises(StartError):
        start.nodeset({"vi": 1.5}, skip={"vi"})


def test_held_and_seeded():
    assert start.held(DECK) == {"vi", "xpll.cpi", "vdd", "vdd_logic", "band", "ref", "rst"}
    text = start.seeded(DECK, ".nodeset v(vdd)=3.3")
    assert text.index(".nodeset v(vdd)=3.3") < text.index(".options method=trap")
    assert text.count(".options") == 1
    bare = start.seeded(DECK.replace(".options method=trap klu\n", ""), ".nodeset v(vdd)=3.3")
    assert bare.index(".nodeset v(vdd)=3.3") < bare.index(".control")
    with pytest.raises(StartError):
        start.seeded("* nothing\n.end\n", ".nodeset v(vdd)=3.3")


def test_final_voltages_needs_a_file(tmp_path):
    with pytest.raises(Exception):
        start.final_voltages(tmp_path / "missing.raw")
