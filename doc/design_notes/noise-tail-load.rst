Load of the ring_bias noise deck
================================

ring_bias's noise at vtail is taken on ring_bias alone, since a .noise analysis needs an
operating point and the one start allows one only on a single block. The ring's tails then have to
be stood for at vtail by their DC current, which the kicked run measures in its 0 V tail source.

What failed
-----------
With that current as an ideal current source (about 25 uA pushed into vtail, the ring's reversed
base current), the operating point failed at ss_cold ("Transient op failed, timestep too small")
for every band and v_i tried, while the same deck with no load solved.

Fix
---
The load is a level behind 10 kohm, set so that it carries the measured current at the measured
vtail. The ring's tails present some kilohms to vtail, beside the follower's few hundred ohms, so
the resistor also stands for their input resistance. It is marked noiseless. The deck then solved
at every corner and crossing, and vtail came within 0.1 to 8 mV of the kicked run's value at tt,
ss_hot and ff_cold (runs by hand, extracted ring).
