Wake run stops on the extracted ring at tt
==========================================

What was seen
-------------

In CI on fresh clones of 824d085, 5659f3b and c6827d9, with ring_osc extracted, the transistor wake run of
the model and logic benches at tt found no operating point from its fitted preset (v_i 1.7434 V),
from seeds solved at 3.3 and 3.6 V, from its own power-up run or with the 1 Gohm node shunt. From
5659f3b on, the wake deck also tries its preset moved by +0.13 and -0.13 mV first. The second found
the operating point, and the transient then stopped at 33.4 ns of 44 ns with "Timestep too
small", naming bias_gen's xqstack (npn13G2). Both benches then fail, so the model rows, the relock
rows and the three logic rows have no signed-off figure at tt. On the first-cut schematic the same
run finished at tt from the zero start (restart 2.34 ns, first error 467 ps).

Cause
-----

Not found. The failure is in the transient after wake, not in the operating point, and it names
the bias chain rather than the ring, whose netlist is the only part that changed.

Fix
---

Open. The rows stay in ``signoff/pending`` with this reason. A retry of a transient that stalls
with a finer time step, as the ring bench does, was not tried.
