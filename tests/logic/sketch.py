"""Sketch Blocks from hand-written tt figures"""

import json
from pathlib import Path

import numpy as np

from errclk.model import M_VALUES, Blocks, Curve, RingTable

ROOT = Path(__file__).resolve().parents[2]
FIGURES = ROOT / "tests" / "cases" / "logic_blocks_tt.json"

# pump output compliance, outside which the currents fall away
COMPLIANCE = (0.35, 2.95)

# ring table levels of v_i and v_p
RING_VOLTAGES = (0.9, 1.3, 1.65, 2.0, 2.4)


def blocks(path=FIGURES):
    figures = json.loads(Path(path).read_text())
    v = np.round(np.arange(0.2, 3.1001, 0.05), 4)
    window = np.clip(np.minimum(v - COMPLIANCE[0], COMPLIANCE[1] - v) / 0.15, 0, 1)

    # square-law self-tracking pump and a flat proportional pump, equal up and dn
    boost = figures["pump_st_boost_at_0v6"] - 1
    shape = 1 + boost * ((v - figures["pump_st_minimum_v"]) / 0.6) ** 2
    pump_st, pump_prop = {}, {}
    for m in M_VALUES:
        current = m * figures["pump_st_unit_a"] * shape * window + 1e-9
        pump_st[m] = Curve(v, current, current, np.zeros_like(v))
        current = m * figures["pump_prop_unit_a"] * window + 1e-9
        pump_prop[m] = Curve(v, current, current, np.zeros_like(v))

    # a ring linear in the band code, v_i and v_p, tabled at every band
    def linear(band, vi, vp):
        return (figures["band0_vmid_hz"] + band * step + figures["k_i_hz_per_v"] * (vi - figures["vmid"])
                + figures["k_p_hz_per_v"] * (vp - figures["vmid"]))

    step = (figures["band31_vmid_hz"] - figures["band0_vmid_hz"]) / 31
    ring = RingTable.sample(linear, figures["vmid"], vi_levels=RING_VOLTAGES, vp_levels=RING_VOLTAGES)

    frequencies = np.logspace(4, 9, 11)
    impedance = np.full(frequencies.shape, complex(figures["z_vmid_ohm"]))
    return Blocks(corner=figures["corner"], vdd=figures["vdd"], vmid=figures["vmid"], pump_st=pump_st,
                  pump_prop=pump_prop, c_i=figures["c_i"], r_p=figures["r_p"], c_p=figures["c_p"],
                  z_vmid=(frequencies, impedance), ring=ring, divider_latency_s=figures["divider_latency_s"],
                  reset_pulse_s=figures["reset_pulse_s"], phase_good_lag_s=figures["phase_good_lag_s"],
                  phase_good_lead_s=figures["phase_good_lead_s"], leakage_a=figures["leakage_a"],
                  wake_restart_s=figures["wake_restart_s"])
