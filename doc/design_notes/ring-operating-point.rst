Operating point of the ring bench
=================================

At ss_hot and ff_cold the transient operating point of ring_osc with ring_bias failed with
"timestep too small" after gmin and source stepping, while tt converged in the first runs.

The replica loop has a high-gain amplifier between the replica node and vtail, and from a zero
start the solver most likely finds the amplifier saturated with the tail off.

The bench sets .nodeset values on vtail (1.1 V), the amplifier output (2.3 V) and the replica node
(vdd - 0.35 V). That was still not enough at tt for band 11 at v_i = 0.9 V, so the six ring outputs
(vdd - 0.175 V) and the three tail nodes (vdd - 1.1 V) are seeded too. The cells are unchanged.
