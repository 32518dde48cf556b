"""Fixed-tone stand-in for the loop, for checking the RTL alone"""

import math
from dataclasses import dataclass
from types import SimpleNamespace

# fb2 is low in reset and rises 0.75 of a half period after release, off the reference edges
RESET_PHASE = 1.25


@dataclass
class Controls:
    band: int
    msel: int
    ring_en: int
    pump_en: int
    int_iso: int
    vint_force: int
    prop_reset: int
    div_rst_n: int
    pfd_rst: int


class ToneLoop:
    """fb2 at band_frequency(band) / (2N) while the ring and dividers run, phase_good from a script."""

    def __init__(self, f_ref, band_frequency, phase_good=None):
        self.period = 1 / f_ref
        self.band_frequency = band_frequency
        self.phase_good = phase_good or (lambda cycle, controls: int(controls.pump_en))
        self.scale = 1.0
        self.phase = RESET_PHASE
        self.cycle = 0

    def step(self, controls):
        levels = []
        frequency = 0.0
        if controls.ring_en and controls.div_rst_n:
            n = 4 * (controls.msel + 4)
            frequency = self.band_frequency(controls.band) * self.scale

            # fb2 changes level at every whole half period
            rate = frequency / n
            start = self.phase
            end = start + rate * self.period
            edge = math.floor(start) + 1
            while edge <= end:
                levels.append(((edge - start) / rate, 1 if edge % 2 == 0 else 0))
                edge += 1
            self.phase = end
        else:
            levels.append((0.0, 0))
            self.phase = RESET_PHASE
        good = int(self.phase_good(self.cycle, controls))
        self.cycle += 1
        return SimpleNamespace(fb2_levels=levels, phase_good=good, phase_error_s=None, vi=0.0, f_vco=frequency)
