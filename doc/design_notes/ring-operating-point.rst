Operating point of the ring bench
=================================

At ss_hot and ff_cold the transient operating point of ``ring_osc`` with the first ``ring_bias``
failed with "timestep too small" after gmin and source stepping, and later tt failed in band 11 at
v_i = 0.9 V and ff_cold in band 31 at vmid. The bench then seeded vtail, the amplifier output,
the replica node and the six ring outputs with ``.nodeset``, retried without the output seeds, and
set a 1 Gohm shunt on every node, which at last let ff_cold converge.

The first ``ring_bias`` failed on its own at ff_cold, without the ring. Its amplifier output is a
high-impedance node that drives a 100 um pfet into the master diode, and during gmin stepping the
self-heating node of an HBT received NaN. A 1 Gohm shunt on any amplifier node alone was enough.

With the redesigned ``ring_bias`` (its loop stays biased in standby, a follower drives the tail
node and a zero resistor sits in the compensation) the operating point of the bench's circuit
converges with no aid at tt, ss_hot and ff_cold in all 32 bands at v_i = 0.9 V, vmid and 2.4 V,
and at ff_hot_low, ff_passives_slow and ss_passives_fast as well (operating points from scratch
decks, not kept). It still fails at ss_cold in band 0 at vmid and in bands 1 to 3 at 2.4 V, where
the decks converge with a 1e12 ohm shunt on every node.

The bench therefore sets no nodeset and no shunt. A deck whose operating point fails is run once
more with a 1e12 ohm shunt, which draws at most 3.5 pA a node, and the bench prints the number of
such decks as ``shunted_decks``. In the recorded runs that was 0 at tt and ss_hot and 1 at ff_cold,
the deck of four rings that measures the tuning gains (``doc/results/ring_ff_cold.txt``). The
2 ps retry of a stalled transient (``ring-bench-timestep.rst``) is kept, and ff_cold used it once.
A deck of the redesigned bias costs the same CPU time as one of the old bias with its seeds and
shunt (band 9 at vmid at tt, 436 time points and 1651 iterations against 1654, both about 3.7 s,
run back to back).
