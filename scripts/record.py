#!/usr/bin/env python3
"""Record a bench's printed figures"""

import re
import sys
from pathlib import Path


def main():
    command, printed, record = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3])
    figures = re.findall(r"(?m)^(\w+) = (\S+)$", printed.read_text())
    if not figures:
        raise SystemExit(f"record: {printed} holds no figures")
    lines = [f"# Written by scripts/record.py from the output of `{command}`.",
             "# Figures are from the schematic (transistor blocks with estimated wire loads).", ""]
    lines += [f"{key} = {value}" for key, value in figures]
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print(f"record: {len(figures)} figures to {record}")


if __name__ == "__main__":
    main()
