"""Drawn ring bench"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, measure, ring_runs  # noqa: E402
from errclk.ring_runs import Ring  # noqa: E402

# ring_osc comes from sign-off, extracted; its bias and loads come from their schematics
NEIGHBOURS = ["ring_bias", "cml_div2", "cml_outbuf"]
BAND = 31

# The band's frequency over every corner lies inside this bracket
BRACKET = (16e9, 3e9)

# v_i and v_p must sit this close to vdd/2
PLACEMENT = 10e-3


def progress(text):
    print(f"ring_drawn: {text}", file=sys.stderr, flush=True)


def neighbours():
    return "".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in NEIGHBOURS)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder, build/work/ring_drawn/<corner> by default")
    options = parser.parse_args()
    out, header, ring, corner, vdd, _ = kit.bench_setup("ring_drawn", options.corner, options.out, ["ring_osc"])
    if not kit.from_signoff():
        progress(f"ring_osc from {kit.cell_path('ring_osc').relative_to(ROOT)}")

    # Run the top band with both tuning inputs at half the supply
    half = vdd / 2
    progress(f"band {BAND}, v_i and v_p at {half:.4f} V, {corner}, in {out}")
    (result,), cpu = ring_runs.run(header, ring + neighbours(), Path(out), [Ring(BAND, half, half)], *BRACKET,
                                   title="drawn ring at its top band")
    print(f"f_high_mid_ghz = {result.frequency_hz / 1e9:.4g}")
    print(f"vi_v = {result.vi_v:.4f}")
    print(f"vp_v = {result.vp_v:.4f}")
    print(f"swing_high_v = {result.swing_v:.4g}")
    print(f"cpu_seconds = {cpu:.4g}")
    if max(abs(result.vi_v - half), abs(result.vp_v - half)) > PLACEMENT:
        progress(f"v_i or v_p more than {PLACEMENT * 1e3:.0f} mV from {half:.4f} V")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, measure.MeasureError) as error:
        progress(f"failed: {error}")
        sys.exit(1)
