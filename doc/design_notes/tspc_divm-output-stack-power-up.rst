tspc_divm: output stack nodes above the supply after the power-up
=================================================================

What was seen
-------------
The divider chain at ss_hot, started from the power-up with the dividers held in reset, read an
lv peak of 1.454 V on ``xdivm.q1_n`` against the 1.254 V limit. When the sequence starts,
``q1_n`` sits at 1.449 V and ``q2b_n`` to ``q4b_n`` at 1.443 V, with ``vdd_logic`` at 1.14 V. At
tt the same nodes start at 1.01 V. A run of the same deck from time zero shows ``q1_n`` at 0 V
while clk4 rests low, then at 1.595 V just after clk4 rises, between 1.5 and 1.7 us, once vdd is
up and cml_to_cmos settles high. It then leaks down to 1.449 V by the start of the sequence.
The tspc bench, whose clock rests low through the power-up, did not show it (1.229 V at ss_hot).

Cause
-----
``q1_n`` lies between the clocked nfet ``xn_1e`` and ``xn_1f``, whose gate is ``y1``. In reset with
clk low, ``y1`` is precharged and holds ``q1_n`` at 0 V. When clk4 rises, ``y1`` discharges and
``xn_1f`` turns off, so ``q1_n`` is left to the coupling of the edge and ends above the supply.
How the edge lifts it past ``q1`` was not worked out. Nothing discharges the node until the
divider runs, and at 125 C it leaks down by only 0.15 V in 1.8 us. The flops 2 to 4 have the same
stack.

Fix
---
The chip rests in reset with clk4 high in the same way, so the node needs a defined state in reset
from the cell itself rather than a change of the bench. The hold pfets of the note on stack nodes
pumped above the supply in reset (``xp_1n`` to ``xp_4n``) give it one. The divider chain bench at
ss_hot, rerun with them, reads an lv peak of 1.228 V on ``xdivm.q1``, under the 1.254 V limit.
