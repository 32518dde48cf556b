pfd: pulse set by the flops' reset
==================================

What was seen
-------------
With the new level_up, the first cut's pfd left both pumps fully on together for 305 ps at tt and
425 ps at ss_hot, far more than they need, and its pulse at ``up`` was about 430 ps wide at zero
phase error (level_up bench deck with the first cut's pfd, schematic, not kept). No delay cell was
in the reset path.

Cause
-----
``up_q`` fell 290 ps after ``reset_n`` at tt. The reset-to-Q path of ``sg13g2_dfrbpq_1`` is
several gates long, and ``reset_n`` itself took 140 ps through the a21oi, so the pulse could not be
made shorter by the reset path.

Fix
---
Each output is now the AND of its flop and ``reset_late``, ``reset_n`` through one ``sg13g2_buf_1``.
The pulse ends as soon as ``reset_late`` falls, and the flops finish their reset behind it. Without
the buffer the 150 ps pulse did not switch level_up at all. With it the pulse is 198 ps at tt,
279 ps at ss_hot and 148 ps at ff_cold, and both pumps are fully on together for 207 ps or more at
every corner (``reset_pulse_ps`` and ``full_on_ps`` in ``doc/results/pfd_<corner>.txt``).

``reset_late`` rises only after one flop has cleared and ``reset_n`` has risen, one buffer delay
after that. Both flops are the same cell with the same load, so the other flop clears well inside
that buffer delay, and the bench checks that each output carries one pulse a cycle.
