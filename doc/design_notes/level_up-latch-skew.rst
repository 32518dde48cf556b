level_up: skew between the two latch nodes
==========================================

What was seen
-------------
With ``out`` and ``outb`` each driven by an inverter chain from its own latch node, ``out`` rose
120 to 150 ps after ``outb`` fell at tt. Conditional pull-ups on both nodes made the latch faster,
but the skew then swung from +97 ps to -65 ps when the first inverters went from 1u/1.5u to 2u/1u
(n/p), so no sizing held at the corners (level_up bench deck with variant netlists tried by hand,
schematic, not kept).

Cause
-----
In a latch of lv-gated hv pull-downs the falling node is driven by the pull-down and the rising one
follows only once the other node has fallen. Each input edge therefore gives one early and one late
node, and the delay between them follows the hv nmos at a 1.2 V gate, which moves by a factor of
3.4 between ss_hot and ff_cold while the hv inverters move by about 2. No inverter threshold
cancels it at every corner.

Fix
---
Every output edge is timed from ``node_a`` alone. ``node_b`` only completes the latch. A stack of
two pfets on each node (``xtop``, ``xcut``) pulls it high once the other node has fallen and is
cut by the output that follows, so each pull-down fights only a 0.5 um keeper. The late edge of
``node_a`` moves both outputs by the same amount and changes the pulse width, not the match.
