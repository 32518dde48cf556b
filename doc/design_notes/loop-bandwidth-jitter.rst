Loop bandwidth and jitter at ss_hot
===================================

What was seen
-------------

The jitter estimate at 3.0 GHz (N = 24, band 16) was 8.08 ps at ss_hot against the specification's
8 ps, with 6.57 ps at tt and 6.77 ps at ff_cold (model bench on the extracted ring, 37aa793). The
ring's own devices gave 7.81 ps of it and ring_bias's tail noise 2.0 ps. Every other source stayed
under 0.6 ps.

Cause
-----

Outside the loop bandwidth the ring's phase noise passes to the output unfiltered, and at ss_hot it
is highest, because the ring swings 0.14 to 0.19 V at speed against the replica's 0.35 V (review
finding F6) and its tails run hot. The loop bandwidth at N = 24 was 4.19 MHz there, while the
specification allows up to 6 MHz. The pumps, R_P and the dividers add so little that a wider loop
costs nothing in their noise.

Attempts
--------

1. The held ring deck of the estimate took the temperature of each held phase (design note
   noise-held-ring-temperature.rst). Holding each HBT's thermal node at its mean rise over the
   cycle mended the deck and left the estimate at 8.08 ps. It changed the estimate, not the
   circuit.
2. R_P was raised 15 %, from 2.0 to 2.3 kohm (rsil 2 um by 662 um), with C_P and both pumps
   unchanged. At ss_hot the model bench (``make model CORNER=ss_hot``, doc/results/model_ss_hot.txt)
   gives:

   =======================  ===========  ===========  =============
   figure                   2.0 kohm     2.3 kohm     limit
   =======================  ===========  ===========  =============
   jitter_rms_ps            8.08         7.78         8 max
   jitter from the ring     7.81         7.52
   bw_min, bw_max (MHz)     4.03, 4.81   4.77, 5.68   1.5 to 6
   fc_min, fc_max (MHz)     2.78, 3.24   3.13, 3.63   1.5 to 6
   pm_n16, pm_n32 (deg)     68.6, 69.2   65.3, 65.7   50 min
   relock_n16, _n32 (us)    1.04, 1.13   0.99, 1.07   1.5 max
   =======================  ===========  ===========  =============

   The ring's share fell by 3.7 %, less than the square root of the bandwidth would give, because
   part of it is flicker noise that rises as 1/f^3 inside the loop. The margin fell by 3 degrees
   because C_P's pole moved down with R_P.

Fix
---

R_P is 2.3 kohm. The jitter row is met at ss_hot with 2.7 % to spare, and bw_max sits 5 % under
its limit at ss_hot, so neither can be widened further by R_P alone. In CI on a clean clone of
0f660d0 the estimate was 6.25, 7.78 and 6.38 ps at tt, ss_hot and ff_cold, pm_n16 68.8, 65.3 and
62.6 degrees, bw_max 5.20, 5.68 and 3.99 MHz, static phase error 6.4, 21.3 and 1.1 ps and the
reference spur -54.8, -54.0 and -55.8 dBc, every row met. The lasting cure is the ring's swing at speed (F6), which
the plan's 4 ps jitter budget needs.
