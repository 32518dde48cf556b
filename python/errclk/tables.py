"""Device sizing tables"""

import argparse
import csv
import math
import time
from pathlib import Path

import numpy as np

from errclk import kit
from errclk.measure import MeasureError, read_raw, vector

WIDTH = 10.0
FAMILIES = {
    "sg13_lv_nmos": ("vdd_logic", +1, (0.13, 0.26, 0.5, 1.0)),
    "sg13_lv_pmos": ("vdd_logic", -1, (0.13, 0.26, 0.5, 1.0)),
    "sg13_hv_nmos": ("vdd", +1, (0.45, 0.9, 2.0)),
    "sg13_hv_pmos": ("vdd", -1, (0.45, 0.9, 2.0)),
}
NPN = "npn13G2"
MOS_COLUMNS = ("l_um", "vgs", "vds", "vth", "id", "id_w", "gm", "gds", "gm_id", "gm_gds", "cgg", "ft")
NPN_COLUMNS = ("ic", "vbe", "ib", "beta", "gm", "gm_ic", "ft")
STEP = 0.01


def default_folder(corner="tt"):
    folder = kit.ROOT / "build" / "tables"
    return folder if corner == "tt" else folder / corner


def supplies(corner):
    entry = kit.corners()[corner]
    return {"vdd": float(entry["vdd"]), "vdd_logic": float(entry["params"]["vdd_logic"])}


# MOS sweeps

def mos_table(device, corner, folder):
    supply, polarity, lengths = FAMILIES[device]
    vdd = supplies(corner)[supply]
    vds = polarity * vdd / 2
    instances = [f"n.xm{index}.n{device}" for index in range(len(lengths))]
    quantities = ("ids", "gm", "gds", "vth", "cgg", "cgsol", "cgdol")

    # Build one deck with every length on a shared gate and drain
    # Leave as and ad unset, so the kit computes the junction areas from w and ng.
    lines = [f"{device} gm/ID sweep", kit.header(corner)]
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g 0 0 {device} w={WIDTH}u l={length}u ng=1")
    lines += ["vg g 0 0", f"vd d 0 {vds}", ".control",
              "save " + " ".join(f"@{name}[{quantity}]" for name in instances for quantity in quantities),
              f"dc vg 0 {polarity * vdd} {polarity * STEP}", "write sweep.raw", ".endc", ".end"]
    run_folder = Path(folder) / device
    kit.run("\n".join(lines) + "\n", run_folder)
    data = read_raw(run_folder / "sweep.raw")
    gate = np.abs(vector(data, "v(v-sweep)"))

    # Sum the intrinsic and overlap capacitances, which together match the AC gate current
    rows = []
    for name, length in zip(instances, lengths):
        value = {quantity: np.abs(vector(data, _saved(name, quantity))) for quantity in quantities}
        cgg = value["cgg"] + value["cgsol"] + value["cgdol"]
        for point in range(len(gate)):
            current = value["ids"][point]
            rows.append({
                "l_um": length, "vgs": gate[point], "vds": abs(vds), "vth": value["vth"][point],
                "id": current, "id_w": current / WIDTH, "gm": value["gm"][point], "gds": value["gds"][point],
                "gm_id": value["gm"][point] / current if current > 0 else 0.0,
                "gm_gds": value["gm"][point] / value["gds"][point] if value["gds"][point] > 0 else 0.0,
                "cgg": cgg[point], "ft": value["gm"][point] / (2 * math.pi * cgg[point]),
            })
    return rows


def _saved(instance, quantity):
    # Expect ngspice to wrap saved currents in i() and voltages in v() in the raw file
    name = f"@{instance}[{quantity}]"
    return {"ids": f"i({name})", "vth": f"v({name})"}.get(quantity, name)


# Bipolar sweeps

def npn_table(corner, folder, currents):
    run_folder = Path(folder) / NPN

    # Sweep VBE once to find the bias of each collector current
    deck = "\n".join([f"{NPN} VBE sweep", kit.header(corner), f"xq c b 0 0 {NPN} Nx=1", "vb b 0 0.6",
                      "vc c 0 1", ".control", "save i(vc) i(vb)", "dc vb 0.5 1.3 0.001", "write sweep.raw",
                      ".endc", ".end"]) + "\n"
    kit.run(deck, run_folder)
    data = read_raw(run_folder / "sweep.raw")
    collector = -vector(data, "i(vc)")
    base_volts = vector(data, "v(v-sweep)")

    # Keep the sweep up to where self-heating and quasi-saturation stop the current rising
    falling = np.flatnonzero(np.diff(collector) <= 0)
    end = falling[0] + 1 if len(falling) else len(collector)
    collector, base_volts = collector[:end], base_volts[:end]
    if collector[0] > currents[0]:
        raise MeasureError(f"{NPN} carries {collector[0]:.3g} A at the lowest VBE, above {currents[0]:.3g} A")
    if collector[-1] < currents[-1]:
        print(f"  {NPN} tops out at {collector[-1] * 1e3:.2f} mA, so the table stops there", flush=True)
        currents = currents[currents <= collector[-1]]
    bases = np.interp(np.log(currents), np.log(collector), base_volts)

    # Bias one copy at each current and drive every base with AC
    lines = [f"{NPN} h21 at each current", kit.header(corner)]
    for index, base in enumerate(bases):
        lines += [f"xq{index} c{index} b{index} 0 0 {NPN} Nx=1", f"vb{index} b{index} 0 {base:.6f} ac 1",
                  f"vc{index} c{index} 0 1"]
    lines += [".control", "op", "write op.raw", "ac dec 1 1e8 1e9", "write ac.raw", ".endc", ".end"]
    kit.run("\n".join(lines) + "\n", run_folder)
    bias = read_raw(run_folder / "op.raw")
    small = read_raw(run_folder / "ac.raw")
    hertz = vector(small, "frequency")
    low, high = int(np.argmin(abs(hertz - 1e8))), int(np.argmin(abs(hertz - 1e9)))
    if not (np.isclose(hertz[low], 1e8) and np.isclose(hertz[high], 1e9)):
        raise MeasureError(f"{NPN} AC run lacks 100 MHz or 1 GHz: {hertz}")

    # Read gm at 100 MHz, and fT from Im(1/h21) = f/fT, which holds above the beta corner
    rows = []
    for index, base in enumerate(bases):
        collector = -vector(bias, f"i(vc{index})")[0]
        base_current = -vector(bias, f"i(vb{index})")[0]
        transfer = -vector(small, f"i(vc{index})")
        drive = -vector(small, f"i(vb{index})")
        h21 = transfer[high] / drive[high]
        rows.append({
            "ic": collector, "vbe": base, "ib": base_current, "beta": collector / base_current,
            "gm": transfer[low].real, "gm_ic": transfer[low].real / collector,
            "ft": 1e9 / (1 / h21).imag,
        })
    return rows


