Stand-in loop filter's pump side in isolation
=============================================

What was seen
-------------

Once the presets of the power-up start let go of their nodes, the behavioural settling and
ten-cycle runs stopped at 3.4 us with "singular matrix: check node cpi" and then "Timestep too
small".

Cause
-----

In the stand-in ``loop_filter`` the isolation gate is a B source, and the stand-in pumps are ideal
current sources, so while int_iso is held high nothing but the preset connects cpi to the rest of
the circuit. The schematic has 22 fF of wire on cpi and the off channels of the gate.

Fix
---

The stand-in carries the schematic's 22 fF of wire from cpi to vss, which gives the node a state in
every transient step.
