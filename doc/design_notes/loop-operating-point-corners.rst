Loop operating point at the corners
===================================

What was seen
-------------

First cut: ``signoff sim signoff/errclk.toml loop --corner ff_cold`` needed a node shunt of 1e12
ohm and a gmin of 1e-10 before the operating point of any ring run converged. The latency run of
the whole loop then failed all three tries with "Transient op failed, timestep too small", so the
bench stopped before the loop run. At ss_hot the whole loop needed the same aids. At tt no aid was
needed.

With the blocks revised for the design review (``bias_gen`` with its start-up, the rebuilt
``level_up``, the pumps with standby steering), the operating points of the two loop decks were
checked at every corner with a transient of 2 ps from the preset (``.ic`` on v_i only). The
settling deck holds ``pfd``, ``level_up``, both pumps, ``bias_gen`` and ``loop_filter``, and the
whole-loop deck every block.

The three sets were the first-cut ``bias_gen`` and ``level_up`` with the revised pumps and
``pfd`` (set A), the first revision of ``bias_gen`` and ``level_up`` (set B), and their second
revision (set C). "Shunt" is 1e12 ohm on every node.

=====  =====================  ===================  ==========================
set    tt                     ss_hot               ff_cold
=====  =====================  ===================  ==========================
A      both with no aid       both with no aid     settling only
B      both with no aid       settling only        settling only
C      settling with no aid,  settling with the    neither, even with shunt
       whole loop with the    shunt, whole loop    and gmin 1e-10
       shunt                  none
=====  =====================  ===================  ==========================

At ss_hot the operating point came back when either ``bias_gen`` or ``level_up`` alone was taken
back to its first cut, for the whole loop of set B and for the settling deck of set C. At tt the
settling deck of set C converged with v_i preset to 1.570 V and failed with 1.560 V or below, so
the operating point is marginal rather than absent. The singular nodes that ngspice named were the
output pfet of the dn ``level_up`` (``xlu_dn.xout_p``) and ``vmid``.

Cause
-----

Not found. The failures follow the pairing of the revised ``bias_gen`` and ``level_up`` and move
with the preset, which points to convergence of the operating point rather than to a second
solution. The start-up bench proves ``bias_gen`` from a supply ramp, which the loop runs cannot
afford, since each run starts in lock from its operating point.

Fix
---

Open in the blocks. The loop runs try each deck without aid first, then with a 1e12 ohm shunt on
every node (at most 3.5 pA), then with the shunt and gmin 1e-10, and only after an operating point
has failed. The deck that ran carries the aid with its reason, and the bench prints
``settling_op_aid``, ``ten_cycle_op_aid`` and ``loop_op_aid`` (0 for none, 1 for the shunt, 2 for
the shunt and gmin). Where the last aid fails, the bench stops and ``lock_corners`` stays open at
that corner.
