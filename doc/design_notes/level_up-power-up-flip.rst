level_up: idle cells flipped together during the power-up
=========================================================

What was seen
-------------
The wake deck at ss_hot stopped inside the power-up, 0.763 us from zero with vdd at 0.82 V, on
"Timestep too small" at ``xdiv2.xqdd2``, the idle reset chain of ``cml_div2``. The ten-cycle deck
at ss_hot stopped at the same time, and it was not rerun with the fix below. Nine copies of the wake deck's power-up at ss_hot, which
differed only in the v_i preset (1.4505 to 1.4521 V), were run to 1 ns into the sequence. Three
of them reached the stop.

Cause
-----
The named device is not the cause. Six of those presets, at which the cell as drawn reached no
stop, were run again with other dividers:

.. list-table::
   :header-rows: 1

   * - cml_div2
     - reached the stop
     - named at the stop
   * - first cut, with one idle diode
     - 1 of 6
     - ``xdiv2.xqdum``, ``xbias.xqstack``
   * - without the idle reset chain
     - 1 of 6
     - ``xdiv2.xqrt``, ``xbias.xqstack``
   * - self-heating off in every npn13G2
     - 0 of 6
     - ``xoutbuf.xqtail``

Every stop came at 762.5 or 764.6 ns, in the one step in which every level_up whose input rests
low switched its outputs. The logic supply is up before vdd rises, so ``inb`` is high in those
cells and ``xkeep_a`` should hold ``node_a`` at vdd. Below about 0.75 V that keeper is in weak
inversion and cannot follow a 3.1 V/us ramp, so ``node_a`` sat at the divider of its junction
capacitances (0.29 V at 0.63 V of vdd). The inverters behind it rested near half of vdd, and
near 0.8 V all twelve cells with a low input, the up and dn cells among them, resolved within
one 2 ns step. Each output moved by about 0.4 V, ``div_rst_h`` among them. The Newton steps
across that edge then failed at whichever npn13G2 sat in a stack that carried no current yet.
With the step cap through the ramp cut to 1 ns or 0.5 ns, the same deck reached its stop. Those
two runs only confirmed the cause.

Fix
---
``xlift_a``, a small sg13_hv nmos from vdd to ``node_a`` gated by ``inb``, holds ``node_a`` at vdd
through the ramp while the input is low, up to about ``inb`` less a threshold. ``mid`` then starts
to fall from about 0.5 V of vdd, and the later stages settle near 0.7 V instead of 0.8 V. In
operation the device is off whenever the input is high, and off at rest with the input low,
because ``node_a`` is then at vdd. It adds a little pull-up only while ``node_a`` rises from 0 V
after the input falls, next to ``xtop_a`` at 12 um.

With this cell, fourteen presets of the same power-up at ss_hot (1.4500 to 1.4540 V) all reached
their stop. The wake bench reached its stop at ss_hot, tt and ff_cold, with wake runs of 167,
172 and 232 CPU s. In the level_up bench at the three corners and four crossings the fall delay
shortened by 4 to 8 ps and the rise delay grew by 2 ps at most. ``cml_div2`` is unchanged.
