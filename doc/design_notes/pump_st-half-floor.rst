pump_st: halving the current floor
==================================

What was seen
-------------
The integral current at the minimum was halved to M x 5 uA by halving the width of every floor
mirror. The tt sweep then read 38.1 uA at M = 6 instead of 30 uA, and the current 0.6 V from the
minimum was 2.78 times the minimum at M = 6, 3.17 at M = 4 and 2.47 at M = 8
(``python3 benches/pump/pump.py --corner tt``, schematic).

Cause
-----
At half the current, Mn3 and Mp3 ran at a lower overdrive, so ``vn`` fell and ``vp`` rose. Mn5 and
Mp6 then overlapped at the minimum and both conducted, about 4 uA on each generator side. The
enable switch in series with the followers had been removed for standby, which took away its drop
as well. The followers' current does not scale with M, while the floor does, so the extra current
weighs most at M = 4.

Fix
---
The floor, generator and output mirrors keep their widths and take twice their length. Each then
carries half the current at the Vgs it had before, so ``vn`` and ``vp`` return to their old levels,
and the gate area, which sets the matching, is unchanged. Mn5 and Mp6 were halved in width so that
the current 0.6 V from the minimum is again about twice the minimum at M = 6. The floors were then
trimmed (``xmn_floor_p`` 44 um, ``xmp_floor_n`` 133.2 um) to put the minimum at 30 uA and to remove
a 0.22 uA offset between the sink and source floors. The pump bench at M = 4, 6 and 8, with the
``bias_gen`` that now carries a start-up and a square-law unit reference, gives:

.. list-table::
   :header-rows: 1

   * - corner
     - V_min at M = 6
     - I_min at M = 4, 6, 8
     - boost at M = 4, 6, 8
   * - tt
     - 1.642 V
     - 22.6, 30.2, 38.8 uA
     - 2.48, 2.03, 1.73
   * - ss_hot
     - 1.593 V
     - 22.9, 31.6, 41.1 uA
     - 1.97, 1.62, 1.40
   * - ff_cold
     - 1.694 V
     - 27.6, 32.8, 38.5 uA
     - 2.82, 2.56, 2.30
   * - ss_cold
     - 1.575 V
     - 14.3, 21.2, 28.1 uA
     - 2.23, 1.71, 1.51
   * - ff_hot_low
     - 1.559 V
     - 34.4, 42.4, 51.4 uA
     - 1.95, 1.75, 1.58
   * - ff_passives_slow
     - 1.623 V
     - 29.4, 36.3, 44.2 uA
     - 2.40, 2.10, 1.86
   * - ss_passives_fast
     - 1.658 V
     - 18.8, 27.1, 35.7 uA
     - 2.34, 1.81, 1.53

V_min lies within 0.04 V of vmid everywhere. The boost at M = 6 meets the 1.5 of pump_square_law
at every corner and crossing, with 1.62 at ss_hot the lowest. At M = 8 it falls to 1.40 at
ss_hot, so the acquisition gain of the self-tracking pump is small at N = 32 there, and at M = 4
it reaches 2.82 at ff_cold, which raises the zero at the worst lock point more than the plan's
margin budget assumed at M = 6. The 20 mismatch samples of
``signoff sim signoff/errclk.toml pump --corner tt`` give up to 2.80 % of up/down mismatch (sample
15) against the 5 % of pump_mismatch, and a boost at M = 6 of 1.66 to 2.51. The corner figures
are recorded in ``doc/results/pump_<corner>.txt``.
