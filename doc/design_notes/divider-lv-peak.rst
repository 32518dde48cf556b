Divider chain: lv nodes above the supply
========================================

What was seen
-------------
The divider-chain sweep at tt reads ``v_lv_max = 1.425`` V, against the limit of 1.32 V
(vdd_logic plus 10 %) that the plan sets for every sg13_lv terminal. The peak is on ``next_b_p3`` inside ``tspc_divm`` at every input
frequency (1.411 V at 2.0 GHz, 1.425 V at 8.5 GHz). ``x2_p``, ``x3_p`` and ``x4_p`` of the same
cell reach 1.38 V to 1.42 V, and ``x_p`` of ``tspc_div2`` reaches 1.387 V. The nodes of
``cml_to_cmos`` stay within the supply.

Cause
-----
Each of these nodes is the middle of a series pair of sg13_lv_pmos whose upper device is off
while the lower one is switched by the clock or a tap. The node then floats at ``vdd_logic``, and
the rising gate edge couples through the overlap capacitance of the lower device and lifts it
about 0.2 V above the supply.

Fix
---
The first stage of every TSPC flop got a small nfet, gated by the flop input, from the stack node
to the node below, so the stack node is driven whenever it would float. The reset pull-up moved to
the stack node, the static select pfets of the tap gates moved to the supply side, and about 3 fF
of cap_cmim holds the remaining dynamic nodes. The sweep at tt then reads 1.301 V, on ``fix_q2`` of
``tspc_divm``, within the limit by 19 mV. The margin is thin, and the corners are not run yet.
