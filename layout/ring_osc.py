"""ring_osc layout."""

import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path.insert(0, str(ROOT / "layout"))

from floorplan import (BASE_RISER, BUS_Y, CAP_Y, COLLECTOR_RISER, DUMMY_SIDE, HEIGHT, NODE_CAP_SIDE,  # noqa: E402
                       NPN_PITCH, NPN_STRIP, PAIR_Y, PMOS_Y, RAIL_VDD, RAIL_VSS_BOTTOM, RAIL_VSS_TOP, RESISTOR_Y,
                       TAIL_Y, TRACK_Y, WIDTH, stage_centre)

GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
BOUNDARY = (189, 4)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]
LABEL_TYPE = 25

# finger pitch and contact strips of the kit's pmosHV
FINGER_PITCH = 0.83
STRIP_OFFSET = 0.07
STRIP_WIDTH = 0.16
POLY_OFFSET = 0.34
GATE_LENGTH = 0.45

# pin strips of the kit's npn13G2 cell
NPN_BASE_Y = -1.14
NPN_COLLECTOR_Y = 1.13

# band legs of one load, switch above its rsil
LEGS = [
    # bit, switch w, ng, finger, rsil w, segments, segment l
    (0, 1.0, 1, 1.0, 0.5, 3, 36.0),
    (1, 2.0, 1, 2.0, 0.5, 3, 17.765),
    (2, 20.0, 4, 5.0, 0.5, 3, 36.035),
    (3, 40.0, 8, 5.0, 1.0, 3, 35.665),
    (4, 80.0, 16, 5.0, 2.0, 3, 35.5),
]
FIXED = (0.5, 11, 36.365)
EMITTER = (2.0, 1, 47.5)


