Hold droop resolution
=====================

What was seen
-------------

The first droop run read exactly 0 mV at tt and the same 0.0630 mV for both parked voltages of
``cpi`` at 125 C.

Cause
-----

The droop came from two ``meas`` results, which ngspice prints with seven significant digits, so
the difference of two values near 1.65 V resolves only 1 uV.

Fix
---

The droop is now taken from the first and last points of the ``vi`` vector at full precision. The
tt figure is 4.1e-6 mV. At 125 C the figure is 0.063 mV for both parked voltages, and a DC run with
``vi`` held shows 64 pA into ``vi``, which matches. It does not depend on ``cpi``, so it is the
junction leakage of the pfet drains on ``vi`` into the well at ``vdd``, not leakage through the
isolation gate.
