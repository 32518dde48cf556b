"""Power-up start of the transistor decks"""

import re

import pytest

from errclk import start
from errclk.start import READY, StartError

DECK = """* test deck
.subckt cell a b vdd vss
vinner a b 0
.ends
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vband band 0 {vdd}
vring_en ring_en 0 {vdd_logic}
vref ref 0 pulse(0 {vdd_logic} 1n 50p 50p 4n 8n)
vrst rst 0 pwl(0 {vdd_logic} 1n {vdd_logic} 1.05n 0)
vmeter a b 0
ikick out 0 pulse(0 200u 10p 20p 20p 50p 1)
xcell a b vdd 0 cell
.options method=trap klu
.save v(ref)
.tran 5p 40n 0 10p
.control
run
if now > 3n
  echo late
end
write loop.raw
.endc
.end
"""


def line(text, name):
    found = [entry for entry in text.split("\n") if entry.startswith(name + " ")]
    assert len(found) == 1, name
    return found[0]


def points(entry):
    return re.search(r"pwl\((.*)\)", entry).group(1).split()


def test_seconds():
    assert start.seconds("5p") == pytest.approx(5e-12)
    assert start.seconds("1.5e-6") == pytest.approx(1.5e-6)
    assert start.seconds("2meg") == pytest.approx(2e6)
    with pytest.raises(StartError):
        start.seconds("{vdd}")


def test_supplies_rise_in_order():
    text = start.deck(DECK)
    logic = points(line(text, "vlogic"))
    analog = points(line(text, "vsupply"))
    # the logic supply is up when vdd starts to rise
    assert float(logic[2]) == pytest.approx(start.LOGIC_RISE[1]) and logic[3] == "{vdd_logic}"
    assert float(analog[2]) == pytest.approx(start.VDD_RISE[0]) and analog[3] == "0"
    assert float(analog[4]) == pytest.approx(start.VDD_RISE[1]) and analog[5] == "{vdd}"
    assert float(analog[-2]) == pytest.approx(READY)


def test_held_level_then_sequence():
    text = start.deck(DECK, held={"ring_en": 0})
    ring_en = points(line(text, "vring_en"))
    # held at zero through the power-up, at its sequence level from READY on
    assert ring_en[-3] == "0" and float(ring_en[-2]) == pytest.approx(READY) and ring_en[-1] == "{vdd_logic}"
    # with no held level a control rises with its own supply and keeps its level
    band = points(line(text, "vband"))
    assert band[-1] == "{vdd}" and band[1] == "0"


def test_sequence_is_shifted_by_ready():
    text = start.deck(DECK)
    rst = points(line(text, "vrst"))
    times = [float(value) for value in rst[0::2]]
    assert times == sorted(times)
    assert times[-1] == pytest.approx(READY + 1.05e-9)
    assert rst[-1] == "0"
    reference = line(text, "vref")
    delay = float(reference.split("(")[1].split()[2])
    assert delay == pytest.approx(READY + 1e-9)
    kick = line(text, "ikick")
    assert float(kick.split("(")[1].split()[2]) == pytest.approx(READY + 10e-12)
    # a zero-volt meter stays as it is, and so does every line inside a subcircuit or the control block
    assert "vmeter a b 0\n" in text and "vinner a b 0\n" in text and "if now > 3n" in text


def test_transient_runs_from_zero_with_its_cap_after_ready():
    text = start.deck(DECK)
    tran = line(text, ".tran").split()
    assert tran[-1] == "uic"
    assert float(tran[2]) == pytest.approx(READY + 40e-9)
    assert float(tran[3]) == pytest.approx(READY)
    model = line(text, ".model")
    assert "step_limit" in model and "run=1e-11" in model
    assert text.index("npower_up_steps") < text.index(".control")


def test_presets_let_go_before_ready():
    text = start.deck(DECK, presets={"xpll.vi": 1.52})
    source = line(text, "bpreset0")
    assert "xpll.vi" in source and "1.520000" in source
    release = [float(value) for value in re.findall(r"(\d\.\d+e-06)", source)]
    assert max(release) < READY


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("vsupply vdd 0 {vdd}\n", ""), "vdd"),
    (lambda text: text.replace(".tran 5p 40n 0 10p\n", ""), "transient"),
    (lambda text: text.replace(".tran 5p 40n 0 10p", ".tran 5p 40n"), "cap"),
    (lambda text: text.replace(".tran 5p 40n 0 10p", ".tran 5p 40n 0 10p uic"), "uic"),
    (lambda text: text.replace(".save", ".ic v(a)=1\n.save"), "preset"),
    (lambda text: text.replace(".save", ".nodeset v(a)=1\n.save"), "preset"),
    (lambda text: text.replace("method=trap", "method=trap rshunt=1e9"), "aid"),
    (lambda text: text.replace("vref ref 0 pulse(0", "vref ref 0 pulse(1.2"), "pulse"),
    (lambda text: text.replace("vref ref 0 pulse", "vref ref 0 sin"), "cannot hold"),
    (lambda text: text.replace("run\n", "run\ntran 1p 2n 0 1p\n"), "one transient"),
])
def test_refuses(change, reason):
    with pytest.raises(StartError, match=reason):
        start.deck(change(DECK))


def test_refuses_a_held_node_that_no_source_drives():
    with pytest.raises(StartError, match="held nodes"):
        start.deck(DECK, held={"pump_en": 0})


def test_sequence_time():
    assert start.sequence(READY + 2e-9) == pytest.approx(2e-9)
