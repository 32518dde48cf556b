level_up: one more inversion for outb
=====================================

What was seen
-------------
Timed from one node, ``out`` needs an odd number of inversions and ``outb`` an even number, so one
path has an extra stage of about 60 ps at tt. Three ways of making up for it were tried in the
level_up bench's zero-phase-error deck with variant netlists (schematic, not kept).

#. A pass gate of an hv nmos and pfet delayed the ``outb`` path into its driver. The match was
   within 1 ps at tt but -17 to -25 ps on the turn-on edge at ss_hot and +10 to +13 ps at
   ff_cold, with the pass gate before or after the shared inverter.
#. The two-stage ``out`` path was left fast and the difference, 80 ps at tt on both edges, was to
   be made up by an equal lv delay in the pfd. Inside each level_up ``out`` and ``outb`` then
   switched 80 to 120 ps apart, so each pump had both its switches off for up to 95 ps on one edge,
   and pump_prop took -66 fC a cycle at zero phase error against -15 fC with matched paths.
#. The present netlist: ``outb`` through three stages and ``out`` through two, with ``xo1`` at a
   fanout of about five.

Cause
-----
The pass gate's resistance with the driver's gate made a slow ramp, and a slow ramp moves the
switching instant with the threshold of the driven inverter, which shifts with the corner. In the
second attempt the paths matched only after the pfd, so the switch pairs inside each pump broke
before they made.

Fix
---
With two stages against three, every node switches with a sharp edge and the extra p or n edge of
the long path is matched by the same kind of edge in ``xo1``. Its width was tuned in the level_up
bench at tt for a turn-on and turn-off match of a few picoseconds. The recorded runs give at most 9 ps at
the sign-off corners and the crossings (``doc/results/level_up_<corner>.txt``).
