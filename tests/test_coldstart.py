"""Tests of the RTL cold start for the model bench"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))
sys.path.insert(0, str(ROOT / "tests"))

from errclk import coldstart  # noqa: E402
from errclk.coldstart import ColdStart  # noqa: E402


def results(times, locked=None):
    locked = locked or {}
    return {n: ColdStart(n, locked.get(n, True), time if locked.get(n, True) else None, 10, not locked.get(n, True))
            for n, time in zip(coldstart.N_VALUES, times)}


def test_figures_take_the_slowest_lock():
    assert coldstart.figures(results([12.0, 13.5, 11.0, 12.2, 12.9])) == (1, 13.5)
    assert coldstart.figures(results([13.5, 12.0, 11.0, 12.9, 12.2])) == (1, 13.5)


def test_figures_with_a_failed_n():
    assert coldstart.figures(results([12.0, 13.5, 11.0, 12.2, 12.9], {28: False})) == (0, None)


def test_figures_need_every_n():
    partial = results([12.0, 13.5, 11.0, 12.2])
    with pytest.raises(coldstart.HarnessError):
        coldstart.figures(partial)


@pytest.mark.parametrize("text", [None, "", "{", '{"n": 16}', "[]", json.dumps([{"n": 16}] * 4)])
def test_read_results_refuses_missing_or_garbled(tmp_path, text):
    path = tmp_path / "coldstart.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(coldstart.HarnessError):
        coldstart.read_results(path, 5)


def test_cold_start_needs_a_blocks_file(tmp_path):
    with pytest.raises(coldstart.HarnessError):
        coldstart.cold_start(tmp_path / "missing.json", tmp_path)


def test_msel_code():
    assert [coldstart.msel_code(n) for n in coldstart.N_VALUES] == [0, 1, 2, 3, 4]


def test_cold_start_on_sketch_blocks(tmp_path):
    # The sketch ring is linear in the band code, so the band nearest N f_ref at vmid is known.
    import sketch

    blocks = sketch.blocks()
    path = tmp_path / "blocks.json"
    blocks.to_json(path)
    found, cpu = coldstart.cold_start(path, tmp_path / "run")
    assert sorted(found) == list(coldstart.N_VALUES)
    for n, result in found.items():
        target = n * coldstart.F_REF
        nearest = min(range(32), key=lambda band: abs(blocks.ring.frequency(band, 1.65, 1.65) - target))
        assert result.locked and not result.cal_fail
        assert result.band == nearest
        assert 5 < result.time_us < 20
    assert coldstart.figures(found)[0] == 1
    assert cpu > 0


def test_band_31_short_of_the_reference_drives_v_i_to_the_rail_and_sets_cal_fail(tmp_path, monkeypatch):
    # A built table whose band 31 tops out at 3.9 GHz, so that N = 32 cannot lock. The loop closes in
    # band 31 and pulls v_i to 0.3 V, far below the table's runs, which hold their nearest value with
    # no error. The pumps comply down to 0.3 V here, so that v_i gets there. This ring is slower
    # than any corner's, so the deck brackets are not checked.
    import sketch
    from test_ring_table import VMID, Runner, curved

    from errclk import ring_table

    scale = 3.9e9 / curved(31, 0.9, 1.6546)
    table, _ = ring_table.build(Runner(lambda band, vi, vp: curved(band, vi, vp, scale), brackets=False), VMID)
    monkeypatch.setattr(sketch, "COMPLIANCE", (0.3, 2.95))
    blocks = sketch.blocks()
    blocks.ring = table
    path = tmp_path / "blocks.json"
    blocks.to_json(path)
    found, _ = coldstart.cold_start(path, tmp_path / "run")
    short = found[32]
    print(f"N = 32: band {short.band}, cal_fail {short.cal_fail}, lowest v_i {short.vi_low:.3f} V, "
          f"{short.outside} lookups outside the table")
    assert short.band == 31 and short.cal_fail and not short.locked
    assert short.vi_low <= 0.31
    assert short.outside > 0
    for n in (16, 20, 24):
        assert found[n].locked and not found[n].cal_fail
        assert found[n].band == table.search(n)
