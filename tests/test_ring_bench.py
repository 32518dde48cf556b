"""Ring bench walk plan, windows, figures and placement checks"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches" / "ring"))

import walk  # noqa: E402
from errclk import start  # noqa: E402
from errclk.measure import MeasureError  # noqa: E402
from errclk.ring_runs import Ring, RingResult  # noqa: E402

VDD = 3.3
VMID = VDD / 2
SCALE = {"low": 1.2, "mid": 1.0, "high": 0.85}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def ring():
    return load("ring_bench", "benches/ring/ring.py")


def grid(band, vi, vp=VMID, scale=1.0):
    """A band grid like the drawn ring's at tt: 245 MHz a band, with v_i moving the band's offset
    from 5.71 at 0.9 V to 2.24 at 2.4 V, and 10 % of the frequency off a volt of v_p."""
    offset = 5.71 + (2.24 - 5.71) * (vi - 0.9) / 1.5
    return scale * 0.245e9 * (band + offset) * (1 - 0.1 * (vp - VMID))


def fake_walk(ring, monkeypatch, truth=grid, vi_offset=0.0):
    """Stand walk.run in with the grid; return the list of walks it was given."""
    walks = []

    def run(header, cells, folder, windows, vdd, title=""):
        walks.append(list(windows))
        found = [RingResult(ring=window.ring, frequency_hz=truth(window.ring.band, window.ring.vi, window.ring.vp),
                            swing_v=0.17, vi_v=window.ring.vi + vi_offset, vp_v=window.ring.vp, drift=0.0)
                 for window in windows]
        return found, 10.0

    monkeypatch.setattr(ring.walk, "run", run)
    return walks


# Walk deck

def windows():
    return [walk.Window(Ring(31, 0.9, VMID), 10e9, 8e9), walk.Window(Ring(2, 2.4, VMID), 1.2e9, 0.9e9),
            walk.Window(Ring(2, VMID, VMID - 0.1), 1.3e9, 1.0e9)]


def test_schedule_leaves_a_gap_between_windows():
    print("three windows, each as long as its slowest ring needs, a gap apart")
    times = walk.schedule(windows())
    assert times[0][0] == 0.0
    on, off = times[0]
    measured = (walk.MEASURE_PERIODS + walk.SPARE_PERIODS) / 8e9
    assert off - on == pytest.approx(walk.START_TIME + walk.FAST_PERIODS / 8e9 + measured)
    middle = walk.Window(Ring(9, VMID, VMID), 3.3e9, 2.8e9)
    assert middle.length() == pytest.approx(walk.SETTLE_TIME + (walk.MEASURE_PERIODS + walk.SPARE_PERIODS) / 2.8e9)
    slow = walk.Window(Ring(0, 2.4, VMID), 0.3e9, 0.25e9)
    assert slow.length() == pytest.approx((walk.SLOW_PERIODS + walk.MEASURE_PERIODS + walk.SPARE_PERIODS) / 0.25e9)

    # the slow rings settle for SLOW_SETTLE before their last periods
    on, off = times[1]
    assert off - on == pytest.approx(walk.SLOW_SETTLE + (walk.MEASURE_PERIODS + walk.SPARE_PERIODS) / 0.9e9)

    # the next window starts once the step has grown, the levels have moved and the replica has settled
    quiet = windows()[0].quiet(times[0][1])
    assert times[1][0] - quiet == pytest.approx(walk.CHANGE_EDGE + walk.REPLICA_SETTLE)
    assert 40e-9 < times[1][0] - times[0][1] < 70e-9


def test_window_settles_coarse_and_measures_fine():
    print("a 9 GHz ring settles at 4 ps and steps at 2 ps from 1.5 periods before its measured ones")
    fast = walk.Window(Ring(31, 0.9, VMID), 10e9, 8e9)
    off = fast.length()
    caps = fast.caps(0.0, off)
    fine = off - (walk.MEASURE_PERIODS + walk.SPARE_PERIODS + walk.FINE_LEAD) / 8e9
    assert caps[0] == pytest.approx((0.0, fine, 4e-12))
    assert caps[1][:2] == pytest.approx((fine, off + walk.ENABLE_EDGE + walk.DECAY))
    assert caps[1][2] == pytest.approx(2e-12)
    assert caps[2:] == fast.stages(off)[1:]

    # a slow ring's settle step stops at SETTLE_STEP_MAX, and never falls below its fine step
    slow = walk.Window(Ring(0, 2.4, VMID), 0.4e9, 0.3e9)
    assert slow.caps(0.0, slow.length())[0][2] == pytest.approx(walk.SETTLE_STEP_MAX)
    slowest = walk.Window(Ring(0, 2.4, VMID), 0.3e9, 0.25e9)
    assert slowest.settle_step() == pytest.approx(slowest.step())


def test_step_grows_after_the_disable():
    print("a 9 GHz ring holds its step for 0.25 ns after the disable, a 1 GHz ring for one period")
    fast = walk.Window(Ring(31, 0.9, VMID), 10e9, 8e9)
    stages = fast.stages(5e-9)
    assert stages[0] == pytest.approx((5e-9, 5e-9 + walk.ENABLE_EDGE + walk.DECAY, 2e-12))
    caps = [cap for _, _, cap in stages]
    assert caps == pytest.approx([2e-12, 8e-12, 32e-12, 128e-12, 512e-12])
    for (_, end, cap), (begin, finish, _) in zip(stages, stages[1:]):
        assert begin == end
    assert stages[2][1] - stages[2][0] == pytest.approx(walk.GROWTH_STEPS * 32e-12)
    slow = walk.Window(Ring(2, 2.4, VMID), 1.2e9, 1.0e9)
    assert slow.stages(0.0)[0][1] == pytest.approx(walk.ENABLE_EDGE + 1e-9)
    assert slow.quiet(0.0) == slow.stages(0.0)[-1][1]


def test_deck_holds_one_ring_and_caps_each_window():
    print("one ring, its band bits and controls stepping between windows, a step cap a window")
    text, times = walk.deck("* header", "* cells", windows(), VDD)
    assert text.count("ring_osc") == 1 and text.count("ring_bias") == 1
    assert "xdiv p n 0 dp dp dn vdd vdd_logic 0 cml_div2" in text
    assert "vlogic vdd_logic 0 {vdd_logic}" in text.split("\n")
    assert not any(line.startswith("vrst") for line in text.split("\n"))

    # each window settles at a 25th of its fastest ring's period, then steps at a 50th
    caps = [line for line in text.split("\n") if line.startswith(".model window")]
    firsts = [line for line in caps if "_steps0 " in line]
    seconds = [line for line in caps if "_steps1 " in line]
    assert len(firsts) == 3 and len(caps) > 9
    assert f"hold={1 / (25 * 10e9):.6g}" in firsts[0] and f"hold={1 / (50 * 10e9):.6g}" in seconds[0]
    assert f"hold={1 / (50 * 1.2e9):.6g}" in seconds[1]
    assert f"settle={start.READY + times[1][0]:.9e}" in firsts[1]

    # a leg is on while its bit is low: band 31 starts with every leg on, band 2 then turns bit 0 off
    bit0 = next(line for line in text.split("\n") if line.startswith("vband0 "))
    change = windows()[0].quiet(times[0][1])
    assert f"{change:.6e} 0 " in bit0
    assert bit0.startswith("vband0 band0 0 pwl(0.000000e+00 0 ")
    assert f"{change + walk.CHANGE_EDGE:.6e} 3.3" in bit0
    assert next(line for line in text.split("\n") if line.startswith("vband1 ")) == "vband1 band1 0 pwl(0.000000e+00 0)"
    vp = next(line for line in text.split("\n") if line.startswith("vvp "))
    assert f"{VMID - 0.1:.6g}" in vp

    # the start holds the ring off until the first window, and ramps the divider's logic supply first
    started = start.deck(text.replace("* cells", "").replace("* header", ""), held={"en": 0})
    assert "ven en 0 pwl(0 0" in started
    assert "vlogic vdd_logic 0 pwl(0 0 5e-07 {vdd_logic} " in started


def test_deck_refuses_a_bad_window():
    with pytest.raises(MeasureError):
        walk.deck("", "", [], VDD)
    with pytest.raises(MeasureError):
        walk.schedule([walk.Window(Ring(3, 0.9, VMID), 1e9, 2e9)])
    with pytest.raises(MeasureError):
        walk.schedule([walk.Window(Ring(32, 0.9, VMID), 2e9, 1e9)])
    with pytest.raises(MeasureError):
        walk.schedule([walk.Window(Ring(3, None, VMID), 2e9, 1e9)])


def waves(times, frequencies, points_per_ns=400, growth=None):
    """Differential sines in each window, the ring at rest between them."""
    stop = times[-1][1]
    time = np.linspace(0, stop, int(stop * 1e9 * points_per_ns) + 1)
    positive = np.full_like(time, VDD)
    negative = np.full_like(time, VDD)
    for (on, off), frequency in zip(times, frequencies):
        inside = (time >= on) & (time <= off)
        phase = 2 * np.pi * frequency * (time[inside] - on)
        if growth is not None:
            phase = phase * (1 + growth * (time[inside] - on) / (off - on))
        positive[inside] = VDD - 0.1 + 0.08 * np.sin(phase)
        negative[inside] = VDD - 0.1 - 0.08 * np.sin(phase)
    return time, positive, negative


def test_windows_read_their_own_frequency():
    print("1.05 GHz and 1.16 GHz in two windows read back within 0.01 %")
    chosen = windows()[1:]
    times = walk.schedule(chosen)
    time, positive, negative = waves(times, [1.05e9, 1.16e9])
    change = chosen[0].quiet(times[0][1])
    vi = np.where(time < change, 2.4, VMID)
    vp = np.where(time < change, VMID, VMID - 0.1)
    data = {"time": time + start.READY, "v(p)": positive, "v(n)": negative, "v(vi)": vi, "v(vp)": vp}
    found = walk.results(data, chosen, times)
    assert found[0].frequency_hz == pytest.approx(1.05e9, rel=1e-4)
    assert found[1].frequency_hz == pytest.approx(1.16e9, rel=1e-4)
    assert found[0].swing_v == pytest.approx(0.16, rel=1e-3)
    assert found[0].vi_v == pytest.approx(2.4) and found[1].vp_v == pytest.approx(VMID - 0.1)
    assert max(result.drift for result in found) < 1e-4


def test_a_window_too_short_or_drifting_fails(tmp_path, monkeypatch):
    chosen = windows()[1:2]
    times = walk.schedule(chosen)
    time, positive, negative = waves(times, [0.3e9])
    data = {"time": time + start.READY, "v(p)": positive, "v(n)": negative,
            "v(vi)": np.full_like(time, 2.4), "v(vp)": np.full_like(time, VMID)}
    with pytest.raises(MeasureError):
        walk.results(data, chosen, times)
    with pytest.raises(MeasureError):
        walk.results({key: value for key, value in data.items() if key != "v(vi)"}, chosen, times)

    # a chirp that speeds up through its window reads as drifting
    time, positive, negative = waves(times, [1.05e9], growth=0.2)
    data |= {"time": time + start.READY, "v(p)": positive, "v(n)": negative}
    assert walk.results(data, chosen, times)[0].drift > walk.DRIFT_LIMIT


# Walk plan

def test_first_walk_brackets_band_31_alone(ring):
    assert ring.next_walk({}, VMID) == [((31, "low"), *ring.FIRST_BRACKET)]


@pytest.mark.parametrize("scale", [1.0, 0.6, 1.6])
def test_sweep_runs_every_ring_inside_its_bracket(ring, monkeypatch, tmp_path, scale):
    print(f"the walk plan over the tt grid scaled by {scale}")

    def truth(band, vi, vp):
        return grid(band, vi, vp, scale)

    walks = fake_walk(ring, monkeypatch, truth)
    results, cpu, count = ring.sweep("* header\n", "* cells\n", tmp_path, VDD, VMID)
    assert count == len(walks) <= 4 and cpu == pytest.approx(10.0 * count)

    # Every band at both ends, vmid in bands 0 and 31, each ring once
    keys = [key for windows in walks for key in [(window.ring.band, window.ring.vi, window.ring.vp)
                                                  for window in windows]]
    assert len(keys) == len(set(keys))
    assert {(band, level) for band in range(32) for level in ("low", "high")} <= set(results)
    assert {(0, "mid"), (31, "mid")} <= set(results)
    for windows in walks:
        for window in windows:
            assert window.slowest_hz <= truth(window.ring.band, window.ring.vi, window.ring.vp) <= window.fastest_hz

    # The bands at vmid either side of 3.0 GHz were run, and the gains on the nearer one
    mids = sorted(band for band, level in results if level == "mid")
    below = [band for band in mids if results[band, "mid"].frequency_hz <= 3e9]
    above = [band for band in mids if results[band, "mid"].frequency_hz > 3e9]
    assert below and above and min(above) == max(below) + 1
    assert {(ring.chosen_band({key: r.frequency_hz for key, r in results.items()}), name)
            for name in ring.GAINS} <= set(results)


def result(band, vi, vp, frequency, swing=0.17, vi_v=None, vp_v=None):
    return RingResult(ring=Ring(band, vi, vp), frequency_hz=frequency, swing_v=swing,
                      vi_v=vi if vi_v is None else vi_v, vp_v=vp if vp_v is None else vp_v, drift=0.0)


def table(swings=None):
    results = {}
    for band in range(32):
        for level, vi in (("low", 0.9), ("high", 2.4)):
            results[band, level] = result(band, vi, VMID, grid(band, vi), swing=(swings or {}).get((band, level), 0.17))
    for band in (0, 7, 8, 31):
        results[band, "mid"] = result(band, VMID, VMID, grid(band, VMID), vi_v=VMID + 0.0001 * band)
    return results


def test_figures_name_the_v_i_of_each_range_figure(ring):
    print("each range figure comes with the v_i of its ring")
    printed = ring.figures(table(), VMID)
    assert printed["vmid_v"] == VMID
    assert printed["f_low_ghz"] == pytest.approx(grid(0, 2.4) / 1e9)
    assert printed["f_low_vi_v"] == 2.4
    assert printed["f_high_ghz"] == pytest.approx(grid(31, 0.9) / 1e9)
    assert printed["f_high_vi_v"] == 0.9
    assert printed["f_low_mid_vi_v"] == pytest.approx(VMID)
    assert printed["f_high_mid_vi_v"] == pytest.approx(VMID + 0.0031)
    # 3.0 GHz lies between band 8 (2.93 GHz) and band 9 (3.18 GHz) at vmid, and band 9 is not in the table
    assert printed["band_3ghz"] == 8 and printed["band_3ghz_vi_v"] == pytest.approx(VMID + 0.0008)
    assert printed["vi_error_max_mv"] == pytest.approx(3.1)


@pytest.mark.parametrize("low, high", [((3, "low"), (29, "low")), ((29, "low"), (3, "low"))])
def test_swing_extremes_in_either_order(ring, low, high):
    print(f"smallest swing in band {low[0]}, largest in band {high[0]}")
    printed = ring.figures(table({low: 0.12, high: 0.31}), VMID)
    assert printed["swing_min_v"] == pytest.approx(0.12)
    assert printed["swing_max_v"] == pytest.approx(0.31)


def test_misplaced_controls_are_caught(ring):
    print("v_i 15 mV off its source fails, 5 mV passes; v_p off its source fails too")
    assert not ring.misplaced([result(0, VMID, VMID, 1e9, vi_v=VMID + 0.005)])
    assert ring.misplaced([result(0, VMID, VMID, 1e9, vi_v=VMID + 0.015)])
    assert ring.misplaced([result(0, VMID, VMID, 1e9, vi_v=VMID - 0.015)])
    assert ring.misplaced([result(5, 0.9, VMID, 1e9, vp_v=VMID + 0.02)])


def test_v_i_away_from_vmid_fails(ring):
    print("a ring at vmid with v_i 15 mV either side of bias_gen's vmid fails, 5 mV passes")
    vmid = VMID + 0.0188
    assert not ring.vmid_errors({(0, "mid"): result(0, vmid, vmid, 1e9, vi_v=vmid + 0.005)}, vmid)
    for offset in (0.015, -0.015):
        assert ring.vmid_errors({(0, "mid"): result(0, vmid, vmid, 1e9, vi_v=vmid + offset)}, vmid)
    assert ring.vmid_errors({(0, "mid"): result(0, VMID, VMID, 1e9)}, vmid)

    # a v_i step leaves v_i off vmid, but its v_p must sit there
    assert not ring.vmid_errors({(8, "vi_up"): result(8, vmid + 0.1, vmid, 3e9)}, vmid)
    assert ring.vmid_errors({(8, "vi_up"): result(8, vmid + 0.1, vmid + 0.1, 3e9)}, vmid)
    assert ring.vmid_errors({(8, "vp_up"): result(8, vmid - 0.02, vmid + 0.1, 3e9)}, vmid)
    assert ring.vmid_errors({(8, "high"): result(8, 2.4, vmid - 0.02, 3e9)}, vmid)


def test_vmid_comes_from_bias_gen(ring, monkeypatch, tmp_path):
    print("bias_gen's printed vmid is taken, and a bias_gen that solved without current fails")
    logs = {"text": "v(vmid) = 1.668800e+00\ni(vload_ist) = 6.0e-05\ni(vload_iprop) = 6.0e-05\n"}
    decks = []

    def run(deck, folder):
        decks.append(deck)
        return logs["text"]

    monkeypatch.setattr(ring.kit, "run", run)
    frequency = np.logspace(4, 9, 51)
    monkeypatch.setattr(ring.characterise.waves, "read_raw",
                        lambda path: {"frequency": frequency, "v(vmid)": np.full(51, 0.8 + 0j)})
    cells = ".subckt bias_gen msel0 msel1 msel2 iprop ist vmid vdd vss\n.ends\n"
    vmid, _ = ring.bias_vmid("* h\n", cells, tmp_path, VDD)
    assert vmid == pytest.approx(1.6688)
    assert "bias_gen" in decks[0] and "\nop\n" in decks[0] and ".tran" not in decks[0]
    logs["text"] = logs["text"].replace("i(vload_ist) = 6.0e-05", "i(vload_ist) = 3.0e-08")
    with pytest.raises(MeasureError):
        ring.bias_vmid("* h\n", cells, tmp_path, VDD)


def test_bench_fails_when_v_i_is_off(ring, monkeypatch, tmp_path, capsys):
    print("the whole bench on the grid, once with v_i on its sources and once 20 mV off them")
    monkeypatch.setattr(sys, "argv", ["ring.py", "--out", str(tmp_path)])
    monkeypatch.setattr(ring.kit, "bench_setup", lambda *args: (tmp_path, "* h\n", "* c\n", "tt", VDD, 1.2))
    monkeypatch.setattr(ring, "bias_vmid", lambda *args: (VMID + 0.0188, 0.5))
    walks = fake_walk(ring, monkeypatch)
    assert ring.main() == 0
    printed = capsys.readouterr().out
    assert "band_3ghz = 8" in printed and "kvco_i_mhz_per_v = " in printed
    assert f"vmid_v = {VMID + 0.0188:.4g}" in printed and f"kvco_vi_v = {VMID + 0.0188:.4g}" in printed
    assert walks[-1][0].ring.vp == pytest.approx(VMID + 0.0188)
    assert "cpu_seconds = 30.5" in printed
    assert (tmp_path / "ring_bands.csv").read_text().count("\n") == 33
    fake_walk(ring, monkeypatch, vi_offset=0.02)
    assert ring.main() == 1


def test_gains_take_the_sign_of_the_ring(ring):
    print("a ring that slows by 567 MHz a volt of v_i and 10 % of its frequency a volt of v_p")
    results = {(8, name): result(8, VMID + vi, VMID + vp, grid(8, VMID + vi, VMID + vp))
               for name, (vi, vp) in ring.GAINS.items()}
    kvco_i, kvco_p = ring.gains(results, 8)
    assert kvco_i == pytest.approx(-0.245e9 * 3.47 / 1.5)
    assert kvco_p == pytest.approx(-0.1 * grid(8, VMID))
    with pytest.raises(KeyError):
        ring.gains({key: value for key, value in results.items() if key[1] != "vp_up"}, 8)


def test_chosen_band_waits_for_both_neighbours(ring):
    print("3.0 GHz between bands 7 and 8: undecided until both are run at vmid")
    assert ring.chosen_band({(7, "mid"): 2.75e9, (9, "mid"): 3.25e9}) is None
    assert ring.chosen_band({(7, "mid"): 2.75e9, (8, "mid"): 3.02e9}) == 8
    assert ring.chosen_band({(8, "mid"): 3.02e9, (7, "mid"): 2.99e9}) == 7
    assert ring.chosen_band({(0, "mid"): 3.2e9, (1, "mid"): 3.4e9}) == 0
    assert ring.chosen_band({(30, "mid"): 2.2e9}) is None


def test_a_plan_with_nothing_to_estimate_fails(ring):
    print("rings left that no band run so far can place")
    found = {(5, "mid"): grid(5, VMID)}
    with pytest.raises(MeasureError):
        ring.next_walk(found, VMID)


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
