#!/usr/bin/env python3
"""Plot the lock transient of a loop run"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def columns(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plot: {path} is empty")
    return {key: [float(row[key]) for row in rows] for key in rows[0]}


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    phase = columns(folder / "lock.csv")
    controls = columns(folder / "controls.csv")

    # draw phase error over control voltages
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=90)
    top.plot([t * 1e6 for t in phase["time_s"]], [e * 1e12 for e in phase["phase_error_s"]], ".-", markersize=3)
    top.set_ylabel("fb - ref (ps)")
    top.grid(True, alpha=0.3)
    for key, label in (("vi_v", "v_i"), ("vp_v", "v_p"), ("vmid_v", "vmid")):
        bottom.plot([t * 1e6 for t in controls["time_s"]], controls[key], label=label, linewidth=1)
    bottom.set_ylabel("volts")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="best", fontsize=8)
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"errclk lock at 3.0 GHz, {folder.name}, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot: wrote {output}")


if __name__ == "__main__":
    main()
