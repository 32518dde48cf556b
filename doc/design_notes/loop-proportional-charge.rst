Proportional charge lost in the loop runs
=========================================

What was seen
-------------

With the blocks as revised for the design review, ``python3 benches/loop/loop.py loop --corner tt``
(blocks characterised at tt without the wake run, then ``--blocks``) gave ``locked = 1`` but
``step_error_pct = 65.2``. The settling run fell from the 513 ps step to 304 ps after ten
reference cycles, overshot to -339 ps after about 0.8 us and settled to +57 ps only after 2 us,
while the model, from the same blocks, fell to 82 ps after ten cycles, undershot to -55 ps after
thirty and decayed to -2 ps by the end.

The ten-cycle run of the whole loop showed the cause in v_p. Each cycle, with fb leading by 306 ps,
v_p rose 26 mV above vmid while dn alone was on and fell back to 1 to 3 mV within 0.5 ns, while up
and dn were both on. The mean offset of v_p over the ten cycles was 3.2 mV, against about 40 mV for
552 uA into R_P for 306 ps a cycle, and the error did not shrink (-306 ps first, -310 ps last).
An earlier ten-cycle run at tt, with the first-cut ``level_up`` and ``bias_gen``, gave 12.2 mV,
as expected for its errors, and pulled the error from -281 ps to +54 ps.

0.1 us settling runs at tt with one block at a time taken back to its earlier version gave these
errors after ten cycles:

==========================  ==========
blocks                      error
==========================  ==========
all as revised              300 ps
earlier ``pump_prop``       302 ps
earlier ``level_up``        -3 ps
==========================  ==========

Cause
-----

The rebuilt ``level_up`` stretched the shorter pulse to the cell's own delay. A transient of
``pfd``, both level shifters, both pumps and ``bias_gen`` at tt, with fb offset from the reference
and the pump outputs held at mid-rail, gave these widths (schematic, run by hand, not kept).

=============  ======================  =====================  ==========================
fb offset      pfd up, dn              up_h high, dnb_h low   proportional charge a cycle
=============  ======================  =====================  ==========================
-300 ps        184 ps, 492 ps          437 ps, 499 ps         -18.0 fC
0              198 ps, 198 ps          440 ps, 445 ps         +10.9 fC
+300 ps        496 ps, 185 ps          503 ps, 444 ps         +30.6 fC
=============  ======================  =====================  ==========================

A 184 ps input came out 437 ps wide, a 492 ps input 481 to 499 ps, so a 308 ps width difference
left the cell as about 60 ps. The pull-up of ``node_a`` was armed only by ``outb``, about 400 ps after
the input rose, so ``node_a`` could not rise before then however early the input fell. The second
latch node, ``node_b``, was meant to complete the latch, but its 2u/1u pull-up stack against the
24u pull-down's drain left it below 0.4 V through a 184 ps pulse, so the latch never flipped within
the pfd's pulses. Every output pulse therefore ended at least one cell delay after it started,
which is the 440 ps of ``pump_overlap_ps`` in the earlier records.

The first cut had the opposite fault. Its output pull-downs were gated from the 1.2 V side, so
short pulses were swallowed (no pump switched at zero error) and the width difference came out
larger than at the input (±282 fC a cycle for ±300 ps, about 170 fC expected).

Fix
---

``node_a`` still sets every output edge, but both of its edges now follow an input edge through
state that has settled long before.

* ``node_a`` falls through ``pull_a`` as the input rises, as before.
* ``node_b`` is high at rest and through the pulse. The input's fall discharges it through
  ``dis_top`` (gated by ``inb``) and ``dis_bottom`` (gated by ``held``), and ``top_a`` then pulls
  ``node_a`` up. ``held`` is a 1.2 V copy of the input that rises about 50 ps after it and falls
  about 650 ps after the input falls at tt, so the discharge is armed early in every pulse and ends
  by itself. ``charge_b`` (gated by ``mid``) recharges ``node_b`` once ``node_a`` is back high.
* ``pull_a`` never fights a pull-up, because ``top_a`` is off while ``node_b`` is high, so the
  cut devices and the second latch half (``pull_b``, ``top_b``, ``cut_a``, ``cut_b``, ``keep_b``)
  are gone.
* A small keeper pair (``keep_a``, ``hold_c``, ``keep_c``) gives ``node_a`` one DC state for each
  input. A keeper gated from ``mid`` alone left a second, floating state with the input low.
  ``keep_a`` is 0.4u/1.5u, because ``node_c`` is still low when a short pulse ends and the keeper
  then helps ``top_a``. At 0.5u/1u this gave a width gain of 1.13 near 200 ps at tt, at 0.3u/2u
  about 1.03, but the loop's settling deck then found no operating point at tt.
