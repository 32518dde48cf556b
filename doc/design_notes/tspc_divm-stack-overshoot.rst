tspc_divm: stack nodes above the supply
=======================================

What was seen
-------------
The divider chain at tt put 1.426 V on ``next_b_p3`` and 1.38 V to 1.43 V on ``x2_p`` to
``x4_p``, against the lv limit of 1.32 V. The TSPC bench, once it saved every net of the cell,
showed 1.45 V on ``x2_p`` during reset at 1.9 GHz.

Moving the clk pfet of each first stage to the supply side did not help. ``x1_p`` to ``x4_p``
still reached 1.42 V to 1.43 V at tt and 1.9 GHz, because the clk pfet then injects its charge
into the same node as it turns off.

Cause
-----
Each of these nodes sits between two series pfets. It is charged to ``vdd_logic``, then left
alone when both pfets are off, and the rising gate of one of them lifts it 0.15 V to 0.25 V.
In flop 2 the worst case is reset, where q1 is held high and clk keeps running, and in the tap
gate it is a branch whose static select is off.

Fix
---
Each first stage now has a small nfet (``xn_1k`` to ``xn_4k``) from its stack node to the node
above the reset nfet, gated by the flop input. The stack node is then an inverter output that is
always driven, and the reset pullup moved onto it so that reset does not fight the new nfet.
The two tap gates carry their static select on the supply side. ``next_b_p1`` to
``next_b_p3`` and the flop outputs ``q2b`` to ``q4b`` still float high for part of a cycle, so
each carries a cap_cmim of about 3 fF. Without the caps on ``q2b`` and ``q3b``, the msel 4 run
from 0100 at 2.2 GHz and tt put 1.322 V on ``q3b``.

With these changes the TSPC bench reads ``v_lv_max`` of 1.306 V at tt (limit 1.320 V, on
``x2``), 1.242 V at ss_hot (limit 1.254 V) and 1.371 V at ff_cold (limit 1.386 V). The margin is small, because clk
coupling onto the dynamic nodes remains. The highest count frequency at msel 2 fell from
2.609 GHz to 2.344 GHz at tt and from 1.844 GHz to 1.641 GHz at ss_hot.
