"""Ring node wiring capacitance, extracted against estimated."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from floorplan import NODE_CAP_SIDE, estimate  # noqa: E402

NODES = ["s1p", "s1n", "s2p", "s2n", "outp", "outn", "tail1", "tail2", "tail3", "vtail"]
UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fap]?)", text)
    if not match:
        raise ValueError(f"cannot read the capacitance {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def wiring(path):
    """Sum of every extracted wiring capacitor on each net, in fF, with the share to the other ring nodes."""
    total, coupled = defaultdict(float), defaultdict(float)
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("cw"):
            continue
        first, second, farads = fields[1], fields[2], value(fields[3]) * 1e15
        for net, other in ((first, second), (second, first)):
            total[net] += farads
            if other in NODES:
                coupled[net] += farads
    return total, coupled


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=str(ROOT / "build" / "extracted" / "ring_osc.spice"))
    args = parser.parse_args()

    total, coupled = wiring(args.netlist)
    missing = [node for node in NODES if node not in total]
    if missing:
        sys.exit(f"no wiring capacitance found for {', '.join(missing)} in {args.netlist}")
    print(f"{'node':6} {'estimate fF':>12} {'extracted fF':>13} {'to ring nodes fF':>17}")
    for node in NODES:
        guess = f"{estimate(node):12.1f}" if node in NODE_CAP_SIDE else f"{'':>12}"
        print(f"{node:6} {guess} {total[node]:13.1f} {coupled[node]:17.1f}")


if __name__ == "__main__":
    main()
