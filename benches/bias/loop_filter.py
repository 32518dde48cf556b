#!/usr/bin/env python3
"""Loop filter gates and the hold of C_I in standby"""

import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, measure  # noqa: E402

SPICE = ROOT / "spice"
CELLS = ("bias_gen", "pump_prop", "pump_st", "loop_filter")
MSEL = 2
C_I = 20e-12
TEST_CURRENT = 10e-6
RESET_CURRENT = 100e-6
ISOLATE = 0.5e-6
RELEASE = 1e-6
HOLD_START = 2e-6
HOLD = 20e-6
PARKED = (0.9, 2.4)


def progress(text):
    print(f"loop_filter: {text}", file=sys.stderr, flush=True)


def cells():
    return "".join(f".include {SPICE / cell}.spice\n" for cell in CELLS)


def blocks(pump_en):
    """bias_gen at M = 6 and both pumps idle.

    The ring's triode gates also sit on vi and vp, but the kit's PSP models give them no gate
    current (igs, igd and igb read 0), so the ring is left out.
    """
    msel = " ".join("vdd" if MSEL >> bit & 1 else "0" for bit in range(3))
    return f"""xbias {msel} iprop ist vmid vdd 0 bias_gen
xpump_prop 0 vdd 0 vdd {pump_en} iprop vp vdd 0 pump_prop
xpump_st 0 vdd 0 vdd {pump_en} ist cpi vdd 0 pump_st
"""


def control(name, level):
    """A 3.3 V control through 1 kohm, as from a level shifter."""
    return f"v{name} {name}_drive 0 {level}\nr{name} {name}_drive {name} 1k\n"


def gates_deck(corner):
    """On-resistance of each gate, at DC."""
    supply = kit.corners(crossings=True)[corner]["vdd"]
    return f"""* loop filter gates
{kit.header(corner)}
{cells()}
vsupply vdd 0 {{vdd}}
{blocks("vdd")}
{control("iso", 0)}{control("force", "{vdd}")}{control("reset", 0)}
xfilter cpi vi vp vmid iso force reset vdd 0 loop_filter
itest_vi 0 vi 0
itest_vp 0 vp 0
itest_cpi 0 cpi 0

.control
set noaskquit
echo "* figures" > figures.txt

* force: current into vi, with cpi on vi as in band search
alter itest_vi dc = {TEST_CURRENT}
op
let r_force_ohm = (v(vi) - v(vmid)) / {TEST_CURRENT}
print r_force_ohm >> figures.txt
alter itest_vi dc = 0

* isolation: current into cpi, through the closed gate into the forced vi
alter itest_cpi dc = {TEST_CURRENT}
op
let r_iso_ohm = (v(cpi) - v(vi)) / {TEST_CURRENT}
print r_iso_ohm >> figures.txt
alter itest_cpi dc = 0

* reset: current into vp across R_P, then with the reset gate closed
alter itest_vp dc = {RESET_CURRENT}
op
let r_vp_ohm = (v(vp) - v(vmid)) / {RESET_CURRENT}
print r_vp_ohm >> figures.txt
alter vreset dc = {supply}
op
let r_vp_reset_ohm = (v(vp) - v(vmid)) / {RESET_CURRENT}
print r_vp_reset_ohm >> figures.txt
.endc
.end
"""


def hold_deck(corner):
    """Standby: pumps disabled, cpi isolated and vi forced to vmid, then released."""
    return f"""* C_I hold in standby
{kit.header(corner)}
{cells()}
vsupply vdd 0 {{vdd}}
{blocks(0)}
{control("reset", 0)}
* isolate first and then release the force gate, as the controller enters standby
viso iso_drive 0 pwl(0 0 {ISOLATE} 0 {ISOLATE + 1e-9} {{vdd}})
riso iso_drive iso 1k
vforce force_drive 0 pwl(0 {{vdd}} {RELEASE} {{vdd}} {RELEASE + 1e-9} 0)
rforce force_drive force 1k
xfilter cpi vi vp vmid iso force reset vdd 0 loop_filter

.control
set noaskquit
set filetype=binary
tran 10n {HOLD_START + HOLD} 0 100n
write hold.raw v(vi) v(vmid) v(cpi)
.endc
.end
"""


def leakage_deck(corner, parked):
    """Standby leakage into vi held at vmid by a meter, with cpi parked at one voltage."""
    return f"""* C_I leakage in standby
{kit.header(corner)}
{cells()}
vsupply vdd 0 {{vdd}}
{blocks(0)}
{control("iso", "{vdd}")}{control("force", 0)}{control("reset", 0)}
xfilter cpi vi vp vmid iso force reset vdd 0 loop_filter
vhold vmid vi 0
vpark cpi 0 {parked}

.control
set noaskquit
op
let leak_na = i(vhold) * 1e9
print leak_na > figures.txt
.endc
.end
"""


def run(deck, folder):
    """Run a deck in its folder after clearing the figures of an earlier run there."""
    Path(folder, "figures.txt").unlink(missing_ok=True)
    return kit.run(deck, folder, minutes=5)


def figures(folder, names):
    """The named figures that a deck printed into figures.txt, each present and finite."""
    try:
        return measure.measures((Path(folder) / "figures.txt").read_text(), names)
    except (OSError, measure.MeasureError) as error:
        raise SystemExit(f"loop_filter: {error} in {folder}") from None


def droop_mv(raw):
    """Fall of vi over the hold, from the full-precision vector."""
    data = measure.read_raw(raw)
    time = measure.vector(data, "time").real
    vi = measure.vector(data, "v(vi)").real
    if time[-1] < HOLD_START + HOLD * (1 - 1e-6):
        raise SystemExit(f"loop_filter: the hold run ends at {time[-1]:g} s")
    start, end = (float(measure.np.interp(when, time, vi)) for when in (HOLD_START, HOLD_START + HOLD))
    return (start - end) * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "work" / "bias")
    options = parser.parse_args()
    folder = options.out / "loop_filter" / options.corner
    temp = kit.corners(crossings=True)[options.corner]["temp"]

    # Close each gate against a test current
    progress(f"gate resistances at {options.corner} in {folder}")
    run(gates_deck(options.corner), folder / "gates")
    for name, value in figures(folder / "gates", ["r_force_ohm", "r_iso_ohm", "r_vp_ohm", "r_vp_reset_ohm"]).items():
        print(f"{name} = {value:.1f}")

    # Hold C_I in standby after the force gate opens
    progress(f"standby hold at {temp} C")
    run(hold_deck(options.corner), folder / "hold")
    droop = droop_mv(folder / "hold" / "hold.raw")
    print(f"droop_mv_20us = {droop:.4g}")
    print(f"droop_leak_na = {droop * 1e-3 * C_I / HOLD * 1e9:.4g}")

    # Meter the leakage into vi with cpi parked at both ends of the window
    worst = 0.0
    for parked in PARKED:
        label = str(parked).replace(".", "v")
        progress(f"standby leakage with cpi at {parked} V")
        run(leakage_deck(options.corner, parked), folder / f"leak_{label}")
        leak = figures(folder / f"leak_{label}", ["leak_na"])["leak_na"]
        print(f"leak_na_cpi_{label} = {leak:.4g}")
        worst = max(worst, abs(leak))
    print(f"leak_na = {worst:.4g}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
