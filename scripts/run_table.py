#!/usr/bin/env python3
"""Table of ngspice runs"""

import argparse
import math
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path, PurePosixPath

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, start  # noqa: E402

STATUSES = {"done": False, "failed": True}

# A record line may carry the corner as a sixth field, "-" where the run did not know it
FIELDS = (5, 6)

# Without a corner in its folder, a run's bench is the component that follows one of these
AREAS = ("work", "spec")


class RecordError(ValueError):
    pass


@dataclass
class Run:
    folder: str
    bench: str
    corner: str
    reached: float
    stop: float
    cpu: float
    failed: bool


def log(text):
    print(f"run_table: {text}", file=sys.stderr, flush=True)


def number(text, what, where):
    """A time or CPU figure of a record, None for "-"."""
    if text == "-":
        return None
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {what} is not a number: {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise RecordError(f"{where}: {what} must be a finite number of at least zero, not {text!r}")
    return value


def corner_in(part, names):
    """The corner that a folder component names, alone or joined by an underscore, or None."""
    found = [name for name in names if part == name or part.startswith(name + "_") or part.endswith("_" + name)]
    return max(found, key=len) if found else None


def place(folder, names, corner=None):
    """(bench, corner) of a run folder. The bench is the component before the corner's, or its
    prefix where both share one component (msel_tt); without a corner, the component after an area."""
    parts = PurePosixPath(folder).parts
    for index in range(len(parts) - 1, -1, -1):
        named = corner_in(parts[index], [corner] if corner else names)
        if named is None:
            continue
        prefix = parts[index][:-len(named) - 1] if parts[index].endswith("_" + named) else ""
        if prefix:
            return prefix, named
        if index > 0:
            return parts[index - 1], named
        break
    for index in range(len(parts) - 2, -1, -1):
        if parts[index] in AREAS:
            return parts[index + 1], corner or "-"
    raise RecordError(f"the bench of {folder} cannot be told from its folder")


def shown_folder(folder):
    """The folder from its build directory on, so that records from different checkouts compare."""
    parts = PurePosixPath(folder).parts
    if "build" in parts:
        last = len(parts) - 1 - parts[::-1].index("build")
        return str(PurePosixPath(*parts[last:]))
    return folder


def parse(path, names):
    """Runs of one record file; a missing, empty or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path} holds no runs")
    runs = []
    for number_of_line, line in enumerate(lines, 1):
        where = f"{path}:{number_of_line}"
        fields = line.split("\t")
        if len(fields) not in FIELDS:
            raise RecordError(f"{where}: {len(fields)} fields, a record line has {' or '.join(map(str, FIELDS))}")
        folder, reached_text, stop_text, cpu_text, status = (field.strip() for field in fields[:5])
        corner = fields[5].strip() if len(fields) == 6 else "-"
        if not folder:
            raise RecordError(f"{where}: no folder")
        if status not in STATUSES:
            raise RecordError(f"{where}: status {status!r} is neither done nor failed")
        if not corner:
            raise RecordError(f"{where}: an empty corner field, which is written as -")
        reached = number(reached_text, "time reached", where)
        stop = number(stop_text, "stop time", where)
        cpu = number(cpu_text, "CPU time", where)
        if cpu is None:
            raise RecordError(f"{where}: no CPU time")
        failed = STATUSES[status]

        # A run that is done reached its stop, and none runs past it
        if not failed and reached != stop:
            raise RecordError(f"{where}: done, but reached {reached_text} s of {stop_text} s")
        if reached is not None and stop is not None and reached > stop * (1 + 1e-9):
            raise RecordError(f"{where}: reached {reached_text} s, past its stop at {stop_text} s")

        bench, corner = place(folder, names, None if corner == "-" else corner)
        runs.append(Run(shown_folder(folder), bench, corner, reached, stop, cpu, failed))
    return runs


def ordered(runs, names):
    """Runs by bench, corner in the project's order, then folder; equal keys keep their record order."""
    rank = {name: index for index, name in enumerate(names)}

    def key(run):
        return run.bench, rank.get(run.corner, len(rank)), run.corner, run.folder
    return sorted(runs, key=key)


def microseconds(value):
    return "none" if value is None else f"{value * 1e6:.4f}"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def totals(runs):
    """{bench: (runs, failed runs, CPU s)} in bench order."""
    found = {}
    for run in runs:
        count, failed, cpu = found.get(run.bench, (0, 0, 0.0))
        found[run.bench] = (count + 1, failed + run.failed, cpu + run.cpu)
    return dict(sorted(found.items()))


def table(runs, sources, names):
    """The RST text of the runs from the record files named in sources."""
    runs = ordered(runs, names)
    lines = [f".. Generated by scripts/run_table.py from {', '.join(map(str, sources))}. Do not edit by hand.", "",
             "Simulator runs", "==============", ""]
    lines += textwrap.wrap(
        "Each row is one ngspice run as kit.run recorded it. Times are those of the run itself, so the sequence of "
        f"a power-up deck starts at {start.READY * 1e6:g} us. A time reads none where the deck has no transient or "
        "the run failed before it reported one. A corner is not known where neither the record nor the folder "
        "names it.", 100)
    lines += ["", "Runs", "----", ""]
    rows = [[f"``{run.folder}``", "not known" if run.corner == "-" else run.corner, microseconds(run.reached),
             microseconds(run.stop), f"{run.cpu:.1f}", "failed" if run.failed else "done"] for run in runs]
    lines += list_table(["Folder", "Corner", "Reached (us)", "Stop (us)", "CPU s", "Result"], rows,
                        [50, 12, 10, 10, 8, 8])
    lines += ["", "CPU time by bench", "-----------------", ""]
    summed = totals(runs)
    rows = [[bench, str(count), str(failed), f"{cpu:.1f}"] for bench, (count, failed, cpu) in summed.items()]
    rows.append(["all", str(len(runs)), str(sum(run.failed for run in runs)), f"{sum(run.cpu for run in runs):.1f}"])
    lines += list_table(["Bench", "Runs", "Failed", "CPU s"], rows, [40, 10, 10, 10])
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", help="files that ERRCLK_RUN_RECORD named")
    parser.add_argument("--out", type=Path, help="RST file to write, standard output unless given")
    options = parser.parse_args(arguments)
    names = list(kit.corners(crossings=True))

    # Read every record before writing anything
    runs = []
    try:
        for path in options.records:
            found = parse(path, names)
            log(f"{len(found)} runs from {path}")
            runs += found
    except RecordError as error:
        raise SystemExit(f"run_table: {error}") from None

    text = table(runs, options.records, names)
    if options.out is None:
        sys.stdout.write(text)
        return
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    failed = sum(run.failed for run in runs)
    log(f"{len(runs)} runs, {failed} failed, {sum(run.cpu for run in runs):.1f} CPU s, to {options.out}")


if __name__ == "__main__":
    main()
