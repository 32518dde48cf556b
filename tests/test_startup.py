"""Start-up bench figures"""

import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches" / "startup"))

from errclk.measure import MeasureError  # noqa: E402
from settle import SettleError, design_shares, settle_errors, settled_value, value_at, worst  # noqa: E402

TAU = 0.5e-6


def load_bench():
    spec = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches" / "startup" / "startup.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def charging(final, tau=TAU, stop=8e-6, points=4001):
    t = np.linspace(0, stop, points)
    return t, final * (1 - np.exp(-t / tau))


def test_value_at_interpolates_between_samples():
    print("checking interpolation on a ramp")
    t = np.array([0.0, 1e-6, 2e-6])
    y = np.array([0.0, 10e-6, 30e-6])
    assert value_at(t, y, 1.5e-6) == pytest.approx(20e-6, rel=1e-12, abs=0)


def test_settled_value_averages_the_last_window():
    print("checking the settled average of a ramp")
    t = np.linspace(0, 8e-6, 801)
    y = t * 1e3
    # the mean of a ramp over its last 0.5 us is its value 0.25 us before the end
    assert settled_value(t, y, 0.5e-6) == pytest.approx(7.75e-3, rel=1e-9, abs=0)


def test_distance_of_an_exponential_at_three_time_constants():
    print("checking the distance of a first-order settle")
    t, y = charging(60e-6)
    now, final, distance = settle_errors({"iprop": (t, y)}, 3 * TAU, 0.5e-6)["iprop"]
    assert now == pytest.approx(60e-6 * (1 - math.exp(-3)), rel=1e-4, abs=0)
    assert final == pytest.approx(60e-6, rel=1e-6, abs=0)
    assert distance == pytest.approx(100 * math.exp(-3), rel=1e-3, abs=0)


def test_distance_is_the_same_from_above_and_below():
    print("checking overshoot and undershoot")
    t = np.linspace(0, 8e-6, 801)
    above = 1e-3 * (1 + 0.04 * np.exp(-t / TAU))
    below = 1e-3 * (1 - 0.04 * np.exp(-t / TAU))
    found = settle_errors({"above": (t, above), "below": (t, below)}, 1e-6, 0.5e-6)
    assert found["above"][2] == pytest.approx(found["below"][2], rel=1e-6, abs=0)
    assert found["above"][2] == pytest.approx(4 * math.exp(-2), rel=1e-4, abs=0)


def test_worst_picks_either_order():
    print("checking the worst pick in both orders")
    assert worst({"a": 0.1, "b": 3.0}, max) == ("b", 3.0)
    assert worst({"b": 3.0, "a": 0.1}, max) == ("b", 3.0)
    assert worst({"a": 0.1, "b": 3.0}, min) == ("a", 0.1)
    assert worst({"b": 3.0, "a": 0.1}, min) == ("a", 0.1)
    assert worst({"a": 1.0, "b": float("inf")}, max) == ("b", float("inf"))


def test_shares_of_design_values():
    print("checking design shares")
    shares = design_shares({"iprop": 30e-6, "ring_tail": 4e-3}, {"iprop": 60e-6, "ring_tail": 2e-3})
    assert shares == pytest.approx({"iprop": 50.0, "ring_tail": 200.0}, rel=1e-12, abs=0)


def test_current_stuck_at_zero_has_no_finite_distance_and_no_share():
    print("checking a core stuck at zero")
    t = np.linspace(0, 8e-6, 801)
    found = settle_errors({"iprop": (t, np.zeros_like(t))}, 3e-6, 0.5e-6)
    assert math.isinf(found["iprop"][2])
    assert design_shares({"iprop": found["iprop"][1]}, {"iprop": 60e-6})["iprop"] == 0


def test_missing_or_garbled_inputs_fail():
    print("checking refused inputs")
    t, y = charging(1e-3)
    with pytest.raises(SettleError):
        value_at(t, y, 9e-6)
    with pytest.raises(SettleError):
        value_at(t, np.where(t > 1e-6, np.nan, y), 2e-6)
    with pytest.raises(SettleError):
        value_at(t[::-1], y, 2e-6)
    with pytest.raises(SettleError):
        settled_value(t, y, 9e-6)
    with pytest.raises(SettleError):
        settle_errors({}, 3e-6, 0.5e-6)
    with pytest.raises(SettleError):
        design_shares({"iprop": 60e-6}, {"iprop": 60e-6, "ist": 60e-6})
    with pytest.raises(SettleError):
        design_shares({"iprop": 60e-6}, {"iprop": 0.0})
    with pytest.raises(SettleError):
        worst({"a": float("nan")}, max)


