Spur bench stopped at its time limit
====================================

What was seen
-------------

CI on a clean clone of 17bdb81 stopped the spur bench at ff_cold at its 20-minute limit, so
``reference_spur`` had no value there and the whole IP did not sign off. The bench had run its band
pick (the search deck 158 CPU s, the trio deck of three bands and four gain rings 330 CPU s) and
four lock runs of about 100 CPU s each, one after the other. In CI on 9225df9 the same bench at
ff_cold took 1191 s, and in CI on a4035dd 1129 s, so it had sat at its limit for two runs; the
loop benches, whose ten-cycle and settling runs now go side by side, add one run each to the load
while it runs.

Cause
-----

Every run of the bench waited for the one before it, although the band pick's rings are
independent of each other, each with its own bias, and the first lock run's drift only picks the
sign of the second run's probe offset.

Fix
---

``wake.pick_band`` takes ``workers`` and splits each deck's rings into that many decks at once; the
spur bench passes three. The lock runs at zero offset and at both probe offsets run together, and
the probe that is not picked is spare. The time limit is unchanged.

``signoff sim signoff/errclk.toml spur --corner ff_cold`` on 15f5aca, alone on the machine, took
588 s of wall time and 1051 CPU s (band pick 509 s in 5 decks, five lock runs and the spare 542 s)
and gave -55.82 dBc, against -55.83 dBc in CI on 9225df9; band 4 came out at 3.0047 GHz against
3.0050 GHz from the one trio deck, and K_I and K_P were unchanged at -1043 and -557.5 MHz/V.
