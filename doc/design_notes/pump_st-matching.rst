pump_st: matching with the kit's mismatch models
================================================

What was seen
-------------
Five mismatch samples at tt, with 1 um generator and output mirrors and an uncascoded current
floor, gave up to 4.9 % up/down mismatch, against the specification's 5 % over 20 samples.

Cause
-----
Mn3 and Mn4 had 20 and 40 um2 of gate at about 0.18 V of overdrive, so their threshold mismatch
alone was near 1.5 % of current for one sigma. The floor's nfet ``xmn_floor_aux`` had 16 um2, and
the floors ran at different Vds on ``vp`` and ``vn``.

Fix
---
Mn3, Mn4, Mp3 and Mp4 were lengthened to 2 um, ``xmn_floor_aux`` doubled, and the floor mirrors got
cascodes of their own. The cost is about 20 uA more in the floor chain, which brings the block to
its 0.5 mW budget.
