Replica loop margin in band 0
=============================

The replica loop's gain follows the replica's load resistance, so it is highest in band 0, where
the legs are off. With the loop kept biased in standby, an AC loop-gain run at tt (voltage
injection at the amplifier's replica input, scratch deck) gave 34.5 degrees of phase margin at a
31 MHz crossover in band 0, against 75 to 80 degrees in bands 16 and 31. A transient wake in band 0
rang for about 50 ns, with the swing overshooting to twice its final value.

The replica node carries about 5 kohm in band 0 and the capacitance of its long rsil legs, so its
pole falls near 130 MHz, close to the crossover. Buffering the tail node with a follower (see
``ring_bias-tail-switch.rst`` and ``ring-bias-startup.rst``) moved the tail pole up but still left
40 degrees.

A 0.6 kohm rsil in series with the 3.75 pF compensation capacitor puts a zero near 70 MHz, which
cancels the replica node's pole in band 0. The margins with it, from ``benches/ring/stability.py``
(Middlebrook's double injection at the same point, schematic), are recorded in
``doc/results/ring_stability_<corner>.txt`` and listed in ``ring-bias-startup.rst``.
