Bias core unit current
======================

What was seen
-------------

The PTAT core was first drawn with 5.38 kohm of rsil (w 1 um, l 766 um), the value that gives 10 uA
from Vt ln 8. The tt run gave 10.6 uA a unit, so ``iprop`` read 63.6 uA at M = 6 instead of 60 uA.

Cause
-----

The hand value ignores the effective width of the rsil model (w plus 0.01 um) and the Early effect
of the wide npn13G2, which runs at a Vce near 1.8 V while the unit device sits at one Vbe. How the
6 % splits between them was not measured.

Fix
---

The core resistor is lengthened to 812 um. The unit current is then 10.00 uA at tt, and ``iprop``
reads 60.00 uA at M = 6.
