"""Power-up start of the transistor decks"""

import re
from pathlib import Path

from errclk.measure import MeasureError

ROOT = Path(__file__).resolve().parents[2]
STEP_LIMIT_SOURCE = ROOT / "benches" / "behavioural" / "step_limit.va"
STEP_LIMIT = ROOT / "build" / "osdi" / "step_limit.osdi"

# Power-up: the logic supply and its controls rise first, then vdd. With both supplies rising together
# each level_up whose input is low flips at about 1.8 V of vdd, all at once, and the run stopped there.
LOGIC_RISE = (0.0, 0.5e-6)
VDD_RISE = (0.5e-6, 1.5e-6)

# Every bias current of the start-up bench is within 0.33 % of its settled value 2 us after its ramp
# at every corner, so the sequence starts 2 us after vdd is up.
READY = 3.5e-6

# Step caps while the supplies ramp and until READY. At 10 ns through the ramp the wake deck at
# ss_hot stopped at 0.75 us, vdd at 0.78 V, on a NaN in the dividers' HBTs; at 2 ns it ran through.
RAMP_STEP = 2e-9
SETTLED = VDD_RISE[1] + 0.5e-6
HOLD_STEP = 10e-9

# A held source moves to its sequence level over this edge, which ends at READY
EDGE = 50e-12

# A preset pulls its node with this conductance and lets go of it entirely before READY
PRESET_CONDUCTANCE = 1e-3
PRESET_RELEASE = (READY - 200e-9, READY - 100e-9)

# Controller outputs in reset and in standby (rtl/standby_ctrl.sv), as fractions of vdd_logic
RESET = {"ring_en": 0, "pump_en": 0, "int_iso": 1, "vint_force": 1, "prop_reset": 1, "div_rst_n": 0, "pfd_rst": 1}
STANDBY = RESET | {"vint_force": 0}

