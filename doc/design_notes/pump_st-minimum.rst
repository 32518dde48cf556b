pump_st: placing the current minimum
====================================

What was seen
-------------
With equal follower strengths the minimum sat at 1.74 V. Once the generator diodes were properly
cascoded, the current at 0.6 V above the minimum was 3.2 times the minimum against 2.1 times below
it.

Cause
-----
Mn5 has its source on ``vn`` and its bulk on ``vss``, so body effect delays its turn-on, while Mp6
has its bulk on its source. The nfet follower is also four times stronger for the same size, so
the side above the minimum rises faster.

Fix
---
Mn3 and Mn4 were widened, which lowers ``vn`` and lets Mn5 turn on earlier, and Mn5 was made
narrow (4 um against 10 um for Mp6). The tt sweep now puts the minimum near 1.66 V with nearly
equal rise on both sides. Mp6 with its bulk on ``vdd`` was tried and left a flat floor with no
defined minimum.
