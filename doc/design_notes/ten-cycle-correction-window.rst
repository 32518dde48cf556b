Ten-cycle correction judged past the error's zero crossing
==========================================================

What was seen
-------------

The ten-cycle run at ss_hot (band 16, v_i preset to 1.4438 V from the two ring runs) reached its
stop with ten fb edges for ten reference edges, and failed its correction check. The first error
was -280 ps, so fb led, and v_i and v_p both rose over the first five cycles, as a correction must.
The error crossed zero between the fourth and fifth cycles and reached +186 ps at the tenth, so v_i
fell again and ended 0.33 mV below its start.

Cause
-----

The check took the change of v_i and the mean offset of v_p over the whole window. A loop that
corrects the first error and overshoots moves both controls back after the error has turned, so
their net change over the window does not give the sign of the first correction. Before the PFD
is released the ring also ran at 124.7 MHz of fb, 0.23 % below the two ring runs' 3.0 GHz, which
adds about 20 ps a cycle to the drift.

Fix
---

The correction is judged from the start of the window until half a period before the first
reference edge whose error has the other sign, or to the window's end when the error keeps its
sign (``correction_end`` in ``python/errclk/settling.py``). The bench prints the number of cycles
judged as ``ten_cycle_correction_cycles``. The same run, judged this way, passes with v_i +1.08 mV
and v_p +23 mV over five cycles.
