Wake first error
================

What was seen
-------------

A wake from standby at ss_hot left the first compared ``fb`` edge 2.5 ns late at N = 24 and 3.7 ns
late at N = 32, against a phase-good window of 0.95 ns. The wake bench, measuring the divider cells
and top level of edd5fd6 at ss_hot and run on for twelve compares, gave:

=====  ===========  ====================================  =============================
N      first error  errors of the next compares           phase_good low in a row
=====  ===========  ====================================  =============================
24     2475 ps      2400, 2264, 2091 ... 793 ps            11 of 12
32     3732 ps      3596, 3385, 3139 ... 1241 ps           12 of 12
=====  ===========  ====================================  =============================

lock_detect drops lock on the eighth low sample, and startup_seq then recalibrates, so a plain
standby at ss_hot cost over 11 us of relock. The earlier wake bench ran N = 24 alone and stopped
3.5 ns after the first compare, and the relock rows started every N from that one first error in
a model that had no lock detector, so none of this showed.

Cause
-----

Three things made the first ``fb`` edge late.

- ``cml_to_cmos`` dropped the first clk4 pulse after the release. In reset the second ``cml_div2``
  held ``outp`` one swing below ``outn``, so the coupling capacitors of ``cml_to_cmos`` started
  their gates away from the trip point (note "cml_to_cmos: clock pulses lost after reset").
- The second ``cml_div2`` raced its own release. Its clock, the first stage's static output, left its
  slave transparent in reset while its master held the toggle state, so it toggled on the release or
  left a runt, depending on the ring's phase.
- ``level_up`` delayed the 3.3 V divider reset by 0.51 ns at tt and 0.73 ns at ss_hot.

The first error also moves over one ring period with the ring's phase at the release, which every
real standby sets afresh, so one wake run shows one point of it.

Fix
---

Every tail switch of ``cml_div2`` is now an sg13_lv nmos driven by ``div_rst_n`` itself, so the
release reaches both CML stages and the TSPC dividers at once, with no level shifter. Both latches
are off in reset. A reset tail rests the outputs, one swing apart in the first stage and near
mid-swing in the second, and a second reset tail rests the master near mid-swing in the state that
the outputs show. The second stage is clocked from ``div1n``, which is high in reset, so it holds
at the release and toggles on the first stage's first edge. The dividers then count from the first
ring edge that follows the release by more than about one master phase, and the first error moves
one for one with the ring's phase over exactly one period (``doc/blocks.rst``, Divider reset).

The fix took four attempts, each run by hand on the divider chain of the divider bench, driven
like the ring through 300 ohm and released by a 1.2 V reset through 1 kohm 0.2 ns after a
reference edge, at six phases of the ring over one period. These decks are not kept.

#. The latch tails on the 1.2 V reset, the reset tails still on the level-shifted one. tt, N = 24
   gave 150 to 317 ps at three phases and 1066 ps at the fourth. The reset tails stayed on for
   about 0.4 ns after the release and turned the first stage back after its first toggle, so the
   second stage toggled twice and ``cml_to_cmos`` swallowed the short pulse. A separate tail on
   ``outn`` whose collector and emitter were shorted out of reset stopped a lone-cell power-up with
   "Timestep too small" at that tail, so both outputs now hang from one tail through two diode
   chains.
#. Every tail on the 1.2 V reset. The error followed the ring's phase cleanly, but a slave that
   was transparent at the release copied the master's toggle state at once, which started the count
   half a period early on average. ff_cold, N = 16 reached -602 ps against a lead window of 535 ps.
#. A master reset to the outputs' state, full swing. The count started where it should, but the
   master needed 140 to 180 ps at tt to swing 0.7 V, and tt, N = 32 reached 611 ps against 655 ps.
#. The master rests near mid-swing and the reset inverter is four times stronger. tt, N = 32 then
   gave 278 to 528 ps, ss_hot, N = 32 538 to 788 ps and ff_cold, N = 16 -352 to 147 ps.

