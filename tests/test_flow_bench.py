"""Tests of the flow bench's report parsing"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

DRC_REPORT = """violation type: Short
\tsrcs: net:net252 net:VSS
\tbbox = (107.4200, 101.9150) - (107.6200, 102.2050) on Layer Metal2
violation type: Short
\tsrcs: net:_0227_ net:net251
\tbbox = (109.8200, 107.0000) - (110.0200, 107.2000) on Layer Metal2
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 333.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
"""

ANTENNA_LOG = """[INFO RCX-0443] 1323 nets finished
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""


# Worst slack

def test_slack_read_from_its_line():
    assert flow.worst_slack("worst slack max 1.2809\n", "max") == pytest.approx(1.2809)
    assert flow.worst_slack("worst slack min -0.0123\n", "min") == pytest.approx(-0.0123)


@pytest.mark.parametrize("text", [
    "",
    "worst slack min 0.3\n",
    "Warning: There is 1 unconstrained endpoint.\nworst slack max 1.2\n",
    "worst slack max nan\n",
    "worst slack max 1e+30\n",
    "worst slack max abc\n",
])
def test_slack_refuses_anything_else(text):
    with pytest.raises(flow.BenchError):
        flow.worst_slack(text, "max")


# Routing violations

def test_route_violations_clean():
    assert flow.route_violations(ROUTE_LOG.format(last=0), "") == 0


def test_route_violations_counted_and_listed():
    assert flow.route_violations(ROUTE_LOG.format(last=2), DRC_REPORT) == 2


def test_route_violations_disagreeing_report_fails():
    with pytest.raises(flow.BenchError):
        flow.route_violations(ROUTE_LOG.format(last=0), DRC_REPORT)
    with pytest.raises(flow.BenchError):
        flow.route_violations(ROUTE_LOG.format(last=3), DRC_REPORT)


def test_route_violations_unreadable_inputs_fail():
    with pytest.raises(flow.BenchError):
        flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")
    with pytest.raises(flow.BenchError):
        flow.route_violations(ROUTE_LOG.format(last=0), "something else\n")


# Antenna violations

def test_antenna_counts():
    assert flow.antenna_violations(ANTENNA_LOG.format(nets=0, pins=0)) == {"net": 0, "pin": 0}
    assert flow.antenna_violations(ANTENNA_LOG.format(nets=3, pins=5)) == {"net": 3, "pin": 5}


def test_antenna_count_missing_or_repeated_fails():
    with pytest.raises(flow.BenchError):
        flow.antenna_violations("[INFO RCX-0443] 1323 nets finished\n")
    with pytest.raises(flow.BenchError):
        flow.antenna_violations(ANTENNA_LOG.format(nets=0, pins=0) * 2)


# Whole report set

def write_reports(work, setup="worst slack max 1.5\n", drc=""):
    timing = work / "timing"
    timing.mkdir(parents=True)
    for corner in flow.CORNERS:
        (timing / f"{corner}_setup.rpt").write_text(setup)
        (timing / f"{corner}_hold.rpt").write_text("worst slack min 0.1\n")
        (timing / f"{corner}.log").write_text(ANTENNA_LOG.format(nets=1, pins=2))
        (timing / f"{corner}_check_setup.rpt").write_text("")
    logs = work / "logs" / flow.DESIGN_PATH
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(last=2 if drc else 0))
    reports = work / "reports" / flow.DESIGN_PATH
    reports.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(drc)


def test_figures_from_reports(tmp_path):
    write_reports(tmp_path, drc=DRC_REPORT)
    results = flow.figures(tmp_path)
    assert set(results) == {"setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                            "hold_slack_fast_ns", "route_violations"}
    assert results["setup_slack_fast_ns"] == pytest.approx(1.5)
    assert results["route_violations"] == 3


def test_figures_missing_report_fails(tmp_path):
    write_reports(tmp_path)
    (tmp_path / "timing" / "fast_hold.rpt").unlink()
    with pytest.raises(flow.BenchError):
        flow.figures(tmp_path)


def test_figures_unconstrained_endpoint_fails(tmp_path):
    write_reports(tmp_path)
    (tmp_path / "timing" / "slow_check_setup.rpt").write_text(
        "Warning: There is 1 unconstrained endpoint.\n  standby_pipe[0]$_DFF_PN0_/D\n")
    with pytest.raises(flow.BenchError):
        flow.figures(tmp_path)
