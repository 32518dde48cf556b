Operating point of the ring bench
=================================

At ss_hot and ff_cold the transient operating point of ring_osc with ring_bias failed with
"timestep too small" after gmin and source stepping, while tt converged in the first runs. Later,
with the real cml_div2 and cml_outbuf loads, tt failed in band 11 at v_i = 0.9 V, and ff_cold failed
in band 31 at vmid.

The replica loop has a high-gain amplifier between the replica node and vtail, and from a zero
start the solver most likely finds the amplifier saturated with the tail off. Node voltages went
to NaN in the failing runs.

The bench seeds vtail (1.1 V), the amplifier output (2.3 V) and the replica node (vdd - 0.35 V) with
.nodeset, and also the six ring outputs (vdd - 0.175 V), which the tt case needed. A seed on the
tail nodes made ff_cold fail, so it was dropped. Because the output seeds help at some corners
only, the bench runs a deck whose operating point fails once more without them. The cells are
unchanged.

That still left ff_cold failing in band 31 at v_i = 0.9 V with and without the output seeds, and
more gmin or source steps did not help. The bench now also sets rshunt = 1 Gohm, a shunt from every
node to ground that draws at most 3.5 nA, and that deck then converges.
