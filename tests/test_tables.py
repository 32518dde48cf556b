"""Sizing tables"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from errclk import kit, tables  # noqa: E402
from errclk.measure import MeasureError  # noqa: E402


@pytest.fixture(scope="module")
def nmos_rows(tmp_path_factory):
    return tables.mos_table("sg13_lv_nmos", "tt", tmp_path_factory.mktemp("tables"))


def test_lv_nmos_table_is_physical(nmos_rows):
    shortest = [row for row in nmos_rows if row["l_um"] == 0.13]
    assert len(shortest) == round(1.2 / tables.STEP) + 1
    assert 20 < max(row["gm_id"] for row in shortest) < 40
    assert 40e9 < max(row["ft"] for row in shortest) < 120e9
    assert all(row["vds"] == pytest.approx(0.6) for row in shortest)


def test_table_cgg_matches_an_ac_gate_current(nmos_rows, tmp_path):
    deck = "\n".join(["gate capacitance check", kit.header("tt"),
                      "xm1 d g 0 0 sg13_lv_nmos w=10u l=0.26u ng=1", "vg g 0 0.6 ac 1", "vd d 0 0.6",
                      ".control", "ac lin 1 1e8 1e8", "print imag(vg#branch)", ".endc", ".end"]) + "\n"
    log = kit.run(deck, tmp_path)
    gate_current = float(log.split("imag(vg#branch) =")[1].split()[0])
    row = next(row for row in nmos_rows if row["l_um"] == 0.26 and abs(row["vgs"] - 0.6) < 1e-6)
    assert -gate_current / (2 * math.pi * 1e8) == pytest.approx(row["cgg"], rel=0.02)


def test_npn_gm_is_ic_over_vt_at_low_current(tmp_path):
    rows = tables.npn_table("tt", tmp_path, np.array([1e-5, 1e-4, 1e-3]))
    thermal_voltage = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert rows[0]["ic"] == pytest.approx(1e-5, rel=0.01)
    assert rows[0]["gm_ic"] == pytest.approx(1 / thermal_voltage, rel=0.05)
    assert 100e9 < max(row["ft"] for row in rows) < 500e9


def test_lookup_interpolates_in_gm_id_and_length(tmp_path):
    rows = []
    for length, scale in ((0.5, 1.0), (1.0, 2.0)):
        for vgs, gm_id in ((0.2, 25.0), (0.4, 20.0), (0.6, 10.0), (0.8, 5.0)):
            rows.append({column: 0.0 for column in tables.MOS_COLUMNS} | {
                "l_um": length, "vgs": vgs, "gm_id": gm_id, "id_w": scale * vgs})
    tables.write_csv(tmp_path / "sg13_hv_nmos.csv", tables.MOS_COLUMNS, rows)

    row = tables.lookup("sg13_hv_nmos", 0.5, 15.0, folder=tmp_path)
    assert row["vgs"] == pytest.approx(0.5)
    row = tables.lookup("sg13_hv_nmos", 0.75, 15.0, folder=tmp_path)
    assert row["id_w"] == pytest.approx(1.5 * 0.5)
    with pytest.raises(MeasureError):
        tables.lookup("sg13_hv_nmos", 0.75, 30.0, folder=tmp_path)
    with pytest.raises(MeasureError):
        tables.lookup("sg13_hv_nmos", 2.0, 15.0, folder=tmp_path)
    with pytest.raises(MeasureError):
        tables.lookup("sg13_hv_pmos", 0.5, 15.0, folder=tmp_path)
