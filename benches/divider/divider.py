"""Divider chain decks and checks"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from errclk import kit, ring_runs  # noqa: E402
from errclk.measure import MeasureError, edges, frequency, read_raw, supply_power, vector  # noqa: E402
from errclk.start import sequence  # noqa: E402

CHAIN_CELLS = ("cml_div2", "cml_to_cmos", "tspc_divm", "tspc_div2")
CELLS = tuple(dict.fromkeys(CHAIN_CELLS + ring_runs.RING_CELLS + ring_runs.VMID_CELLS))

# Band search
# The highest reference multiple is N = 32, so band search never needs more than 4.0 GHz. It tries
# band 16 first and climbs above it only while the count reads slow. A drawn ring may run 20 %
# below its schematic, so the check takes band 31 unless band 16 stays above the top target even then,
# which on the extracted ring is a margin beyond that.
TOP_TARGET = 32 * 125e6
FIRST_BAND = 16
TOP_BAND = 31
DRAWN_RING = 0.8
MARGIN = 1.1

# Ring runs: both bands in one deck, v_i and v_p at vmid, frequencies in Hz that bracket every corner
RING_FASTEST = 9e9
RING_SLOWEST = 2e9

# Chain run
# Hold the step near the latch regeneration time (about 3 ps), see the note on the solver stall.
MAX_STEP = 3e-12
STEPS_PER_CYCLE = 50
SOURCE_RESISTANCE = 300
# Release the reset over one input period, with both ends midway down a falling ramp of the drive.
# A release that fell 0.55 ps from a corner of the drive stopped ngspice with a 3e-24 s step.
RESET_RELEASE = 0.5e-9
# The first clk4 edge comes 0.6 to 2.4 ns after the release over the sweeps at tt, ss_hot and
# ff_cold. The window opens 6 ns after the release and no sooner than 16 input cycles after that edge.
RESTART_SETTLE = 6e-9
CLOCK_SETTLE_CYCLES = 16
# sg13_lv terminals may see at most vdd_logic plus 10 %
LV_LIMIT = 1.1
LV_INSTANCES = ("xcmos.", "xdivm.", "xfb2.")
LV_TOP_NETS = ("clk4", "fb", "fb2", "rst_n", "msel0", "msel1", "msel2")
# sg13_lv nets inside the CML stages: the reset inverter's output and the tail switches' drains
LV_CML_NETS = tuple(f"{stage}.{net}" for stage in ("xcml1", "xcml2")
                    for net in ("rst", "mswitch", "sswitch", "rswitch", "mrswitch"))
# kit cells standing in for the next stages, reported apart from the divider blocks
LOAD_INSTANCES = ("xpfd.", "xcount.")
# the coupling capacitors' own nodes sit on the 3.3 V side
HIGH_SIDE = ("xcmos.xccp.", "xcmos.xccn.")


def setup(bench, corner, out=None):
    """Run folder, header with the kit's standard cells, cell netlists, corner and both supplies, from
    sign-off or from the project's own files, in which ring_osc is the extracted ring once built."""
    try:
        folder, header, cells, corner, vdd, vdd_logic = kit.bench_setup(bench, corner, out, CELLS)
    except (KeyError, ValueError, OSError) as error:
        raise MeasureError(f"no usable corner, supply setting or netlist: {error}") from error
    return Path(folder), header + kit.stdcells(), cells, corner, vdd, vdd_logic


def read_run(path):
    """A power-up run's vectors with time counted from the start of its sequence."""
    data = read_raw(path)
    data["time"] = sequence(vector(data, "time"))
    return data


def levels(values):
    """Mean of the top and of the bottom twentieth of the samples."""
    ordered = np.sort(np.asarray(values, dtype=float))
    if len(ordered) < 20:
        raise MeasureError("too few samples for levels")
    share = len(ordered) // 20
    return float(np.mean(ordered[-share:])), float(np.mean(ordered[:share]))


