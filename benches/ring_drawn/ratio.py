"""Extracted against schematic ring frequency."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches" / "ring"))

import ring  # noqa: E402
from errclk import kit, measure  # noqa: E402

NEIGHBOURS = ["ring_bias", "cml_div2", "cml_outbuf"]
BANDS = (0, 9, 16, 31)
NETLISTS = {"schematic": ROOT / "spice" / "ring_osc.spice",
            "extracted": ROOT / "build" / "extracted" / "ring_osc_sim.spice"}


def models_from(source):
    neighbours = "".join(f".include {ROOT / 'spice' / cell}.spice\n" for cell in NEIGHBOURS)
    return lambda corner: kit.header(corner) + f".include {source}\n" + neighbours


def frequency(corner, folder, band):
    """One band at vi and vp of vmid, with a longer run when too few edges are seen."""
    slowest = 0.3e9 if band < 9 else 1.0e9
    for attempt in range(2):
        try:
            return ring.simulate(corner, folder, [("mid", band, ring.VMID, ring.VMID)], 16e9, slowest)["mid"]
        except measure.MeasureError as error:
            if attempt:
                raise kit.SimulationError(f"band {band} did not oscillate: {error}") from error
            slowest /= 2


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

    # Run each band on both netlists
    found = {}
    for name, path in NETLISTS.items():
        ring.models = models_from(path)
        for band in BANDS:
            ring.progress(f"{name} band {band} at {options.corner}")
            found[name, band] = frequency(options.corner, options.out / options.corner / f"{name}_{band:02d}", band)

    # Print the table
    ring.progress(f"corner {options.corner}, schematic {NETLISTS['schematic']}")
    for band in BANDS:
        schematic, extracted = found["schematic", band], found["extracted", band]
        print(f"schematic_band{band:02d}_ghz = {schematic / 1e9:.4f}")
        print(f"extracted_band{band:02d}_ghz = {extracted / 1e9:.4f}")
        print(f"ratio_band{band:02d} = {extracted / schematic:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.SimulationError, measure.MeasureError) as error:
        ring.progress(f"ratio failed: {error}")
        sys.exit(1)