* ``o1`` went from 0.65u/1.39u to 0.9u/2u. At a fanout of five it did not finish its swing in the
  shortest pulses and passed the width difference with a gain of about 1.2. The three-stage
  ``outb`` path was made faster to match, with ``m2`` at 2.5u/5u and ``m3`` at 2u/5u.

The output pulse is now the input width plus a fixed stretch of about 250 ps at tt, which comes
from the slower path of the falling edge. The level_up bench gives these figures (schematic, from
``python3 benches/level_up/level_up.py --corner CORNER``). The width gain is the output width
difference over the input width difference for 300 ps and 800 ps pulses from the kit buffers,
for ``up_h`` and ``dnb_h``, and the worst of the two is listed.

==================  ===============  ==============  ==========  ============  ==========
corner              match, on, off   width gain      full on     narrowest     power
==================  ===============  ==============  ==========  ============  ==========
tt                  5.0, 3.2 ps      1.018           299 ps      136 ps        0.742 mW
ss_hot              -1.2, 12.1 ps    1.040           455 ps      217 ps        0.637 mW
ff_cold             7.4, -1.2 ps     1.004           199 ps      105 ps        0.881 mW
ss_cold             4.6, 7.8 ps      1.026           425 ps      193 ps        0.621 mW
ff_hot_low          1.9, -1.0 ps     1.021           293 ps      146 ps        0.705 mW
ff_passives_slow    5.7, -1.5 ps     1.011           242 ps      124 ps        0.784 mW
ss_passives_fast    4.0, 7.4 ps      1.028           366 ps      175 ps        0.705 mW
==================  ===============  ==============  ==========  ============  ==========

Both pumps are fully on together during the reset pulse at every corner, so ``outb`` falls below
10 % of vdd. The narrowest pulse that passes stays below the pfd's reset pulse at every corner.

The transient of ``pfd``, both level shifters and both pumps at tt, now with the 8 ns reference
period, gave these proportional charges (schematic, run by hand, not kept). The pumps' DC currents
are 556.7 uA (up) and 557.4 uA (dn), so 1 ps of width difference is worth 0.557 fC.

=============  ================  ===============================  ==============================
fb offset      pfd difference    first cycle, less zero offset    third cycle, less zero offset
=============  ================  ===============================  ==============================
-300 ps        -305.7 ps         -170.7 fC (100 %)                -166.0 fC (97 %)
-100 ps        -105.6 ps         -64.0 fC (109 %)                 -60.8 fC (103 %)
0              0                 +15.4 fC                         +14.1 fC
+100 ps        +107.5 ps         +63.7 fC (106 %)                 +57.0 fC (95 %)
+300 ps        +308.0 ps         +167.1 fC (97 %)                 +144.0 fC (84 %)
=============  ================  ===============================  ==============================

Near zero error the charge is 6 to 9 % above the DC figure, from the width gain of about 1.07
that ``node_a`` still has for pulses near 200 ps. The drop from the first to the third cycle with
up leading is in ``pump_prop``. The same gate waveforms, replayed into the pumps from their DC
state, give the first cycle's charge to within 1 fC. Over three cycles with up leading by 300 ps
``dump`` climbs from 1.657 V to 1.777 V, because with up alone on the source current runs into
``dump``, and the 20 uA hold diodes do not restore it within a reference cycle.

The level_up bench runs a deck once more with ``gminsteps=40`` and then with a 1e12 ohm shunt on
every node when ngspice finds no operating point. Which corner needs an aid moves with small
changes anywhere in the deck (``bias_gen``'s npn receives a NaN), and with this ``level_up`` the
ss_cold decks need the second try.

Loop run
--------

``python3 benches/loop/loop.py loop --corner tt`` with this ``level_up`` gave the figures in the
table below (schematic with behavioural ring and dividers for the settling run, all transistors for
the ten-cycle run).

===============================  ====================  ====================
figure                           rebuilt ``level_up``  this ``level_up``
===============================  ====================  ====================
``step_error_pct``               65.2                  7.44
``locked``                       1                     1
``static_phase_error_ps``        \-                    1.91
``power_mw``                     \-                    37.67
ten-cycle error, first to last   -306 ps to -310 ps    -306 ps to -100 ps
``ten_cycle_vp_offset_mv``       3.2                   22.8
``cpu_s``                        \-                    1037
===============================  ====================  ====================

The mean v_p offset of 22.8 mV over the ten cycles stays below the 40 mV of the first cycle's
error, because the error shrinks from cycle to cycle. ``step_error_pct`` is within the
specification's 20 %.
