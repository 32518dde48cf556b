level_up: no operating point with the pumps at ss_cold
======================================================

What was seen
-------------
At ss_cold the level_up and pfd benches stopped with "Transient op failed, timestep too small" in
the decks that carry ``bias_gen`` and both pumps. At ss_passives_fast the pfd bench's deck stopped
the same way once ``.option gminsteps=40`` had been added for ss_cold.

Cause
-----
An operating point of ``bias_gen`` and both pumps alone, with sources on the switch gates, is found
at ss_cold. With a level_up on the gates it is not, and the first cut's level_up fails the same way,
so the new cell is not the cause. The log shows the npn13G2 self-heating model receiving a NaN
during the first Newton steps. The default dynamic gmin stepping fails at ss_cold, and the spice3
stepping that ``gminsteps`` selects fails at ss_passives_fast.

Fix
---
The benches run a deck once more with ``.option gminsteps=40`` when ngspice finds no operating point,
and fail if that also finds none. The option changes only the path to the solution. The point found
at ss_cold has vmid at 1.577 V, as the default finds at the other corners, so it is the working state.
The fragility itself lies in ``bias_gen`` and the pumps and is left open there.

Later change
------------
The retry with ``gminsteps`` was taken out when every deck of more than one block moved to the
power-up start (``one-start.rst``). The level_up and pfd benches now start from zero supplies,
need no operating point, and reach their stop at ss_cold and ss_passives_fast
(``doc/results/level_up_ss_cold.txt``, ``doc/results/pfd_ss_passives_fast.txt``).
