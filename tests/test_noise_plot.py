"""Phase-noise plot"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from errclk import noise

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "plot_phase_noise.py"


def plot_module():
    spec = importlib.util.spec_from_file_location("plot_phase_noise", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_case(folder, corner, jitter):
    f = np.logspace(4, 7.7, 8)
    psd = {"ring": np.full(8, -110.0), "reference": np.full(8, -130.0), "total": np.full(8, -109.0)}
    noise.Estimate(corner, 3e9, f, psd, {"ring": jitter, "total": jitter}, jitter, jitter,
                   run=f"python3 benches/noise/noise.py --corner {corner}").write(folder)
    return folder


def test_the_worst_corner_is_picked_in_either_order(tmp_path):
    plot = plot_module()
    low = write_case(tmp_path / "tt", "tt", 3.0)
    high = write_case(tmp_path / "ss_hot", "ss_hot", 5.0)
    print("two estimates, 3 ps and 5 ps, in both orders")
    for folders in ([low, high], [high, low]):
        folder, data, _, _ = plot.worst(folders)
        assert data["corner"] == "ss_hot" and folder == high


def test_a_missing_or_garbled_estimate_fails(tmp_path):
    plot = plot_module()
    good = write_case(tmp_path / "tt", "tt", 3.0)
    with pytest.raises(noise.NoiseError):
        plot.worst([good, tmp_path / "absent"])
    (good / "phase_noise.csv").write_text("frequency_hz\n")
    with pytest.raises(noise.NoiseError):
        plot.worst([good])
    with pytest.raises(noise.NoiseError):
        plot.worst([])


def test_the_plot_is_drawn_and_small(tmp_path, monkeypatch):
    plot = plot_module()
    write_case(tmp_path / "tt", "tt", 3.0)
    output = tmp_path / "phase_noise.png"
    monkeypatch.setattr("sys.argv", ["plot_phase_noise.py", str(output), str(tmp_path / "tt")])
    plot.main()
    assert output.is_file() and output.stat().st_size < 100_000