def run_vectors(bench, scale):
    """Raw-file vectors of a run in which every current settles as charging(design * scale)."""
    data = {}
    t = None
    for name, parts in bench.VECTORS.items():
        t, current = charging(bench.DESIGN[name] * scale / len(parts))
        for part in parts:
            sign = -1.0 if part.startswith("-") else 1.0
            data[part.lstrip("-").lower()] = sign * current
    data["time"] = t
    return data


def test_bench_figures_of_a_healthy_run():
    print("checking the bench figures of a healthy run")
    bench = load_bench()
    found, shares = bench.figures(run_vectors(bench, 1.0))
    # each share is taken at the check time, where the charging trace is not quite settled
    expect = 100 * (1 - math.exp(-bench.CHECK / TAU))
    assert shares == pytest.approx({name: expect for name in bench.DESIGN}, rel=1e-4, abs=0)
    assert found["bias_error_pct"] == pytest.approx(100 * math.exp(-bench.CHECK / TAU), rel=1e-3, abs=0)
    assert found["iprop_settled_ua"] == pytest.approx(60, rel=1e-4, abs=0)


def test_bench_figures_of_a_run_stuck_at_zero_fail():
    print("checking the bench figures of a run stuck at zero")
    bench = load_bench()
    found, shares = bench.figures(run_vectors(bench, 0.0))
    assert min(shares.values()) == 0
    assert math.isinf(found["bias_error_pct"])


def test_share_is_taken_at_the_check_time():
    print("a run at half its design current that is settled, and one that is still rising")
    bench = load_bench()
    _, shares = bench.figures(run_vectors(bench, 0.5))
    assert shares["ist"] == pytest.approx(50, rel=1e-3, abs=0)
    data = run_vectors(bench, 1.0)
    data["i(vmeter_ist)"] = data["i(vmeter_ist)"] * (data["time"] > bench.CHECK)
    _, shares = bench.figures(data)
    assert shares["ist"] == pytest.approx(0, abs=1e-9)


def test_bench_figures_need_every_vector():
    print("checking a run with a vector missing")
    bench = load_bench()
    data = run_vectors(bench, 1.0)
    del data["i(vmeter_ist)"]
    with pytest.raises(MeasureError):
        bench.figures(data)


@pytest.mark.parametrize("order", [("power-up", "dead start"), ("dead start", "power-up")])
def test_lowest_share_over_both_cases_either_order(order):
    print(f"the lowest share found with the cases in the order {order}")
    bench = load_bench()
    cases = {"power-up": {"iprop": 99.0, "ring_tail": 70.0}, "dead start": {"iprop": 41.0, "ring_tail": 98.0}}
    assert bench.lowest_share({name: cases[name] for name in order}) == ("dead start", "iprop", 41.0)


def test_held_share_reads_the_references_before_the_release():
    print("references dead until the release, and one that leaked to 3 % of design")
    bench = load_bench()
    data = run_vectors(bench, 1.0)
    t = data["time"]
    for name in ("i(vmeter_iprop)", "i(vmeter_ist)"):
        data[name] = np.where(t < bench.DEAD_RELEASE[1], 0.0, 60e-6)
    assert bench.held_share(data) == pytest.approx(0, abs=1e-9)
    data["i(vmeter_ist)"] = np.where(t < bench.DEAD_RELEASE[1], 1.8e-6, 60e-6)
    assert bench.held_share(data) == pytest.approx(3.0, rel=1e-6)
    assert bench.held_share(data) > bench.HELD_LIMIT


def test_hold_fades_to_nothing_and_stays_there():
    print("the hold's weight after its release, which ngspice would extend along the last segment")
    bench = load_bench()
    lines = bench.hold_lines()
    assert len(lines) == 2 and all("(v(vdd)) - v(xbias.p" in line for line in lines)
    for line in lines:
        times_values = re.search(r"pwl\(time, (.*)\)", line).group(1).split(", ")
        points = [(float(a), float(b)) for a, b in zip(times_values[0::2], times_values[1::2])]
        assert points[-1][1] == 0 and points[-2][1] == 0 and points[-1][0] > bench.DEAD_STOP
        assert points[-2][0] == pytest.approx(bench.DEAD_RELEASE[1])


