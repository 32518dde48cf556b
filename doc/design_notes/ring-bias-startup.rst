Slow start of ring_bias
=======================

A transient at tt with band 10 and en stepped high at 0.2 ns, through 100 ohm with a 50 ps edge,
left vtail at 0 V and the ring stopped for the whole 30 ns that en was high. The wake sequence
needs the ring running within 4 reference cycles, 32 ns.

While en is low the mirror pulls the amplifier output to vdd. After en rises, only the 12 uA of the
amplifier tail discharges the 3.75 pF dominant-pole capacitor, at about 3 mV/ns, so the drive pfet
needs some hundreds of nanoseconds to turn on.

This is not fixed yet. The amplifier needs a smaller compensation capacitor with more tail current,
or a preset of its output near 2.3 V while en is low, and the loop must then be checked for
stability over the bands and corners.
