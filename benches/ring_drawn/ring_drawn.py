"""Drawn ring bench."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches" / "ring"))

import ring  # noqa: E402
from errclk import kit, measure  # noqa: E402

# ring_osc comes from sign-off, extracted; its bias and loads come from their schematics
NEIGHBOURS = ["ring_bias", "cml_div2", "cml_outbuf"]
BAND = 31


def models(corner):
    """Kit header and ring_osc from sign-off, or from the schematic by hand, with its neighbours."""
    neighbours = "".join(f".include {ROOT / 'spice' / cell}.spice\n" for cell in NEIGHBOURS)
    if os.environ.get("SIGNOFF_HEADER"):
        return (f".include {os.environ['SIGNOFF_HEADER']}\n"
                f".include {os.environ['SIGNOFF_NETLIST']}\n" + neighbours)
    source = kit.cell_path("ring_osc")
    ring.progress(f"ring_osc from {source.relative_to(ROOT)}")
    return kit.header(corner) + f".include {source}\n" + neighbours


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", help="run folder, build/work/ring_drawn by default")
    options = parser.parse_args()
    out = Path(os.environ.get("SIGNOFF_DIR") or options.out or ROOT / "build" / "work" / "ring_drawn" / options.corner)
    out.mkdir(parents=True, exist_ok=True)

    # Run the top band with both tuning inputs at half the supply
    ring.models = models
    ring.progress(f"band {BAND}, vi and vp at vdd/2, {options.corner}")
    half = "{vdd/2}"
    high = None
    for attempt in range(2):
        slowest = 2e9 / (attempt + 1)
        try:
            high = ring.simulate(options.corner, out / f"band{BAND}", [("top", BAND, half, half)], 16e9, slowest)["top"]
            break
        except measure.MeasureError as error:
            if attempt:
                raise kit.SimulationError(f"band {BAND} did not oscillate: {error}") from error
            ring.progress("  too few edges, running twice as long")

    print(f"f_high_mid_ghz = {high / 1e9:.4g}")
    print(f"swing_high_v = {ring.swings['top']:.4g}")
    print(f"shunted_decks = {ring.shunted}")
    print(f"cpu_seconds = {ring.cpu_seconds():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (kit.SimulationError, measure.MeasureError) as error:
        ring.progress(f"ring_drawn bench failed: {error}")
        sys.exit(1)
