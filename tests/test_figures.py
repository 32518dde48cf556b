"""Block bench figures"""

import numpy as np
import pytest

from errclk.figures import boost_ratio, current_minimum, mismatch_pct, ring_figures
from errclk.measure import MeasureError


def parabola(voltage, centre=1.65, floor=60e-6, curvature=60e-6 / 0.36):
    return floor + curvature * (voltage - centre) ** 2


def test_minimum_and_boost_of_a_known_parabola():
    voltage = np.linspace(0.9, 2.4, 151)
    current = parabola(voltage, centre=1.70)
    v_min, i_min = current_minimum(voltage, current)
    assert v_min == pytest.approx(1.70, abs=1e-6)
    assert i_min == pytest.approx(60e-6, rel=1e-6)
    assert boost_ratio(voltage, current) == pytest.approx(2.0, rel=1e-3)


def test_boost_takes_the_smaller_side():
    voltage = np.linspace(0.9, 2.4, 151)
    steep = np.where(voltage > 1.65, parabola(voltage, curvature=2 * 60e-6 / 0.36), parabola(voltage))
    assert boost_ratio(voltage, steep) == pytest.approx(2.0, rel=1e-2)
    mirrored = np.where(voltage < 1.65, parabola(voltage, curvature=2 * 60e-6 / 0.36), parabola(voltage))
    assert boost_ratio(voltage, mirrored) == pytest.approx(2.0, rel=1e-2)


def test_mismatch_of_a_two_percent_offset_either_way():
    voltage = np.linspace(0.9, 2.4, 151)
    sink = np.full_like(voltage, 101e-6)
    source = np.full_like(voltage, 99e-6)
    assert mismatch_pct(voltage, sink, source, 1.65) == pytest.approx(2.0, rel=1e-6)
    assert mismatch_pct(voltage, source, -sink, 1.65) == pytest.approx(2.0, rel=1e-6)


def test_mismatch_looks_only_inside_the_window():
    voltage = np.linspace(0.9, 2.4, 151)
    sink = np.where(np.abs(voltage - 1.65) > 0.35, 150e-6, 100e-6)
    assert mismatch_pct(voltage, sink, np.full_like(voltage, 100e-6), 1.65) == pytest.approx(0.0, abs=1e-9)


def test_pump_figures_refuse_bad_sweeps():
    voltage = np.linspace(0.9, 2.4, 151)
    with pytest.raises(MeasureError):
        current_minimum(voltage, voltage)
    with pytest.raises(MeasureError):
        mismatch_pct(voltage, voltage, voltage, 3.0)
    with pytest.raises(MeasureError):
        boost_ratio(np.linspace(1.4, 1.9, 51), parabola(np.linspace(1.4, 1.9, 51)))


def band_table(step=0.2e9, gain=-0.7e9, start=1.0e9):
    return {band: {"low": start + band * step - gain * 0.75, "mid": start + band * step,
                   "high": start + band * step + gain * 0.75} for band in range(32)}


def test_ring_figures_of_a_known_grid():
    figures = ring_figures(band_table())
    assert figures["f_low_mid_ghz"] == pytest.approx(1.0)
    assert figures["f_high_mid_ghz"] == pytest.approx(1.0 + 31 * 0.2)
    assert figures["f_low_ghz"] == pytest.approx(1.0 - 0.525)
    assert figures["f_high_ghz"] == pytest.approx(7.2 + 0.525)
    # spans of 1.05 GHz a band, 0.2 GHz apart, overlap by 0.85 GHz
    assert figures["overlap_min_pct"] == pytest.approx(100 * 0.85 / 1.05)


def test_ring_figures_do_not_depend_on_the_sign_of_the_gain():
    assert ring_figures(band_table(gain=0.7e9)) == pytest.approx(ring_figures(band_table()))


def test_ring_overlap_takes_the_worst_pair_in_either_order():
    for narrow in (3, 27):
        table = band_table()
        table[narrow + 1] = {key: value + 0.9e9 for key, value in table[narrow + 1].items()}
        assert ring_figures(table)["overlap_min_pct"] == pytest.approx(100 * (1.05 - 1.1) / 1.05)


def test_ring_figures_refuse_a_missing_band_or_value():
    table = band_table()
    del table[17]
    with pytest.raises(MeasureError):
        ring_figures(table)
    table = band_table()
    table[5]["mid"] = float("nan")
    with pytest.raises(MeasureError):
        ring_figures(table)


def test_ring_figures_need_vmid_only_in_the_end_bands():
    print("inner bands without vmid give the same figures; band 0 or 31 without it, or a band without 2.4 V, fail")
    full = ring_figures(band_table())
    table = band_table()
    for band in range(1, 31):
        del table[band]["mid"]
    assert ring_figures(table) == pytest.approx(full)
    for band, level in ((0, "mid"), (31, "mid"), (5, "high"), (5, "low")):
        broken = band_table()
        del broken[band][level]
        with pytest.raises(MeasureError):
            ring_figures(broken)


def load_plot_tuning():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parents[1] / "scripts" / "plot_tuning.py"
    spec = importlib.util.spec_from_file_location("plot_tuning", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_bands(path, rows):
    header = "band,f_vi_0p9_ghz,f_vi_vmid_ghz,f_vi_2p4_ghz,swing_vi_0p9_v,swing_vi_vmid_v,swing_vi_2p4_v,vi_vmid_v\n"
    path.write_text(header + "".join(",".join(str(value) for value in row) + "\n" for row in rows))


def test_tuning_table_keeps_vmid_only_where_run(tmp_path):
    print("a band table from the ring bench, with vmid in bands 0 and 31 only")
    plot = load_plot_tuning()
    rows = [[band, 1.2 + 0.25 * band, 1.0 + 0.25 * band if band in (0, 31) else "", 0.85 + 0.25 * band,
             0.17, 0.17 if band in (0, 31) else "", 0.17, 1.65 if band in (0, 31) else ""] for band in range(32)]
    write_bands(tmp_path / "ring_bands.csv", rows)
    bands = plot.read_bands(tmp_path / "ring_bands.csv")
    assert bands[0] == pytest.approx([1.2, 1.0, 0.85])
    assert bands[5][1] is None and bands[5][0] == pytest.approx(2.45)


def test_tuning_table_refuses_a_missing_end_or_band(tmp_path):
    print("a band without its 2.4 V value, and a table without band 17")
    plot = load_plot_tuning()
    rows = [[band, 1.2, 1.0, 0.85, 0.17, 0.17, 0.17, 1.65] for band in range(32)]
    rows[4][3] = ""
    write_bands(tmp_path / "ring_bands.csv", rows)
    with pytest.raises(SystemExit):
        plot.read_bands(tmp_path / "ring_bands.csv")
    rows[4][3] = 0.85
    write_bands(tmp_path / "ring_bands.csv", rows[:17] + rows[18:])
    with pytest.raises(SystemExit):
        plot.read_bands(tmp_path / "ring_bands.csv")
    with pytest.raises(SystemExit):
        plot.read_bands(tmp_path / "missing.csv")
