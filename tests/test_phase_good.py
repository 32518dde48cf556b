"""Phase-good thresholds of the PFD"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests"))

from errclk import phase_good, start  # noqa: E402
from errclk.measure import MeasureError  # noqa: E402
from test_characterise import write_raw  # noqa: E402

VDD_LOGIC = 1.2


def rises(deck, name):
    """Mid-level rising times of a PWL source of the deck."""
    text = re.search(rf"(?m)^{name} \S+ 0 pwl\((.*)\)", deck).group(1)
    values = [float(item) for item in text.split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    up = np.nonzero((levels[:-1] < VDD_LOGIC / 2) & (levels[1:] >= VDD_LOGIC / 2))[0]
    return (times[up] + times[up + 1]) / 2, times, levels


def good_run(lag, lead, shifted=False, runs=None):
    """A stand-in for ngspice on the threshold deck: phase_good changes 0.5 ns after each reference
    edge to whether that cycle's fb minus ref lay inside (-lead, lag). With shifted the deck is a
    power-up deck, whose sources run from READY; otherwise its times are the sequence's own."""
    def run(deck, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        deck = deck.replace("{vdd_logic}", str(VDD_LOGIC))
        references, times, levels = rises(deck, "vref")
        feedbacks, _, _ = rises(deck, "vfb")
        offset = 0.0 if shifted else start.READY
        grid = np.arange(references[0] - 1e-9, times[-1] + 0.5e-9, 5e-12)
        good = np.full(grid.shape, VDD_LOGIC)
        for reference, feedback in zip(references, feedbacks):
            level = VDD_LOGIC if -lead < feedback - reference < lag else 0.0
            good = np.where(grid >= reference + 0.5e-9, level, good)
        reference_wave = np.interp(grid, times, levels)
        write_raw(folder / "good.raw", ["time", "v(ref)", "v(phase_good)"], [grid + offset, reference_wave, good])
        if runs is not None:
            runs.append(folder.name)
    return run


def test_window_of_a_known_pfd(tmp_path):
    print("phase_good: thresholds of 0.652 ns lagging and 0.713 ns leading, on the sweeps' 10 ps grid")
    runs = []
    lag, lead = phase_good.window(tmp_path, "* header", "* cells", VDD_LOGIC, good_run(0.652e-9, 0.713e-9,
                                                                                        runs=runs))
    assert lag == pytest.approx(0.655e-9, abs=1e-15)
    assert lead == pytest.approx(0.715e-9, abs=1e-15)
    assert runs == ["lag_coarse", "lag_fine", "lead_coarse", "lead_fine"]


def test_window_keeps_lag_and_lead_apart(tmp_path):
    print("phase_good: a PFD with the wider side late gives the wider lag")
    lag, lead = phase_good.window(tmp_path, "* header", "* cells", VDD_LOGIC, good_run(0.913e-9, 0.434e-9))
    assert lag == pytest.approx(0.915e-9, abs=1e-15)
    assert lead == pytest.approx(0.435e-9, abs=1e-15)


def test_deck_drives_one_error_a_cycle_after_two_settle_cycles(tmp_path):
    decks = []

    def run(deck, folder):
        decks.append(deck)
        good_run(0.6e-9, 0.6e-9)(deck, folder)

    phase_good.run_good(tmp_path, "* header", "* cells", VDD_LOGIC, [0.3, -0.5], run)
    references, _, _ = rises(decks[0].replace("{vdd_logic}", "1.2"), "vref")
    feedbacks, _, _ = rises(decks[0].replace("{vdd_logic}", "1.2"), "vfb")
    assert feedbacks - references == pytest.approx([0, 0, 0.3e-9, -0.5e-9, 0], abs=1e-15)
    assert "xpfd ref fb rst up dn phase_good vdd_logic 0 pfd" in decks[0]


@pytest.mark.parametrize("lag, lead", [(5e-9, 0.6e-9), (0.6e-9, 0.1e-9), (0.1e-9, 0.6e-9)])
def test_window_refuses_a_threshold_outside_the_sweep(tmp_path, lag, lead):
    print(f"phase_good: lag {lag}, lead {lead} lie outside the coarse sweep and fail")
    with pytest.raises(MeasureError):
        phase_good.window(tmp_path, "* header", "* cells", VDD_LOGIC, good_run(lag, lead))


def test_window_refuses_a_missing_or_short_run(tmp_path):
    print("phase_good: a run that writes nothing, and one with a reference edge missing")
    with pytest.raises(MeasureError):
        phase_good.window(tmp_path / "none", "* header", "* cells", VDD_LOGIC, lambda deck, folder: None)

    def short(deck, folder):
        good_run(0.6e-9, 0.6e-9)(deck, folder)
        text = (Path(folder) / "good.raw").read_text()
        lines = text.split("\n")
        count = int(re.search(r"No. Points: (\d+)", text).group(1))
        keep = count * 3 // 4
        values = lines.index("Values:")
        cut = "\n".join(lines[:values + 1 + 3 * keep]).replace(f"No. Points: {count}", f"No. Points: {keep}")
        (Path(folder) / "good.raw").write_text(cut + "\n")

    with pytest.raises(MeasureError):
        phase_good.window(tmp_path / "short", "* header", "* cells", VDD_LOGIC, short)
