tspc_divm: stack nodes pumped above the supply in reset
=======================================================

What was seen
-------------
The divider check at ss_hot, from the power-up, put 1.454 V on ``q1_n`` of ``tspc_divm`` against
the lv limit of 1.254 V. The node already sat there when the sequence started, and fell back only
once the dividers left reset. A run of the same deck saved from time zero showed ``q1_n`` at 1.61 V
and ``q2b_n`` at 1.63 V during the power-up.

Cause
-----
``q1_n`` lies between ``xn_1e``, gated by clk, and ``xn_1f``, gated by ``y1``. In reset ``q1`` is held
high and ``y1`` is low, so ``q1_n`` has no path once it is above the gate of ``xn_1e`` less a
threshold. While ``vdd`` ramps, the coupling capacitors of ``cml_to_cmos`` flip its output twice,
and the clk edge that rises while ``y1`` falls lifts ``q1_n`` above the supply, where it stays. Each
flop has the same node below its output.

Fix
---
A minimum lv pfet on each of them (``xp_1n`` to ``xp_4n`` in ``tspc_divm``, ``xp_n`` in
``tspc_div2``) holds the node at ``vdd_logic`` while ``rst_n`` is low and is off while the divider
runs. The TSPC bench at tt gives the same highest count frequency as before (2.328 GHz at M = 6).
