Pump bench: operating point of bias_gen with both pumps
=======================================================

What was seen
-------------
With ``bias_gen`` feeding both pumps, the DC sweep of the first cut stopped at its first point at
ss_hot and ff_cold (timestep too small, on the unit npn13G2 of the core), and again on 2 of 20
mismatch samples at tt. The bench then raised gmin to 1e-11 and put a 1e12 ohm shunt on every
node, and retried with a gmin of 1e-10 and 1e-12. At ss_hot the first two tries could each spend
about 250 s of CPU before failing.

With the start-up that ``bias_gen`` has since been given, a plain operating point of ``bias_gen``
with both pumps still failed at tt ("Transient op failed, timestep too small"), with the first-cut
pumps as well as the present ones. A supply-ramp transient followed by an operating point
reached 60 uA on both references, but a DC sweep run after that same transient settled on
7.2 uA, and ``pump_prop`` then delivered 65 uA in place of 557 uA. Nodesets on the nodes of
``bias_gen`` alone, taken from the end of the ramp, mended tt but not the sink sweep at ss_cold.

Cause
-----
``bias_gen`` with both pumps has a second DC solution near 7 uA a unit at tt. ngspice solves the
first point of a DC sweep afresh, not from the solution before it, so a sweep can start in that
state. A transient from a supply ramp follows the start-up and reaches the working state.

Fix
---
The bench first ramps both supplies and every control from zero over 1 us, and then sets the
controls of each sweep in turn for 0.3 us with the output at 0.9 V. Each DC sweep starts from
nodesets on every node, taken from the end of its own settling step, so its first point is
solved from the state that the chip reaches with those controls. The wake and lock transients
start from the same ramp and follow each other. No gmin or node shunt is added. Every sweep and
every transient checks that ``ist`` and ``iprop`` stay within 0.5 to 1.5 times M x 10 uA, and the
bench fails when one does not, so a run in a wrong state can't print figures.

Still open
----------
With the ``bias_gen`` of the working tree at the time of writing, the bench fails at ss_cold on
that check. Along the sweeps the ``ist`` reference there steps between 38.8 and 41 uA from one
point to the next, and in the standby sweep it runs from 7.8 to 154 uA, so ``bias_gen`` itself has
no single DC solution at that corner with both pumps attached. The pumps alone were run at ss_cold
with plain 60 uA sources (``--stand-in``) and are recorded in ``doc/results/pump_ss_cold.txt``.
