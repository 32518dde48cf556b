cml_div2: avalanche in the tails
================================

In the first operating point with reset asserted, the reset tail, whose collector sat on
``outp``, had 2.5 V across it and carried 0.63 mA. Avalanche turned its base current around to
-12.8 uA, which pushed ``vbias`` from 1.095 V up to 1.170 V. Every tail then ran about 25 %
high and the reset level of ``outp`` fell to 0.48 V below ``vdd`` instead of one swing. The
clock followers' tails showed the same effect more weakly, with -1.4 uA of base current at
2.0 V and a ripple on ``vbias`` at the clock rate.

The cause is a Vce above the npn13G2's BVceo (the model warns above 1.6 V) on a tail fed from
a high-impedance bias node.

Two diode-connected npn13G2 now sit above the reset tail and one above each follower tail, so
each tail sees about 1 V to 1.2 V. ``vbias`` also has 600 fF of cap_cmim to ground. The same
operating point then gives 1.083 V on ``vbias`` in both states, and every tail base current is
positive.
