#!/usr/bin/env python3
"""Plot the lock transient of a loop run"""

import csv
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def columns(path):
    if not path.is_file():
        raise SystemExit(f"plot: no {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plot: {path} is empty")
    try:
        return {key: [float(row[key]) for row in rows] for key in rows[0]}
    except (TypeError, ValueError):
        raise SystemExit(f"plot: {path} holds a value that is not a number") from None


def run_names(path):
    """Run name, corner and band from the run's run.csv."""
    if not path.is_file():
        raise SystemExit(f"plot: no {path}, so the run that made the data is unknown")
    with open(path) as handle:
        names = dict(row for row in csv.reader(handle) if len(row) == 2)
    missing = {"run", "corner", "band"} - set(names)
    if missing:
        raise SystemExit(f"plot: {path} lacks {sorted(missing)}")
    return names


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"plot: reading {folder}")
    phase = columns(folder / "lock.csv")
    controls = columns(folder / "controls.csv")
    names = run_names(folder / "run.csv")

    # Draw phase error over control voltages, both from the step
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=90)
    top.plot([t * 1e6 for t in phase["time_s"]], [e * 1e12 for e in phase["phase_error_s"]], ".-", markersize=3)
    top.set_ylabel("fb - ref (ps)")
    top.grid(True, alpha=0.3)
    for key, label in (("vi_v", "v_i"), ("vp_v", "v_p"), ("vmid_v", "vmid")):
        bottom.plot([t * 1e6 for t in controls["time_s"]], controls[key], label=label, linewidth=1)
    bottom.set_ylabel("volts")
    bottom.set_xlabel("time from the first compared reference edge (us)")
    bottom.legend(loc="best", fontsize=8)
    bottom.grid(True, alpha=0.3)
    run = "\n".join(textwrap.wrap(names["run"], 90))
    figure.suptitle(f"errclk lock at 3.0 GHz, band {names['band']}, {names['corner']}\n{run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot: wrote {output}")


if __name__ == "__main__":
    main()
