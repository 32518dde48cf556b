Start-up from the dead bias state
=================================

What was seen
-------------

The start-up bench's second case must begin in bias_gen's zero-current state, with pgate and punit
at vdd, and reach the working state with no aid. Written as ``.ic`` on those two nodes with both
supplies up from t = 0 and ``uic``, the run reached its stop at tt only. It stopped with "Timestep
too small" at 1.25 ps at ss_cold, ff_cold and ff_passives_slow (in ring_bias's replica HBT), at
16 ns at ss_hot and at 75 ns at ff_hot_low (in a ring tail). The same ``.ic`` through an operating
point, without ``uic``, found no operating point at ss_hot or ff_cold.

Cause
-----

With ``uic`` every other node starts at zero under the full supply, so the first steps charge every
capacitor of the deck at once, and the npn13G2 self-heating model is fed a NaN. The operating point
fails for the reasons found for the loop decks (off channels that gmin does not reach).

Fix
---

The dead case runs the same supply ramp as the power-up case, while a bench source pulls pgate and
punit to vdd with 1 mS. The source fades to nothing from 2.0 to 2.1 us, after vdd is up, and the
currents are read 2 us after that, as in the power-up case. It is the power-up start's own preset
source, so it ends on the flat segment of "Power-up start: a preset that never let go". Before that
fix the first ff_cold run drove pgate to -156 V and settled iprop at 4.7 mA. Just before the release
the bench requires iprop and ist below 1 % of design (both were at most 0.003 % at all seven
corners), so the case is known to start dead. Both cases ran to their stops at tt, ss_hot, ff_cold and the
four crossings, and the lowest share of design over both cases (``bias_share_min_pct``) was 62.8 %
at ss_cold (``doc/results/startup_*.txt``, schematic blocks with the extracted ring tails).
