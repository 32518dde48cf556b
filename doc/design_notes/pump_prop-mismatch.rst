pump_prop: up and down currents apart
=====================================

What was seen
-------------
The first cut, with bare mirrors of 1 um length, sank 538 uA and sourced 608 uA at tt, a mismatch
of 12 %.

Cause
-----
``xmn_aux`` ran with its drain on ``pd`` near 2.1 V, against 0.85 V on the reference diode, and
the output mirrors ran at yet another Vds. Channel-length modulation set the ratio of each path.

Fix
---
Every mirror that carries output or reference current now has a cascode biased from ``vn_cas`` or
``vp_cas``, and the pfet diode is cascoded like the pfet output. The sweep then gives 549 uA against
548 uA, 0.28 %. A later run with the kit's mismatch models reached 2.6 % on one seed with 1 um
nfets, so the nfet reference, ``xmn_aux`` and the nfet output were lengthened to 2 um.
