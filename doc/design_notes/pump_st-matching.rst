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
Mn3 and Mn4 were made 4 um long at the same W/L, Mp3 and Mp4 2 um long, the floor chain went
to 4 um with ``xmn_floor_aux`` doubled, and the floor mirrors got cascodes of their own. The worst of
20 samples at tt is now 3.0 %. The extra 10 uA in the floor chain was paid for by halving the
cascode bias, and the block draws 0.49 mW at tt.
