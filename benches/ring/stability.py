#!/usr/bin/env python3
"""ring_bias replica loop gain"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, measure  # noqa: E402

CELLS = ["ring_osc", "ring_bias", "cml_div2", "cml_outbuf"]
BANDS = (0, 16, 31)
SWEEP = "dec 40 1e4 1e10"
# The probe breaks the loop at the amplifier's replica input, a MOS gate
PROBED = "xmab aout rep atail"


def progress(text):
    print(text, file=sys.stderr, flush=True)


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the two injections at one break point (Middlebrook's double injection).

    voltage_ratio is -v(driver side)/v(load side) with a series voltage source, and
    current_ratio is i(driver side)/i(load side) with a shunt current source.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, gain):
    """(crossover in Hz, phase margin in degrees, gain margin in dB) of a loop gain.

    The crossover is the first fall of |T| through 1. The gain margin is taken at the first
    phase crossing of -180 degrees above the crossover, or is infinite when there is none.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("margins needs a rising frequency axis and a gain of the same length")
    magnitude = 20 * np.log10(np.abs(gain))
    if magnitude[0] <= 0:
        raise measure.MeasureError(f"the loop gain starts at {magnitude[0]:.1f} dB, below unity")
    falls = np.where((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(falls) == 0:
        raise measure.MeasureError("the loop gain never falls through unity")
    k = falls[0]
    log_f = np.log10(frequency)
    crossing = 10 ** np.interp(0.0, [magnitude[k + 1], magnitude[k]], [log_f[k + 1], log_f[k]])

    # Unwrap from the low end, where the loop gain's phase is near zero
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    phase_at = np.interp(np.log10(crossing), log_f, phase)
    margin = 180 + phase_at
    beyond = np.where((frequency[:-1] >= crossing) & (phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if len(beyond) == 0:
        return float(crossing), float(margin), float("inf")
    j = beyond[0]
    at = np.interp(-180.0, [phase[j + 1], phase[j]], [magnitude[j + 1], magnitude[j]])
    return float(crossing), float(margin), float(-at)


def probed_bias(text):
    """ring_bias with a zero-volt probe and an idle current probe at the amplifier's replica input."""
    if text.count(PROBED) != 1:
        raise measure.MeasureError(f"ring_bias holds {text.count(PROBED)} lines starting {PROBED!r}")
    return text.replace(PROBED, "vprobe rep_probe rep dc 0 ac 1\niprobe 0 rep dc 0 ac 0\n"
                        "xmab aout rep_probe atail")


def cell_texts(corner):
    if os.environ.get("SIGNOFF_NETLIST"):
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    else:
        cells = kit.cell_netlists(CELLS)
        header = kit.header(corner)
    bias = re.search(r"(?ms)^\.subckt ring_bias .*?^\.ends[^\n]*\n", cells)
    if not bias:
        raise measure.MeasureError("the cell netlist holds no ring_bias")
    return header, cells.replace(bias.group(0), probed_bias(bias.group(0)))


def deck(header, cells, band):
    bits = "\n".join(f"vb{bit} b{bit} 0 {'0' if band >> bit & 1 else '{vdd}'}" for bit in range(5))
    return f"""* ring_bias loop gain, band {band}
{header}
{cells}
vdd vdd 0 {{vdd}}
vlogic vdd_logic 0 {{vdd_logic}}
{bits}
vvi vi 0 {{vdd/2}}
vvp vp 0 {{vdd/2}}
ven en 0 {{vdd}}
xbias b0 b1 b2 b3 b4 vi vp en vtail vdd 0 ring_bias
xosc b0 b1 b2 b3 b4 vi vp vtail outp outn vdd 0 ring_osc
xdiv outp outn vdd_logic divp divp divn vdd vdd_logic 0 cml_div2
xbuf outp outn padp padn vdd 0 cml_outbuf
xpadp padp 0 cap_cmim w=11.5u l=11.5u
xpadn padn 0 cap_cmim w=11.5u l=11.5u
.control
set filetype=binary
ac {SWEEP}
write voltage.raw v(xbias.rep) v(xbias.rep_probe)
alter v.xbias.vprobe acmag=0
alter i.xbias.iprobe acmag=1
ac {SWEEP}
write current.raw i(v.xbias.vprobe)
.endc
.end
"""


def band_margins(header, cells, folder, band):
    kit.run(deck(header, cells, band), folder)
    voltage = measure.read_raw(folder / "voltage.raw")
    current = measure.read_raw(folder / "current.raw")
    frequency = measure.vector(voltage, "frequency")
    tv = -measure.vector(voltage, "v(xbias.rep)") / measure.vector(voltage, "v(xbias.rep_probe)")

    # The injected 1 A splits into the gate side, through the probe, and the replica side
    into_gate = -measure.vector(current, "i(v.xbias.vprobe)")
    ti = (1 - into_gate) / into_gate
    gain = loop_gain(tv, ti)
    return margins(frequency, gain), float(20 * np.log10(abs(gain[0])))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    options = parser.parse_args()
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "ring" / "stability" / options.corner))
    header, cells = cell_texts(options.corner)

    # Measure each band's loop
    figures = {}
    for band in BANDS:
        (crossing, margin, gain_margin), low = band_margins(header, cells, out / f"band{band:02d}", band)
        progress(f"band {band} at {options.corner}: {low:.1f} dB at 10 kHz, crossover {crossing / 1e6:.1f} MHz, "
                 f"phase margin {margin:.1f} deg, gain margin {gain_margin:.1f} dB")
        figures |= {f"dc_gain_db_band{band}": low, f"crossover_mhz_band{band}": crossing / 1e6,
                    f"phase_margin_deg_band{band}": margin, f"gain_margin_db_band{band}": gain_margin}
    figures["phase_margin_min_deg"] = min(figures[f"phase_margin_deg_band{band}"] for band in BANDS)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (kit.SimulationError, measure.MeasureError) as error:
        progress(f"stability bench failed: {error}")
        sys.exit(1)
