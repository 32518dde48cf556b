"""Both loop runs end to end on the behavioural stand-ins"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from errclk import kit, settling  # noqa: E402

CELLS = ["bias_gen", "pump_st", "pump_prop", "loop_filter", "ring_osc", "ring_bias", "cml_div2", "cml_to_cmos",
         "tspc_divm", "tspc_div2", "pfd", "level_up", "cml_outbuf"]

# Tuning law of the ring stand-in in GHz: 1.25 + 0.17 band - 0.34 (v_i - 1.65) - 0.34 (v_p - 1.65)
BAND = 10
VI_LOCK = 1.65 - (3.0 - (1.25 + 0.17 * BAND)) / 0.34


def behavioural(names=CELLS):
    return "".join(settling.stand_in(name) for name in names)


def test_ten_cycle_run_places_its_error(tmp_path):
    print("ten cycles of the behavioural loop, fb placed 0.3 ns early")
    result = settling.ten_cycle_run(tmp_path, kit.header("tt"), behavioural(), BAND, 2, VI_LOCK)
    assert result.passed and result.counts_equal and result.correction_right
    assert result.ref_count == result.fb_count == 10
    assert result.first_error_s == pytest.approx(-0.3e-9, abs=5e-12)
    assert abs(result.last_error_s) < abs(result.first_error_s) / 2
    assert result.vi_change_v > 0 and result.vp_offset_v > 0


def test_ten_cycle_run_with_a_stuck_divider_fails(tmp_path):
    print("tspc_divm stand-in whose output never moves")
    stuck = ".subckt tspc_divm clk msel0 msel1 msel2 rst_n out vdd_logic vss\nrout out vss 1k\n.ends tspc_divm\n"
    cells = behavioural([name for name in CELLS if name != "tspc_divm"]) + stuck
    with pytest.raises(kit.SimulationError, match="fb did not move"):
        settling.ten_cycle_run(tmp_path, kit.header("tt"), cells, BAND, 2, VI_LOCK)


def test_settling_run_settles_about_its_offset(tmp_path):
    print("settling run of the behavioural detector, pumps and filter around the stand-in")
    model = settling.StandIn(band=BAND, n=24, centre=1.65,
                             coefficients={(0, 0): (1.25 + 0.17 * BAND) * 1e9, (1, 0): -0.34e9, (0, 1): -0.34e9},
                             latency_s=0.3e-9)
    vi = settling.preset_vi(model.frequency, 3.0e9, 1.65)
    assert vi == pytest.approx(VI_LOCK, abs=1e-9)
    cells = behavioural(["bias_gen", "pump_st", "pump_prop", "loop_filter", "pfd", "level_up"])
    result = settling.settling_run(tmp_path, kit.header("tt"), cells, model, vi, 0.43e6)
    assert result.locked and result.counts_equal
    assert result.initial_error_s == pytest.approx(0.5e-9, abs=20e-12)
    assert result.settle_after_s == pytest.approx(5 / (2 * 3.14159265 * 0.43e6), rel=1e-6)
    assert result.static_phase_error_s < 20e-12

    # Check the trace that the plot reads
    rows = (tmp_path / "lock.csv").read_text().splitlines()
    assert rows[0] == "time_s,phase_error_s" and len(rows) == len(result.errors_s) + 1
    deck = (tmp_path / "deck.sp").read_text()
    assert re.search(r"^xosc vi vp fb vdd vdd_logic 0 osc_div n=24 ", deck, re.MULTILINE)


# Divider stand-in

def divider_pair(folder, level):
    """Both cml_div2 stand-ins wired as the top level wires them, at 2 GHz, with rst_n rising to level
    at 2 ns; the difference of each stage's outputs."""
    from errclk import measure
    deck = "\n".join(["* cml_div2 stand-ins", behavioural(["cml_div2"]), "vsupply vdd 0 3.3",
                      "vlogic vdd_logic 0 1.2", f"vrstn rst_n 0 pwl(0 0 2n 0 2.05n {level})",
                      "vringp ringp 0 pulse(3.0 3.3 0.1n 20p 20p 230p 500p)",
                      "vringn ringn 0 pulse(3.3 3.0 0.1n 20p 20p 230p 500p)",
                      "xdiv1 ringp ringn rst_n div1p div1p div1n vdd vdd_logic 0 cml_div2",
                      "xdiv2 div1n div1p rst_n div2n div2p div2n vdd vdd_logic 0 cml_div2",
                      ".tran 2p 7n 0 2p", ".control", "run",
                      "write pair.raw v(div1p) v(div1n) v(div2p) v(div2n)", ".endc", ".end"]) + "\n"
    kit.run(deck, folder)
    data = measure.read_raw(Path(folder) / "pair.raw")
    time = measure.vector(data, "time")
    stages = [measure.vector(data, f"v(div{stage}p)") - measure.vector(data, f"v(div{stage}n)") for stage in (1, 2)]
    return time, stages


def test_divider_stand_in_holds_below_half_the_logic_supply(tmp_path):
    from errclk import measure
    print("cml_div2 stand-ins with rst_n at 0.55 V, below vdd_logic/2")
    time, stages = divider_pair(tmp_path, 0.55)
    for difference in stages:
        assert max(difference) == pytest.approx(-0.35, abs=0.01)
        assert len(measure.edges(time, difference, 0.0)) == 0


def test_divider_stand_in_runs_above_half_the_logic_supply(tmp_path):
    from errclk import measure
    print("cml_div2 stand-ins with rst_n at 0.65 V: div1 toggles as ringn rises, div2 on div1's first rise")
    time, (first, second) = divider_pair(tmp_path, 0.65)
    assert first[time < 2e-9].max() == pytest.approx(-0.35, abs=0.01)
    assert second[time < 2e-9].max() == pytest.approx(-0.35, abs=0.01)

    # After the release ringp rises through the middle at 2.11 ns and ringn at 2.36 ns. Each stage
    # answers its clock 1.0235 ns later: XSPICE's default 1 ns output delay on top of the flop's own
    # 15 ps, 1 ps in the bridge and half the 15 ps output edge.
    delay = 1e-9 + 15e-12 + 1e-12 + 7.5e-12
    div1 = measure.edges(time, first, 0.0)
    div2 = measure.edges(time, second, 0.0)
    assert div1[0] == pytest.approx(2.36e-9 + delay, abs=3e-12)
    assert div2[0] == pytest.approx(div1[0] + delay, abs=3e-12)
    assert np.diff(div1) == pytest.approx(np.full(len(div1) - 1, 1e-9), abs=2e-12)
    assert np.diff(div2) == pytest.approx(np.full(len(div2) - 1, 2e-9), abs=2e-12)
