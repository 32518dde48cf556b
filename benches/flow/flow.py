#!/usr/bin/env python3
"""Controller flow bench: place and route, then slack and violations"""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOW_SCRIPT = ROOT / "flow" / "flow.sh"
DESIGN_PATH = Path("ihp-sg13g2") / "errclk_ctrl" / "base"
CORNERS = ("slow", "fast")
CORES = 2

SLACK_LINE = re.compile(r"worst slack (min|max) (\S+)")
DRT_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_LINES = {
    "net": re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\."),
    "pin": re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\."),
}


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def read_report(path):
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    return path.read_text()


# Figures from the reports

def worst_slack(text, side):
    """The one 'worst slack SIDE X' line of a report_worst_slack report; any other line fails."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 1:
        raise BenchError(f"expected one worst slack line, found {len(lines)}: {lines[:4]}")
    match = SLACK_LINE.fullmatch(lines[0])
    if not match or match.group(1) != side:
        raise BenchError(f"unparsed slack line: {lines[0]!r}")
    try:
        value = float(match.group(2))
    except ValueError:
        raise BenchError(f"unparsed slack value: {lines[0]!r}") from None

    # OpenSTA reports a huge slack when no path is constrained
    if not math.isfinite(value) or abs(value) >= 1e6:
        raise BenchError(f"no constrained path: {lines[0]!r}")
    return value


def route_violations(log_text, drc_text):
    """Detailed-routing violations from the router's last count, checked against its report."""
    counts = DRT_LINE.findall(log_text)
    if not counts:
        raise BenchError("the routing log has no violation count")
    last = int(counts[-1])
    listed = len(DRC_ENTRY.findall(drc_text))
    if drc_text.strip() and not listed:
        raise BenchError("the routing report is not empty but lists no violation")
    if listed != last:
        raise BenchError(f"the router counted {last} violations and its report lists {listed}")
    return last


def antenna_violations(log_text):
    """Net and pin counts of the one check_antennas run in a log."""
    found = {}
    for kind, pattern in ANTENNA_LINES.items():
        counts = pattern.findall(log_text)
        if len(counts) != 1:
            raise BenchError(f"expected one antenna {kind} count, found {len(counts)}")
        found[kind] = int(counts[0])
    return found


def constraints_complete(text):
    """check_setup prints nothing when every port and endpoint is constrained."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines:
        raise BenchError(f"check_setup found gaps in the constraints: {lines[:4]}")


def figures(work):
    results = {}
    timing = work / "timing"
    for corner in CORNERS:
        constraints_complete(read_report(timing / f"{corner}_check_setup.rpt"))
        results[f"setup_slack_{corner}_ns"] = worst_slack(read_report(timing / f"{corner}_setup.rpt"), "max")
        results[f"hold_slack_{corner}_ns"] = worst_slack(read_report(timing / f"{corner}_hold.rpt"), "min")

    # routing and antenna checks of the routed design
    drc = route_violations(read_report(work / "logs" / DESIGN_PATH / "5_2_route.log"),
                           read_report(work / "reports" / DESIGN_PATH / "5_route_drc.rpt"))
    antennas = [antenna_violations(read_report(timing / f"{corner}.log")) for corner in CORNERS]
    if any(entry != antennas[0] for entry in antennas):
        raise BenchError(f"antenna counts differ between corners: {antennas}")
    print(f"flow: {drc} routing violations, {antennas[0]['net']} antenna nets, {antennas[0]['pin']} antenna pins")
    results["route_violations"] = drc + antennas[0]["net"]
    return results


# Flow run

def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    environment = dict(os.environ, NUM_CORES=str(CORES))
    print(f"flow: running {FLOW_SCRIPT.relative_to(ROOT)} in {work}, log in {log}", flush=True)
    with log.open("w") as stream:
        status = subprocess.run(["bash", str(FLOW_SCRIPT), str(work)], cwd=ROOT, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail))
        raise BenchError(f"the flow exited with {status}")


def main():
    started = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "flow").resolve()
    try:
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set")
        run_flow(work)
        results = figures(work)
    except BenchError as error:
        print(f"flow: FAILED: {error}")
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow: CPU {cpu_seconds():.0f} s, wall {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
