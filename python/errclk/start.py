"""Operating point from a power-up ramp.

Newton's method from the zero start finds no operating point for several of the larger decks, and
then neither gmin nor source stepping does (doc/design_notes/corner-operating-points-level_up.rst).
A transient from zero in which the supplies rise as at power-up gets through them. So a deck is
first run that way, its node voltages at the end seed the deck's own operating point as a .nodeset,
and ngspice's own sequence (Newton, then gmin and source stepping) solves that point from there. The
ramp run changes no element of the deck. The wake bench takes this seed for a deck that no supply
seed solves (python/errclk/wake.py, run); it is not a start that serves every deck at every corner.

The logic supply and every source that is not tied to vdd rise first, then vdd. With both supplies
rising together, each level_up whose input is low holds node_a low until vdd_logic opens its
node_c pull-down, and at about 1.8 V of vdd all of them flip at once, and the transient stopped
there in the dividers (timestep too small).
"""

import re
from pathlib import Path

from errclk import kit, measure
from errclk.measure import MeasureError

# The logic supply rises over FIRST, vdd over the next RAMP, as in the start-up bench's 1 us ramp.
# Every bias current of the start-up bench is within 0.33 % of its settled value 2 us after its
# ramp at every corner (doc/results/startup_*.txt), so the run stops 2 us after vdd is up.
FIRST = 0.5e-6
RAMP = 1e-6
STOP = FIRST + RAMP + 2e-6
# The start-up bench's print step and step cap
PRINT_STEP = 1e-9
STEP = 2e-9

REASON = ("* Node voltages {stop:g} us into a power-up ramp of this deck run from zero, the logic supply and "
          "controls first (python/errclk/start.py)")

SOURCE = re.compile(r"(?i)^([vi]\S*)\s+(\S+)\s+(\S+)\s+(.*)$")
HIGH = re.compile(r"(?i)\bvdd\b(?!_logic)")


class StartError(MeasureError):
    pass


def value_at_zero(spec):
    """The value of an independent source's specification at t = 0."""
    spec = spec.strip()
    found = re.match(r"(?i)^(?:dc\s+)?(pwl|pulse)\s*\(\s*(\S+)\s+(\S+)", spec)
    if found:
        kind, first, second = found.groups()
        # pwl(t0 v0 ...) holds v0 from t0 = 0; pulse(v1 v2 ...) starts at v1
        if kind.lower() == "pwl":
            if first not in ("0", "0.0", "0s"):
                raise StartError(f"a pwl that does not start at t = 0: {spec}")
            return second
        return first
    found = re.match(r"(?i)^(?:dc\s+)?(\{[^}]*\}|[^\s(){}]+)$", spec)
    if not found:
        raise StartError(f"an independent source this start cannot read: {spec}")
    return found.group(1)


def ramp_source(name, plus, minus, value):
    """The source rising from zero to value, with vdd or ahead of it."""
    if HIGH.search(value) or plus.lower() == "vdd":
        return f"{name} {plus} {minus} pwl(0 0 {FIRST:.4g} 0 {FIRST + RAMP:.4g} {value})"
    return f"{name} {plus} {minus} pwl(0 0 {FIRST:.4g} {value})"


def ramp_deck(deck):
    """The deck as a power-up run: every top-level independent source rises from zero to its value
    at t = 0, the transient starts from zero (uic), and the control block only runs it and writes
    every node."""
    lines, inside, sources, supply = [], False, 0, False
    tran = f".tran {PRINT_STEP:.4g} {STOP:.4g} 0 {STEP:.4g} uic"
    for line in deck.split("\n"):
        if re.match(r"(?i)^\.subckt\b", line):
            inside = True
        elif re.match(r"(?i)^\.ends\b", line):
            inside = False
        elif not inside and (match := SOURCE.match(line)):
            name, plus, minus, spec = match.groups()
            line = ramp_source(name, plus, minus, value_at_zero(spec))
            sources += 1
            supply |= plus.lower() == "vdd"
        elif re.match(r"(?i)^\.(ic|save)\b", line):
            continue
        elif re.match(r"(?i)^\.tran\b", line):
            line = tran
            tran = ""
        lines.append(line)
    if not supply:
        raise StartError("the deck has no source on vdd to ramp")
    text = "\n".join(lines)
    control = ".control\nset filetype=binary\nrun\nwrite ramp.raw\n.endc"
    text, count = re.subn(r"(?ms)^\.control\b.*?^\.endc\b[^\n]*", (tran + "\n" if tran else "") + control, text)
    if count != 1:
        raise StartError("the deck needs one control block")
    return text


def nodeset(values, skip=()):
    """.nodeset lines for node voltages by name, leaving out device-internal nodes and skip."""
    pairs = [(name, value) for name, value in values.items() if "#" not in name and name not in skip]
    if not pairs:
        raise StartError("no node voltages to seed from")
    return "\n".join(".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in pairs[index:index + 16])
                     for index in range(0, len(pairs), 16))


def final_voltages(path):
    data = measure.read_raw(path)
    values = {name[2:-1]: float(vector[-1]) for name, vector in data.items() if name.startswith("v(")}
    if not values:
        raise StartError(f"{path} holds no node voltages")
    return values


def held(deck):
    """Nodes that the deck fixes during its operating point: those of its .ic lines and those that a
    top-level voltage source drives against ground. KLU refuses a .nodeset on the latter."""
    nodes = {name.lower() for line in re.findall(r"(?im)^\.ic\b.*$", deck)
             for name in re.findall(r"v\(([^)]+)\)", line)}
    inside = False
    for line in deck.split("\n"):
        if re.match(r"(?i)^\.subckt\b", line):
            inside = True
        elif re.match(r"(?i)^\.ends\b", line):
            inside = False
        elif not inside and (match := SOURCE.match(line)) and match.group(1)[0] in "vV" and match.group(3) == "0":
            nodes.add(match.group(2).lower())
    return nodes


def seeded(deck, seed):
    """The deck with the seed ahead of its first .options line, or of its control block when it has
    none."""
    lines = f"{REASON.format(stop=STOP * 1e6)}\n{seed}\n"
    text, count = re.subn(r"(?m)^\.options\b", lines + ".options", deck, count=1)
    if not count:
        text, count = re.subn(r"(?m)^\.control\b", lines + ".control", deck, count=1)
    if not count:
        raise StartError("the deck has neither .options nor a control block to seed ahead of")
    return text


def run(deck, folder, minutes=30):
    """Run the deck from the operating point that its own power-up run seeds; return ngspice's log."""
    folder = Path(folder)
    kit.run(ramp_deck(deck), folder / "ramp", minutes=minutes)
    raw = folder / "ramp" / "ramp.raw"
    seed = nodeset(final_voltages(raw), skip=held(deck))
    raw.unlink()
    return kit.run(seeded(deck, seed), folder, minutes=minutes)
