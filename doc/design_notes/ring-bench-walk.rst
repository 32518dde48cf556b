Ring bench walk
===============

What was seen
-------------

The ring bench ran each band at each level of v_i as a ring of its own, four to a deck, and took
1502 CPU s at tt, 1732 s at ss_hot and 2050 s at ff_cold. At tt a deck of one ring in band 16
took 12.3 CPU s, of which 6.6 s went to the 3.5 us power-up before the ring was enabled.

Cause
-----

Every ring in a deck is simulated through the whole power-up, so a deck of four rings pays four
power-ups. A ring's band and controls could not simply change inside a run, because the replica
in ring_bias settles with a time constant of about 7 ns after a step of v_i (to 0.1 mV about
40 ns after a step from 0.9 to 2.4 V), and a ring kept running through that settling costs
thousands of steps.

Fix
---

``benches/ring/walk.py`` powers up one ring and then walks it through a list of windows. In each
window the ring runs at one band, v_i and v_p from bench sources, and its frequency, swing and
controls are measured over its last three periods. Between windows the ring is disabled while the
band bits and the controls move, and the replica settles for 43 ns in steps of up to 2 ns.

cml_div2 is held in reset through the whole walk, as the controller holds it in standby. In reset
it still loads the ring through its clock followers and master latch, and the ring table showed
bands 9 and 0 at tt within 1e-4 of their frequency with the divider running. The ring's step is
then set by its own period alone (see the first hazard below).

Each window has its own step caps, from step_limit devices that act only inside that window. The
ring settles at a 25th of its period, at most 50 ps, and takes a 50th for the last 1.5 periods
before the three that are measured. After the disable the 50th is kept for 0.25 ns or one period,
whichever is longer, while the ring decays. The cap then grows fourfold every five steps, and the
band bits and controls move only once it is long.

The bench makes up to four walks: band 31 at v_i = 0.9 V bracketed over every corner, then the
other ends of bands 0 and 31, then every other band at both ends, with vmid in bands 0 and 31 and
near 3.0 GHz and the gains of the two bands estimated nearest 3.0 GHz on either side. A fourth walk
runs only when the bands measured at vmid choose another band.

vmid
----

The calibration rows are taken with v_i at vmid. The bench first solves bias_gen alone at the
corner (a plain operating point at M = 6, with its pump references into the level of the pumps'
reference diodes) and refuses a solution in bias_gen's zero-current state, as the model's
characterisation does. That vmid is then driven into the walk by a bench source. Taking vmid
through the loop filter's force gate would put bias_gen, both pumps and the loop filter into
every walk, at every time point of every window, for a level that does not move during the walk.

The bench prints ``vmid_v`` and the v_i of every figure taken at vmid (``f_low_mid_vi_v``,
``f_high_mid_vi_v``, ``band_3ghz_vi_v`` and ``kvco_vi_v``). It fails when a control meant to sit
at vmid lies more than 10 mV from it.

bias_gen's operating point puts vmid within 0.1 mV of vdd/2 at tt, ss_hot and ff_cold, which is
the level that the model's ring table also uses. The 18.8 mV above vdd/2 seen at ss_hot was in the
spur bench's lock run shortly after its power-up, with both pumps and the loop filter attached, and
this bench does not reproduce it.

Results
-------

The table gives the figures of ``make ring`` at each corner on the extracted ring_osc, with every
other block from its schematic. Every walk reached its stop.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - vmid from bias_gen
     - 1.6500 V
     - 1.5675 V
     - 1.7325 V
   * - f_low_ghz (band 0, v_i = 2.4 V)
     - 0.5471
     - 0.3072
     - 0.9958
   * - f_high_ghz (band 31, v_i = 0.9 V)
     - 9.012
     - 5.419
     - 14.38
   * - f_low_mid_ghz (band 0, vmid)
     - 1.016
     - 0.6134
     - 1.632
   * - f_high_mid_ghz (band 31, vmid)
     - 8.585
     - 5.175
     - 13.71
   * - overlap_min_pct
     - 70.21
     - 72.66
     - 67.41
   * - Walks and windows
     - 3, 77
     - 3, 79
     - 3, 76
   * - CPU time
     - 400.1 s
     - 330.1 s
     - 519.1 s

Runs with the divider held that settled every window at a 50th of its period and measured four
periods took 743.8 CPU s at tt and 1043 s at ff_cold, and gave these figures within 3e-4 in every
band. The walk with the divider running took 814.2 CPU s at ss_hot and stalled at ff_cold.

Hazards met
-----------

* Out of reset with its clock at rest, cml_div2 runs free near 20 GHz at about 0.3 mV, and the
  solver then stalled on a NaN in cml_outbuf's tail, whose self-heating node takes it, as soon as
  the step grew. A running divider does the same while a slow ring's clock crosses, which had held
  every window to 5 ps. With the divider out of reset inside each window and in reset between them,
  the ff_cold walk still stalled that way 70 ps after band 31's window ended, and, with the step held
  for 0.25 ns after the disable, 11 ps after that hold in its 49th window, as the divider went into
  reset with the ring decaying. With the divider held in reset through the walk, the same ff_cold
  bench ran all four walks through.
* Every band between 2.2 and 4.2 GHz at ss_hot ran 0.3 to 0.9 % slow about 1.5 ns after the
  enable and came within 0.05 % of its frequency by about 2.8 ns, so an ss_hot run failed its
  drift check in band 11 at v_i = 0.9 V. Every window settles for at least 2.5 ns or 12 periods,
  whichever is shorter. At tt and ff_cold, with the divider held, every ring above 5 GHz came
  within 3e-4 of its frequency by 2.0 ns, and within 11 periods after the first 0.5 ns.
* After each enable the frequency of a slow band rises by up to 0.44 % over a few nanoseconds and
  falls back within about 10 ns (band 0 at v_i = 0.9 V at ss_hot), and the slowest bands at
  ss_hot swing about their frequency for six periods or more (band 1 at v_i = 2.4 V from +0.42 % at
  9 ns to -0.09 % at 19 ns). A window whose ring runs below 2 GHz therefore settles for at least
  10 ns and seven periods. An ss_hot run without the seven periods failed its drift check in band 1
  at v_i = 2.4 V.
* At a 50th of its period a slow ring reads slightly low against a 5 ps step. Band 0 at
  v_i = 2.4 V at tt read 0.5471 GHz against 0.5483 GHz, band 0 at vmid 1.016 against 1.017 GHz,
  and bands 0 to 3 at ss_hot 0.09 to 0.16 % low. Faster bands agree within about 2e-4.
