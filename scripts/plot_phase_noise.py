#!/usr/bin/env python3
"""Plot the phase noise by source at the worst corner"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from errclk import noise  # noqa: E402

LABELS = {"ring": "ring devices (ISF)", "ring_bias": "ring_bias at the tails", "pump_st": "pump_st",
          "pump_prop": "pump_prop", "r_p": "R_P", "vmid": "vmid", "dividers_pfd": "dividers and PFD",
          "reference": "reference (assumed)", "total": "total"}


def worst(folders):
    """(folder, estimate, frequencies, psd) of the estimate with the largest jitter."""
    if not folders:
        raise noise.NoiseError("no estimate folders given")
    found = []
    for folder in folders:
        print(f"plot: reading {folder}")
        found.append((Path(folder), *noise.read_estimate(folder)))
    return max(found, key=lambda entry: entry[1]["jitter_rms_ps"])


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_phase_noise.py OUTPUT.png ESTIMATE_FOLDER...")
    output = Path(sys.argv[1])
    try:
        folder, data, frequencies, psd = worst(sys.argv[2:])
    except noise.NoiseError as error:
        raise SystemExit(f"plot: {error}") from None
    print(f"plot: worst corner {data['corner']}, {data['jitter_rms_ps']:.3f} ps rms")

    # Draw each source and the total
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for name, values in psd.items():
        width, style = (1.8, "-") if name == "total" else (1.0, "--" if name == "reference" else "-")
        axes.semilogx(frequencies, values, style, linewidth=width, label=LABELS.get(name, name))
    axes.set_xlabel("offset from 3.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(min(psd["total"]) - 60, -200), max(psd["total"]) + 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=7, ncol=2)
    axes.set_title(f"Phase noise by source at {data['corner']}, {data['jitter_rms_ps']:.2f} ps rms from 10 kHz to "
                   f"62.5 MHz\nmodel estimate from schematic blocks and the extracted ring\n{data['run']}", fontsize=7)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"plot: wrote {output}")


if __name__ == "__main__":
    main()
