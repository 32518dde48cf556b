"""Ring bench retries and the short band check"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


class Reached(Exception):
    """Raised in place of reading the raw file, once a deck has run."""


def reached(path):
    raise Reached(path)


@pytest.fixture
def ring(monkeypatch):
    spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring" / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "models", lambda corner: "* models\n")
    return module


def failing_runs(ring, monkeypatch, messages):
    """Make kit.run raise the given messages in turn, then pass; return the decks it was given."""
    decks = []

    def fake_run(deck, folder, minutes=30):
        decks.append(deck)
        if len(decks) <= len(messages):
            raise ring.kit.SimulationError(messages[len(decks) - 1])
        return ""

    monkeypatch.setattr(ring.kit, "run", fake_run)
    monkeypatch.setattr(ring.measure, "read_raw", reached)
    return decks


def test_operating_point_retry_adds_the_shunt_once(ring, monkeypatch, tmp_path):
    print("an operating point that fails once is run again with the shunt and counted")
    decks = failing_runs(ring, monkeypatch, ["ngspice failed in x: Error: Transient op failed, timestep too small"])
    with pytest.raises(Reached):
        ring.simulate("tt", tmp_path, [("mid", 9, 1.65, 1.65)], 3e9, 3e9)
    assert len(decks) == 2
    assert "rshunt" not in decks[0] and "rshunt=1e12" in decks[1]
    assert ring.shunted == 1


def test_stalled_transient_retries_with_the_fine_step(ring, monkeypatch, tmp_path):
    print("a transient that stalls is run again with a 2 ps step and no shunt")
    decks = failing_runs(ring, monkeypatch, ["doAnalyses: TRAN:  Timestep too small; time = 2e-10"])
    with pytest.raises(Reached):
        ring.simulate("tt", tmp_path, [("mid", 9, 1.65, 1.65)], 3e9, 3e9)
    assert "tran 2e-12" in decks[1] and "rshunt" not in decks[1]
    assert ring.shunted == 0


def test_other_failures_and_repeats_stop_the_bench(ring, monkeypatch, tmp_path):
    print("an unknown failure, and an operating point that fails with the shunt as well")
    failing_runs(ring, monkeypatch, ["ngspice failed in x: Error: unknown subckt"])
    with pytest.raises(ring.kit.SimulationError):
        ring.simulate("tt", tmp_path, [("mid", 9, 1.65, 1.65)], 3e9, 3e9)
    op = "ngspice failed in x: Error: Transient op failed, timestep too small"
    failing_runs(ring, monkeypatch, [op, op])
    with pytest.raises(ring.kit.SimulationError):
        ring.simulate("tt", tmp_path, [("mid", 9, 1.65, 1.65)], 3e9, 3e9)


@pytest.mark.parametrize("offset", [0.0, 0.12e9])
def test_quick_check_finds_the_band_nearest_3ghz(ring, monkeypatch, tmp_path, offset):
    print(f"a band grid of 214 MHz steps from {1.0 + offset / 1e9:.2f} GHz")
    grid = {band: 1.0e9 + offset + 0.214e9 * band - 1.5e6 * band * band for band in range(32)}
    runs = []

    def fake_level(corner, folder, band, level, guess):
        runs.append(band)
        ring.swings["mid"] = 0.17 + band / 1000
        return grid[band]

    monkeypatch.setattr(ring, "sweep_level", fake_level)
    figures = ring.quick("tt", tmp_path)
    nearest = min(grid, key=lambda band: abs(grid[band] - 3.0e9))
    assert figures["band_3ghz"] == nearest
    assert figures["f_band_3ghz_ghz"] == pytest.approx(grid[nearest] / 1e9)
    assert figures["swing_3ghz_v"] == pytest.approx(0.17 + nearest / 1000)
    assert figures["f_low_mid_ghz"] == pytest.approx(grid[0] / 1e9)
    assert len(runs) <= 7
