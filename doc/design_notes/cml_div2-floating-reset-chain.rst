cml_div2: switched-off tails left their nodes floating
======================================================

What was seen
-------------
The wake deck at tt stopped 33.4 ns into its sequence, while the dividers left reset, with "The
temperature limiting function received NaN" and then "Timestep too small" at ``xdiv2.xqrt``. The
divider chain at ss_hot found no operating point without node shunts, and the idle diode
``xqdum`` on ``outn`` had an emitter (``dummy``) that connected to nothing.

Cause
-----
The kit's PSP devices see no gmin, so a node whose only DC paths are an off channel or an off
junction has no defined voltage. Out of reset the reset chain (``xqrd1``, ``xqrd2``, ``xqrt``)
carried no current once ``xmre`` opened, and ``rdiode``, ``rcollector``, ``remit`` and ``rswitch``
floated, with up to 2.5 V across the tail. In reset the slave tail, its clock pair and its latch
floated in the same way behind ``xmse``.

A first fix bled 2.5 uA through each switched tail and gave ``outn`` a copy of the reset chain with
the same bleed. That defined every node, but the same wake deck, with the other cells as they were,
still stopped at 33.3 ns, now at the copy's tail ``xqdt``. At 2.5 uA the two diodes above a tail
drop only 1.4 V, so the tail sat at 1.53 V of Vce, close to the 1.6 V that the npn13G2 model
flags, where a running tail sits at about 1.0 V.

Fix
---
Out of reset ``xmrs`` now shorts the reset tail from collector to emitter, and ``xmrb``, a long
sg13_hv nmos that is always on, bleeds about 10 uA from ``outp`` through the two diodes. The tail
then has no Vce and every node of the chain has a path. ``outn`` carries the same diodes, emitter
resistor and bleed (``xqdd1``, ``xqdd2``, ``xrde``, ``xmdb``), so both outputs load alike out of
reset. In reset ``xmsb`` keeps 2.5 uA in the slave tail, whose Vce then stays within that of a
running tail (1.37 V at tt, 1.44 V at ss_hot). In reset the reset tail runs at 1.0 V of Vce as
before, and the outputs rest one swing apart at their normal levels (2.949 and 3.294 V at tt).

With this cell and every other cell as it was, the tt wake deck runs to its stop. The bleeds add
about 0.1 mW to both stages together.

The wake deck at ss_hot then stopped inside the power-up at ``xqdd2``. The first-cut cell and
a cell without the idle chain stopped at the same step, so the chain was not the cause. It lay in
``level_up`` (see the note on the level_up power-up flip), and this cell is unchanged by the fix.

The reset has since been reworked (note "Wake first error"). Every tail switch now takes the
1.2 V reset, ``xmrs`` and the idle chain are gone, and each switch has a 2.5 uA bleed around it.
An off reset tail again runs its bleed at 1.5 V to 1.65 V of Vce, as in the first attempt above,
and its chain's HBTs run without self-heating (note "Wake first error").
