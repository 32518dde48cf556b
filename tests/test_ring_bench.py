"""Ring bench deck plan, figures and placement checks"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from errclk.measure import MeasureError  # noqa: E402
from errclk.ring_runs import Ring, RingResult  # noqa: E402

VMID = 1.65


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def ring():
    return load("ring_bench", "benches/ring/ring.py")


def grid(band, level, offset=0.0):
    """A band grid of 250 MHz steps, falling with v_i: +20 % at 0.9 V and -15 % at 2.4 V."""
    base = 1.0e9 + offset + 0.25e9 * band
    return base * {"low": 1.2, "mid": 1.0, "high": 0.85}[level]


def fake_run(ring, monkeypatch, truth, swing=lambda band, level: 0.17, vi_offset=0.0, vmid_offset=0.0):
    """Stand ring_runs.run in with the grid; return the list of decks it was given. v_i at vmid
    sits vi_offset from the vmid node, which sits vmid_offset from vdd/2."""
    decks = []

    def run(header, cells, folder, rings, fastest, slowest, title=""):
        decks.append((list(rings), fastest, slowest))
        results = []
        for entry in rings:
            node = VMID + vmid_offset if entry.vi is None or entry.vp is None else None
            if entry.vi is None:
                level, vi, vp = "mid", node + vi_offset, node
            else:
                level = "low" if entry.vi < 1.0 else "high" if entry.vi > 2.0 else None
                vi, vp = entry.vi, entry.vp
            if level is None:
                frequency = truth(entry.band, "mid") * (1 - 0.25 * (entry.vi - VMID) - 0.1 * (entry.vp - VMID))
                level = "mid"
            else:
                frequency = truth(entry.band, level)
            results.append(RingResult(ring=entry, frequency_hz=frequency, swing_v=swing(entry.band, level),
                                      vi_v=vi, vp_v=vp, drift=0.0, vmid_v=node))
        return results, 10.0

    monkeypatch.setattr(ring.ring_runs, "run", run)
    return decks


def test_estimate_draws_through_the_nearest_bands(ring):
    print("a straight band grid is extended exactly, and vmid follows the nearest band run at vmid")
    found = {(31, "low"): grid(31, "low"), (30, "low"): grid(30, "low"), (31, "high"): grid(31, "high"),
             (30, "high"): grid(30, "high")}
    assert ring.estimate(found, 27, "low", VMID) == pytest.approx(grid(27, "low"))
    assert ring.estimate(found, 31, "low", VMID) == grid(31, "low")
    assert ring.estimate({(31, "low"): 9e9}, 30, "low", VMID) is None

    # half way in v_i is the mean of both ends, 1.025 of the grid's vmid, until a band is run at vmid
    assert ring.estimate(found, 31, "mid", VMID) == pytest.approx(1.025 * grid(31, "mid"))
    found[31, "mid"] = grid(31, "mid")
    assert ring.estimate(found, 29, "mid", VMID) == pytest.approx(grid(29, "mid"))


def test_estimate_never_falls_to_zero(ring):
    print("a steep grid extended far below its last band stays above a third of it")
    found = {(2, "high"): 0.3e9, (3, "high"): 0.9e9}
    assert ring.estimate(found, 0, "high", VMID) == pytest.approx(0.09e9)


@pytest.mark.parametrize("offset", [0.0, 0.12e9, -0.4e9])
def test_sweep_runs_every_ring_inside_its_bracket(ring, monkeypatch, tmp_path, offset):
    print(f"the deck plan over a grid from {1.0 + offset / 1e9:.2f} GHz")

    def truth(band, level):
        return grid(band, level, offset)

    decks = fake_run(ring, monkeypatch, truth)
    results, cpu, count = ring.sweep("* header\n", "* cells\n", tmp_path, VMID)
    assert count == len(decks) and cpu == pytest.approx(10.0 * count)

    # Every band at both ends, vmid in bands 0 and 31, each ring once
    keys = list(results)
    assert len(keys) == len(set(keys))
    assert {(band, level) for band in range(32) for level in ("low", "high")} <= set(keys)
    assert {(0, "mid"), (31, "mid")} <= set(keys)
    for rings, fastest, slowest in decks:
        assert len(rings) <= ring.DECK_RINGS
        for entry in rings:
            level = "mid" if entry.vi is None else "low" if entry.vi < 1 else "high"
            assert slowest <= truth(entry.band, level) <= fastest
            if entry.vi is not None:
                assert entry.vp == VMID

    # The bands at vmid either side of 3.0 GHz were run
    mids = sorted(band for band, level in keys if level == "mid")
    below = [band for band in mids if truth(band, "mid") <= 3e9]
    above = [band for band in mids if truth(band, "mid") > 3e9]
    assert below and above and min(above) == max(below) + 1


def test_decks_hold_rings_of_one_speed(ring, monkeypatch, tmp_path):
    print("after the first deck, no deck holds rings more than a factor of two apart")
    decks = fake_run(ring, monkeypatch, grid)
    ring.sweep("* header\n", "* cells\n", tmp_path, VMID)
    assert decks[0][1:] == ring.FIRST_BRACKET
    for rings, _, _ in decks[1:]:
        speeds = [grid(entry.band, "mid" if entry.vi is None else "low" if entry.vi < 1 else "high")
                  for entry in rings]
        assert max(speeds) / min(speeds) < 2.0


def result(band, vi, vp, frequency, swing=0.17, vi_v=None, vp_v=None, vmid_v=VMID):
    return RingResult(ring=Ring(band, vi, vp), frequency_hz=frequency, swing_v=swing,
                      vi_v=VMID if vi_v is None and vi is None else vi if vi_v is None else vi_v,
                      vp_v=VMID if vp_v is None else vp_v, drift=0.0, vmid_v=vmid_v if vi is None else None)


def table(swings=None):
    results = {}
    for band in range(32):
        results[band, "low"] = result(band, 0.9, VMID, grid(band, "low"), swing=(swings or {}).get((band, "low"), 0.17))
        results[band, "high"] = result(band, 2.4, VMID, grid(band, "high"))
    for band in (0, 7, 8, 31):
        results[band, "mid"] = result(band, None, None, grid(band, "mid"), vi_v=VMID + 0.001 * band)
    return results


def test_figures_name_the_v_i_of_each_range_figure(ring):
    print("each range figure comes with the v_i of its ring")
    printed = ring.figures(table(), VMID)
    assert printed["f_low_ghz"] == pytest.approx(grid(0, "high") / 1e9)
    assert printed["f_low_vi_v"] == 2.4
    assert printed["f_high_ghz"] == pytest.approx(grid(31, "low") / 1e9)
    assert printed["f_high_vi_v"] == 0.9
    assert printed["f_low_mid_vi_v"] == pytest.approx(VMID)
    assert printed["f_high_mid_vi_v"] == pytest.approx(VMID + 0.031)
    # 3.0 GHz lies between band 7 (2.75 GHz) and band 8 (3.0 GHz) at vmid
    assert printed["band_3ghz"] == 8 and printed["band_3ghz_vi_v"] == pytest.approx(VMID + 0.008)
    assert printed["vi_error_max_mv"] == pytest.approx(31)


@pytest.mark.parametrize("low, high", [((3, "low"), (29, "low")), ((29, "low"), (3, "low"))])
def test_swing_extremes_in_either_order(ring, low, high):
    print(f"smallest swing in band {low[0]}, largest in band {high[0]}")
    printed = ring.figures(table({low: 0.12, high: 0.31}), VMID)
    assert printed["swing_min_v"] == pytest.approx(0.12)
    assert printed["swing_max_v"] == pytest.approx(0.31)


def test_misplaced_controls_are_caught(ring):
    print("v_i 15 mV off the vmid node fails, 5 mV passes; a bench-driven v_p off its source fails too")
    assert not ring.misplaced([result(0, None, None, 1e9, vi_v=VMID + 0.005)])
    assert ring.misplaced([result(0, None, None, 1e9, vi_v=VMID + 0.015)])
    assert ring.misplaced([result(0, None, None, 1e9, vi_v=VMID - 0.015)])
    assert not ring.misplaced([result(0, None, None, 1e9, vi_v=VMID + 0.025, vp_v=VMID + 0.02, vmid_v=VMID + 0.02)])
    assert ring.misplaced([result(5, 0.9, VMID, 1e9, vp_v=VMID + 0.02)])
    with pytest.raises(MeasureError):
        ring.misplaced([result(0, None, None, 1e9, vmid_v=None)])


def test_bench_fails_when_vmid_is_off(ring, monkeypatch, tmp_path, capsys):
    print("the whole bench on the grid, once with v_i at vmid and once 20 mV off it")
    monkeypatch.setattr(sys, "argv", ["ring.py", "--out", str(tmp_path)])
    monkeypatch.setattr(ring.kit, "bench_setup", lambda *args: (tmp_path, "* h\n", "* c\n", "tt", 3.3, 1.2))
    fake_run(ring, monkeypatch, grid)
    assert ring.main() == 0
    printed = capsys.readouterr().out
    assert "band_3ghz = 8" in printed and "kvco_i_mhz_per_v = " in printed
    assert (tmp_path / "ring_bands.csv").read_text().count("\n") == 33
    fake_run(ring, monkeypatch, grid, vi_offset=0.02)
    assert ring.main() == 1
    capsys.readouterr()

    # vmid itself away from vdd/2 is reported, and v_i that follows it passes
    fake_run(ring, monkeypatch, grid, vmid_offset=0.018)
    assert ring.main() == 0
    assert "vmid_offset_max_mv = 18" in capsys.readouterr().out


def test_gains_take_the_sign_of_the_ring(ring, monkeypatch, tmp_path):
    print("a ring that slows by 25 % of its frequency a volt of v_i and 10 % a volt of v_p")
    fake_run(ring, monkeypatch, grid)
    kvco_i, kvco_p, _, _ = ring.gains("* h\n", "* c\n", tmp_path, 8, grid(8, "mid"), VMID)
    assert kvco_i == pytest.approx(-0.25 * grid(8, "mid"))
    assert kvco_p == pytest.approx(-0.1 * grid(8, "mid"))


def test_a_plan_with_nothing_to_estimate_fails(ring):
    print("rings left that no band run so far can place")
    found = {(band, "low"): grid(band, "low") for band in range(32)}
    with pytest.raises(MeasureError):
        ring.next_deck(found, VMID)


def test_drawn_ring_checks_its_controls(monkeypatch, tmp_path, capsys):
    print("the drawn ring bench prints its frequency and fails with v_i off vdd/2")
    drawn = load("ring_drawn_bench", "benches/ring_drawn/ring_drawn.py")
    monkeypatch.setattr(sys, "argv", ["ring_drawn.py"])
    monkeypatch.setattr(drawn.kit, "bench_setup", lambda *args: (tmp_path, "* h\n", "* ring\n", "tt", 3.3, 1.2))
    given = {}

    def run(header, cells, folder, rings, fastest, slowest, title=""):
        given["cells"], given["rings"] = cells, rings
        entry = rings[0]
        return [RingResult(ring=entry, frequency_hz=8.6e9, swing_v=0.16, vi_v=entry.vi + given["offset"],
                           vp_v=entry.vp, drift=0.0)], 5.0

    monkeypatch.setattr(drawn.ring_runs, "run", run)
    given["offset"] = 0.0
    assert drawn.main() == 0
    assert "f_high_mid_ghz = 8.6" in capsys.readouterr().out
    assert given["rings"] == [Ring(31, 1.65, 1.65)]
    assert ".subckt ring_bias " in given["cells"] and given["cells"].startswith("* ring\n")
    given["offset"] = 0.012
    assert drawn.main() == 1


def test_estimate_holds_its_slope_over_bands_out_of_order(ring):
    print("band 27 faster than band 28, as at tt: the bands below still come out slower")
    found = {(band, "low"): grid(band, "low") for band in range(27, 32)}
    found[27, "low"] = found[28, "low"] * 1.002
    assert ring.estimate(found, 26, "low", VMID) < found[28, "low"]
    assert ring.estimate(found, 25, "low", VMID) == pytest.approx(grid(25, "low"), rel=ring.FAST_MARGIN - 1)
    falling = {(30, "high"): 8e9, (31, "high"): 7.9e9}
    assert ring.estimate(falling, 29, "high", VMID) == pytest.approx(8e9)

