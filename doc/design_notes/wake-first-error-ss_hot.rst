Wake first error at ss_hot
==========================

What was seen
-------------

The wake bench at ss_hot (band 16, v_i preset 1.4513 V) reaches its stop and measures a first
phase error of 2475 ps, outside the 1.2 ns bound. The same bench gives 1039 ps at tt and 607 ps at
ff_cold. These figures come from the ``make wake`` runs at each corner, on the schematic with the
extracted ring.

The bench times the release path from the rise of ``div_rst_n``. The table gives the first move of
each stage in ps.

========================== ====== ======= ======
Stage                      tt     ss_hot  ff_cold
========================== ====== ======= ======
CML reset (level_up out)   512    730     381
first cml_div2 toggle      649    1155    465
second cml_div2 toggle     1035   993     738
first clk4 rise            2012   3395    1572
========================== ====== ======= ======

Cause
-----

At ss_hot ``cml_to_cmos`` drops the first clk4 pulse after the release. The second ``cml_div2``
falls 1.530 ns after ``div_rst_n``, and clk4 reaches only 0.18 V on it. The first clk4 rise follows
the next fall, at 2.886 ns, so the first fb edge comes one clk4 period (1.34 ns) late. At tt the
first fall of the second stage (1.701 ns) gives a full clk4 rise 311 ps later. This is the
start-up of ``cml_to_cmos`` after reset described in "cml_to_cmos: clock pulses lost after reset".
In reset the second ``cml_div2`` holds ``outp`` one swing below ``outn``, so the coupling
capacitors start the input gates away from the trip point and pass no edge until that offset has
decayed.

Two further parts of the error were found in the same runs.

- The level shifter of ``div_rst_n`` takes 512 ps at tt and 730 ps at ss_hot. Without the lost
  pulse the ss_hot error would be about 1.14 ns, close to the bound.
- The second ``cml_div2`` races its own release. In reset its clock, the first stage's output, is
  static with the master in hold, and the master holds the toggle state (``mp`` 0.35 V above
  ``mn`` at tt). The slave is transparent when the reset lifts, so it toggles unless the first
  stage toggles first and closes it. At ss_hot it toggled on the release. In the tt run it did not,
  and it left a runt on its outputs (-0.37 V to -0.13 V and back) on which clk4 fell at 689 ps.
  In the tt wake run of the logic bench, whose v_i preset was 1.768 V in place of 1.756 V, it
  toggled on the release, and the first error was 499 ps against 1039 ps. The first fb edge
  therefore moves by two ring periods (0.67 ns) with the ring's phase at the release, and a runt can
  reach the TSPC.

The measured error is one sample of the ring's phase at the release. The ring edge that the first
stage counted first came 116 ps after the CML reset crossed at tt, 362 ps at ss_hot and 22 ps before
it at ff_cold. Any later phase up to one ring period (336 ps) adds to the error.

Fix
---

Open, in the cells. ``cml_to_cmos`` must pass the first edge of the second stage at ss_hot. The fix
named in "cml_to_cmos: clock pulses lost after reset" does this by leaving both divider outputs
near the middle of
their swing in reset. The race goes away if the first stage rests with ``outp`` high in reset, so
that the second stage's master tracks and its slave holds until the first toggle. Both changes move
the count from the release, so the wake bench must then be run again at every corner.
