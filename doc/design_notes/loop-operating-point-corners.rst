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

Ten-cycle deck at ss_hot and ff_cold
------------------------------------

With the blocks of the working tree, ``python3 benches/loop/loop.py loop --corner C`` reached the
ten-cycle run at both corners and stopped there. Without aid, with the shunt and with the shunt and
gmin, the transient operating point failed ("Transient op failed, timestep too small" at ff_cold,
"The operating point could not be simulated successfully" at ss_hot). The settling deck found its
point at both corners by dynamic gmin stepping. The log of every failed try shows the npn13G2
self-heating model receiving a NaN in the first Newton steps, after which gmin stepping, source
stepping and the transient operating point all fail. The singular nodes named move from run to run
(``xring_bias``, ``xring``, ``xdiv1``, ``xdiv2``, ``dnb_h``).

Scratch decks, copies of the ten-cycle deck stopped after 20 ps (not kept), narrowed this down.

=====================================================  ===============================
ten-cycle deck at ff_cold, changed as follows          operating point
=====================================================  ===============================
none                                                   fails
KLU replaced by the default solver                     fails
``.temp 27``                                           fails
tt models at -40 C                                     fails
``avc1 = 0`` in a copy of the HBT models (no           fails
avalanche)
vdd = 3.3 V, every other setting at ff_cold            found, by dynamic gmin stepping
vdd = 3.465 V from a nodeset of the 3.3 V point        found in 56 iterations, no stepping
=====================================================  ===============================

A single ``ring_bias`` with its band sources and nothing else fails plain Newton and both gmin
steppings at ff_cold and is rescued only by source stepping, and at tt it needs dynamic gmin
stepping. Every ring in the deck therefore adds one more block that the zero start cannot solve on
its own, and the whole-loop deck at 3.465 V runs out of steps.

Cause
~~~~~

At ff_cold the operating point exists and is the one that the nominal supply leads to, so the
failure lies in the path from the zero start, not in a missing or second solution. The NaN of the
self-heating node appears on the first iterations from zero and is not traced further. Avalanche is
not the cause, because the deck fails the same way without it.

Fix
~~~

When a loop-run deck finds no operating point, ``python/errclk/settling.py`` (``seeded_start``,
``supply_seed`` and ``run_aided``) now solves the same deck with vdd at 3.3 V, then at 3.6 V, every
other setting kept, and runs the corner's deck from a ``.nodeset`` of all node voltages of the first
of them that solves. This follows the supply as it rises on the chip and changes nothing in the
circuit. The shunt and gmin aids follow only when the seeded run fails as well, and the bench prints
``settling_op_seeded`` and ``ten_cycle_op_seeded``. The wake bench (``python/errclk/wake.py``,
``run``) seeds its transient decks the same way before its 1 Gohm shunt and counts a seeded run in
``aided_runs``. The wake deck at ff_cold finds no point at 3.3 V but does at 3.6 V, and from that
seed it solves at 3.465 V.

Still open
~~~~~~~~~~

At ss_hot the ten-cycle deck finds no point at 3.0, 3.3, 3.465 or 3.6 V, at 27 C or with the tt
models, so no seed is available there and the bench stops at the ten-cycle run. From zero it finds
its point with vdd_logic at 1.20 V and fails at 1.19, 1.17 and 1.14 V, and from a nodeset of the
1.20 V point it fails at 1.18 V. With vdd_logic at 1.14 V and only the five controls that are held
high (band1, band4, msel1, ring_en, pump_en) driven at 1.2 V, it finds its point, and with any one
group of them back at 1.14 V it does not. A ``level_up`` alone at ss_hot with its input at 1.14 V
already needs gmin stepping, where at 1.2 V it solves directly. The ss_hot failure therefore follows
the ``level_up`` cells whose input sits high at the low logic supply. With the input high and
``node_a`` not yet low, ``node_b`` has no pull-down and both of its pull-ups are off, so it floats
on the way from the zero start. A seed from the 1.2 V controls does not carry the deck to 1.14 V
either, so the fix belongs in ``level_up``, which is being revised separately.
