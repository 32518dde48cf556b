level_up: short pulses and the stack cut
========================================

What was seen
-------------
The pfd now ends its pulses about 200 ps after they start at tt. Fed that pulse, level_up gives
a gate pulse of 440 ps at tt and 629 ps at ss_hot (``pump_overlap_ps`` in
``doc/results/level_up_tt.txt`` and ``level_up_ss_hot.txt``, schematic), against 250 ps in the loop
budget. Cutting ``node_a``'s stack from ``m2`` instead of ``outb`` shortened that to 295 ps at tt,
but after retuning ``xo1`` the turn-off match moved from 2 ps to 31 ps and 111 ps as the pfd pulse
went from 203 ps to 282 ps and 382 ps (variant netlists, schematic, not kept).

Cause
-----
``xcut_a`` arms the stack that pulls ``node_a`` back up only once ``outb`` has fallen, about
400 ps after the input rose at tt. When the input falls earlier, ``node_a`` rises through its
0.5 um keeper alone, so a short pulse comes out stretched to about the cell's own delay. Arming
from ``m2`` is earlier, but then the stage that is still switching when the input falls depends on
the pulse width, and so does the match.

Fix
---
The cut stays on ``outb``. Both outputs of both instances are stretched alike, so the match holds
(at most 9 ps in the recorded runs) and both pumps are fully on together for 207 ps or more at
every corner. The gate pulse is longer than the loop budget's 250 ps, which the loop model takes
as measured. This stays open.
