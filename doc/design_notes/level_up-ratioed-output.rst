level_up: ratioed output stage
==============================

What was seen
-------------
The loop settled with a 77 ps static offset at ss_hot against 15 ps at tt. In the first cut each
output pull-down was gated from the 1.2 V side and fought its output pfet until the latch flipped.
The low level of ``outb`` was ratioed and slow, so at ss_hot the two pumps were never fully on
together during the reset pulse. Run by hand in a copy of the level_up bench's zero-phase-error
deck with the first cut's ``level_up`` and ``pfd`` from git (schematic, not recorded), the first
cut gave these figures.

=========  ==============================  ================================  ======================
corner     up minus dn, turn-on, turn-off  both pumps fully on together      net pump_st charge
=========  ==============================  ================================  ======================
tt         48.5 ps, -82.1 ps               160 ps                            -0.74 fC a cycle
ss_hot     -14.9 ps, 48.0 ps               0 ps                              -7.86 fC a cycle
=========  ==============================  ================================  ======================

Cause
-----
Each output edge took a different route. A falling output followed the 1.2 V edge directly, and a
rising one waited for a latch node. The up switch turns on with a rising ``out`` and the dn switch
with a falling ``outb``, so the two paths differed by the latch's flip time, which the weak hv nmos
at a 1.14 V gate makes longest at ss_hot.

Fix
---
The output stage is now static CMOS driven from the latch alone. Both outputs are timed from one
latch node, ``node_a``, through one shared inverter, so the latch's speed at a corner moves ``out``
and ``outb`` alike (``level_up-latch-skew.rst``). ``outb`` takes three stages and ``out`` two, and
the two-stage path is slowed by a high-fanout stage to match (``level_up-parity.rst``). The results
at each corner are in ``doc/results/level_up_<corner>.txt``.