SOURCE = re.compile(r"(?i)^([vi]\S*)\s+(\S+)\s+(\S+)\s+(.*?)\s*$")
TRAN = re.compile(r"(?i)^(\s*\.?tran)\s+(.*)$")
NUMBER = re.compile(r"(?i)^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?([a-z]*)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SUPPLIES = {"vdd": VDD_RISE, "vdd_logic": LOGIC_RISE}


class StartError(MeasureError):
    pass


def seconds(text):
    """A SPICE number with an optional scale suffix, such as 5p or 1.5e-6."""
    found = NUMBER.match(text.strip())
    if not found:
        raise StartError(f"not a number: {text!r}")
    suffix = found.group(3).lower()
    scale = 1.0
    if suffix:
        key = "meg" if suffix.startswith("meg") else suffix[0]
        if key not in SCALE:
            raise StartError(f"unknown scale in {text!r}")
        scale = SCALE[key]
    return float(found.group(1) + (found.group(2) or "")) * scale


def is_zero(level):
    try:
        return seconds(level) == 0.0
    except StartError:
        return False


def domain(level):
    """The supply rise that a held level follows: the logic supply's for levels written from it."""
    return LOGIC_RISE if "vdd_logic" in level else VDD_RISE


def waveform(spec):
    """(kind, fields) of a source specification: ('dc', [level]), ('pwl', [t0, v0, ...]) or ('pulse', [...])."""
    spec = re.sub(r"(?i)^dc\s+", "", spec.strip())
    found = re.match(r"(?i)^(pwl|pulse)\s*\((.*)\)$", spec)
    if found:
        fields = found.group(2).replace(",", " ").split()
        kind = found.group(1).lower()
        if kind == "pwl" and (len(fields) < 2 or len(fields) % 2 or seconds(fields[0]) != 0.0):
            raise StartError(f"a pwl must hold pairs from t = 0: {spec}")
        if kind == "pulse" and len(fields) < 2:
            raise StartError(f"a pulse needs its two levels: {spec}")
        return kind, fields
    if re.match(r"^(\{[^}]*\}|[^\s(){}]+)$", spec):
        return "dc", [spec]
    raise StartError(f"a source this start cannot hold: {spec}")


def rise(level):
    """PWL points of a held level rising with its supply from zero."""
    if is_zero(level):
        return ["0", "0"]
    begin, end = domain(level)
    points = ["0", "0"]
    if begin > 0:
        points += [f"{begin:.6g}", "0"]
    return points + [f"{end:.6g}", level]


def held_source(name, plus, minus, spec, held):
    """The source line that holds its power-up level, then runs its sequence from READY."""
    kind, fields = waveform(spec)
    start_level = fields[0] if kind == "pulse" else fields[1] if kind == "pwl" else fields[0]
    level = start_level if held is None else str(held)
    if kind == "pulse":
        if not (is_zero(level) and is_zero(fields[0])):
            raise StartError(f"{name}: a pulse must start at zero and be held at zero; write it as a pwl")
        delay = seconds(fields[2]) if len(fields) > 2 else 0.0
        fields = fields[:2] + [f"{READY + delay:.9e}"] + fields[3:]
        return f"{name} {plus} {minus} pulse({' '.join(fields)})"
    if kind == "dc" and level == start_level and is_zero(level):
        return f"{name} {plus} {minus} {start_level}"
    points = rise(level) + [f"{READY - EDGE:.9e}", level]
    if kind == "dc":
        points += [f"{READY:.9e}", start_level]
    else:
        for time, value in zip(fields[0::2], fields[1::2]):
            points += [f"{READY + seconds(time):.9e}", value]
    return f"{name} {plus} {minus} pwl({' '.join(points)})"


def supply_source(name, plus, minus, spec):
    kind, fields = waveform(spec)
    if kind != "dc":
        raise StartError(f"supply {name} must be a plain level, not a {kind}")
    begin, end = SUPPLIES[plus.lower()]
    points = ["0", "0"] + ([f"{begin:.6g}", "0"] if begin > 0 else []) + [f"{end:.6g}", fields[0]]
    # The point at READY gives the run a time point where the sequence starts
    points += [f"{READY:.9e}", fields[0]]
    return f"{name} {plus} {minus} pwl({' '.join(points)})"


def tran_line(prefix, arguments):
    """The transient from zero with uic, running the sequence from READY, and its cap after READY."""
    words = arguments.split()
    if words and words[-1].lower() == "uic":
        raise StartError("the deck's own transient must not take uic, the start adds it")
    if len(words) != 4:
        raise StartError(f"the transient must give its step, stop, start and cap: {arguments}")
    step, stop, begin, cap = (seconds(word) for word in words)
    if cap <= 0:
        raise StartError("the transient needs a positive step cap")
    line = f"{prefix} {step:.6g} {READY + stop:.9e} {READY + begin:.9e} {HOLD_STEP:.6g} uic"
    return line, cap


def pull_lines(kind, pulls, conductance, release):
    """Bench sources that pull each node to its level and let go of it entirely over release."""
    lines = []
    low, high = release
    for index, (node, level) in enumerate(sorted(pulls.items())):
        if isinstance(level, str):
            value = level.strip("{}")
        else:
            value = f"{float(level):.6f}"
        # A B-source pwl carries its last slope on past its last point, so a last flat segment holds it at zero
        lines.append(f"b{kind}{index} 0 {node} i = {conductance:g} * (({value}) - v({node})) * "
                     f"pwl(time, 0, 1, {low:.9e}, 1, {high:.9e}, 0, {high + 1:.9e}, 0)")
    return lines


# A deck is written as its own sequence from t = 0 with its supplies at their levels. It runs from
# zero with uic: the supplies rise, every other source holds its level at the start of the sequence
# or the one named in held, and at READY the sources move to the sequence, shifted by READY, in the
# same transient. No operating point is solved, so a node that only an off channel reaches starts
# from zero as on the chip. A step_limit device, which carries no current, caps the step through the
# ramps, until READY and after it.
def deck(text, held=None, presets=None):
    """The deck as a power-up run. held maps a node to its level until READY; presets maps a node to
    the voltage that it is set to before READY, with nothing of the bench left on it after."""
    held = {node.lower(): level for node, level in (held or {}).items()}
    presets = presets or {}
    text = re.sub(r"\n\+", " ", text)
    lines, inside, supplies, cap, used = [], False, set(), None, set()
    control = False
    for line in text.split("\n"):
        stripped = line.strip()
        lowered = stripped.lower()
        if re.match(r"\.subckt\b", lowered):
            inside = True
        elif re.match(r"\.ends\b", lowered):
            inside = False
        elif re.match(r"\.control\b", lowered):
            control = True
        elif re.match(r"\.endc\b", lowered):
            control = False
        elif inside:
            pass
        elif control and not TRAN.match(line):
            pass
        elif re.match(r"\.(ic|nodeset)\b", lowered):
            raise StartError(f"the start sets no node by {stripped.split()[0]}; preset the node instead")
        elif re.match(r"\.options?\b", lowered) and re.search(r"\b(rshunt|gmin|gshunt)\b", lowered):
            raise StartError(f"the start takes no solver aid: {stripped}")
        elif (found := TRAN.match(line)) and not lowered.startswith("*"):
            if cap is not None:
                raise StartError("the start runs one transient a deck")
            line, cap = tran_line(found.group(1), found.group(2))
        elif (found := SOURCE.match(stripped)) and not lowered.startswith("*"):
            name, plus, minus, spec = found.groups()
            if plus.lower() in SUPPLIES and minus == "0" and name[0] in "vV":
                line = supply_source(name, plus, minus, spec)
                supplies.add(plus.lower())
            else:
                line = held_source(name, plus, minus, spec, held.get(plus.lower()))
                used.add(plus.lower())
        lines.append(line)
    if "vdd" not in supplies:
        raise StartError("the deck has no vdd source to ramp")
    if cap is None:
        raise StartError("the deck has no transient to start")
    unknown = set(held) - used
    if unknown:
        raise StartError(f"no source drives the held nodes {sorted(unknown)}")

    # Cap the step from READY on, and add the presets
    added = ["* step cap: the power-up's until the sequence starts, then the deck's own",
             "npower_up_steps 0 power_up_steps",
             f".model power_up_steps step_limit settle={SETTLED:.9e} start={READY:.9e} ramp={RAMP_STEP:.6g} "
             f"hold={HOLD_STEP:.6g} run={cap:.6g}"]
    if presets:
        added += ["* presets, let go before the sequence starts"]
        added += pull_lines("preset", presets, PRESET_CONDUCTANCE, PRESET_RELEASE)
    body = "\n".join(lines)
    place = re.search(r"(?im)^\.control\b|^\.end\b", body)
    if not place:
        raise StartError("the deck has neither a control block nor an .end")
    return body[:place.start()] + "\n".join(added) + "\n" + body[place.start():]


def sequence(time):
    """Times of a power-up run as the sequence's own, zero at READY."""
    return time - READY
