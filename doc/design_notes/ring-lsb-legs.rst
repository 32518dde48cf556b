Weak low band bits
==================

With every band leg built as an rsil behind a switch, the steps at tt and v_i = 1.65 V ranged
from 47 MHz to 521 MHz. Bit 0 moved the frequency by about 50 MHz and bit 1 by about 260 MHz,
against about 830 MHz for bit 2, so the step from band 19 to band 20 was 521 MHz.

The rsil of bit 0 was 6 kohm, 436 um long at the minimum width, with about 40 fF spread along it.
Its time constant of about 240 ps is longer than a period at 5 GHz, so at the oscillation frequency
the leg looks like a lossy line whose far end hardly matters, whether its switch is on or off.

In bits 0 and 1 the switch pfet now carries most of the leg (1 um and 2 um wide, about 5.6 and
2.8 kohm), in series with 1.5 and 0.75 kohm of rsil. The steps then lie between 174 and 280 MHz.
Since a pfet's on-resistance tracks temperature differently from rsil, these two bits will move
somewhat against the others at the corners.
