"""ring_osc floorplan and node wiring estimate."""

import math

# Horizontal: three stages of two mirrored loads, u measured outward from a stage centre
HALF = 46.5
PITCH = 2 * HALF + 3.0
WIDTH = 3 * PITCH
BASE_RISER = 7.0
NPN_PITCH = 7.1
NPN_STRIP = 0.975
COLLECTOR_RISER = 12.8

# Vertical, bottom to top
RAIL_VSS_BOTTOM = (0.0, 2.0)
TAIL_Y = 17.0
PAIR_Y = 24.5
# Link tracks: s1n and s2n share one, and the feedback pair runs apart below the tails
TRACK_Y = {"s1p": 30.0, "s2p": 32.0, "s1n": 37.0, "s2n": 37.0, "outp": 5.5, "outn": 11.0}
RESISTOR_Y = 40.0
BUS_Y = {"bandb0": 78.0, "bandb1": 79.0, "bandb2": 80.0, "bandb3": 81.0, "bandb4": 82.0, "vi": 83.0, "vp": 84.0}
PMOS_Y = 86.0
RAIL_VDD = (92.0, 94.0)
CAP_Y = 97.0
RAIL_VSS_TOP = (107.0, 109.0)
HEIGHT = 110.0

# Node capacitors in um a side, trimmed to each node's extracted wiring, and the dummy load on s1 and s2
NODE_CAP_SIDE = {"s1p": 7.25, "s1n": 7.26, "s2p": 7.23, "s2n": 7.26, "outp": 6.95, "outn": 6.98}
DUMMY_SIDE = 2.7

# Capacitance the loop was designed with on every node: an 8 um cap_cmim and 8 fF of wire
DESIGN_FF = 1.5 * 64 + 0.04 * 32 + 8.0

# Area (aF/um2) and fringe (aF/um of edge) to substrate, from the kit's Magic extraction rules
TO_SUBSTRATE = {"Metal1": (35.0, 39.6), "Metal2": (18.2, 34.8), "Metal3": (12.0, 31.4),
                "Metal4": (8.9, 29.1), "TopMetal1": (5.6, 37.4)}


def stage_centre(index):
    return PITCH / 2 + index * PITCH


def wires(node):
    """Wires of one ring node as (layer, length, width) in um."""
    stage, half = {"s1": 0, "s2": 1, "out": 2}[node[:-1]], node[-1]
    sign = -1 if half == "p" else 1
    source = stage_centre(stage) + sign * COLLECTOR_RISER
    target = stage_centre((stage + 1) % 3) + sign * BASE_RISER
    side = 1.6 + NODE_CAP_SIDE[node]
    inner, outer = 0.5 * NPN_PITCH - NPN_STRIP, 1.5 * NPN_PITCH + NPN_STRIP
    plate_reach = 15.5 + 0.22 + 0.82 if node[:-1] != "out" else COLLECTOR_RISER + 0.82
    return [
        ("Metal1", COLLECTOR_RISER + 0.4 - inner, 0.24),          # collector bar
        ("Metal3", CAP_Y + 4.0 - min(TRACK_Y[node], PAIR_Y + 1.13), 0.3),  # collector riser
        ("Metal2", 45.1 - 1.3, 0.6),                              # node bus under the legs
        ("Metal2", COLLECTOR_RISER + 0.2 - 2.4, 0.39),            # triode drains
        ("Metal4", abs(source - target) + 0.5, 0.5),              # link to the next stage
        ("Metal3", abs(TRACK_Y[node] - PAIR_Y + 1.14), 0.3),      # base riser
        ("Metal1", outer - inner, 0.24),                         # base bar
        ("TopMetal1", plate_reach - side, 1.64),                  # top plate strap
    ]


def estimate(node):
    """Wiring capacitance of a node in fF, to substrate only."""
    total = 0.0
    for layer, length, width in wires(node):
        area, fringe = TO_SUBSTRATE[layer]
        total += area * length * width + fringe * 2 * (length + width)
    return total / 1000


def cap_side(capacitance_ff):
    """Side of a square cap_cmim in um, on a 10 nm grid."""
    side = (-0.16 + math.sqrt(0.16 ** 2 + 4 * 1.5 * capacitance_ff)) / 3.0
    return round(side, 2)


def main():
    print(f"{'node':6} {'wire fF':>8} {'cap_cmim fF':>12} {'side um':>8} {'drawn um':>9}")
    for node, drawn in NODE_CAP_SIDE.items():
        wire = estimate(node)
        print(f"{node:6} {wire:8.1f} {DESIGN_FF - wire:12.1f} {cap_side(DESIGN_FF - wire):8.2f} {drawn:9.2f}")


if __name__ == "__main__":
    main()