The reset tails carry current only in standby, and their ten HBTs run without the kit's
self-heating (``selft=0``). With it, the wake run at ff_cold, N = 32, phase 0, twelve compares,
stopped 3.617 to 3.630 us into the run with "The temperature limiting function received NaN" and
then "Timestep too small" at ``xdiv2.xqmrt``, the master's reset tail, while that tail was off. It
did so twice: with the cell otherwise as it is now, and with a cell in which a pmos lifted each reset tail's
emitter to ``vdd_logic`` out of reset, so that the tail carried no current at all and an always-on
bleed on its collector held the diode chains. With ``selft=0`` on the chains, the same run reached
its stop (first error 378.5 ps, no low phase_good sample). One earlier run with ``selft=0``, whose
ring netlist was not recorded, stopped at 3.630 us at ``xdiv2.xqshn``, a latch device, so the cause
of the NaN is not known. In standby the chains heat by about 5 K, which moves only the rest levels.
The wake deck now runs every HBT of ``cml_div2`` and ``cml_outbuf`` without self-heating, since
runs at tt and ff_cold later stopped the same way at ``xdiv2.xqshn`` at the release (note "Wake
runs stopped on a self-heating NaN").

Results
-------

The wake bench on this cell at ff_cold, N = 32, with ring_en at phase 0 and the extracted ring,
run on for twelve compares, with self-heating on in every HBT but the reset chains': first error
378.5 ps after a wait of 258.0 ps, the next compares 404 to 437 ps, and every phase_good sample
high (schematic and extracted, ``python3 benches/wake/wake.py --corner ff_cold --divides 32
--phases 1 --compares 12``).

The model bench in CI on a clean clone of a4035dd woke the IP once at each corner and N, at phase
0, read two compares, and bounded the first error over the ring's phase, with the HBTs of
``cml_div2`` and ``cml_outbuf`` at the ambient temperature (schematic and extracted):

=========  ======  ===============  ============  ==================  ===============  ============
corner     N       first error      wait          bounds              window (lag)     low samples
=========  ======  ===============  ============  ==================  ===============  ============
tt         16      242.7 ps         531.5 ps      -257.3 to 461.2 ps                   0
tt         24      161.0 ps         62.8 ps       98.2 to 494.3 ps                     0
tt         32      317.2 ps         45.4 ps       271.8 to 567.2 ps   655 ps           0
ss_hot     16      532.0 ps         511.6 ps      32.0 to 770.3 ps                     0
ss_hot     24      476.6 ps         107.8 ps      368.8 to 809.9 ps                    0
ss_hot     32      811.8 ps         253.5 ps      561.8 to 933.3 ps   955 ps           0
ff_cold    16      -205.5 ps        229.9 ps      -435.4 to 294.5 ps                   0
ff_cold    24      -38.7 ps         42.4 ps       -81.0 to 294.7 ps                    0
ff_cold    32      343.1 ps         228.4 ps      114.7 to 489.7 ps   485 ps           0
=========  ======  ===============  ============  ==================  ===============  ============

The window margins came to 87.8 ps at tt, 21.8 ps at ss_hot and -4.65 ps at ff_cold, each at
N = 32, so at ff_cold the bound reaches past the late threshold although the run at phase 0 landed
142 ps inside it.

What is left
------------

At the crossing ss_cold the window is narrower on the late side (0.635 ns), while the chain is as
slow as at ss_hot. The release runs by hand gave N = 32 errors of 584 to 772 ps there, so the first
compare falls up to about 0.2 ns outside the window. The wake bench has not been run at ss_cold,
so how many phase_good samples fall low there is not known. ss_passives_fast reached 628 ps against
705 ps.

At ff_cold, N = 32 the first error bounded over the ring's phase reaches 4.65 ps past the late
threshold, and the row stands unmet in ``signoff/pending``. The four-phase, twelve-compare sweep of
``make wake`` has not been run on the present cells at any corner.
