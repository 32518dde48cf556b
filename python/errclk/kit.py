"""Kit headers and ngspice runs for benches outside sign-off."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "errclk.limits.toml"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# the drawn block's extracted netlist, which runs by hand use as sign-off does once make extract has run
EXTRACTED = {"ring_osc": ROOT / "build" / "extracted" / "ring_osc_sim.spice"}


class SimulationError(RuntimeError):
    pass


def cell_path(cell):
    """A cell's netlist for runs by hand: the extracted one of a drawn block when built, else its schematic."""
    extracted = EXTRACTED.get(cell)
    if extracted is not None and extracted.is_file():
        return extracted
    return ROOT / "spice" / f"{cell}.spice"


def cell_netlists(cells):
    return "".join(cell_path(cell).read_text() for cell in cells)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SimulationError("PDK_ROOT does not hold ihp-sg13g2")
    return root


# Crossings of the specification's ranges that sign-off does not run
CROSSINGS = {
    "ss_cold": {"name": "ss_cold", "process": "ss", "vdd": 3.135, "temp": -40, "res": "wcs", "cap": "wcs",
                "hbt": "wcs", "params": {"vdd_logic": 1.14}},
    "ff_hot_low": {"name": "ff_hot_low", "process": "ff", "vdd": 3.135, "temp": 125, "res": "bcs", "cap": "bcs",
                   "hbt": "bcs", "params": {"vdd_logic": 1.14}},
    "ff_passives_slow": {"name": "ff_passives_slow", "process": "ff", "vdd": 3.3, "temp": 27, "res": "wcs",
                         "cap": "wcs", "hbt": "bcs", "params": {"vdd_logic": 1.2}},
    "ss_passives_fast": {"name": "ss_passives_fast", "process": "ss", "vdd": 3.3, "temp": 27, "res": "bcs",
                         "cap": "bcs", "hbt": "wcs", "params": {"vdd_logic": 1.2}},
}


def corners(crossings=False):
    """Sign-off corners by name, and the crossings too when asked."""
    table = tomllib.loads(LIMITS.read_text())
    found = {entry["name"]: entry for entry in table["corner"]}
    if crossings:
        found |= CROSSINGS
    return found


def header(name="tt", mismatch=False):
    # keep the same sections that sign-off loads for this corner
    corner = corners(crossings=True)[name]
    folder = f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    process = corner["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
        "RES": f"res_{corner.get('res', 'typ')}{end}", "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib", ".option seed=1", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def stdcells():
    return f".include {pdk_root()}/{STDCELLS}\n"


# the power-up start's step cap, built from benches/behavioural/step_limit.va by make build
STEP_LIMIT = ROOT / "build" / "osdi" / "step_limit.osdi"


def spiceinit(folder):
    osdi = sorted(Path(pdk_root(), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not STEP_LIMIT.is_file():
        raise SimulationError(f"{STEP_LIMIT} is missing; make build compiles it")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi + [STEP_LIMIT]]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def from_signoff():
    """Run folder, header text, cell netlist text and corner under sign-off, or None when run by hand."""
    if not os.environ.get("SIGNOFF_HEADER"):
        return None
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return folder, header, cells, os.environ.get("SIGNOFF_CORNER", "tt")


def bench_setup(bench, corner, out, cells):
    """Run folder, header, cell netlists, corner and both supplies, from sign-off or from the
    project's own files for the named cells."""
    if signoff := from_signoff():
        folder, text, netlist, corner = signoff
        return (Path(folder), text, netlist, corner, float(os.environ["SIGNOFF_VDD"]),
                float(os.environ["SIGNOFF_VDD_LOGIC"]))
    root = Path(__file__).resolve().parents[2]
    table = corners(crossings=True)[corner]
    folder = Path(out or root / "build" / "work" / bench / corner)
    netlist = cell_netlists(cells)
    return folder, header(corner), netlist, corner, float(table["vdd"]), float(table["params"]["vdd_logic"])


TRAN_STOP = re.compile(r"(?im)^\s*\.?tran\s+\S+\s+(\S+)")
STOPPED = re.compile(r"Timestep too small; time = (\S+),")


def run_record(folder, deck, log, failed, cpu):
    """One line for the table of decks: folder, how far the transient reached, its stop and CPU time.
    It goes to standard error, and to the file that ERRCLK_RUN_RECORD names, if any."""
    from errclk import start

    found = TRAN_STOP.search(deck)
    stop = start.seconds(found.group(1)) if found else None
    reached = stop
    stopped = STOPPED.search(log)
    if stopped:
        reached = float(stopped.group(1))
    elif failed:
        reached = None
    def shown(value):
        return "-" if value is None else f"{value:.6g}"
    corner = os.environ.get("SIGNOFF_CORNER") or "-"
    line = f"{folder}\t{shown(reached)}\t{shown(stop)}\t{cpu:.1f}\t{'failed' if failed else 'done'}\t{corner}"
    print(f"ngspice {folder}: reached {shown(reached)} s of {shown(stop)} s, {cpu:.1f} CPU s"
          f"{', failed' if failed else ''}", file=sys.stderr, flush=True)
    if os.environ.get("ERRCLK_RUN_RECORD"):
        with open(os.environ["ERRCLK_RUN_RECORD"], "a") as handle:
            handle.write(line + "\n")


def run(deck, folder, minutes=None):
    """Run a deck text in folder with one ngspice thread; return the log text or raise on any error.

    minutes is kept for the callers and bounds nothing: sign-off's own bench limit is the guard
    against a run that hangs."""
    return run_timed(deck, folder)[0]


def run_timed(deck, folder):
    """(log text, CPU seconds of this ngspice run alone) of kit.run, for callers that run decks in threads."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / "deck.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")

    # Reap this run alone, so that its CPU time holds none of the runs that other threads end meanwhile
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log = process.stdout.read()
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    (folder / "run.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|no such vector|Unable to open", line)]
    failed = process.returncode != 0 or bool(bad)
    run_record(folder, deck, log, failed, cpu)
    if failed:
        raise SimulationError(f"ngspice failed in {folder}: {(bad or ['exit code %d' % process.returncode])[0]}")
    return log, cpu


if __name__ == "__main__":
    # print a corner's header, for running a deck by hand
    sys.stdout.write(header(sys.argv[1] if len(sys.argv) > 1 else "tt"))