# Files

def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{row[column]:.6g}" for column in columns])


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no table {path}; run python3 -m errclk.tables first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        return [{key: float(value) for key, value in row.items()} for row in reader]


def lookup(device, L=None, gm_id=None, ic=None, folder=None):
    """Return a table row interpolated at gm/ID and length (MOS) or at collector current (npn13G2)."""
    rows = read_csv(Path(folder or default_folder()) / f"{device}.csv")
    if device == NPN:
        if ic is None:
            raise MeasureError(f"{NPN} lookup needs ic")
        currents = np.array([row["ic"] for row in rows])
        if not currents[0] <= ic <= currents[-1]:
            raise MeasureError(f"ic {ic} lies outside the table ({currents[0]:.3g} to {currents[-1]:.3g} A)")
        return {key: float(np.interp(math.log(ic), np.log(currents), [row[key] for row in rows]))
                for key in rows[0]}

    if L is None or gm_id is None:
        raise MeasureError(f"{device} lookup needs L and gm_id")
    lengths = sorted({row["l_um"] for row in rows})
    if not lengths[0] <= L <= lengths[-1]:
        raise MeasureError(f"L {L} um lies outside the table ({lengths[0]} to {lengths[-1]} um)")

    # Interpolate at the two tabulated lengths around L, then between them
    upper = next(length for length in lengths if length >= L)
    lower = max(length for length in lengths if length <= L)
    low_row = _at_gm_id([row for row in rows if row["l_um"] == lower], gm_id)
    if upper == lower:
        return low_row
    high_row = _at_gm_id([row for row in rows if row["l_um"] == upper], gm_id)
    fraction = (L - lower) / (upper - lower)
    return {key: low_row[key] + fraction * (high_row[key] - low_row[key]) for key in low_row}


def _at_gm_id(rows, gm_id):
    # Keep the strong side of the gm/ID peak, where gm/ID falls as VGS rises
    peak = int(np.argmax([row["gm_id"] for row in rows]))
    strong = rows[peak:]
    values = np.array([row["gm_id"] for row in strong])
    if np.any(np.diff(values) >= 0):
        keep = np.concatenate([[True], np.diff(values) < 0])
        strong = [row for row, flag in zip(strong, keep) if flag]
        values = values[keep]
    if not values[-1] <= gm_id <= values[0]:
        raise MeasureError(f"gm/ID {gm_id} lies outside the table ({values[-1]:.3g} to {values[0]:.3g} /V)")
    return {key: float(np.interp(gm_id, values[::-1], [row[key] for row in strong][::-1])) for key in strong[0]}


# Command line

def main():
    parser = argparse.ArgumentParser(description="Build gm/ID and fT tables of the kit's devices.")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners()))
    parser.add_argument("--out", type=Path)
    arguments = parser.parse_args()
    folder = arguments.out or default_folder(arguments.corner)
    folder.mkdir(parents=True, exist_ok=True)
    work = kit.ROOT / "build" / "work" / "measure" / f"tables_{arguments.corner}"

    began = time.monotonic()
    for device in FAMILIES:
        print(f"sweeping {device} at {arguments.corner} ...", flush=True)
        rows = mos_table(device, arguments.corner, work)
        write_csv(folder / f"{device}.csv", MOS_COLUMNS, rows)
        print(f"  wrote {folder / (device + '.csv')} ({len(rows)} rows)", flush=True)

    print(f"sweeping {NPN} at {arguments.corner} ...", flush=True)
    rows = npn_table(arguments.corner, work, np.logspace(-5, -2, 31))
    write_csv(folder / f"{NPN}.csv", NPN_COLUMNS, rows)
    print(f"  wrote {folder / (NPN + '.csv')} ({len(rows)} rows)", flush=True)
    print(f"tables done in {time.monotonic() - began:.1f} s", flush=True)


if __name__ == "__main__":
    main()
