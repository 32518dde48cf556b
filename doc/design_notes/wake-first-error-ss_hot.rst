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

Late side
---------

The model bench in CI on a clean clone of a4035dd bounded the first error over the ring's phase
from one run at phase 0 at each corner and N, and every corner was late-limited at N = 32: the
window margins came to 87.8 ps at tt, 21.8 ps at ss_hot and -4.65 ps at ff_cold (bound 489.7 ps
against a late threshold of 485 ps), although the run itself landed 142 ps inside. At N = 32 the
bound is the offset of the first error from the wait, plus half a ring period and one period, so
only the time from the counted ring edge to the ``fb`` edge moves it; an earlier release moves
the wait and the first error together. The wake bench on that cell at ff_cold, N = 32, four phases
of the ring (band 7 from its own band pick), gave first errors of 378.4, 186.3, 251.1 and 311.0 ps
after waits of 257.1, 66.8, 129.8 and 191.4 ps and a bound of 438.1 ps, 46.9 ps inside; that run
is not recorded in ``doc/results``.

The late side of the chain is ``cml_to_cmos`` and ``tspc_divm``, 135 and 143 ps of the 320 ps
first-edge latency at ff_cold. ``tspc_divm``'s rising path to ``out`` is now sized for speed, with
q1's pulldown widened to keep the top count (note "tspc_divm: a faster first fb edge cost the top
count"), which took the latency to 298, 444 and 688 ps at ff_cold, tt and ss_hot from 320, 476 and
735 ps.

Results
-------

The model bench in CI on a clean clone of 9225df9 woke the IP once at each corner and N, at phase
0, read two compares, and bounded the first error over the ring's phase, with the HBTs of
``cml_div2`` and ``cml_outbuf`` at the ambient temperature (schematic and extracted):

=========  ======  ===============  ============  ==================  ==================  ============
corner     N       first error      wait          bounds              window (lag, lead)  low samples
=========  ======  ===============  ============  ==================  ==================  ============
tt         16      210.8 ps         531.4 ps      -289.2 to 429.4 ps  655, 715 ps         0
tt         24      128.9 ps         62.6 ps       66.3 to 462.2 ps                        0
tt         32      284.7 ps         45.2 ps       239.5 to 534.7 ps                       0
ss_hot     16      485.4 ps         511.6 ps      -14.6 to 723.7 ps   955, 985 ps         0
ss_hot     24      429.5 ps         107.6 ps      321.9 to 762.8 ps                       0
ss_hot     32      764.8 ps         253.7 ps      514.8 to 886.1 ps                       0
ff_cold    16      -227.6 ps        229.9 ps      -457.5 to 272.4 ps  485, 535 ps         0
ff_cold    24      -60.9 ps         42.4 ps       -103.3 to 272.4 ps                      0
ff_cold    32      320.8 ps         228.4 ps      92.4 to 467.4 ps                        0
=========  ======  ===============  ============  ==================  ==================  ============

The window margins come to 120.3 ps at tt, 68.9 ps at ss_hot and 17.6 ps at ff_cold, each at
N = 32 on the late side; the nearest lead margin is 77.5 ps at ff_cold, N = 16. Relock from both
bounds at N = 16 and 32, with lock detection in the loop, took at most 0.14, 0.32 and 0.43 us at
tt, ss_hot and ff_cold, with no loss of lock.

What is left
------------

At the crossing ss_cold the window is narrower on the late side (0.635 ns), while the chain is as
slow as at ss_hot. Release runs by hand of the divider chain before the present ``tspc_divm``
gave N = 32 errors of 584 to 772 ps there, so the first compare could fall up to about 0.2 ns
outside the window. The wake bench has not been run at ss_cold, so how many phase_good samples
fall low there is not known. ss_passives_fast reached 628 ps against 705 ps on that cell.

The four-phase, twelve-compare sweep of ``make wake`` has not been run at every corner on the
present cells.
