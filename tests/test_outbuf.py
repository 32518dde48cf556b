"""Output buffer bench corner set-up"""

import argparse
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("outbuf_bench", ROOT / "benches" / "outbuf" / "outbuf.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def signoff_environment(monkeypatch, tmp_path, corner, vdd):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cml_outbuf\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)


ARGUMENTS = argparse.Namespace(corner="tt", seed=None, drive="trapezoid", out=None)


@pytest.mark.parametrize("corner, vdd", [("ss_hot_low_vdd", "3.135"), ("tt", "3.465")])
def test_supply_comes_from_signoff_whatever_the_corner_name(monkeypatch, tmp_path, corner, vdd):
    print(f"corner {corner} at {vdd} V, which no table of the project holds together")
    bench = load_bench()
    signoff_environment(monkeypatch, tmp_path, corner, vdd)
    folder, header, cells, name, volts = bench.setup(ARGUMENTS)
    assert name == corner and volts == float(vdd)
    assert header == "* header\n" and cells == "* cml_outbuf\n"


def test_missing_signoff_supply_fails(monkeypatch, tmp_path):
    print("sign-off's header without its supply")
    bench = load_bench()
    signoff_environment(monkeypatch, tmp_path, "tt", None)
    with pytest.raises(SystemExit):
        bench.setup(ARGUMENTS)


def test_hand_run_takes_the_named_crossing(monkeypatch):
    print("a run by hand at ss_cold takes its 3.135 V")
    bench = load_bench()
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(bench.kit, "header", lambda corner, mismatch=False: f"* {corner}\n")
    arguments = argparse.Namespace(corner="ss_cold", seed=None, drive="trapezoid", out=None)
    assert bench.setup(arguments)[3:] == ("ss_cold", 3.135)
