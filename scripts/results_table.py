#!/usr/bin/env python3
"""README results table from a sign-off run"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ff_cold")
BEGIN = "<!-- results table: written by scripts/results_table.py from a sign-off run's values.csv -->"
END = "<!-- end of results table -->"

# Where each bench's figures come from
SOURCES = {
    "ring": "extracted ring",
    "ring_drawn": "extracted ring",
    "model": "model fitted to blocks with the extracted ring",
    "loop": "settling run (behavioural ring) and ten-cycle run (extracted ring)",
    "spur": "extracted ring",
    "startup": "extracted ring tails",
    "pump": "schematic",
    "level_up": "schematic",
    "outbuf": "schematic",
    "logic": "model and RTL in Icarus",
    "flow": "routed controller layout",
}


class TableError(RuntimeError):
    pass


def log(text):
    print(f"results table: {text}", file=sys.stderr, flush=True)


def rows(config):
    """Row name to its limit's entry, from a configuration and the files it includes."""
    found = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        table = tomllib.loads((ROOT / path).read_text() if not path.is_absolute() else path.read_text())
        if "include" in table:
            included = table["include"]
            pending += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        for entry in table.get("spec", []):
            found[entry["name"]] = entry
    if not found:
        raise TableError(f"{config} holds no rows")
    return found


def values(path):
    """{(row, corner): (value, unit)} from a values.csv."""
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: unreadable value {line['value']!r} for {line['row']}") from None
            found[(line["row"], line["where"])] = value
    if not found:
        raise TableError(f"{path} holds no values")
    return found


def limit(entry):
    unit = f" {entry['unit']}" if entry.get("unit") else ""
    parts = []
    if "min" in entry:
        parts.append(f"{entry['min']:g}{unit} min")
    if "max" in entry:
        parts.append(f"{entry['max']:g}{unit} max")
    return ", ".join(parts)


def shown(value):
    if value is None:
        return "no figure"
    return f"{value:.4g}"


def worst_sample(entry, found, name, corner):
    """The worst of a row's mismatch samples at a corner against its limit, and how many there were."""
    prefix = f"{corner} sample "
    samples = [value for (row, where), value in found.items() if row == name and where.startswith(prefix)]
    if not samples:
        return None, 0
    if "max" in entry:
        return max(samples), len(samples)
    if "min" in entry:
        return min(samples), len(samples)
    raise TableError(f"row {name} has samples but no limit to pick the worst by")


def cell(entry, found, name, corner):
    if entry.get("samples"):
        worst, count = worst_sample(entry, found, name, corner)
        if count:
            return f"{shown(worst)} (worst of {count} samples)"
        if (name, corner) not in found:
            return "not sampled"
    return shown(found.get((name, corner)))


def table(entries, found, run):
    lines = ["| row | figure | tt | ss_hot | ff_cold | limit | source | run |", "|---|---|---|---|---|---|---|---|"]
    for name, entry in entries.items():
        bench = entry["figure"].split(".")[0]
        if entry.get("stretch") and bench not in SOURCES:
            continue
        if bench not in SOURCES:
            raise TableError(f"row {name} reads bench {bench}, whose source is not known")
        corners = entry.get("corners", CORNERS)
        cells = []
        for corner in CORNERS:
            if corner not in corners and not entry.get("samples"):
                cells.append("")
                continue
            cells.append(cell(entry, found, name, corner))
        bound = limit(entry) + (", stretch" if entry.get("stretch") else "")
        lines.append(f"| {name} | {entry.get('about', '')} | " + " | ".join(cells)
                     + f" | {bound} | {SOURCES[bench]} | `{bench}` bench, {run} |")
    return "\n".join(lines)


def replace(text, block):
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise TableError("the README has no results table markers")
    return pattern.sub(lambda _: f"{BEGIN}\n{block}\n{END}", text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of a sign-off run")
    parser.add_argument("--run", required=True, help="the run that made the values, as the table names it")
    parser.add_argument("--config", default="signoff/errclk.toml")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    arguments = parser.parse_args()
    entries = rows(arguments.config)
    found = values(arguments.values)
    log(f"{len(found)} values for {len(entries)} rows")
    readme = Path(arguments.readme)
    readme.write_text(replace(readme.read_text(), table(entries, found, arguments.run)))
    log(f"wrote {readme}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, KeyError) as error:
        log(f"failed: {error}")
        sys.exit(1)