def ring_drive(data, begin, names=("v(ringp)", "v(ringn)")):
    """Frequency, single-ended levels and 20 to 80 % edge time of a running ring from begin."""
    time = vector(data, "time")
    positive, negative = (vector(data, name) for name in names)
    window = time >= begin
    if np.count_nonzero(window) < 10:
        raise MeasureError("ring run ends before its measuring window")
    difference = positive - negative
    result = {"frequency": frequency(time, difference, 0.0, start=begin)}

    # Take the levels from the settled cycles
    result["high"], result["low"] = levels(positive[window])
    if result["high"] - result["low"] < 0.02:
        raise MeasureError(f"ring swings only {result['high'] - result['low']:.3f} V")

    # Time each rising edge of the difference from 20 % to 80 % of its swing
    low, high = np.min(difference[window]), np.max(difference[window])
    lower = edges(time, difference, low + 0.2 * (high - low), start=begin)
    upper = edges(time, difference, low + 0.8 * (high - low), start=begin)
    rises = [edge - lower[lower < edge][-1] for edge in upper if np.any(lower < edge)]
    if len(rises) < 2:
        raise MeasureError("too few ring edges to time")
    result["edge"] = float(np.mean(rises))
    return result


def top_band(first_band_frequency):
    """Highest band that band search can visit, from the frequency of its first trial."""
    if not first_band_frequency > 0:
        raise MeasureError(f"band {FIRST_BAND} frequency {first_band_frequency} is not usable")
    return FIRST_BAND if DRAWN_RING * first_band_frequency >= TOP_TARGET else TOP_BAND


def top_drive(header, cells, folder):
    """Band, ring drive and check frequency of the highest band that band search can visit.

    Bands 16 and 31 run in one deck from the power-up, each with its replica bias and loop loads."""
    rings = [ring_runs.Ring(FIRST_BAND), ring_runs.Ring(TOP_BAND)]
    found, _ = ring_runs.run(header, cells, folder, rings, RING_FASTEST, RING_SLOWEST, title="rings for the divider")
    band = top_band(found[0].frequency_hz)
    index = rings.index(ring_runs.Ring(band))
    data = read_run(Path(folder) / "ring.raw")
    _, stop = ring_runs.window(RING_FASTEST, RING_SLOWEST)
    begin = stop - (ring_runs.MEASURE_PERIODS + 1) / found[index].frequency_hz
    drive = ring_drive(data, begin, (f"v(pr{index})", f"v(nr{index})"))
    return band, drive, MARGIN * drive["frequency"]


def ratios(msel):
    """Input cycles per output period of every stage."""
    modulus = 4 + msel
    return {"div1": 2, "div2": 4, "clk4": 4, "fb": 4 * modulus, "fb2": 8 * modulus}


def ramp_time(frequency, drive):
    """0 to 100 % ramp of the drive, from the ring's 20 to 80 % edge time."""
    return min(drive["edge"] / 0.6, 0.4 / frequency)


def release_time(frequency):
    """Reset release, placed midway down a falling ramp of the drive, clear of its corners."""
    # The drive falls through its middle at whole periods, whatever its ramp
    period = 1 / frequency
    return float(max(1.0, np.ceil(RESET_RELEASE / period)) * period)


def chain_timing(frequency, msel, drive, settle_periods=0, window_periods=2):
    """Step, reset release, judging window and stop time of a chain run, in seconds."""
    period = 1 / frequency
    ratio = ratios(msel)["fb2"]
    step = min(period / STEPS_PER_CYCLE, MAX_STEP)
    release = release_time(frequency)
    start = release + period + max(RESTART_SETTLE, settle_periods * ratio * period)
    end = start + (window_periods * ratio + 1) * period

    # End the run half a step off the step grid, because ngspice stops with "timestep too
    # small" when rounding leaves a last step of about 1e-22 s before the stop time
    stop = (np.floor((end + period) / step) + 0.5) * step
    return step, release, start, end, float(stop)


def ring_source(name, node, first, second, period, ramp):
    """Source lines of one ring output: a level at first, and a pulse in series that swings it to second
    and back once a period, midway down its first swing at one period."""
    pulse = (f"pulse(0 {second - first:.6g} {period - ramp / 2:.9g} {ramp:.9g} {ramp:.9g} "
             f"{period / 2 - ramp:.9g} {period:.9g})")
    return [f"v{name}_level {name}_level 0 {first:.6g}", f"v{name} {node} {name}_level {pulse}"]