class Kit:
    """The kit's PCells and the npn13G2 cell, read once into one library."""

    def __init__(self, library):
        self.library = library
        self.cells = {}
        self.pending = {}

    def pcell(self, key, name, **params):
        self.pending[key] = (name, params)
        return key

    def build(self):
        base = PDK / "libs.tech" / "klayout" / "python"
        sys.path[:0] = [str(base), str(base / "pycell4klayout-api" / "source" / "python")]
        import pya
        import sg13g2_pycell_lib  # noqa: F401

        layout = pya.Layout()
        layout.dbu = 0.001
        for key, (name, params) in self.pending.items():
            variant = layout.create_cell(name, "SG13_dev", params)
            holder = layout.create_cell(key)
            holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
            holder.flatten(-1, True)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "devices.gds")
            layout.write(path)
            devices = gdstk.read_gds(path)
        for cell in devices.cells:
            if cell.name in self.pending:
                # Keep device marks on TEXT only, so no pin name of a PCell reads as a net
                for label in list(cell.labels):
                    if (label.layer, label.texttype) != (63, 0):
                        cell.remove(label)
                self.library.add(cell)
                self.cells[cell.name] = cell

        # Take the npn from the kit's cell library, since its generator gives GDS the rule deck refuses
        primitives = gdstk.read_gds(str(PDK / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
        npn = next(cell for cell in primitives.cells if cell.name == "npn13G2")
        for cell in [npn, *npn.dependencies(True)]:
            self.library.add(cell)
        self.cells["npn13G2"] = npn

    def __getitem__(self, key):
        return self.cells[key]


class Canvas:
    """The top cell, drawn in um."""

    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size, height=None):
        height = size if height is None else height
        self.box(layer, x - size / 2, y - height / 2, x + size / 2, y + height / 2)

    def place(self, cell, x, y, mirrored=False):
        """Place a cell with its origin at x, y; mirrored turns it about the vertical axis."""
        if mirrored:
            self.cell.add(gdstk.Reference(cell, (x, y), rotation=math.pi, x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(cell, (x, y)))

    def stack(self, x, y, low, high, pad=0.39):
        """Vias from metal low to metal high (1 to 5), with a pad on every metal between."""
        for level in range(low, high + 1):
            self.square(METALS[level - 1], x, y, pad)
        for level in range(low, high):
            self.square(VIAS[level - 1], x, y, 0.19)

    def label(self, layer, text, x, y):
        self.box((layer[0], 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=LABEL_TYPE))


class Side(Canvas):
    """One load of a stage, drawn in u (outward from the stage centre) and y."""

    def __init__(self, cell, centre, sign):
        super().__init__(cell)
        self.centre = centre
        self.sign = sign

    def x(self, u):
        return self.centre + self.sign * u

    def ubox(self, layer, u0, y0, u1, y1):
        self.box(layer, self.x(u0), y0, self.x(u1), y1)

    def usquare(self, layer, u, y, size, height=None):
        self.square(layer, self.x(u), y, size, height)

    def ustack(self, u, y, low, high, pad=0.39):
        self.stack(self.x(u), y, low, high, pad)

    def uplace(self, cell, u, y):
        """Place a cell whose origin is at u, growing outward."""
        if self.sign > 0:
            self.place(cell, self.x(u), y)
        else:
            self.place(cell, self.x(u), y, mirrored=True)


def pmos_key(w, ng):
    return f"pmos_w{w:g}_ng{ng}".replace(".", "p")


def rsil_key(w, count, length):
    return f"rsil_w{w:g}_n{count}_l{length:g}".replace(".", "p")


def request(kit):
    """Every PCell variant the ring uses."""
    # Segments sit 0.3 um apart so that their EXTBlock overlaps, because a gap under 0.31 um breaks EXTB.b
    for _, w, ng, finger, rw, count, length in LEGS:
        kit.pcell(pmos_key(w, ng), "pmosHV", w=f"{w:g}u", l=f"{GATE_LENGTH}u", ng=str(ng))
        kit.pcell(rsil_key(rw, count, length), "rsil", w=f"{rw:g}u", l=f"{length:g}u",
                  NumberOfSegments=str(count), SegmentSpacing=f"{rw + 0.3:g}u")
    kit.pcell(pmos_key(2.5, 4), "pmosHV", w="2.5u", l=f"{GATE_LENGTH}u", ng="4")
    kit.pcell(pmos_key(5.0, 4), "pmosHV", w="5u", l=f"{GATE_LENGTH}u", ng="4")
    w, count, length = FIXED
    kit.pcell(rsil_key(w, count, length), "rsil", w=f"{w:g}u", l=f"{length:g}u",
              NumberOfSegments=str(count), SegmentSpacing=f"{w + 0.3:g}u")
    w, count, length = EMITTER
    kit.pcell(rsil_key(w, count, length), "rsil", w=f"{w:g}u", l=f"{length:g}u",
              NumberOfSegments=str(count), SegmentSpacing=f"{w + 0.3:g}u")
    for side in sorted(set(NODE_CAP_SIDE.values()) | {DUMMY_SIDE}):
        kit.pcell(f"cmim_{side:g}".replace(".", "p"), "cmim", w=f"{side:g}u", l=f"{side:g}u")
    kit.pcell("ntap_row", "ntap1", w=f"{WIDTH - 4:g}u", l="1u")
    kit.pcell("ptap_row", "ptap1", w=f"{WIDTH - 4:g}u", l="1u")


def pmos(side, kit, start, w, ng, finger, stack_u, bus, drain_u=None, drain_y=None):
    """A pmosHV from start, gate strapped below to its bus, sources up to vdd; returns the drain bar's y."""
    y = PMOS_Y
    side.uplace(kit[pmos_key(w, ng)], start, y)

    # Strap the gates below the active area, contact the strap beside the device, drop to the bus
    last = start + POLY_OFFSET + (ng - 1) * FINGER_PITCH + GATE_LENGTH
    side.ubox(GATPOLY, stack_u - 0.18, y - 0.55, last, y - 0.18)
    side.usquare(CONT, stack_u, y - 0.365, 0.16)
    side.usquare(METAL1, stack_u, y - 0.365, 0.36)
    side.ustack(stack_u, y - 0.365, 1, 3)
    side.ubox(METAL3, stack_u - 0.15, BUS_Y[bus], stack_u + 0.15, y - 0.365)
    side.ustack(stack_u, BUS_Y[bus], 3, 4)

    # Run every source strip up to the vdd rail
    strips = [start + STRIP_OFFSET + k * FINGER_PITCH + STRIP_WIDTH / 2 for k in range(ng + 1)]
    for u in strips[0::2]:
        side.ubox(METAL1, u - STRIP_WIDTH / 2, y + finger, u + STRIP_WIDTH / 2, RAIL_VDD[0])

    # Join the drain strips on Metal2
    drain_y = y + (finger / 2 if drain_y is None else drain_y)
    drains = strips[1::2]
    for u in drains:
        side.usquare(METAL1, u, drain_y, 0.29, 0.39)
        side.usquare(VIA1, u, drain_y, 0.19)
    reach = drains + ([drain_u] if drain_u is not None else [])
    side.ubox(METAL2, min(reach) - 0.2, drain_y - 0.195, max(reach) + 0.2, drain_y + 0.195)
    return drain_y


def load(side, kit):
    """Resistor field, pfets and node bus of one stage output."""
    node_bottom = RESISTOR_Y - 0.2

    # Take the fixed load's top end up to vdd on Metal3
    w, count, length = FIXED
    fixed_start = 1.6
    side.uplace(kit[rsil_key(w, count, length)], fixed_start, RESISTOR_Y)
    top_u = fixed_start + (count - 1) * (w + 0.3) + w / 2
    top_y = RESISTOR_Y + length + 0.2
    side.ustack(top_u, top_y, 1, 3)
    side.ubox(METAL3, top_u - 0.15, top_y, top_u + 0.15, sum(RAIL_VDD) / 2)
    side.ustack(top_u, sum(RAIL_VDD) / 2, 2, 3)
    bottoms = [fixed_start + w / 2]

    # Place the triode pfets, drains to the node riser
    pmos(side, kit, 1.6, 5.0, 4, 1.25, 0.8, "vi", drain_u=COLLECTOR_RISER, drain_y=0.315)
    pmos(side, kit, 6.82, 2.5, 4, 0.625, 6.02, "vp", drain_u=COLLECTOR_RISER, drain_y=0.315)
    side.ustack(COLLECTOR_RISER, PMOS_Y + 0.315, 2, 3)

    # Place each band leg's rsil under its switch
    switches = {4: 12.04, 3: 27.22, 2: 35.76, 1: 40.98, 0: 43.71}
    groups = {4: 15.0, 3: 28.5, 2: 36.4, 1: 40.2, 0: 43.0}
    for bit, sw, ng, finger, rw, count, length in LEGS:
        start = groups[bit]
        side.uplace(kit[rsil_key(rw, count, length)], start, RESISTOR_Y)
        top_u = start + (count - 1) * (rw + 0.3) + rw / 2
        top_y = RESISTOR_Y + length + 0.2
        side.ustack(top_u, top_y, 1, 2)
        drain_y = pmos(side, kit, switches[bit], sw, ng, finger, switches[bit] - 0.8, f"bandb{bit}", drain_u=top_u)
        side.ubox(METAL2, top_u - 0.15, top_y, top_u + 0.15, drain_y)
        bottoms.append(start + rw / 2)

    # Join the bottom ends on the node bus
    for u in bottoms:
        side.ustack(u, node_bottom, 1, 2, pad=0.3)
    side.ubox(METAL2, 1.3, node_bottom - 0.3, 45.1, node_bottom + 0.3)
    side.ustack(COLLECTOR_RISER, node_bottom, 2, 3)


def node_cap(side, kit, side_um, dummy):
    """Node capacitor to vdd, and the dummy to vss, with their top plates on the node riser."""
    low = CAP_Y
    key = f"cmim_{side_um:g}".replace(".", "p")
    side.uplace(kit[key], 1.6, low)

    # Tie the bottom plate to the vdd rail
    side.ubox(METAL5, 3.0, RAIL_VDD[0] + 0.3, 5.0, low)
    side.ustack(4.0, sum(RAIL_VDD) / 2, 2, 5)

    # Land the top plates on the node riser through TopVia1
    island = low + 4.0
    side.usquare(METAL5, COLLECTOR_RISER, island, 0.82)
    side.usquare(TOPVIA1, COLLECTOR_RISER, island, 0.42)
    side.usquare(TOPMETAL1, COLLECTOR_RISER, island, 1.64)
    side.ustack(COLLECTOR_RISER, island, 3, 5)
    reach = 15.5 + 0.22 if dummy else COLLECTOR_RISER
    side.ubox(TOPMETAL1, 1.6 + 0.22, island - 0.82, reach + 0.82, island + 0.82)
    if dummy:
        key = f"cmim_{DUMMY_SIDE:g}".replace(".", "p")
        side.uplace(kit[key], 15.5, island - DUMMY_SIDE / 2)
        side.ubox(TOPMETAL1, 15.5 + 0.22, island - 0.82, 15.5 + DUMMY_SIDE - 0.22, island + 0.82)
        side.ubox(METAL5, 15.9, island + DUMMY_SIDE / 2, 17.9, RAIL_VSS_TOP[1] - 0.3)
        side.ustack(16.9, sum(RAIL_VSS_TOP) / 2, 2, 5)


def stage(canvas, kit, centre):
    """Pair, tail and emitter resistor of one stage."""
    npn = kit["npn13G2"]
    offsets = [-1.5 * NPN_PITCH, -0.5 * NPN_PITCH, 0.5 * NPN_PITCH, 1.5 * NPN_PITCH]
    for dx in offsets:
        canvas.place(npn, centre + dx, TAIL_Y)
        canvas.place(npn, centre + dx, PAIR_Y)
    edge = 1.5 * NPN_PITCH + NPN_STRIP

    # Join the tail collectors to the pair emitters
    canvas.box(METAL1, centre - edge, TAIL_Y + NPN_COLLECTOR_Y - 0.12, centre + edge, TAIL_Y + NPN_COLLECTOR_Y + 0.12)
    canvas.box(METAL1, centre - 0.2, TAIL_Y + NPN_COLLECTOR_Y - 0.12, centre + 0.2, PAIR_Y + 0.2)
    canvas.square(VIA1, centre, PAIR_Y, 0.19)
    canvas.box(METAL2, centre - 11.5, PAIR_Y - 0.5, centre + 11.5, PAIR_Y + 0.5)
    canvas.box(METAL2, centre - 11.5, TAIL_Y - 0.5, centre + 11.5, TAIL_Y + 0.5)

    # Lay the emitter resistor across the stage in one piece, from vss on the left to the tail emitters
    w, count, length = EMITTER
    start, middle = centre - length / 2, 7.0
    canvas.cell.add(gdstk.Reference(kit[rsil_key(w, count, length)], (start, middle + w / 2), rotation=-math.pi / 2))
    canvas.box(METAL1, start - 0.33, RAIL_VSS_BOTTOM[1] - 0.1, start - 0.07, middle)
    end = start + length + 0.2
    canvas.stack(end, middle, 1, 2)
    canvas.box(METAL2, end - 0.2, middle, end + 0.2, TAIL_Y + 0.5)
    canvas.box(METAL2, centre + 11.0, TAIL_Y - 0.5, end + 0.2, TAIL_Y + 0.5)

    # Bar the pair bases and collectors on each side and lift them to Metal3
    for sign in (-1, 1):
        inner = centre + sign * (0.5 * NPN_PITCH - NPN_STRIP)
        outer = centre + sign * (1.5 * NPN_PITCH + NPN_STRIP)
        canvas.box(METAL1, inner, PAIR_Y + NPN_BASE_Y - 0.12, outer, PAIR_Y + NPN_BASE_Y + 0.12)
        canvas.stack(centre + sign * BASE_RISER, PAIR_Y + NPN_BASE_Y, 1, 3)
        far = centre + sign * (COLLECTOR_RISER + 0.4)
        canvas.box(METAL1, inner, PAIR_Y + NPN_COLLECTOR_Y - 0.12, far, PAIR_Y + NPN_COLLECTOR_Y + 0.12)
        canvas.stack(centre + sign * COLLECTOR_RISER, PAIR_Y + NPN_COLLECTOR_Y, 1, 3)


def draw(path):
    library = gdstk.Library("ring_osc", unit=1e-6, precision=1e-9)
    top = library.new_cell("ring_osc")
    kit = Kit(library)
    request(kit)
    kit.build()
    canvas = Canvas(top)

    # Draw the rails, vss below and above and vdd over the ntap row
    for low, high in (RAIL_VSS_BOTTOM, RAIL_VSS_TOP, RAIL_VDD):
        canvas.box(METAL1, 0, low, WIDTH, high)
        canvas.box(METAL2, 0, low, WIDTH, high)
        for step in range(int((WIDTH - 4.0) / 2.0) + 1):
            for dy in (-0.5, 0.5):
                canvas.square(VIA1, 2.0 + 2.0 * step, (low + high) / 2 + dy, 0.19)
    canvas.place(kit["ptap_row"], 2.0, sum(RAIL_VSS_BOTTOM) / 2 - 0.5)
    canvas.place(kit["ptap_row"], 2.0, sum(RAIL_VSS_TOP) / 2 - 0.5)
    canvas.place(kit["ntap_row"], 2.0, sum(RAIL_VDD) / 2 - 0.5)
    for x in (0.8, WIDTH - 0.8):
        canvas.box(METAL3, x - 0.3, RAIL_VSS_BOTTOM[0] + 0.5, x + 0.3, RAIL_VSS_TOP[1] - 0.5)
        for rail in (RAIL_VSS_BOTTOM, RAIL_VSS_TOP):
            canvas.stack(x, sum(rail) / 2, 1, 3, pad=0.6)

    # Cover the pfet row with one well and one thick-oxide area
    canvas.box(NWELL, 1.5, PMOS_Y - 1.3, WIDTH - 1.5, RAIL_VDD[1] + 0.4)
    canvas.box(THICKOX, 1.5, PMOS_Y - 1.3, WIDTH - 1.5, PMOS_Y + 5.7)

    # Run the gate buses and vtail along the block
    for name, y in BUS_Y.items():
        canvas.box(METAL4, 2.0, y - 0.2, WIDTH - 2.0, y + 0.2)
        canvas.label(METAL4, name, 2.5, y)
    canvas.box(METAL1, 2.0, TAIL_Y + NPN_BASE_Y - 0.12, WIDTH - 2.0, TAIL_Y + NPN_BASE_Y + 0.12)
    canvas.label(METAL1, "vtail", 2.5, TAIL_Y + NPN_BASE_Y)

    # Draw the stages and their loads
    names = ["s1", "s2", "out"]
    for index, name in enumerate(names):
        centre = stage_centre(index)
        stage(canvas, kit, centre)
        for sign, half in ((-1, "p"), (1, "n")):
            side = Side(top, centre, sign)
            load(side, kit)
            node_cap(side, kit, NODE_CAP_SIDE[name + half], dummy=name != "out")
            side.ubox(METAL3, COLLECTOR_RISER - 0.15, PAIR_Y + NPN_COLLECTOR_Y, COLLECTOR_RISER + 0.15, CAP_Y + 4.0)

    # Link each collector riser to the next stage's base riser
    for index, name in enumerate(names):
        following = (index + 1) % 3
        for sign, half in ((-1, "p"), (1, "n")):
            y = TRACK_Y[name + half]
            source = stage_centre(index) + sign * COLLECTOR_RISER
            target = stage_centre(following) + sign * BASE_RISER
            canvas.box(METAL4, min(source, target) - 0.25, y - 0.25, max(source, target) + 0.25, y + 0.25)
            canvas.stack(source, y, 3, 4)
            canvas.stack(target, y, 3, 4)
            canvas.box(METAL3, target - 0.15, PAIR_Y + NPN_BASE_Y, target + 0.15, y)
            canvas.box(METAL3, source - 0.15, PAIR_Y + NPN_COLLECTOR_Y, source + 0.15, y)
            if name == "out":
                canvas.label(METAL4, name + half, (source + target) / 2, y)

    canvas.label(METAL2, "vdd", 2.5, sum(RAIL_VDD) / 2)
    canvas.label(METAL2, "vss", 2.5, sum(RAIL_VSS_BOTTOM) / 2)
    canvas.box(BOUNDARY, 0, 0, WIDTH, HEIGHT)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"wrote {path}: {WIDTH:g} x {HEIGHT:g} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "ring_osc.gds"))
    args = parser.parse_args()
    draw(Path(args.out))


if __name__ == "__main__":
    main()
