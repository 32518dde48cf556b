#!/usr/bin/env python3
"""Record a bench's printed figures"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


# Where the figures come from, by the bench that printed them
SOURCES = {
    "loop.py model": ("# The block figures are from the schematic, simulated in this run. The loop figures after",
                      "# them (bands, gains, margins, relock, cold start, jitter) are from the sampled loop model",
                      "# fitted to those blocks."),
    "loop.py loop": ("# locked and static_phase_error_ps are from the settling run (behavioural ring and dividers,",
                     "# every other block on transistors), the ten_cycle figures and power_mw from ten cycles on",
                     "# transistors, and step_error_pct compares the loop model with the settling run."),
    "flow.py": ("# Figures are from the controller's routed layout in the stock OpenROAD flow, timed with its",
                "# own extraction at the kit's slow and fast standard-cell corners."),
}
SCHEMATIC = ("# Figures are from the schematic (transistor blocks with estimated wire loads).",)
EXTRACTED_RING = ("# ring_osc, where the run holds it, is its extracted layout (build/extracted/ring_osc_sim.spice,",
                  "# from make extract); every other block is its schematic.")
RATIO = ("# Figures compare the extracted layout of ring_osc (build/extracted/ring_osc_sim.spice) with its",
         "# schematic (spice/ring_osc.spice), with ring_bias, cml_div2 and cml_outbuf from their schematics.")


def source(command, extracted=ROOT / "build" / "extracted" / "ring_osc_sim.spice"):
    if "ratio.py" in command:
        return list(RATIO)
    for bench, lines in SOURCES.items():
        if bench in command:
            found = list(lines)
            break
    else:
        found = list(SCHEMATIC)
    if extracted.is_file() and "flow.py" not in command:
        found += list(EXTRACTED_RING)
    return found


def main():
    command, printed, record = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3])
    figures = re.findall(r"(?m)^(\w+) = (\S+)$", printed.read_text())
    if not figures:
        raise SystemExit(f"record: {printed} holds no figures")
    lines = [f"# Written by scripts/record.py from the output of `{command}`.", *source(command), ""]
    lines += [f"{key} = {value}" for key, value in figures]
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print(f"record: {len(figures)} figures to {record}")


if __name__ == "__main__":
    main()
