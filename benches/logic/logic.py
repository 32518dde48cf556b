#!/usr/bin/env python3
"""Logic bench: the controller RTL against the model at tt, and the Icarus reset test"""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from errclk import coldstart, kit  # noqa: E402

CONFIGURATION = ROOT / "signoff" / "errclk.toml"
RESET_TEST = ROOT / "tests" / "logic" / "reset_tb.sv"
NO_FIT_CASE = "no_fit"

# ngspice runs at once while the blocks are measured: the ring table runs beside the other blocks,
# and its one long deck (about 40 points) in four parts, so the bench's wall time follows the ring
# table and the wake rather than the sum of every run
WORKERS = 4


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


# Figures from the case results

def summarise(results, expected):
    """failures, no_fit_flagged and the failed checks by case, from the bench's results list."""
    if not isinstance(results, list):
        raise BenchError("the case results are not a list")
    found = {}
    for entry in results:
        try:
            name, checks = entry["case"], entry["checks"]
            passed = [bool(check["passed"]) for check in checks]
            names = [str(check["name"]) for check in checks]
        except (KeyError, TypeError) as error:
            raise BenchError(f"garbled case result: {error!r}") from None
        if name in found:
            raise BenchError(f"case {name} reported twice")
        if not checks:
            raise BenchError(f"case {name} has no checks")
        found[name] = [label for label, ok in zip(names, passed) if not ok]
    missing = [name for name in expected if name not in found]
    unknown = [name for name in found if name not in expected]
    if missing or unknown:
        raise BenchError(f"cases missing {missing}, unknown {unknown}")
    failures = sum(len(missed) for missed in found.values())

    # no_fit_flagged needs the case's own figure and every check of that case passed
    if NO_FIT_CASE not in expected:
        return failures, None, {name: missed for name, missed in found.items() if missed}
    no_fit = next(entry for entry in results if entry["case"] == NO_FIT_CASE)
    flagged = no_fit.get("figures", {}).get("no_fit_flagged")
    if flagged not in (0, 1):
        raise BenchError(f"the {NO_FIT_CASE} case gave no no_fit_flagged figure")
    flagged = int(flagged and not found[NO_FIT_CASE])
    return failures, flagged, {name: missed for name, missed in found.items() if missed}


def parse_reset(log):
    """reset_unknowns from the reset test's output; exactly one such line and a check count."""
    unknowns = re.findall(r"(?m)^reset_unknowns = (\d+)\s*$", log)
    checks = re.findall(r"(?m)^reset_checks = (\d+)\s*$", log)
    if len(unknowns) != 1 or len(checks) != 1:
        raise BenchError("the reset test printed no single reset_unknowns and reset_checks line")
    if int(checks[0]) == 0:
        raise BenchError("the reset test made no checks")
    return int(unknowns[0]), int(checks[0])


def bench_cells(configuration=CONFIGURATION, name="logic"):
    """The cells that sign-off hands this bench, from its entry in the configuration."""
    try:
        table = tomllib.loads(Path(configuration).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {configuration}: {error}") from None
    found = [bench for bench in table.get("bench", []) if bench.get("name") == name]
    if len(found) != 1 or not found[0].get("cell"):
        raise BenchError(f"{configuration} holds no single {name} bench with its cells")
    return list(found[0]["cell"])


# Runs

def reset_test(folder, sources=None):
    """Compile and run the Icarus reset test; return (unknown output bits, checks)."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = sources or [coldstart.RTL / f"{name}.sv" for name in coldstart.MODULES]
    binary = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), "-s", "reset_tb",
                               str(RESET_TEST), *map(str, sources)], capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed with exit code {ran.returncode}")
    return parse_reset(ran.stdout)


def model_blocks(folder, blocks_path):
    """A Blocks JSON path: the one given, or one measured now at tt."""
    if blocks_path is not None:
        return Path(blocks_path).resolve()
    from errclk import characterise

    # Take the models and cells that sign-off gives, at tt, where the rows sit
    if signoff := kit.from_signoff():
        _, header, cells, corner = signoff
        if corner != "tt":
            raise BenchError(f"sign-off ran the logic bench at {corner}, but its rows and blocks are at tt")
    else:
        # Take the cells as sign-off would, the extracted ring among them once it is built
        header = kit.header("tt")
        cells = kit.cell_netlists(bench_cells())
    figures = {}
    blocks = characterise.measure(header, cells, folder / "blocks", "tt", figures, wake_run="restart",
                                  workers=WORKERS)
    path = folder / "blocks_tt.json"
    blocks.to_json(path)
    print(f"blocks measured at tt in {figures.get('characterise_cpu_s', float('nan')):.0f} CPU s", flush=True)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", help="a Blocks JSON file in place of measuring the blocks at tt")
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--cases", help="a comma list of cases, for work by hand; sign-off runs them all")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or arguments.folder or ROOT / "build" / "work" / "logic" / "bench"
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    import logic_cases

    expected = logic_cases.CASES
    if arguments.cases:
        expected = tuple(arguments.cases.split(","))
        if unknown := [name for name in expected if name not in logic_cases.CASES]:
            raise SystemExit(f"logic: unknown cases {unknown}")

    # Fit the model at tt
    print("logic: blocks for the model at tt", flush=True)
    blocks_path = model_blocks(folder, arguments.blocks)

    # Run the cases against the model
    print(f"logic: {len(expected)} cases in Icarus against the model", flush=True)
    results_path = folder / "cases.json"
    if results_path.exists():
        results_path.unlink()
    spent = cpu_seconds()
    coldstart.simulate("logic_cases", folder / "cases", {"ERRCLK_BLOCKS": str(blocks_path),
                                                          "ERRCLK_RESULTS": str(results_path)},
                       testcase=",".join(expected) if arguments.cases else None)
    cases_cpu = cpu_seconds() - spent
    if not results_path.is_file():
        raise BenchError(f"the cases wrote no results; see {folder / 'cases' / 'sim.log'}")
    results = json.loads(results_path.read_text())
    failures, flagged, misses = summarise(results, expected)
    for entry in results:
        missed = misses.get(entry["case"], [])
        figures = ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                            for key, value in entry.get("figures", {}).items())
        print(f"  {entry['case']}: {'MISSED ' + ', '.join(missed) if missed else 'passed'}"
              f" ({len(entry['checks'])} checks, {entry['cycles']} cycles, {entry['cpu_s']} CPU s; {figures})",
              flush=True)
        for check in entry["checks"]:
            if not check["passed"]:
                print(f"    {check['name']}: {check['detail']}", flush=True)

    # Reset test
    print("logic: Icarus reset test", flush=True)
    unknowns, checks = reset_test(folder / "reset")
    print(f"  {checks} checks of every output bit", flush=True)

    print(f"cases_cpu_s = {cases_cpu:.1f}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    print(f"failures = {failures}")
    if flagged is None:
        print(f"logic: the {NO_FIT_CASE} case was not run, so no_fit_flagged is not printed")
    else:
        print(f"no_fit_flagged = {flagged}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # any run that cannot complete fails the bench
        print(f"logic: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
