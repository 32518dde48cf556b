pump_st and pump_prop: charge sharing at the pulse start
========================================================

What was seen
-------------
A transient at tt with 250 ps up and down pulses at 125 MHz, driven through 200 ohm, moved C_I
(20 pF) by 0.31 mV a cycle, a net 6 fC against the 15 fC of one pulse. Each pulse start pushed
about 60 fC into the output.

Cause
-----
The shared dump node floated to 2.68 V, where the sink's dump switch runs as a follower. The sink
and source switch nodes then sat 0.3 V and 1.1 V above the output and emptied into it at each
pulse start.

Fix
---
A pair of long diodes on the dump node holds it near 2.1 V in ``pump_st`` and 2.0 V in
``pump_prop``, for a few uA. The same run then moves C_I by 0.04 mV a cycle (0.9 fC), and
``pump_prop`` delivers 4.5 fC a cycle net into 200 pF. With up leading by 1 ns, ``pump_st``
delivers 44 fC of the expected 60 fC and ``pump_prop`` 470 fC of 552 fC. Stiffer holders that
put the dump at the output voltage gave the full charge for a 1 ns lead, but a larger net charge
in lock (5 fC and 34 fC a cycle), so the weaker holders were kept.
