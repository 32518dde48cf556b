Offset across the ring's tail switch
====================================

With the replica loop kept biased in standby, a series nfet now connects the loop's own tail node
``vset`` to the ring's tail line ``vtail`` while ``en`` is high. In the first version of that
switch the ring's tail line sat 3 to 7 mV above ``vset``, and the ring's tails ran 3 to 4 % above
the replica's (operating points of ``ring_bias``, ``ring_osc`` and its loads at tt, ss_hot and
ff_cold in bands 0, 9 and 31, from scratch decks that were not kept).

The tail transistors of ``ring_osc`` run at a Vce of about 2.2 V, above the npn13G2's BVceo, so
avalanche current leaves their bases. The three tails together push 14 to 25 uA back into the
tail line, and the switch's resistance turns that into the offset. The replica's own tail sits at
a similar Vce and current density, so its base current has the same sign and a twelfth of the
size.

The fix is a second, always-on nfet of a twelfth of the switch's width in the replica's base lead,
so both bases see the same drop. The ring's and the replica's emitter voltages now agree within
0.5 % in bands 0 and 31 at tt, ss_hot, ff_cold, ss_cold and ff_hot_low. Note that the reversed
base current is a property of ``ring_osc``, whose tail Vce is above BVceo. The cell is not changed
here.