def test_decks_ramp_as_the_start_and_only_the_dead_one_holds():
    print("both decks ramp vdd_logic, then vdd; the dead deck alone holds bias_gen")
    bench = load_bench()
    cells = (ROOT / "spice" / "ring_osc.spice").read_text()
    ramped = bench.deck("* header", cells, 3.3, 1.2)
    dead = bench.deck("* header", cells, 3.3, 1.2, dead=True)
    start = bench.start
    assert f"vsupply vdd 0 pwl(0 0 {start.VDD_RISE[0]:.6g} 0 {start.VDD_RISE[1]:.6g} 3.3)" in ramped
    assert f"vlogic vdd_logic 0 pwl(0 0 {start.LOGIC_RISE[0]:.6g} 0 {start.LOGIC_RISE[1]:.6g} 1.2)" in ramped
    assert "bdead" not in ramped and dead.count("bdead") == 2
    for text in (ramped, dead):
        assert not re.search(r"(?im)^\s*\.(ic|nodeset)\b|\buic\b|rshunt|gmin", text)
    assert f"tran 1n {bench.STOP:.6g} 0" in ramped and f"tran 1n {bench.DEAD_STOP:.6g} 0" in dead
    assert bench.DEAD_CHECK - bench.DEAD_RELEASE[1] == pytest.approx(bench.CHECK - start.VDD_RISE[1])


def test_ring_tails_come_from_the_ring():
    print("checking the ring tails taken from ring_osc")
    bench = load_bench()
    text = (ROOT / "spice" / "ring_osc.spice").read_text()
    lines = bench.ring_tails(text)
    tails = [line for line in text.splitlines() if re.match(r"x\S+ tail\d vtail emit\d vss npn13G2", line)]
    assert len([line for line in lines.splitlines() if " vtail " in line]) == len(tails) >= 3
    assert lines.count("rsil") == 3
    for stage in ("1", "2", "3"):
        assert f"vmeter_tail{stage} vdd tailtop{stage} 0" in lines


EXTRACTED = """.subckt ring_osc vtail outp vdd vss
X1 tail1 vtail emit1 vss npn13g2 nx=1
X2 tail1 vtail emit1 vss npn13g2 nx=1
X3 tail2 vtail emit2 vss npn13g2 nx=1
X4 tail3 vtail emit3 vss npn13g2 nx=1
X5 emit1 net_a vss rsil l=9.5u w=2u
X6 net_a vss vss rsil l=9.5u w=2u
X7 emit2 vss vss rsil l=19u w=2u
X8 net_b emit3 vss rsil l=9.5u w=2u
X9 vss net_b vss rsil l=9.5u w=2u
X10 vdd outp vss rsil l=400u w=0.5u
X11 outp vss vss rsil l=40u w=0.5u
Cw1 emit1 vtail 8.8e-16
.ends ring_osc
"""


def test_ring_tails_follow_resistor_chains_of_an_extracted_ring():
    print("checking tails and emitter chains in an extracted ring")
    bench = load_bench()
    lines = bench.ring_tails(EXTRACTED).splitlines()
    tails = [line for line in lines if " vtail " in line]
    assert len(tails) == 4 and all(line.endswith("npn13g2 nx=1") for line in tails)
    resistors = [line for line in lines if "rsil" in line]
    assert len(resistors) == 5
    assert not any("outp" in line or "l=400u" in line or "l=40u" in line for line in resistors)
    assert any(re.fullmatch(r"xtailresistor\d+ tailnet_net_a 0 0 rsil l=9.5u w=2u", line) for line in lines)


def test_ring_tails_refuse_an_emitter_with_no_path_to_vss():
    print("checking an emitter resistor that ends on a floating net")
    bench = load_bench()
    with pytest.raises(SystemExit, match="no emitter resistors"):
        bench.ring_tails(EXTRACTED.replace("X6 net_a vss vss", "X6 net_a net_c vss").replace(
            "X7 emit2 vss vss", "X7 emit2 net_d vss").replace("X9 vss net_b vss", "X9 net_e net_b vss"))


def test_ring_tails_refuse_a_ring_without_three_tails():
    print("checking a ring with a tail missing")
    bench = load_bench()
    text = (ROOT / "spice" / "ring_osc.spice").read_text()
    garbled = "\n".join(line for line in text.splitlines() if not line.startswith("xq3t"))
    with pytest.raises(SystemExit):
        bench.ring_tails(garbled)
    with pytest.raises(SystemExit):
        bench.ring_tails("* no ring here\n")
