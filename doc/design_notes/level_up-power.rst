level_up: switching power over the plan
=======================================

What was seen
-------------
The plan gives 0.5 mW for all 16 level_up instances. The up and dn instances draw 0.746 mW at tt
from the 3.3 V supply at 125 MHz with their pump loads (``power_up_dn_mw`` in
``doc/results/level_up_tt.txt``, schematic), 0.654 mW at ss_hot and 0.865 mW at ff_cold. The other
14 instances are static and leak 2.3 nW each at ss_hot (``static_nw``).

Cause
-----
Each instance switches ten hv nodes twice a reference cycle, 6 pJ a cycle for both at tt. From
their gate area the pump switch gates take an estimated 1.3 pJ of it. The two 3u/8u output
drivers, the 12u/8u stack on ``node_a`` and the 16u pull-down carry most of the rest. The first cut drew 1.03 mW by the same measure (its netlist from git in the same deck,
run by hand, not recorded).

Attempts
--------
These were run by hand in the level_up bench's zero-phase-error deck (schematic, variant netlists
not kept).

#. 5u/12u output drivers and a 3u/8u ``m3``: 0.82 mW at tt.
#. 3u/8u drivers, 2u/5u ``m3`` and a 1u/2.5u ``m2``: 0.61 mW at tt, with the match at -11.7 ps
   at ss_hot against 8.0 ps for the present sizes in the same deck.
#. The present netlist: 0.746 mW at tt.

The figure stays open at 0.746 mW against the plan's 0.5 mW. Smaller drivers make the match more
sensitive to the pump loads, which differ by a factor of two between the up and dn instances.
