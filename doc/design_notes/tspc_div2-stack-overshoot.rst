tspc_div2: stack node above the supply
======================================

What was seen
-------------
The divider chain at tt put 1.387 V on ``x_p``, the node between the two pfets of the first
stage, against the lv limit of 1.32 V.

Cause
-----
``x_p`` is left floating while ``q_b`` is high, and the rising edge of clk or ``q_b`` lifts it
above the supply. During reset ``q_b`` is held high while clk runs, so this happens every cycle.

Fix
---
A small nfet (``xn_k``) gated by ``q_b`` pulls ``x_p`` down to the node above the reset nfet,
and the reset pullup moved from ``x`` to ``x_p``. ``x_p`` is then always driven. The TSPC
bench then puts the highest net of the cell on ``q_b``, at 1.270 V at tt and 1.334 V at
ff_cold, and the cell still divides by 2.
