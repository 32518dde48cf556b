"""Extracted against schematic ring frequency"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, measure, ring_runs  # noqa: E402
from errclk.ring_runs import Ring  # noqa: E402

NEIGHBOURS = ["ring_bias", "cml_div2", "cml_outbuf"]
BANDS = (31, 16, 9, 0)
NETLISTS = {"schematic": ROOT / "spice" / "ring_osc.spice",
            "extracted": ROOT / "build" / "extracted" / "ring_osc_sim.spice"}

# Band 31 is bracketed over every corner. The lower bands are run about a share of it that
# follows the schematic at tt, with these margins.
TOP_BRACKET = (16e9, 3e9)
FAST_MARGIN = 1.4
SLOW_MARGIN = 0.6


def progress(text):
    print(f"ratio: {text}", file=sys.stderr, flush=True)


def share_of_top(band):
    return 0.12 + 0.88 * band / 31


def frequency(header, cells, folder, band, vmid, top=None):
    """One band with v_i and v_p at vmid from bench sources."""
    if top is None:
        fastest, slowest = TOP_BRACKET
    else:
        guess = share_of_top(band) * top
        fastest, slowest = FAST_MARGIN * guess, SLOW_MARGIN * guess
    (result,), _ = ring_runs.run(header, cells, folder, [Ring(band, vmid, vmid)], fastest, slowest,
                                 title=f"ring_osc ratio, band {band}")
    return result.frequency_hz


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "work" / "ring_ratio")
    parser.add_argument("--schematic", type=Path, default=NETLISTS["schematic"], help="ring_osc schematic to compare")
    options = parser.parse_args()
    NETLISTS["schematic"] = options.schematic.resolve()
    for name, path in NETLISTS.items():
        if not path.is_file():
            raise SystemExit(f"ratio: no {name} ring_osc at {path} (make layout, then signoff extract)")
    header = kit.header(options.corner)
    vmid = float(kit.corners(crossings=True)[options.corner]["vdd"]) / 2
    others = kit.cell_netlists(NEIGHBOURS)

    # Run each band on both netlists, the top band first
    found = {}
    for name, path in NETLISTS.items():
        cells = path.read_text() + others
        for band in BANDS:
            progress(f"{name} band {band} at {options.corner}")
            folder = options.out / options.corner / f"{name}_{band:02d}"
            found[name, band] = frequency(header, cells, folder, band, vmid, found.get((name, 31)))

    # Print the table
    progress(f"corner {options.corner}, schematic {NETLISTS['schematic']}")
    for band in sorted(BANDS):
        schematic, extracted = found["schematic", band], found["extracted", band]
        print(f"schematic_band{band:02d}_ghz = {schematic / 1e9:.4f}")
        print(f"extracted_band{band:02d}_ghz = {extracted / 1e9:.4f}")
        print(f"ratio_band{band:02d} = {extracted / schematic:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.SimulationError, measure.MeasureError) as error:
        progress(f"failed: {error}")
        sys.exit(1)
