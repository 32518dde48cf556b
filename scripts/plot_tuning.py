#!/usr/bin/env python3
"""Ring tuning curves"""

import argparse
import csv
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
from PIL import Image  # noqa: E402

COLUMNS = (("f_vi_0p9_ghz", 0.9), ("f_vi_vmid_ghz", 1.65), ("f_vi_2p4_ghz", 2.4))


def read_bands(path):
    """{band: [f at 0.9 V, vmid, 2.4 V] in GHz} from the ring bench's ring_bands.csv. Both ends are
    needed in every band; vmid is None where the bench did not run it."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_tuning: no band table {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    bands = {}
    for row in rows:
        try:
            values = [None if name == "f_vi_vmid_ghz" and row[name] == "" else float(row[name])
                      for name, _ in COLUMNS]
            bands[int(row["band"])] = values
        except (KeyError, TypeError, ValueError):
            raise SystemExit(f"plot_tuning: garbled row in {path}: {row}") from None
    if sorted(bands) != list(range(32)):
        raise SystemExit(f"plot_tuning: {path} holds bands {sorted(bands)}, not 0 to 31")
    return bands


def main():
    parser = argparse.ArgumentParser(description="tuning curves of every band from ring_bands.csv")
    parser.add_argument("table", help="ring_bands.csv written by benches/ring/ring.py")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", required=True, help="the command that made the table, for the title")
    parser.add_argument("--source", required=True, choices=("schematic", "extracted layout"),
                        help="what ring_osc was in that run")
    options = parser.parse_args()
    bands = read_bands(options.table)
    print(f"plot_tuning: {len(bands)} bands from {options.table}", flush=True)

    # Draw each band over the integral window, with the output range shaded
    figure, axes = plot.subplots(figsize=(6.4, 4.2), dpi=90)
    axes.axhspan(2.0, 4.0, color="0.9", zorder=0, label="2.0 to 4.0 GHz")
    colours = plot.get_cmap("viridis")
    voltages = [voltage for _, voltage in COLUMNS]
    for band, frequencies in sorted(bands.items()):
        points = [(voltage, value) for voltage, value in zip(voltages, frequencies) if value is not None]
        axes.plot(*zip(*points), marker=".", markersize=3, linewidth=0.8, color=colours(band / 31))
        axes.annotate(str(band), (voltages[0], frequencies[0]), xytext=(-3, 0), textcoords="offset points",
                      fontsize=5, ha="right", va="center")
    axes.set_xlim(0.75, 2.5)
    axes.set_xlabel("v_i (V), vmid shown at 1.65 V, v_p at vmid")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Ring bands 0 to 31, {options.source}\n{options.run}", fontsize=8)
    axes.grid(linewidth=0.3)
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout()

    # Write through a 32-colour palette, which keeps the committed file small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=32).save(options.output, optimize=True)
    print(f"plot_tuning: wrote {options.output}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