def chain_deck(model_text, frequency, drive, msel, release, stop, step, title="divider chain"):
    """The four divider blocks in their loop order, driven like the ring's output, from the power-up.

    The reset holds the dividers through the power-up, as the controller does in reset."""
    period, ramp = 1 / frequency, ramp_time(frequency, drive)
    high, low = drive["high"], drive["low"]
    bits = [(msel >> index) & 1 for index in range(3)]
    lines = [
        f"* {title} at {frequency / 1e9:.3f} GHz, msel {msel}",
        model_text.rstrip(),
        "",
        "* supplies, one for each group under test",
        "vsupply vdd 0 {vdd}",
        "vcml vdd_cml 0 {vdd}",
        "vcml_logic vdd_cml_logic 0 {vdd_logic}",
        "vcmos vdd_cmos 0 {vdd_logic}",
        "vtspc vdd_tspc 0 {vdd_logic}",
        "vbuf vdd_buf 0 {vdd}",
        "vload vdd_load 0 {vdd_logic}",
        "",
        "* ring output at its measured levels and edges, through about its load resistance",
        *ring_source("ring_p", "ring_source_p", high, low, period, ramp),
        *ring_source("ring_n", "ring_source_n", low, high, period, ramp),
        f"rringp ring_source_p ringp {SOURCE_RESISTANCE}",
        f"rringn ring_source_n ringn {SOURCE_RESISTANCE}",
        "xbuf ringp ringn padp padn vdd_buf 0 cml_outbuf",
        "xpadp padp 0 cap_cmim w=11.5u l=11.5u",
        "xpadn padn 0 cap_cmim w=11.5u l=11.5u",
        "",
        "* one reset from the controller through 1 kohm, to the CML stages and the TSPC dividers",
        f"vrstn rst_n_source 0 pwl(0 0 {release:.9g} 0 {release + period:.9g} {{vdd_logic}})",
        "rrstn rst_n_source rst_n 1k",
        "",
        "* static modulus",
        *[f"vmsel{index} msel{index} 0 {{vdd_logic * {bit}}}" for index, bit in enumerate(bits)],
        "",
        "* dividers wired as in the top level: the first rests with div1p low, the second mid-swing",
        "* and clocked from div1n",
        "xcml1 ringp ringn rst_n div1p div1p div1n vdd_cml vdd_cml_logic 0 cml_div2",
        "xcml2 div1n div1p rst_n div2n div2p div2n vdd_cml vdd_cml_logic 0 cml_div2",
        "xcmos div2p div2n clk4 vdd_cml vdd_cmos 0 cml_to_cmos",
        "xdivm clk4 msel0 msel1 msel2 rst_n fb vdd_tspc 0 tspc_divm",
        "xfb2 fb rst_n fb2 vdd_tspc 0 tspc_div2",
        "",
        "* next stages: the PFD flop clock on fb and the counter input on fb2",
        "xpfd flop_q fb vdd_load rst_n vdd_load 0 sg13g2_dfrbpq_1",
        "xcount count_in fb2 vdd_load 0 sg13g2_inv_1",
        "",
        ".options method=trap",
        f".tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        ".control",
        "save all",
        "run",
        "write chain.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def judging_start(data, vdd_logic, release, planned, frequency):
    """Start of the judging window and the delay of the first clk4 edge after the release."""
    time = vector(data, "time")
    first = edges(time, vector(data, "v(clk4)"), vdd_logic / 2, start=release, hysteresis=0.2 * vdd_logic)
    if not len(first):
        raise MeasureError("clk4 never rose after the resets were released")

    # Judge only once clk4 runs, because cml_to_cmos may pass no edge for a few ns after reset
    return max(planned, float(first[0]) + CLOCK_SETTLE_CYCLES / frequency), float(first[0]) - release


def stage_counts(data, frequency, msel, vdd_logic, start, end):
    """For every stage, whether each of its periods in the window spans its ratio of input cycles."""
    time = vector(data, "time")
    if time[-1] < end:
        raise MeasureError(f"run ends at {time[-1]:.4g} s, before the window end {end:.4g} s")
    source = vector(data, "v(ringp)") - vector(data, "v(ringn)")
    cycles = edges(time, source, 0.0, start=start, stop=end)
    if len(cycles) < 3:
        raise MeasureError("too few source cycles in the window")
    source_period = float(np.mean(np.diff(cycles)))
    if abs(source_period * frequency - 1) > 0.01:
        raise MeasureError(f"source runs at {1 / source_period:.4g} Hz, not {frequency:.4g} Hz")

    # Judge each period within a quarter cycle of its ratio
    # Counting source edges between stage edges miscounts whenever a stage edge lands on a
    # source crossing, whereas a dropped or added pulse moves a period by a whole cycle or more.
    result = {}
    for name, ratio in ratios(msel).items():
        if name.startswith("div"):
            signal = vector(data, f"v({name}p)") - vector(data, f"v({name}n)")
            level, hysteresis = 0.0, 0.05
        else:
            signal = vector(data, f"v({name})")
            level, hysteresis = vdd_logic / 2, 0.2 * vdd_logic
        stage = edges(time, signal, level, start=start, stop=end, hysteresis=hysteresis)
        raw = edges(time, signal, level, start=start, stop=end)
        periods = np.diff(stage) / source_period
        expected = int((end - start) * frequency) // ratio
        result[name] = bool(len(stage) >= 2 and len(raw) == len(stage) and len(stage) >= expected
                            and np.all(np.abs(periods - ratio) < 0.25))
    return result


def lv_peak(data, instances=LV_INSTANCES, top_nets=LV_TOP_NETS, cell_nets=LV_CML_NETS):
    """Highest voltage on any net of an sg13_lv device, and its net. Every one of cell_nets must
    have been saved."""
    names = [name for name in data if name.startswith("v(")]
    inside = [name for name in names if name[2:].startswith(instances)
              and not name[2:].startswith(HIGH_SIDE) and not name.endswith((".t)", ".dt)"))]
    top = [f"v({net})" for net in top_nets if f"v({net})" in data]
    if not inside:
        raise MeasureError(f"no node of {', '.join(instances)} was saved")
    missing = [net for net in cell_nets if f"v({net})" not in data]
    if missing:
        raise MeasureError(f"the lv nets {', '.join(missing)} were not saved")
    cell = [f"v({net})" for net in cell_nets]
    return max((float(np.max(data[name])), name[2:-1]) for name in inside + top + cell)


def duty(data, vdd_logic, start, end, name="clk4"):
    """Mean high time over mean period of a logic clock."""
    time = vector(data, "time")
    clock = vector(data, f"v({name})")
    rising = edges(time, clock, vdd_logic / 2, start=start, stop=end)
    falling = edges(time, clock, vdd_logic / 2, rising=False, start=start, stop=end)
    highs = [falling[falling > edge][0] - edge for edge in rising[:-1] if np.any(falling > edge)]
    if len(highs) < 2:
        raise MeasureError(f"too few {name} cycles for a duty cycle")
    return float(np.mean(highs) / np.mean(np.diff(rising)))


def swing(data, start, end, name="ringp"):
    """Level to level swing of a net within a window, taken as for the ring."""
    time = vector(data, "time")
    high, low = levels(vector(data, f"v({name})")[(time >= start) & (time <= end)])
    return high - low


def powers(data, vdd, vdd_logic, start, end):
    """Supply power in watts of the CML pair from both its supplies, of cml_to_cmos and of the TSPC pair."""
    time = vector(data, "time")
    return {"cml_div2": supply_power(time, [(vdd, vector(data, "i(vcml)")),
                                            (vdd_logic, vector(data, "i(vcml_logic)"))], start, end),
            "cml_to_cmos": supply_power(time, [(vdd_logic, vector(data, "i(vcmos)"))], start, end),
            "tspc": supply_power(time, [(vdd_logic, vector(data, "i(vtspc)"))], start, end)}

