Defined states in reset and standby
===================================

What was seen
-------------
The kit's PSP devices see no gmin, so a node whose only DC paths are off channels or off junctions
has no defined voltage. Such nodes had left operating points without a solution, and the review
counted 37 of them in the loop deck. A count on the whole errclk from the power-up at tt, with
the controller's reset levels, then its standby levels, then running, found 55 such nodes in
reset, 58 in standby and 9 that stayed so in every sample of the running loop. The count takes a
MOS channel as conducting within 0.15 V below its threshold, an HBT junction as conducting above
0.45 V, and every resistor and source, and lists each node that none of them joins to a supply.

Cause and fix
-------------
Each block below gets a device of its own that gives the node a path in the state where it had
none. None of them carries current in normal running.

.. list-table::
   :header-rows: 1

   * - block
     - nodes
     - state
     - fix
   * - ``pump_st``, ``pump_prop``
     - ``sink_out``, ``source_out``
     - ``en`` low, with no pulse
     - ``xpark_sink`` and ``xpark_source`` tie them to the dump, which sits at the output's level
   * - ``level_up``
     - ``dis`` in every instance whose input rests low
     - input low
     - ``xpark_dis`` holds ``dis`` at ``vdd_logic`` while ``held`` is low
   * - ``loop_filter``
     - ``cpi``
     - ``int_iso`` high
     - ``xnpark`` and ``xppark`` park it at ``vmid``
   * - ``tspc_divm``, ``tspc_div2``
     - ``x1`` to ``x4``, ``x``
     - reset with the clock resting high
     - ``xp_1x`` to ``xp_4x`` and ``xp_x`` pull them high, as reset leaves them with the clock low
   * - ``tspc_divm``, ``tspc_div2``
     - ``q1_n`` to ``q4b_n``, ``q_b_n``
     - reset
     - ``xp_1n`` to ``xp_4n`` and ``xp_n`` hold them at ``vdd_logic``, see the note on these nodes
   * - ``cml_to_cmos``
     - ``bp``, ``bn`` balanced at 0.861 V at ss_hot
     - no input, dividers in reset
     - ``xm1np`` is 2 % narrower than ``xm1pp``, so the keeper settles with ``out`` high
   * - ``cml_div2``
     - reset chains, latch tails and latches
     - out of reset, in reset
     - a 2.5 uA bleed around every tail switch (``xmmb``, ``xmsb``, ``xmrb``, ``xmmrb``)

The same count after these changes finds 39 nodes in reset, 43 in standby and 3 in running:

* ``vi`` in standby, which C_I holds by design while the isolation and force gates are open.
* 19 nodes inside the kit's standard cells of the PFD, where two series devices are both off.
* 16 stack nodes of ``tspc_divm`` and ``tspc_div2`` of the same kind, between a data device and
  the off reset device or between two off decode devices (``msel_zero_p2`` and ``sel_q4b_n`` in
  running too).
* The slave hold node ``shold`` of the second ``cml_div2`` in reset, which the 2.5 uA bleed reaches
  only through a clock device whose base sits a swing below its twin, at a few pA. This count was
  made before the dividers took their present reset (note "Wake first error") and has not been
  repeated since.
* ``tail1`` to ``tail3`` of ``ring_osc`` in standby, whose tails ``ring_bias`` turns off. A bleed
  there would put about 2.6 V across a conducting tail, since the drawn ring has no cascode above
  its tails.

Series stack nodes are left as they are, as in the kit's own cells. Every node in them has its
junction and wire capacitance, so the transient holds it, and the power-up start solves no
operating point. With these changes the wake and ten-cycle decks run to their stop from the
power-up at tt, ss_hot and ff_cold.

The wake deck at ss_hot later stopped inside the power-up, at a device of ``cml_div2``. The cause
lay in ``level_up``, whose ``node_a`` is now held by ``xlift_a`` while vdd ramps (see the note on
the level_up power-up flip), and the wake deck again reaches its stop at all three corners.
