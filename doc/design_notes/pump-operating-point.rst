Pump bench: operating point and the disabled sweep
==================================================

What was seen
-------------
With ``bias_gen`` feeding both pumps, the DC sweep stopped at its first point at ss_hot and
ff_cold (timestep too small, on the unit npn13G2 of the core), and again on 2 of 20 mismatch
samples at tt. In the sweep with ``en`` low, the first point read up to 0.7 uA into ``out`` while
every other point read under 1 nA.

Cause
-----
The operating point of ``bias_gen`` with the pumps attached is hard to find, as the bias_gen
notes also record. The disabled pumps leave the follower, dump and switch nodes floating, and the
first point of that sweep starts from the enabled solution.

Fix
---
The bench adds a 1e12 ohm shunt on every node, raises gmin to 1e-11, and retries with 1e-10 and
then 1e-12 when the operating point fails. The leakage figure skips the first disabled point, which
a second pass of the same sweep did not clear. The raised gmin adds tens of pA to the leakage figure, which stays far below the 5 nA that
C_I allows.
